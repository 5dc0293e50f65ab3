* ------------------------------------------------------------------
* upset_garbled.spice   subcircuit that is never closed
* ------------------------------------------------------------------
.subckt upset_garbled CLK D Q VDD VSS
rs   D S 1e9
cs   S VSS 10f
