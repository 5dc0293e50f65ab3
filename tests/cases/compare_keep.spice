* ------------------------------------------------------------------
* compare_keep.spice   outputs that dip near the band of a kept Q
* ------------------------------------------------------------------
* Q is a source that ignores CLK and D and holds its value from the
* start. For a stored 1 it dips at 6 ns to 0.899 or 0.901 of 1.2 V, for
* a stored 0 it rises to 0.101 or 0.099 of 1.2 V. Q of
* compare_keep_never sits at VDD/2.

.subckt compare_keep_high_899 CLK D Q VDD VSS
vq Q VSS pwl(0 1.2 6n 1.2 6.1n 1.0788 6.2n 1.2)
.ends compare_keep_high_899

.subckt compare_keep_high_901 CLK D Q VDD VSS
vq Q VSS pwl(0 1.2 6n 1.2 6.1n 1.0812 6.2n 1.2)
.ends compare_keep_high_901

.subckt compare_keep_low_101 CLK D Q VDD VSS
vq Q VSS pwl(0 0 6n 0 6.1n 0.1212 6.2n 0)
.ends compare_keep_low_101

.subckt compare_keep_low_099 CLK D Q VDD VSS
vq Q VSS pwl(0 0 6n 0 6.1n 0.1188 6.2n 0)
.ends compare_keep_low_099

.subckt compare_keep_never CLK D Q VDD VSS
vq Q VSS 0.6
.ends compare_keep_never
