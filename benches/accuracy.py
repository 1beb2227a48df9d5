"""accuracy: calibration by kosa_cal in d_cosim, then sines at the code it found."""
import sys

from converter import DRAWN, SimulationError, converter_run, drawn_extracted, report
from measure import waves

CASES = [(20e-9, 100e3), (50e-9, 100e3), (100e-9, 100e3), (200e-9, 100e3), (50e-9, 1e6), (100e-9, 2e6)]


def main():
    try:
        result = converter_run("accuracy", CASES)
        extracted = drawn_extracted()
    except (SimulationError, waves.MeasureError) as exc:
        print(f"accuracy failed: {exc}", file=sys.stderr)
        return 1
    report(result)
    print(f"# extracted netlists of {', '.join(DRAWN)}: {extracted} of {len(DRAWN)}")
    errors = [case["error"] for case in result["cases"]]
    print(f"code = {result['code']}")
    print(f"limit = {result['limit']}")
    print(f"err_100k_pct = {abs(waves.worst(errors[:4])):.4g}")
    print(f"err_1m_pct = {abs(errors[4]):.4g}")
    print(f"err_2m_pct = {abs(errors[5]):.4g}")
    print(f"drawn_extracted = {extracted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
