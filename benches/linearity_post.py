import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pixel, waveform  # noqa: E402

CURRENTS = {"1n": 1e-9, "100p": 100e-12, "10p": 10e-12}


def main():
    runs = {name: waveform.load_run(f"linearity_{name}.dat") for name in CURRENTS}

    # 10 pA takes its first full self-reset interval, the others every interval
    per_amp = {name: pixel.request_rate(runs[name], "v(row_n)", "first" if name == "10p" else "all") / current
               for name, current in CURRENTS.items()}
    print(f"ratio_1n = {per_amp['1n'] / per_amp['100p']:.4g}")
    print(f"ratio_10p = {per_amp['10p'] / per_amp['100p']:.4g}")
    errors = sum(pixel.run_pairing_errors(columns, "v(xpixel.gate)", ("v(row_n)", "v(col_n)"))
                 for columns in runs.values())
    print(f"pairing_errors = {errors}")


if __name__ == "__main__":
    main()
