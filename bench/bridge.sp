* bridge: mav_cbff_1 bridge with CLK held high for 50 us
* ------------------------------------------------------------------
* bridge.sp   CBFF-S bridge bench, CLK held high
* ------------------------------------------------------------------
* xdut0 holds a captured 0 and sees D rise (M11 raises CBG), xdut1
* holds a captured 1 and sees D fall (M15 raises CBG). Both start
* from the captured state by .ic, with CLK high from the start.

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 {vdd}
vd0  d0  0 pwl(0 0     5n 0     5.1n {vdd} 49.5u {vdd} 50u {vdd})
vd1  d1  0 pwl(0 {vdd} 5n {vdd} 5.1n 0     49.5u 0     50u 0)

* cells under test
xdut0 clk d0 q0 vdd 0 mav_cbff_1
xdut1 clk d1 q1 vdd 0 mav_cbff_1
cq0   q0  0 5f
cq1   q1  0 5f

* CBG probes
* A netlist with CBG tied to VSS has no net CBG. These resistors keep
* the name in the circuit, so such a cell reads 0 V instead of voiding
* the run on a missing vector.
rcbg0 xdut0.cbg 0 1e12
rcbg1 xdut1.cbg 0 1e12

* captured states
.ic v(xdut0.sb)={vdd} v(xdut0.rb)=0     v(xdut0.qn)={vdd} v(xdut0.qi)=0     v(q0)=0
.ic v(xdut1.sb)=0     v(xdut1.rb)={vdd} v(xdut1.qn)=0     v(xdut1.qi)={vdd} v(q1)={vdd}

* The 200 ns step keeps the 50 us run short. The breakpoint at 49.5 us
* in vd0 and vd1 shortens the last steps, so X - Y is settled at the end.
.tran 1n 50u 0 200n

.control
run
let last   = length(time) - 1
let supply = v(vdd)[last]

* per state
let cbg_ok0 = v(xdut0.cbg)[last] >= 0.9 * supply
let cbg_ok1 = v(xdut1.cbg)[last] >= 0.9 * supply
let xy_mv0  = 1000 * abs(v(xdut0.x)[last] - v(xdut0.y)[last])
let xy_mv1  = 1000 * abs(v(xdut1.x)[last] - v(xdut1.y)[last])
let q_ok0   = vecmax(v(q0)) <= 0.1 * supply
let q_ok1   = vecmin(v(q1)) >= 0.9 * supply

* worst of both states
let pair = unitvec(2)
let pair[0] = cbg_ok0
let pair[1] = cbg_ok1
let cbg_high = vecmin(pair)
let pair[0] = xy_mv0
let pair[1] = xy_mv1
let xy_mv = vecmax(pair)
let pair[0] = q_ok0
let pair[1] = q_ok1
let q_kept = vecmin(pair)
print cbg_high xy_mv q_kept
.endc
.end
