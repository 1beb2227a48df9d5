* kosa_rect input regulation loop, phase margin by Tian's method

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* reference current
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* electrode source and input switch, DC input set per run
Isig 0 src DC 0
Rsrc src 0 1G
Csrc src 0 1p
Rsw src x 10k
Csw x 0 5f

Xrect vddr 0 x rout vbn iref vbp kosa_rect

* next stage
Vr rout rl 0
XMload rl rl ns 0 sg13_lv_nmos w=4u l=1u
Vns ns 0 0.5

* The loop is broken at the 1 ohm link Rg between the amplifier output (ga)
* and the common-gate device's gate (g). Vinj sits across the link, so it
* acts in series with it, and Iinj drives the amplifier side.
Vinj xrect.ga xrect.g DC 0 AC 0
Iinj 0 xrect.ga DC 0 AC 0

.control
set bias_list = ( 0 200n -200n )
set name_list = ( pm_0 pm_pos pm_neg )
let pm_worst = 360
let k = 1
foreach bias $bias_list
  alter Isig dc = $bias

  * voltage injection
  alter @Vinj[acmag] = 1
  alter @Iinj[acmag] = 0
  ac dec 20 1k 10g
  set voltage_plot = $curplot

  * current injection
  alter @Vinj[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 20 1k 10g

  * Middlebrook's combination of the two ratios
  let tv = -{$voltage_plot}.v(xrect.ga)/{$voltage_plot}.v(xrect.g)
  let ti = (1 - i(Vinj))/i(Vinj)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  let pm = 180 + phase_unity
  echo "$name_list[$&k] = $&pm"
  if pm < pm_worst
    let pm_worst = pm
  end
  let k = k + 1
end
echo "pm_deg = $&pm_worst"
.endc
.end
