* kosa_lpf: log device, its copies on VCP, start-up injector
.subckt kosa_lpf VDD VSS VCP IFB VBN

* log device, 100 unit fingers of w=0.5u l=12u
* Iout = I0 exp((VDD - VCP)/(n UT)), so C d(VDD - VCP)/dt = Isq - Iout
XMlog VCP VCP VDD VDD sg13_lv_pmos w=50u l=12u ng=100   $ unit of the trim mirror, IC below 0.02 at 300 nA, long L for Early voltage

* Iout copy into the squarer's return mirror, interdigitated with the log device
XMcp IFB VCP VDD VDD sg13_lv_pmos w=50u l=12u ng=100   $ PMOS copy, accurate without a cascode

* start-up sense, half an Iout copy against a sink of about 2.5 nA
* Gate tunnelling of the sense copy (drain at VDD) flows into VCP, and that of the
* copies with low drains (XMcp, trim mirror) flows out at fast_hot. A full copy left
* VCP 55 pA high at typ and a tenth left it 76 pA low at fast_hot, so we use half.
XMsp SN VCP VDD VDD sg13_lv_pmos w=25u l=12u ng=50     $ threshold still set by the sink alone
XMsn1 SN VBN SM VSS sg13_lv_nmos w=0.3u l=48u          $ two in series, 1/40 of a reference unit
XMsn2 SM VBN VSS VSS sg13_lv_nmos w=0.3u l=48u

* injector, about 200 nA out of VCP through two PMOS switches
* Their gates sit at VDD when idle, above VCP, so both see reverse VSG. NMOS
* switches at VGS = 0 leaked 0.1 to 0.7 nA at fast_hot. The sink stays biased:
* switching its gate from VBN loaded the reference line while SN sat mid-rail.
XMj1 J1 SN VCP VDD sg13_lv_pmos w=0.5u l=1u            $ short L, fully on at VSG near VDD, reverse VSG when idle
XMj2 J2 SN J1 VDD sg13_lv_pmos w=0.5u l=1u
XMj3 J2 VBN VSS VSS sg13_lv_nmos w=12u l=48u            $ two reference units each, about 200 nA in all
XMj4 J2 VBN VSS VSS sg13_lv_nmos w=12u l=48u

.ends kosa_lpf
