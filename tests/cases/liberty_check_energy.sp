* liberty_check_energy: supply charge of one CLK rise of mav_cbff_1
* ------------------------------------------------------------------
* liberty_check_energy.sp   supply charge of one CLK to Q edge
* ------------------------------------------------------------------
* The cell starts from a DC point holding Q = 0 and CLK rises in a
* straight ramp whose 20-80% time is slew, so Q rises when d = 1.
* A measure at the last time point is refused as out of interval, so
* the run goes 20 ps past the window.

.param edge=100p
.param ramp={slew / 0.6}

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0 {edge} 0 {edge + ramp} {vdd})
vd   d   0 {d * vdd}

* cell under test and load
xdut clk d q vdd 0 mav_cbff_1
cload q 0 {load}

* stored Q = 0
.nodeset v(xdut.qn)={vdd} v(xdut.qi)=0 v(q)=0

.option reltol=1e-5
.tran 1p {window + 20p} 0 1p

.meas tran charge    integ i(vdd) from=0 to={window}
.meas tran current_0 find i(vdd) at=0
.meas tran q_start   find v(q) at=0
.meas tran q_end     find v(q) at={window}
