Design review
=============

The first table lists the faults found in the plan (R1 to R8), three later
cases (C1 to C3) and the review of the first working converter (L1 to L8),
each with the fix taken, the bench that covers it and its result today. The
second lists the review of the offset calibration added for L1 (A1 to A5),
which was made by reading the change and running the logic on a behavioural
model and a few DC decks, the third our own findings, the fourth the review
of the drawn core (T1 to T9), and the fifth the review of the chopped fine
pass (K1 to K8). Results are from
``signoff run`` on every configuration in ``signoff/``, at the corners typ,
slow_cold and fast_hot, with kosa_sqdiv, kosa_lpf and kosa_trim simulated as
their extracted layouts and every other block as its schematic, unless a
single corner or another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result today
   * - R1
     - 50 nA peak at 1 MHz: the class-AB input node loses a quarter of the current into the 1 pF source, and a faster amplifier breaks the margin at +-200 nA.
     - high
     - Class-A regulated common-gate input at 300 nA, class-AB split on a small internal node Z with its own amplifier.
     - rectifier.ms_ratio_50n_1m, stability.pm_deg, accuracy.err_1m_pct
     - Met. See the results table of the README for the 1 MHz error and the margins.
   * - R2
     - 20 nA peak at 100 kHz: halves matched by area are too slow, halves sized for speed mismatch by 5 to 8 percent.
     - high
     - Chopped calibration through a large DC-only inverting mirror; signal mirrors sized for speed.
     - mismatch (10 seeds), rectifier.half_mismatch_pct, switch.chop_ratio
     - Met for the gain. The half mismatch now also enters the offset estimate (N6).
   * - R3
     - slow_cold at +200 nA: body effect and the amplifier's swing leave no headroom.
     - high
     - Headroom judged in the circuit at the real source and bulk voltages.
     - headroom.vds_margin_mv, headroom.amp_rail_mv, headroom.loop_law_pct
     - Open (listed), see L4 and L7.
   * - R4
     - The search truncates, so quantisation costs a whole step.
     - medium
     - Comparator reference half a step high (100.5 nA).
     - decide.trip_err_pct (ideal +0.5, the trip found on a ramp with the equaliser pulsed); planted fault no_half_step
     - Met at every corner (0.45 to 0.60 percent); the planted fault that drops the half step is caught. At the ff_low crossing it read 0.19 percent until the cascode-gate pull-down XMgo was returned to VBN, and 0.31 percent since (design note "Trip offset at ff_low").
   * - R5
     - Untrimmed gain 0.86 saturates the code silently.
     - medium
     - Nominal untrimmed gain aimed at 1.00 to 1.04, LIMIT raised when a search saturates.
     - mismatch.err_untrimmed_pct, mismatch.limit; logic.bench_failures (untrimmed gains 0.80 to 1.25, with 0.002 steps at the range edges)
     - Judged from the planted part since T6, LIMIT is right in all 274 calibrations of the logic bench, since a clipped polarity code is rebuilt from the fine code (K1). In the mismatch run sample 6 reads 15.6 percent low before trim, beyond the 15 percent that code 31 adds, and raises LIMIT with code 31 (mismatch_limit, listed).
   * - R6
     - fast_hot, 20 nA peak: off devices on OUT and VCP leak 0.2 to 0.5 nA.
     - medium
     - Reverse VGS on off switches, PMOS injector switches.
     - leakage rows (redefined by L2), switch.leak_x_pa, leakage.vcp_leak_pa
     - Switch leakage into OUT and X met. The net current into VCP, mostly gate tunnelling of the unit fingers, met after the sense copy was halved (design note "Leakage at the filter node").
   * - R7
     - fast_hot: the reference copy compares at the inverter trip point, not at the OUT voltage.
     - medium
     - Cascoded reference copy, long-L trim units.
     - decide.trip_err_pct, startup.final_err_pct
     - Met.
   * - R8
     - Breaking the loop at a high-impedance node reads the margin optimistic.
     - medium
     - Tian's two-injection method with the loop closed.
     - stability.pm_deg; step.step_overshoot_pct and step.step_pm_two_pole_diff_deg (2 nA step on +200 nA, loop closed)
     - Margin met. The step overshoots about 6 percent at every corner, against 25 percent for 45 degrees. The overshoot-to-margin rule of an integrator loop gives 63 deg, 15 deg under Tian's 79 deg, because this loop has a DC loop gain of only about 4; a two-pole loop with that gain gives Tian's margin within 0.5 deg.
   * - C1
     - Chopped calibration trims one half.
     - high
     - Two interleaved searches, one for each polarity.
     - mismatch, accuracy
     - Fixed, kept in the new sequence.
   * - C2
     - The class-AB input alone loses about half the signal at 1 MHz.
     - high
     - Class-A regulated common-gate input as the baseline.
     - rectifier.ms_ratio_50n_1m, accuracy.err_1m_pct, power.power_uw
     - Fixed, as R1.
   * - C3
     - The error rows could pass on schematics.
     - medium
     - accuracy.drawn_extracted counts the drawn blocks simulated as extracted netlists.
     - accuracy.drawn_extracted
     - Met: 3 of 3 in every accuracy run.
   * - L1
     - Mismatch at 20 nA peak: an input offset of up to 14 nA at Z reads 8 to 41 percent high in 7 of 10 seeds, and splits the two searches (LIMIT in 4 of 10).
     - high
     - Offset trim kosa_ztrim at X (-16 to +15 nA, 1 nA steps on a private bias line), set by kosa_cal from the difference of the two polarities' codes, first by a coarse pass and then by the fine one.
     - mismatch at 20, 50 and 100 nA peak (rows mismatch_20n, mismatch_50n, mismatch_limit, error_mismatch)
     - Met at 100 nA (worst seed 2.93 percent). The third attempt (design notes) met all three rows with 5.66 percent at 20 nA and no LIMIT, but the cell changes since then drew new devices for every seed (design note "New draws in the mismatch run"). In the clean-clone CI run four seeds raise LIMIT: 2, 5 and 9 with the offset trim at its end (T5) and 6 with the output trim at code 31, which reads 10.7 and 6.32 percent low at 20 and 50 nA. Of the six seeds without LIMIT the worst reads 6.50 percent at 20 nA (sample 1) and 2.96 percent at 50 nA. mismatch_20n, mismatch_50n and mismatch_limit are listed.
   * - L2
     - The leakage rows measured the output units' own current at VSG = 0 (579 pA at code 0, fast_hot).
     - medium
     - The rows subtract the units' own current, taken from a 100-unit replica on nominal devices, and keep 50 pA.
     - leakage.leak_out_code0_pa, leakage.leak_out_code31_pa
     - Met at every corner, at most 20 pA at code 0 and 35 pA at code 31 (fast_hot, trim extracted).
   * - L3
     - The IIN park only sources current, so V(IIN) reached 4.05 V during calibration, and X sat at 0.77 V for 20 us at the fall of CAL.
     - high
     - IIN is parked on a copy of the input stage (common-gate device on the rectifier's gate, 300 nA sink switched by CAL), which sinks and sources near VX.
     - startup.iin_rail_mv; accuracy.iin_rail_mv, whose calibration runs with a 200 nA peak, 50 kHz sine on the electrode, so that every accuracy row is read at a code found with the electrode live
     - Met with 100 nA DC (V(IIN) at least 113 mV from a rail). With the sine see N11.
   * - L4
     - Above about +100 nA the positive follower loses its drain voltage (S below Z), and the follower-gate amplifier drives VGN to the rail; at slow_cold Z - P is 4 mV at -200 nA.
     - high
     - S - Z and Z - P added to the headroom bench. Three changes were simulated and none kept (design notes).
     - headroom.vds_margin_mv, headroom.amp_rail_mv, loops.no_loop_gain
     - Open, listed. The follower loop has no loop gain at +200 nA at typ and at +-200 nA at the other corners.
   * - L5
     - The comparator starts each trial at the rail left by the previous one and can't decide half a step within the trial.
     - high
     - CN is shorted to the first inverter's output for the first half of every calibration period (EQ from kosa_cal).
     - decide.decide_wrong (3 percent over, then 0.3 percent under the trip, and back, read one period after the change); planted fault swapped_equaliser
     - Met at every corner and at the three crossings, and the swapped equaliser is caught (decide_wrong 2 at every corner under the fault).
   * - L6
     - The loaded code is rounded twice and lies -0.5 to +1 LSB from the ideal mean.
     - medium
     - The fine pass chops every period and one search rounds the RMS of both halves (T7).
     - logic.bench_failures (tb/kosa_cal_tb.sv: kosa_cal around the real-number model, 274 calibrations over untrimmed gains 0.80 to 1.25 with input offset, comparator offset and unequal halves)
     - Met: every loaded code lies within half an LSB (plus the half step's departure from it) of the code of the RMS of both halves, 0.54 LSB at worst against 0.56 allowed.
   * - L7
     - The squarer's cascode diode Mcc is not saturated at small currents, so its gain depends on level.
     - medium
     - Cascodes widened to 12 um (two 6 um halves), which mostly undid the loss from the common-centroid split; Mcc still runs near 1.4 UT at fast_hot.
     - headroom.loop_law_pct at 14, 100 and 300 nA; kosa_sqdiv's own row sqdiv_law at 20, 100 and 200 nA
     - Open, listed with its figures. The keep-alive copy error of the rectifier (N10) was most of the positive half's share at fast_hot, and loop_law fell from 7.1 to about 4.1 percent there.
   * - L8
     - The follower-gate amplifier loop and the node-B loop had no margin run, and kosa_rect held a 1 ohm ideal resistor.
     - medium
     - Rg removed; GA and G, VGA and VGN, NFB and NG are port pairs that kosa_core joins. The node-B loop got a 20 fF Miller capacitor after its first run showed about 5 degrees.
     - stability.pm_deg, loops.pm_follower_deg, loops.pm_nodeb_deg, loops.no_loop_gain
     - Input loop and node-B loop met at every corner; the follower loop is met where it has loop gain (see L4). The closed-loop step agrees with Tian's margin (R8).

Review of the offset calibration
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Result today
   * - A1
     - The first offset trim, on Z with its units on VBP, stepped 0.8 nA at slow_cold and 1.6 nA at fast_hot, so the fine pass over-corrected by up to 3.6 nA.
     - medium
     - The units have a private line, one reference unit into a 100-finger diode of the unit.
     - 0.98 to 1.00 nA a step at every corner (DC deck of the cell).
   * - A2
     - Where the untrimmed gain sits near the edge of the output trim range (0.87 or 1.19), a coarse code clips, the offset estimate is short, and LIMIT rises.
     - medium
     - A clipped polarity code is rebuilt at period 84 from the fine code through the other half (K1); three other variants are in design note "Offset estimate at the edge of the trim range".
     - Met in the logic: no LIMIT is wrong on the logic bench and every half lies within one LSB of the other at the loaded offset. A part with more than 15 nA of input offset still raises LIMIT, as it must (T5).
   * - A3
     - The loaded code is still rounded twice (as L6), and any offset left after the coarse pass splits the codes more often.
     - medium
     - As L6.
     - Met, as L6.
   * - A4
     - An idle NMOS copy in the trim pulled 0.85 nA from the input at fast_hot, which drifts with temperature after calibration.
     - low
     - Offset-binary code with an always-on pull of 14 units, so no NMOS copy is idle.
     - Mid code adds -0.25 nA at typ, +0.02 nA at slow_cold and -0.76 nA at fast_hot.
   * - A5
     - With 1-period decisions the comparator, starting from the rail, can't resolve a small residual.
     - low to medium
     - The equaliser of L5.
     - decide bench met at every corner.

Findings of our own
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Id
     - Finding
     - Test or run
     - Result today
   * - N1
     - NMOS weak-inversion DIBL of 26 to 60 percent per volt makes every plain NMOS mirror inaccurate.
     - bias copies, headroom.loop_law_pct
     - Precision copies are cascoded pairs.
   * - N2
     - The squarer read 1.5 to 2 percent low for a sine, because the two pairs' exponents fall differently with inversion level.
     - accuracy at 50 to 200 nA
     - Fixed by running the PMOS pair near one square.
   * - N4
     - The start-up injector's gate switches loaded VBN.
     - accuracy, startup (fast_hot)
     - Fixed.
   * - N5
     - The Iout return mirror of the squarer put about 4 percent sigma on the untrimmed gain.
     - mismatch.err_untrimmed_pct
     - Fixed by 64 um2 devices.
   * - N6
     - The difference of the two polarities' codes holds the rectifier's half-gain mismatch as well as the offset, and one amplitude can't tell them apart. A seed with 8 percent between the halves and 10 nA of offset came out 4.6 nA over-corrected and read low at 20 nA.
     - mismatch at 20 nA
     - Reduced: the negative half's lower mirror pair went from 2 to 8 um2 a device, which halves its sigma. Still part of the low readings at 20 nA in the mismatch run (listed).
   * - N7
     - Extra gate area on the rectifier's VBP line slows its input amplifier (47 um2 cost 2.5 percent of mean square at 50 nA and 1 MHz).
     - rectifier.ms_ratio_50n_1m
     - The offset trim has its own bias line.
   * - N8
     - The node-B regulation loop of the squarer had about 5 degrees of margin.
     - loops.pm_nodeb_deg
     - Fixed by a 20 fF Miller capacitor.
   * - N9
     - At -2 nA and slow_cold the DC solver finds a second operating point with X at 0.09 V and no output.
     - headroom sweep in 2 nA steps
     - Not understood yet; the 10 nA sweep and the sine benches don't meet it (design notes).
   * - N10
     - At fast_hot the negative-half mirror's diodes run below 4 UT, so the keep-alive copy came back 0.56 nA high and the rectifier delivered 1.085 of the ideal mean square at 20 nA peak.
     - rectifier.ms_ratio_20n_100k, headroom.loop_law_pct
     - Fixed by a third cascode XMc3 with its gate PK one diode above P, and a capacitor from PK to P (design note "Rectifier at fast_hot"). Three attempts are recorded.
   * - N11
     - With a 200 nA peak sine on the electrode through calibration, V(IIN) goes below VSS at slow_cold, because the park follows G, which the rectifier's loop pulls down after each chop change.
     - accuracy.iin_rail_mv
     - Met: 61 mV at slow_cold, 97 mV at typ and 152 mV at fast_hot. A floor device XMpl on VBN holds IP above VSS when the follower lets go (design note "IIN park with a live electrode", three attempts). The cause, the ICAL pin charging past X while it floats, is still there.
   * - N12
     - A whole CI run took about 47 minutes on 8 cores, against the 30 that the specification aims at. Two thirds of the time was the converter's calibration transients on 780 MOS instances.
     - the CI run
     - The mismatch run's calibrations at reltol 1e-3, which reached the same codes; the sine calibration folded into the accuracy bench; the unused DC trip sweep dropped; fewer fingers in kosa_lpf and kosa_ztrim (design note "Calibration sessions at reltol 1e-3"). The mismatch run calibrates at reltol 1e-3 first again, and a calibration that stops with a time step too small is rerun at the other tolerance (design note "Calibration stops in the mismatch run"). The clean-clone CI run now takes 2,421 s, within the 45 minutes aimed at since the chopped fine pass and its benches, but not within 30. A second run of the same benches took 2,869 s with the same figures and step counts, each step about a third slower, so the margin to 45 minutes depends on the machine.

Review of the drawn core
------------------------

This review was held on the converter with the offset trim, the three drawn
blocks and the first model, logic bench and flow. Its findings T1 to T5 are
circuit work on the squarer, the held sines, the rectifier and the offset, and
T6 to T9 concern the logic, its bench, the model and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result today
   * - T1
     - Every amplitude reads low after trim at typ (-3.81 percent at 20 nA peak, -9.2 percent at 50 nA and 1 MHz), because the squarer's input node GN carries about 81 fF and can't follow ln r near the zero crossings.
     - high
     - Not fixed yet. Cut the charge on GN to 40 fF or drive GN, redraw kosa_sqdiv.
     - an error budget in place, accuracy.err_100k_pct, accuracy.err_1m_pct, mismatch.err_20n_pct
     - Open. In the clean-clone CI run at typ after trim: -3.80, -1.73, -0.82 and -0.30 percent at 20, 50, 100 and 200 nA peak, -9.21 percent at 50 nA and 1 MHz; mismatch_20n 10.7 percent at sample 6, which raises LIMIT, and 6.50 percent at sample 1 (listed). No budget bench is built yet.
   * - T2
     - At the held sines' largest step of T/40 the filter's charge balance is 0.9936 at 100 nA, and the reading moves 0.3 pp at T/200.
     - medium
     - Not fixed yet. A step shown converged, with the charge balance printed by each held run.
     - accuracy, halving the step once at typ
     - Open. Every held sine now prints its charge balance, mean Iout over mean Isq on VCP over the three settled windows. In the clean-clone CI run the accuracy bench, still at T/40, reads 0.9945 to 0.9991 at 100 kHz and 1.0017 to 1.0148 at 1 and 2 MHz; the model bench's held sines at T/100 read 0.9966 to 1.0131 at 100 kHz. At typ, code 15, a step of T/100 moved the accuracy reading at 20 nA from -3.80 to -3.65 percent and at 100 nA from -0.82 to -0.55 percent (balance 0.99955 and 0.99920). The halving run at T/200 is not done yet.
   * - T3
     - The rectifier's followers have no drain voltage at full scale (XMn 17 mV at +200 nA, Z - P 3 mV at -200 nA, slow_cold), and the follower-gate loop has no gain there.
     - high
     - Not fixed yet. Hold Z near ZC instead of D.
     - headroom.vds_margin_mv, headroom.amp_rail_mv, loops.no_loop_gain, headroom.loop_law_pct
     - Open, listed: headroom_vds -121.8 mV at slow_cold, headroom_amp_rail 35.8 mV at fast_hot, loops_gain 2 at slow_cold and fast_hot, loop_law 4.09 percent at fast_hot.
   * - T4
     - The headroom run at slow_cold reads its 0 nA point from ngspice's transient fallback, a power-up snapshot, and the decide, switch and lpf_block benches meet the same fallback at one corner each.
     - high
     - Not fixed yet. Operating points from a settled transient, and a bench whose log holds 'Transient op' fails.
     - headroom, decide, switch, lpf_block; a power-up row
     - Open. In the clean-clone CI run signoff still notes the transient fallback in the headroom bench (slow_cold and typ), decide (slow_cold), window (slow_cold) and kosa_lpf's lpf_block (fast_hot). The design note "Second operating point near zero input" is not corrected yet.
   * - T5
     - The offset trim ends at -15 to +11 nA over the ten mismatch seeds, and seed 1 clips and raises LIMIT.
     - medium
     - Not fixed yet. Halve the raw offset, or widen the trim range at the same step.
     - mismatch offset codes, mismatch.limit
     - Open, listed: the offset codes of the ten seeds are +1, -15, -12, -7, +15, 0, -2, -3, -15 and +11, and LIMIT rises in four: samples 2, 5 and 9 with the offset trim at its end, and sample 6 with the output trim at code 31 (15.6 percent low before trim).
   * - T6
     - A kosa_cal whose offset trim never moves gave fewer failed checks than the real one, because the logic bench took its ideal codes at the loaded offset and LIMIT from the RTL's own estimate. EQ was stated three ways.
     - high
     - The bench works from the planted part: the offset code that balances the halves, the RMS code there, LIMIT when either is out of range, each half within one LSB of their mean at the loaded offset. RTL, bench and README state EQ in periods 1 to 83. The reset test compares every calibration after a reset with the power-up one.
     - logic.bench_failures, logic.reset_unknowns; planted fault offset_sign (estimate added instead of removed)
     - Met: logic_bench 0 and logic_offset 0, and offset_sign is caught (114 of its 138 failed checks are halves apart). logic_reset 0 over 11 resets, and the 6 calibrations after a reset load trim 13, offset 14 and DONE at period 84 as the power-up one does.
   * - T7
     - Two whole-code searches can't round the mean of the halves to half an LSB.
     - medium
     - The fine pass toggles CHOP every period and one search rounds the RMS of both halves, decided on CN over one whole chopping cycle. kosa_cal_switch got a fast DIR and LINK and a servo that holds the ICAL pin at X, because the first attempt let ICAL float and spike at each CHOP edge (4.5 percent high at typ). The polarity pass sets the offset trim (design note "Chopping within a fine trial").
     - logic.bench_failures against the RMS code of both halves; chop.isq_ratio; window.window_wrong; the converter's codes beside the model's
     - Met in the logic: every loaded code within 0.54 LSB of the RMS code, against 0.56 allowed. chop_isq 0.99922 to 1.0006 over the corners. The transistors load codes 15, 19 and 12 at typ, slow_cold and fast_hot, the model 16, 18 and 13 (the model bench prints both). The mismatch seeds have no model of their own, so their codes are printed by the mismatch bench only. See the table below for the review of the change (K1 to K8).
   * - T8
     - The model's squarer node depends on its time step (-10.95 percent at 50 ns against -7.35 percent at 0.5 ns, 50 nA and 1 MHz), its charge is fitted without GN's load in place, and a missing or NaN parameter passes.
     - high
     - The exact update for constant r, Q = C n UT from GN in place (81 fF and 61.9 mV an e-fold at typ), every parameter counted and bounded on load, NaN or infinite means fail, tables from 2 to 300 nA (the positive half measured up to 280 nA, where the input sink still conducts), the start-up injector and the input offset measured, and a bench that fails on 'Transient op'.
     - model.agree_pp, the model against its own transistors at 50 nA and 1 MHz
     - Met: model_agreement 0.61, 0.73 and 0.94 pp at typ, slow_cold and fast_hot. At 50 nA and 1 MHz the model reads within 0.003 pp at a tenth of its step, and 0.56, 2.52 and 1.66 pp from its transistors (the rectifier in place loses mean square that the model's static rectifier lacks). The bench takes about 10 minutes a corner, 465 to 487 s of it the transistors' held sines.
   * - T9
     - The flow timed slow and fast on one extraction, unannotated nets only printed, and COMP and rst_n had hold checks as synchronous inputs.
     - medium
     - Each corner extracted in its own session (RC x1.11 slow, x0.89 fast), an unannotated loaded net fails, COMP and rst_n bounded by set_max_delay -ignore_clock_latency with their hold checks removed.
     - flow.violations, flow.worst_slack_ns
     - Met: violations 0, worst slack 0.183 ns (hold at the fast corner, min RC), setup about 9,373 ns at the slow corner.

The change of the calibration to a chopped fine pass (T7) was read by a
reviewer against the specification, with the logic bench and a generic
synthesis run in Icarus and two experiments on the model; no transistor
simulation was run for the review. Its findings, each with the fix taken and
the result today:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result today
   * - K1
     - LIMIT rose whenever a polarity code ended at 0 or 31, so trimmable parts with a large offset were flagged (24 of 274 on the logic bench, for example gain 1.01 with 14 nA of offset).
     - high
     - At period 84 a clipped polarity code is rebuilt from the fine code through the other half, and LIMIT rises only if both clipped, the offset passes 15 nA or the fine code ended at 0 or 31.
     - logic.bench_failures (its cases include gains 0.97 to 1.05 with 14 to 20 nA of offset)
     - Met: 0 failed checks.
   * - K2
     - A fine decision integrates on CN, which stays linear only over a few hundred mV, and the model had no rails. With the halves 4 percent apart (estimated from the model's worst part) a decision could come out wrong.
     - medium
     - Its own bench, window, with the halves through the filter's 17.5 us in both orders, and planted rails on CN in the logic bench's model.
     - window.window_wrong (1.5 percent), window.window_wide_wrong (4 percent), logic.bench_failures with the rails
     - Met at 1.5 percent at every corner. At 4 percent 2 of 4 decisions are wrong at slow_cold and fast_hot (listed), because the sink and trim currents move with CN by about as much as is decided. The logic bench with the rails has 0 failures, but its model doesn't carry that dependence.
   * - K3
     - The ICAL pin servo had no stability run, and G2 is not held while the servo's tail is off.
     - medium
     - A 2 nA step of ICAL in the mirror phase, and G2 read over a 350 us direct phase. No change to the circuit.
     - switch.servo_overshoot_pct, switch.g2_droop_mv
     - Met: overshoot 5.8 to 9.8 percent over the corners. G2 sags 44, 63 and 219 mV at typ, slow_cold and fast_hot over the direct phase (a figure), so the first mirror phase after the positive half rings for about 20 us, which the negative half's settling covers.
   * - K4
     - The first negative decision came 47 us after CHOP rose, against a loop time constant of 18 us, and the negative code was up to 0.9 code off with 6 nA of offset.
     - medium
     - A wait of three periods and a free period after the positive half, so each half settles two and a half periods before its first decision.
     - logic.bench_failures, which now checks both polarity codes against the planted halves
     - Met: 0 polarity codes off.
   * - K5
     - The chopped mean square had no committed row, so a switch that spikes the squarer again would pass.
     - low
     - A chop bench, kosa_core in place with CHOP toggling every period, against the halves held apart, and the planted fault slow_direct.
     - chop.isq_ratio; planted fault slow_direct
     - Met: 0.99922 to 1.0006 over the corners. slow_direct reads 1.0159 to 1.0641 over the corners and is caught at each.
   * - K6
     - The 1 us print step of the calibration transients was checked on one mismatch seed only.
     - low
     - The accuracy calibration at slow_cold and fast_hot was run at 200 ns as well.
     - codes, offsets and bias fingerprint at both steps
     - Met: the same codes (19 and 12), offsets (-1) and fingerprints within 1 uV.
   * - K7
     - Stale text: the RTL header, the open items, the bench's comment on LIMIT, and a gate count that the divider raised from 547 to 892 in a generic synthesis.
     - low
     - Texts updated, the flow rerun in CI for the area.
     - flow.violations, flow.worst_slack_ns
     - See the flow rows of the README.
   * - K8
     - The servo's input gate sits on X in normal operation and could leak into it at fast_hot.
     - low
     - None needed.
     - switch.leak_x_pa
     - Met: 13.8 pA at fast_hot against 50 pA.
