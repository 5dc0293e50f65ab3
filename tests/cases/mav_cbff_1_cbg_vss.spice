* mav_cbff_1: CBG tied to VSS, the bridge fault
* ------------------------------------------------------------------
* mav_cbff_1_cbg_vss.spice   CBFF-S with CBG tied to VSS
* ------------------------------------------------------------------
.subckt mav_cbff_1 CLK D Q VDD VSS

* precharge and cross-coupled loads
XM0  SB  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XM1  RB  CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XM2  SB  RB  VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XM3  RB  SB  VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* sense stage and bridge
XM4  X   VSS Y   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM5  SB  RB  X   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM6  RB  SB  Y   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM7  X   D   Z   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM8  Y   DB  Z   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM9  Z   CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* data inverter
XMI0P DB D   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMI0N DB D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* bridge control
XM11 VSS RB  D   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XM15 VSS SB  DB  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XM12 VSS DB  N1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XM13 N1  SB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XM16 VSS D   A   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XM21 A   RB  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1

* slave latch
XM18 QN  RB  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XM19 QN  CLK N2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM20 N2  D   A   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XM22 QN  QI  SB  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XM23 QN  QI  A   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMI1P QI QN  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMI1N QI QN  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* output stage
XMI2P Q  QN  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMI2N Q  QN  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends mav_cbff_1
