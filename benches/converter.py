"""Whole-converter runs for the command benches: calibration by kosa_cal, then sines at the code found."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waves  # noqa: E402

ROOT = Path.cwd()
CLOCK_PERIOD = 31.25e-6
RESET_RELEASE = 5e-6
CAL_END = 2.75e-3


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def link_logic(folder):
    """Link the compiled calibration logic into the run folder.

    ngspice lowercases the paths in d_cosim's sim_args, so the model names a
    short relative link instead of the project path.
    """
    design = ROOT / "build/rtl/kosa_cal.vvp"
    if not design.is_file():
        raise SimulationError(f"{design} is missing: run make rtl")
    link = Path(folder) / "cosim_kosa_cal.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(design)
    return "./" + link.name


def inline(path):
    """A project file as deck text, with the logic's path resolved and .include lines inlined."""
    text = Path(path).read_text()
    text = text.replace("$ROOT/build/rtl/kosa_cal.vvp", link_logic(environment()["SIGNOFF_DIR"]))
    if any("$ROOT" in line for line in text.splitlines() if not line.lstrip().startswith("*")):
        raise SimulationError(f"{path}: unresolved $ROOT")
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            lines.append(inline(ROOT / match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def spiceinit(folder):
    """ngspice start-up file with the kit's compiled device models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no OSDI models under {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# gmin below the default of 1e-12 because one mismatch seed stopped at the fall
# of CAL with a time step too small.
OPTIONS = "method=gear reltol=1e-4 gmin=1e-13"

# A calibration that stops with a time step too small is run once more at the other tolerance.
# The stops come at CHOP edges and in the direct phase, while the ICAL servo's tail is off and its
# nodes TS and DL drift on leakage alone, and which tolerance stops depends on the draw: of the ten
# mismatch seeds, 2 and 5 stop at reltol 1e-4 and 6 at 1e-3. Where both ran through they loaded the
# same code and offset (design note "Calibration stops in the mismatch run").
LOOSE_OPTIONS = "method=gear reltol=1e-3 gmin=1e-13"
# the accuracy and typical runs calibrate at 1e-4 first (the accuracy run's slow_cold calibration
# stopped at 1e-3), the mismatch run at 1e-3 first, which takes a third fewer steps
TIGHT_FIRST = (OPTIONS, LOOSE_OPTIONS)
LOOSE_FIRST = (LOOSE_OPTIONS, OPTIONS)


def probed_core():
    text = inline(ROOT / "cells/kosa_core.spice")
    for line, probed in PROBED_CORE:
        if text.count(line) != 1:
            raise SimulationError(f"kosa_core has no single '{line}' for the charge probes")
        text = text.replace(line, probed)
    return text


def deck(title, body, control, options=OPTIONS, logic=True, probes=False):
    env = environment()
    wrapper = inline(ROOT / "benches/include/kosa_cal_cosim.spice")
    if not logic:
        # Icarus can't restart within an ngspice session, and a dead d_cosim
        # instance can hang later runs, so the held-code session drops it.
        # Only XSPICE lines go, so the MOS devices and their mismatch draws stay.
        lines = wrapper.splitlines()
        kept = [line for line in lines if not line.lower().startswith("alogic ")]
        if len(kept) != len(lines) - 1:
            raise SimulationError("the d_cosim instance alogic was not found in the logic wrapper")
        wrapper = "\n".join(kept)
    parts = [
        f"* {title}",
        Path(env["SIGNOFF_HEADER"]).read_text(),
        Path(env["SIGNOFF_NETLIST"]).read_text(),
        probed_core() if probes else inline(ROOT / "cells/kosa_core.spice"),
        inline(ROOT / "benches/include/pins.spice"),
        wrapper,
        body,
        f".option {options}",
        ".control",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def run(name, text):
    """Run one deck in the signoff run folder; any ngspice error fails the bench."""
    folder = Path(environment()["SIGNOFF_DIR"])
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    output_text = log.read_text()
    bad = [line for line in output_text.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|no such", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: {'; '.join(bad[:3])} (see {log})")
    return output_text


DRAWN = ["kosa_sqdiv", "kosa_lpf", "kosa_trim"]


def drawn_extracted():
    """How many of the drawn blocks reach the run as extracted netlists.

    A block counts as extracted when its subcircuit in the run's netlist no
    longer carries the device lines of its schematic.
    """
    netlist = Path(environment()["SIGNOFF_NETLIST"]).read_text()
    count = 0
    for cell in DRAWN:
        match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{cell} is missing from the run's netlist")
        schematic = [line.split()[0] for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines()
                     if line and line[0] in "XxMm"]
        body = {line.split()[0] for line in match.group(0).splitlines() if line.strip()}
        if not all(device in body for device in schematic):
            count += 1
    return count


def printed(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"ngspice did not print {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


BENCH = """
Vdd VDD 0 {vdd}
Xrefs ICAL IREF 0 kosa_refs

* next stage, 0.6 V through 100 kohm and 1 pF
Rload OUT LOAD 100k
Cload OUT 0 1p
Vload LOAD 0 0.6

* electrode, at its RMS value for the operating point
.param hold=0 fixcode=16 fixoffset=0 apk=0 frq=100k
Bel 0 ELS I = time <= 0 ? apk/sqrt(2) : apk*sin(2*pi*frq*time)
Vels ELS IIN 0
Rel IIN 0 1G
Cel IIN 0 1p

* clock and reset through 1 kohm into kit inverters; reset is held while the code is held
Vclk CLKS 0 PULSE({vdd} 0 10u 5n 5n 15.62u 31.25u)
Rclk CLKS CLKR 1k
Xclk CLK CLKR VDD 0 sg13g2_inv_1
Vrst RSTS 0 PWL(0 0 1u 0 1.005u {vdd} 5u {vdd} 5.005u {hold*vdd})
Rrst RSTS RSTR 1k
Xrst RST_N RSTR VDD 0 sg13g2_inv_1

Xlogic VDD 0 CLK RST_N COMP T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ DONE LIMIT kosa_cal_logic hold={hold} code={fixcode} offset={fixoffset}
Xdut VDD 0 IIN ICAL IREF OUT T0 T1 T2 T3 T4 O0 O1 O2 O3 O4 CAL CHOP EQ COMP kosa_core
"""

FINGERPRINT = """meas tran fp_vbn_at find v(xdut.vbn) at=9u
meas tran fp_vbp_at find v(xdut.vbp) at=9u
let fp_vbn = fp_vbn_at
let fp_vbp = fp_vbp_at
echo "fp_vbn = $&fp_vbn"
echo "fp_vbp = $&fp_vbp"
"""

# ngspice bounds the step by the print step, and 1 us instead of 200 ns takes about a quarter
# off a calibration. Codes, offsets and the bias fingerprint came out the same for a mismatch
# seed and for the accuracy run's calibration at slow_cold and fast_hot.
CALIBRATE = """
save v(t0) v(t1) v(t2) v(t3) v(t4) v(o0) v(o1) v(o2) v(o3) v(o4) v(done) v(limit) v(xdut.vbn) v(xdut.vbp)
tran 1u {end}
{fingerprint}let half = {vdd}/2
meas tran b0 find v(t0) at={at}
meas tran b1 find v(t1) at={at}
meas tran b2 find v(t2) at={at}
meas tran b3 find v(t3) at={at}
meas tran b4 find v(t4) at={at}
meas tran p0 find v(o0) at={at}
meas tran p1 find v(o1) at={at}
meas tran p2 find v(o2) at={at}
meas tran p3 find v(o3) at={at}
meas tran p4 find v(o4) at={at}
meas tran lim find v(limit) at={at}
meas tran dn find v(done) at={at}
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let offset = (p0 gt half) + 2*(p1 gt half) + 4*(p2 gt half) + 8*(p3 gt half) + 16*(p4 gt half) - 16
let limit = lim gt half
let done = dn gt half
{electrode}
echo "code = $&code"
echo "offset = $&offset"
echo "limit = $&limit"
echo "done = $&done"
destroy all
"""

CASE = """
alterparam apk={apk}
alterparam frq={frq}
reset
save i(vels) i(vload) i(v.xdut.vsq) i(v.xdut.vlog){probes}
tran {step} {stop} 0 {step}
{fingerprint}wrdata {file} i(vels) i(vload) i(v.xdut.vsq) i(v.xdut.vlog)
destroy all
"""

# Zero-volt probes on VCP for the held sessions: Isq into the squarer and Iout out of the log
# device. Their means over the settled windows give the filter's charge balance.
PROBED_CORE = [
    ("Xsqdiv VDD VSS GN VCP IFB", "Vsq VCP VCP_SQ 0\nXsqdiv VDD VSS GN VCP_SQ IFB"),
    ("Xlpf VDD VSS VCP IFB", "Vlog VCP_LOG VCP 0\nXlpf VDD VSS VCP_LOG IFB"),
]


# V(IIN) while it is parked, from the rise of CAL to the end of the calibration
PARK = """meas tran tcal when v(cal)={half} rise=1
meas tran iin_max max v(iin) from=$&tcal to={end}
meas tran iin_min min v(iin) from=$&tcal to={end}
let iin_rail_mv = 1000*iin_min
if {vdd} - iin_max < iin_min
  let iin_rail_mv = 1000*({vdd} - iin_max)
end
echo "iin_rail_mv = $&iin_rail_mv"
"""


def electrode_param(amplitude, frequency):
    """The bench with this sine on the electrode from time zero."""
    default = ".param hold=0 fixcode=16 fixoffset=0 apk=0 frq=100k"
    if default not in BENCH:
        raise SimulationError("the electrode's parameters were not found in the bench")
    return BENCH.replace(default, f".param hold=0 fixcode=16 fixoffset=0 apk={amplitude:g} frq={frequency:g}")


def settle_time(amplitude):
    """Time constant of the closed loop, xi UT C / (2 Iout), at this amplitude's RMS."""
    return 1.3 * 0.02585 * 104e-12 / (2 * amplitude / math.sqrt(2))


def case_plan(amplitude, frequency):
    period = 1.0 / frequency
    tau = settle_time(amplitude)
    window = max(2, math.ceil(tau / period)) * period
    stop = 3 * math.ceil(tau / period) * period + 3 * window
    return {"window": window, "stop": stop, "step": period / 40}


def reltol(options):
    return re.search(r"reltol=\S+", options).group(0)


def held_deck(name, control):
    """kosa_core at a held code, with the probes on VCP whose currents CASE writes."""
    return deck(f"{name}: kosa_core at a held code", BENCH, "\n".join(control), logic=False, probes=True)


def converter_run(name, cases, untrimmed=(), electrode=None, tolerances=TIGHT_FIRST):
    """Calibrate with kosa_cal, then run each (amplitude, frequency) case at the code found.

    Cases in untrimmed run last, at the reset code 16 and no offset trim. Calibration and the cases are
    two ngspice sessions on the same devices, checked to carry the same mismatch draw.
    With electrode = (amplitude, frequency) that sine stays on the electrode through the calibration,
    and the highest and lowest V(IIN) while it is parked come back as iin_rail_mv.
    tolerances holds the calibration's solver options, the first and the one for a rerun after a stop.
    Returns the code, limit, and for each case the true RMS of the electrode current
    and the settled mean of I(OUT), both over whole periods.
    """
    vdd = float(environment()["SIGNOFF_VDD"])
    control = CALIBRATE.format(end=CAL_END, at=CAL_END - 5e-6, vdd=vdd, fingerprint=FINGERPRINT,
                               electrode=PARK.format(half=vdd / 2, end=CAL_END, vdd=vdd) if electrode else "")
    bench = BENCH
    if electrode:
        control = "save v(iin) v(cal)\n" + control
        bench = electrode_param(*electrode)
    retry = ""
    options, rerun_options = tolerances
    try:
        calibration = run(f"{name}_cal", deck(f"{name}: calibration by kosa_cal", bench, control, options=options))
    except SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        stop = re.search(r"time = ([0-9.eE+-]+)", str(exc))
        at = f" at {float(stop.group(1)) * 1e6:.1f} us" if stop else ""
        retry = f"calibration at {reltol(options)} stopped with a time step too small{at}, rerun at {reltol(rerun_options)}"
        calibration = run(f"{name}_cal_retry", deck(f"{name}: calibration by kosa_cal, {reltol(rerun_options)}",
                                                    bench, control, options=rerun_options))
    code = int(round(printed(calibration, "code")))
    offset = int(round(printed(calibration, "offset")))

    held, output = held_run(name, code, offset, cases, untrimmed)

    # both sessions must see the same mismatch draw. The bias lines are read 9 us into
    # the calibration and into the first held case, where both have settled from an
    # operating point that may have needed ngspice's transient fallback. A new draw moves them by
    # a few hundred uV, while solver tolerance and the electrode's sine during calibration
    # moved them by up to about 45 uV in the runs compared.
    for node in ("fp_vbn", "fp_vbp"):
        first, second = printed(calibration, node), printed(output, node)
        if abs(first - second) > 100e-6:
            raise SimulationError(f"the two sessions drew different devices ({node} {first} and {second})")

    result = {"code": code, "offset": offset, "limit": int(round(printed(calibration, "limit"))), "retry": retry,
              **held}
    if electrode:
        result["iin_rail_mv"] = printed(calibration, "iin_rail_mv")
    if printed(calibration, "done") < 0.5:
        raise SimulationError("calibration did not finish")
    return result


def held_run(name, code, offset, cases, untrimmed=()):
    """Each (amplitude, frequency) case at a held code and offset trim, then the untrimmed cases.

    Returns the cases and the untrimmed cases, each with the true RMS of the electrode current
    and the settled mean of I(OUT) over whole periods, and the session's output.
    """
    control = []
    plans = []

    def add_case(amplitude, frequency, before):
        plan = case_plan(amplitude, frequency)
        plan.update(amplitude=amplitude, frequency=frequency, untrimmed=before,
                    file=f"{name}_case{len(plans)}.txt")
        plans.append(plan)
        first = len(plans) == 1
        control.append(CASE.format(apk=amplitude, frq=frequency, step=plan["step"], stop=plan["stop"],
                                   file=plan["file"], probes=" v(xdut.vbn) v(xdut.vbp)" if first else "",
                                   fingerprint=FINGERPRINT if first else ""))

    control.append(f"alterparam hold=1\nalterparam fixcode={code}\nalterparam fixoffset={offset}")
    for amplitude, frequency in cases:
        add_case(amplitude, frequency, False)
    if untrimmed:
        control.append("alterparam fixcode=16\nalterparam fixoffset=0")
        for amplitude, frequency in untrimmed:
            add_case(amplitude, frequency, True)
    output = run(name, held_deck(name, control))

    result = {"cases": [], "untrimmed": []}
    folder = Path(environment()["SIGNOFF_DIR"])
    for plan in plans:
        true, measured, _, balance = case_reading(folder, plan)
        entry = {"amplitude": plan["amplitude"], "frequency": plan["frequency"], "true": true,
                 "measured": measured, "error": 100.0 * (measured - true) / true, "balance": balance}
        result["untrimmed" if plan["untrimmed"] else "cases"].append(entry)
    return result, output


def case_reading(folder, plan):
    """A held case's true RMS of the electrode current over its last window, the settled mean of
    I(OUT) over its last three windows, the number of points read, and the filter's charge
    balance, mean Iout over mean Isq on VCP over the same three windows."""
    table = waves.read_table(Path(folder) / plan["file"], ["iel", "iout", "isq", "ilog"])
    t, stop, window = table["x"], plan["stop"], plan["window"]
    means = [waves.mean(t, table["iout"], stop - (k + 1) * window, stop - k * window) for k in (2, 1, 0)]
    true = waves.rms(t, table["iel"], stop - window, stop)
    balance = waves.mean(t, table["ilog"], stop - 3 * window, stop) / waves.mean(t, table["isq"], stop - 3 * window, stop)
    return true, waves.settled(means), len(t), balance


def report(result, stream=sys.stdout):
    if result["retry"]:
        print(f"# {result['retry']}", file=stream)
    runs = [("16, offset 0", case) for case in result["untrimmed"]]
    runs += [(f"{result['code']}, offset {result['offset']:+d}", case) for case in result["cases"]]
    for code, case in runs:
        print(f"# code {code}, {case['amplitude'] * 1e9:.0f} nA peak, {case['frequency'] / 1e3:.0f} kHz: true "
              f"{case['true'] * 1e9:.3f} nA, out {case['measured'] * 1e9:.3f} nA, {case['error']:+.2f} %, charge balance {case['balance']:.4f}", file=stream)
