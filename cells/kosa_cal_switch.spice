* kosa_cal_switch: input and output routing, chopped calibration current
.subckt kosa_cal_switch VDD VSS IIN ICAL X TO OUT CN CAL CHOP G VBN VCN

* mode logic, minimum size
XMl0p CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl0n CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl1p CHOPB CHOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl1n CHOPB CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* DIR = CAL & !CHOP, both edges within nanoseconds
* ICAL must never float. With DIR 1 to 2 us late, the pin charged at 0.2 V/us
* past X, and the charge then left as a spike of up to 1.1 uA into X.
XMl2a DIRB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl2b DIRB CHOPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl2c DIRB CAL L2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl2d L2 CHOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl3p DIR DIRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u          $ minimum, so DIR is up before MIR starts to fall
XMl3n DIR DIRB VSS VSS sg13_lv_nmos w=1u l=0.13u

* MIR = CAL & CHOP, both edges about 25 ns slow
* The slow fall keeps the mirror path closed until DIR is up and LINK is down.
* The slow rise leaves ICAL floating for 25 ns, which moves its pin by 5 mV.
XMl4a MIRB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl4b MIRB CHOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl4c MIRB CAL L4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl4d L4 CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMl5p MIR MIRB VDD VDD sg13_lv_pmos w=0.15u l=8u
XMl5n MIR MIRB VSS VSS sg13_lv_nmos w=0.15u l=20u
XCl5 MIR VSS cap_cmim w=4u l=4u
XMl7p MIRD MIR VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl7n MIRD MIR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* LINK = NAND(CAL, CHOPB), both edges within nanoseconds
* With LINK 1 us late, G1 came back from its hold 4 mV low at slow_cold, and
* ICAL charged its pin by 65 mV before the diode closed.
XMl6a LINK CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u          $ minimum, for a rise within nanoseconds
XMl6b LINK CHOPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMl6c LINK CAL L6 VSS sg13_lv_nmos w=0.6u l=0.13u
XMl6d L6 CHOPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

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
* The floor was added against the charge that the floating ICAL pin dumped
* into X after each fall of CHOP, which pulled G down by about 0.6 V for 2 us
* so that XMpc let go of IP. ICAL no longer floats, and with a 200 nA, 50 kHz
* electrode IIN now stays at least 310 mV above VSS while CHOP toggles, so
* XMpl carries nothing. Its gate draws 60 to 80 pA from VDD into VBN at
* fast_hot.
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
* Both branches are fed from VDD through VT drops during the hold, so no drain
* collapses under the floating gates. The N2 feed opens only after MIR has
* fallen, because during the overlap with DIR it drove X through ICAL.
XMhd D1 LINK G1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfd VDD DIR FD VSS sg13_lv_nmos w=0.3u l=0.13u
XMfg FD MIRD F2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMff F2 F2 N2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfc VDD MIRD F1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMfe F1 F1 C VSS sg13_lv_nmos w=0.3u l=0.13u

* pin level servo
* The mirror's diode level sat 60 mV above X at slow_cold and 100 mV below it
* at fast_hot, and ICAL's 0.5 pF pin carried that step into X at every fall
* of CHOP. An amplifier now holds the pin at X in the mirror phase by setting
* the cascode gate G2, and XCg2 couples the pin to G2 as the fast path of the
* loop. The amplifier is off in the direct phase, so G2 is held.
XCg2 ICAL G2 cap_cmim w=18u l=18u                            $ 0.49 pF, about twice the G2 gate load, sets the loop's crossover
XMbq BQ VBN VSS VSS sg13_lv_nmos w=2.4u l=48u                $ about 40 nA, two fifths of a reference unit
XMbc PB PG BQ VSS sg13_lv_nmos w=1u l=8u                     $ on PG, so the bias is off outside calibration
XMbp PB PB VDD VDD sg13_lv_pmos w=1u l=4u
XMbu PB MIR VDD VDD sg13_lv_pmos w=0.3u l=0.13u              $ tail off in the direct phase
XMot TS PB VDD VDD sg13_lv_pmos w=1u l=4u                    $ 40 nA tail, keeps the integrator zero well below the crossover
XMon1 DL ICAL TS VDD sg13_lv_pmos w=2u l=2u                  $ 4 um2 a side for about 1 mV of offset
XMon2 G2 X TS VDD sg13_lv_pmos w=2u l=2u
XMol1 DL DL VSS VSS sg13_lv_nmos w=0.5u l=20u                $ long, so the diode stays above 4 UT at fast_hot (w=2u l=4u left 20 mV of offset)
XMol2 G2 DL VSS VSS sg13_lv_nmos w=0.5u l=20u
XMhg N2 CALB G2 VSS sg13_lv_nmos w=0.3u l=0.13u              $ outside calibration G2 follows N2

Cw0 X VSS 5f
Cw1 IIN VSS 5f
Cw8 IP VSS 3f
Cw2 ICAL VSS 5f
Cw3 G1 VSS 5f
Cw4 G2 VSS 3f
Cw5 N2 VSS 2f
Cw6 TO VSS 3f
Cw7 CN VSS 3f
Cw9 PB VSS 2f
Cw10 TS VSS 2f
Cw11 DL VSS 2f
.ends kosa_cal_switch
