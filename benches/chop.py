"""chop: kosa_core in place in calibration, each half held, then CHOP toggling every period as in
the fine pass; the squarer's chopped mean against the two halves held apart."""
import sys
from pathlib import Path

from converter import SimulationError, environment, printed
from measure import waves
from model import STATIC, block_deck, levels, probed_core, run, set_levels

PERIOD = 31.25e-6
POSITIVE_END = 250e-6
NEGATIVE_END = 400e-6
STOP = 650e-6
HELD_READ = 20e-6

# the last two chopping cycles, whole cycles
CYCLES_FROM = STOP - 4 * PERIOD


def chop_wave(vdd):
    points = ["0 0", f"{POSITIVE_END:.6g} 0", f"{POSITIVE_END + 5e-9:.9g} {vdd:g}"]
    t, level = NEGATIVE_END, vdd
    while t < STOP:
        points.append(f"{t:.9g} {level:g}")
        level = 0 if level else vdd
        points.append(f"{t + 5e-9:.9g} {level:g}")
        t += PERIOD
    return "PWL(" + " ".join(points) + ")"


def main():
    try:
        vdd = float(environment()["SIGNOFF_VDD"])
        # The loop starts in normal mode from a zero filter state and CAL rises at 10 us, because at
        # slow_cold the operating point in calibration came from ngspice's transient fallback.
        sources = {"CHOP": chop_wave(vdd), "CAL": f"PWL(0 0 10u 0 10.005u {vdd:g})"}
        body = STATIC.format(vdd=vdd, electrode="0", start=f".ic v(VCP)={vdd:g}", levels=levels(sources=sources),
                             core=probed_core())
        fixed = "\n".join(line for line in set_levels(vdd).splitlines()
                          if not line.startswith(("alter vchop", "alter vcal")))
        control = "\n".join([
            "save i(vprobe_r) i(vprobe_sq) v(ical) v(x)", fixed,
            f"tran 0.1u {STOP * 1e6:.0f}u 0 0.1u",
            "let r = abs(i(vprobe_r))",
            "let r2 = r*r",
            f"meas tran positive avg r2 from={POSITIVE_END - HELD_READ:.6g} to={POSITIVE_END:.6g}",
            f"meas tran negative avg r2 from={NEGATIVE_END - HELD_READ:.6g} to={NEGATIVE_END:.6g}",
            f"meas tran chopped avg r2 from={CYCLES_FROM:.6g} to={STOP:.6g}",
            f"meas tran isq_positive avg i(vprobe_sq) from={POSITIVE_END - HELD_READ:.6g} to={POSITIVE_END:.6g}",
            f"meas tran isq_negative avg i(vprobe_sq) from={NEGATIVE_END - HELD_READ:.6g} to={NEGATIVE_END:.6g}",
            f"meas tran isq_chopped avg i(vprobe_sq) from={CYCLES_FROM:.6g} to={STOP:.6g}",
            f"meas tran r_high max r from={NEGATIVE_END:.6g} to={STOP:.6g}",
            f"meas tran r_low min r from={NEGATIVE_END + PERIOD:.6g} to={STOP:.6g}",
            "let ms_ratio = chopped/((positive + negative)/2)",
            "let isq_ratio = isq_chopped/((isq_positive + isq_negative)/2)",
            'echo "ms_ratio = $&ms_ratio"',
            'echo "isq_ratio = $&isq_ratio"',
            "let r_high_na = 1e9*r_high",
            "let r_low_na = 1e9*r_low",
            'echo "r_high_na = $&r_high_na"',
            'echo "r_low_na = $&r_low_na"'])
        output, _ = run("chop", block_deck("chop: kosa_core in calibration, CHOP toggling every period", body, control))
        figures = {name: printed(output, name) for name in ("ms_ratio", "isq_ratio", "r_high_na", "r_low_na")}
    except (SimulationError, waves.MeasureError, OSError) as exc:
        print(f"chop failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
