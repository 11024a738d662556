import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import waveform, events  # noqa: E402

LIT = (5, 6, 9, 10)


def collision_count(columns, level):
    value = 0
    for bit in range(7, -1, -1):
        value = (value << 1) | int(columns[f"v(count{bit})"][-1] > level)
    return value


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = waveform.load(run / "array.dat")
    level = 0.5 * columns["v(clk)"].max()
    address_bits = [columns[f"v(addr{bit})"] for bit in (3, 2, 1, 0)]
    reports = events.decode(columns["time"], columns["v(clk)"], columns["v(valid)"], address_bits, level)
    addresses = [address for _, address in reports]

    print(f"function_errors = {events.function_errors(addresses, LIT)}")
    for address, count in enumerate(events.report_counts(addresses)):
        print(f"reports_a{address} = {count}")
    print(f"collisions = {collision_count(columns, level)}")


if __name__ == "__main__":
    main()
