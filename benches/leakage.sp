* leakage: switch leakage into OUT at codes 0 and 31, start-up injector when idle
.include benches/include/pins.spice
.param tcode=0
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs
* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6
Xlevels VDD 0 T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ kosa_levels code={tcode}
Iel 0 IIN 0
Rel IIN 0 1G
Cel IIN 0 1p

* blocks of the output path, with VCP driven from the bench
Xbias VDD 0 IREF VBN VBP kosa_bias
* common-gate level for the IIN park, 0.35 V plus one input device gate voltage at 300 nA
Igate VDD GB 300n
XMgate GB GB XR 0 sg13_lv_nmos w=2u l=0.5u
Vxr XR 0 0.35
Xswitch VDD 0 IIN ICAL X TO OUT CN CAL CHOP GB VBN IREF kosa_cal_switch
Vx X 0 0.35
Xlpf VDD 0 VCP IFB VBN kosa_lpf
XMifb IFB IFB 0 0 sg13_lv_nmos w=2u l=32u
Xtrim VDD 0 VCP TO T0 T1 T2 T3 T4 kosa_trim
Xcomp VDD 0 CN COMP CAL 0 VBN IREF VBP kosa_comp

* VCP at VDD, or at the level of 100 nA taken from a replica of the log device
.param atrest=1
Irep VR 0 100n
XMrep VR VR VDD VDD sg13_lv_pmos w=50u l=12u ng=100
Bvcp VF 0 V = atrest > 0.5 ? vdd : v(VR)
Vvcp VF VCP 0

* With VCP at VDD every output unit still carries its own current at VSG = 0.
* A 100-unit replica at the same bias gives that current, so what is left
* over in OUT is the leakage of the switches.
Vunit UNITD 0 0.6
XMunit UNITD VDD VDD VDD sg13_lv_pmos w=50u l=12u ng=100
.control
op
let unit = i(vunit)/100
let leak0 = 1e12*abs(i(vload) - 84*unit)
let out0 = 1e12*i(vload)
echo "out_code0_pa = $&out0"
let unit_pa = 1e12*unit
echo "unit_pa = $&unit_pa"
echo "leak_out_code0_pa = $&leak0"
alterparam tcode=31
reset
op
let unit = i(vunit)/100
let leak31 = 1e12*abs(i(vload) - 115*unit)
echo "leak_out_code31_pa = $&leak31"
* The net current is the difference of two 100 nA currents, so this point is
* solved at a hundredth of the deck's reltol, or it scatters by tens of pA.
alterparam atrest=0
option reltol=1e-6
reset
op
let inj = 1e12*abs(100e-9 - abs(i(vvcp)))
echo "vcp_leak_pa = $&inj"
.endc
.end
