* ------------------------------------------------------------------
* compare_toy.spice   pin capacitors for the power hand check
* ------------------------------------------------------------------
* compare_large carries 10 fF more on CLK and on D than compare_small,
* whose pins carry 5 fF each.
* Q is held low, and VDD feeds nothing.

.subckt compare_small CLK D Q VDD VSS
cclk CLK VSS 5f
cd   D VSS 5f
rq   Q VSS 1e3
.ends compare_small

.subckt compare_large CLK D Q VDD VSS
cclk CLK VSS 15f
cd   D VSS 15f
rq   Q VSS 1e3
.ends compare_large

.subckt compare_odd CLK D Q SE VDD VSS
cclk CLK VSS 5f
cd   D VSS 5f
rq   Q VSS 1e3
rse  SE VSS 1e3
.ends compare_odd
