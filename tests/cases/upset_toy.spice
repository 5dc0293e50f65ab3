* ------------------------------------------------------------------
* upset_toy.spice   ideal storage nodes for the upset tests
* ------------------------------------------------------------------
* S follows D through 1 Gohm (10 us), so a hit moves it by Q / 10 fF
* and leaves it there for the length of a run. Q of upset_toy switches
* within a few mV of VDD/2, so S trips at 6 fC from either rail at
* 1.2 V. upset_soft reads S with a shallow comparator, which leaves Q
* between the rails after a hit near the trip. M of upset_mid sits at
* VDD/2, and Q of upset_stuck stays low whatever S holds.

.subckt upset_toy CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
bq   Q VSS v = v(VDD,VSS)*(0.5+0.5*tanh((v(S,VSS)-0.5*v(VDD,VSS))/1m))
rclk CLK VSS 1e9
.ends upset_toy

.subckt upset_soft CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
bq   Q VSS v = v(VDD,VSS)*(0.5+0.5*tanh((v(S,VSS)-0.5*v(VDD,VSS))/300m))
rclk CLK VSS 1e9
.ends upset_soft

.subckt upset_mid CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
bq   Q VSS v = v(VDD,VSS)*(0.5+0.5*tanh((v(S,VSS)-0.5*v(VDD,VSS))/1m))
rup  VDD M 1e6
rdn  M VSS 1e6
rclk CLK VSS 1e9
.ends upset_mid

.subckt upset_stuck CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
rq   Q VSS 1e3
rclk CLK VSS 1e9
.ends upset_stuck
