"""model: block runs at this corner, the real-number model's calibration and sines, and the
transistors at the code that the model found."""
import math
import re
import subprocess
import sys
from pathlib import Path


from converter import ROOT, SimulationError, case_plan, environment, held_run, printed, run
from measure import waves

AMPLITUDES = [20e-9, 50e-9, 100e-9, 200e-9]
FREQUENCY = 100e3

# rectifier and squarer tables, against |x| and against Iout
LEVELS = [10e-9, 20e-9, 50e-9, 100e-9, 150e-9, 200e-9]
REFERENCE = 100e-9

# kosa_core at top level, with ammeters on r (into GN) and on Isq (out of VCP)
PROBES = {
    "Xrect": ("X GN ", "X GNR ", "Vprobe_r GNR GN 0"),
    "Xsqdiv": ("GN VCP ", "GN VCPS ", "Vprobe_sq VCP VCPS 0"),
}


def probed_core():
    text = (ROOT / "cells/kosa_core.spice").read_text()
    body = re.search(r"^\.subckt kosa_core .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise SimulationError("kosa_core was not found")
    lines = []
    probes = dict(PROBES)
    for line in body.group(1).splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in probes:
            old, new, probe = probes.pop(name)
            if old not in line:
                raise SimulationError(f"{name}: '{old.strip()}' was not found")
            lines += [line.replace(old, new, 1), probe]
        else:
            lines.append(line)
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
.ic v(VCP)={vdd}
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


def levels(supply="VDD", equaliser="0"):
    lines = []
    for pin in LOGIC:
        lines.append(f"V{pin.lower()} {pin}_in 0 {equaliser if pin == 'EQ' else 0}")
        lines.append(f"Xbuf_{pin.lower()} {pin} {pin}_in {supply} 0 sg13g2_buf_1")
    return "\n".join(lines)


def set_levels(vdd, trim=16, offset=16, cal=0, chop=0):
    """The logic levels as sources' DC values; EQ keeps its own source."""
    bits = {f"T{k}": (trim >> k) & 1 for k in range(5)}
    bits.update({f"O{k}": (offset >> k) & 1 for k in range(5)})
    bits.update(CAL=cal, CHOP=chop)
    return "\n".join(f"alter v{pin.lower()} dc = {vdd * bits[pin]:g}" for pin in LOGIC if pin != "EQ")


def staircase():
    """Electrode levels for each sign, each held until the loop has settled to eight of its time
    constants xi UT C / (2 Iout).

    Each sign starts at 100 nA, as the start-up bench does, and climbs before it falls. The tables
    stop at 200 nA, because with 300 nA DC on the electrode the positive half collapsed at typ."""
    order = [100e-9, 150e-9, 200e-9, 50e-9, 20e-9, 10e-9]
    if sorted(order) != sorted(LEVELS):
        raise SimulationError("the staircase does not cover the levels of the tables")
    steps, t = [], 0.0
    for sign in (1, -1):
        for level in order:
            hold = max(8 * 1.3 * 0.02585 * 104e-12 / (2 * level), 50e-6)
            if not steps:
                hold += 400e-6
            steps.append((sign * level, t, t + hold))
            t += hold
    return steps


def static_control(vdd):
    """The electrode's staircase in place, from a zero filter state, read at the end of each step."""
    steps = ["save i(vprobe_r) i(vprobe_sq) i(vload) v(vcp)", set_levels(vdd),
             f"tran 1u {staircase()[-1][2]:.6g}"]
    for current, start, end in staircase():
        label = f"{'pos' if current > 0 else 'neg'}{abs(current) * 1e9:.0f}"
        for name, vector in (("r", "abs(i(vprobe_r))"), ("isq", "i(vprobe_sq)"), ("out", "i(vload)"),
                             ("vcp", "v(vcp)")):
            steps += [f"let probe = {vector}",
                      f"meas tran {label}_{name} avg probe from={end - 5e-6:.6g} to={end:.6g}"]
    return "\n".join(steps)


def electrode_wave():
    """PWL of the staircase, 1 us edges."""
    points, previous = [], None
    for current, start, end in staircase():
        if previous is not None:
            points.append(f"{start:.6g} {previous:g}")
        points.append(f"{start + 1e-6 if previous is not None else 0:.6g} {current:g}")
        previous = current
    points.append(f"{staircase()[-1][2]:.6g} {previous:g}")
    return "PWL(" + " ".join(points) + ")"


BLOCKS = """
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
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

* input offset trim into X held at its level
Xztrim VDD 0 XZ VBN IREF O0 O1 O2 O3 O4 kosa_ztrim
Vxz XZ 0 0.35

* filter capacitor
Xcap VCAP 0 kosa_lpf_cap
Vcap VCAP 0 dc 0 ac 1

* logic levels through kit buffers
{levels}
"""


def blocks_control(vdd):
    """Squarer exponent, trim table, offset step, calibration current, comparator trip, capacitor."""
    steps = ["save i(vsq) i(vout) i(vx) i(vxz) i(vcap) v(comp)", set_levels(vdd)]

    for level in ("50n", "200n"):
        steps += [f"alter ir dc = {level}", "op", "let isq = i(vsq)", f'echo "isq_{level} = $&isq"', "destroy all"]
    steps.append("alter ir dc = 100n")

    for code in range(32):
        steps += [set_levels(vdd, trim=code), "op", "let out = i(vout)", f'echo "trim{code}_out = $&out"',
                  "destroy all"]

    for code in (15, 17):
        steps += [set_levels(vdd, offset=code), "op", "let x = i(vxz)", f'echo "offset{code}_x = $&x"',
                  "destroy all"]

    # The comparator decides at the reference in calibration mode, so the output is held low there.
    steps.append("alter iload dc = 90n")
    for chop in (0, 1):
        steps += [set_levels(vdd, cal=1, chop=chop), "op", "let x = i(vx)", f'echo "cal{chop}_x = $&x"',
                  "destroy all"]

    # trip on a slow ramp, 0.23 nA a period, with the equaliser pulsed as in calibration, then the
    # output that the same current delivers into OUT
    steps += [set_levels(vdd, cal=1), "alter iload dc = 98.5n", "tran 50n 400u 0 200n",
              f"meas tran tcross when v(comp)={vdd / 2:g} rise=1 from=60u",
              "let trip = 98.5n + 3n*tcross/400u", 'echo "iload_trip = $&trip"', 'set trip = "$&trip"',
              "destroy all", set_levels(vdd), "alter iload dc = $trip", "op",
              "let out = i(vout)", 'echo "trip_out = $&out"', "destroy all", "alter iload dc = 100n"]

    steps += ["ac lin 1 10k 10k", "let c = abs(imag(i(vcap)))/(2*pi*10k)", 'echo "capacitance = $&c"']
    return "\n".join(steps)


SQUARER = """
Vdd VDD 0 {vdd}
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
Xbias VDD 0 IREF VBN VBP kosa_bias

* a rectified 20 nA peak, 100 kHz sine into GN, from its RMS value at time zero
* VCP stays where the operating point put it, as the filter capacitor holds it.
Xsquarer VDD 0 GN VCPQ IFBQ NFBQ NFBQ VBN VBP kosa_sqdiv
Bir 0 GN I = time < 1n ? {rms} : {peak}*abs(sin(2*pi*100k*time))
Iout 0 IFBQ dc {rms}
XMlogq VREFQ VREFQ VDD VDD sg13_lv_pmos w=50u l=12u ng=100
Fref VREFQ 0 Vsq 1
Rhold VREFQ VHOLD 1G
Chold VHOLD 0 10n
Bvcp VFQ 0 V = v(VHOLD)
Vsq VFQ VCPQ 0
"""

SQUARER_CONTROL = """save i(vsq)
tran 10n 100u
meas tran isq_dc find i(vsq) at=0.5n
meas tran isq_sine avg i(vsq) from=50u to=100u
let ratio = isq_sine/isq_dc
echo "squarer_ratio = $&ratio"
"""

SQUARER_PEAK = 20e-9


def squarer_charge(ratio, exponent):
    """Charge C n UT of the squarer's input node that gives its measured mean Isq on the
    rectified sine, against its value at the sine's RMS, with the model's node equation."""
    steps = 400
    dt = 1e-5 / steps
    rms = SQUARER_PEAK / math.sqrt(2)
    wave = [SQUARER_PEAK * abs(math.sin(2 * math.pi * k / steps)) for k in range(steps)]

    def model_ratio(charge):
        node, total = rms, 0.0
        for period in range(12):
            for r in wave:
                node += (r - node) * (1 - math.exp(-dt * node / charge)) if charge > 0 else r - node
                if period >= 6:
                    total += node ** exponent
        return total / (6 * steps) / rms ** exponent

    if ratio >= model_ratio(0.0):
        return 0.0
    low, high = 1e-18, 1e-12
    if model_ratio(high) > ratio:
        raise SimulationError(f"the squarer's ratio {ratio:.4f} lies beyond the node model")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if model_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


RECTIFIER = """
Vdd VDD 0 {vdd}
Iref 0 IREF dc 100n
Rref IREF 0 10G
Cref IREF 0 0.5p
Xbias VDD 0 IREF VBN VBP kosa_bias

* electrode and input switch
Isig 0 SIG SIN(0 50n 10k)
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
* floor at zero input
op
let floor = abs(i(vr))
echo "r_floor = $&floor"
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


def block_deck(title, body, control):
    env = environment()
    parts = [f"* {title}", Path(env["SIGNOFF_HEADER"]).read_text(), Path(env["SIGNOFF_NETLIST"]).read_text(),
             body.replace("{vdd}", env["SIGNOFF_VDD"]), ".option method=gear reltol=1e-4",
             ".control", control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def parameters():
    """The model's parameters from this corner's block runs."""
    vdd = float(environment()["SIGNOFF_VDD"])

    static = run("model_static", block_deck("model: kosa_core in place, electrode staircase", STATIC.format(
        vdd=vdd, electrode=electrode_wave(), levels=levels(), core=probed_core()), static_control(vdd)))

    def point(sign, level, name):
        return printed(static, f"{'pos' if sign > 0 else 'neg'}{level * 1e9:.0f}_{name}")

    for sign in (1, -1):
        for level in LEVELS:
            r, isq = point(sign, level, "r"), point(sign, level, "isq")
            if not 0.8 < r / level < 1.25 or not 0.8 < isq / r < 1.25:
                raise SimulationError(f"the loop is off its normal state at {sign * level * 1e9:.0f} nA "
                                      f"(r {r * 1e9:.3g} nA, Isq {isq * 1e9:.3g} nA)")

    pulse = f"PULSE(0 {vdd:g} 0 5n 5n 15.62u 31.25u)"
    blocks = run("model_blocks", block_deck("model: blocks alone", BLOCKS.format(vdd=vdd, levels=levels("VDDL", pulse)),
                                            blocks_control(vdd)))
    rectifier = run("model_rectifier", block_deck("model: kosa_rect alone", RECTIFIER, RECTIFIER_CONTROL))
    squarer = run("model_squarer", block_deck("model: kosa_sqdiv alone, rectified sine", SQUARER.format(
        vdd=vdd, rms=f"{SQUARER_PEAK / math.sqrt(2):.6g}", peak=f"{SQUARER_PEAK:.6g}"), SQUARER_CONTROL))

    # floor and half gains
    r_floor = printed(rectifier, "r_floor")
    gains = {}
    for name, sign in (("gain_pos", 1), ("gain_neg", -1)):
        gains[name] = [math.sqrt(max(point(sign, level, "r") ** 2 - r_floor ** 2, 0.0)) / level
                       for level in LEVELS]

    # squarer exponent from the block alone at Iout = 100 nA, K in place, where the log device
    # carries Isq at equilibrium
    exponent = math.log(printed(blocks, "isq_200n") / printed(blocks, "isq_50n")) / math.log(4.0)
    iout = [point(1, level, "isq") for level in LEVELS]
    k_square = [(i / point(1, level, "r")) ** exponent for level, i in zip(LEVELS, iout)]
    copy_ratio = [point(1, level, "out") / i for level, i in zip(LEVELS, iout)]

    # log-domain filter: xi UT from VCP against ln Iout between 50 and 200 nA
    xi_ut = (point(1, 50e-9, "vcp") - point(1, 200e-9, "vcp")) / math.log(point(1, 200e-9, "isq")
                                                                      / point(1, 50e-9, "isq"))

    # trim table relative to code 16, offset step, calibration current
    outs = [printed(blocks, f"trim{code}_out") for code in range(32)]
    trim_gain = [o / outs[16] for o in outs]
    offset_step = (printed(blocks, "offset17_x") - printed(blocks, "offset15_x")) / 2
    cal_pos, cal_neg = printed(blocks, "cal0_x"), -printed(blocks, "cal1_x")

    # comparator: output delivered into OUT at the trip, over the reference, less one
    comp_offset = printed(blocks, "trip_out") / REFERENCE - 1

    # input-node loss, first order, from the rectifier alone at 50 nA peak
    loss = printed(rectifier, "ms_1m") / printed(rectifier, "ms_10k")
    input_pole_hz = 1e6 / math.sqrt(1 / loss - 1) if loss < 1 else 0.0

    charge = squarer_charge(printed(squarer, "squarer_ratio"), exponent)

    scalars = {"r_floor": r_floor, "exponent": exponent, "squarer_charge": charge, "xi_ut": xi_ut,
               "capacitance": printed(blocks, "capacitance"), "offset_step": offset_step, "cal_pos": cal_pos,
               "cal_neg": cal_neg, "reference": REFERENCE, "comp_offset": comp_offset,
               "input_pole_hz": input_pole_hz, "input_offset": 0.0}
    tables = {"level": LEVELS, "iout_level": iout, "k_square": k_square, "copy_ratio": copy_ratio,
              "trim_gain": trim_gain, **gains}
    return scalars, tables


def write_parameters(path, scalars, tables):
    lines = [f"{name} 0 {value:.9e}" for name, value in scalars.items()]
    for name, values in tables.items():
        lines += [f"{name} {k} {value:.9e}" for k, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def case_windows(amplitude, frequency):
    """The transistor bench's windows, so that both settle and average alike."""
    plan = case_plan(amplitude, frequency)
    return plan["window"], int(round(plan["stop"] / plan["window"]))


def model_run(folder, parameter_file, cases):
    """The model's calibration by kosa_cal, then each case at the code found."""
    folder = Path(folder)
    binary = folder / "kosa_rms_run.vvp"
    sources = [ROOT / "rtl/kosa_cal.sv", ROOT / "model/kosa_rms_model.sv", ROOT / "model/kosa_rms_run.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "kosa_rms_run", "-o", str(binary)]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog: {compiled.stderr.strip()}")
    lines = []
    for amplitude, frequency in cases:
        window, count = case_windows(amplitude, frequency)
        lines.append(f"{amplitude:.6e} {frequency:.6e} {window * 1e9:.6f} {count}")
    (folder / "model_cases.txt").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", "+cases=model_cases.txt",
                             "+results=model_results.txt"], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimulationError(f"vvp exit {result.returncode}: {result.stderr.strip()[-300:]}")
    output = result.stdout
    errors = []
    for line in (folder / "model_results.txt").read_text().splitlines():
        values = [float(value) for value in line.split()]
        amplitude, frequency, means, true = values[0], values[1], values[2:-1], values[-1]
        measured = waves.settled(means[-3:])
        errors.append(100.0 * (measured - true) / true)
    if len(errors) != len(cases):
        raise SimulationError(f"the model ran {len(errors)} of {len(cases)} cases")
    return {"code": int(printed(output, "code")), "offset": int(printed(output, "offset")),
            "limit": int(printed(output, "limit")), "errors": errors}


def main():
    try:
        folder = Path(environment()["SIGNOFF_DIR"])
        scalars, tables = parameters()
        write_parameters(folder / "model_params.txt", scalars, tables)
        cases = [(amplitude, FREQUENCY) for amplitude in AMPLITUDES]
        model = model_run(folder, "model_params.txt", cases)
        transistors, _ = held_run("model_transistors", model["code"], model["offset"], cases)
    except (SimulationError, waves.MeasureError, ValueError, ZeroDivisionError) as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1

    for name in ("r_floor", "exponent", "squarer_charge", "xi_ut", "capacitance", "offset_step", "cal_pos", "cal_neg",
                 "comp_offset", "input_pole_hz"):
        print(f"# {name} {scalars[name]:.5g}")
    print(f"# gain_pos {' '.join(f'{g:.4f}' for g in tables['gain_pos'])}")
    print(f"# gain_neg {' '.join(f'{g:.4f}' for g in tables['gain_neg'])}")
    print(f"# k_square {' '.join(f'{k:.4f}' for k in tables['k_square'])}")
    print(f"# copy_ratio {' '.join(f'{c:.4f}' for c in tables['copy_ratio'])}")
    differences = []
    for amplitude, error, case in zip(AMPLITUDES, model["errors"], transistors["cases"]):
        differences.append(error - case["error"])
        print(f"# {amplitude * 1e9:.0f} nA peak, 100 kHz, code {model['code']}, offset {model['offset']:+d}: "
              f"model {error:+.2f} %, transistors {case['error']:+.2f} %, difference {error - case['error']:+.2f} pp")
    print(f"code = {model['code']}")
    print(f"offset = {model['offset']}")
    print(f"limit = {model['limit']}")
    print(f"agree_pp = {max(abs(d) for d in differences):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
