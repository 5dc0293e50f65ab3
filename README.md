# mavote

mavote is a standard-cell library for IHP SG13G2 whose purpose is a register that survives a single upset without giving up clock rate. Its storage element is the single-ended conditional-bridging sense-amplifier flip-flop (CBFF-S) of "Low-Power High-Speed Sense-Amplifier-Based Flip-Flops With Conditional Bridging" (Section III.B), sized for 1.2 V sg13_lv devices. Three CBFF-S cores and a majority voter will form the double-height cell mav_tmrdff_1.

Every cell is drawn as a Magic layout on the template of the kit's sg13g2_stdcell cells and abuts them. Tcl scripts run Magic, ngspice and OpenROAD to turn each layout into its views (GDS, extracted netlist, LEF, Liberty and Verilog). A frame block (a 16-bit scrambler and an 8-bit frame counter) is placed and routed with the library's flip-flops as its registers, beside a baseline built from sg13g2_dfrbp_1.

## 1 Set-up

Two commands do all the work on a machine that has the tools below.

| Command | What it does |
|---|---|
| `make` | layout views of every cell (GDS, LEF and the extracted netlist), characterisation at both CI corners side by side, Verilog with specify, then the frame block and its baseline |
| `make test` | `make`, the tcltest tests, then `signoff run signoff/mavote.toml` on the fresh build |

`bash .ci/run` installs the missing Debian packages, then runs `make test`.

## 2 Tools

The project uses the tools as they are installed on this machine.

| Tool | Use |
|---|---|
| Magic 8.3 with the kit's ihp-sg13g2 technology | drawing, GDS and LEF |
| ngspice 45 with the kit's OSDI models (PSP 103) | benches and characterisation |
| KLayout 0.30 and its Python module ($PYTHON_EXE) | template measurement, cut layers of the LEF |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD and Yosys | the frame block |
| Icarus Verilog | tests of the Verilog models and of the routed frame block |
| Tcl 8.6 with tcllib | command line, characteriser and tests (tcltest) |
| Yices 2 (`yices-sat`) | exact channel routing of a placement (scripts/layout/route.py) |
| python-sat from PyPI (optional) | CaDiCaL for `route.py --solver cadical`, about 2.5 times faster than yices-sat on the cell's windows |
| signoff | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

`signoff` is a tool the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mavote.toml` is signed off. A verdict of `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`, which CI prints.

## 3 Commands

The command line is `tclsh mavote.tcl`. Every command writes into `build/` and exits non-zero with a message naming the cause when a step fails.

| Command | What it does |
|---|---|
| `draw CELL` | Magic paints mag/CELL.mag from the placement in layout/CELL.tcl |
| `views CELL --layout` | Magic writes build/gds/CELL.gds and build/lef/CELL.lef, then `signoff extract` writes build/extracted/CELL.spice |
| `views CELL` | the same, then characterisation of CELL at both CI corners and build/verilog/CELL.v |
| `char --corner NAME [--jobs N] [CELL ...]` | characterises cells at one corner and writes build/lib/NAME/CELL.lib; each setup and hold is the longest that a kept Q and a changing Q need, the changing Q clocked in by either history or starting idle, with the earlier data edge at the fastest slew and at the grid point's own, at the smallest and the largest load, to 1 ps; the four constraint tables of a cell are searched in ngspice sessions of their own, beside the rest |
| `verilog CELL` | writes build/verilog/CELL.v (function and specify) from the typical Liberty file |
| `block [--baseline]` | places and routes the frame block (or its baseline) and writes build/block/mavote/ (or baseline/) with frame.odb, frame.gds, frame.v and the printed figures in frame.rpt |
| `check CELL` | runs `signoff run signoff/mavote.toml --only drc,lvs,logic` and returns its verdict |
| `tracks [LEF ...]` | counts the inner Metal2 and Metal3 tracks that no pin or obstruction of each cell closes |
| `upset CELL --node NODE\|all [--corner NAME]` | finds the critical charge of storage nodes by injection into the extracted netlist and writes reports/upset/CELL.md (both CI corners unless one is named); a kit cell such as sg13g2_dfrbp_1 is extracted from the kit's layout first |
| `compare CELL [--corner NAME] [--dir FOLDER] [--lib [--liberty FILE]]` | measures CQ, setup, hold, least D to Q and supply power of a flip-flop in the environment of the reference document's Section IV and prints them; signoff runs it beside sg13g2_dfrbp_1. With `--lib` it measures CQ, setup and hold at the Liberty's first grid point instead, and the hold of rising D at the slowest data slew, each as the longest over Q changing (in the characteriser's histories) or kept, at 1 fF and at the Liberty's max_capacitance, and prints by how much the Liberty of the corner is shorter or, beyond 5% or 2 ps, longer (lib/CORNER/CELL.lib unless `--liberty` names one) |

Note that `check` judges every listed cell, because signoff cannot select one, so its best verdict is `SIGNOFF PARTIAL`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | transistor placement of each cell, from which its .mag is drawn |
| mag/ | Magic layouts, generated by `draw` and committed |
| spice/ | schematics, written apart from the layouts |
| lef/, lib/, verilog/ | committed copies of the views in build/lef, build/lib and build/verilog, which signoff's rebuilt check holds equal to a fresh build |
| template/ | the cell template measured from the kit's cells |
| scripts/ | drawing (scripts/draw_cell.tcl and scripts/layout/plan.tcl), view and characterisation scripts |
| bench/ | ngspice benches |
| block/ | RTL of the frame block, its register choices and its flow set-up |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest tests, cases, fixtures and fault patches |
| doc/ | datasheet and review table |
| reports/ | short reports written by the commands (reports/upset by `make upset`) |
