import argparse
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, centroid, events, model, waveform  # noqa: E402

MODEL = ROOT / "build/model/pixel_tt.spice"
OSDI = ROOT / "build/pixel.osdi"
READOUT = ROOT / "benches/readout_cosim.spice"
RUN = ROOT / "build/spot"
TABLE = RUN / "spot_table.md"
PLOT = ROOT / "doc/spot.png"

# SPOT
SIGMA = 0.6                     # pixels
PEAK = 1e-9                     # on the pixel under a spot centred on it
BACKGROUND = 10e-12
START = (0.25, 0.5)             # (row, column), pixel centres at integers
END = (2.75, 2.5)
POSITIONS = 11

# TIMING
RELEASE = 1e-6                  # external reset falls
READOUT_RELEASE = 1.5e-6        # rst_n rises
STEP_TIME = 180e-6
SETTLE = 10e-6
CURRENT_EDGE = 100e-9
STEP_CAP = 10e-9
OUTPUT_STEP = 10e-9

# BENCH
VDD = 1.8
VTH = 0.25
# The real line pull-up is a PMOS current source of about 0.17 uA at tt. At model
# level a resistor that passes the same current into a line held low stands in for it.
# Its line reaches half supply about 100 ns later than the current source would.
PULL_UP = VDD / 0.17e-6
LINE_CAP = 50e-15
REPORT_WINDOW = 1.5e-6          # a report follows its request within this time

# MISMATCH
# Every pixel leaves the external reset at the same instant, so two pixels with equal
# currents fire in step until mismatch pulls them apart, as it does in silicon. Each
# model pixel gets its own Cpd, drawn with a fixed seed at the relative sigma of the
# 1 nA rate on the schematic at tt (pixel_mc, 0.0142).
MISMATCH = 0.0142
SEED = 1


def pixel_share(centre, row, column, sigma=SIGMA):
    """Fraction of a Gaussian spot at centre (row, column) that falls on pixel (row, column)."""
    scale = sigma * math.sqrt(2.0)

    def along(position, index):
        return 0.5 * (math.erf((index + 0.5 - position) / scale) - math.erf((index - 0.5 - position) / scale))

    return along(centre[0], row) * along(centre[1], column)


def spot_currents(centre):
    total = PEAK / pixel_share((0.0, 0.0), 0, 0)
    return [BACKGROUND + total * pixel_share(centre, address // 4, address % 4) for address in range(16)]


def spot_path():
    return [tuple(START[axis] + (END[axis] - START[axis]) * index / (POSITIONS - 1) for axis in (0, 1))
            for index in range(POSITIONS)]


def step_times(count, step_time=STEP_TIME):
    return [(RELEASE + index * step_time, RELEASE + (index + 1) * step_time) for index in range(count)]


def pwl(levels, times):
    points = [(0.0, levels[0])]
    for level, (start, _) in zip(levels[1:], times[1:]):
        points += [(start, points[-1][1]), (start + CURRENT_EDGE, level)]
    return " ".join(f"{time:.6g} {current:.6g}" for time, current in points)


def pixel_models(text, count=16, sigma=MISMATCH, seed=SEED):
    """One .model line a pixel, the fitted card with its cpd scaled by a fixed-seed draw."""
    name, values = model.read_card(text)
    if name != "pixel_fit":
        raise MeasureError(f"the fitted card is named {name}, not pixel_fit")
    draws = np.random.default_rng(seed).standard_normal(count)
    lines = []
    for address, draw in enumerate(draws):
        scaled = dict(values, cpd=values["cpd"] * (1 + sigma * draw))
        lines.append(model.model_card(f"pixel_{address}", scaled).strip())
    return lines


def request_node(address):
    return f"v(n{address}#request)"


def deck(currents, stop, inner, step_time=STEP_TIME):
    times = step_times(len(currents), step_time)
    lines = [
        "pucsunspike sun spot across the model array with the co-simulated readout",
        "",
        f".param vdd={VDD}",
        "",
        "* MODEL PIXELS",
        *pixel_models(MODEL.read_text().strip()),
        ".include readout_cosim.spice",
        "",
        "* SUPPLY, THRESHOLD AND RESETS",
        "vsupply vdd 0 {vdd}",
        f"vvth vth_source 0 {VTH}",
        "rvth vth_source vth 1k",
        "cvth vth 0 1p",
        f"vreset reset_source 0 pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 3e-9:.6g} 0)",
        "rreset reset_source reset 1k",
        "creset reset 0 20f",
        f"vrst rst_source 0 pwl(0 0 {READOUT_RELEASE:.6g} 0 {READOUT_RELEASE + 3e-9:.6g} {{vdd}})",
        "rrst rst_source rst_n 1k",
        "crst rst_n 0 10f",
        "",
        "* CLOCK",
        "* Edges slower than 3 ns let a rejected step run the co-simulated readout backwards.",
        "vclock clk_source 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)",
        "rclock clk_source clk 100",
        "cclock clk 0 5f",
        "",
        "* REQUEST LINES",
        f"* A resistor of {PULL_UP / 1e6:.3g} Mohm passes the real pull-up's 0.17 uA into a line held",
        "* low. It stands in for the PMOS current source at model level.",
    ]
    for kind in ("row", "col"):
        for index in range(4):
            lines.append(f"rpull_{kind}{index} vdd {kind}_n{index} {PULL_UP:.6g}")
            lines.append(f"cline_{kind}{index} {kind}_n{index} 0 {LINE_CAP:.6g}")
    lines += ["", "* PIXELS AND PHOTOCURRENTS"]
    for address in range(16):
        row, column = divmod(address, 4)
        levels = [step[address] for step in currents]
        lines.append(f"N{address} pd{address} vth reset row_n{row} col_n{column} 0 pixel_{address}")
        lines.append(f"iph{address} 0 pd{address} pwl({pwl(levels, times)})")
    lines += [
        "",
        "* READOUT",
        "xreadout clk rst_n row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3",
        "+ valid addr3 addr2 addr1 addr0 count7 count6 count5 count4 count3 count2 count1 count0 0 readout_cosim",
        "",
        "* The output is interpolated onto a 10 ns grid to keep the data file small. The",
        "* readout outputs are read at the falling clock edge, where they are settled.",
        ".options method=gear reltol=1e-4 interp",
    ]
    vectors = ["v(clk)", "v(valid)"] + [f"v(addr{bit})" for bit in (3, 2, 1, 0)]
    vectors += [f"v(count{bit})" for bit in range(7, -1, -1)]
    vectors += [request_node(address) for address in range(16)]
    if inner:
        vectors += [f"v(pd{address})" for address in range(16)]
        vectors += [f"v(row_n{index})" for index in range(4)] + [f"v(col_n{index})" for index in range(4)]
    lines += [
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"tran {OUTPUT_STEP:.6g} {stop:.6g} 0 {STEP_CAP:.6g}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata spot.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(currents, stop, inner, run=RUN, step_time=STEP_TIME):
    run.mkdir(parents=True, exist_ok=True)
    for needed in (MODEL, OSDI, READOUT, ROOT / "build/readout_cosim.vvp"):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing, run make first")
    card = MODEL.read_text().strip()
    (run / "readout_cosim.spice").write_text(READOUT.read_text().replace("$ROOT", str(ROOT)))
    (run / "spot.sp").write_text(deck(currents, stop, inner, step_time))
    (run / "spot.dat").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / "spot.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "spot.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {run / 'spot.log'}")
    events.check_forward(run / "spot.log")
    return card, cpu


def bus_at(columns, prefix, width, times, level):
    value = np.zeros(len(times), dtype=int)
    for bit in range(width - 1, -1, -1):
        value = (value << 1) | (np.interp(times, columns["time"], columns[f"v({prefix}{bit})"]) > level)
    return value


def measure(columns, path):
    time = columns["time"]
    times = step_times(len(path))
    if time[-1] < times[-1][1] * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:.6g} s, before {times[-1][1]:.6g} s")

    # reports, read at the falling clock edge
    level = 0.5 * VDD
    reports = events.readout_reports(columns, edge="fall")

    # requests of each model pixel
    requests = {address: waveform.crossings(time, columns[request_node(address)], 0.5, "rise")
                for address in range(16)}
    phantoms = [(when, address) for when, address in reports
                if not np.any((requests[address] <= when) & (requests[address] > when - REPORT_WINDOW))]

    rows = []
    for centre, (start, stop) in zip(path, times):
        opened = start + SETTLE
        currents = spot_currents(centre)
        addresses = centroid.window_addresses(reports, opened, stop)
        fired = []
        for address, rises in requests.items():
            fired += [address] * int(np.count_nonzero((rises >= opened) & (rises < stop)))
        brightest = int(np.argmax(currents))
        counts = bus_at(columns, "count", 8, [opened, stop], level)
        weight = sum(currents)
        ideal = (sum(current * (address // 4) for address, current in enumerate(currents)) / weight,
                 sum(current * (address % 4) for address, current in enumerate(currents)) / weight)
        row = {
            "true": centre,
            "reports": len(addresses),
            "requests": len(fired),
            "brightest": brightest,
            "brightest_reports": addresses.count(brightest),
            "collisions": int(counts[1] - counts[0]),
            "saturated": bool(counts[1] == 255),
            "phantoms": sum(1 for when, _ in phantoms if opened <= when < stop),
            "unlit": sum(1 for address in addresses if currents[address] < 2 * BACKGROUND),
            "current_error": centroid.distance(ideal, centre),
            "request_error": centroid.distance(centroid.centroid(fired), centre) if fired else None,
            "centroid": None,
            "error": None,
            "shift": None,
        }
        if addresses:
            row["centroid"] = centroid.centroid(addresses)
            row["error"] = centroid.distance(row["centroid"], centre)
            if fired:
                row["shift"] = centroid.distance(row["centroid"], centroid.centroid(fired))
        rows.append(row)
    return rows, reports, phantoms


def table(rows):
    lines = [
        "| Step | True centre (row, column) | Centroid (row, column) | Error (px) | Reports | "
        "Brightest pixel reports | Unlit pixel reports | Requests | Collisions | Error of requests (px) | "
        "Error of currents (px) | Readout shift (px) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for index, row in enumerate(rows):
        measured = "none" if row["centroid"] is None else f"{row['centroid'][0]:.3f}, {row['centroid'][1]:.3f}"
        error = "none" if row["error"] is None else f"{row['error']:.3f}"
        request_error = "none" if row["request_error"] is None else f"{row['request_error']:.3f}"
        shift = "none" if row["shift"] is None else f"{row['shift']:.3f}"
        collisions = f"{row['collisions']}" + (" (counter saturated)" if row["saturated"] else "")
        lines.append(
            f"| {index} | {row['true'][0]:.2f}, {row['true'][1]:.2f} | {measured} | {error} | {row['reports']} | "
            f"{row['brightest_reports']} (address {row['brightest']}) | {row['unlit']} | {row['requests']} | "
            f"{collisions} | {request_error} | {row['current_error']:.3f} | {shift} |")
    return lines


def plot(rows, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.2, 4.4), dpi=100)
    for edge in np.arange(-0.5, 4.0, 1.0):
        axes.axhline(edge, color="0.75", linewidth=0.8)
        axes.axvline(edge, color="0.75", linewidth=0.8)
    true = np.array([row["true"] for row in rows])
    axes.plot(true[:, 1], true[:, 0], "o-", color="tab:blue", markersize=4, label="true centre")
    measured = np.array([row["centroid"] for row in rows if row["centroid"] is not None])
    if measured.size:
        axes.plot(measured[:, 1], measured[:, 0], "x", color="tab:red", markersize=7, label="centroid of reports")
    for row in rows:
        if row["centroid"] is not None:
            axes.plot([row["true"][1], row["centroid"][1]], [row["true"][0], row["centroid"][0]],
                      color="tab:red", linewidth=0.7)
    axes.set_xlim(-0.5, 3.5)
    axes.set_ylim(3.5, -0.5)
    axes.set_aspect("equal")
    axes.set_xticks(range(4))
    axes.set_yticks(range(4))
    axes.set_xlabel("column")
    axes.set_ylabel("row")
    axes.set_title(title, fontsize=8)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--positions", type=int, default=POSITIONS, help="run only the first positions")
    parser.add_argument("--inner", action="store_true", help="also save pd and the request lines")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args()

    path = spot_path()[:options.positions]
    stop = step_times(len(path))[-1][1]
    card, cpu = simulate([spot_currents(centre) for centre in path], stop, options.inner)
    rows, reports, phantoms = measure(waveform.load(RUN / "spot.dat"), path)

    errors = [row["error"] for row in rows if row["error"] is not None]
    failures = [index for index, row in enumerate(rows) if row["error"] is None]
    worst = centroid.worst(errors) if errors else None
    summary = [
        f"Model: {card}",
        f"Run: {len(path)} positions of {STEP_TIME * 1e6:.0f} us, the first {SETTLE * 1e6:.0f} us of each "
        f"skipped, {stop * 1e3:.4g} ms in all, ngspice CPU time {cpu:.1f} s.",
        f"Reports: {len(reports)}, of which {len(phantoms)} came from a pixel that had not requested "
        f"in the {REPORT_WINDOW * 1e6:.1f} us before.",
    ]
    if worst:
        summary.append(f"Largest error {worst[1]:.3f} px (step {worst[0]}), rms {centroid.rms(errors):.3f} px "
                       f"over {len(errors)} steps.")
    if failures:
        summary.append(f"Steps with no report: {' '.join(str(index) for index in failures)}.")
    text = "\n".join(table(rows) + [""] + summary) + "\n"
    TABLE.write_text(text)
    print(text, end="")

    if not options.no_plot:
        plot(rows, "make spot: Verilog-A pixel model at tt, co-simulated RTL readout")
    if failures or phantoms:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"spot: {error}", file=sys.stderr)
        sys.exit(1)
