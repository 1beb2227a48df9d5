* headroom: DC input sweep, saturation margins, amplifier swing, loop law
.include cells/kosa_core.spice
.include benches/include/pins.spice
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs

* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

Xlevels VDD 0 T0 T1 T2 T3 T4 CAL CHOP kosa_levels code=16
Iel 0 IIN 0
Rel IIN 0 1G
Cel IIN 0 1p
Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 CAL CHOP COMP kosa_core

* temperature for 4 UT
Btemp TEMPC 0 V = temper
.control
dc Iel -300n 200n 10n
let ut4 = 4*1.380649e-23*(v(tempc)[0] + 273.15)/1.602177e-19

* drain margins of the devices that must stay saturated, over -200 to +200 nA
let m_cg = v(xdut.xrect.d) - v(xdut.x)
let m_sx = v(xdut.x) - v(xdut.xrect.xq1)
let m_mz = v(xdut.xrect.ze) - v(xdut.xrect.z)
let m_sz = v(xdut.xrect.zc) - v(xdut.xrect.zq1)
let m_out = v(xdut.xrect.oe) - v(xdut.gn)
let m_dc = v(xdut.vcp) - v(xdut.xsqdiv.dc)
let m_b = v(xdut.xsqdiv.b) - v(xdut.xsqdiv.nfb)
let m_f = v(xdut.xsqdiv.b)
let mins = vector(8)
let mins[0] = vecmin(m_cg[10,50])
let mins[1] = vecmin(m_sx[10,50])
let mins[2] = vecmin(m_mz[10,50])
let mins[3] = vecmin(m_sz[10,50])
let mins[4] = vecmin(m_out[10,50])
let mins[5] = vecmin(m_dc[10,50])
let mins[6] = vecmin(m_b[10,50])
let mins[7] = vecmin(m_f[10,50])
let vds_margin_mv = 1000*(vecmin(mins) - ut4)
echo "vds_margin_mv = $&vds_margin_mv"
echo "margins_mv = $&mins"

* amplifier outputs against the rails
let g = v(xdut.xrect.g)
let vdd_now = v(vdd)[0]
let rails = vector(4)
let g = g[10,50]
let vgn = v(xdut.xrect.vgn)[10,50]
let rails[0] = vecmin(g)
let rails[1] = vdd_now - vecmax(g)
let rails[2] = vecmin(vgn)
let rails[3] = vdd_now - vecmax(vgn)
let amp_rail_mv = 1000*vecmin(rails)
echo "amp_rail_mv = $&amp_rail_mv"
echo "rails = $&rails"

* loop law, output at 300 nA against 100 nA through the same half
let i300 = i(vload)[0]
let i100 = i(vload)[20]
let loop_law_pct = 100*abs(i300/(3*i100) - 1)
echo "loop_law_pct = $&loop_law_pct"
.endc
.end
