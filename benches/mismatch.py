"""mismatch: one fixed-seed sample at 100 nA peak, 100 kHz, before and after calibration."""
import sys

from converter import SimulationError, converter_run, report
from measure import waves

CASE = (100e-9, 100e3)


def main():
    try:
        result = converter_run("mismatch", [CASE], untrimmed=[CASE])
    except (SimulationError, waves.MeasureError) as exc:
        print(f"mismatch failed: {exc}", file=sys.stderr)
        return 1
    report(result)
    print(f"code = {result['code']}")
    print(f"limit = {result['limit']}")
    print(f"err_pct = {abs(result['cases'][0]['error']):.4g}")
    print(f"err_untrimmed_pct = {abs(result['untrimmed'][0]['error']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
