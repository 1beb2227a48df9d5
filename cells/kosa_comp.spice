* kosa_comp: current comparator, power-gated
.subckt kosa_comp VDD VSS CN COMP CAL EQ VBN VCN VBP

* enable
XMcp CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMcn CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reference sink, 100.5 nA, copy of the bias reference stack
* The half step is a 0.02u wider bottom device. Narrow extra copies at VBN
* were tried and spread by 2x over the corners (narrow-width effect).
XMr1 Q VBN VSS VSS sg13_lv_nmos w=6.02u l=48u
XMr2 R VCG Q VSS sg13_lv_nmos w=4u l=4u

* cascode gate, VCN when enabled, else VBN
* The pull-down returns to VBN. Off during calibration it still leaks about
* 0.13 nA from VCN at ff and 70 C, and this way that current flows on into the
* reference diode instead of being lost to VSS.
XMgn VCN CAL VCG VSS sg13_lv_nmos w=0.3u l=0.13u
XMgp VCN CALB VCG VDD sg13_lv_pmos w=0.3u l=0.13u
XMgo VCG CALB VBN VSS sg13_lv_nmos w=0.3u l=0.13u

* drain switch above the cascode, wide for a small drop
* With only the cascode gate pulled down the stack still leaks about 1 nA at typ
* through the cascode's DIBL, so the drain is opened as well.
XMrs CN CAL R VSS sg13_lv_nmos w=2u l=0.13u

* idle clamp, keeps the TO to CN switch at about -0.6 V VGS
XMcl CN CAL VDD VDD sg13_lv_pmos w=0.3u l=1u

* first inverter, trips near VDD/2
* Small gates on CN because gate tunnelling leaks into CN (about 0.03 nA/um2
* at fast_hot), and W/L of about 1/2 limits the crossover current.
XMh VH CALB VDD VDD sg13_lv_pmos w=1u l=0.13u
XM1p M CN VH VDD sg13_lv_pmos w=1u l=2u
XM1n M CN VSS VSS sg13_lv_nmos w=0.15u l=2u

* equaliser, shorts CN to the first inverter's output for half of every period
* CN and TO otherwise start each trial at the rail that the last one left,
* and half a step (0.5 nA) can't move about 100 fF back within the trial.
XMeqi EQB EQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMeqj EQB EQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMeqn CN EQ M VSS sg13_lv_nmos w=0.3u l=0.13u
XMeqp CN EQB M VDD sg13_lv_pmos w=0.3u l=0.13u

* second inverter, long L because M slews slowly through its threshold
XM2p COMP M VDD VDD sg13_lv_pmos w=0.3u l=1u
XM2n COMP M VSS VSS sg13_lv_nmos w=0.15u l=1u

Cw0 CN VSS 5f
Cw1 VCG VSS 3f
Cw2 M VSS 2f
.ends kosa_comp
