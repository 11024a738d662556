import re
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.waveform import crossings

# d_cosim's Icarus shim prints "Error: time reversal (T1->T2) in Icarus Shim VPI!" when
# ngspice goes back to a time that the readout has already passed
TIME_REVERSAL = re.compile(r"time reversal\b.*\bin Icarus Shim VPI")


def decode(t, clk, valid, addr_bits, level):
    """(time, address) at each rising clock edge where valid is high; address bits MSB first."""
    if len(addr_bits) != 4:
        raise MeasureError(f"{len(addr_bits)} address bits, expected 4")
    t = np.asarray(t, dtype=float)
    edges = crossings(t, clk, level, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    sampled_valid = np.interp(edges, t, valid) > level
    bits = [np.interp(edges, t, bit) > level for bit in addr_bits]
    result = []
    for index in np.nonzero(sampled_valid)[0]:
        address = 0
        for bit in bits:
            address = (address << 1) | int(bit[index])
        result.append((float(edges[index]), address))
    return result


def report_counts(addresses, size=16):
    counts = [0] * size
    for address in addresses:
        if not 0 <= address < size:
            raise MeasureError(f"address {address} outside 0..{size - 1}")
        counts[address] += 1
    return counts


def function_errors(addresses, lit, min_reports=2):
    """Lit addresses reported fewer than min_reports times plus reports of unlit addresses."""
    counts = report_counts(addresses)
    lit = set(lit)
    missing = sum(1 for address in lit if counts[address] < min_reports)
    phantom = sum(count for address, count in enumerate(counts) if address not in lit)
    return missing + phantom


def scan_errors(events, reset_times):
    """Reports not from the pixel that reset last before them, plus pixels never reported.

    reset_times maps every pixel that must fire to its reset times, so a pixel
    that never reset is an error too.
    """
    if not reset_times:
        raise MeasureError("no pixel reset")
    latest = sorted((float(time), address) for address, times in reset_times.items() for time in times)
    reset_at = np.array([time for time, _ in latest])
    errors = 0
    reported = set()
    for time, address in events:
        index = np.searchsorted(reset_at, time) - 1
        if index < 0 or latest[index][1] != address:
            errors += 1
        else:
            reported.add(address)
    errors += sum(1 for address in reset_times if address not in reported)
    return errors


def readout_reports(columns, edge="rise"):
    """(time, address) of every report in a run's readout columns, sampled at half the clock swing.

    A run whose output is interpolated onto a coarse grid is read at the falling edge,
    where the outputs have settled."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    names = ["time", "v(clk)", "v(valid)"] + [f"v(addr{bit})" for bit in (3, 2, 1, 0)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"readout columns missing: {' '.join(missing)}")
    top = np.max(columns["v(clk)"])
    clock = columns["v(clk)"] if edge == "rise" else top - columns["v(clk)"]
    bits = [columns[name] for name in names[3:]]
    return decode(columns["time"], clock, columns["v(valid)"], bits, 0.5 * top)


def final_value(columns, prefix, width):
    """Unsigned value of a bus (prefix0 the least significant bit) at the last sample."""
    level = 0.5 * np.max(columns["v(clk)"])
    value = 0
    for bit in range(width - 1, -1, -1):
        name = f"v({prefix}{bit})"
        if name not in columns:
            raise MeasureError(f"no column {name}")
        value = (value << 1) | int(columns[name][-1] > level)
    return value


def check_forward(log):
    """Refuse a co-simulated run whose ngspice log is missing or shows the readout run backwards.

    The co-simulation can't be rewound, so after a reversal the readout's state no longer
    matches the analog time and every report of the run is void."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no ngspice log to check for co-simulation time reversal")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{log}: ngspice log is empty")
    reversals = [line for line in text.splitlines() if TIME_REVERSAL.search(line)]
    if reversals:
        count = len(reversals)
        raise MeasureError(f"{log}: the co-simulated readout ran backwards in time "
                           f"({count} reversal{'s' if count > 1 else ''}), so the run is void")
