import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402

RESET_SETTLE = 20e-9


def main():
    columns = waveform.load(Path(os.environ["SIGNOFF_DIR"]) / "pixel.dat")
    time = columns["time"]
    half = 0.5 * columns["v(vdd)"][-1]
    vth = columns["v(vth)"][-1]
    pd = columns["v(pd5)"]
    lines = [columns["v(row_n1)"], columns["v(col_n1)"]]

    # rate from the row line, timing from both lines
    falls = waveform.crossings(time, lines[0], half, "fall")
    print(f"rate_khz = {pixel.interval_rate(falls, 'all') / 1e3:.4g}")

    delays = [delay for line in lines for delay in pixel.delays(time, pd, line, vth, half)]
    print(f"delay_us = {max(delays) * 1e6:.4g}")

    widths = [width for line in lines for width in pixel.low_widths(time, line, half)]
    print(f"req_low_ns = {min(widths) * 1e9:.4g}")
    print(f"req_low_ns = {max(widths) * 1e9:.4g}")

    gate = columns["v(xip.xarray.xpixel5.gate)"]
    levels = pixel.reset_levels(time, pd, gate, half, RESET_SETTLE)
    print(f"pd_reset_mv = {min(levels) * 1e3:.4g}")


if __name__ == "__main__":
    main()
