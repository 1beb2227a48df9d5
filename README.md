# kosa-rms

kosa-rms is a self-calibrating, current-mode true-RMS-to-DC converter for a
wearable bioimpedance chip. It turns an electrode current of 20 to 200 nA peak,
at 50 kHz to 1 MHz, into a DC output current equal to its RMS value. It is
transistor-level IP on IHP SG13G2 (sg13_lv MOS, cap_cmim), running from 1.2 V
(1.08 to 1.32 V) over 0 to 70 C.

The core is an up-down MOS translinear loop in weak inversion that computes
Iout = <r^2 / Iout> implicitly, followed by a log-domain filter whose time
constant follows the output. After reset a SystemVerilog calibration sets a
5-bit output trim against a 100 nA reference and a 5-bit input offset trim,
with the calibration current chopped so that both rectifier halves are
trimmed. The squarer, the filter device and the trim mirror are drawn, and
every converter bench simulates them as their extracted layouts.

```
                +------------- kosa_cal_switch (IIN park, ICAL chop) ------------+
 IIN  o---------+-- S_in --+                                                     |
 ICAL o---------+----------+--> X: kosa_rect --r--> GN: kosa_sqdiv --Isq--> VCP: kosa_lpf + kosa_lpf_cap
                           ^   (class-A input,      (Isq = r^2/Iout)  ^          (log device, copies, start-up)
          kosa_ztrim ------+    class-AB split)                       +-- IFB ---------+
          (offset, O[4:0])                                                             |
 IREF o--> kosa_bias (VBN, VBP, cascode line)            kosa_trim (84 + 1..16 units on VCP) --TO--+--> S_out --> OUT
                                                                                                  +--> S_cmp --> kosa_comp --> COMP
 CLK, RST_N o--> kosa_cal (SystemVerilog) --> TRIM[4:0], OFFSET[4:0], CAL, CHOP, EQ, DONE, LIMIT
```

## Results

Every figure below comes from `signoff run` on the configurations in
`signoff/`, run whole by `.ci/run` from a clean clone (2,421 s on 8 cores; a second run of the same
benches gave the same figures and step counts in 2,869 s, each step about a third slower).
kosa_sqdiv, kosa_lpf and kosa_trim are simulated as their extracted layouts
(Magic, capacitance only) in every converter bench; every other block is its
schematic with estimated wire loads. The model_agreement row and the error maps come from the
real-number model, the logic rows from Icarus and the stock flow, and every other figure from transistors. Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C),
fast_hot (ff, 1.32 V, 70 C). The worst corner is given where a row holds at
every corner. The accuracy run calibrates with a 200 nA peak, 50 kHz sine on
the electrode, so every accuracy figure is read at a code found with the
electrode live.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| error_100k_typ: error after trim, 100 kHz, 20 to 200 nA peak | at most 4 % | 3.80 % | typ | met, drawn blocks extracted |
| error_100k: the same at every corner | at most 6 % | 3.80 % | typ (2.67 % slow_cold, 1.59 % fast_hot) | met, drawn blocks extracted |
| error_1m: error after trim, 1 MHz, 50 nA peak | at most 15 % | 10.04 % | slow_cold (9.21 % typ, 9.78 % fast_hot) | met, drawn blocks extracted |
| error_100k_stretch: 4 % at every corner (stretch) | at most 4 % | 3.80 % | typ | met, gates nothing |
| error_2m_stretch: 2 MHz, 100 nA peak (stretch) | at most 15 % | 20.0 % | slow_cold (12.5 % at typ) | missed, gates nothing |
| ripple_50k: 50 kHz, 200 nA peak | at most 10 % | 6.35 % | fast_hot | met |
| startup_leave: reset to 10 nA from a zero filter | at most 3000 us | 14.9 us | slow_cold | met |
| startup_final: 100 nA DC, 2.95 to 3 ms | at most 3 % | 1.38 % | fast_hot | met |
| error_mismatch: 100 nA peak, 10 fixed seeds | at most 6 % | 2.93 % | typ, sample 6 | met |
| mismatch_20n: the same seeds at 20 nA peak | at most 6 % | 10.7 % | typ, sample 6, which raises LIMIT (6.50 % at sample 1, the other eight within 5.9 %) | pending |
| mismatch_50n: the same seeds at 50 nA peak | at most 6 % | 6.32 % | typ, sample 6, which raises LIMIT (the other nine within 3.0 %) | pending |
| mismatch_limit: seeds that raise LIMIT | 0 | 1 | typ, samples 2, 5 and 9 (offset trim at its end) and 6 (output trim at code 31) | pending |
| error_untrimmed: 100 nA before trim (stretch) | none | 0.27 to 19.3 % | typ, 10 seeds | reported |
| power: 200 nA peak, comparator gated, logic idle | at most 8 uW | 3.91 uW | typ | met |
| comp_idle: the gated comparator's share of it | at most 1 nA | 0.476 nA | typ | met |
| rect_phase_margin: input loop, Tian's method at 0 and +-200 nA | at least 45 deg | 73.5 deg | fast_hot | met |
| stability_step_check: overshoot of a 2 nA step on +200 nA | at most 25 % | 6.24 % | fast_hot | met |
| stability_step_agree: two-pole margin from the step against Tian's | at most 5 deg | 0.48 deg | slow_cold | met |
| follower_phase_margin, nodeb_phase_margin | at least 45 deg | 84.0 deg, 63.8 deg | slow_cold, typ | met where the loop has gain |
| loops_gain: bias points with no loop gain | 0 | 2 | slow_cold, fast_hot (1 at typ) | pending (follower amplifier at its rail at +-200 nA) |
| decide_wrong: comparator decisions one period after a change | 0 | 0 | all corners | met |
| window_wrong: fine decisions over one chopping cycle, halves 1.5 % either side of their mean | 0 | 0 | all corners | met |
| window_wide_wrong: the same at 4 % | 0 | 2 of 4 | slow_cold, fast_hot (0 at typ) | pending |
| chop_isq: squarer output in calibration with CHOP toggling every period, over the mean of the halves held apart | 0.998 to 1.002 | 0.99922 to 1.0006 | all corners | met |
| chop_ratio: calibration current pulled from X through the inverting mirror over the current pushed in directly | 0.995 to 1.005 | 0.99916 | fast_hot | met |
| servo_overshoot: ICAL pin servo, 2 nA step in the mirror phase | at most 25 % | 9.76 % | slow_cold | met |
| trip_offset: delivered output at the trip over 100 nA, less one | 0.2 to 0.8 % | 0.45 to 0.59 % | all corners | met |
| trim steps, codes 0 to 31 | 0.8 to 1.2 % | 0.998 to 1.001 % | all corners | met, trim extracted |
| iin_park_rail: V(IIN) inside the rails while parked, 100 nA DC | at least 0 mV | 292 mV | fast_hot | met |
| iin_park_rail_sine: the same with a 200 nA, 50 kHz sine | at least 0 mV | 281 mV | fast_hot | met |
| leak_out_code0, leak_out_code31: switch leakage into OUT | at most 50 pA | 19.6 pA, 34.7 pA | fast_hot | met |
| leak_vcp: net current into VCP, injector idle | at most 50 pA | 40.5 pA | typ | met, lpf extracted |
| leak_x | at most 50 pA | 13.8 pA | fast_hot | met |
| rect_ms_20n_100k, rect_ms_50n_1m | 0.98 to 1.02, at least 0.85 | 1.016, 1.009 | fast_hot | met |
| rect_half_mismatch | at most 2 % | 1.16 % | slow_cold | met |
| accuracy_extracted: drawn blocks simulated as extracted | 3 | 3 | every corner | met |
| kosa_trim trim_block_step (block alone, extracted) | 0.8 to 1.2 % | 0.997 to 1.001 % | all corners | met, DRC and LVS clean, SIGNOFF PASS |
| kosa_sqdiv sqdiv_law (block alone, extracted) | at most 0.8 % | 1.75 % | fast_hot | pending, DRC and LVS clean |
| kosa_lpf lpf_copy_ratio (block alone, extracted) | at most 1 % | 2.09 % | fast_hot | pending, DRC and LVS clean |
| own rule check: LU.b and wide-metal spacing on the three drawn blocks | 0 | 0, 0 | | met |
| planted faults: no_half_step, swapped_equaliser, offset_not_reset, offset_sign, slow_direct, trim_missing_via | caught | caught | | met |
| headroom_vds, headroom_amp_rail, loop_law | 0 mV, 100 mV, 0.8 % | -121.8 mV, 35.8 mV, 4.09 % | slow_cold, fast_hot, fast_hot | pending (the headroom bench still meets ngspice's transient fallback at slow_cold and typ) |
| logic_reset: unknown outputs after reset, and calibrations after a reset unlike the power-up one (Icarus, logic bench) | 0 | 0 | 11 resets, 6 repeated calibrations | met |
| logic_bench: failed checks of the bench around the model, judged from the planted part (the same run) | 0 | 0 | 274 calibrations; worst loaded code 0.539 LSB from the RMS code of both halves, 0.562 allowed | met |
| logic_offset: halves more than one LSB from their mean at the loaded offset trim (the same run) | 0 | 0 | 274 calibrations | met |
| flow_violations, flow_slack: kosa_cal through the stock flow, each corner on its own extraction (flow/run.sh) | 0, at least 0 ns | 0, 0.183 ns | hold at the fast corner (min RC) | met |
| model_agreement: model against transistors at the model's code, 20 to 200 nA peak, 100 kHz (model and extracted core) | at most 1.5 pp | 0.94 pp | fast_hot (0.61 typ, 0.73 slow_cold) | met |
| model against transistors at 50 nA peak, 1 MHz (a figure, no row) | | 2.52 pp | slow_cold (0.56 typ, 1.66 fast_hot) | reported |
| calibrated code, transistors against model | | 15, 19, 12 against 16, 18, 13 | typ, slow_cold, fast_hot | reported |

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics, the
curves, the model's error maps and the area. The open rows and parts, with their best figures, are in `signoff/pending`,
which CI prints. Each design failure met on the way is a short note in
`doc/design_notes.rst`, and the review table with the test of each finding is
`doc/design_review.rst`. The crossings of the corner ranges are recorded in
`doc/crossings.rst`.

## Using it

Two commands do all of the set-up and work on a fresh machine:

```
make converter   # layouts, calibration, then a 100 nA peak 100 kHz sine at typical: code, true RMS, output, error
make test        # measurement tests, own rule check of the layouts, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the project uses and calls `make test`.

The project needs the machine's sign-off command, `signoff` (see `signoff
help`), together with ngspice 45 with d_cosim, Icarus Verilog, KLayout with
its Python module, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the
project's sign-off: only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`. While
designing, one bench at one corner is run with `make sim BENCH=ripple
CORNER=slow_cold`. `make layout` draws the three blocks into `build/gds/`,
`make rules` measures LU.b and the wide-metal spacing on them, and `make
crossings` runs each block's shortest bench at the crossings of the ranges. `make maps` runs
the model bench at each corner and draws the model's error maps into `doc/`, and
`python3 doc/curves.py RUN MAPS doc` draws the datasheet's curves from a signoff run and those maps.

## Ports of kosa_core

| Port | Direction | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 V | one supply for analog and logic |
| IIN | in, current | about 0.35 V | electrode current, either sign |
| ICAL | in, current | 0.35 to 0.6 V | 100 nA DC calibration current into the pin |
| IREF | in, current | about 0.4 V | 100 nA bias and comparator reference into the pin |
| OUT | out, current | 0.1 V to VDD - 0.35 V | RMS output, sourced |
| T0 to T4 | in, logic | CMOS | output trim, 84 + code percent of Iout |
| O0 to O4 | in, logic | CMOS | input offset trim, (code - 16) nA into X |
| CAL, CHOP, EQ | in, logic | CMOS | calibration mode, chopping polarity, comparator equaliser |
| COMP | out, logic | CMOS | 1 when the trimmed output exceeds the reference |

The logic inputs come from kosa_cal through kit buffers (sg13g2_buf_1).

## Calibration sequence

kosa_cal holds TRIM = 16 and the offset trim at mid code during reset. CAL
rises at the first clock edge after reset, and all times below count in
periods of the 32 kHz clock from there.

| Periods | What happens |
|---|---|
| 0 to 2 | the loop starts, CHOP high in period 0 and low after |
| 3 to 12 | polarity pass, CHOP low: bits 4 to 0 of the positive half's code, 2 periods a trial |
| 12 to 23 | CHOP high from period 12, the same for the negative half from period 14 |
| 24 | the offset trim takes the input offset estimated from the two codes n and p, 100 (n - p) / (168 + n + p) nA, rounded |
| 24 to 83 | fine pass, CHOP toggling every period: bits 4 to 0 of one search, 12 periods a bit |
| 84 (2.625 ms) | CAL falls, TRIM keeps the fine code f and DONE rises. A polarity code that ended at 0 or 31 is replaced through f, so the offset trim takes 100 (f - p) / (84 + p) or 100 (n - f) / (84 + n) nA from the other half. LIMIT rises if both polarity codes or the fine code ended at 0 or 31, or if the offset passes 15 nA |

EQ is high for the first half of periods 1 to 83, which shorts the
comparator's input node to its first inverter's output, so that every trial
starts from the trip point. Period 0, at whose start CAL rises, has no pulse,
and neither have periods 9 and 10 of each fine bit. A polarity decision is
COMP at the end of a period, taken through one flop into the search
registers at the next rising edge. A fine decision integrates the delivered
output less the reference on the comparator's input node over one whole
chopping cycle, from the middle of period 8 of the bit to the middle of period
10, where a falling edge takes COMP, and is applied at the end of period 11.
The filter thus carries both halves, and the search rounds their RMS with the
comparator's half step, as a symmetric signal sees them. After DONE nothing
toggles.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and kosa_core, which the benches include |
| rtl/ | kosa_cal.sv |
| model/ | the real-number model of kosa_core (kosa_rms_model.sv) and its top that calibrates it with kosa_cal (kosa_rms_run.sv) |
| tb/ | kosa_cal's self-checking bench around the model, and its Icarus reset test |
| flow/ | the stock OpenROAD flow on sg13g2_stdcell for kosa_cal, its constraints and the script that runs and judges it |
| layout/ | kosa_layout.py, which draws kosa_sqdiv, kosa_lpf and kosa_trim from the kit's PCells, and rules.py, the own LU.b and wide-metal spacing check |
| benches/ | ngspice decks and the command benches (accuracy, mismatch, model, logic), with their includes, and the crossings configuration |
| measure/ | waveform measurements used by the command benches (true RMS, mean, ripple, phase margin) |
| tests/ | tests of the measurement code and of the rule check, and the planted faults |
| signoff/ | the locked limits, the configuration of the converter and of each drawn block, and the pending list |
| doc/ | design review table, design notes, crossings and pictures of the drawn blocks |

![kosa_trim](doc/kosa_trim_layout.png) ![kosa_sqdiv](doc/kosa_sqdiv_layout.png) ![kosa_lpf](doc/kosa_lpf_layout.png)
