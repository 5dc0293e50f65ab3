* liberty_check_clock: supply and CLK charge of one clock pulse of mav_cbff_1
* ------------------------------------------------------------------
* liberty_check_clock.sp   supply charge of a CLK rise and fall
* ------------------------------------------------------------------
* The cell starts from a DC point with CLK low holding Q = stored, and
* Q keeps it while d is at the same level. CLK rises at edge and falls
* one window later, each in a straight ramp whose 20-80% time is slew.
* A measure at the last time point is refused as out of interval, so
* the run goes 20 ps past the second window.

.param edge=100p
.param ramp={slew / 0.6}
.param fall={edge + window}
.param stop={fall + window}

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0 {edge} 0 {edge + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)
vd   d   0 {d * vdd}

* cell under test
xdut clk d q vdd 0 mav_cbff_1

* stored Q, sense nets precharged
.nodeset v(q)={stored * vdd} v(xdut.qn)={(1 - stored) * vdd} v(xdut.qi)={stored * vdd}
.nodeset v(xdut.sb)={vdd} v(xdut.rb)={vdd}

.option reltol=1e-5
.tran 1p {stop + 20p} 0 1p

* charge of each edge's window
.meas tran supply_rise integ i(vdd)  from={edge} to={fall}
.meas tran supply_fall integ i(vdd)  from={fall} to={stop}
.meas tran clock_rise  integ i(vclk) from={edge} to={fall}
.meas tran clock_fall  integ i(vclk) from={fall} to={stop}

* state at the start and end of each window
.meas tran q_start     find v(q) at=0
.meas tran q_high      find v(q) at={fall}
.meas tran q_end       find v(q) at={stop}
.meas tran clock_high  find v(clk) at={fall}
.meas tran clock_end   find v(clk) at={stop}
