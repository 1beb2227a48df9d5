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
