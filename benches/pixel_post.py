import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402

RESET_SETTLE = 20e-9
LIT_END = 41e-6

# pixel: (photocurrent label, row line, column line)
LIT = {5: ("1n", 1, 1), 10: ("100p", 2, 2), 15: ("10p", 3, 3)}


def main():
    columns = waveform.load_run("pixel.dat")
    time = columns["time"]
    half = 0.5 * columns["v(vdd)"][-1]
    vth = columns["v(vth)"][-1]

    # rate, delay and reset level of the 1 nA pixel while it is lit
    lit = time <= LIT_END
    lit_time = time[lit]
    pd = columns["v(pd5)"][lit]
    gate = columns["v(xip.xarray.xpixel5_gate)"][lit]
    lines = [columns[name][lit] for name in ("v(row_n1)", "v(col_n1)")]
    falls = waveform.crossings(lit_time, lines[0], half, "fall")
    print(f"rate_khz = {pixel.interval_rate(falls, 'all') / 1e3:.4g}")
    delays = [delay for line in lines for delay in pixel.delays(lit_time, pd, line, vth, half)]
    print(f"delay_us = {max(delays) * 1e6:.4g}")
    levels = pixel.reset_levels(lit_time, pd, gate, half, RESET_SETTLE)
    print(f"pd_reset_mv = {min(levels) * 1e3:.4g}")

    # every request of the three lit pixels, each against its own resets
    widths = []
    errors = 0
    for number, (label, row, column) in LIT.items():
        lines = (f"v(row_n{row})", f"v(col_n{column})")
        errors += pixel.run_pairing_errors(columns, f"v(xip.xarray.xpixel{number}_gate)", lines)
        pixel_widths = [width for line in lines for width in pixel.low_widths(time, columns[line], half)]
        print(f"req_low_{label}_ns = {min(pixel_widths) * 1e9:.4g}")
        widths += pixel_widths
    print(f"req_low_ns = {min(widths) * 1e9:.4g}")
    print(f"req_low_ns = {max(widths) * 1e9:.4g}")
    print(f"pairing_errors = {errors}")


if __name__ == "__main__":
    main()
