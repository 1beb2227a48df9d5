* ripple: 50 kHz, 200 nA peak, mid code
.include cells/kosa_core.spice
.include benches/include/pins.spice
.param apk=200n frq=50k
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs
* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6
Xlevels VDD 0 T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ kosa_levels code=16

* electrode, DC at its RMS for the operating point
Bel 0 IIN I = time <= 0 ? apk/sqrt(2) : apk*sin(2*pi*frq*time)
Rel IIN 0 1G
Cel IIN 0 1p

Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP kosa_core
.option maxstep=200n
.control
save i(vload)
tran 50n 300u
meas tran iavg avg i(vload) from=260u to=300u
meas tran imax max i(vload) from=260u to=300u
meas tran imin min i(vload) from=260u to=300u
let up = imax - iavg
let down = iavg - imin
let dev = (up + down + abs(up - down))/2
let ripple = 100*dev/iavg
echo "ripple_pct = $&ripple"
let mean_na = 1e9*iavg
echo "mean_na = $&mean_na"
.endc
.end
