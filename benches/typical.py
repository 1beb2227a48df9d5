"""typical: calibration by kosa_cal, then a 100 nA peak, 100 kHz sine at the code found."""
import sys

from converter import SimulationError, converter_run
from measure import waves


def main():
    try:
        result = converter_run("typical", [(100e-9, 100e3)])
    except (SimulationError, waves.MeasureError) as exc:
        print(f"typical failed: {exc}", file=sys.stderr)
        return 1
    case = result["cases"][0]
    print(f"code = {result['code']}")
    print(f"true_rms_na = {case['true'] * 1e9:.4g}")
    print(f"out_na = {case['measured'] * 1e9:.4g}")
    print(f"err_pct = {case['error']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
