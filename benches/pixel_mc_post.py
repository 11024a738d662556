import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402


def main():
    runs = {name: waveform.load_run(f"pixel_mc_{name}.dat") for name in ("1n", "10p")}
    rate_1n = pixel.request_rate(runs["1n"], "v(row_n)", "all")
    rate_10p = pixel.request_rate(runs["10p"], "v(row_n)", "first")
    print(f"rate_1n_khz = {rate_1n / 1e3:.5g}")
    print(f"rate_10p_hz = {rate_10p:.5g}")
    columns = runs["1n"]
    half = 0.5 * columns["v(vdd)"][-1]
    delays = pixel.delays(columns["time"], columns["v(pd)"], columns["v(row_n)"], columns["v(vth)"][-1], half)
    print(f"delay_1n_us = {max(delays) * 1e6:.4g}")
    errors = sum(pixel.run_pairing_errors(columns, "v(xpixel.gate)", ("v(row_n)", "v(col_n)"))
                 for columns in runs.values())
    print(f"pairing_errors = {errors}")


if __name__ == "__main__":
    main()
