* bridge_bad_probe: probe of a net that mav_cbff_1 does not have
* ------------------------------------------------------------------
* bridge_bad_probe.sp   deck whose ngspice run must end in an error
* ------------------------------------------------------------------

vdd  vdd 0 {vdd}
vclk clk 0 {vdd}
vd   d   0 0
xdut clk d q vdd 0 mav_cbff_1

.tran 1n 10n

.control
run
let level = v(xdut.nothere)[length(time) - 1]
print level
.endc
.end
