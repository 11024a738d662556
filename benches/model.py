import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, model, pixel, waveform  # noqa: E402

PHOTOCURRENT = 1e-9
THRESHOLD = 0.25
LIGHT_ON = 1e-6
# The firing latch takes over well above half supply, and at the fast corner the
# comparator output turns back at 1.0 V, so its edge is read at 90% of the supply.
TRIGGER = 0.9
SINGLE_PIXEL = ROOT / "benches/single_pixel.spice"
PIXEL = ROOT / "cells/pixel.spice"
CARD = "pixel_fit.spice"
CARD_NAME = "pixel_fit"


class SimulationError(Exception):
    """An ngspice run that failed or left no data."""


# RUN FOLDER AND NETLISTS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def subcircuits(path):
    """Names of the subcircuits defined in a netlist file, lower case."""
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def included(text, base, defined):
    """A bench text with its .include lines made absolute, less the files that define a cell already given."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            path = (base / fields[1]).resolve()
            if subcircuits(path) & defined:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def section(text, title):
    """The lines under a capitalised comment heading, up to the next heading or blank line."""
    match = re.search(rf"^\* {title}\n((?:[^*\n].*\n)+)", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"no section {title!r} in {SINGLE_PIXEL.name}")
    return match[1]


def comparator_loads(bench, pixel_text):
    """Wire loads of the comparator and its output, and the gates that the output drives in the pixel."""
    instance = [line.split() for line in pixel_text.splitlines()
                if line.split() and line.split()[-1] == "comparator" and line[0] in "xX"]
    if len(instance) != 1:
        raise SimulationError("the pixel does not hold exactly one comparator")
    prefix = instance[0][0].lower()
    output = instance[0][3]

    def node(name):
        if name in ("0", "pd"):
            return name
        if name.startswith(f"xpixel.{prefix}."):
            return name[len("xpixel."):]
        if name == f"xpixel.{output}":
            return output
        return None

    lines = []
    for line in bench.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "cC" and fields[0].lower().startswith(("cwire", "ccouple")):
            first, second = node(fields[1]), node(fields[2])
            if first and second:
                lines.append(f"{fields[0]} {first} {second} {fields[3]}")

    gates = 0
    for line in pixel_text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[2] == output and "fet" in fields[5]:
            rail = "vdd" if "pfet" in fields[5] else "0"
            lines.append(f"xload_{fields[0]} {rail} {output} {rail} {rail} {' '.join(fields[5:])}")
            gates += 1
    if not gates:
        raise SimulationError(f"no gate on the comparator output {output}")
    return prefix, output, "\n".join(lines) + "\n"


# SIMULATION

def simulate(run, name, text, data):
    """Runs one deck in the run folder and returns the path of the data file it must write."""
    deck = run / f"{name}.sp"
    log = run / f"{name}.log"
    result_file = run / data
    result_file.unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    # The kit's diffusion resistor warns that its junction diodes' IKR is too small, which
    # only disables that high-injection term, so the time-step failure is matched in full.
    problems = [line for line in log.read_text().splitlines()
                if re.search(r"error|aborted|timestep too small|singular", line, re.IGNORECASE)]
    if status or problems or not result_file.is_file():
        detail = problems[0] if problems else f"exit status {status}"
        raise SimulationError(f"{deck.name}: {detail}, see {log}")
    return result_file


def control(saves, analysis, data):
    vectors = " ".join(saves)
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"save {vectors}\n{analysis}\nwrdata {data} {vectors}\n.endc\n.end\n")


def free_running(threshold, stop, cap):
    """Transient of a free-running pixel at a threshold, run from the external reset."""
    return f"alter vthreshold dc = {threshold}\ntran 2n {stop:.4g} 0 {cap:.4g}"


def single_pixel(header, netlist, current):
    """The single-pixel bench at a photocurrent, on the bias that the netlist defines."""
    defined = subcircuits(netlist)
    return (f".include {header}\n.include {netlist}\n.param iph={current}\n"
            + included(SINGLE_PIXEL.read_text(), SINGLE_PIXEL.parent, defined))


def free_deck(header, netlist, current=PHOTOCURRENT, threshold=THRESHOLD, stop=50e-6, cap=10e-9):
    return ("pucsunspike model check, free-running single pixel\n"
            + single_pixel(header, netlist, current)
            + control(["v(vdd)", "v(row_n)"], free_running(threshold, stop, cap), "free.dat"))


def transistor_decks(header, netlist):
    bench = SINGLE_PIXEL.read_text()
    prefix, output, loads = comparator_loads(bench, PIXEL.read_text())

    # The single pixel is the schematic with the drawn array's wire loads. The extracted
    # array would cost about 48 s of expansion before each run. A 2 ns step cap moved the
    # rate by 0.03% and the fitted parameters by under 0.3% at tt.
    pixel_saves = ["v(vdd)", "v(pd)", "v(row_n)", "v(xpixel.gate)", f"v(xpixel.{output})"]
    release = ("pucsunspike model fit, pd ramp and first firing after the external reset\n"
               + single_pixel(header, netlist, PHOTOCURRENT)
               + control(pixel_saves, "tran 2n 16u 0 10n", "release.dat"))

    comparator_head = (f".include {header}\n.include {netlist}\n"
                       + f".include {ROOT / 'cells/comparator.spice'}\n"
                       + f".include {ROOT / 'benches/photodiode.spice'}\n"
                       + section(bench, "SUPPLY AND THRESHOLD")
                       + "xbias vbp vbn_s vbp_s vbn_w vbp_pu vdd 0 bias\n"
                       + f"{prefix} pd vth {output} vbp vbn_s vbp_s vdd 0 comparator\n" + loads)
    # The photodiode is dark at the operating point, so pd starts at 0 V with no reset device.
    ramp = ("pucsunspike model fit, comparator on a 1 nA ramp of pd\n" + comparator_head
            + "xpd pd 0 photodiode iph=0\n"
            + f"ilight 0 pd pwl(0 0 {LIGHT_ON} 0 {LIGHT_ON + 1e-9} {PHOTOCURRENT})\n"
            + control(["v(vdd)", "v(pd)", f"v({output})"], "tran 2n 12u 0 10n", "ramp.dat"))
    sweep = ("pucsunspike model fit, comparator trip point\n" + comparator_head
             + "vinput pd 0 dc 0\n"
             + control([f"v({output})"], f"dc vinput {THRESHOLD - 0.1} {THRESHOLD + 0.1} 0.25m",
                       "sweep.dat"))
    return {"release": release, "ramp": ramp, "sweep": sweep, "free": free_deck(header, netlist)}, output


def model_deck(header, current=PHOTOCURRENT, threshold=THRESHOLD, stop=50e-6, cap=10e-9):
    """The model in the single pixel's supply, threshold and reset, with resistive line pull-ups."""
    bench = SINGLE_PIXEL.read_text()
    return ("pucsunspike model, free-running pixel\n"
            + f".include {header}\n.include {CARD}\n"
            + section(bench, "SUPPLY AND THRESHOLD") + section(bench, "EXTERNAL RESET")
            + f"iphoto 0 pd dc {current}\n"
            + f"npixel pd vth reset row_n col_n 0 {CARD_NAME}\n"
            + "rpull_row vdd row_n 1meg\ncrow row_n 0 50f\nrpull_col vdd col_n 1meg\nccol col_n 0 50f\n"
            + control(["v(vdd)", "v(pd)", "v(row_n)"], free_running(threshold, stop, cap), "model.dat"))


# FITS

def rate(columns):
    """Rate from the request falls after the first, over three periods or more."""
    half = 0.5 * columns["v(vdd)"][-1]
    falls = waveform.crossings(columns["time"], columns["v(row_n)"], half, "fall")
    if falls.size < 4:
        raise MeasureError(f"{falls.size} requests give fewer than three periods")
    return pixel.interval_rate(falls, "all")


def fit(files, output):
    released = waveform.load(files["release"])
    t = released["time"]
    supply = released["v(vdd)"][-1]
    half = 0.5 * supply
    trigger = TRIGGER * supply
    release = waveform.crossings(t, released["v(xpixel.gate)"], half, "fall")
    if not release.size:
        raise MeasureError("the external reset never releases pd")
    # A self-reset restarts pd about 5 mV above the level after the external reset (tt),
    # which reads the model about 1% slow.
    slope, v_reset = model.ramp_fit(t, released["v(pd)"], release[0], THRESHOLD)
    latch, dead, width = model.first_firing(t, released[f"v(xpixel.{output})"], released["v(xpixel.gate)"],
                                            released["v(row_n)"], trigger, half, release[0])

    swept = waveform.load(files["sweep"], scale="v-sweep")
    trip = model.trip_level(swept["v-sweep"], swept[f"v({output})"], trigger)

    # The comparator draws charge from pd near its trip point, so pd falls behind its fitted
    # line there. Reading the trip on the line puts that charge into the offset, where it
    # scales with the photocurrent as it does in the pixel.
    ramped = waveform.load(files["ramp"])
    level, delay = model.ramp_trip(ramped["time"], ramped["v(pd)"], ramped[f"v({output})"],
                                   LIGHT_ON, trip, THRESHOLD, trigger)

    values = {"cpd": PHOTOCURRENT / slope, "v_reset": v_reset, "offset": level - THRESHOLD,
              "t_delay": delay + latch, "t_dead": dead, "t_width": width}
    return values, trip, latch


def main():
    run = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")

    decks, output = transistor_decks(header, netlist)
    files = {name: simulate(run, name, text, f"{name}.dat") for name, text in decks.items()}
    values, trip, latch = fit(files, output)
    (run / CARD).write_text(model.model_card(CARD_NAME, values))
    schematic = rate(waveform.load(files["free"]))
    behavioural = rate(waveform.load(simulate(run, "model", model_deck(header), "model.dat")))

    print(f"cpd_ff = {values['cpd'] * 1e15:.4g}")
    print(f"v_reset_mv = {values['v_reset'] * 1e3:.4g}")
    print(f"trip_mv = {(trip - THRESHOLD) * 1e3:.4g}")
    print(f"offset_mv = {values['offset'] * 1e3:.4g}")
    print(f"t_delay_ns = {values['t_delay'] * 1e9:.4g}")
    print(f"t_latch_ns = {latch * 1e9:.4g}")
    print(f"t_dead_ns = {values['t_dead'] * 1e9:.4g}")
    print(f"t_width_ns = {values['t_width'] * 1e9:.4g}")
    print(f"rate_schematic_khz = {schematic / 1e3:.5g}")
    print(f"rate_model_khz = {behavioural / 1e3:.5g}")
    print(f"rate_error_pct = {model.error_pct(behavioural, schematic):.3g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
