import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402

# Lines sit low until the pull-ups' bias comes up, so the count starts 1 us after the
# last dark line has first risen. A dark line that never rises is counted.
SETTLE = 1e-6
LIT_LINES = ("v(row_n1)", "v(col_n1)")
DARK_LINES = ("v(row_n0)", "v(row_n2)", "v(row_n3)", "v(col_n0)", "v(col_n2)", "v(col_n3)")


def main():
    columns = waveform.load_run("powerup.dat")
    time = columns["time"]
    half = 0.5 * columns["v(vdd)"][-1]

    dark = [columns[name] for name in DARK_LINES]
    rises = [waveform.crossings(time, line, half, "rise") for line in dark]
    rises = [times[0] for times in rises if times.size]
    if rises:
        bias_up = max(rises)
        print(f"bias_up_us = {bias_up * 1e6:.4g}")
        print(f"dark_lines = {pixel.active_lines(time, dark, half, bias_up + SETTLE)}")
    else:
        print(f"dark_lines = {len(dark)}")

    # the lit pixel must run after power-up, or the dark figure proves nothing
    for name in LIT_LINES:
        print(f"lit_rate_khz = {pixel.request_rate(columns, name, 'all') / 1e3:.4g}")


if __name__ == "__main__":
    main()
