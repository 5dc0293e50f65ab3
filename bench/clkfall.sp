* clkfall: mav_cbff_1 holds Q through a slow falling CLK edge
* ------------------------------------------------------------------
* clkfall.sp   CBFF-S output held through a slow CLK fall
* ------------------------------------------------------------------
* xdut0 captures 0 and sees D rise while CLK = 1, xdut1 captures 1 and
* sees D fall. CLK then falls in a straight ramp whose 20-80% time is
* 2.507 ns, the slowest input slew of the kit's grid. Each cell starts
* from the opposite stored value, so the capture itself is shown.

.param trise=100p
.param tfall={2.507n / 0.6}

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n + trise} {vdd} 4n {vdd} {4n + tfall} 0)
vd0  d0  0 pwl(0 0     2.5n 0     2.6n {vdd})
vd1  d1  0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)

* cells under test
xdut0 clk d0 q0 vdd 0 mav_cbff_1
xdut1 clk d1 q1 vdd 0 mav_cbff_1
cq0   q0  0 5f
cq1   q1  0 5f

* opposite stored values
.ic v(xdut0.qn)=0     v(xdut0.qi)={vdd} v(q0)={vdd}
.ic v(xdut1.qn)={vdd} v(xdut1.qi)=0     v(q1)=0

.tran 10p 12n

.control
run
let last   = length(time) - 1
let supply = v(vdd)[last]

* Q from 2 ns on, after the capture has settled
let held    = time >= 2n
let q_high0 = vecmax(v(q0) * held)
let q_low1  = vecmin(v(q1) * held + supply * (1 - held))
let q_ok0   = q_high0 <= 0.1 * supply
let q_ok1   = q_low1 >= 0.9 * supply

* worst of both states
let pair = unitvec(2)
let pair[0] = q_ok0
let pair[1] = q_ok1
let q_kept = vecmin(pair)
print q_kept
.endc
.end
