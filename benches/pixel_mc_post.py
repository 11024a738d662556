import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    rate_1n = pixel.request_rate(waveform.load(run / "pixel_mc_1n.dat"), "v(row_n)", "all")
    rate_10p = pixel.request_rate(waveform.load(run / "pixel_mc_10p.dat"), "v(row_n)", "first")
    print(f"rate_1n_khz = {rate_1n / 1e3:.5g}")
    print(f"rate_10p_hz = {rate_10p:.5g}")


if __name__ == "__main__":
    main()
