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

Rectifier at fast_hot
---------------------

At fast_hot the rectifier alone delivered 1.085 of the ideal mean square at
20 nA peak, against 0.997 to 1.011 at the other corners. A DC sweep of the
same testbench, weighted by the sine, gives 1.086, so the error is static.
The class-AB floor accounts for only 3 percent of it (Iq = 1.26 nA). The rest
came from the negative-half mirror. At ff and 70 C its diodes sit at 41 mV
(XMi1) and 35 mV (XMc1), below 4 UT and out of saturation, while XMc2 with its
drain on S was saturated. XMc2 then needed 22 mV less gate voltage, XMi2's
drain rose from 41 to 63 mV, and the keep-alive copy came back as 3.25 nA
against the 2.63 nA that XMk2 takes out of S. The extra 0.56 nA was added to
every output sample, on both halves, and it was also most of the positive
half's share of loop_law at fast_hot.

Three attempts were simulated on the rectifier and headroom testbenches
(figures at fast_hot / typ / slow_cold):

=========  ==========================  ===========================  ====================
Attempt    Mean square, 20 nA 100 kHz  Mean square, 200 nA 100 kHz  loop_law (%)
=========  ==========================  ===========================  ====================
before     1.085 / 1.011 / 0.997       1.014 / 1.006 / 0.992        7.12 / 2.21 / 2.91
1          1.011 / 1.002 / 0.991       0.937 / 0.988 / 0.983        4.40 / 2.52 / 2.81
2 (kept)   1.016 / 1.004 / 0.993       0.996 / 1.002 / 0.988        4.09 / 2.55 / 2.80
3          0.999 / 1.000 / 0.994       0.991 / 1.002 / 0.988        3.78 / 2.64 / 2.82
=========  ==========================  ===========================  ====================

In the first attempt XMc2's drain moves to a new node Q3, which a third
cascode XMc3 holds at P. Its gate PK sits one XMc0 diode above P on the
keep-alive current. This met the 20 nA row, but only the 2.7 nA keep-alive
charged PK, so PK trailed P by about 2.5 us at the start of each negative half
and the 200 nA figure fell to 0.937.

The second attempt adds XCk (cap_cmim, 6 um by 6 um) from PK to P, which
carries P's steps to PK at once, and makes XMc1 and XMc2 narrow and long like
XMc0 and XMc3 (w = 0.5 um, l = 8 um), so that XMc2 stays out of triode at
300 nA. This is the circuit in kosa_rect now. The rectifier's 1 MHz figure
rose to 1.01 to 1.03, and the half mismatch is 0.8 to 1.2 percent. The input
loop keeps 73 deg of phase margin at fast_hot and 78 deg at slow_cold, and the
follower and node-B margins are unchanged. The follower drain margin Z - P is
smaller (86 mV instead of 158 mV at typical), but it does not set the headroom
figure.

The third attempt also built the battery sink from eight 0.6 um units in
series instead of four of 0.3 um. This steadied the battery current (0.60 /
0.84 / 1.11 nA at slow_cold / typ / fast_hot, against 0.57 / 1.02 / 1.62 nA)
and lowered the hot Iq. It was not kept, because the amplifier-rail figure at
slow_cold fell from 0.9 to -0.4 mV and loop_law at typical rose.

The zero-input point of the headroom sweep is fragile. In the third attempt,
and with a 2 fF wire load on PK in the second, the typical sweep fell into the
second operating point (VBN 0.16 V instead of 0.20 V), and the points after it
stayed about 0.2 nA off, so the DC sweep carries state from point to point.

What is left of loop_law at fast_hot is the squarer (1.75 percent) and the
positive half at 14 nA: the class-AB term (0.8 percent), the rest of the
keep-alive copy error (0.6 percent) and the output mirror (0.2 percent). At
typical the 14 nA points are set by an input offset of about 0.35 nA between
the sink at X, with the offset trim at code 16, and its copy at Z. Calibration
removes this offset, but the headroom testbench runs uncalibrated.

Calibration sessions at reltol 1e-3
-----------------------------------

The CI run took about 47 minutes on 8 cores, and 2,480 s of it went to the
converter's configuration. With the drawn blocks extracted, each of the 780 MOS
instances of the whole converter is evaluated at every time step, and about
two thirds of the steps of a calibration fall in the first microsecond after
each clock edge, where the logic's outputs and the comparator switch. A
calibration took 580 s and the held sines 230 to 640 s more.

A calibration session only has to reach the same decisions as a tighter one,
and at reltol 1e-3 it takes a third fewer steps (23,800 against 35,600 in one
seed). In four mismatch seeds at typical (1, 2, 5 and 9) the code, the offset
and both bias fingerprints came out exactly as at reltol 1e-4, and all ten
seeds ran through in a CI run. The accuracy run's calibration at slow_cold,
with the sine on the electrode and the park's floor device, stopped at 141 us
with a time step too small, where a maximum step of 100 ns or reltol 1e-4 ran
on. So the mismatch run calibrated at reltol 1e-3 and the accuracy run at
1e-4. With the chopped fine pass one mismatch seed (6) then stopped with a time
step too small at a CHOP edge 1.73 ms in, at reltol 1e-3 and a 1 us print
step, while reltol 1e-4 ran through with the same code and offset. Every
calibration now runs at reltol 1e-4.
The held sines, whose errors are read to a few hundredths of a percent, stay at
reltol 1e-4, and so does the start-up run. At reltol 1e-3 it gave the same
final error at slow_cold (0.951 percent), but a later run of it, with another
cell changed, stopped with a time step too small 6 us after a fall of CHOP.

KLU in place of ngspice's default solver was 2.5 times slower on this netlist,
and a maximum step of 1 us in place of 200 ns cut the steps by a quarter but
not the run time. A later trial of the 1 us step on mismatch seed 1 took 306 s
against 419 s with the same results, and it is now used (see "Run time of the
whole sign-off").

Two smaller savings go with it. The offset trim's units are written as one
device for each bit with ng fingers (39 instances fewer), which gives the
same currents to five digits and the same mismatch of the threshold voltage.
The run with a 200 nA peak, 50 kHz sine on the electrode through calibration
is no longer a bench of its own. The accuracy bench calibrates with that sine
on the electrode, so every accuracy row is now read at a code found with the
electrode live, and the park's rail margin comes from the same session. At
slow_cold this gave the same code (18) and offset (-1) as a quiet electrode.

Leakage at the filter node
--------------------------

In normal operation the net current into VCP, apart from the log device's own
current, is almost all gate tunnelling of the fingers that share the log
device's gate. The injector and the junctions add less than 1 pA. The start-up
sense copy XMsp has its drain at VDD, so it tunnels into VCP at both edges
(35 pA at typ with 100 fingers). The Iout copy XMcp and the trim mirror have
their drains well below VCP, so their gate-drain overlap current flows out of
VCP and grows with the supply (XMcp gives -78 pA at fast_hot). The split
below was taken on the schematic with 0 V sources on every terminal at VCP.

=====================  =====  =========  ========  ======
Source (pA into VCP)   typ    slow_cold  fast_hot  ff_low
=====================  =====  =========  ========  ======
XMsp, 100 fingers       34.9    17.3       78.1     78.2
XMcp, 100 fingers        5.1     7.4      -77.6    -29.1
trim base, 84           11.0     7.1       -5.3     14.0
trim units, 31           4.2     2.7       -1.8      5.3
injector, junctions      0.1     0.0        0.6      0.6
net                     55.2    34.6       -6.2     68.8
=====================  =====  =========  ========  ======

Every finger that sets a ratio stays w = 0.5 um, l = 12 um, because the kit's
narrow-width effect makes a 2 um finger carry only 0.62 to 0.94 of four 0.5 um
fingers over the corners. So only the sense copy can change. It only sets the
start-up threshold, its share of Iout against the sink. Two sizes were
simulated on the schematic:

1. A tenth of a copy (10 fingers) with a sink of ten 0.3/48 um devices in
   series read 24 pA at typ but 76 pA out of the node at fast_hot, because
   nothing then offsets XMcp.
2. Half a copy (50 fingers) with a sink of two 0.3/48 um devices in series
   keeps the threshold within 4 percent (4.2 nA of Iout at typ) and reads
   37.6, 26.5 and 44.6 pA at typ, slow_cold and fast_hot (30.2 pA at ff_low).
   Start-up at typ is unchanged (6.3 us, 0.42 percent final error).

The second is kept. In the drawn cell each row of the array now holds
A B C B A in two-finger units, so the three centroids still coincide and the
array lost 50 fingers (9,740 um2 against 11,340 um2). On the extracted cell
the row reads 26, 29 and 3 pA at typ, slow_cold and fast_hot, and 37 pA at
ff_low.

Note that the bench subtracts 100 nA from the source current, so a microvolt
error in the solved replica level shows as several pA. On the extracted
netlists the figure scatters by about 10 pA with the solver settings, while
the schematic holds within 1 pA.

Squarer law at fast_hot
-----------------------

With r = Iout the squarer's law error is the remainder of two larger errors
that partly cancel. We split it into the loop product Isq Ib / r^2 (Ib is the
current in Mb) and the ratio of the return mirror, I(Mns) / I(Mnd). The probes
used the devices as drawn (two fingers each) with pre_layout=0, which
reproduces the extracted figures exactly. At fast_hot the loop reads 5.7
percent high at 20 nA against 100 nA, because Mcc has only 34 mV of VDS and
leaves Mc 67 mV where Md has 100 mV. The return mirror reads 4.0 percent high,
because Mns sits at NFB (168 mV, set by Mf) while Mnd's drain is its own gate at
121 mV, and the kit's NMOS at l = 32 um still gains about 4 percent per 100 mV
of VDS in weak inversion at typ. The law error, 1.75 percent, is close to
their quotient (1.6 percent).

A cascode can remove neither error. At fast_hot and 20 nA, GN - A is only
about 100 mV, so Mcc and Mc can't both have 4 UT, and a cascode gate above GN
takes its VDS away from Mcc. At slow_cold VCP is 0.70 V at 200 nA while B sits at
0.52 V, which leaves 180 mV for Md and Mdc. A follower that lifted Mcc's drain
would put the r input above VDD at slow_cold, and there is no room under B for
a cascode on the return mirror.

Three size changes were simulated on the block testbench (law error in
percent, drawn fingers with pre_layout=0):

========================================================  =====  =========  ========
Change                                                    typ    slow_cold  fast_hot
========================================================  =====  =========  ========
none                                                      0.57   0.25       1.75
1. Mf 1/4 um instead of 1/1 um                            0.88   0.30       1.33
2. Mc and Md fingers 1/4 um instead of 1/2 um             0.76   0.25       0.91
3. as 2, Mcc and Mdc halves 5/1 um, Mf 1/2 um             0.55   0.41       0.58
========================================================  =====  =========  ========

Attempt 3 meets the row because the two slopes match better, not because
either error is gone (loop 4.5 percent and mirror 4.0 percent high at 20 nA and
fast_hot). It moves the law error off the diagonal from Isq < Iout to
Isq > Iout. At typ, Isq Iout / r^2 at r = 100 nA reads 8.6 percent low with
Iout = 50 nA (2.7 percent before) and 6.4 percent low with Iout = 200 nA (11.3
percent before). The node-B margin falls from 59 to 55 degrees at typ and from
80 to 66 degrees at fast_hot. The accuracy testbench, run on schematics, gives
3.14 percent at 100 kHz against 3.60 percent at typ (code 16 instead of 15), but
3.04 percent against 1.39 percent at fast_hot, where the 1 MHz and 2 MHz errors
grow from 8.0 to 10.1 and from 11.6 to 13.5 percent. Because the row looks only
at r = Iout, attempt 3 buys the row with accuracy at fast_hot, and we keep the
present sizes. Note that the schematic, which writes each device as one wide
finger, reads 1.00, 0.65 and 2.06 percent, where the drawn cell with two
fingers a device reads 0.57, 0.25 and 1.75 percent.

Copy ratio at fast_hot
----------------------

The copy XMcp has about 1.2 V on its drain while the log device sits at its own
VSG (130 mV at 20 nA and fast_hot). With pre_layout=0, the kit's setting for
extracted devices, the error at 20 nA is 2.10 percent and splits into three
parts. The copy's channel carries 0.83 percent more than the log device's,
from the difference in drain voltage. The copy's drain delivers another 0.97
percent that is not channel current, 101 pA of gate-to-drain overlap
tunnelling and 96 pA of drain junction leakage. The net gate current on VCP adds
0.28 percent, because the copy's gate loses 90 pA to its drain while the log
device and the sense copy feed 24 pA into VCP. The tunnelling of the other
fingers alone would lower the ratio, so it is not the cause.

Three cascodes on the copy were simulated on the block testbench (copy error in
percent, schematic, and in parentheses drawn fingers with pre_layout=0):

==========================================================  ===========  ===========  ===========
Change                                                      typ          slow_cold    fast_hot
==========================================================  ===========  ===========  ===========
none                                                        0.50 (0.50)  0.34 (0.34)  2.59 (2.05)
1. PMOS cascode 4/1 um, gate on VBN                         0.27 (0.27)  0.06 (0.06)  1.66 (1.50)
2. cascode 4/1 um, gate on an NMOS follower 0.5/2 um        0.54 (0.54)  0.50 (0.50)  2.39 (2.39)
3. as 2, cascode 8/0.5 um (ng = 2), follower 0.5/16 um      0.29 (0.29)  0.37 (0.37)  0.49 (0.49)
==========================================================  ===========  ===========  ===========

The follower has its gate on VCP and its source held by a 0.3/48 um sink on
VBN. VBN is only 0.15 V at fast_hot, so attempt 1 still leaves 0.87 V on the
copy.
In attempt 2 the copy's drain sits 107 to 117 mV below VDD at fast_hot, under the log
device's VSG at 100 and 300 nA, and the copy reads low. In attempt 3 it sits
185 to 236 mV below VDD over the corners and currents, and what is left is the
log device's own drain voltage against that fixed level. The follower's sink
draws 4.4 nA at typ (2.4 nA at slow_cold, 7.0 nA at fast_hot). The sense
threshold and the injector currents do not change. The accuracy testbench on
schematics gives 3.45 percent at 100 kHz against 3.60 percent at typ. At
fast_hot it gives 2.16 against 1.39 percent, because calibration picks code 11
instead of 12 and the four 100 kHz errors move together by 0.7 to 0.8 points.

Attempt 3 meets the row, but it is not taken. The copy's gate no longer takes
current from VCP, so the net tunnelling into VCP grows, and on schematics
leak_vcp goes from 37.8 to 51.2 pA at typ and from 44.9 to 70.6 pA at fast_hot
(the limit is 50 pA). A sense copy of ten fingers brings it back to 37.4, 21.1
and 38.7 pA, but moves the sense threshold to 11 nA at slow_cold and above
15 nA at typ and fast_hot, so the sink would have to shrink with it. The cell
stays as it is, and the row stays open with its figure.

IIN park with a live electrode
------------------------------

With a 200 nA peak, 50 kHz sine on the electrode through calibration, V(IIN)
went 11 mV below VSS at slow_cold in the accuracy run. A short testbench with
the bias, rectifier, offset trim at mid code and switch, and with CHOP falls
that walk across the sine's phase, gave -15.9 mV. In steady calibration the
park holds IIN between 0.40 and 0.45 V. The dip comes about 6 us after each
fall of CHOP. ICAL floats until DIR closes, which takes about 4 us at
slow_cold, and in that time its pin charges to 1.2 V, well past X. When XMdi
closes, the charge lifts X by 60 mV and the input loop pulls G down to 0.1 V
for 2 us. XMpc is off then, and the 300 nA sink and the electrode pull IIN
down at up to 0.5 V/us.

Three changes to the park were simulated (IIN's closest approach to a rail at
slow_cold / typ / fast_hot, originally -15.9 / 62 / 225 mV):

1. XMpc four times wider: -6 / 98 / 288 mV. IP then sits 60 mV above VX, and X
   stepped 37 mV when IIN rejoined it.
2. An RC filter on XMpc's gate (a 0.15/50 um PMOS in triode and 0.6 pF):
   365 / 346 / 313 mV with IP still at VX, but the filter loads G outside
   calibration too. The rectifier's mean square at 50 nA and 1 MHz moved from
   1.047 to 1.064 (0.954 with a 5 um resistor). Switching the filter off
   outside calibration left G alone, but the resistor's channel charge then
   kicked X by 6 to 40 mV at the fall of CAL.
3. A floor device XMpl (w = 20 um, l = 1 um) from VDD to IP with its gate on
   VBN: 60 / 98 / 230 mV. It carries nothing at the park's own level, so IP
   against VX and the step on X at the fall of CAL are unchanged.

The third is kept. In the accuracy run at slow_cold the park now reads 61 mV
with the same code (18) and offset (-1). Its gate draws 60 to 80 pA from VDD
into VBN at fast_hot, which raised the trip offset there from 0.36 to 0.48
percent. The overshoot of ICAL itself is still there, and so is a 10 mV dip on
VBN at each fall of CHOP at slow_cold.

New draws in the mismatch run
-----------------------------

Each seed draws its devices in netlist order, so the cell changes of the
rectifier, the park, the filter device and the offset trim gave every seed a
new set of devices. With them the worst seed reads 6.37 percent low at 20 nA
peak (seed 2, against 5.66 percent before) and seed 1 raises LIMIT. The other
nine seeds read within 4.8 percent at 20 nA and 2.7 percent at 50 nA, and the
100 nA row is met (1.23 percent).

Seed 2 reads low at every amplitude (-6.4, -3.7 and -1.2 percent at 20, 50 and
100 nA), which is the systematic low reading at small amplitude (3.8 percent
at 20 nA at typical, the squarer's level dependence of L7) plus an offset
estimate that the half-gain mismatch pushes past the true offset (N6). In
seed 1 the offset loaded is -15 nA, the end of the offset trim, because the
input offset there is about 15 nA and the two coarse codes, which differ by
about two codes a nA, clip at the ends of the output trim (A2). A 2 nA step of
the offset trim was tried on the logic alone with a behavioural testbench and
not taken, because the coarse pass still clips beyond about 15 nA, so a wider
trim alone does not reach the larger offsets. Both rows are listed as open.

Model parameters from the converter in place
--------------------------------------------

The model's gains, squarer constant and copy ratio are read from kosa_core in
place at DC electrode levels, so that every block sees its real neighbours.
DC sweeps failed there: gmin and source stepping at the top of a sweep found
the loop's zero state, and the transient operating point stopped with a time
step too small. The levels are now a staircase in one transient from a zero
filter state, each held for eight time constants of the loop. With 300 nA DC
on the electrode the positive half collapsed at typ (r of 1.8 nA, the drain
margin of L4), so the tables stop at 200 nA, the largest peak of the
specification.

The comparator's trip was first found by a DC sweep of the calibration current
with EQ low. It read -4.2 percent at slow_cold against +0.45 to +0.53 percent
from the pulsed trip of the decide bench, and at fast_hot the operating points
near the trip took 28 minutes. The trip is now found as the decide bench finds
it, on a slow ramp with EQ pulsed. That version has not been run at every
corner yet.

The first model, with the rectifier's static tables and no squarer dynamics,
read +0.6 percent at 20 nA peak and 100 kHz at typ where the transistors read
about 3.4 percent lower. The rectifier alone delivers the ideal mean square
there (1.004), but kosa_sqdiv alone, fed a rectified 20 nA sine at 100 kHz,
gives a mean Isq 4.6 percent under its value at the sine's RMS. Its input node
follows r with the weak-inversion time constant C n UT / r, which the model now
carries as one charge fitted to that run. The agreement with it has not been
measured yet.

Reset of the model's top at time zero
-------------------------------------

The model's top first set its reset low in the declaration and released it at
5 us. Icarus gives no negative edge at time zero, so kosa_cal was never reset,
its outputs stayed unknown and the run waited for DONE forever. The reset now
falls after time zero, as the converter benches already do it.

Chopping within a fine trial
----------------------------

Two searches that each round to a whole code can't round their mean: halves
ideal at 10.30 and 10.90 need 11, halves at 10.10 and 10.70 need 10, and both
pairs give the same decisions at every whole code. We tried a fine pass that
toggles CHOP every period, so that the filter carries the RMS of both halves,
with one search per bit and the comparator's window spread over one whole
chopping cycle (the second half of period 8 to the first half of period 10 of
each bit, EQ left out of periods 9 and 10). The RTL was written for it.

Before the logic was run on transistors, kosa_core was run in place at typ,
drawn blocks extracted, with CAL high and CHOP toggling every 31.25 us. The
squarer's output then averaged 104.6 nA, against 100.1 nA for the two halves
held apart, and the mean of r^2 was 1.229 times their mean square. The cause
is the switch. After each fall of CHOP, ICAL floats for about 2 us until DIR
closes, so r falls to 4 to 8 nA, and then the charge collected on the ICAL pin
comes out as a spike of up to 1.1 uA. The mean of r is kept (99.3 nA), but the
squarer squares the spike. The filter's output carries the mean of Isq, so
every search would have trimmed the output about 4.5 percent low, nine times
the half LSB that the scheme was meant to win. Slower chopping only divides the error by the number of periods between
edges, and an edge inside the comparator's window costs about one LSB through
the filter's response to the spike. So the per-polarity searches stayed for a
while, with the double rounding listed.

A second attempt changed kosa_cal_switch alone and was simulated on the same
steady-chop deck at every corner. Making DIR and LINK switch within
nanoseconds (minimum pull-ups, XCl3 and XCl6 removed) stops ICAL from
floating, but the pin still steps at each fall of CHOP, because in the mirror
phase it sits at the mirror's diode level, 59 mV above X at slow_cold and 99 mV
below it at fast_hot. With a fast DIR alone the squarer still averaged 1.36
percent high at fast_hot. A small amplifier that holds the ICAL pin at X in
the mirror phase by setting the cascode gate G2 (a PMOS pair of 2/2 um on a
40 nA tail, long 0.5/20 um NMOS loads, a 0.49 pF capacitor from the pin to G2
as the fast path, its tail off in the direct phase so that G2 is held), and a
feed to N2 that opens only after MIR has fallen, brought the steady-chop
figures to these:

=========  ====================  ============================  ==================
Corner     r^2 over static       Isq over the static halves     largest r
=========  ====================  ============================  ==================
slow_cold  1.2385 to 0.9986      +4.38 to -0.08 percent        976 to 110 nA
typ        1.2289 to 1.0013      +4.41 to +0.06 percent        1133 to 159 nA
fast_hot   1.0275 to 1.0006      +1.04 to -0.01 percent        280 to 164 nA
=========  ====================  ============================  ==================

The switch bench still meets leak_x (at most 14 pA) and chop_ratio (0.99916
to 0.99992), with no transient fallback at slow_cold, and V(IIN) stays at
least 312 mV from a rail while CHOP toggles with a 200 nA, 50 kHz electrode.
Open with it: the amplifier's offset was not simulated (about 1 mV sigma
estimated, against a tolerance near 10 mV), G2 sags 19 to 53 mV in the direct
phase, the first mirror phase after a long direct one settles in 13 to 20 us
instead of 9 to 12, and convergence at slow_cold was fragile in one variant.
An ideal switch still leaves +0.10 percent at typ, the rectifier's own
reversal.

The third attempt put both in the product: the switch above and the chopped
fine pass, whose decision integrates the delivered output less the reference
on CN over one whole chopping cycle (half of one polarity, a whole period of
the other and half of the first again), taken by a falling edge in period 10
of the bit. The polarity pass now searches all five bits of each half, two
periods a trial, and the offset trim takes 100 (n - p) / (168 + n + p) nA from
the two codes, which is exact for equal half gains. Half the difference alone
read 5 percent high at the top of the range, so two of the logic bench's parts
ended one code off. On the logic bench every loaded code now lies within half
an LSB (and the half step's departure from it) of the code of the RMS of both
halves, 0.54 LSB at worst against 0.56 allowed, where the two whole-code
searches left 15 codes up to 0.93 LSB off. The comparator in the model
integrates as CN does.

On transistors at typ, with the drawn blocks extracted, the calibration ended
at code 15 and offset trim -1, as the two searches did, and the accuracy rows
read the same (3.80 percent at 20 nA peak, 9.21 percent at 50 nA and 1 MHz).
At slow_cold it ended one code higher than before, at 19, where the model had
put it, and the error after trim fell from 3.62 to 2.68 percent, and at 1 MHz
from 10.9 to 10.0 percent. fast_hot kept code 12.

The change was then read by a reviewer against the specification, who ran the
logic in Icarus (findings K1 to K8 in the review table). Four changes came of
it:

- The first negative decision came 47 us after CHOP rose, against a loop time
  constant of about 18 us, and left the negative code up to 0.9 code off with
  6 nA of input offset. The wait is now three periods and a free period follows
  the positive half, so each half settles for two and a half periods before
  its first decision. The logic bench checks both polarity codes against the
  planted halves.
- A polarity code that clips no longer raises LIMIT by itself. At period 84 it
  is rebuilt from the fine code, which lies where the halves meet (see "Offset
  estimate at the edge of the trim range").
- The fine decision's swing on CN is now measured on its own bench (window),
  with the halves reaching VCP through the filter's 17.5 us. With the halves
  1.5 percent either side of the mean every decision is right at every corner.
  With 4 percent, the most the logic bench finds on a part whose polarity code
  clipped, CN swings 0.36 to 0.95 V at fast_hot and 0.21 to 0.60 V at
  slow_cold, the sink and trim currents move with it by about as much as the
  0.3 percent being decided, and two of four decisions are wrong there
  (window_wide_wrong, listed). With square halves instead of filtered ones, 4
  percent with the larger half in the middle was wrong at all three corners.
  The logic bench's model gets CN's range as planted rails (about 180 fF from
  0.25 V under the trip to 0.35 V over it), but not the currents' dependence
  on CN, so it is optimistic there.
- The ICAL pin servo had no stability run. A 2 nA step of ICAL in the mirror
  phase now overshoots 5.8 to 9.8 percent over the corners (switch bench,
  servo_overshoot). Over a 350 us direct phase G2 sags 44 mV at typ, 63 mV at
  slow_cold and 219 mV at fast_hot, because DL discharges through XMol1 and
  XMol2 copies it out of G2. That is the ring of the first mirror phase after
  the positive half (up to 134 nA into X at typ for about 20 us), which the
  negative half's settling now covers, and the model bench's trim deck holds
  that state 80 us before it reads the calibration current.

A chop bench runs kosa_core in place in calibration with CHOP toggling every
period and compares the squarer's mean with the two halves held apart
(chop_isq, 0.99916 to 1.0005 over the corners). The fault slow_direct, which
gives DIR its slow rise back, reads 1.0435 there at typ. The print step of the
calibration transients went from 200 ns to 1 us, which alone took a quarter
off a calibration, but the chopping takes it back. Codes, offsets and the bias
fingerprint came out the same at both steps for a mismatch seed at typ and for
the accuracy calibration at slow_cold and fast_hot.

Offset estimate at the edge of the trim range
---------------------------------------------

The offset trim is set from the codes that the two halves need at offset code
16. An input offset moves those codes about a code a nA each, in opposite
directions, so both lie inside 0 to 31 only while the mean code plus or minus
the offset in nA stays inside the range. A part with 8 nA of input offset and
a mean code above 23 or below 8 is within both trim ranges once trimmed, but a
code of one half clips in the polarity pass and the estimate falls short (A2).
Four variants of the logic were run on the logic bench against the same 274
parts:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Polarity pass
     - LIMIT wrong
     - Halves apart
     - Failed checks
   * - each half on the output trim, LIMIT on a code at 0 or 31
     - 24
     - 0
     - 24
   * - the same, the estimate from clipped codes taken without LIMIT
     - 5
     - 35
     - 40
   * - the negative half on the offset trim at the positive half's code
     - 34
     - 3
     - 37
   * - a clipped code rebuilt from the fine code at the end (kept)
     - 0
     - 0
     - 0

A 2 nA step of the offset trim, tried earlier on a behavioural testbench, only
moves the clipping further out, because the output trim still has to hold both
halves. Searching the negative half on the offset trim removes the dependence
on the gain but measures twice the offset, so it covers only 7.5 nA. A second
polarity pass would cost about 20 periods and put DONE past period 84.

The variant that was kept uses the fine code f. The fine pass rounds the RMS
of both halves, which hardly depends on the offset left in it, so f lies where
the two halves would meet once balanced. Written with the trim's gain
(84 + code) / 100, the positive half then needs an offset of
100 (f - p) / (84 + p) nA and the negative half 100 (n - f) / (84 + n), so at
period 84 a code that clipped is replaced by the fine code through the other
half. LIMIT rises when both codes clipped, when the offset passes 15 nA, or
when the fine code ends at 0 or 31. An estimate from the fine code carries
its rounding, so it is used only where a code clipped. The fine pass itself
runs at the short estimate, so its halves can be up to 4 percent apart on
such a part (window_wide_wrong).

Logic bench blind to the offset trim
------------------------------------

A copy of kosa_cal whose offset trim never moves gave 288 failed checks, fewer
than the real RTL's 303. The bench took its ideal codes at the offset trim
that the RTL had loaded, and judged LIMIT from the RTL's own estimate, so a
wrong offset trim simply moved the target. The bench now works from the
planted part alone. It finds the offset code that balances the two halves and
the code of their RMS there, requires LIMIT exactly when either lies outside
its trim range (with a band at the ends, where LIMIT is raised by design when
a search ends at 0 or 31), requires each half within one LSB of their mean at
the loaded offset trim, and checks the loaded code against the RMS of both
halves. The planted fault offset_sign, which adds the estimate instead of
removing it, gives 108 failures against 19 for the real RTL, 35 of them halves
apart at the loaded offset trim.

The EQ schedule was also stated three ways. kosa_cal pulses EQ in the first
half of periods 1 to 83, the bench expected 0 to 82, and the README said every
period. Neither period 0 nor period 83's sample is used by a decision, so the
RTL was kept, and the bench and the README now say periods 1 to 83.

Flow timed both corners on one extraction
-----------------------------------------

The flow script timed the slow and fast Liberty corners on the same
6_final.spef, printed unannotated nets without failing, and constrained COMP
and rst_n as synchronous inputs with hold checks. The worst hold slack, 0.062
ns at the fast corner, was rst_n's removal. Each corner is now extracted in
its own OpenROAD session from 6_final.odb with the platform's OpenRCX rules,
scaled by 1.11 at the slow corner and 0.89 at the fast one (IHP's max and min
RC lie about 11 percent either side of nominal), and the script checks that
the scaling was applied and that the two SPEF files differ. A loaded net
without parasitics fails the run. COMP and rst_n keep a bound through
set_max_delay -ignore_clock_latency (one period for COMP, half a period for
rst_n, because one flop is clocked on the falling edge) and lose their hold
checks. The worst slack is now 0.174 ns, hold at the fast corner on a period
counter flop.

Model's squarer node against its step
-------------------------------------

The model's squarer node moved at the rate r_node / Q frozen over each step, so
50 nA at 1 MHz read -10.95 percent at 50 ns steps and -7.35 percent at 0.5 ns.
Its charge was also fitted on kosa_sqdiv alone, without the rectifier's drain
and the wire on GN, and a missing parameter stayed at zero. The node now takes
the exact update for a constant r over the step, r / (1 + (r / r_node - 1)
exp(-r dt / Q)), with Q = C n UT from GN in place (C from Im(Y)/omega of the
core at a 14 nA electrode, n UT from V(GN) against ln r on the staircase), and
the model stops on a missing, repeated or out-of-range parameter. The 1 MHz
case now reads the same at the model's step and at a tenth of it within 0.003
pp, and the model agrees with the transistors within 0.96 pp over 20 to 200 nA
at every corner. At 50 nA and 1 MHz it still reads up to 2.75 pp high at
slow_cold, because the rectifier in place, loaded by GN, loses mean square
that the model's static rectifier tables don't carry. The positive half can't
be read at 300 nA DC, because the 300 nA input sink is then off and the input
loop opens, so the table's top level is read at 280 nA.

Trip offset at ff_low
---------------------

At the crossing ff_low (ff, 1.08 V, 70 C) the decide bench read the trip
offset as 0.19 percent, against 0.45 to 0.53 percent at the sign-off corners.
To split it up we held CN at the first inverter's threshold with a voltage
source, found the static trip from that source's current, and read every
current into CN and into the bias lines there.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - At the static trip
     - typ
     - ff_low
     - fast_hot
   * - CN threshold (V)
     - 0.583
     - 0.518
     - 0.656
   * - current reaching XM0 of kosa_bias (nA)
     - 99.89
     - 99.44
     - 99.52
   * - reference sink (nA)
     - 100.50
     - 100.19
     - 100.39
   * - current into CN from XMcl and the XM1p and XM1n gates (pA)
     - 1
     - 42
     - 35
   * - trim output into OUT (0.61 V) against TO at the threshold (%)
     - -0.02
     - -0.07
     - +0.03
   * - static trip offset (%)
     - 0.48
     - 0.07
     - 0.37
   * - decide bench (%)
     - 0.53
     - 0.19
     - 0.48

Most of it is the sink. At ff and 70 C about 0.55 nA of IREF never reaches the
reference diode XM0, so every VBN copy runs 0.5 percent low, the sink
included. Half of that leaks from VCN through the two cascode-gate pull-downs
that are off during calibration, XMgo here and XMpgo in the park (0.13 nA each
at VGS = 0 and 0.26 V across). The other half is gate current of the six
288 um2 devices on VBN, about 0.05 nA each, less the 0.05 nA that XMpl's gate
returns at 1.08 V.

The rest follows the supply. CN trips at 0.52 V at 1.08 V, so the trim
delivers 0.07 percent less into OUT than it did into CN, and the sink, which
moves by about 1 percent per volt of CN through its cascode, loses another 0.1
percent against fast_hot. At fast_hot the leakage is the same, but the higher
threshold and XMpl's larger gate current (0.11 nA at 1.32 V) make up for it,
which is why the sign-off corners never showed it.

XMgo now returns VCG to VBN instead of VSS. Its leakage during calibration then
flows on into XM0 rather than out of the reference. Outside calibration the
cascode gate sits at VBN while the drain switch XMrs is open, so the stack
still carries nothing, and the 0.13 nA that XMgn used to leak into the
grounded VCG stays in the reference too. XMpgo was left alone because its
source also sets the park sink's cascode gate outside calibration, where it
must be at VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14

   * - Corner
     - Trip offset before (%)
     - After (%)
   * - typ
     - 0.528
     - 0.531
   * - slow_cold
     - 0.454
     - 0.455
   * - fast_hot
     - 0.478
     - 0.597
   * - ff_low
     - 0.194
     - 0.313
   * - ss_bcs
     - 0.454
     - 0.455
   * - ff_wcs
     - 0.478
     - 0.597

The decide runs at slow_cold and ss_bcs reach their first operating point only
through ngspice's transient fallback, so their figures after the change were
taken from the same deck with both transients started by uic, which gives
0.455 percent at both without the fallback. The bench reads 0.05 to 0.13
percent above the static trip, because CN must move past the threshold within
the half period after the equaliser opens.

After the change no decision is wrong at any of the six corners, the trim
steps lie within 0.996 to 1.002 percent, and the switch leakage into OUT is
unchanged (14.5 and 27.2 pA at ff_low, 19.6 and 34.7 pA at fast_hot). The gated
comparator draws 0.476 nA at typ (0.475 nA before) and 10.5 nA at fast_hot
(10.1 nA before). The net current into VCP at ff_low read 56 pA after the
change against 37 pA before. That figure is a small difference of two 100 nA
currents at the operating point's tolerance, and with a 0 V source added in
series at the replica or at VCP the same deck reads 37 to 51 pA before the
change and 40 to 56 pA after it, so we see no effect of XMgo on it. Solved
at a reltol of 1e-6 instead of 1e-4, that point reads 47.7 pA at ff_low, and
the leakage bench now solves it so.

Run time of the whole sign-off
------------------------------

The whole sign-off takes longer than the 30 minutes that CI aims at on 8
cores. The converter benches are most of it: every corner's accuracy run is
a calibration of 2.75 ms in d_cosim and six held sines, the start-up run is a
calibration from a zero filter, the mismatch run is ten calibrations with
their held sines, and the model bench holds its own sines on transistors. Most
of each step goes into loading the PSP devices (34 of 37 s in a held sine at
typ), so the cost follows the step count. We tried three cuts:

- ngspice's KLU solver made a mismatch calibration slower, not faster, as it
  had before (design note "Calibration sessions at reltol 1e-3").
- A print step of 1 us in place of 200 ns took a quarter off a calibration
  with the same codes, and it is kept. The chopped fine pass then added about
  as much back, and the mismatch calibrations went back to reltol 1e-4.
- Starting the three windows of a held sine one or two time constants in,
  instead of three, moved the 100 kHz readings of the accuracy run at typ by
  up to 0.04 and 0.10 percentage points (the 1 and 2 MHz ones by 0.01), so it
  was not taken.

The chop, window and servo checks added with the chopped fine pass cost about
another two minutes, and the planted fault slow_direct, which reruns the chop
bench at every corner, made the faults' stage longer, so the chop bench holds
each state only as long as it needs (its figures moved by less than 0.0001).

Calibration stops in the mismatch run
-------------------------------------

With every mismatch calibration at reltol 1e-4, the clean-clone CI run lost two
of the ten seeds: seed 2 stopped with a time step too small 66 us into its
calibration and seed 5 at 2.19 ms, and the rows error_mismatch, mismatch_20n,
mismatch_50n and mismatch_limit had no value and failed. At reltol 1e-3 both
run through, while seed 6 stops there (at a CHOP edge 1.73 ms in) and runs
through at 1e-4. Every stop falls while the ICAL servo's tail is off in the
direct phase or at a CHOP edge, where its nodes TS and DL move on leakage and
on the edge's charge alone, so which tolerance stops depends on the draw and
not on the decisions taken.

A calibration only has to reach the decisions that a tighter one reaches.
Where both tolerances ran through (seeds 1, 2, 5 and 9 before the chopped fine
pass, seed 1 after it) they loaded the same code and offset, and at reltol
1e-3 a calibration takes about two thirds of the time (327 against 496 s for
seed 1 at typ, the machine loaded with seven runs). So a calibration that
stops with a time step too small is now run once more at the other tolerance,
and the bench prints that it was. The mismatch run calibrates at 1e-3 first
and reruns at 1e-4; the accuracy run keeps 1e-4 first, because its slow_cold
calibration with the sine on the electrode stopped at 1e-3. The held sines
stay at 1e-4 in both. Any other failure of a calibration still fails the
bench, and so does a rerun that stops again.

With every seed calibrated, the clean-clone CI run gave error_mismatch 2.93
percent, and four seeds raise LIMIT. Seeds 2 and 9 load the offset trim at
-15 and seed 5 at +15, the ends of its range (the raw input offset of T5).
Seed 6 reads 15.6 percent low before trim, beyond the 15 percent that code 31
adds, loads code 31 and reads 10.7 and 6.32 percent low at 20 and 50 nA peak,
so mismatch_50n now misses as well as mismatch_20n; of the six seeds without
LIMIT the worst reads 6.50 percent low at 20 nA (seed 1). The three rows are
listed. Seed 6 calibrated at 1e-3 stopped 1.73 ms in and was rerun at 1e-4;
seeds 2 and 5 ran through at 1e-3.
