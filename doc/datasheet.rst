kosa-rms datasheet
==================

kosa-rms is a self-calibrating, current-mode true-RMS-to-DC converter for a
wearable bioimpedance front end. It takes the electrode current, 20 to 200 nA
peak at 50 kHz to 1 MHz, and sources a DC output current equal to its RMS
value. It is built from sg13_lv MOS devices and cap_cmim capacitors of IHP
SG13G2 and runs from one 1.2 V supply (1.08 to 1.32 V) at 0 to 70 C.

The core is an up-down MOS translinear loop in weak inversion. A class-AB
current-mode full-wave rectifier gives r = ``|x|``, the squarer/divider gives
Isq = r^2 / Iout, and a log-domain low-pass filter, whose time constant
follows Iout (about 6.7 kHz at full scale on 104 pF), closes the loop so that
Iout settles at the RMS of the input. An output mirror with a 5-bit trim delivers 84 +
code percent of Iout. After reset the calibration logic kosa_cal trims the
output against a 100 nA reference and trims the rectifier's input offset,
using a 100 nA DC calibration current that is chopped so that both halves of
the rectifier are seen.

Block diagram
-------------

::

                 +------------ kosa_cal_switch (IIN park, ICAL chop) ------------+
  IIN  o---------+-- S_in --+                                                    |
  ICAL o---------+----------+--> X: kosa_rect --r--> GN: kosa_sqdiv --Isq--> VCP: kosa_lpf + kosa_lpf_cap
                            ^   (class-A input,      (Isq = r^2/Iout)  ^          (log device, copies, start-up)
           kosa_ztrim ------+    class-AB split)                       +-- IFB ---------+
           (offset, O[4:0])                                                             |
  IREF o--> kosa_bias (VBN, VBP, cascode line)            kosa_trim (84 + 1..16 units on VCP) --TO--+--> S_out --> OUT
                                                                                                   +--> S_cmp --> kosa_comp --> COMP
  CLK, RST_N o--> kosa_cal (SystemVerilog) --> TRIM[4:0], OFFSET[4:0], CAL, CHOP, EQ, DONE, LIMIT

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V, 0 V
     - one supply for the analog core and the logic
   * - IIN
     - in, current
     - about 0.35 V
     - electrode current, either sign, 1 pF and 1 Gohm source assumed
   * - ICAL
     - in, current
     - 0.35 to 0.6 V
     - 100 nA DC calibration current into the pin
   * - IREF
     - in, current
     - about 0.4 V
     - 100 nA bias and comparator reference into the pin
   * - OUT
     - out, current
     - 0.1 V to VDD - 0.35 V
     - RMS output current, sourced
   * - CLK
     - in, logic
     - CMOS
     - 32 kHz calibration clock
   * - RST_N
     - in, logic
     - CMOS
     - asynchronous reset, low active; its release starts a calibration
   * - DONE, LIMIT
     - out, logic
     - CMOS
     - calibration finished; a search or the offset trim ended at the end of its range

Calibration
-----------

Times count in periods of the 32 kHz clock from the rise of CAL, which comes at
the first clock edge after reset. DONE rises at period 84 (2.625 ms).

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Periods
     - Operation
   * - 0 to 2
     - the loop starts, CHOP high in period 0 and low after
   * - 3 to 12
     - polarity pass, CHOP low: bits 4 to 0 of the positive half's code
   * - 12 to 23
     - CHOP high, the same for the negative half from period 14
   * - 24
     - the offset trim takes the input offset estimated from the two codes
   * - 24 to 83
     - fine pass, CHOP toggling every period, bits 4 to 0 of one search, 12 periods a bit
   * - 84
     - CAL falls, the trim keeps the fine code, a clipped polarity code is replaced through it, DONE rises

With the halves' codes n and p, the input offset is estimated as
100 (n - p) / (168 + n + p) nA and rounded. If one of them ended at 0 or 31,
the offset is taken at period 84 from the other one and the fine code f,
100 (f - p) / (84 + p) or 100 (n - f) / (84 + n) nA, and LIMIT rises only if
both ended there, the offset passes 15 nA or f ended at 0 or 31. EQ shorts the comparator's input
to its first inverter's output for the first half of periods 1 to 83, so that
every decision starts from the trip point, except in periods 9 and 10 of each
fine bit. There the comparator's input node integrates the delivered output
less the reference over one whole chopping cycle, so the fine search rounds
the RMS of both halves. The comparator's reference is half a step high
(100.5 nA), so each search rounds to the nearest code. After DONE no logic
output toggles and the comparator is power-gated.

Electrical characteristics
--------------------------

Every figure comes from the clean-clone run of ``signoff run`` on
``signoff/kosa_rms.toml`` that the README's results table names, at typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C).
"Extracted core" means kosa_sqdiv, kosa_lpf and kosa_trim simulated as their
extracted layouts and every other block as its schematic with estimated wire
loads. Errors are the difference of measured and true RMS over the true RMS, each corner at the code that
kosa_cal found on transistors (15, 19 and 12 at typ, slow_cold and fast_hot,
offset trim -1 nA at each). The model calibrates to 16, 18 and 13.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 20 14

   * - Parameter
     - Condition
     - Limit
     - Typical
     - Worst, corner
     - Source
   * - Error after trim, 100 kHz, 20 to 200 nA peak
     - at typ
     - at most 4 %
     - 3.80 % (at 20 nA)
     - 3.80 %, typ
     - extracted core
   * - Error after trim, 100 kHz, 20 to 200 nA peak
     - every corner
     - at most 6 %
     - 3.80 %
     - 3.80 %, typ (2.67 slow_cold, 1.59 fast_hot)
     - extracted core
   * - Error after trim, 1 MHz, 50 nA peak
     - every corner
     - at most 15 %
     - 9.21 %
     - 10.04 %, slow_cold
     - extracted core
   * - Error after trim, 2 MHz, 100 nA peak (stretch)
     - every corner
     - at most 15 %
     - 12.5 %
     - 20.0 %, slow_cold (missed)
     - extracted core
   * - Output ripple, 50 kHz, 200 nA peak
     - peak over mean
     - at most 10 %
     - 6.35 %
     - 6.35 %, fast_hot
     - extracted core
   * - Start-up, reset to 10 nA out
     - zero filter state
     - at most 3000 us
     - 
     - 14.9 us, slow_cold
     - extracted core, logic in d_cosim
   * - Output after trim, 100 nA DC, 2.95 to 3 ms
     - error
     - at most 3 %
     - 
     - 1.38 %, fast_hot
     - extracted core, logic in d_cosim
   * - Error after trim, mismatch, 100 nA peak
     - 10 seeds at typ
     - at most 6 %
     - 
     - 2.93 %, seed 6
     - extracted core
   * - Error after trim, mismatch, 20 and 50 nA peak
     - 10 seeds at typ
     - at most 6 %
     - 
     - 10.7 % and 6.32 %, seed 6, which raises LIMIT (both missed); 6.50 % and 2.96 % over the seeds without LIMIT
     - extracted core
   * - Error before trim, mismatch, 100 nA peak
     - 10 seeds at typ
     - reported
     - 
     - 0.27 to 19.3 %
     - extracted core
   * - Power, 200 nA peak in, comparator gated, logic idle
     - typ, 27 C
     - at most 8 uW
     - 3.91 uW
     - 
     - schematic
   * - Trim step, codes 0 to 31
     - every corner
     - 0.8 to 1.2 %
     - 1.00 %
     - 0.998 to 1.001 %
     - extracted trim
   * - Comparator trip over 100 nA, less one
     - every corner
     - 0.2 to 0.8 %
     - 0.52 %
     - 0.45 and 0.59 %, slow_cold and fast_hot
     - schematic
   * - Input loop phase margin, 0 and +-200 nA
     - every corner
     - at least 45 deg
     - 
     - 73.5 deg, fast_hot
     - schematic
   * - Model against transistors, 20 to 200 nA peak, 100 kHz
     - same code
     - at most 1.5 pp
     - 0.61 pp
     - 0.94 pp, fast_hot
     - model and extracted core
   * - Model against transistors, 50 nA peak, 1 MHz
     - same code
     - reported
     - 0.56 pp
     - 2.52 pp, slow_cold
     - model and extracted core
   * - Calibration time, reset to DONE
     - 32 kHz clock
     - 
     - 2.625 ms
     - 
     - RTL
   * - Calibration logic, worst slack, 5 % derate
     - slow and fast
     - at least 0 ns
     - 
     - 0.183 ns, hold at fast
     - routed, stock flow

Curves
------

.. image:: error_amplitude.png

Error after trim at 100 kHz against amplitude. The dots are the accuracy bench
of the signoff run, each corner at the code that kosa_cal found on the
extracted core. The lines are the real-number model, calibrated by the same
RTL with parameters measured at that corner, at its own code, which is one
higher than the transistors' at typ and fast_hot and one lower at slow_cold.
At the same code the two agree within 0.94 pp.

.. image:: model_error_amplitude.png

.. image:: model_error_frequency.png

The model's error maps, drawn by ``benches/maps.py`` (the last step of ``make
maps``) from the parameters that the model bench of the clean-clone CI run
measured at each corner, copied into ``build/maps``; the caption names each
parameter file and the model's code. Above about 300 kHz the squarer's input node GN
can't follow the rectified current near its zero crossings, so small currents
at high frequency read low. At fast_hot and 10 nA the model reads high, because
the start-up injector's threshold (6.7 nA of Iout there) lies just under the
signal's RMS; that end has no transistor run.

.. image:: startup.png

Start-up from a zero filter state with 100 nA DC on the electrode, including
the calibration, at each corner (start-up bench of the signoff run).

.. image:: trim_transfer.png

Output against trim code, relative to code 16, from the model bench's block
runs with kosa_trim extracted.

Layout and area
---------------

The squarer, the filter device and the trim mirror are drawn from the kit's
PCells by ``layout/kosa_layout.py``. Each is DRC and LVS clean and is
simulated as its extracted netlist (capacitance only) in every converter
bench.

.. image:: kosa_sqdiv_layout.png
.. image:: kosa_lpf_layout.png
.. image:: kosa_trim_layout.png

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um2)
     - Source
   * - kosa_sqdiv
     - 1,089
     - drawn, 36.1 x 30.2 um
   * - kosa_lpf
     - 9,743
     - drawn, 151.3 x 64.4 um
   * - kosa_trim
     - 2,213
     - drawn, 25.1 x 88.3 um
   * - kosa_lpf_cap (104 pF)
     - about 76,000
     - planned: 69,300 um2 of cap_cmim plus 10 percent for spacing
   * - kosa_rect, kosa_bias, kosa_comp, kosa_cal_switch, kosa_ztrim
     - about 28,000
     - planned: 7,000 um2 of gate area times 4, the ratio of box to gate area of the drawn blocks (3.2 to 4.9)
   * - kosa_cal
     - 42,511
     - routed, 204.48 x 207.9 um die of the stock flow
   * - whole core
     - about 160,000 (0.16 mm2)
     - drawn blocks plus the planned estimates above, without routing between blocks

The filter capacitor is more than half of the core. The figures for the blocks
that are not drawn are estimates and will change when they are drawn.

What is not covered
-------------------

Noise is not characterised. ngspice's devices are silent in transient and it
has no periodic noise analysis, so the noise of this chopped, clocked circuit
could only be estimated from .noise runs at fixed bias, and none has been run.
The rectifier, bias, comparator, switch, offset trim and the filter capacitor
are simulated as schematics with estimated wire loads, not as layouts. The
logic is simulated at RTL in the converter benches (d_cosim with Icarus) and
through the stock OpenROAD flow on its own. The mismatch run covers ten fixed
seeds at typical only.

Known misses
------------

These rows of the specification or of the project are not met today. Each
stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Best figure
     - Cause
   * - Error at 20 and 50 nA peak in the mismatch run
     - 10.7 % and 6.32 % (limit 6 %), seed 6, which raises LIMIT; 6.50 % at 20 nA in seed 1
     - seed 6 reads 15.6 % low before trim, beyond the range of the output trim; the squarer's input node loses small signals (T1) and the offset estimate holds some half-gain mismatch
   * - LIMIT in the mismatch run
     - 4 of 10 seeds
     - an input offset of about 15 nA uses the whole offset trim in three (T5, A2), and one gain lies beyond the output trim
   * - Rectifier headroom and loop law
     - -121.8 mV (slow_cold), 35.8 mV to the rail (fast_hot), 4.09 % (fast_hot)
     - the followers lose their drain voltage at full scale (T3), and the headroom bench still solves an operating point by the transient fallback (T4)
   * - Wide fine-decision window
     - 2 of 4 decisions wrong at slow_cold and fast_hot with the halves 4 % apart
     - the sink and trim currents move with the comparator's input node (K2)
   * - Squarer law and filter copy ratio of the drawn blocks alone
     - 1.75 % and 2.09 %, fast_hot
     - level dependence of the squarer, drain voltage and leakage of the copy
   * - 2 MHz stretch row
     - 20.0 %, slow_cold
     - the squarer's input node (T1); the row gates nothing
