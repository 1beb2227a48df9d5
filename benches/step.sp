* kosa_rect input regulation loop, closed-loop 2 nA step against Tian's margin

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* reference current
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* electrode source and input switch, DC input set per run, 2 nA step at 4 us
Isig 0 src DC 0
Istep 0 src PWL(0 0 4u 0 4.01u 2n)
Rsrc src 0 1G
Csrc src 0 1p
Rsw src x 10k
Csw x 0 5f

* rectifier with its offset trim at mid code, which adds nothing, loaded by a diode on a 0.5 V node
Xrect vddr 0 x rout vbn iref vbp ga g vgn vgn kosa_rect
Xzt vddr 0 x vbn iref 0 0 0 0 vddr kosa_ztrim
Vr rout rl 0
XMload rl rl ns 0 sg13_lv_nmos w=4u l=1u
Vns ns 0 0.5

* GA and G joined through a zero-volt source, with a current source on the
* driving side for the second of Tian's two injections
Vinj ga g DC 0 AC 0
Iinj 0 ga DC 0 AC 0

.save v(ga) v(g) v(x) i(Vinj)

.control
foreach bias 200n -200n
  alter Isig dc = $bias

  * Tian's margin
  alter @Vinj[acmag] = 1
  alter @Iinj[acmag] = 0
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  alter @Vinj[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 20 1k 10g
  let tv = -{$voltage_plot}.v(ga)/{$voltage_plot}.v(g)
  let ti = (1 - i(Vinj))/i(Vinj)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  let tian_pm = 180 + phase_unity
  let loop_gain = mag(loop[0])
  set tian_pm = $&tian_pm
  set loop_gain = $&loop_gain
  set f_unity = $&f_unity
  alter @Iinj[acmag] = 0

  * closed-loop step
  * The response is read on G, the amplifier output, whose closed-loop
  * transfer from the input current has the loop's two poles and no zero.
  * V(X) has a zero at the amplifier pole, which adds overshoot of its own,
  * and the current in Vinj is only the charging current of G.
  tran 1n 10u 0 2n
  meas tran g_before find v(g) at=2u
  meas tran g_start find v(g) at=4u
  meas tran g_final avg v(g) from=9u to=10u
  meas tran g_low min v(g) from=4u to=10u
  meas tran g_high max v(g) from=4u to=10u
  meas tran x_start find v(x) at=4u
  meas tran x_final avg v(x) from=9u to=10u
  meas tran x_high max v(x) from=4u to=10u
  let g_step = g_final - g_start
  if g_step < 0
    let overshoot = 100*(g_final - g_low)/(-g_step)
  else
    let overshoot = 100*(g_high - g_final)/g_step
  end
  let x_overshoot = 100*(x_high - x_final)/(x_final - x_start)
  let drift = 100*abs(g_start - g_before)/abs(g_step)

  * damping from the overshoot
  * A clean step only says that the damping is 1 or more, so it is taken as 1.
  if overshoot > 1e-3
    let log_overshoot = ln(overshoot/100)
    let zeta = -log_overshoot/sqrt(pi^2 + log_overshoot^2)
  else
    let zeta = 1
  end

  * margin of a loop with an integrator, as the 25 % for 45 degrees assumes
  let step_pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  let pm_diff = abs(step_pm - $tian_pm)

  * margin of a two-pole loop with the DC loop gain found above
  * Closed-loop poles of A0/((1 + s/p1)(1 + s/k p1)) give
  * (1 + k)/sqrt(k) = 2 zeta sqrt(1 + A0), solved here for the pole ratio k.
  let a0 = $loop_gain
  let fit = 2*zeta*sqrt(1 + a0)
  if fit >= 2
    let ratio = ((fit + sqrt(fit^2 - 4))/2)^2
  else
    let ratio = 1
  end
  let quad_a = 1/ratio^2
  let quad_b = 1 + 1/ratio^2
  let quad_c = 1 - a0^2
  let w_unity = sqrt((-quad_b + sqrt(quad_b^2 - 4*quad_a*quad_c))/(2*quad_a))
  let two_pole_pm = 180 - 180/pi*(atan(w_unity) + atan(w_unity/ratio))
  let two_pole_diff = abs(two_pole_pm - $tian_pm)

  echo "# input loop at $bias: loop gain $loop_gain at 1 kHz, unity at $f_unity Hz, Tian $tian_pm degrees"
  echo "# V(G) step $&g_step V, drift before it $&drift % of the step, V(X) overshoot $&x_overshoot %, pole ratio $&ratio"
  if $bias = 200n
    echo "step_overshoot_pct = $&overshoot"
    echo "step_pm_deg = $&step_pm"
    echo "tian_pm_deg = $tian_pm"
    echo "step_pm_diff_deg = $&pm_diff"
    echo "step_pm_two_pole_deg = $&two_pole_pm"
    echo "step_pm_two_pole_diff_deg = $&two_pole_diff"
  else
    echo "step_overshoot_neg_pct = $&overshoot"
    echo "step_pm_neg_deg = $&step_pm"
    echo "tian_pm_neg_deg = $tian_pm"
    echo "step_pm_neg_diff_deg = $&pm_diff"
    echo "step_pm_two_pole_neg_deg = $&two_pole_pm"
    echo "step_pm_two_pole_neg_diff_deg = $&two_pole_diff"
  end
end
.endc
.end
