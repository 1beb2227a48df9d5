"""Error maps of the real-number model against amplitude and frequency, one panel a corner."""
import argparse
import sys
from datetime import datetime, timezone
from pathlib import Path

from converter import ROOT, SimulationError
from measure import waves
from model import case_plan, model_run

CORNERS = ["typ", "slow_cold", "fast_hot"]
AMPLITUDES = [10e-9, 20e-9, 30e-9, 50e-9, 70e-9, 100e-9, 150e-9, 200e-9, 250e-9, 300e-9]
FREQUENCIES = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 3e6]

# curves drawn on each map
AMPLITUDE_CURVES = [10e3, 100e3, 1e6, 3e6]
FREQUENCY_CURVES = [10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 300e-9]


def parameter_file(runs, corner):
    """Where `signoff sim ... model --corner CORNER --out RUNS/CORNER` leaves the model's parameters."""
    return runs / corner / "spec" / "model" / corner / "model_params.txt"


def corner_map(runs, corner):
    path = parameter_file(runs, corner)
    if not path.is_file():
        raise SimulationError(f"{path} is missing: run the model bench at {corner} first")
    folder = runs / "work" / corner
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(amplitude, frequency, case_plan(amplitude, frequency)["step"])
             for amplitude in AMPLITUDES for frequency in FREQUENCIES]
    result = model_run(folder, path, cases)
    errors = {(amplitude, frequency): error for (amplitude, frequency, _), error in zip(cases, result["errors"])}

    lines = ["amplitude_na,frequency_hz,error_pct"]
    lines += [f"{amplitude * 1e9:g},{frequency:g},{error:.4f}" for (amplitude, frequency), error in errors.items()]
    (runs / f"model_errors_{corner}.csv").write_text("\n".join(lines) + "\n")

    written = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = runs / corner
    try:
        run = run.relative_to(ROOT)
    except ValueError:
        pass
    source = f"{corner}: model bench run {run} of {written}, model code {result['code']}, offset {result['offset']:+d}"
    return errors, source


def plot(maps, sources, name, across, curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(maps), figsize=(11, 3.9), sharey=True)
    for axis, corner in zip(axes, maps):
        for curve in curves:
            if across == "amplitude":
                x = [amplitude * 1e9 for amplitude in AMPLITUDES]
                y = [maps[corner][(amplitude, curve)] for amplitude in AMPLITUDES]
                label = f"{curve / 1e3:g} kHz"
            else:
                x = [frequency / 1e3 for frequency in FREQUENCIES]
                y = [maps[corner][(curve, frequency)] for frequency in FREQUENCIES]
                label = f"{curve * 1e9:g} nA"
            axis.plot(x, y, marker=".", label=label)
        axis.set_xscale("log")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("amplitude (nA peak)" if across == "amplitude" else "frequency (kHz)")
        axis.axhline(0.0, color="grey", linewidth=0.5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("error after trim (%)")
    axes[-1].legend(fontsize=7)
    caption = f"{name}, real-number model (kosa_rms_model) calibrated by kosa_cal, with the parameters of\n" \
              + "\n".join(sources)
    figure.text(0.01, 0.01, caption, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with one model bench run a corner")
    parser.add_argument("doc", type=Path, help="folder for the PNG maps")
    arguments = parser.parse_args()

    maps, sources = {}, []
    try:
        for corner in CORNERS:
            maps[corner], source = corner_map(arguments.runs.resolve(), corner)
            sources.append(source)
    except (SimulationError, waves.MeasureError, ValueError, OSError) as exc:
        print(f"maps failed: {exc}", file=sys.stderr)
        return 1

    plot(maps, sources, "Error against amplitude", "amplitude", AMPLITUDE_CURVES,
         arguments.doc / "model_error_amplitude.png")
    plot(maps, sources, "Error against frequency", "frequency", FREQUENCY_CURVES,
         arguments.doc / "model_error_frequency.png")
    for corner in CORNERS:
        worst = max(maps[corner].items(), key=lambda item: abs(item[1]))
        (amplitude, frequency), error = worst
        print(f"{corner}: largest error {error:+.2f} % at {amplitude * 1e9:g} nA peak, {frequency / 1e3:g} kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
