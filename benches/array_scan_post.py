import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waveform, events  # noqa: E402

PIXELS = 16
VTH = 0.25


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = waveform.load(run / "array_scan.dat")
    time = columns["time"]
    level = 0.5 * columns["v(clk)"].max()
    address_bits = [columns[f"v(addr{bit})"] for bit in (3, 2, 1, 0)]
    reports = events.decode(time, columns["v(clk)"], columns["v(valid)"], address_bits, level)

    # pixel k is pd{k} and reports address k
    resets = {k: waveform.crossings(time, columns[f"v(pd{k})"], 0.5 * VTH, "fall") for k in range(PIXELS)}

    # scan_errors counts only pixels that reset, so a pixel that never fired is added here
    silent = sum(1 for times in resets.values() if len(times) == 0)
    print(f"address_errors = {events.scan_errors(reports, resets) + silent}")


if __name__ == "__main__":
    main()
