* decide: comparator trip against the delivered output, and decisions within one period after a change
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* bias
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* VCP from four replicas of the log device, switched by the bench
* The replica currents are set from the trip current found first, to 3 percent
* above it, 0.3 percent below, 3 percent below and 0.3 percent above, in turn.
Ihigh rhigh 0 103.5n
XMhigh rhigh rhigh vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Ilow1 rlow1 0 100.2n
XMlow1 rlow1 rlow1 vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Ilow rlow 0 97.5n
XMlow rlow rlow vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Ihigh1 rhigh1 0 100.8n
XMhigh1 rhigh1 rhigh1 vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Iramp rramp 0 PWL(0 99n 800u 102n)
XMramp rramp rramp vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Itrip rtrip 0 100n
XMtrip rtrip rtrip vdd vdd sg13_lv_pmos w=50u l=12u ng=100
.param search=1 calon=1
Bvcp vcp 0 V = search > 1.5 ? v(rtrip) : search > 0.5 ? v(rramp) : time < 250u ? v(rhigh) : time < 500u ? v(rlow1) : time < 750u ? v(rlow) : v(rhigh1)

* logic inputs through kit buffers, calibration mode, code 16
* EQ is high for the first half of every 31.25 us period, as the calibration logic drives it.
Vcal cal_in 0 {calon*vdd}
Vchop chop_in 0 0
Veq eq_in 0 PULSE(0 {vdd} 0 5n 5n 15.62u 31.25u)
Vt0 t0_in 0 0
Vt4 t4_in 0 {vdd}
Xbcal cal cal_in vdd 0 sg13g2_buf_1
Xbchop chop chop_in vdd 0 sg13g2_buf_1
Xbeq eq eq_in vdd 0 sg13g2_buf_1
Xb0 t0 t0_in vdd 0 sg13g2_buf_1
Xb1 t1 t0_in vdd 0 sg13g2_buf_1
Xb2 t2 t0_in vdd 0 sg13g2_buf_1
Xb3 t3 t0_in vdd 0 sg13g2_buf_1
Xb4 t4 t4_in vdd 0 sg13g2_buf_1

* electrode source, idle
Iel 0 iin 0
Rel iin 0 1G
Cel iin 0 1p

* calibration current
Ical 0 ical 100n
Rcal ical 0 10G
Ccal ical 0 0.5p

* X held by the rectifier
Vx x 0 0.35

* next stage on OUT
Rout out nx 100k
Vnx nx 0 0.6
Cout out 0 1p

Xtrim vdd 0 vcp to t0 t1 t2 t3 t4 kosa_trim
* common-gate level for the IIN park, 0.35 V plus one input device gate voltage at 300 nA
Igate vdd gb 300n
XMgate gb gb xr 0 sg13_lv_nmos w=2u l=0.5u
Vxr xr 0 0.35
Xsw vdd 0 iin ical x to out cn cal chop gb vbn iref kosa_cal_switch
Xcomp vdd 0 cn comp cal eq vbn iref vbp kosa_comp

.control
save v(comp) v(vdd)

* trip current on a slow ramp, 0.12 nA a period, with the equaliser pulsed
* A DC sweep of the comparator did not converge at slow_cold, and without the
* equaliser the crossing lags the ramp.
tran 50n 800u 0 200n
let half = v(vdd)[0]/2
set vhalf = $&half
meas tran tcross when v(comp)=$vhalf rise=1 from=60u
let trip = 99n + 3n*tcross/800u
let trip_na = 1e9*trip
echo "trip_na = $&trip_na"
set trip = "$&trip"

* output delivered into OUT at the trip current, normal mode
* The error is taken against the 100 nA reference, so +0.5 is the intended
* half step.
alterparam search=2
alterparam calon=0
reset
alter Itrip dc = $trip
op
let out_at_trip_na = 1e9*i(vnx)
echo "out_at_trip_na = $&out_at_trip_na"
let trip_err_pct = 100*(i(vnx)/100n - 1)
echo "trip_err_pct = $&trip_err_pct"

alterparam search=0
alterparam calon=1
reset
alter Ihigh dc = $trip*1.03
alter Ilow1 dc = $trip*0.997
alter Ilow dc = $trip*0.97
alter Ihigh1 dc = $trip*1.003

tran 50n 1000u 0 200n
let half = v(vdd)[0]/2

* COMP at the end of the first period after each change, where the logic samples it
meas tran c_high find v(comp) at=249.9u
meas tran c_low1 find v(comp) at=281.2u
meas tran c_low find v(comp) at=749.9u
meas tran c_high1 find v(comp) at=781.2u
let wrong = (c_high lt half) + (c_low1 gt half) + (c_low gt half) + (c_high1 lt half)
echo "decide_wrong = $&wrong"
let margin_low = half - c_low1
let margin_high = c_high1 - half
let margin_mv = 1000*margin_low
if margin_high < margin_low
  let margin_mv = 1000*margin_high
end
echo "decide_margin_mv = $&margin_mv"
.endc
.end
