Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix that is in the cells now.

NMOS mirrors off by up to 90 percent
------------------------------------

The first bias copy of IREF read 189 nA instead of 100 nA. In weak inversion
sg13_lv NMOS current rises 26 percent per volt of VDS even at L = 20 um (about
60 percent at L = 2 um), so a copy whose drain sits at 0.9 V runs far above its
diode. kosa_bias now stacks a cascode diode on the reference, and every
precision copy is a pair with a VCN cascode, which puts its drain at VBN. PMOS
copies are accurate without this and carry the precision paths where they can.

Squarer gain moved 15 percent with level
----------------------------------------

With Mc and Md at different VDS the translinear law picked up the same DIBL
factor, and the DC gain ran from 1.15 at 20 nA to 0.98 at 300 nA. Cascodes
Mcc and Mdc with a common gate now set the two drains. In weak inversion their
source difference equals the A to B difference exactly, so VDS of Mc and Md
stays equal at every current, and the gain is flat within 1 percent at typical.

Iout copy diode in triode at fast_hot
-------------------------------------

The NMOS diode that returns Iout to node B sat at 40 mV at 20 nA and fast_hot,
which put the whole loop 7 percent off at small signals. The diode and its copy
are now narrow and long (w = 0.5 um, l = 8 um), which lifts VGS by about 90 mV.

Start-up injector leaked into the filter node
---------------------------------------------

Two NMOS switches at VGS = 0 over a biased sink leaked 0.7 nA into VCP at
fast_hot, 5 percent of the smallest output. The switches are now PMOS, whose
gates sit at VDD above VCP when idle (reverse VSG), and the sink's own gate is
grounded at the same time.

Rectifier lost half the signal at 1 MHz
---------------------------------------

With fixed follower gates, node Z (about 37 fF) swung 0.25 V at every reversal
and used half the charge of each half cycle at 50 nA and 1 MHz (delivered mean
square 0.29 of ideal). A small amplifier from Z to the follower gates, with a
cap_cmim battery between them, cuts the swing about fivefold (0.94 now). A
diode load on that amplifier could only pull down 46 mV, so its load is a long
triode PMOS.

Rectifier battery and copies
----------------------------

Iq came out at 2 to 4 nA because the battery replicas sat in triode, so the
replicas now carry 1 nA at twice the follower width from a stacked sink. The Ip
copy added 2.7 percent of mean square from a microsecond discharge tail on P
after each half, so a 2 nA keep-alive current flows through P and is taken back
out of the sum node by a matched copy. The half gains differed by 5.4 percent at
fast_hot until the Z-side sinks got a replica of the common-gate device
(XMsz7), so both sink cascodes see the same drain voltage.

Comparator reference and idle current
-------------------------------------

The extra 0.5 nA for the half step could not be made by a small copy, because
narrow devices at VBN read 30 percent low at typical and twice the value at
fast_hot. The half step is now a wider bottom device (w = 6.02 um against 6 um).
The gated comparator drew 1.3 nA through DIBL of the cascode with its gate at
VSS, so a switch sits above the cascode, outside the precision pair.

Chopping mirror
---------------

The inverting mirror read 4.5 percent high at fast_hot with its bottom devices
near triode (VDS about 70 mV), so they are now w = 8 um, l = 48 um. Each restart
lost charge to about 1 pF of gate, so both gates are held between phases, and
the direct switch closes about 1 us late so that the ICAL pin charges itself
rather than pulling charge of the wrong sign out of X.

Calibration logic in d_cosim
----------------------------

Icarus takes every input as 0 at time zero without an event, so a reset held
from time zero never reaches the logic; benches pulse RST_N low after time
zero. With a 5 ns d_cosim delay ngspice cut steps back behind Icarus's time
(time reversal in the shim), so the delay is 50 ns. ngspice lowercases the
paths in sim_args, so the command benches link the compiled design into the run
folder under a lowercase name.

Squarer read low for a sine
---------------------------

At 100 and 200 nA peak the converter read 1.5 to 2 percent low for a sine
against DC of the same RMS, at 10 kHz as much as at 100 kHz, so the error was
static. In the PSP model the current ratio of a common-gate pair for a source
step falls below exp(dV/UT) as the inversion level rises, and an NMOS at a
given level behaves like a PMOS at about three times that level. Ma and Mb were
cut to about one square (w = 3 um, l = 2 um), so that both pairs lose exponent
alike over the range. The sine errors at typical are now within 1 percent from
50 to 200 nA.

Calibration runs hung after a reset
-----------------------------------

Icarus can't be restarted inside one ngspice session. After ``reset`` the
d_cosim instance reported that the simulation had already run, and at fast_hot
and in two mismatch samples the next transient hung. The command benches now
run calibration in one session and the sines at the code found in a second
session, whose deck drops only the d_cosim line. Both sessions print the bias
lines at their first operating point and the bench fails unless they agree
within 100 uV. A new draw moves them by a few hundred uV, and solver tolerance
by about 20 uV, so a session that drew different devices is very likely to
fail the check.

Rectifier bias path without a signal mirror (tried, not taken)
---------------------------------------------------------------

To cut the offset at Z under mismatch (6 nA sigma from the small self-cascode
bottoms of the Z mirror), the Z-side sink was given its own DC-only PMOS diode
feeding a large matched source into D, so that no signal passes through a PMOS
mirror. The offset fell to 1.6 nA sigma over ten seeds, but the converter got
worse: the 20 nA error at typical rose from 2.2 to 2.9 percent, the 1 MHz error
from 10.8 to 13.0 percent, one mismatch seed ended at 6.7 percent with its code
at 31, and another stopped with a time step too small on ICAL. The untrimmed
spread also grew, which shows that the offset is not what drives it. The cell
stays as it was, and the offset is listed as open.

Untrimmed gain spread over the trim range
-----------------------------------------

The first mismatch run gave untrimmed errors up to 16.5 percent, at the edge of
the trim range. The NMOS mirror that returns Iout to node B (XMnd, XMns) had
4 um2 per device, about 8.6 percent sigma on Ib and 4.3 percent on Iout. At the
same W/L (1/16) it now has 64 um2 per device (w = 2 um, l = 32 um), and the
worst untrimmed error over the ten seeds fell to 13.5 percent, with the worst
error after trim at 4.4 percent.

Start-up circuit loaded the reference line
------------------------------------------

With no input the loop idles at the start-up threshold, where SN sits
mid-rail. The injector sink's gate was switched between VBN and VSS by two small
NMOS devices, and with SN mid-rail both conducted and pulled VBN down (0.19 V
instead of 0.24 V at slow_cold). It showed up as two command-bench sessions that
disagreed on VBN. The sink now sits on VBN permanently, and the PMOS switches
alone stop the injection, still with reverse VSG when idle.

Input offset at small amplitude
-------------------------------

Under mismatch the 300 nA class-A bias, mirrored into Z and taken out again by
a separate sink, left up to about 14 nA of input offset, and a true-RMS
converter adds it in quadrature (8 to 41 percent high at 20 nA peak in 7 of
10 seeds). The new cell kosa_ztrim adds -16 to +15 nA into X in 1 nA steps, and
kosa_cal sets it from the two chopped searches, whose codes differ by about
two codes a nA. A coarse pass of 2-period trials (bits 4 to 1 of each
polarity) loads the offset first, so that the fine searches stay inside the
trim range, and the fine pass adds half of what is left.

Three things went wrong on the way. The first version sat on Z, where its
switch node added capacitance at the node that swings at every reversal. Its
unit sources then hung on the rectifier's VBP line, and 47 um2 of extra gate
there slowed the input amplifier, which cost 2.5 percent of mean square at
50 nA and 1 MHz (0.944 to 0.919); the units now have a private line, one
reference unit into a 100-finger diode of the unit, which also makes the step
1.00 nA at every corner instead of 0.8 to 1.6 nA. Last, the NMOS copy that
pulls from X carried 0.9 nA at VGS = 0 at fast_hot even behind a series
switch, so the code is offset-binary with a fixed pull of 14 units that comes
out as about 16 (the copy reads 16 percent high from DIBL), and no NMOS copy is
ever idle.

The code difference also holds the half-gain mismatch of the rectifier, which
the chopped calibration can't tell from an offset at one amplitude. A seed with
8 percent between the halves and a 10 nA offset came out 4.6 nA over-corrected
and read 9.7 percent low at 20 nA peak. The halves' gains are set by the
negative half's NMOS mirror (2 um2 devices, about 5 percent sigma on the half
ratio).

Node B regulation loop near oscillation
---------------------------------------

The loop from B through Mb, NFB and Mf back to B had 57 dB of gain and crossed
0 dB near 28 MHz with about 5 degrees of margin at 20 nA. A 20 fF cap_cmim from
NFB to B splits the two poles, and the margin is now 92 degrees at 20 nA and
61 degrees at 200 nA at typical.

Comparator decisions from the rail
----------------------------------

CN and TO start every trial at the rail left by the previous one, so half a
step (0.5 nA) can't bring about 100 fF back within the trial. The comparator
now shorts CN to its first inverter's output for the first half of every
calibration period (EQ, from kosa_cal), and decides in the second half. The
decision bench steps from 3 percent above the trip to 0.3 percent below, and
back, and reads COMP at the end of the first period. A DC sweep of the
comparator did not converge at slow_cold, so the bench finds the trip current
on a slow ramp with the equaliser pulsed; without the equaliser the crossing
lagged the ramp by about 0.5 nA.

IIN park only sourced current
-----------------------------

During calibration the electrode current had nowhere to go but the pin's
1 Gohm, so V(IIN) rose to 4 V under 100 nA, and at the fall of CAL the pin
dumped into X. IIN is now parked on a copy of the input stage (a common-gate
device on the rectifier's gate and a 300 nA sink that is switched off outside
calibration), which sinks and sources it near VX. With a 200 nA peak, 50 kHz
sine on the electrode through the whole calibration, V(IIN) stays between
0.04 and 0.43 V at typical and the output ends 0.27 percent from the true RMS.

Squarer cascode halves
----------------------

Drawing the cascodes Mcc and Mdc in common centroid as two halves of 3 um made
each finger narrower, which raised Mcc's gate voltage and left Mc less drain
voltage: the squarer's level-dependent gain (20 and 200 nA against 100 nA) went
from 0.61 to 1.05 percent at typical and from 1.31 to 2.14 percent at
slow_cold. The cascodes are now 12 um (two 6 um halves), which gives 0.57,
0.25 and 1.75 percent at typ, slow_cold and fast_hot on the extracted cell. At
fast_hot Mcc still runs at about 1.4 UT of drain voltage at small currents.

Attempts on the rectifier's headroom
------------------------------------

The positive follower's drain margin S - Z is 21 mV at +200 nA at typical
(4 UT is 103 mV), because S carries r while Z sits near D, which carries
300 nA less the input. At slow_cold Z - P is 5 mV at -200 nA, because the
stacked-diode mirror puts P two gate voltages up and the PMOS follower's gate
reaches VSS. Three changes were simulated on the headroom bench and none was
kept:

1. The D side of the follower-gate amplifier's pair cut from 4/0.5 to
   0.5/0.5 um, so that Z regulates about 70 mV below D. S - Z went from -82 to
   -31 mV (margin over 4 UT) at typical and the amplifier's top swing from 42
   to 131 mV, but Z - P at slow_cold stayed at -92 mV, and the gain at 14 nA
   against 100 nA worsened from 1.7 to 2.3 percent.
2. As 1 with 0.3/1 um and the sum diode and output devices twice as wide.
   S - Z reached +11 mV at typical and +30 mV at slow_cold (-3 mV at
   fast_hot), the amplifier swing 136 mV or more everywhere, and Z - P at
   slow_cold was unchanged. The gain at 14 nA rose to 2.5 to 3.6 percent.
3. As 2 with a low-voltage cascode (gates on VCN) in the negative-half mirror.
   Z - P at slow_cold became +66 mV, but at small currents the mirror input
   left saturation, and the gain at -14 nA went to 4.1 to 4.9 percent.

Second operating point near zero input
--------------------------------------

The headroom bench's DC sweep in 2 nA steps found, at -2 nA and slow_cold, a
solution with X at 0.09 V, Z at 1.08 V and no output; an .op at that input
lands there too, while -4 nA and +2 nA are normal. The sweep in 10 nA steps
does not meet it. The sine benches cross zero input every period and stay in
the normal state, but no bench looks for this state, and it is not understood yet.

Attempts on the mismatch at 20 nA peak
--------------------------------------

The ten fixed seeds at 20, 50 and 100 nA peak, typical, after calibration:

1. Offset trim on Z, units on VBP (step 0.8 to 1.6 nA over the corners): the
   worst seed read -9.7 percent at 20 nA and -6.1 percent at 50 nA, and LIMIT
   rose in 3 of 10, two of them with the offset trim at its end.
2. Offset trim on X with its own bias line (step 1.00 nA), drawn blocks
   extracted: worst 7.4 percent at 20 nA (one seed over 6 percent), 2.6 percent
   at 50 nA, LIMIT in 2 of 10.
3. As 2 with the negative half's lower mirror pair at 8 um2 instead of 2 um2,
   which halves the sigma of the half-gain mismatch that the offset estimate
   takes for offset. The seed at 7.4 percent now reads 2.2 percent and the seed
   that raised LIMIT reads 1.3 percent with LIMIT low. The larger pair also
   raised the rectifier's mean square at 50 nA and 1 MHz from 0.945 to 0.966 of
   ideal at typical. This is the design as it stands.

Trip offset read by a DC sweep
------------------------------

Once the IIN park was added, the DC sweep of the trip bench read the trip
offset at fast_hot as 0.13 percent, and resizing the park's gate switches moved
it to -0.95 percent, which a DC current can't explain. The comparator node is
a high-impedance node, and the DC solution there is not trustworthy, as at
slow_cold in the decision bench. The trip offset row now takes the trip found
on the slow ramp with the equaliser pulsed, as the calibration sees it, and the
output delivered into OUT at that current (0.36 to 0.51 percent over the
corners).

Time step too small in the sine start-up run
--------------------------------------------

With the larger negative-half mirror, the start-up run with a 200 nA peak,
50 kHz sine on the electrode stopped at 0.76 ms at slow_cold with a time step
too small. Holding the maximum step to 100 ns (from 200 ns) lets it run to the
end, as does gmin = 1e-13; the first is used.

The same happened in one mismatch seed at the fall of CAL (2.635 ms). There
gmin = 1e-13 (from the default 1e-12) lets the calibration finish, and the
command benches' sessions and the start-up run use it.

With these, the CI run gives a worst seed of 5.66 percent at 20 nA, 2.44
percent at 50 nA and 1.33 percent at 100 nA after trim, and no seed raises
LIMIT.

DC operating points on the transient fallback
---------------------------------------------

In the CI run, signoff notes that the headroom, decision, trip and switch
benches reached an operating point only through ngspice's transient fallback.
The comparator's input node and the class-AB split node are high-impedance
nodes, and the second operating point near zero input (above) is one symptom.
The decision and trip-offset figures are taken from transients for that
reason; the headroom figures are DC and are read with this caution.
