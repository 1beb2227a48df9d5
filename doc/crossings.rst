Crossings
=========

The sign-off corners are typ, slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff,
1.32 V, 70 C). The specification's ranges also allow fast and hot at the low
supply, and the passives against the MOS, so each block's shortest bench was
run once at three more corners with ``make crossings``, which runs
``signoff sim benches/crossings.toml BENCH --corner CORNER`` for every bench
below. kosa_sqdiv, kosa_lpf and kosa_trim were simulated extracted, the other
blocks as schematics. These runs are outside CI, and their figures are not
judged by it.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30

   * - Corner
     - Process, supply, temperature
     - Passives (resistors, capacitors)
   * - ff_low
     - ff, 1.08 V, 70 C
     - bcs
   * - ss_bcs
     - ss, 1.08 V, 0 C
     - bcs
   * - ff_wcs
     - ff, 1.32 V, 70 C
     - wcs

Every bench ran to the end at every crossing. The figures below are from the
run after the rectifier, park, filter-node and sense-copy changes, with the
three crossings run side by side (``signoff sim benches/crossings.toml BENCH
--corner CORNER -j 1``, as ``make crossings`` runs them one after another).
Against the project's rows they are:

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Figure (row)
     - Limit
     - ff_low
     - ss_bcs
     - ff_wcs
     - Against the sign-off corners
   * - rectifier ms ratio, 20 nA at 100 kHz (rect_ms_20n_100k)
     - 0.98 to 1.02
     - 1.018
     - 0.993
     - 1.015
     - met
   * - rectifier ms ratio, 50 nA at 1 MHz (rect_ms_50n_1m)
     - at least 0.85
     - 1.041
     - 1.022
     - 1.013
     - met
   * - half mismatch (rect_half_mismatch)
     - at most 2 %
     - 0.72
     - 1.16
     - 0.83
     - met
   * - input loop margin (rect_phase_margin)
     - at least 45 deg
     - 77.5
     - 78.2
     - 73.5
     - met
   * - drain margin (headroom_vds)
     - at least 0 mV
     - -95
     - -278
     - -90
     - misses, as at every corner (listed)
   * - amplifier swing (headroom_amp_rail)
     - at least 100 mV
     - 47
     - 3.6
     - 36
     - misses (listed)
   * - loop law (loop_law)
     - at most 0.8 %
     - 4.07
     - 2.81
     - 4.11
     - misses (listed)
   * - squarer law, block (sqdiv_law)
     - at most 0.8 %
     - 2.18
     - 0.25
     - 1.75
     - misses hot (listed)
   * - copy ratio, block (lpf_copy_ratio)
     - at most 1 %
     - 1.57
     - 0.34
     - 2.09
     - misses hot (listed)
   * - trim steps (trim_step_min, trim_step_max)
     - 0.8 to 1.2 %
     - 0.996 to 1.001
     - 0.998 to 1.002
     - 0.998 to 1.001
     - met
   * - trip offset (trip_offset)
     - 0.2 to 0.8 %
     - 0.31
     - 0.46
     - 0.60
     - met
   * - wrong decisions (decide_wrong)
     - 0
     - 0
     - 0
     - 0
     - met
   * - leakage into X (leak_x)
     - at most 50 pA
     - 2.4
     - 0.09
     - 14.5
     - met
   * - chop ratio (chop_ratio)
     - 0.995 to 1.005
     - 1.0022
     - 0.9988
     - 1.0025
     - met
   * - switch leakage into OUT (leak_out_code0, leak_out_code31)
     - at most 50 pA
     - 14.5, 27.2
     - 0.7, 1.3
     - 19.6, 34.7
     - met
   * - net current into VCP (leak_vcp)
     - at most 50 pA
     - 47.7
     - 36.4
     - 16.4
     - met
   * - ripple at 50 kHz, 200 nA (ripple_50k)
     - at most 10 %
     - 6.25
     - 7.58
     - 5.27
     - met

The trip offset at ff_low read 0.19 percent until the comparator's cascode-gate
pull-down XMgo was returned to VBN (design note "Trip offset at ff_low"). The
trip, decide and leakage rows above were rerun after that change, and the
other rows are from the earlier run. The net current into VCP, missed at
ff_low before (91 pA), read 37 pA after the sense copy was halved and 56 pA in
the rerun, but the same deck read 37 to 51 pA without the change once a 0 V
source was added in series. The figure is the difference of two 100 nA
currents, and at the deck's reltol of 1e-4 each is solved to about 10 pA, so
that operating point is now solved at a reltol of 1e-6. It then reads 47.7 pA
at ff_low, and 40.5, 36.4 and 16.4 pA at typ, slow_cold and fast_hot. The stability of the follower and node-B loops, the
start-up and the accuracy runs were not repeated at the crossings.
