"""logic: kosa_cal's self-checking bench on the model, and its reset test, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/kosa_cal.sv", "model/kosa_rms_model.sv"]
BENCHES = [("kosa_cal_tb", ["bench_failures", "offset_failures"]), ("kosa_cal_reset_tb", ["reset_unknowns"])]


class BenchError(RuntimeError):
    pass


def run(folder, top, wanted):
    sources = [f"tb/{top}.sv"] + SOURCES
    missing = [path for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")

    design = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(design)] + sources,
                           capture_output=True, text=True)
    if build.stderr:
        print(build.stderr, end="", file=sys.stderr)
    if build.returncode != 0:
        raise BenchError(f"{top}: iverilog exit {build.returncode}")

    log = folder / f"{top}.log"
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(design)], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp exit {result.returncode} (see {log})")
    if "$finish called" not in text:
        raise BenchError(f"{top}: the run did not finish (see {log})")
    figures = {}
    for figure in wanted:
        values = re.findall(rf"^{figure} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{top}: {figure} printed {len(values)} times (see {log})")
        figures[figure] = int(values[0])
    return [line for line in text.splitlines() if line.startswith("# ")], figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic failed: SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        print(f"logic failed: {folder} is not a folder", file=sys.stderr)
        return 1

    status = 0
    for top, wanted in BENCHES:
        try:
            notes, figures = run(folder, top, wanted)
        except (BenchError, OSError) as exc:
            print(f"logic failed: {exc}", file=sys.stderr)
            status = 1
            continue
        for note in notes:
            print(note)
        for figure, value in figures.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
