* window: fine decisions of the comparator over one chopping cycle, halves through the filter
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* bias
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* VCP from a slow ramp for the trip current, then from the chopped halves
Iramp rramp 0 PWL(0 99n 800u 102n)
XMramp rramp rramp vdd vdd sg13_lv_pmos w=50u l=12u ng=100

* chopped halves about a mean 0.3 percent above the trip current until 375 us
* and 0.3 percent below it after, set from the trip current found first
Iupa rupa 0 104.3n
XMupa rupa rupa vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Iupb rupb 0 96.3n
XMupb rupb rupb vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Idowna rdowna 0 103.7n
XMdowna rdowna rdowna vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Idownb rdownb 0 95.7n
XMdownb rdownb rdownb vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Vhalves halves 0 PULSE(0 1 0 5n 5n 31.245u 62.5u)

* The halves reach VCP through the filter's time constant at 100 nA, 17.5 us,
* as in the converter.
Bhalves vhalves 0 V = v(halves) > 0.5 ? (time < 375u ? v(rupa) : v(rdowna)) : (time < 375u ? v(rupb) : v(rdownb))
Rhalves vhalves vfilt 17.5meg
Chalves vfilt 0 1p

.param window=0
Bvcp vcp 0 V = window > 0.5 ? v(vfilt) : v(rramp)

* logic inputs through kit buffers, calibration mode, code 16
* EQ is high for the first half of every 31.25 us period, as the calibration logic drives it.
Vcal cal_in 0 {vdd}
Vchop chop_in 0 0
* In the window run the pulses of periods 9, 10, 21 and 22 are left out, as
* in the fine pass.
Veqp eqp 0 PULSE(0 {vdd} 0 5n 5n 15.62u 31.25u)
Beq eq_in 0 V = window > 0.5 && ((time > 273.4u && time < 335.9u) || (time > 648.4u && time < 710.9u)) ? 0 : v(eqp)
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

* trip current on a slow ramp with the equaliser pulsed, as the decide bench finds it
tran 50n 800u 0 200n
let half = v(vdd)[0]/2
set vhalf = $&half
meas tran tcross when v(comp)=$vhalf rise=1 from=60u
let trip = 99n + 3n*tcross/800u
let trip_na = 1e9*trip
echo "trip_na = $&trip_na"
set trip = "$&trip"
set narrow_wrong = 0
set wide_wrong = 0
set narrow_min = 10
set narrow_max = 0
set wide_min = 10
set wide_max = 0
alterparam window=1


* halves 1.5 percent, the larger half outside
reset
alter Iupa dc = $trip*1.018
alter Iupb dc = $trip*0.988
alter Idowna dc = $trip*1.012
alter Idownb dc = $trip*0.982
save v(comp) v(vdd) v(cn)
tran 50n 750u 0 200n
let half = v(vdd)[0]/2
meas tran w_high find v(comp) at=328.0u
meas tran w_low find v(comp) at=703.0u
meas tran cn_max1 max v(cn) from=265.7u to=328.1u
meas tran cn_min1 min v(cn) from=265.7u to=328.1u
meas tran cn_max2 max v(cn) from=640.7u to=703.1u
meas tran cn_min2 min v(cn) from=640.7u to=703.1u
let wrong = $narrow_wrong + (w_high lt half) + (w_low gt half)
set narrow_wrong = "$&wrong"
let low = $narrow_min
if cn_min1 < low
  let low = cn_min1
end
if cn_min2 < low
  let low = cn_min2
end
set narrow_min = "$&low"
let high = $narrow_max
if cn_max1 > high
  let high = cn_max1
end
if cn_max2 > high
  let high = cn_max2
end
set narrow_max = "$&high"

* halves 1.5 percent, the larger half in the middle
reset
alter Iupa dc = $trip*0.988
alter Iupb dc = $trip*1.018
alter Idowna dc = $trip*0.982
alter Idownb dc = $trip*1.012
save v(comp) v(vdd) v(cn)
tran 50n 750u 0 200n
let half = v(vdd)[0]/2
meas tran w_high find v(comp) at=328.0u
meas tran w_low find v(comp) at=703.0u
meas tran cn_max1 max v(cn) from=265.7u to=328.1u
meas tran cn_min1 min v(cn) from=265.7u to=328.1u
meas tran cn_max2 max v(cn) from=640.7u to=703.1u
meas tran cn_min2 min v(cn) from=640.7u to=703.1u
let wrong = $narrow_wrong + (w_high lt half) + (w_low gt half)
set narrow_wrong = "$&wrong"
let low = $narrow_min
if cn_min1 < low
  let low = cn_min1
end
if cn_min2 < low
  let low = cn_min2
end
set narrow_min = "$&low"
let high = $narrow_max
if cn_max1 > high
  let high = cn_max1
end
if cn_max2 > high
  let high = cn_max2
end
set narrow_max = "$&high"

* halves 4 percent, the larger half outside
reset
alter Iupa dc = $trip*1.043
alter Iupb dc = $trip*0.963
alter Idowna dc = $trip*1.037
alter Idownb dc = $trip*0.957
save v(comp) v(vdd) v(cn)
tran 50n 750u 0 200n
let half = v(vdd)[0]/2
meas tran w_high find v(comp) at=328.0u
meas tran w_low find v(comp) at=703.0u
meas tran cn_max1 max v(cn) from=265.7u to=328.1u
meas tran cn_min1 min v(cn) from=265.7u to=328.1u
meas tran cn_max2 max v(cn) from=640.7u to=703.1u
meas tran cn_min2 min v(cn) from=640.7u to=703.1u
let wrong = $wide_wrong + (w_high lt half) + (w_low gt half)
set wide_wrong = "$&wrong"
let low = $wide_min
if cn_min1 < low
  let low = cn_min1
end
if cn_min2 < low
  let low = cn_min2
end
set wide_min = "$&low"
let high = $wide_max
if cn_max1 > high
  let high = cn_max1
end
if cn_max2 > high
  let high = cn_max2
end
set wide_max = "$&high"

* halves 4 percent, the larger half in the middle
reset
alter Iupa dc = $trip*0.963
alter Iupb dc = $trip*1.043
alter Idowna dc = $trip*0.957
alter Idownb dc = $trip*1.037
save v(comp) v(vdd) v(cn)
tran 50n 750u 0 200n
let half = v(vdd)[0]/2
meas tran w_high find v(comp) at=328.0u
meas tran w_low find v(comp) at=703.0u
meas tran cn_max1 max v(cn) from=265.7u to=328.1u
meas tran cn_min1 min v(cn) from=265.7u to=328.1u
meas tran cn_max2 max v(cn) from=640.7u to=703.1u
meas tran cn_min2 min v(cn) from=640.7u to=703.1u
let wrong = $wide_wrong + (w_high lt half) + (w_low gt half)
set wide_wrong = "$&wrong"
let low = $wide_min
if cn_min1 < low
  let low = cn_min1
end
if cn_min2 < low
  let low = cn_min2
end
set wide_min = "$&low"
let high = $wide_max
if cn_max1 > high
  let high = cn_max1
end
if cn_max2 > high
  let high = cn_max2
end
set wide_max = "$&high"

let window_wrong = $narrow_wrong
let window_wide_wrong = $wide_wrong
echo "window_wrong = $&window_wrong"
echo "window_wide_wrong = $&window_wide_wrong"
let cn_low_mv = 1000*$narrow_min
let cn_high_mv = 1000*(v(vdd)[0] - $narrow_max)
let cn_wide_low_mv = 1000*$wide_min
let cn_wide_high_mv = 1000*(v(vdd)[0] - $wide_max)
echo "cn_low_mv = $&cn_low_mv"
echo "cn_high_mv = $&cn_high_mv"
echo "cn_wide_low_mv = $&cn_wide_low_mv"
echo "cn_wide_high_mv = $&cn_wide_high_mv"
.endc
.end
