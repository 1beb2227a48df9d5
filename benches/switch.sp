* kosa_cal_switch routing and chopping mirror
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* bias and comparator, which clamps CN
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias
Xcomp vdd 0 cn comp cal 0 vbn iref vbp kosa_comp

* logic inputs through kit buffers
Vcal cal_in 0 0
Vchop chop_in 0 0
Xbcal cal cal_in vddl 0 sg13g2_buf_1
Xbchop chop chop_in vddl 0 sg13g2_buf_1

* electrode source, idle
Iel 0 iin 0
Rel iin 0 1G
Cel iin 0 1p

* calibration current, with a 2 nA step for the pin servo
Ical 0 ical 100n
Istep 0 ical PULSE(0 0 0 10n 10n 1 2)
Rcal ical 0 10G
Ccal ical 0 0.5p

* X held by the rectifier, modelled by a source
Vx x 0 0.35

* trimmed output, one PMOS 100 nA unit on VBP
XMto to vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* next stage on OUT
Vout out outl 0
Rout outl nx 100k
Vnx nx 0 0.6
Cout out 0 1p

* common-gate level for the IIN park, 0.35 V plus one input device gate voltage at 300 nA
Igate vdd gb 300n
XMgate gb gb xr 0 sg13_lv_nmos w=2u l=0.5u
Vxr xr 0 0.35
Xdut vdd 0 iin ical x to out cn cal chop gb vbn iref kosa_cal_switch

.control
save i(vx) i(vout) v(vdd) v(iin)

* normal, idle electrode: leakage into X apart from the electrode's own 1 Gohm
op
let supply = v(vdd)
set vs = $&supply
let leak = 1e12*abs(i(vx) + v(iin)/1e9)
echo "leak_x_pa = $&leak"
let o = 1e9*i(vout)
echo "out_normal_na = $&o"

* normal, 50 nA from the electrode
alter iel dc = 50n
op
let xn = 1e9*i(vx)
echo "x_normal_na = $&xn"
alter iel dc = 0

* calibration, direct
alter vcal dc = $vs
op
let direct = i(vx)
set idirect = $&direct
let x_direct_na_value = 1e9*direct
echo "x_direct_na = $&x_direct_na_value"
let o = i(vout)
let out_cal_na_value = 1e9*o
echo "out_cal_na = $&out_cal_na_value"

* calibration, through the mirror
alter vchop dc = $vs
op
let mirror = i(vx)
let x_mirror_na_value = 1e9*mirror
echo "x_mirror_na = $&x_mirror_na_value"
let ratio = -mirror/$idirect
echo "chop_ratio = $&ratio"

* chopping at 8 kHz, charge over each half period of the third cycle
alter @vchop[pulse] = [ 0 $vs 62.5u 5n 5n 62.495u 125u ]
tran 20n 375u 0 100n
meas tran q_in integ i(vx) from=250u to=312.5u
meas tran q_out integ i(vx) from=312.5u to=375u
let qratio = -q_out/q_in
echo "chop_charge_ratio = $&qratio"
let magnitude = abs(i(vx))
meas tran q_abs integ magnitude from=250u to=375u
let abserr = 100*(q_abs/(125u*$idirect) - 1)
echo "chop_abs_pct = $&abserr"

* pin servo: the mirror phase, then 350 us direct as in the polarity pass, then
* the mirror phase again with a 2 nA step of ICAL at 800 us
alter @vchop[pulse] = [ $vs 0 200u 5n 5n 350u 2 ]
alter @istep[pulse] = [ 0 2n 800u 10n 10n 1 2 ]
save i(vx) v(xdut.g2)
tran 20n 1000u 0 100n
meas tran g2_mirror find v(xdut.g2) at=199u
meas tran g2_direct find v(xdut.g2) at=549u
let g2_droop_mv = 1000*(g2_mirror - g2_direct)
echo "g2_droop_mv = $&g2_droop_mv"
meas tran before avg i(vx) from=780u to=800u
meas tran after avg i(vx) from=980u to=1000u
meas tran extreme min i(vx) from=800u to=980u
let servo_overshoot_pct = 100*(extreme - after)/(after - before)
echo "servo_overshoot_pct = $&servo_overshoot_pct"
.endc
.end
