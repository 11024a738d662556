import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spot  # noqa: E402
from meas import events, waveform  # noqa: E402

# One pixel lit ever brighter on the dark array, through the readout. A request is
# resolved when the readout reports it, which needs an idle sample before the next.
PIXEL = 5
CURRENTS = [1e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9, 20e-9, 50e-9]
STEP_TIME = 60e-6
RUN = ROOT / "build/resolve"


def main():
    steps = [[spot.BACKGROUND] * 16 for _ in CURRENTS]
    for step, current in zip(steps, CURRENTS):
        step[PIXEL] = current
    times = spot.step_times(len(steps), STEP_TIME)
    card, cpu = spot.simulate(steps, times[-1][1], False, run=RUN, step_time=STEP_TIME)

    columns = waveform.load(RUN / "spot.dat")
    reports = events.readout_reports(columns, edge="fall")
    requests = waveform.crossings(columns["time"], columns[spot.request_node(PIXEL)], 0.5, "rise")

    print(f"Model: {card}")
    print(f"Run: {len(CURRENTS)} steps of {STEP_TIME * 1e6:.0f} us, ngspice CPU time {cpu:.1f} s.")
    # A request counts as reported when a report of its pixel follows it within the
    # report window, so a request at the end of a step is not lost to the next one.
    mine = np.array([when for when, address in reports if address == PIXEL])
    print("| Photocurrent (nA) | Requests | Reported | Other reports |")
    print("|---|---|---|---|")
    for current, (start, stop) in zip(CURRENTS, times):
        opened = start + spot.SETTLE
        fired = requests[(requests >= opened) & (requests < stop)]
        reported = sum(1 for when in fired if np.any((mine > when) & (mine <= when + spot.REPORT_WINDOW)))
        others = sum(1 for when, address in reports if opened <= when < stop and address != PIXEL)
        print(f"| {current * 1e9:g} | {fired.size} | {reported} | {others} |")


if __name__ == "__main__":
    main()
