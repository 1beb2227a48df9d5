* kosa_trim alone: output and trim step at every code
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* replica of the log device, 100 nA pulled from VCP
XMlog vcp vcp vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Iload vcp 0 100n

* code through kit buffers
Vt0 t0_in 0 0
Vt1 t1_in 0 0
Vt2 t2_in 0 0
Vt3 t3_in 0 0
Vt4 t4_in 0 0
Xb0 t0 t0_in vddl 0 sg13g2_buf_1
Xb1 t1 t1_in vddl 0 sg13g2_buf_1
Xb2 t2 t2_in vddl 0 sg13g2_buf_1
Xb3 t3 t3_in vddl 0 sg13g2_buf_1
Xb4 t4 t4_in vddl 0 sg13g2_buf_1

* next stage on TO
Vout to tol 0
Rout tol nx 100k
Vnx nx 0 0.6
Cout to 0 1p

Xtrim vdd 0 vcp to t0 t1 t2 t3 t4 kosa_trim

.control
save i(vout) v(vdd)
op
let supply = v(vdd)
set vs = $&supply

* code 16 first, as the reference for every step
alter vt4 dc = $vs
op
let out16 = i(vout)
set reference = $&out16
let out_code16_na = 1e9*out16
echo "out_code16_na = $&out_code16_na"

* every code in turn, steps in percent of the output at code 16
set count = 0
set previous = 0
set stepmin = 1e3
set stepmax = -1e3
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
          if $count = 0
            let out_code0_na = 1e9*current
            echo "out_code0_na = $&out_code0_na"
          else
            let step = 100*(current - $previous)/$reference
            echo "step_pct = $&step"
            if step < $stepmin
              set stepmin = $&step
            end
            if step > $stepmax
              set stepmax = $&step
            end
          end
          if $count = 31
            let out_code31_na = 1e9*current
            echo "out_code31_na = $&out_code31_na"
          end
          set previous = $&current
          let next = $count + 1
          set count = $&next
        end
      end
    end
  end
end
echo "step_pct_min = $stepmin"
echo "step_pct_max = $stepmax"
.endc
.end
