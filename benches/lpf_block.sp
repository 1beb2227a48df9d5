* lpf_block: kosa_lpf alone, copy ratio into IFB, start-up sense threshold, idle injector
Vdd vdd 0 {vdd}

* bias, 100 nA reference
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
* bias lines as kosa_bias makes them, copied into the bench as bench devices so
* that the row judges the drawn block alone
XMb0 vbn vbn 0 0 sg13_lv_nmos w=6u l=48u
XMb1 iref iref vbn 0 sg13_lv_nmos w=4u l=4u
XMb2 nb2 vbn 0 0 sg13_lv_nmos w=6u l=48u
XMb3 vbp iref nb2 0 sg13_lv_nmos w=4u l=4u
XMb4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* copy ratio, filter current pulled out of VCP
Xdut vdd 0 vcp ifb vbn kosa_lpf
Ifilt vcp 0 100n
Vifb ifb ifbd 0
XMnd ifbd ifbd 0 0 sg13_lv_nmos w=2u l=32u

* sensed cell, VCP held at the level of a log device replica that carries Irep
Vrep vref vrepi 0
Irep vrepi 0 100n
XMrep vref vref vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Xsen vdd 0 vcps ifbs vbn kosa_lpf
Bforce vforce 0 V = v(vref)
Vforce vforce vcps 0
XMnds ifbs ifbs 0 0 sg13_lv_nmos w=2u l=32u

* injector probe, a copy of XMj2 at the sensed cell's J1, SN and J2
* We read the injector from this copy because the idle current, a few pA, is
* below the solver's tolerance on the difference of two 100 nA currents.
Bj1 probej1 0 V = v(xsen.j1)
Bsn probesn 0 V = v(xsen.sn)
Bj2 probej2 0 V = v(xsen.j2)
Vinj probed probej2 0
XMinj probed probesn probej1 vdd sg13_lv_pmos w=0.5u l=1u

.control
save i(vifb) i(vinj)

* copy ratio at 20, 100 and 300 nA
set worst = 0
foreach level 20n 100n 300n
  alter ifilt dc = $level
  op
  let ratio = i(vifb)/$level
  let deviation = 100*abs(ratio - 1)
  echo "ratio_$level = $&ratio"
  if deviation > $worst
    set worst = $&deviation
  end
end
echo "copy_err_pct = $worst"

* injector current against the filter current, VCP forced
* The sweep runs downwards, because its first point converged only by the
* transient fallback when it started with the injector fully on at slow_cold.
dc irep 15n 0.1n -0.1n
let injector = i(vinj)
let onvalue = injector[length(injector) - 1]
let half = onvalue/2
meas dc sense_threshold when injector=half rise=1
let threshold_na = 1e9*sense_threshold
let onvalue_na = 1e9*onvalue
echo "injector_on_na = $&onvalue_na"
echo "sense_threshold_na = $&threshold_na"

* idle injector at 100 nA
alter irep dc = 100n
op
let idle = i(vinj)
let idle_pa = 1e12*idle
echo "injector_idle_pa = $&idle_pa"
.endc
.end
