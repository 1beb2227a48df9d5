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

* rectifier with its offset trim at mid code, which adds nothing, loaded by a diode on a 0.5 V node
Xrect vddr 0 x rout vbn iref vbp ga g vgn vgn kosa_rect
Xzt vddr 0 x vbn iref 0 0 0 0 vddr kosa_ztrim
Vr rout rl 0
XMload rl rl ns 0 sg13_lv_nmos w=4u l=1u
Vns ns 0 0.5

* Each loop is closed through a zero-volt source between the two ports that
* kosa_core joins, and a current source drives the driving side.
Vinj ga g DC 0 AC 0
Iinj 0 ga DC 0 AC 0

.control
let pm_worst = 360

* input regulation loop, ga to g, at 0 and +-200 nA
foreach bias 0 200n -200n
  alter Isig dc = $bias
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
  let pm = 180 + phase_unity
  echo "# input loop at $bias: $&pm degrees"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "pm_deg = $&pm_worst"
.endc
.end
