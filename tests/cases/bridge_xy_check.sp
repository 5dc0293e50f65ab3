* bridge_xy_check: X - Y of both bridge states, second simulation
* ------------------------------------------------------------------
* bridge_xy_check.sp   X and Y of both states after 50 us
* ------------------------------------------------------------------
* Same stimulus as the bridge bench, integrated by Gear with a finer
* step, and the nets taken by .meas instead of the control block.

vdd  vdd 0 {vdd}
vclk clk 0 {vdd}
vd0  d0  0 pwl(0 0     5n 0     5.1n {vdd})
vd1  d1  0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

xdut0 clk d0 q0 vdd 0 mav_cbff_1
xdut1 clk d1 q1 vdd 0 mav_cbff_1
cq0   q0  0 5f
cq1   q1  0 5f

.ic v(xdut0.sb)={vdd} v(xdut0.rb)=0     v(xdut0.qn)={vdd} v(xdut0.qi)=0     v(q0)=0
.ic v(xdut1.sb)=0     v(xdut1.rb)={vdd} v(xdut1.qn)=0     v(xdut1.qi)={vdd} v(q1)={vdd}

.option method=gear
.tran 1n 50u 0 50n
.meas tran x0 find v(xdut0.x) at=50u
.meas tran y0 find v(xdut0.y) at=50u
.meas tran x1 find v(xdut1.x) at=50u
.meas tran y1 find v(xdut1.y) at=50u
.end
