* kosa_rect rectifier testbench

Vdd vdd 0 {vdd}
* the rectifier has its own supply source, so idd_ua counts it alone
Vddr vddr 0 {vdd}

* reference current
Iref 0 iref 100n
Rref iref 0 10G
Cref iref 0 0.5p
Xbias vdd 0 iref vbn vbp kosa_bias

* electrode source and input switch
Isig 0 sig SIN(0 20n 100k)
Vsig sig src 0
Rsrc src 0 1G
Csrc src 0 1p
Rsw src x 10k
Csw x 0 5f

Xrect vddr 0 x rout vbn iref vbp ga ga vgn vgn kosa_rect
Xzt vddr 0 x vbn iref 0 0 0 0 vddr kosa_ztrim

* next stage, a diode on a 0.5 V node
Vr rout rl 0
XMload rl rl ns 0 sg13_lv_nmos w=4u l=1u
Vns ns 0 0.5

.option method=gear reltol=1e-4
.save i(Vr) i(Vsig) i(Vddr)

.control

* mean square of r over the ideal, whole periods after settling

* 20 nA, 100 kHz: settle 2 periods, measure 2
alter @Isig[sin] = [ 0 20n 100k ]
tran 50n 40u
let r2 = i(Vr)*i(Vr)
let s2 = i(Vsig)*i(Vsig)
meas tran r2_int integ r2 from=20u to=40u
meas tran s2_int integ s2 from=20u to=40u
let ms_ratio_20n_100k = r2_int/s2_int
echo "ms_ratio_20n_100k = $&ms_ratio_20n_100k"
destroy all

* 200 nA, 100 kHz, with supply current
alter @Isig[sin] = [ 0 200n 100k ]
tran 50n 40u
let r2 = i(Vr)*i(Vr)
let s2 = i(Vsig)*i(Vsig)
meas tran r2_int integ r2 from=20u to=40u
meas tran s2_int integ s2 from=20u to=40u
meas tran idd_avg avg i(Vddr) from=20u to=40u
let ms_ratio_200n_100k = r2_int/s2_int
let idd_ua = -idd_avg*1e6
echo "ms_ratio_200n_100k = $&ms_ratio_200n_100k"
echo "idd_ua = $&idd_ua"
destroy all

* 50 nA, 1 MHz: settle 3 periods, measure 4
alter @Isig[sin] = [ 0 50n 1meg ]
tran 5n 7u
let r2 = i(Vr)*i(Vr)
let s2 = i(Vsig)*i(Vsig)
meas tran r2_int integ r2 from=3u to=7u
meas tran s2_int integ s2 from=3u to=7u
let ms_ratio_50n_1m = r2_int/s2_int
echo "ms_ratio_50n_1m = $&ms_ratio_50n_1m"
destroy all

* DC gain of each half
alter @Isig[sin] = [ 100n 0 100k ]
op
let gain = i(Vr)/100n
set gain_pos = "$&gain"
destroy all
alter @Isig[sin] = [ -100n 0 100k ]
op
let gain = i(Vr)/100n
set gain_neg = "$&gain"
destroy all
let gain_pos = $gain_pos
let gain_neg = $gain_neg
let half_mismatch_pct = 200*abs(gain_pos - gain_neg)/(gain_pos + gain_neg)
echo "gain_pos = $&gain_pos"
echo "gain_neg = $&gain_neg"
echo "half_mismatch_pct = $&half_mismatch_pct"
.endc
.end
