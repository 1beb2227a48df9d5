* kosa_cal_switch: input and output routing, chopped calibration current
.subckt kosa_cal_switch VDD VSS IIN ICAL X TO OUT CN CAL CHOP G VBN VCN

* mode logic, minimum size
XMl0p CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl0n CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl1p CHOPB CHOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl1n CHOPB CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* DIR = CAL & !CHOP, rises about 1 us late
* ICAL is left floating for that time, so its pin charges from the mirror
* input level up to X by its own current and never pulls charge out of X.
XMl2a DIRB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl2b DIRB CHOPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl2c DIRB CAL L2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl2d L2 CHOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl3p DIR DIRB VDD VDD sg13_lv_pmos w=0.15u l=60u
XMl3n DIR DIRB VSS VSS sg13_lv_nmos w=1u l=0.13u
XCl3 DIR VSS cap_cmim w=11.5u l=11.5u

* MIR = CAL & CHOP, both edges about 25 ns slow
* The slow rise lets DIR open the direct path before the mirror path closes,
* and the slow fall lets the links open before ICAL leaves the mirror.
XMl4a MIRB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl4b MIRB CHOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl4c MIRB CAL L4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl4d L4 CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl5p MIR MIRB VDD VDD sg13_lv_pmos w=0.15u l=8u
XMl5n MIR MIRB VSS VSS sg13_lv_nmos w=0.15u l=20u
XCl5 MIR VSS cap_cmim w=4u l=4u
XMl7p MIRD MIR VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl7n MIRD MIR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* LINK = !DIR, falls within nanoseconds, rises about 1 us late
XMl6a LINK CAL VDD VDD sg13_lv_pmos w=0.15u l=60u
XMl6b LINK CHOPB VDD VDD sg13_lv_pmos w=0.15u l=60u
XMl6c LINK CAL L6 VSS sg13_lv_nmos w=0.6u l=0.13u
XMl6d L6 CHOPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCl6 LINK VSS cap_cmim w=11.5u l=11.5u

* input switch, about 4 kohm at typ
* NMOS only, because a PMOS half would sit at VSG = 0 against the parked IIN
* and leak into X.
XMin X CALB IIN VSS sg13_lv_nmos w=0.5u l=0.13u

* IIN park, a copy of the rectifier's input stage during calibration
* The electrode keeps driving IIN while X takes ICAL, so the park must sink
* and source it near VX. A park that only sourced let IIN rise to 4 V under
* 100 nA, and X sat at 0.77 V for 20 us when it was released.
XMip IP CAL IIN VSS sg13_lv_nmos w=0.5u l=0.13u
XMpc VDD G IP VSS sg13_lv_nmos w=2u l=0.5u              $ copy of the common-gate device on the same gate, so IP sits at VX
XMpq1 PQ1 VBN VSS VSS sg13_lv_nmos w=6u l=48u           $ 300 nA, three reference units, above the 200 nA peak
XMpq2 IP PG PQ1 VSS sg13_lv_nmos w=4u l=8u ng=2
XMpq3 PQ2 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMpq4 IP PG PQ2 VSS sg13_lv_nmos w=4u l=8u ng=2
XMpq5 PQ3 VBN VSS VSS sg13_lv_nmos w=6u l=48u
XMpq6 IP PG PQ3 VSS sg13_lv_nmos w=4u l=8u ng=2

* park floor
* After each fall of CHOP the floating ICAL pin has charged past X before DIR
* closes, and its charge lifts X, so the loop pulls G down by about 0.6 V for
* 2 us and XMpc lets go of IP. XMpl, on VBN at 160 times the reference W/L,
* then holds IP about 60 mV above VSS at slow_cold against the sink and the
* electrode, and carries nothing at the park's own level. Its gate draws
* 60 to 80 pA from VDD into VBN at fast_hot.
XMpl VDD VBN IP VSS sg13_lv_nmos w=20u l=1u

* park sink gate, VCN during calibration, else VSS
XMpgn VCN CAL PG VSS sg13_lv_nmos w=0.3u l=0.13u
XMpgp VCN CALB PG VDD sg13_lv_pmos w=0.3u l=0.13u
XMpgo PG CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output switch
XMon TO CALB OUT VSS sg13_lv_nmos w=0.5u l=0.13u
XMop TO CAL OUT VDD sg13_lv_pmos w=1u l=0.13u

* comparator switch, NMOS only so that the clamped CN can't leak into TO
XMcm TO CAL CN VSS sg13_lv_nmos w=1u l=0.13u

* ICAL park, a PMOS diode to VSS whose gate goes to VDD during calibration
XMpk VSS CAL ICAL VDD sg13_lv_pmos w=1u l=1u

* ICAL routing
XMdi X DIR ICAL VSS sg13_lv_nmos w=0.5u l=0.13u
XMmi N2 MIR ICAL VSS sg13_lv_nmos w=0.5u l=0.13u

* inverting mirror, 384 um2 bottom devices for matching
* W/L = 1/6 keeps their VDS above 4 UT at fast_hot. At W/L = 1 the bottom
* devices ran nearly in triode there and the copy read 4.5% high.
XMd2 N2 G2 D1 VSS sg13_lv_nmos w=4u l=4u
XMd1 D1 G1 VSS VSS sg13_lv_nmos w=8u l=48u
XMc1 Q1 G1 VSS VSS sg13_lv_nmos w=8u l=48u
XMc2 C G2 Q1 VSS sg13_lv_nmos w=4u l=4u
XMcx X MIR C VSS sg13_lv_nmos w=0.3u l=0.13u

* gate hold while ICAL goes straight in
* Both branches are fed from VDD through two VT drops during the hold, so no
* drain collapses under the floating gates and the mirror restarts at its own
* operating point instead of recharging 1 pF of gate from ICAL.
XMhd D1 LINK G1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMhg N2 LINK G2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfd VDD DIR F2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMff F2 F2 N2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfc VDD MIRD F1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfe F1 F1 C VSS sg13_lv_nmos w=0.3u l=0.13u

Cw0 X VSS 5f
Cw1 IIN VSS 5f
Cw8 IP VSS 3f
Cw2 ICAL VSS 5f
Cw3 G1 VSS 5f
Cw4 G2 VSS 3f
Cw5 N2 VSS 2f
Cw6 TO VSS 3f
Cw7 CN VSS 3f
.ends kosa_cal_switch
