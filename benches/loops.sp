* loops: follower-gate amplifier of kosa_rect and node-B regulation of kosa_sqdiv, Tian's method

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
Xrect vddr 0 x rout vbn iref vbp ga ga vga vgn kosa_rect
Xzt vddr 0 x vbn iref 0 0 0 0 vddr kosa_ztrim
Vr rout rl 0
XMload rl rl ns 0 sg13_lv_nmos w=4u l=1u
Vns ns 0 0.5

* Each loop is closed through a zero-volt source between the two ports that
* kosa_core joins, and a current source drives the driving side.
Vinf vga vgn DC 0 AC 0
Iinf 0 vga DC 0 AC 0

* squarer with the filter device, its capacitor and its copies, r set per run
Ir vdd gn DC 100n
Xsq vdd 0 gn vcp ifb nfb ng vbn vbp kosa_sqdiv
Xlpf vdd 0 vcp ifb vbn kosa_lpf
Xcap vcp vdd kosa_lpf_cap
Vinb nfb ng DC 0 AC 0
Iinb 0 nfb DC 0 AC 0

.control
let pm_follower = 360
let pm_nodeb = 360
let no_gain = 0

* follower gate amplifier loop, vga to vgn, at 0, +-20 and +-200 nA
foreach bias 0 20n -20n 200n -200n
  alter Isig dc = $bias
  alter @Vinf[acmag] = 1
  alter @Iinf[acmag] = 0
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  alter @Vinf[acmag] = 0
  alter @Iinf[acmag] = 1
  ac dec 20 1k 10g
  let tv = -{$voltage_plot}.v(vga)/{$voltage_plot}.v(vgn)
  let ti = (1 - i(Vinf))/i(Vinf)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * Where the loop gain stays under unity at every frequency, the amplifier is
  * at its rail and there is no margin to measure; that case is counted.
  if loop_db[0] > 0
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=f_unity
    let pm = 180 + phase_unity
    echo "# follower loop at $bias: $&pm degrees"
    if pm < pm_follower
      let pm_follower = pm
    end
  else
    let no_gain = no_gain + 1
    echo "# follower loop at $bias: no loop gain"
  end
end
alter @Iinf[acmag] = 0

* node B regulation loop, nfb to ng, at 20 and 200 nA of Iout
foreach level 20n 200n
  alter Ir dc = $level
  alter @Vinb[acmag] = 1
  alter @Iinb[acmag] = 0
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  alter @Vinb[acmag] = 0
  alter @Iinb[acmag] = 1
  ac dec 20 1k 10g
  let tv = -{$voltage_plot}.v(nfb)/{$voltage_plot}.v(ng)
  let ti = (1 - i(Vinb))/i(Vinb)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * Where the loop gain stays under unity at every frequency, the amplifier is
  * at its rail and there is no margin to measure; that case is counted.
  if loop_db[0] > 0
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=f_unity
    let pm = 180 + phase_unity
    echo "# node B loop at $level: $&pm degrees"
    if pm < pm_nodeb
      let pm_nodeb = pm
    end
  else
    let no_gain = no_gain + 1
    echo "# node B loop at $level: no loop gain"
  end
end

echo "pm_follower_deg = $&pm_follower"
echo "pm_nodeb_deg = $&pm_nodeb"
echo "no_loop_gain = $&no_gain"
.endc
.end
