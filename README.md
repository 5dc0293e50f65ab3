# mavote

mavote is a standard-cell library for IHP SG13G2 whose purpose is a register that survives a single upset without giving up clock rate. Its storage element is the single-ended conditional-bridging sense-amplifier flip-flop (CBFF-S) of "Low-Power High-Speed Sense-Amplifier-Based Flip-Flops With Conditional Bridging" (Section III.B), sized for 1.2 V sg13_lv devices. Three CBFF-S cores and a majority voter will form the double-height cell mav_tmrdff_1.

Every cell is drawn as a Magic layout on the template of the kit's sg13g2_stdcell cells and abuts them. Tcl scripts run Magic, ngspice and OpenROAD to turn each layout into its views (GDS, extracted netlist, LEF, Liberty and Verilog).

## 1 Set-up

Two commands do all the work on a machine that has the tools below.

| Command | What it does |
|---|---|
| `make` | layout views of every cell, characterisation at both CI corners, Verilog |
| `make test` | `make`, the tcltest tests, then `signoff run signoff/mavote.toml` on the fresh build |

`bash .ci/run` installs the missing Debian packages, then runs `make test`.

## 2 Tools

The project uses the tools as they are installed on this machine.

| Tool | Use |
|---|---|
| Magic 8.3 with the kit's ihp-sg13g2 technology | drawing, GDS and LEF |
| ngspice 45 with the kit's OSDI models (PSP 103) | benches and characterisation |
| KLayout 0.30 and its Python module ($PYTHON_EXE) | template measurement |
| OpenROAD and Yosys | the frame block (not built yet) |
| Tcl 8.6 with tcllib | command line, characteriser and tests (tcltest) |
| signoff | the project's sign-off |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

`signoff` is a tool the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mavote.toml` is signed off. A verdict of `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`, which CI prints.

## 3 Commands

The command line is `tclsh mavote.tcl`. Every command writes into `build/` and exits non-zero with a message naming the cause when a step fails.

| Command | What it does |
|---|---|
| `views CELL --layout` | Magic writes build/gds/CELL.gds and build/lef/CELL.lef, then `signoff extract` writes build/extracted/CELL.spice |
| `views CELL` | the same, then characterisation of CELL at both CI corners and build/verilog/CELL.v |
| `char --corner NAME [--jobs N] [CELL ...]` | characterises cells at one corner and writes build/lib/NAME/CELL.lib |
| `verilog CELL` | writes build/verilog/CELL.v from the typical Liberty file |
| `check CELL` | runs `signoff run signoff/mavote.toml --only drc,lvs,logic` and returns its verdict |

Note that `check` judges every listed cell, because signoff cannot select one, so its best verdict is `SIGNOFF PARTIAL`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| mag/ | Magic layouts |
| spice/ | schematics, written apart from the layouts |
| lef/, lib/, verilog/ | committed views, generated |
| template/ | the cell template measured from the kit's cells |
| scripts/ | drawing, view and characterisation scripts |
| bench/ | ngspice benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest tests, cases, fixtures and fault patches |
| doc/ | datasheet and review table |
