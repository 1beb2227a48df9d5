"""Datasheet curves from a finished signoff run: start-up, trim transfer, and error against amplitude.

Usage: python3 doc/curves.py RUN MAPS OUT, with RUN the run folder of signoff/kosa_rms.toml
(build/signoff/kosa_rms), MAPS the folder of `make maps` (build/maps) and OUT the folder of the PNGs.
"""
import re
import sys
from pathlib import Path

CORNERS = ["typ", "slow_cold", "fast_hot"]
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CASE = re.compile(r"^# code (\d+), offset ([-+]\d+), (\d+) nA peak, (\d+) kHz: true .* ([-+]\d+\.\d+) %, "
                  r"charge balance \d+\.\d+$")


class CurveError(RuntimeError):
    pass


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder} is missing")
    return folder


def startup_wave(run, corner):
    """Time, filter output and CAL from the start-up bench's wrdata file (pairs of columns)."""
    path = bench_folder(run, "startup", corner) / "startup_wave.txt"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 6 for row in rows):
        raise CurveError(f"{path}: expected six columns a line")
    values = [[float(value) for value in row] for row in rows]
    return [row[0] for row in values], [row[1] for row in values], [row[5] for row in values]


def accuracy_cases(run, corner):
    """The accuracy bench's held cases at the code found: (amplitude nA, frequency kHz, error %)."""
    path = bench_folder(run, "accuracy", corner) / "command.log"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    cases = []
    for line in path.read_text().splitlines():
        match = CASE.match(line)
        if match:
            cases.append((int(match.group(3)), int(match.group(4)), float(match.group(5))))
    if len(cases) < 4:
        raise CurveError(f"{path}: {len(cases)} held cases found")
    return cases


def model_errors(maps, corner):
    """The model's map at 100 kHz: (amplitude nA, error %)."""
    path = Path(maps) / f"model_errors_{corner}.csv"
    if not path.is_file():
        raise CurveError(f"{path} is missing: run make maps")
    points = []
    for line in path.read_text().splitlines()[1:]:
        amplitude, frequency, error = (float(value) for value in line.split(","))
        if frequency == 100e3:
            points.append((amplitude, error))
    if not points:
        raise CurveError(f"{path} has no 100 kHz points")
    return sorted(points)


def trim_table(maps, corner):
    """Output against code, relative to code 16, from the model bench's block runs at this corner."""
    path = Path(maps) / corner / "spec" / "model" / corner / "model_params.txt"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    table = {}
    for line in path.read_text().splitlines():
        name, index, value = line.split()
        if name == "trim_gain":
            table[int(index)] = float(value)
    if sorted(table) != list(range(32)):
        raise CurveError(f"{path}: the trim table is not complete")
    return [table[code] for code in range(32)]


def finish(figure, caption, path):
    """Caption under the plot, then save and close."""
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, maps, out = argv[1:]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        # start-up
        figure, axis = plt.subplots(figsize=(6, 3.4))
        for corner in CORNERS:
            t, out_current, _ = startup_wave(run, corner)
            axis.plot([1e3 * x for x in t], [1e9 * abs(i) for i in out_current], color=COLOURS[corner], label=corner)
        axis.axvline(84 * 31.25e-3 + 5e-3, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("time after reset (ms)")
        axis.set_ylabel("filter output (nA)")
        axis.set_title("Start-up, 100 nA DC in, calibration by kosa_cal (DONE dotted)", fontsize=9)
        axis.legend(fontsize=8)
        finish(figure, "schematic with kosa_sqdiv, kosa_lpf and kosa_trim extracted, startup bench of signoff run",
               Path(out) / "startup.png")

        # trim transfer
        figure, axis = plt.subplots(figsize=(6, 3.4))
        for corner in CORNERS:
            table = trim_table(maps, corner)
            axis.plot(range(32), [100 * (g - 1) for g in table], marker=".", color=COLOURS[corner], label=corner)
        axis.plot(range(32), [code - 16 for code in range(32)], color="grey", linestyle=":", label="ideal 1 % steps")
        axis.set_xlabel("trim code")
        axis.set_ylabel("output against code 16 (%)")
        axis.set_title("Output trim transfer", fontsize=9)
        axis.legend(fontsize=8)
        finish(figure, "kosa_trim extracted, block runs of the model bench (make maps)", Path(out) / "trim_transfer.png")

        # error against amplitude at 100 kHz, model and transistors
        figure, axis = plt.subplots(figsize=(6, 3.6))
        for corner in CORNERS:
            points = model_errors(maps, corner)
            axis.plot([p[0] for p in points], [p[1] for p in points], color=COLOURS[corner], label=f"{corner}, model")
            cases = [case for case in accuracy_cases(run, corner) if case[1] == 100]
            axis.plot([c[0] for c in cases], [c[2] for c in cases], "o", color=COLOURS[corner],
                      label=f"{corner}, extracted core")
        axis.axhspan(-4, 4, color="grey", alpha=0.1)
        axis.set_xscale("log")
        axis.set_xlabel("input amplitude (nA peak)")
        axis.set_ylabel("error after trim (%)")
        axis.set_title("Error after trim at 100 kHz (band: 4 % limit at typ)", fontsize=9)
        axis.legend(fontsize=7, ncol=2)
        finish(figure, "lines: model (make maps); dots: accuracy bench of signoff run, each at its own code",
               Path(out) / "error_amplitude.png")
    except (CurveError, ValueError) as exc:
        print(f"curves failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
