# kosa-rms

kosa-rms is a self-calibrating, current-mode true-RMS-to-DC converter for a
wearable bioimpedance chip. It turns an electrode current of 20 to 200 nA peak,
at 50 kHz to 1 MHz, into a DC output current equal to its RMS value. It is
transistor-level IP on IHP SG13G2 (sg13_lv MOS, cap_cmim), running from 1.2 V
(1.08 to 1.32 V) over 0 to 70 C.

The core is an up-down MOS translinear loop in weak inversion that computes
Iout = <r^2 / Iout> implicitly, followed by a log-domain filter whose time
constant follows the output. A 5-bit output trim is set once after reset by a
SystemVerilog successive-approximation search against a 100 nA reference, with
the calibration current chopped so that both rectifier halves are trimmed.

```
              +------------- kosa_cal_switch --------------+
 IIN  o-------+-- S_in -------+                            |
 ICAL o-------+-- direct or --+--> X: kosa_rect --r--> GN: kosa_sqdiv --Isq--> VCP: kosa_lpf + kosa_lpf_cap
              |   inverted    |   (class-A input,         (Isq = r^2/Iout)  ^        (log device, start-up)
              |   (chopped)   |    class-AB split)                          |  Iout copy    |
 IREF o--> kosa_bias (VBN, VBP, cascode line)                               +---------------+
                                                                                            |
                                              kosa_trim (84 + 1..16 units on VCP) --TO--+--> S_out --> OUT
                                                                                        +--> S_cmp --> CN: kosa_comp --> COMP
 CLK, RST_N o--> kosa_cal (SystemVerilog SAR) --> TRIM[4:0], CAL, CHOP, DONE, LIMIT
```

## Results

All figures below come from `signoff run signoff/kosa_rms.toml` on the
schematics with estimated wire loads (no block is drawn yet), and none is
from the model, which is not built yet. Corners: typ (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C). The worst corner is
given where the row holds at every corner.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| error_100k_typ: error after trim, 100 kHz, 20 to 200 nA peak | at most 4 % | 2.38 % | typ | met on the schematic |
| error_100k: the same at every corner | at most 6 % | 2.65 % | worst at fast_hot (1.53 to 2.65 %) | met on the schematic, not yet extracted |
| error_1m: error after trim, 1 MHz, 50 nA peak | at most 15 % | 12.2 % | worst at slow_cold (10.4 to 12.2 %) | met on the schematic, not yet extracted |
| error_100k_stretch: 4 % at every corner (stretch) | at most 4 % | 2.65 % | worst at fast_hot | met, gates nothing |
| error_2m_stretch: 2 MHz, 100 nA peak (stretch) | at most 15 % | 22.9 % | worst at slow_cold | missed, gates nothing |
| ripple_50k: 50 kHz, 200 nA peak | at most 10 % | 6.11 % | worst at typ | met |
| startup_leave: reset to 10 nA from a zero filter | at most 3000 us | 14.9 us | worst at slow_cold | met |
| startup_final: 100 nA DC, 2.95 to 3 ms | at most 3 % | 1.12 % | worst at typ | met |
| error_mismatch: 100 nA peak, 10 fixed seeds | at most 6 % | 4.61 % | typ, sample 10 | met |
| error_untrimmed: the same before trim (stretch) | none | 0.36 to 14.4 % | typ, 10 seeds | reported |
| power: 200 nA peak, comparator gated, logic idle | at most 8 uW | 3.75 uW | typ | met |
| rect_phase_margin: Tian's method at 0 and +-200 nA | at least 45 deg | 73.2 deg | worst at fast_hot | met |
| model_agreement, logic_bench, logic_reset, flow_violations, flow_slack | | not built | | pending |
| rect_ms_50n_1m: rectifier mean square over ideal, 50 nA at 1 MHz | at least 0.85 | 0.944 | worst at typ | met |
| rect_ms_20n_100k: the same, 20 nA at 100 kHz | 0.98 to 1.02 | 1.085 | fast_hot (0.995 to 1.011 elsewhere) | pending |
| rect_half_mismatch | at most 2 % | 0.94 % | worst at typ | met |
| trip_offset: trip over delivered output, less one | 0.2 to 0.8 % | 0.38 to 0.56 % | all corners | met |
| trim steps, codes 0 to 31 | 0.8 to 1.2 % | 0.997 to 1.001 % | all corners | met |
| chop_ratio | 0.995 to 1.005 | 0.9988 to 1.0025 | all corners | met |
| headroom_vds, headroom_amp_rail, loop_law | 0 mV, 100 mV, 0.8 % | -13 mV, 36 mV, 1.95 % | worst corners | pending |
| leak_x | at most 50 pA | 14 pA | fast_hot | met |
| leak_out_code0, leak_out_code31, leak_vcp | at most 50 pA | 579, 780, 71 pA | fast_hot | pending |
| accuracy_extracted: drawn blocks simulated as extracted | 3 | 0 | every corner | pending |

The open rows and parts, with their best figures, are in `signoff/pending`,
which CI prints.

## Using it

Two commands do all of the set-up and work on a fresh machine:

```
make converter   # calibration, then a 100 nA peak 100 kHz sine at typical: code, true RMS, output, error
make test        # measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the project uses and calls `make test`.

The project needs the machine's sign-off command, `signoff` (see `signoff help`),
together with ngspice 45 with d_cosim, Icarus Verilog and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff` is the project's sign-off: only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. While designing, one bench at one corner is run with
`make sim BENCH=ripple CORNER=slow_cold`.

## Ports of kosa_core

| Port | Direction | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 V | one supply for analog and logic |
| IIN | in, current | about 0.35 V | electrode current, either sign |
| ICAL | in, current | 0.35 to 0.6 V | 100 nA DC calibration current into the pin |
| IREF | in, current | about 0.4 V | 100 nA bias and comparator reference into the pin |
| OUT | out, current | 0.1 V to VDD - 0.35 V | RMS output, sourced |
| T0 to T4, CAL, CHOP | in, logic | CMOS | from kosa_cal through kit buffers |
| COMP | out, logic | CMOS | 1 when the trimmed output exceeds the reference |

kosa_cal holds TRIM = 16 during reset. After reset it waits 24 clock periods
(32 kHz) for the loop to start, then tests bits 4 to 0 with 12 periods each. In
every bit the first 6 periods chop one way and try the positive search's code,
the last 6 chop the other way and try the negative search's code, and COMP is
sampled through two flops at the end of each half. At period 84 (2.625 ms) CAL
falls, TRIM takes the rounded mean of the two codes, DONE rises, and LIMIT rises
if either search saturated.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and kosa_core, which the benches include |
| rtl/ | kosa_cal.sv |
| benches/ | ngspice decks and the command benches (accuracy, mismatch), with their includes |
| measure/ | waveform measurements used by the command benches (true RMS, mean, ripple, phase margin) |
| tests/ | tests of the measurement code |
| signoff/ | the locked limits, the project configuration and the pending list |
| doc/ | design review table and design notes |
