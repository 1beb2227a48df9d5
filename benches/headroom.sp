* headroom: DC input sweep, saturation margins, amplifier swing, loop law
.include cells/kosa_core.spice
.include benches/include/pins.spice
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs

* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

Xlevels VDD 0 T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ kosa_levels code=16
Iel 0 IIN 0
Rel IIN 0 1G
Cel IIN 0 1p
Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP kosa_core

* temperature for 4 UT
Btemp TEMPC 0 V = temper
.control
dc Iel -300n 300n 10n
let ut4 = 4*1.380649e-23*(v(tempc)[0] + 273.15)/1.602177e-19

* drain margins of the devices that must stay saturated, over -200 to +200 nA
* (sweep points 10 to 50)
let m_cg = v(xdut.xrect.d) - v(xdut.x)
let m_sx = v(xdut.x) - v(xdut.xrect.xq1)
let m_mz = v(xdut.xrect.ze) - v(xdut.xrect.z)
let m_sz = v(xdut.xrect.zc) - v(xdut.xrect.zq1)
let m_out = v(xdut.xrect.oe) - v(xdut.gn)
let m_dc = v(xdut.vcp) - v(xdut.xsqdiv.dc)
let m_b = v(xdut.xsqdiv.b) - v(xdut.nfb)
let m_f = v(xdut.xsqdiv.b)
let m_n = v(xdut.xrect.s) - v(xdut.xrect.z)
let m_p = v(xdut.xrect.z) - v(xdut.xrect.p)
let mins = vector(10)
let mins[0] = vecmin(m_cg[10,50])
let mins[1] = vecmin(m_sx[10,50])
let mins[2] = vecmin(m_mz[10,50])
let mins[3] = vecmin(m_sz[10,50])
let mins[4] = vecmin(m_out[10,50])
let mins[5] = vecmin(m_dc[10,50])
let mins[6] = vecmin(m_b[10,50])
let mins[7] = vecmin(m_f[10,50])

* each follower only needs its drain margin while it conducts: XMn (S - Z) for
* inputs of 0 to +200 nA and XMp (Z - P) for 0 to -200 nA
let mins[8] = vecmin(m_n[30,50])
let mins[9] = vecmin(m_p[10,30])
let vds_margin_mv = 1000*(vecmin(mins) - ut4)
echo "vds_margin_mv = $&vds_margin_mv"
let margins_mv = 1000*(mins - ut4)
echo "margins_mv = $&margins_mv"

* amplifier outputs against the rails
let vdd_now = v(vdd)[0]
let rails = vector(4)
let g = v(xdut.ga)[10,50]
let vgn = v(xdut.vgn)[10,50]
let rails[0] = vecmin(g)
let rails[1] = vdd_now - vecmax(g)
let rails[2] = vecmin(vgn)
let rails[3] = vdd_now - vecmax(vgn)
let amp_rail_mv = 1000*vecmin(rails)
echo "amp_rail_mv = $&amp_rail_mv"
echo "rails = $&rails"

* loop law, gain at 14 and 300 nA against the gain at 100 nA on the negative
* half, and at 14 and 200 nA on the positive half, whose class-A bias is 300 nA
* (points 0, 20, 40 and 50 are -300, -100, +100 and +200 nA)
let out = i(vload)
let law1 = abs((out[0]/300)/(out[20]/100) - 1)
let law3 = abs((out[50]/200)/(out[40]/100) - 1)
let neg100 = out[20]
let pos100 = out[40]
set law1 = "$&law1"
set law3 = "$&law3"
set neg100 = "$&neg100"
set pos100 = "$&pos100"
alter Iel dc = -14n
op
let law0 = abs((i(vload)/14)/($neg100/100) - 1)
set law0 = "$&law0"
alter Iel dc = 14n
op
let law2 = abs((i(vload)/14)/($pos100/100) - 1)
let law_pct = 100*vector(4)
let law_pct[0] = 100*$law0
let law_pct[1] = 100*$law1
let law_pct[2] = 100*law2
let law_pct[3] = 100*$law3
echo "law_pct = $&law_pct"
let loop_law_pct = vecmax(law_pct)
echo "loop_law_pct = $&loop_law_pct"
.endc
.end
