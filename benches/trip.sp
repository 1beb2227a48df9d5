* trim steps of the output mirror, leakage and idle supply of the comparator and switches
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}

* bias
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* log device and filter capacitor, Iout pulled from VCP
* Rtie ties VCP to VDD for the leakage check.
XMlog vcp vcp vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Cfilt vcp vdd 104p
Iload vcp 0 100n
Rtie vcp vdd 1e16

* logic inputs through kit buffers
Vcal cal_in 0 0
Vchop chop_in 0 0
Vt0 t0_in 0 0
Vt1 t1_in 0 0
Vt2 t2_in 0 0
Vt3 t3_in 0 0
Vt4 t4_in 0 0
Xbcal cal cal_in vddl 0 sg13g2_buf_1
Xbchop chop chop_in vddl 0 sg13g2_buf_1
Xb0 t0 t0_in vddl 0 sg13g2_buf_1
Xb1 t1 t1_in vddl 0 sg13g2_buf_1
Xb2 t2 t2_in vddl 0 sg13g2_buf_1
Xb3 t3 t3_in vddl 0 sg13g2_buf_1
Xb4 t4 t4_in vddl 0 sg13g2_buf_1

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
Vout out outl 0
Rout outl nx 100k
Vnx nx 0 0.6
Cout out 0 1p

Xtrim vdd 0 vcp to t0 t1 t2 t3 t4 kosa_trim
* common-gate level for the IIN park, 0.35 V plus one input device gate voltage at 300 nA
Igate vdd gb 300n
XMgate gb gb xr 0 sg13_lv_nmos w=2u l=0.5u
Vxr xr 0 0.35
Xsw vdds 0 iin ical x to out cn cal chop gb vbn iref kosa_cal_switch
Xcomp vddc 0 cn comp cal 0 vbn iref vbp kosa_comp

.control
save i(vout) i(vddc) i(vdds) v(vdd) v(comp)
op
let supply = v(vdd)
set vs = $&supply

* output at every code, Iout = 100 nA, steps in nA normalised at the end
set count = 0
set previous = 0
set stepmin = 1
set stepmax = -1
foreach l4 0 $vs
  alter vt4 dc = $l4
  foreach l3 0 $vs
    alter vt3 dc = $l3
    foreach l2 0 $vs
      alter vt2 dc = $l2
      foreach l1 0 $vs
        alter vt1 dc = $l1
        foreach l0 0 $vs
          alter vt0 dc = $l0
          op
          let current = i(vout)
          if $count = 16
            set out16 = $&current
          end
          if $count > 0
            let step = current - $previous
            if step < $stepmin
              set stepmin = $&step
            end
            if step > $stepmax
              set stepmax = $&step
            end
          end
          if $count = 0
            let out_code0_na_value = 1e9*current
            echo "out_code0_na = $&out_code0_na_value"
          end
          if $count = 31
            let out_code31_na_value = 1e9*current
            echo "out_code31_na = $&out_code31_na_value"
          end
          set previous = $&current
          let next = $count + 1
          set count = $&next
        end
      end
    end
  end
end
let smin = 100*$stepmin/$out16
let smax = 100*$stepmax/$out16
let out_code16_na_value = 1e9*$out16
echo "out_code16_na = $&out_code16_na_value"
echo "step_pct_min = $&smin"
echo "step_pct_max = $&smax"

* code 16 from here on
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vs

* leakage into OUT with every unit off, codes 0 and 31
alter iload dc = 0
alter rtie = 1
alter vt4 dc = 0
op
let leak0 = i(vout)
set leakcode0 = $&leak0
alter vt0 dc = $vs
alter vt1 dc = $vs
alter vt2 dc = $vs
alter vt3 dc = $vs
alter vt4 dc = $vs
op
let leak = i(vout)
let leak_code0_pa_value = 1e12*$leakcode0
echo "leak_code0_pa = $&leak_code0_pa_value"
let leak_code31_pa_value = 1e12*leak
echo "leak_code31_pa = $&leak_code31_pa_value"
if leak < $leakcode0
  let leak = $leakcode0
end
let leak_out_pa_value = 1e12*leak
echo "leak_out_pa = $&leak_out_pa_value"

* idle supply with CAL = 0, from a transient
alter rtie = 1e16
alter iload dc = 100n
tran 10n 20u 0 100n
let comp_supply = -i(vddc)
let switch_supply = -i(vdds)
meas tran idle_idd avg comp_supply from=10u to=20u
let idle_idd_na = 1e9*idle_idd
echo "idle_idd_na = $&idle_idd_na"
meas tran switch_idd avg switch_supply from=10u to=20u
let switch_idd_na = 1e9*switch_idd
echo "switch_idd_na = $&switch_idd_na"
.endc
.end
