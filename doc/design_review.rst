Design review
=============

The first table lists the faults found in the plan (R1 to R8), three later
cases (C1 to C3) and the review of the first working converter (L1 to L8),
each with the fix taken, the bench that covers it and its result today. The
second lists the review of the offset calibration added for L1 (A1 to A5),
which was made by reading the change and running the logic on a behavioural
model and a few DC decks, and the third our own findings. Results are from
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
     - Met at every corner (0.45 to 0.53 percent); the planted fault that drops the half step is caught (-0.10 to 0.05 percent). At the ff_low crossing it reads 0.19 percent (listed).
   * - R5
     - Untrimmed gain 0.86 saturates the code silently.
     - medium
     - Nominal untrimmed gain aimed at 1.00 to 1.04, LIMIT raised when a search saturates.
     - mismatch.err_untrimmed_pct, mismatch.limit; logic.bench_failures (untrimmed gains 0.80 to 1.25, with 0.002 steps at the range edges)
     - LIMIT rises exactly when a fine code ends at 0 or 31 or the offset trim saturates, in every one of the 274 calibrations of the logic bench. LIMIT is also raised by the offset pass (A2).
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
     - Met at 50 and 100 nA (worst seed 3.65 and 1.23 percent). The third attempt (design notes) met all three rows with 5.66 percent at 20 nA and no LIMIT, but the cell changes since then drew new devices for every seed, and now seed 2 reads 6.37 percent at 20 nA and seed 1 raises LIMIT with the offset trim at its end (listed, design note "New draws in the mismatch run").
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
     - Not fixed yet: two rounded searches can't tell which neighbour is nearer, so it needs one more comparison at a half step inside the 84 periods.
     - logic.bench_failures (tb/kosa_cal_tb.sv: kosa_cal around the real-number model, 274 calibrations over untrimmed gains 0.80 to 1.25 with input offset, comparator offset and unequal halves)
     - Open, listed. 29 loaded codes lie more than half an LSB (plus the half step's departure from half an LSB) from the ideal mean, up to +1.37 LSB; 15 of them are the double rounding alone, 6 have a fine search clipped at the edge of the range (A2) and 8 a saturated offset trim.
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
     - Not fixed. An estimate from the unclipped polarity alone was suggested.
     - Open (listed). With the devices drawn after this round's cell changes, mismatch seed 1 has an input offset of about 15 nA, its coarse codes clip, and it raises LIMIT.
   * - A3
     - The loaded code is still rounded twice (as L6), and any offset left after the coarse pass splits the codes more often.
     - medium
     - As L6.
     - Open, listed.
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
     - Reduced: the negative half's lower mirror pair went from 2 to 8 um2 a device, which halves its sigma. Still part of the worst seed (6.37 percent at 20 nA, listed).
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
     - The mismatch run's calibrations at reltol 1e-3, which reached the same codes; the sine calibration folded into the accuracy bench; the unused DC trip sweep dropped; fewer fingers in kosa_lpf and kosa_ztrim (design note "Calibration sessions at reltol 1e-3"). The clean-clone CI run now takes 1,790 s.
