"""accuracy: calibration by kosa_cal in d_cosim with a sine on the electrode, then sines at the code it found."""
import sys

from converter import DRAWN, SimulationError, converter_run, drawn_extracted, report
from measure import waves

CASES = [(20e-9, 100e3), (50e-9, 100e3), (100e-9, 100e3), (200e-9, 100e3), (50e-9, 1e6), (100e-9, 2e6)]

# The electrode stays live while IIN is parked, so every code comes from a calibration with this
# sine on it.
ELECTRODE = (200e-9, 50e3)


def main():
    try:
        result = converter_run("accuracy", CASES, electrode=ELECTRODE)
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
    print(f"iin_rail_mv = {result['iin_rail_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
