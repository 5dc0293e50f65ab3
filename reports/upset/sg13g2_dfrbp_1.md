# Critical charge of sg13g2_dfrbp_1

Written by `tclsh mavote.tcl upset sg13g2_dfrbp_1 --node all --corner typ_1p20V_25C --corner slow_1p08V_125C` from build/extracted/sg13g2_dfrbp_1.spice, one ngspice session a corner.

Each storage node of the extracted netlist takes a current of Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2)), with tau1 = 150 ps and tau2 = 30 ps, from a source added inside a copy of the subcircuit. A node at 1 loses the charge and a node at 0 gains it (the level is given with each entry). CLK rises at 1.0 ns, which captures D, and falls at 3.5 ns (5 ns period), and the hit comes halfway through the phase. D is either held at the stored value or changed to the other value at 1.5 ns. Q, loaded with 5 fF, has flipped when it crosses VDD/2 after the hit. The charge is found by bisection between 0 and 500 fC in 12 steps (0.12 fC), and the table gives the least charge that flipped Q, in fC. "> 500" means that Q held at 500 fC. The rows marked least give the least over D, which the critical-charge rows of signoff hold where it is finite.

## typ_1p20V_25C

| Node | D | Q = 0, CLK = 1 | Q = 0, CLK = 0 | Q = 1, CLK = 1 | Q = 1, CLK = 0 |
|---|---|---|---|---|---|
| net6 | held | 15.5 (at 1) | > 500 (at 1) | 19.0 (at 0) | > 500 (at 0) |
| net6 | changed | 15.5 (at 1) | > 500 (at 0) | 19.0 (at 0) | > 500 (at 1) |
| net6 | least | 15.5 | > 500 | 19.0 | > 500 |
| net4 | held | 93.0 (at 0) | 168.0 (at 0) | 67.7 (at 1) | 119.4 (at 1) |
| net4 | changed | 92.8 (at 0) | > 500 (at 1) | 67.7 (at 1) | > 500 (at 0) |
| net4 | least | 92.8 | 168.0 | 67.7 | 119.4 |
| net5 | held | 50.3 (at 0) | 26.7 (at 0) | 35.8 (at 1) | 17.9 (at 1) |
| net5 | changed | 50.3 (at 0) | 26.7 (at 0) | 35.8 (at 1) | 17.9 (at 1) |
| net5 | least | 50.3 | 26.7 | 35.8 | 17.9 |
| net2 | held | > 500 (at 1) | 23.3 (at 1) | > 500 (at 0) | 22.9 (at 0) |
| net2 | changed | > 500 (at 1) | 23.3 (at 1) | > 500 (at 0) | 22.9 (at 0) |
| net2 | least | > 500 | 23.3 | > 500 | 22.9 |

## slow_1p08V_125C

| Node | D | Q = 0, CLK = 1 | Q = 0, CLK = 0 | Q = 1, CLK = 1 | Q = 1, CLK = 0 |
|---|---|---|---|---|---|
| net6 | held | 11.2 (at 1) | > 500 (at 1) | 12.9 (at 0) | > 500 (at 0) |
| net6 | changed | 11.2 (at 1) | > 500 (at 0) | 12.9 (at 0) | > 500 (at 1) |
| net6 | least | 11.2 | > 500 | 12.9 | > 500 |
| net4 | held | 64.3 (at 0) | 130.1 (at 0) | 50.9 (at 1) | 92.5 (at 1) |
| net4 | changed | 64.0 (at 0) | > 500 (at 1) | 50.8 (at 1) | > 500 (at 0) |
| net4 | least | 64.0 | 130.1 | 50.8 | 92.5 |
| net5 | held | 33.0 (at 0) | 18.3 (at 0) | 25.4 (at 1) | 13.2 (at 1) |
| net5 | changed | 33.0 (at 0) | 18.3 (at 0) | 25.4 (at 1) | 13.2 (at 1) |
| net5 | least | 33.0 | 18.3 | 25.4 | 13.2 |
| net2 | held | > 500 (at 1) | 16.1 (at 1) | > 500 (at 0) | 14.5 (at 0) |
| net2 | changed | > 500 (at 1) | 16.1 (at 1) | > 500 (at 0) | 14.5 (at 0) |
| net2 | least | > 500 | 16.1 | > 500 | 14.5 |
