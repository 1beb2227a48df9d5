Design review
=============

The table lists the faults found in the plan (R1 to R8) and three later cases
(C1 to C3), each with the fix taken, the bench that covers it and its result
today. Results are from ``signoff run signoff/kosa_rms.toml`` on
the schematics (no block is drawn yet), at the corners typ, slow_cold and
fast_hot, unless a single corner is named.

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
     - Class-A regulated common-gate input at 300 nA (input impedance 1/(gm (1 + A))), class-AB split on a small internal node Z with its own amplifier.
     - rectifier.ms_ratio_50n_1m, stability.pm_deg, accuracy.err_1m_pct
     - Met on the schematic. Rectifier alone 0.944 to 0.959 of ideal mean square at 50 nA and 1 MHz, margin 73 to 78 degrees, converter error at 1 MHz 10.4 to 12.2 percent.
   * - R2
     - 20 nA peak at 100 kHz: halves matched by area are too slow, halves sized for speed mismatch by 5 to 8 percent.
     - high
     - Chopped calibration through a large DC-only inverting mirror in kosa_cal_switch; signal mirrors sized for speed.
     - mismatch (10 seeds), accuracy at 20 nA, rectifier.half_mismatch_pct, switch.chop_ratio
     - Met on the schematic. Mismatch error after trim at most 4.6 percent over 10 seeds, error at 100 kHz at most 2.65 percent at every corner, half gains within 0.94 percent, chop ratio within 0.25 percent.
   * - R3
     - slow_cold at +200 nA: body effect and the amplifier's swing leave no headroom.
     - high
     - Headroom judged in the circuit. The squarer keeps Mc and Md at equal VDS by common-gate cascodes, so they may sit below 4 UT.
     - headroom.vds_margin_mv, headroom.amp_rail_mv, headroom.loop_law_pct
     - Open (listed). Drain margin -13 mV at slow_cold (Mb in the squarer), amplifier 36 mV from VDD at fast_hot, loop law 0.78 to 1.95 percent.
   * - R4
     - The search truncates, so quantisation costs a whole step.
     - medium
     - Comparator reference half a step high (100.5 nA).
     - trip.trip_err_pct (ideal +0.5)
     - Met. Trip over delivered output +0.38 to +0.56 percent.
   * - R5
     - Untrimmed gain 0.86 saturates the code silently.
     - medium
     - Nominal untrimmed gain aimed at 1.00 to 1.04, LIMIT raised when a search saturates.
     - mismatch.err_untrimmed_pct and code; logic bench (gains 0.86 and 1.20) not built yet
     - Partly covered. Untrimmed error 0.36 to 14.4 percent and codes 5 to 23 over 10 seeds. The logic bench is pending.
   * - R6
     - fast_hot, 20 nA peak: off devices on OUT and VCP leak 0.2 to 0.5 nA.
     - medium
     - Reverse VGS on off switches (CN clamped to VDD, PMOS injector switches with gates at VDD), gated injector sink.
     - leakage.leak_out_code0_pa, leak_out_code31_pa, vcp_leak_pa, switch.leak_x_pa
     - Open (listed). Into X 14 pA at fast_hot. Into OUT with every output unit off 579 and 780 pA at fast_hot, which is the units' own current at VSG = 0. 71 pA net into VCP.
   * - R7
     - fast_hot: the reference copy compares at the inverter trip point, not at the OUT voltage.
     - medium
     - Cascoded reference copy, long-L trim units, first inverter tripping near 0.6 V.
     - trip.trip_err_pct, startup.final_err_pct
     - Met. Trip within the budget at every corner, start-up final error at most 1.12 percent.
   * - R8
     - Breaking the loop at a high-impedance node reads the margin optimistic.
     - medium
     - Tian's two-injection method with the loop closed, across a link between the amplifier output and the common-gate gate.
     - stability.pm_deg; the cross-check against a closed-loop 2 nA step is not built yet
     - Margin met (73 degrees worst). The step cross-check is pending.
   * - C1
     - Chopped calibration trims one half, because the loop settles within each 62.5 us chop phase and every COMP sample falls in the same phase.
     - high
     - kosa_cal runs two interleaved searches, six periods of each polarity per bit with its own trial code and COMP sample, and loads the rounded mean.
     - mismatch (10 seeds), accuracy
     - Fixed. Mismatch error after trim at most 4.6 percent. Four of ten seeds saturated one search (N3).
   * - C2
     - The class-AB input alone loses about half the signal at 1 MHz, and more gain breaks the power row.
     - high
     - Class-A regulated common-gate input as the baseline (as R1).
     - rectifier.ms_ratio_50n_1m, accuracy.err_1m_pct, power.power_uw
     - Fixed, as R1. Power 3.75 uW at typical.
   * - C3
     - The error rows could pass on schematics although they are stated on the extracted core.
     - medium
     - The accuracy run reports how many of the drawn blocks (kosa_sqdiv, kosa_lpf, kosa_trim) it simulated as extracted netlists, and the row accuracy_extracted needs all three.
     - accuracy.drawn_extracted
     - Not built yet (listed). No block is drawn, so the row reads 0 of 3 and stays on the pending list.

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
     - bias copies, loop DC gain (headroom.loop_law_pct)
     - Precision copies are cascoded pairs. Loop law 0.78 to 1.95 percent from 100 to 300 nA (pending).
   * - N2
     - The squarer read 1.5 to 2 percent low for a sine against DC of the same RMS, because the NMOS pair's exponent falls faster with inversion level than the PMOS pair's.
     - accuracy at 50 to 200 nA
     - Fixed by running the PMOS pair near one square. Sine errors at typical are now within 1 percent from 50 to 200 nA.
   * - N3
     - Under mismatch the class-A bias subtraction at Z leaves an offset of several nA, so the two chopped searches differ and one can saturate (LIMIT in 4 of 10 seeds), which biases the mean code.
     - mismatch (code and limit per sample)
     - Open, the error row still holds. A DC-only bias path into D cut the offset to 1.6 nA sigma but cost accuracy elsewhere (design notes), so it was not taken.
   * - N4
     - With no input the start-up sense node sits mid-rail, and the injector's gate switches loaded VBN, the line that also sets the comparator reference.
     - accuracy, startup (fast_hot)
     - Fixed. The sink stays on VBN. The start-up error at fast_hot fell from 3.1 to 1.0 percent.
   * - N5
     - The Iout return mirror of the squarer (4 um2 NMOS) put about 4 percent sigma on the untrimmed gain.
     - mismatch.err_untrimmed_pct
     - Fixed by 64 um2 devices. Worst untrimmed error 14.4 percent, worst trimmed 4.6 percent.
