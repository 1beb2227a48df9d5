* power: 200 nA peak at 100 kHz, comparator gated, logic idle
.include cells/kosa_core.spice
.include benches/include/pins.spice
.param apk=200n frq=100k
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs

* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

* idle logic holds its final code through the kit buffers
Xlevels VDD 0 T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ kosa_levels code=16

* electrode, DC at its RMS for the operating point
Bel 0 IIN I = time <= 0 ? apk/sqrt(2) : apk*sin(2*pi*frq*time)
Rel IIN 0 1G
Cel IIN 0 1p

Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP kosa_core
.option maxstep=100n
.control
save i(vdd) v(VDD)
tran 50n 100u
meas tran idd avg i(vdd) from=80u to=100u
meas tran vsupply avg v(VDD) from=80u to=100u
let power_uw = -1e6*idd*vsupply
echo "power_uw = $&power_uw"
.endc
.end
