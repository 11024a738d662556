import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, events, waveform  # noqa: E402

LIT = (5, 6, 9, 10)


def main():
    try:
        events.check_forward(waveform.run_path("run.log"))
    except MeasureError as error:
        sys.exit(f"array: {error}")

    columns = waveform.load_run("array.dat")
    addresses = [address for _, address in events.readout_reports(columns)]

    print(f"function_errors = {events.function_errors(addresses, LIT)}")
    for address, count in enumerate(events.report_counts(addresses)):
        print(f"reports_a{address} = {count}")
    print(f"collisions = {events.final_value(columns, 'count', 8)}")


if __name__ == "__main__":
    main()
