import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waveform, events  # noqa: E402

PIXELS = 16
VTH = 0.25


def reset_times(time, pd):
    """Falls of pd below VTH / 4 that follow a rise above 3 VTH / 4."""
    # A slow pd that crosses a single level can be kicked back across it by a
    # neighbour's reset, so the two levels keep such a wiggle from counting.
    rises = waveform.crossings(time, pd, 0.75 * VTH, "rise")
    falls = waveform.crossings(time, pd, 0.25 * VTH, "fall")
    armed_at = time[0] if pd[0] > 0.75 * VTH else None
    resets = []
    for fall in falls:
        if armed_at is None:
            earlier = rises[rises < fall]
            if earlier.size == 0 or (resets and earlier[-1] < resets[-1]):
                continue
        resets.append(fall)
        armed_at = None
    return np.array(resets)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = waveform.load(run / "array_scan.dat")
    time = columns["time"]
    level = 0.5 * columns["v(clk)"].max()
    address_bits = [columns[f"v(addr{bit})"] for bit in (3, 2, 1, 0)]
    reports = events.decode(time, columns["v(clk)"], columns["v(valid)"], address_bits, level)

    # pixel k is pd{k} and reports address k
    resets = {k: reset_times(time, columns[f"v(pd{k})"]) for k in range(PIXELS)}

    # scan_errors counts only pixels that reset, so a pixel that never fired is added here
    silent = sum(1 for times in resets.values() if len(times) == 0)
    print(f"address_errors = {events.scan_errors(reports, resets) + silent}")


if __name__ == "__main__":
    main()
