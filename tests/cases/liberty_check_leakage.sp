* liberty_check_leakage: DC leakage of one stored state of mav_cbff_1
* ------------------------------------------------------------------
* liberty_check_leakage.sp   operating point of one leakage state
* ------------------------------------------------------------------
* Input levels and storage nets are given as shares of vdd. The
* storage nets are only seeded by .nodeset, so the levels printed
* show which state the operating point found.

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 {clk * vdd}
vd   d   0 {d * vdd}

* cell under test
xdut clk d q vdd 0 mav_cbff_1

* stored state
.nodeset v(q)={q_share * vdd} v(xdut.qn)={qn_share * vdd} v(xdut.qi)={qi_share * vdd}
.nodeset v(xdut.sb)={sb_share * vdd} v(xdut.rb)={rb_share * vdd}

.option reltol=1e-5

.control
op
let supply   = v(vdd)
let power_pw = -1e12 * (v(vdd) * i(vdd) + v(clk) * i(vclk) + v(d) * i(vd))
let q_level  = v(q) / supply
let qn_level = v(xdut.qn) / supply
let qi_level = v(xdut.qi) / supply
let sb_level = v(xdut.sb) / supply
let rb_level = v(xdut.rb) / supply
print power_pw q_level qn_level qi_level sb_level rb_level
.endc
