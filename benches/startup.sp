* startup: whole converter from a zero filter state, logic in d_cosim, 100 nA DC in
.include cells/kosa_core.spice
.include benches/include/pins.spice
.include benches/include/kosa_cal_cosim.spice
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs

* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

* electrode, 100 nA DC
Iel 0 IIN 100n
Rel IIN 0 1G
Cel IIN 0 1p

* clock and reset through 1 kohm into kit inverters
* RST_N is pulsed low from 1 to 5 us, because a reset held from time zero never reaches the logic.
Vclk CLKS 0 PULSE({vdd} 0 10u 5n 5n 15.62u 31.25u)
Rclk CLKS CLKR 1k
Xclk CLK CLKR VDD 0 sg13g2_inv_1
Vrst RSTS 0 PWL(0 0 1u 0 1.005u {vdd} 5u {vdd} 5.005u 0)
Rrst RSTS RSTR 1k
Xrst RST_N RSTR VDD 0 sg13g2_inv_1

Xlogic VDD 0 CLK RST_N COMP T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ DONE LIMIT kosa_cal_logic
Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP kosa_core

* filter output probe: a copy of the log device on a buffered VCP
Bprobe PG 0 V = v(xdut.vcp)
Vprobe VDD PS 0
XMprobe PD PG PS VDD sg13_lv_pmos w=50u l=12u ng=100
Vpd PD 0 0.6

* zero filter state
.ic v(xdut.vcp)={vdd}

* as in the command benches' calibration sessions, which stopped with a time step
* too small in one mismatch seed under the default gmin
.option gmin=1e-13
.control
save i(vload) i(vprobe) v(iin) v(vdd) v(cal)
* A 1 us print step bounds the time step, as in the calibration sessions
tran 1u 3m
meas tran leave when i(vprobe)=10n rise=1
meas tran final avg i(vload) from=2.95m to=3m
let leave_us = 1e6*(leave - 5e-6)
let final_err_pct = 100*abs(final - 100n)/100n
echo "leave_us = $&leave_us"
echo "final_err_pct = $&final_err_pct"
let final_na = 1e9*final
echo "final_na = $&final_na"

* output against time, for the datasheet's start-up curve
wrdata startup_wave.txt i(vprobe) i(vload) v(cal)

* IIN stays inside the rails from the rise of CAL, when it is parked, to the end
* Before CAL rises, IIN is on X while the loop starts.
let half = v(vdd)[0]/2
set vhalf = $&half
meas tran tcal when v(cal)=$vhalf rise=1
meas tran iin_max max v(iin) from=$&tcal to=3m
meas tran iin_min min v(iin) from=$&tcal to=3m
meas tran iin_low_all min v(iin) from=0 to=3m
let iin_rail_mv = 1000*iin_min
if v(vdd)[0] - iin_max < iin_min
  let iin_rail_mv = 1000*(v(vdd)[0] - iin_max)
end
echo "iin_rail_mv = $&iin_rail_mv"
.endc
.end
