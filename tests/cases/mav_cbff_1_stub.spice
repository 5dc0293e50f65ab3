* mav_cbff_1: stub whose CBG, X - Y and Q are set by parameters
* ------------------------------------------------------------------
* mav_cbff_1_stub.spice   ideal stand-in for the bench figures
* ------------------------------------------------------------------
* The stub takes the values of state 0 or state 1 from the level of D
* in the first 0.5 ns, when every bench holds D at the captured value.
* CBG and Q are fractions of the supply, Y - X is in mV. From
* stub_dip_from to stub_dip_to Q of each state is at its dip level
* instead, and the default window is empty.

.param stub_cbg0=1 stub_cbg1=1 stub_xy0=0 stub_xy1=0 stub_q0=0 stub_q1=1
.param stub_dip0=0 stub_dip1=1 stub_dip_from=0 stub_dip_to=0

.subckt mav_cbff_1 CLK D Q VDD VSS

* captured state, sampled from D
bstate STATE VSS i = time < 0.5n ? 1e-3 * (v(STATE, VSS) - v(D, VSS)) : 0
cstate STATE VSS 1p

* figure nets
bcbg CBG VSS v = v(VDD, VSS) * (v(STATE, VSS) > 0.5 * v(VDD, VSS) ? stub_cbg1 : stub_cbg0)
vx   X   VSS 0.2
by   Y   X   v = 1e-3 * (v(STATE, VSS) > 0.5 * v(VDD, VSS) ? stub_xy1 : stub_xy0)
bdip DIP VSS v = time >= stub_dip_from && time < stub_dip_to ? 1 : 0
bq   Q   VSS v = v(VDD, VSS) * (v(STATE, VSS) > 0.5 * v(VDD, VSS)
+              ? (v(DIP, VSS) > 0.5 ? stub_dip1 : stub_q1)
+              : (v(DIP, VSS) > 0.5 ? stub_dip0 : stub_q0))

* nets that the benches set by .ic
rsb  SB  VSS 1k
rrb  RB  VSS 1k
rqn  QN  VSS 1k
rqi  QI  VSS 1k
rclk CLK VSS 1meg
rd   D   VSS 1meg
.ends mav_cbff_1
