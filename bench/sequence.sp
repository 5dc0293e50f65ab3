* sequence: mav_cbff_1 Q after every input sequence
* ------------------------------------------------------------------
* sequence.sp   CBFF-S input sequences, pre-layout testbench
* ------------------------------------------------------------------
* Five 4 ns CLK cycles. Each step is the window from one event to the
* next, and Q is printed 50 ps before its end (sNN_q) with its least
* and greatest value over the window (sNN_lo, sNN_hi). A capture that
* changes Q starts its window 0.6 ns past the CLK edge.

* supply and inputs
vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0
+   2n 0     2.1n {vdd}  4n {vdd}   4.1n 0
+   6n 0     6.1n {vdd}  8n {vdd}   8.1n 0
+  10n 0    10.1n {vdd} 12n {vdd}  12.1n 0
+  14n 0    14.1n {vdd} 16n {vdd}  16.1n 0
+  18n 0    18.1n {vdd} 20n {vdd}  20.1n 0)
vd   d   0 pwl(0 {vdd}
+   2.7n {vdd}  2.8n 0      3.4n 0      3.5n {vdd}
+   4.7n {vdd}  4.8n 0      5.4n 0      5.5n {vdd}
+   6.7n {vdd}  6.8n 0
+   8.7n 0      8.8n {vdd}  9.4n {vdd}  9.5n 0
+  10.7n 0     10.8n {vdd} 11.4n {vdd} 11.5n 0
+  12.7n 0     12.8n {vdd} 13.4n {vdd} 13.5n 0
+  14.7n 0     14.8n {vdd}
+  16.7n {vdd} 16.8n 0     17.4n 0     17.5n {vdd})

* cell under test
xdut clk d q vdd 0 mav_cbff_1
cq   q   0 5f

.tran 10p 22n

.control
run

* cycle 1, capture 1 from power-up
meas tran s01_q  find v(q) at=2.65n
meas tran s01_lo min  v(q) from=2.6n to=2.7n
meas tran s01_hi max  v(q) from=2.6n to=2.7n
meas tran s02_q  find v(q) at=3.35n
meas tran s02_lo min  v(q) from=2.7n to=3.4n
meas tran s02_hi max  v(q) from=2.7n to=3.4n
meas tran s03_q  find v(q) at=3.95n
meas tran s03_lo min  v(q) from=3.4n to=4n
meas tran s03_hi max  v(q) from=3.4n to=4n
meas tran s04_q  find v(q) at=4.65n
meas tran s04_lo min  v(q) from=4n to=4.7n
meas tran s04_hi max  v(q) from=4n to=4.7n
meas tran s05_q  find v(q) at=5.35n
meas tran s05_lo min  v(q) from=4.7n to=5.4n
meas tran s05_hi max  v(q) from=4.7n to=5.4n
meas tran s06_q  find v(q) at=5.95n
meas tran s06_lo min  v(q) from=5.4n to=6n
meas tran s06_hi max  v(q) from=5.4n to=6n

* cycle 2, capture 1 from 1
meas tran s07_q  find v(q) at=6.65n
meas tran s07_lo min  v(q) from=6n to=6.7n
meas tran s07_hi max  v(q) from=6n to=6.7n
meas tran s08_q  find v(q) at=7.95n
meas tran s08_lo min  v(q) from=6.7n to=8n
meas tran s08_hi max  v(q) from=6.7n to=8n
meas tran s09_q  find v(q) at=8.65n
meas tran s09_lo min  v(q) from=8n to=8.7n
meas tran s09_hi max  v(q) from=8n to=8.7n
meas tran s10_q  find v(q) at=9.35n
meas tran s10_lo min  v(q) from=8.7n to=9.4n
meas tran s10_hi max  v(q) from=8.7n to=9.4n
meas tran s11_q  find v(q) at=9.95n
meas tran s11_lo min  v(q) from=9.4n to=10n
meas tran s11_hi max  v(q) from=9.4n to=10n

* cycle 3, capture 0 from 1
meas tran s12_q  find v(q) at=10.65n
meas tran s12_lo min  v(q) from=10.6n to=10.7n
meas tran s12_hi max  v(q) from=10.6n to=10.7n
meas tran s13_q  find v(q) at=11.35n
meas tran s13_lo min  v(q) from=10.7n to=11.4n
meas tran s13_hi max  v(q) from=10.7n to=11.4n
meas tran s14_q  find v(q) at=11.95n
meas tran s14_lo min  v(q) from=11.4n to=12n
meas tran s14_hi max  v(q) from=11.4n to=12n
meas tran s15_q  find v(q) at=12.65n
meas tran s15_lo min  v(q) from=12n to=12.7n
meas tran s15_hi max  v(q) from=12n to=12.7n
meas tran s16_q  find v(q) at=13.35n
meas tran s16_lo min  v(q) from=12.7n to=13.4n
meas tran s16_hi max  v(q) from=12.7n to=13.4n
meas tran s17_q  find v(q) at=13.95n
meas tran s17_lo min  v(q) from=13.4n to=14n
meas tran s17_hi max  v(q) from=13.4n to=14n

* cycle 4, capture 0 from 0
meas tran s18_q  find v(q) at=14.65n
meas tran s18_lo min  v(q) from=14n to=14.7n
meas tran s18_hi max  v(q) from=14n to=14.7n
meas tran s19_q  find v(q) at=15.95n
meas tran s19_lo min  v(q) from=14.7n to=16n
meas tran s19_hi max  v(q) from=14.7n to=16n
meas tran s20_q  find v(q) at=16.65n
meas tran s20_lo min  v(q) from=16n to=16.7n
meas tran s20_hi max  v(q) from=16n to=16.7n
meas tran s21_q  find v(q) at=17.35n
meas tran s21_lo min  v(q) from=16.7n to=17.4n
meas tran s21_hi max  v(q) from=16.7n to=17.4n
meas tran s22_q  find v(q) at=17.95n
meas tran s22_lo min  v(q) from=17.4n to=18n
meas tran s22_hi max  v(q) from=17.4n to=18n

* cycle 5, capture 1 from 0
meas tran s23_q  find v(q) at=19.95n
meas tran s23_lo min  v(q) from=18.6n to=20n
meas tran s23_hi max  v(q) from=18.6n to=20n
meas tran s24_q  find v(q) at=21.95n
meas tran s24_lo min  v(q) from=20n to=22n
meas tran s24_hi max  v(q) from=20n to=22n
.endc
.end
