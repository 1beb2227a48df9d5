"""model: block runs at this corner, the real-number model's calibration and sines, and the
transistors at the code that the model found."""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from converter import (CASE, ROOT, SimulationError, case_reading, environment, held_deck, printed,
                       run as ngspice, settle_time)
from measure import waves

AMPLITUDES = [20e-9, 50e-9, 100e-9, 200e-9]
FREQUENCY = 100e3
FAST = (50e-9, 1e6)
REFERENCE = 100e-9

# Rectifier gains against |x|, one table level for each electrode level of either sign. The
# floor and the offset are read at zero input, and below 2 nA the floor dominates r, so the
# gains hold there.
LEVELS = [2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9]

# XMcg carries the 300 nA input sink less the electrode's current, so at +300 nA DC it is off,
# the input loop opens and X rises (0.70 V at typ, with G at 41 mV), and the mirror to Z carries
# nothing: r fell to 1.8 nA. The rectifier alone still regulated at 288 nA and collapsed at
# 294 nA at fast_hot, and in place at 290 nA. The positive half is read at 280 nA for its 300 nA
# level, and nothing above 280 nA is measured.
POSITIVE_TOP = 280e-9

# staircase in place: (electrode current, the loop's equilibrium is read there)
STAIRCASE = [(level, True) for level in (100e-9, 150e-9, 200e-9, 250e-9, POSITIVE_TOP, 50e-9, 20e-9, 10e-9, 7e-9)]
STAIRCASE += [(5e-9, False), (2e-9, False)]
STAIRCASE += [(-level, level == 300e-9) for level in (100e-9, 150e-9, 200e-9, 250e-9, 300e-9, 50e-9, 20e-9,
                                                      10e-9, 5e-9, 2e-9)]

# Squarer and copy tables against Iout, read where the loop is at equilibrium with the start-up
# injector idle. Below 7 nA they hold, because there the injector, which fires near 4 nA at typ,
# sets Iout.
IOUT_STEPS = [7e-9, 10e-9, 20e-9, 50e-9, 100e-9, 150e-9, 200e-9, 250e-9, POSITIVE_TOP, -300e-9]

# In the DC deck 10 pF stands in for the 104 pF capacitor, whose value does not move the
# equilibrium. With about 6 pF of gates on VCP the loop settles seven times faster. Where the loop
# is read, the readings agreed with 104 pF within 0.03 percent at typ.
STATIC_CAPACITOR = "10p"
STATIC_VCP_CAPACITANCE = 16e-12
HOLD = 30e-6
START = 100e-6
READ = 5e-6

# GN is read at the bias where the node's time constant matters
NODE_BIAS = 14e-9

# kosa_core at top level, with ammeters on r (into GN) and on Isq (out of VCP)
PROBES = {
    "Xrect": ("X GN ", "X GNR ", "Vprobe_r GNR GN 0"),
    "Xsqdiv": ("GN VCP ", "GN VCPS ", "Vprobe_sq VCP VCPS 0"),
}


def run(name, text):
    """One deck; the operating point must not come from ngspice's transient fallback."""
    start = time.monotonic()
    output = ngspice(name, text)
    if re.search(r"transient op", output, re.IGNORECASE):
        raise SimulationError(f"{name}: an operating point came from ngspice's transient fallback")
    return output, time.monotonic() - start


def probed_core(capacitor=None):
    text = (ROOT / "cells/kosa_core.spice").read_text()
    body = re.search(r"^\.subckt kosa_core .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise SimulationError("kosa_core was not found")
    lines = []
    probes = dict(PROBES)
    replaced = False
    for line in body.group(1).splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in probes:
            old, new, probe = probes.pop(name)
            if old not in line:
                raise SimulationError(f"{name}: '{old.strip()}' was not found")
            lines += [line.replace(old, new, 1), probe]
        elif capacitor and name == "Xcap":
            if line.split()[1:] != ["VCP", "VDD", "kosa_lpf_cap"]:
                raise SimulationError(f"Xcap is not the filter capacitor from VCP to VDD: '{line}'")
            lines.append(f"Ccap VCP VDD {capacitor}")
            replaced = True
        else:
            lines.append(line)
    if capacitor and not replaced:
        raise SimulationError("the filter capacitor Xcap was not found in kosa_core")
    if probes:
        raise SimulationError(f"instances not found in kosa_core: {', '.join(probes)}")
    return "\n".join(lines)


STATIC = """
Vss VSS 0 0
Vdd VDD 0 {vdd}

* electrode, calibration current and reference through their source impedances
Iel 0 IIN {electrode}
Rel IIN 0 1G
Cel IIN 0 1p
Ical 0 ICAL dc 100n
Rical ICAL 0 10G
Cical ICAL 0 0.5p
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
{start}
.option gmin=1e-13

* next stage, 0.6 V through 100 kohm
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

* logic levels through kit buffers
{levels}
{core}
"""

LOGIC = ["T0", "T1", "T2", "T3", "T4", "O0", "O1", "O2", "O3", "O4", "CAL", "CHOP", "EQ"]


def levels(supply="VDD", equaliser="0", sources=None):
    """Logic levels through kit buffers, each pin's source at 0 V unless sources gives its wave."""
    sources = sources or {}
    lines = []
    for pin in LOGIC:
        level = sources.get(pin, equaliser if pin == "EQ" else "0")
        lines.append(f"V{pin.lower()} {pin}_in 0 {level}")
        lines.append(f"Xbuf_{pin.lower()} {pin} {pin}_in {supply} 0 sg13g2_buf_1")
    return "\n".join(lines)


def set_levels(vdd, trim=16, offset=16, cal=0, chop=0):
    """The logic levels as sources' DC values; EQ keeps its own source."""
    bits = {f"T{k}": (trim >> k) & 1 for k in range(5)}
    bits.update({f"O{k}": (offset >> k) & 1 for k in range(5)})
    bits.update(CAL=cal, CHOP=chop)
    return "\n".join(f"alter v{pin.lower()} dc = {vdd * bits[pin]:g}" for pin in LOGIC if pin != "EQ")


def staircase(vcp_capacitance=STATIC_VCP_CAPACITANCE):
    """Electrode levels with their start and end. Where the loop is read, a level is held for ten
    of the loop's time constants xi UT C / (2 Iout); where only r is read, for HOLD. The first
    level starts from a zero filter state."""
    steps, t = [], 0.0
    for current, loop in STAIRCASE:
        hold = max(10 * 1.3 * 0.02585 * vcp_capacitance / (2 * abs(current)), HOLD) if loop else HOLD
        if not steps:
            hold += START * vcp_capacitance / STATIC_VCP_CAPACITANCE
        hold = math.ceil(hold * 1e6) * 1e-6
        steps.append((current, t, t + hold))
        t += hold
    return steps


def electrode_wave(steps):
    """PWL of the staircase, 1 us edges."""
    points, previous = [], None
    for current, start, end in steps:
        if previous is not None:
            points.append(f"{start:.6g} {previous:g}")
        points.append(f"{start + 1e-6 if previous is not None else 0:.6g} {current:g}")
        previous = current
    points.append(f"{steps[-1][2]:.6g} {previous:g}")
    return "PWL(" + " ".join(points) + ")"


STATIC_VECTORS = [("r", "abs(i(vprobe_r))"), ("isq", "i(vprobe_sq)"), ("out", "i(vload)"), ("vcp", "v(vcp)"),
                  ("gn", "v(gn)")]


def block_deck(title, body, control):
    env = environment()
    parts = [f"* {title}", Path(env["SIGNOFF_HEADER"]).read_text(), Path(env["SIGNOFF_NETLIST"]).read_text(),
             body.replace("{vdd}", env["SIGNOFF_VDD"]), ".option method=gear reltol=1e-4",
             ".control", control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def static_run(name="model_static", capacitor=STATIC_CAPACITOR, vcp_capacitance=STATIC_VCP_CAPACITANCE):
    """The electrode's staircase in place from a zero filter state. Each quantity is the mean over
    the level's last READ, and the READ before it must agree, so a level that has not settled
    fails the run."""
    vdd = float(environment()["SIGNOFF_VDD"])
    steps = staircase(vcp_capacitance)
    vectors = " ".join(vector for _, vector in STATIC_VECTORS)
    control = ["save i(vprobe_r) i(vprobe_sq) i(vload) v(vcp) v(gn)", set_levels(vdd),
               f"tran 1u {steps[-1][2] * 1e6:.0f}u", f"wrdata {name}.txt {vectors}"]
    body = STATIC.format(vdd=vdd, electrode=electrode_wave(steps), start=f".ic v(VCP)={vdd}", levels=levels(),
                         core=probed_core(capacitor))
    _, wall = run(name, block_deck("model: kosa_core in place, electrode staircase", body, "\n".join(control)))

    table = waves.read_table(Path(environment()["SIGNOFF_DIR"]) / f"{name}.txt", [n for n, _ in STATIC_VECTORS])
    t = table["x"]
    points = {}
    for (current, loop), (_, start, end) in zip(STAIRCASE, steps):
        point = {}
        for quantity, _ in STATIC_VECTORS:
            late = waves.mean(t, table[quantity], end - READ, end)
            early = waves.mean(t, table[quantity], end - 2 * READ, end - READ)
            point[quantity] = late
            if quantity in ("r", "isq", "out") and (loop or quantity == "r") \
                    and abs(late - early) > 2e-4 * abs(late) + 2e-12:
                raise SimulationError(f"{name}: {quantity} at {current * 1e9:+.0f} nA has not settled "
                                      f"({early:.6g} then {late:.6g})")
        if abs(current) >= 10e-9 and not 0.8 < point["r"] / abs(current) < 1.25:
            raise SimulationError(f"{name}: the rectifier is off its normal state at {current * 1e9:+.0f} nA "
                                  f"(r {point['r'] * 1e9:.3g} nA)")
        if loop and not 0.9 < point["isq"] / point["r"] < 1.1:
            raise SimulationError(f"{name}: the loop is off its equilibrium at {current * 1e9:+.0f} nA "
                                  f"(r {point['r'] * 1e9:.3g} nA, Isq {point['isq'] * 1e9:.3g} nA)")
        points[current] = point
    return points, {"wall": wall, "simulated": steps[-1][2], "points": len(t)}


NODE = """
Iacg 0 GN dc 0 ac 0
Iacv 0 VCP dc 0 ac 0
"""

NODE_CONTROL = """save i(vprobe_r) i(vprobe_sq) v(gn) v(vcp)
op
let r = abs(i(vprobe_r))
let isq = i(vprobe_sq)
echo "node_r = $&r"
echo "node_isq = $&isq"
alter iacg ac = 1
ac lin 1 100k 100k
let c = imag(1/v(gn))/(2*pi*100k)
echo "gn_capacitance = $&c"
destroy all
alter iacg ac = 0
alter iacv ac = 1
ac lin 1 1meg 1meg
let c = imag(1/v(vcp))/(2*pi*1meg)
echo "vcp_capacitance = $&c"
"""


def node_run(points):
    """Capacitance on GN and on VCP as Im(Y)/omega, in place at a DC electrode of NODE_BIAS. GN is
    read at 100 kHz, in the band of the node's own time constant there, and VCP at 1 MHz, where the
    loop's own terms have gone. The operating point starts from VCP as the staircase found it."""
    vdd = float(environment()["SIGNOFF_VDD"])
    below, above = points[10e-9], points[20e-9]
    fraction = math.log(NODE_BIAS / below["r"]) / math.log(above["r"] / below["r"])
    vcp = below["vcp"] + fraction * (above["vcp"] - below["vcp"])
    body = STATIC.format(vdd=vdd, electrode=f"dc {NODE_BIAS:g}", start=f".nodeset v(VCP)={vcp:.6f}",
                         levels=levels(), core=probed_core()) + NODE
    output, wall = run("model_node", block_deck("model: kosa_core in place, GN and VCP admittance", body,
                                                set_levels(vdd) + "\n" + NODE_CONTROL))
    r, isq = printed(output, "node_r"), printed(output, "node_isq")
    if not 0.8 < r / NODE_BIAS < 1.25 or not 0.9 < isq / r < 1.1:
        raise SimulationError(f"model_node: the operating point is off the loop's equilibrium "
                              f"(r {r * 1e9:.3g} nA, Isq {isq * 1e9:.3g} nA)")
    return printed(output, "gn_capacitance"), printed(output, "vcp_capacitance"), wall


TRIM = """
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
Xbias VDD 0 IREF VBN VBP kosa_bias

* output trim on a replica of the log device, routed to the comparator or to OUT
XMlog VCP VCP VDD VDD sg13_lv_pmos w=50u l=12u ng=100
Iload VCP 0 dc 100n
Iramp VCP 0 PWL(0 0 400u 3n)
Xtrim VDD 0 VCP TO T0 T1 T2 T3 T4 kosa_trim
Xswitch VDD 0 IIN ICAL X TO OUT CN CAL CHOP GB VBN IREF kosa_cal_switch
Xcomp VDD 0 CN COMP CAL EQ VBN IREF VBP kosa_comp
Vx X 0 0.35
Iel 0 IIN dc 0
Rel IIN 0 1G
Cel IIN 0 1p
Ical 0 ICAL dc 100n
Rical ICAL 0 10G
Cical ICAL 0 0.5p
Igate VDD GB 300n
XMgate GB GB XR 0 sg13_lv_nmos w=2u l=0.5u
Vxr XR 0 0.35
Vout OUT OUTL 0
Rout OUTL NX 100k
Vnx NX 0 0.6
Cout OUT 0 1p

* logic levels through kit buffers
{levels}
"""


# Trim table and calibration current as one transient, each code and mode held and read at its
# end, because at slow_cold the operating points at code 31 and in the mirror path of the
# calibration current came only from ngspice's transient fallback.
CODE_HOLD = 10e-6
# The first mirror phase after a long direct one rings for about 20 us and is within 0.01
# percent only after about 50 us, while the switch's pin servo settles.
MODE_HOLD = 80e-6
TRIM_START = 30e-6
TRIM_READ = 2e-6


def trim_schedule():
    """(code, cal, chop, start, end) of each held state, codes 0 to 31 and then both chop states."""
    states, t = [], 0.0
    for code in range(32):
        hold = CODE_HOLD + (TRIM_START if code == 0 else 0.0)
        states.append((code, 0, 0, t, t + hold))
        t += hold
    for chop in (0, 1):
        states.append((16, 1, chop, t, t + MODE_HOLD))
        t += MODE_HOLD
    return states


def trim_waves(vdd):
    """PWL sources for the trim bits, CAL and CHOP, 5 ns edges, and the load's current, which drops
    to 90 nA in calibration so that the comparator holds the output low."""
    states = trim_schedule()
    pins = {f"T{k}": (lambda state, k=k: (state[0] >> k) & 1) for k in range(5)}
    pins.update(CAL=lambda state: state[1], CHOP=lambda state: state[2])
    waves = {}
    for pin, bit in pins.items():
        points = [f"0 {vdd * bit(states[0]):g}"]
        for previous, state in zip(states, states[1:]):
            if bit(state) != bit(previous):
                points += [f"{state[3]:.6g} {vdd * bit(previous):g}", f"{state[3] + 5e-9:.9g} {vdd * bit(state):g}"]
        waves[pin] = "PWL(" + " ".join(points) + ")"
    first_cal = next(state[3] for state in states if state[1])
    load = f"PWL(0 100n {first_cal:.6g} 100n {first_cal + 1e-6:.6g} 90n)"
    return waves, load, states[-1][4]


def trim_read(path):
    """Output at each code and the current into X in both chop states, each the mean over the
    state's last TRIM_READ, which must agree with the TRIM_READ before it."""
    table = waves.read_table(path, ["out", "into_x"])
    t = table["x"]
    outs, cal = [], []
    for code, mode, chop, start, end in trim_schedule():
        quantity = table["into_x"] if mode else table["out"]
        late = waves.mean(t, quantity, end - TRIM_READ, end)
        early = waves.mean(t, quantity, end - 2 * TRIM_READ, end - TRIM_READ)
        if abs(late - early) > 1e-4 * abs(late):
            raise SimulationError(f"model_trim: code {code}, CAL {mode}, CHOP {chop} has not settled "
                                  f"({early:.6g} then {late:.6g})")
        (cal if mode else outs).append(late)
    return outs, cal


def trip_control(vdd):
    """Comparator trip on a slow ramp, 0.23 nA a period, with the equaliser pulsed as in
    calibration, then the output that the same current delivers into OUT. CAL rises 5 us into the
    ramp, because at slow_cold the operating point in calibration mode came from ngspice's
    transient fallback."""
    return "\n".join([
        "save v(comp)", set_levels(vdd), "alter iload dc = 98.5n", "tran 50n 400u 0 200n",
        f"meas tran tcross when v(comp)={vdd / 2:g} rise=1 from=60u",
        "let trip = 98.5n + 3n*tcross/400u", 'echo "iload_trip = $&trip"', 'set trip = "$&trip"',
        "destroy all", "save i(vout)", set_levels(vdd), "alter iload dc = $trip", "op",
        "let out = i(vout)", 'echo "trip_out = $&out"'])


BLOCKS = """
Vdd VDD 0 {vdd}
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
Xbias VDD 0 IREF VBN VBP kosa_bias

* squarer, r into GN and Iout into IFB, VCP held at the level of a 100-finger PMOS diode carrying Isq
Xsquarer VDD 0 GN VCPQ IFBQ NFBQ NFBQ VBN VBP kosa_sqdiv
Ir 0 GN dc 100n
Iout 0 IFBQ dc 100n
XMlogq VREFQ VREFQ VDD VDD sg13_lv_pmos w=50u l=12u ng=100
Fref VREFQ 0 Vsq 1
Bvcp VFQ 0 V = v(VREFQ)
Vsq VFQ VCPQ 0

* input offset trim into X held at its level
Xztrim VDD 0 XZ VBN IREF O0 O1 O2 O3 O4 kosa_ztrim
Vxz XZ 0 0.35

* filter device with VCP held, its copy into a return diode as in kosa_sqdiv
Xlpf VDD 0 VCPL IFBL VBN kosa_lpf
Vvcpl VCPLS 0 dc {vdd_lpf}
Vinj VCPLS VCPL 0
Vifbl IFBL IFBD 0
XMnd IFBD IFBD 0 0 sg13_lv_nmos w=2u l=32u

* logic levels through kit buffers
{levels}
"""


def blocks_control(vdd):
    """Squarer exponent, offset step and start-up injector."""
    steps = ["save i(vsq) i(vxz) i(vinj) i(vifbl)", set_levels(vdd)]

    for level in ("50n", "200n"):
        steps += [f"alter ir dc = {level}", "op", "let isq = i(vsq)", f'echo "isq_{level} = $&isq"', "destroy all"]
    steps.append("alter ir dc = 100n")

    for code in (15, 17):
        steps += [set_levels(vdd, offset=code), "op", "let x = i(vxz)", f'echo "offset{code}_x = $&x"',
                  "destroy all"]

    # start-up injector against Iout, VCP swept from about 2 uA of Iout to 10 mV under VDD
    steps += [set_levels(vdd), f"dc vvcpl {vdd - 0.45:.4f} {vdd - 0.01:.4f} 0.5m",
              "wrdata model_injector.txt i(vinj) i(vifbl)"]
    return "\n".join(steps)


def injector(path):
    """Threshold and current of the start-up injector from the DC sweep of VCP.

    The log device's current is its copy's current on IFB times the ratio of the two at about
    50 nA, where the injector is idle, and the injector's current is what leaves VCP beyond it.
    The threshold is the Iout at which that current passes half its value at the lowest Iout, and
    the current is its mean from half the threshold to just under it."""
    table = waves.read_table(path, ["into_vcp", "copy"])
    copy, into_vcp = table["copy"], table["into_vcp"]
    idle = int(np.argmin(np.abs(copy - 50e-9)))
    ratio = -into_vcp[idle] / copy[idle]
    iout = ratio * copy
    current = into_vcp + iout
    order = np.argsort(iout)
    iout, current = iout[order], current[order]
    full = current[0]
    if not full > 10e-9:
        raise SimulationError(f"the injector sweep found no injector (at {iout[0] * 1e9:.3g} nA of Iout "
                              f"{full * 1e9:.3g} nA leave VCP)")
    above = current > full / 2
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise SimulationError(f"the injector's current crosses half its value {len(crossings)} times")
    k = crossings[0]
    threshold = iout[k] + (full / 2 - current[k]) * (iout[k + 1] - iout[k]) / (current[k + 1] - current[k])
    on = (iout > threshold / 2) & (iout < 0.95 * threshold)
    if np.count_nonzero(on) < 5:
        raise SimulationError("too few sweep points below the injector's threshold")
    return threshold, float(np.mean(current[on]))


RECTIFIER = """
Vdd VDD 0 {vdd}
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
Xbias VDD 0 IREF VBN VBP kosa_bias

* electrode and input switch
Isig 0 SIG SIN(0 50n 10k)
Izero 0 SIG dc 0
Vsig SIG SRC 0
Rsrc SRC 0 1G
Csrc SRC 0 1p
Rsw SRC X 10k
Csw X 0 5f
Xrect VDD 0 X ROUT VBN IREF VBP GA GA VGN VGN kosa_rect
Xzt VDD 0 X VBN IREF 0 0 0 0 VDD kosa_ztrim

* next stage, a diode on a 0.5 V node
Vr ROUT RL 0
XMload RL RL NS 0 sg13_lv_nmos w=4u l=1u
Vns NS 0 0.5
"""

RECTIFIER_CONTROL = """save i(vr) i(vsig)
* r near zero input, with the sine's source at zero
dc izero -5n 5n 0.05n
wrdata model_zero.txt abs(i(vr))
destroy all

* mean square of r over the ideal at 10 kHz (quasi-static) and 1 MHz, whole periods after settling
tran 50n 300u
let r2 = i(vr)*i(vr)
let s2 = i(vsig)*i(vsig)
meas tran r2_int integ r2 from=200u to=300u
meas tran s2_int integ s2 from=200u to=300u
let ms_10k = r2_int/s2_int
echo "ms_10k = $&ms_10k"
destroy all
alter @isig[sin] = [ 0 50n 1meg ]
tran 5n 7u
let r2 = i(vr)*i(vr)
let s2 = i(vsig)*i(vsig)
meas tran r2_int integ r2 from=3u to=7u
meas tran s2_int integ s2 from=3u to=7u
let ms_1m = r2_int/s2_int
echo "ms_1m = $&ms_1m"
"""


def floor_and_offset(path):
    """The rectifier's floor and input offset from r near zero input.

    Near its minimum r^2 = g^2 (x + offset)^2 + r0^2, so a parabola through r^2 within 1.5 nA of
    the smallest r gives the offset from its vertex and the floor from its value there."""
    table = waves.read_table(path, ["r"])
    x, r = table["x"], table["r"]
    low = x[int(np.argmin(r))]
    near = np.abs(x - low) <= 1.5e-9
    if np.count_nonzero(near) < 9 or abs(low) > 3.5e-9:
        raise SimulationError(f"the rectifier's smallest r lies at {low * 1e9:.3g} nA, too near the sweep's end")
    a, b, c = np.polyfit(x[near] * 1e9, (r[near] * 1e9) ** 2, 2)
    if not a > 0:
        raise SimulationError("r^2 near zero input does not open upwards")
    vertex = -b / (2 * a)
    return math.sqrt(c - b * b / (4 * a)) * 1e-9, -vertex * 1e-9


def parameters():
    """The model's parameters from this corner's block runs, and each run's cost."""
    vdd = float(environment()["SIGNOFF_VDD"])
    folder = Path(environment()["SIGNOFF_DIR"])
    costs = {}

    points, costs["model_static"] = static_run()
    gn_capacitance, vcp_capacitance, wall = node_run(points)
    costs["model_node"] = {"wall": wall}

    pulse = f"PULSE(0 {vdd:g} 0 5n 5n 15.62u 31.25u)"
    pins, load, stop = trim_waves(vdd)
    body = TRIM.format(vdd=vdd, levels=levels("VDDL", pulse, pins))
    for line, wave in (("Iload VCP 0 dc 100n", f"Iload VCP 0 {load}"), ("Iramp VCP 0 PWL(0 0 400u 3n)", "")):
        if line not in body:
            raise SimulationError(f"'{line}' was not found in the trim deck")
        body = body.replace(line, wave)
    control = f"save i(vout) i(vx)\ntran 0.2u {stop * 1e6:.0f}u\nwrdata model_trim.txt i(vout) i(vx)"
    _, wall = run("model_trim", block_deck("model: trim and calibration current", body, control))
    costs["model_trim"] = {"wall": wall}
    body = TRIM.format(vdd=vdd, levels=levels("VDDL", pulse, {"CAL": f"PWL(0 0 5u 0 5.005u {vdd:g})"}))
    trip, wall = run("model_trip", block_deck("model: comparator trip", body, trip_control(vdd)))
    costs["model_trip"] = {"wall": wall}
    body = BLOCKS.replace("{vdd_lpf}", f"{vdd - 0.3:.4f}").format(vdd=vdd, levels=levels())
    blocks, wall = run("model_blocks", block_deck("model: squarer, offset trim and filter device alone", body,
                                                  blocks_control(vdd)))
    costs["model_blocks"] = {"wall": wall}
    rectifier, wall = run("model_rectifier", block_deck("model: kosa_rect alone", RECTIFIER, RECTIFIER_CONTROL))
    costs["model_rectifier"] = {"wall": wall}

    # floor, offset and half gains, each gain at the input that the rectifier sees
    r_floor, input_offset = floor_and_offset(folder / "model_zero.txt")
    gains = {"gain_pos": [], "gain_neg": []}
    for level in LEVELS:
        for name, current in (("gain_pos", min(level, POSITIVE_TOP)), ("gain_neg", -level)):
            r = points[current]["r"]
            gains[name].append(math.sqrt(max(r * r - r_floor * r_floor, 0.0)) / abs(current + input_offset))

    # squarer exponent from the block alone at Iout = 100 nA, K in place, where the log device
    # carries Isq at equilibrium
    exponent = math.log(printed(blocks, "isq_200n") / printed(blocks, "isq_50n")) / math.log(4.0)
    iout = [points[current]["isq"] for current in IOUT_STEPS]
    k_square = [(points[current]["isq"] / points[current]["r"]) ** exponent for current in IOUT_STEPS]
    copy_ratio = [points[current]["out"] / points[current]["isq"] for current in IOUT_STEPS]

    # log-domain filter: xi UT from VCP against ln Iout between 50 and 200 nA
    xi_ut = (points[50e-9]["vcp"] - points[200e-9]["vcp"]) / math.log(points[200e-9]["isq"] / points[50e-9]["isq"])

    # squarer's input node: n UT from V(GN) against ln r between 10 and 20 nA, around NODE_BIAS
    node_slope = (points[20e-9]["gn"] - points[10e-9]["gn"]) / math.log(points[20e-9]["r"] / points[10e-9]["r"])

    # trim table relative to code 16, offset step, calibration current
    outs, (cal_pos, cal_neg) = trim_read(folder / "model_trim.txt")
    trim_gain = [o / outs[16] for o in outs]
    cal_neg = -cal_neg
    offset_step = (printed(blocks, "offset17_x") - printed(blocks, "offset15_x")) / 2

    # comparator: output delivered into OUT at the trip, over the reference, less one
    comp_offset = printed(trip, "trip_out") / REFERENCE - 1

    # input-node loss, first order, from the rectifier alone at 50 nA peak
    loss = printed(rectifier, "ms_1m") / printed(rectifier, "ms_10k")
    if not loss > 0.5:
        raise SimulationError(f"the rectifier's mean square at 1 MHz over 10 kHz is {loss:.4f}")
    input_pole_hz = 1e6 / math.sqrt(1 / loss - 1) if loss < 1 else 0.0

    start_threshold, start_current = injector(folder / "model_injector.txt")

    scalars = {"r_floor": r_floor, "input_offset": input_offset, "exponent": exponent,
               "squarer_charge": gn_capacitance * node_slope, "xi_ut": xi_ut, "capacitance": vcp_capacitance,
               "offset_step": offset_step, "cal_pos": cal_pos, "cal_neg": cal_neg, "reference": REFERENCE,
               "comp_offset": comp_offset, "input_pole_hz": input_pole_hz, "start_threshold": start_threshold,
               "start_current": start_current}
    tables = {"level": LEVELS, "iout_level": iout, "k_square": k_square, "copy_ratio": copy_ratio,
              "trim_gain": trim_gain, **gains}
    extra = {"gn_capacitance": gn_capacitance, "node_slope": node_slope, "loss": loss}
    return scalars, tables, extra, costs


def write_parameters(path, scalars, tables):
    lines = [f"{name} 0 {value:.9e}" for name, value in scalars.items()]
    for name, values in tables.items():
        lines += [f"{name} {k} {value:.9e}" for k, value in enumerate(values)]
    bad = [line for line in lines if not math.isfinite(float(line.split()[2]))]
    if bad:
        raise SimulationError(f"parameters that are not finite: {', '.join(line.split()[0] for line in bad)}")
    Path(path).write_text("\n".join(lines) + "\n")


def case_plan(amplitude, frequency, steps_per_period=200, longest_step=50e-9):
    """One time constant of settling from the sine's RMS operating point, then three windows of
    whole periods, each at least one time constant."""
    period = 1.0 / frequency
    periods = math.ceil(settle_time(amplitude) / period)
    window = max(2, periods) * period
    return {"settle": periods * period, "window": window, "stop": periods * period + 3 * window,
            "step": min(period / steps_per_period, longest_step)}


def model_run(folder, parameter_file, cases):
    """The model's calibration by kosa_cal, then each (amplitude, frequency, step) case at the code found."""
    folder = Path(folder).resolve()
    binary = folder / "kosa_rms_run.vvp"
    sources = [ROOT / "rtl/kosa_cal.sv", ROOT / "model/kosa_rms_model.sv", ROOT / "model/kosa_rms_run.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kosa_rms_run", "-o", str(binary)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog: {compiled.stderr.strip()}")
    lines = []
    for amplitude, frequency, step in cases:
        plan = case_plan(amplitude, frequency)
        lines.append(f"{amplitude:.6e} {frequency:.6e} {step * 1e9:.6f} {plan['settle'] * 1e9:.6f} "
                     f"{plan['window'] * 1e9:.6f} 3")
    (folder / "model_cases.txt").write_text("\n".join(lines) + "\n")
    start = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={Path(parameter_file).resolve()}",
                             "+cases=model_cases.txt", "+results=model_results.txt"],
                            cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - start
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        message = [line for line in (result.stdout + result.stderr).splitlines() if "FATAL" in line or "kosa" in line]
        raise SimulationError(f"vvp exit {result.returncode}: {'; '.join(message[-3:])}")
    output = result.stdout
    errors = []
    for line in (folder / "model_results.txt").read_text().splitlines():
        values = [float(value) for value in line.split()]
        if len(values) != 7 or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"the model's case '{line}' is not three finite window means")
        means, true = values[3:6], values[6]
        errors.append(100.0 * (waves.settled(means) - true) / true)
    if len(errors) != len(cases):
        raise SimulationError(f"the model ran {len(errors)} of {len(cases)} cases")
    return {"code": int(printed(output, "code")), "offset": int(printed(output, "offset")),
            "limit": int(printed(output, "limit")), "errors": errors, "wall": wall,
            "simulated": printed(output, "simulated_us") * 1e-6, "points": int(printed(output, "steps"))}


# At T/40 the filter's charge balance read 0.26 pp low at 100 nA, 100 kHz and 0.27 pp low at
# 50 nA, 1 MHz against T/100 (typ), and T/100 came within 0.02 pp of T/200 at 100 nA.
TRANSISTOR_STEPS = 100


def held_sines(name, code, offset, cases):
    """Each (amplitude, frequency) case on the transistors at a held code and offset trim, with the
    plan of the model's cases; returns each case's error."""
    control = [f"alterparam hold=1\nalterparam fixcode={code}\nalterparam fixoffset={offset}"]
    plans = []
    for amplitude, frequency in cases:
        plan = case_plan(amplitude, frequency, TRANSISTOR_STEPS, 1.0)
        plan.update(amplitude=amplitude, file=f"{name}_case{len(plans)}.txt")
        plans.append(plan)
        control.append(CASE.format(apk=amplitude, frq=frequency, step=f"{plan['step']:.6g}",
                                   stop=f"{plan['stop']:.9g}", file=plan["file"], probes="", fingerprint=""))
    _, wall = run(name, held_deck(name, control))

    errors, balances, points, simulated = [], [], 0, 0.0
    folder = Path(environment()["SIGNOFF_DIR"])
    for plan in plans:
        true, measured, count, balance = case_reading(folder, plan)
        errors.append(100.0 * (measured - true) / true)
        balances.append(balance)
        points += count
        simulated += plan["stop"]
    return errors, {"wall": wall, "simulated": simulated, "points": points, "balances": balances}


def main():
    began = time.monotonic()
    try:
        folder = Path(environment()["SIGNOFF_DIR"])
        scalars, tables, extra, costs = parameters()
        write_parameters(folder / "model_params.txt", scalars, tables)

        fast_step = case_plan(*FAST)["step"]
        cases = [(amplitude, FREQUENCY, case_plan(amplitude, FREQUENCY)["step"]) for amplitude in AMPLITUDES]
        cases += [(*FAST, fast_step), (*FAST, fast_step / 10)]
        model = model_run(folder, folder / "model_params.txt", cases)
        costs["model"] = model

        held = [(amplitude, FREQUENCY) for amplitude in AMPLITUDES] + [FAST]
        transistors, costs["model_transistors"] = held_sines("model_transistors", model["code"], model["offset"], held)
    except (SimulationError, waves.MeasureError, ValueError, ZeroDivisionError, OSError) as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1

    for name in ("r_floor", "input_offset", "exponent", "squarer_charge", "xi_ut", "capacitance", "offset_step",
                 "cal_pos", "cal_neg", "comp_offset", "input_pole_hz", "start_threshold", "start_current"):
        print(f"# {name} {scalars[name]:.5g}")
    print(f"# squarer_charge is {extra['gn_capacitance'] * 1e15:.2f} fF on GN times "
          f"{extra['node_slope'] * 1e3:.2f} mV of V(GN) per e-fold of r")
    print(f"# the rectifier alone delivers {extra['loss']:.4f} of its 10 kHz mean square at 1 MHz, 50 nA peak"
          + ("" if extra["loss"] < 1 else ", so the model has no input pole"))
    for name in ("level", "gain_pos", "gain_neg", "iout_level", "k_square", "copy_ratio"):
        scale = 1e9 if name in ("level", "iout_level") else 1.0
        print(f"# {name} {' '.join(f'{value * scale:.4f}' for value in tables[name])}")

    if not all(math.isfinite(value) for value in model["errors"] + transistors):
        print("model failed: an error figure is not finite", file=sys.stderr)
        return 1
    differences = []
    for amplitude, error, transistor in zip(AMPLITUDES, model["errors"], transistors):
        differences.append(error - transistor)
        print(f"# {amplitude * 1e9:.0f} nA peak, 100 kHz, code {model['code']}, offset {model['offset']:+d}: "
              f"model {error:+.2f} %, transistors {transistor:+.2f} %, difference {error - transistor:+.2f} pp")
    balances = costs["model_transistors"]["balances"]
    print(f"# transistors' charge balance, mean Iout over mean Isq: {' '.join(f'{b:.4f}' for b in balances)}")
    fast_model, fast_fine = model["errors"][len(AMPLITUDES)], model["errors"][len(AMPLITUDES) + 1]
    fast_transistors = transistors[len(AMPLITUDES)]
    print(f"# {FAST[0] * 1e9:.0f} nA peak, 1 MHz: model {fast_model:+.2f} % at a {fast_step * 1e9:.2f} ns step and "
          f"{fast_fine:+.2f} % at {fast_step * 1e8:.3f} ns, transistors {fast_transistors:+.2f} %, "
          f"difference {fast_model - fast_transistors:+.2f} pp")
    for name, cost in costs.items():
        line = f"# {name}: {cost['wall']:.0f} s"
        if "simulated" in cost:
            line += f", {cost['simulated'] * 1e3:.3f} ms simulated in {cost['points']} steps"
        print(line)
    print(f"# bench: {time.monotonic() - began:.0f} s")

    print(f"code = {model['code']}")
    print(f"offset = {model['offset']}")
    print(f"limit = {model['limit']}")
    print(f"agree_pp = {max(abs(d) for d in differences):.4g}")
    print(f"model_1m_pct = {fast_model:.4g}")
    print(f"transistors_1m_pct = {fast_transistors:.4g}")
    print(f"agree_1m_pp = {abs(fast_model - fast_transistors):.4g}")
    print(f"model_step_pp = {abs(fast_model - fast_fine):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
