"""mismatch: one fixed-seed sample at 20, 50 and 100 nA peak, 100 kHz, before and after calibration."""
import sys

from converter import LOOSE_FIRST, SimulationError, converter_run, report
from measure import waves

CASES = [(20e-9, 100e3), (50e-9, 100e3), (100e-9, 100e3)]
UNTRIMMED = [(100e-9, 100e3)]


def main():
    try:
        result = converter_run("mismatch", CASES, untrimmed=UNTRIMMED, tolerances=LOOSE_FIRST)
    except (SimulationError, waves.MeasureError) as exc:
        print(f"mismatch failed: {exc}", file=sys.stderr)
        return 1
    report(result)
    errors = [abs(case["error"]) for case in result["cases"]]
    print(f"code = {result['code']}")
    print(f"offset = {result['offset']}")
    print(f"limit = {result['limit']}")
    print(f"err_20n_pct = {errors[0]:.4g}")
    print(f"err_50n_pct = {errors[1]:.4g}")
    print(f"err_pct = {errors[2]:.4g}")
    print(f"err_untrimmed_pct = {abs(result['untrimmed'][0]['error']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
