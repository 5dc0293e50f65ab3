# Critical charge of mav_cbff_1

Written by `tclsh mavote.tcl upset mav_cbff_1 --node all --corner typ_1p20V_25C --corner slow_1p08V_125C` from build/extracted/mav_cbff_1.spice, one ngspice session a corner.

Each storage node of the extracted netlist takes a current of Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2)), with tau1 = 150 ps and tau2 = 30 ps, from a source added inside a copy of the subcircuit. A node at 1 loses the charge and a node at 0 gains it (the level is given with each entry). CLK rises at 1.0 ns, which captures D, and falls at 3.5 ns (5 ns period), and the hit comes halfway through the phase. D is either held at the stored value or changed to the other value at 1.5 ns. Q, loaded with 5 fF, has flipped when it crosses VDD/2 after the hit. The charge is found by bisection between 0 and 500 fC in 12 steps (0.12 fC), and the table gives the least charge that flipped Q, in fC. "> 500" means that Q held at 500 fC. The rows marked least give the least over D, which the critical-charge rows of signoff hold where it is finite.

## typ_1p20V_25C

| Node | D | Q = 0, CLK = 1 | Q = 0, CLK = 0 | Q = 1, CLK = 1 | Q = 1, CLK = 0 |
|---|---|---|---|---|---|
| SB | held | > 500 (at 1) | > 500 (at 1) | > 500 (at 0) | > 500 (at 1) |
| SB | changed | 46.0 (at 1) | > 500 (at 1) | 23.6 (at 0) | > 500 (at 1) |
| SB | least | 46.0 | > 500 | 23.6 | > 500 |
| RB | held | > 500 (at 0) | > 500 (at 1) | 32.6 (at 1) | 38.9 (at 1) |
| RB | changed | 22.8 (at 0) | > 500 (at 1) | 33.9 (at 1) | 38.1 (at 1) |
| RB | least | 22.8 | > 500 | 32.6 | 38.1 |
| QN | held | 44.9 (at 1) | 14.2 (at 1) | 36.9 (at 0) | 23.4 (at 0) |
| QN | changed | 46.4 (at 1) | 14.2 (at 1) | 24.4 (at 0) | 23.2 (at 0) |
| QN | least | 44.9 | 14.2 | 24.4 | 23.2 |
| QI | held | > 500 (at 0) | 28.0 (at 0) | > 500 (at 1) | 17.0 (at 1) |
| QI | changed | > 500 (at 0) | 28.0 (at 0) | > 500 (at 1) | 17.0 (at 1) |
| QI | least | > 500 | 28.0 | > 500 | 17.0 |

## slow_1p08V_125C

| Node | D | Q = 0, CLK = 1 | Q = 0, CLK = 0 | Q = 1, CLK = 1 | Q = 1, CLK = 0 |
|---|---|---|---|---|---|
| SB | held | > 500 (at 1) | > 500 (at 1) | > 500 (at 0) | > 500 (at 1) |
| SB | changed | 34.2 (at 1) | > 500 (at 1) | 17.6 (at 0) | > 500 (at 1) |
| SB | least | 34.2 | > 500 | 17.6 | > 500 |
| RB | held | > 500 (at 0) | > 500 (at 1) | 25.1 (at 1) | 28.4 (at 1) |
| RB | changed | 16.8 (at 0) | > 500 (at 1) | 25.8 (at 1) | 27.6 (at 1) |
| RB | least | 16.8 | > 500 | 25.1 | 27.6 |
| QN | held | 30.4 (at 1) | 10.5 (at 1) | 24.2 (at 0) | 15.9 (at 0) |
| QN | changed | 31.4 (at 1) | 10.4 (at 1) | 16.7 (at 0) | 15.6 (at 0) |
| QN | least | 30.4 | 10.4 | 16.7 | 15.6 |
| QI | held | > 500 (at 0) | 17.3 (at 0) | > 500 (at 1) | 11.7 (at 1) |
| QI | changed | > 500 (at 0) | 17.3 (at 0) | > 500 (at 1) | 11.8 (at 1) |
| QI | least | > 500 | 17.3 | > 500 | 11.7 |
