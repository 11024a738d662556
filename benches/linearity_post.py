import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402


def rate_per_amp(name, current, use):
    columns = waveform.load(Path(os.environ["SIGNOFF_DIR"]) / f"linearity_{name}.dat")
    return pixel.request_rate(columns, "v(row_n)", use) / current


def main():
    # 10 pA takes its first full self-reset interval, the others every interval
    reference = rate_per_amp("100p", 100e-12, "all")
    print(f"ratio_1n = {rate_per_amp('1n', 1e-9, 'all') / reference:.4g}")
    print(f"ratio_10p = {rate_per_amp('10p', 10e-12, 'first') / reference:.4g}")


if __name__ == "__main__":
    main()
