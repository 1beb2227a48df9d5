* kosa_trim: output mirror with 5-bit binary-weighted trim
.subckt kosa_trim VDD VSS VCP TO T0 T1 T2 T3 T4

* base, 84 units of the log device's finger (w=0.5u l=12u), so one unit is 1%
XMbase TO VCP VDD VDD sg13_lv_pmos w=42u l=12u ng=84

* trim units, 1 to 16 fingers of the same unit
XMu0 D0 VCP VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1
XMu1 D1 VCP VDD VDD sg13_lv_pmos w=1u l=12u ng=2
XMu2 D2 VCP VDD VDD sg13_lv_pmos w=2u l=12u ng=4
XMu3 D3 VCP VDD VDD sg13_lv_pmos w=4u l=12u ng=8
XMu4 D4 VCP VDD VDD sg13_lv_pmos w=8u l=12u ng=16

* bit inverters, minimum size, static
XMi0p TB0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi0n TB0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi1p TB1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi1n TB1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2p TB2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi2n TB2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi3p TB3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi3n TB3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi4p TB4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi4n TB4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* drain steering, to TO when the bit is set, else dumped to VSS
* The off switch toward TO has its gate at VDD and TO as its source, about
* -0.6 V VGS. Gate switching was avoided because a unit at VSG = 0 still
* carries about 7 pA at fast_hot.
XMs0 TO TB0 D0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd0 VSS T0 D0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs1 TO TB1 D1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd1 VSS T1 D1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs2 TO TB2 D2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd2 VSS T2 D2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs3 TO TB3 D3 VDD sg13_lv_pmos w=0.5u l=0.13u
XMd3 VSS T3 D3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMs4 TO TB4 D4 VDD sg13_lv_pmos w=1u l=0.13u
XMd4 VSS T4 D4 VDD sg13_lv_pmos w=0.3u l=0.13u
.ends kosa_trim
