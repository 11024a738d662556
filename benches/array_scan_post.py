import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, events, pixel, waveform  # noqa: E402

PIXELS = 16
VTH = 0.25


def main():
    try:
        events.check_forward(waveform.run_path("run.log"))
    except MeasureError as error:
        sys.exit(f"array_scan: {error}")

    columns = waveform.load_run("array_scan.dat")
    reports = events.readout_reports(columns)

    # pixel k is pd{k} and reports address k
    resets = {k: pixel.reset_times(columns["time"], columns[f"v(pd{k})"], VTH) for k in range(PIXELS)}
    print(f"address_errors = {events.scan_errors(reports, resets)}")


if __name__ == "__main__":
    main()
