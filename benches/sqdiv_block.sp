* sqdiv_block: kosa_sqdiv alone, squarer transfer at 20, 100 and 200 nA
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

* block with r into GN and Iout into IFB, NFB joined to NG
Xdut vdd 0 gn vcp ifb nfb nfb vbn vbp kosa_sqdiv
Ir 0 gn 100n
Iout 0 ifb 100n

* VCP held at the level of the log device, a 100-finger PMOS diode that carries Isq
XMlog vref vref vdd vdd sg13_lv_pmos w=50u l=12u ng=100
Fref vref 0 Vsq 1
Bvcp vforce 0 V = v(vref)
Vsq vforce vcp 0

.control
save i(vsq) v(vref)

* transfer at each level, r = Iout
foreach level 20n 100n 200n
  alter ir dc = $level
  alter iout dc = $level
  op
  let transfer = i(vsq)/$level
  echo "t_$level = $&transfer"
  set t_$level = $&transfer
end

* ngspice drops vectors with each new plot, so the ratios are taken from variables
let low = 100*abs($t_20n/$t_100n - 1)
let high = 100*abs($t_200n/$t_100n - 1)
let worst = max(low, high)
echo "law_low_pct = $&low"
echo "law_high_pct = $&high"
echo "law_err_pct = $&worst"
.endc
.end
