* kosa_bias: cascoded reference stack and bias lines
.subckt kosa_bias VDD VSS IREF VBN VBP

* reference stack
* NMOS DIBL in weak inversion is about 8 mV/V, so every precision copy of VBN
* is a pair with a cascode on IREF, the top of the stack, which puts its drain at VBN
XM0 VBN VBN VSS VSS sg13_lv_nmos w=6u l=48u
XM1 IREF IREF VBN VSS sg13_lv_nmos w=4u l=4u
Cw0 IREF VSS 8f
Cw1 VBN VSS 5f

* PMOS line, one PMOS unit (w=8u l=2u ng=2) carries 100 nA
XM2 N2 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XM3 VBP IREF N2 VSS sg13_lv_nmos w=4u l=4u
XM4 VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2
Cw2 VBP VSS 5f

.ends kosa_bias
