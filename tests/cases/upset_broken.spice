* ------------------------------------------------------------------
* upset_broken.spice   storage node with a device of no model
* ------------------------------------------------------------------
.subckt upset_broken CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
bq   Q VSS v = v(VDD,VSS)*(0.5+0.5*tanh((v(S,VSS)-0.5*v(VDD,VSS))/1m))
x1   S Q VDD VSS nokit_inverter
rclk CLK VSS 1e9
.ends upset_broken
