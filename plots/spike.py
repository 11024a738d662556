"""One spike of pixel 5 in the extracted array, from the pixel bench's run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waveform  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="pixel.dat written by the pixel bench")
    parser.add_argument("png")
    args = parser.parse_args()

    columns = waveform.load(args.data)
    t = columns["time"] * 1e6
    pd = columns["v(pd5)"]
    gate = columns["v(xip.xarray.xpixel5_gate)"]
    row = columns["v(row_n1)"]

    # second request of the run, so the pixel has reset itself once before
    falls = waveform.crossings(columns["time"], row, 0.9, "fall")
    if len(falls) < 2:
        raise SystemExit("fewer than two requests on row_n1")
    centre = falls[1] * 1e6

    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for axis, start, stop in ((whole, centre - 11, centre + 2), (close, centre - 0.6, centre + 0.9)):
        span = (t >= start) & (t <= stop)
        axis.plot(t[span] - centre, gate[span], label="reset gate", color="tab:orange")
        axis.plot(t[span] - centre, row[span], label="row_n1", color="tab:blue")
        axis.plot(t[span] - centre, pd[span] * 4, label="pd x 4", color="tab:green")
        axis.set_xlabel("time from the request edge (us)")
        axis.grid(alpha=0.3)
    whole.set_ylabel("V")
    whole.set_title("one period, 1 nA, VTH 0.25 V", fontsize=9)
    close.set_title("the spike", fontsize=9)
    close.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}, request edge at {centre:.3f} us")


if __name__ == "__main__":
    main()
