import numpy as np
import pytest

from meas import MeasureError, events, pixel, waveform

# SYNTHETIC PIXEL

PERIOD = 10e-6
WIDTH = 400e-9
DELAY = 200e-9
VTH = 0.25


def sawtooth(periods=5, step=1e-9, period=PERIOD):
    """pd crosses VTH DELAY before each period ends; the request is low for WIDTH from there."""
    t = np.arange(0.0, periods * period, step)
    phase = np.mod(t, period)
    pd = VTH * phase / (period - DELAY)
    req = np.where((phase < WIDTH) & (t >= period), 0.0, 1.8)
    return t, pd, req


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert waveform.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_refuse_bad_edge_and_short_input():
    with pytest.raises(MeasureError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        waveform.crossings([0], [0], 0.5, "rise")


def test_rate_of_known_sawtooth():
    t, _, req = sawtooth()
    falls = waveform.crossings(t, req, 0.9, "fall")
    assert pixel.interval_rate(falls, "all") == pytest.approx(1 / PERIOD, rel=1e-3)
    assert pixel.interval_rate(falls, "first") == pytest.approx(1 / PERIOD, rel=1e-3)


def test_first_interval_differs_from_mean():
    edges = [1e-6, 11e-6, 16e-6, 21e-6]
    assert pixel.interval_rate(edges, "first") == pytest.approx(1e5)
    assert pixel.interval_rate(edges, "all") == pytest.approx(3 / 20e-6)
    assert pixel.interval_rate(edges[::-1], "first") == pytest.approx(1e5)


def test_rate_needs_two_intervals():
    with pytest.raises(MeasureError):
        pixel.interval_rate([1e-6, 11e-6], "all")
    with pytest.raises(MeasureError):
        pixel.interval_rate([], "first")
    with pytest.raises(MeasureError):
        pixel.interval_rate([1e-6, 2e-6, 3e-6], "median")


def test_delay_of_known_sawtooth():
    t, pd, req = sawtooth()
    result = pixel.delays(t, pd, req, VTH, 0.9)
    assert max(result) == pytest.approx(DELAY, abs=5e-9)


def test_delay_is_from_rise_of_pd_to_fall_of_request():
    t, pd, req = sawtooth()
    assert max(pixel.delays(t, pd, req, 0.1, 0.9)) > DELAY * 1.5
    with pytest.raises(MeasureError):
        pixel.delays(t, pd, np.full_like(t, 1.8), VTH * 0.999, 0.9)


def test_low_width_of_known_pulses():
    t, _, req = sawtooth()
    widths = pixel.low_widths(t, req, 0.9)
    assert len(widths) == 4
    assert min(widths) == pytest.approx(WIDTH, abs=2e-9)
    assert max(widths) == pytest.approx(WIDTH, abs=2e-9)


def test_low_width_is_not_the_high_time():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 3), 0.0, 1.0) * np.where((t > 6) & (t < 9), 0.0, 1.0)
    assert pixel.low_widths(t, v, 0.5) == pytest.approx([1.0, 3.0], abs=0.02)
    assert pixel.low_widths(t, 1 - v, 0.5) == pytest.approx([3.0], abs=0.02)


def test_low_width_needs_a_complete_pulse():
    t = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        pixel.low_widths(t, np.where(t > 5, 0.0, 1.0), 0.5)


def test_reset_levels_read_pd_after_the_gate_falls():
    t = np.linspace(0, 10e-6, 10001)
    gate = np.where(((t > 1e-6) & (t < 2e-6)) | ((t > 5e-6) & (t < 6e-6)), 3.3, 0.0)
    pd = np.where(t < 4e-6, -0.012, -0.004)
    levels = pixel.reset_levels(t, pd, gate, 1.0, 100e-9)
    assert levels == pytest.approx([-0.012, -0.004], abs=1e-6)
    assert min(levels) == pytest.approx(-0.012, abs=1e-6)
    assert min(levels[::-1]) == pytest.approx(-0.012, abs=1e-6)
    with pytest.raises(MeasureError):
        pixel.reset_levels(t, pd, np.zeros_like(t), 1.0, 100e-9)


def test_reset_times_of_known_sawtooth():
    t, pd, _ = sawtooth()
    found = pixel.reset_times(t, pd, VTH)
    assert found == pytest.approx([PERIOD, 2 * PERIOD, 3 * PERIOD, 4 * PERIOD], abs=1e-9)


def ramp(points, step=1e-9):
    """Piecewise linear pd through (time, volts) points."""
    times, volts = zip(*points)
    t = np.arange(0.0, times[-1], step)
    return t, np.interp(t, times, volts)


def test_reset_needs_a_rise_past_three_quarters():
    t, pd = ramp([(0, 0), (1e-6, 0.8 * VTH), (1.1e-6, 0), (2e-6, 0.7 * VTH), (2.1e-6, 0), (3e-6, 0)])
    assert pixel.reset_times(t, pd, VTH) == pytest.approx([1.1e-6 - 0.25 * 0.1e-6 / 0.8], abs=1e-9)


def test_reset_needs_a_fall_past_one_quarter():
    t, pd = ramp([(0, 0), (1e-6, VTH), (1.1e-6, 0.3 * VTH), (2e-6, VTH), (2.1e-6, 0.2 * VTH), (3e-6, 0.2 * VTH)])
    assert len(pixel.reset_times(t, pd, VTH)) == 1
    assert pixel.reset_times(t, pd, VTH)[0] > 2e-6


def test_kick_from_a_neighbour_is_not_a_reset():
    # pd rises slowly past VTH / 4, is kicked below it and carries on to a real reset
    t, pd = ramp([(0, 0), (4e-6, 0.4 * VTH), (4.01e-6, 0.1 * VTH), (9e-6, VTH), (9.1e-6, 0), (10e-6, 0)])
    found = pixel.reset_times(t, pd, VTH)
    assert found == pytest.approx([9.075e-6], abs=1e-9)


def test_pd_that_starts_high_can_reset_at_once():
    t, pd = ramp([(0, 0.8 * VTH), (1e-6, 0.8 * VTH), (1.1e-6, 0), (2e-6, 0)])
    assert len(pixel.reset_times(t, pd, VTH)) == 1
    t, pd = ramp([(0, 0.7 * VTH), (1e-6, 0.7 * VTH), (1.1e-6, 0), (2e-6, 0)])
    assert len(pixel.reset_times(t, pd, VTH)) == 0


@pytest.mark.parametrize("t, pd", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.1]),
    ([0.0, 1e-9], [0.0, 0.1, 0.2]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.2]),
    ([0.0, np.nan, 2e-9], [0.0, 0.1, 0.2]),
    ([0.0], [0.2]),
    ([0.0, 2e-9, 1e-9], [0.2, 0.0, 0.1]),
])
def test_reset_times_refuse_garbled_input(t, pd):
    with pytest.raises(MeasureError):
        pixel.reset_times(t, pd, VTH)


# RESET AND REQUEST PAIRING

END = 41e-6
RESETS = [1e-6, 11e-6, 21e-6, 31e-6]


def train(resets=RESETS, lag=20e-9, width=400e-9):
    falls = [reset + lag for reset in resets]
    return list(resets), falls, [fall + width for fall in falls]


def test_clean_train_pairs():
    assert pixel.pairing_errors(*train(), END) == 0
    resets, falls, rises = train(lag=-100e-9)
    assert pixel.pairing_errors(resets, falls, rises, END) == 0


def test_dropped_request_and_lonely_request():
    resets, falls, rises = train()
    assert pixel.pairing_errors(resets, falls[:2] + falls[3:], rises[:2] + rises[3:], END) == 1
    assert pixel.pairing_errors(resets[:2] + resets[3:], falls, rises, END) == 1


def test_request_far_from_its_reset_is_two_errors():
    resets, falls, rises = train(lag=-600e-9)
    assert pixel.pairing_errors(resets[:1], falls[:1], rises[:1], END) == 2


def test_two_requests_for_one_reset():
    resets, falls, rises = train()
    falls = falls[:1] + [1.45e-6] + falls[1:]
    rises = rises[:1] + [1.85e-6] + rises[1:]
    assert pixel.pairing_errors(resets, falls, rises, END) == 1


def test_one_request_for_two_resets():
    resets, falls, rises = train()
    resets = resets[:1] + [1.4e-6] + resets[1:]
    assert pixel.pairing_errors(resets, falls, rises, END) == 1


@pytest.mark.parametrize("first, second", [(200e-9, 1.2e-6), (1.2e-6, 200e-9)])
def test_request_width_out_of_range(first, second):
    resets, falls, rises = train()
    rises[1] = falls[1] + first
    assert pixel.pairing_errors(resets, falls, rises, END) == 1
    rises[2] = falls[2] + second
    assert pixel.pairing_errors(resets, falls, rises, END) == 2


def test_width_limits_are_inclusive():
    resets, falls, rises = train()
    rises[0] = falls[0] + 260e-9
    rises[1] = falls[1] + 0.99e-6
    assert pixel.pairing_errors(resets, falls, rises, END) == 0


def test_open_request_at_the_end():
    resets, falls, rises = train(RESETS + [40.5e-6])
    assert pixel.pairing_errors(resets, falls, rises[:-1], END) == 0
    resets, falls, rises = train(RESETS + [39.5e-6])
    assert pixel.pairing_errors(resets, falls, rises[:-1], END) == 1


def test_partner_at_the_end_may_still_come():
    resets, falls, rises = train()
    assert pixel.pairing_errors(resets + [40.5e-6], falls, rises, END) == 0
    assert pixel.pairing_errors(resets + [39.5e-6], falls, rises, END) == 1
    assert pixel.pairing_errors(resets, falls + [40.5e-6], rises + [40.9e-6], END) == 0
    assert pixel.pairing_errors(resets, falls + [39.5e-6], rises + [39.9e-6], END) == 1


def test_swapped_request_edges_are_caught():
    resets, falls, rises = train()
    with pytest.raises(MeasureError):
        pixel.pairing_errors(resets, rises, falls, END)
    # with the first edge lost the swap alternates, and every high time is too long
    assert pixel.pairing_errors(resets, rises[:-1], falls[1:], END) >= 3


@pytest.mark.parametrize("change", ["unsorted", "nan", "late", "double_fall", "extra_rise"])
def test_pairing_refuses_garbled_input(change):
    resets, falls, rises = train()
    end = END
    if change == "unsorted":
        resets[1], resets[2] = resets[2], resets[1]
    elif change == "nan":
        falls[2] = float("nan")
    elif change == "late":
        end = 20e-6
    elif change == "double_fall":
        rises = rises[:1] + rises[2:]
    elif change == "extra_rise":
        rises = rises + [40e-6, 40.5e-6]
    with pytest.raises(MeasureError):
        pixel.pairing_errors(resets, falls, rises, end)


# READOUT EVENTS

def clocked(addresses, period=100e-9, step=5e-9):
    """A clock with valid and address bits that change at the falling edge."""
    cycles = len(addresses)
    t = np.arange(0.0, cycles * period, step)
    index = np.minimum((t / period).astype(int), cycles - 1)
    clk = np.where(np.mod(t, period) < period / 2, 0.0, 1.8)
    valid = np.array([0.0 if addresses[i] is None else 1.8 for i in index])
    bits = []
    for bit in (3, 2, 1, 0):
        bits.append(np.array([0.0 if addresses[i] is None else 1.8 * ((addresses[i] >> bit) & 1) for i in index]))
    return t, clk, valid, bits


def test_decode_reads_msb_first():
    t, clk, valid, bits = clocked([None, 5, None, 10, 9, None])
    found = [address for _, address in events.decode(t, clk, valid, bits, 0.9)]
    assert found == [5, 10, 9]
    found = [address for _, address in events.decode(t, clk, valid, bits[::-1], 0.9)]
    assert found == [10, 5, 9]


def test_decode_needs_four_bits_and_a_clock():
    t, clk, valid, bits = clocked([None, 5, None])
    with pytest.raises(MeasureError):
        events.decode(t, clk, valid, bits[:3], 0.9)
    with pytest.raises(MeasureError):
        events.decode(t, np.zeros_like(t), valid, bits, 0.9)


def test_function_errors_count_missing_and_phantom():
    lit = [5, 6, 9, 10]
    assert events.function_errors([5, 6, 9, 10, 5, 6, 9, 10], lit) == 0
    assert events.function_errors([5, 6, 9, 10, 5, 6, 9], lit) == 1
    assert events.function_errors([5, 6, 9, 10, 5, 6, 9, 10, 0, 0], lit) == 2
    assert events.function_errors([], lit) == 4
    with pytest.raises(MeasureError):
        events.function_errors([16], lit)


def test_scan_errors_match_the_last_reset():
    resets = {5: [1e-6], 6: [2e-6], 9: [3e-6]}
    good = [(1.3e-6, 5), (2.3e-6, 6), (3.3e-6, 9)]
    assert events.scan_errors(good, resets) == 0
    swapped = [(1.3e-6, 5), (2.3e-6, 9), (3.3e-6, 6)]
    assert events.scan_errors(swapped, resets) == 4
    assert events.scan_errors(good[:2], resets) == 1
    assert events.scan_errors([(0.5e-6, 5)] + good, resets) == 1
    with pytest.raises(MeasureError):
        events.scan_errors(good, {})


def test_scan_errors_count_a_silent_pixel():
    resets = {5: [1e-6], 6: [2e-6], 9: []}
    good = [(1.3e-6, 5), (2.3e-6, 6)]
    assert events.scan_errors(good, resets) == 1
    assert events.scan_errors(good, {**resets, 10: []}) == 2


def test_readout_reports_and_final_count():
    t, clk, valid, bits = clocked([None, 5, None, 10, 9, None])
    columns = {"time": t, "v(clk)": clk, "v(valid)": valid}
    columns.update({f"v(addr{bit})": values for bit, values in zip((3, 2, 1, 0), bits)})
    assert [address for _, address in events.readout_reports(columns)] == [5, 10, 9]
    for bit in range(8):
        columns[f"v(count{bit})"] = np.full_like(t, 1.8 * ((6 >> bit) & 1))
    assert events.final_value(columns, "count", 8) == 6
    del columns["v(count7)"]
    with pytest.raises(MeasureError):
        events.final_value(columns, "count", 8)
    del columns["v(addr0)"]
    with pytest.raises(MeasureError):
        events.readout_reports(columns)



def test_readout_reports_at_the_falling_edge():
    # the inverted clock falls where the plain one rises, mid-cycle, so the same
    # addresses come out at the same times
    t, clk, valid, bits = clocked([None, 5, None, 10, 9, None])
    plain = {"time": t, "v(clk)": clk, "v(valid)": valid}
    plain.update({f"v(addr{bit})": values for bit, values in zip((3, 2, 1, 0), bits)})
    inverted = dict(plain, **{"v(clk)": 1.8 - clk})
    rising = events.readout_reports(plain)
    falling = events.readout_reports(inverted, edge="fall")
    assert [address for _, address in falling] == [5, 10, 9]
    assert [when for when, _ in falling] == pytest.approx([when for when, _ in rising])
    # the clock steps between samples 5 ns apart, so each edge interpolates 2.5 ns early
    assert [when for when, _ in falling] == pytest.approx([147.5e-9, 347.5e-9, 447.5e-9])
    with pytest.raises(MeasureError):
        events.readout_reports(plain, edge="both")

# CO-SIMULATION LOG

def test_check_forward_passes_a_clean_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: pucsunspike array\nNo. of Data Rows : 33354\n")
    events.check_forward(log)


@pytest.mark.parametrize("line", [
    "Error: time reversal (1.0330812e-05->1.033e-05) in Icarus Shim VPI!",
    "time reversal in Icarus Shim VPI",
])
def test_check_forward_fails_a_reversed_run(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: pucsunspike array\n{line}\nNo. of Data Rows : 33354\n")
    with pytest.raises(MeasureError, match="backwards"):
        events.check_forward(log)


def test_check_forward_fails_a_missing_or_empty_log(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice log"):
        events.check_forward(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasureError):
        events.check_forward(tmp_path / "run.log")

# WRDATA FILES

def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(pd) v(req)\n 0.0 0.0 1.8\n 1e-9 0.01 1.7\n")
    data = waveform.load(path)
    assert data["v(pd)"] == pytest.approx([0.0, 0.01])
    assert data["v(req)"] == pytest.approx([1.8, 1.7])


@pytest.mark.parametrize("text", [
    "",
    " time v(pd)\n 0.0 0.0\n",
    " time v(pd)\n 0.0 0.0\n 1e-9\n",
    " time v(pd)\n 0.0 0.0\n 1e-9 abc\n",
    " time v(pd)\n 0.0 0.0\n 1e-9 nan\n",
    " v(a) v(pd)\n 0.0 0.0\n 1e-9 1\n",
    " time v(pd)\n 1e-9 0.0\n 0.0 1\n",
])
def test_load_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.load(path)


def test_load_run_reads_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.dat").write_text(" time v(pd)\n 0.0 0.0\n 1e-9 0.02\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.load_run("run.dat")["v(pd)"] == pytest.approx([0.0, 0.02])
    with pytest.raises(MeasureError):
        waveform.load_run("absent.dat")


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waveform.load(tmp_path / "absent.dat")


def test_request_rate_reads_the_named_line():
    t, _, req = sawtooth()
    columns = {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(row_n)": req, "v(col_n)": np.full_like(t, 1.8)}
    assert pixel.request_rate(columns, "v(row_n)", "all") == pytest.approx(1 / PERIOD, rel=1e-3)
    with pytest.raises(MeasureError):
        pixel.request_rate(columns, "v(col_n)", "all")
    with pytest.raises(KeyError):
        pixel.request_rate(columns, "v(pd)", "all")


def pixel_run(gate_starts, line_falls, width=400e-9, end=40e-6, step=1e-9):
    """Sampled gate and request line: gate high 150 ns from each start, line low for width."""
    time = np.arange(0.0, end, step)
    gate = np.zeros_like(time)
    line = np.full_like(time, 1.8)
    for start in gate_starts:
        gate[(time >= start) & (time < start + 150e-9)] = 1.8
    for fall in line_falls:
        line[(time >= fall) & (time < fall + width)] = 0.0
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "gate": gate, "row": line, "col": line.copy()}


def test_run_pairing_counts_both_lines():
    clean = pixel_run(RESETS, [reset + 5e-9 for reset in RESETS])
    assert pixel.run_pairing_errors(clean, "gate", ("row", "col")) == 0
    dropped = pixel_run(RESETS, [reset + 5e-9 for reset in RESETS[:3]])
    assert pixel.run_pairing_errors(dropped, "gate", ("row", "col")) == 2
    short = pixel_run(RESETS, [reset + 5e-9 for reset in RESETS], width=200e-9)
    assert pixel.run_pairing_errors(short, "gate", ("row", "col")) == 8


def test_run_pairing_needs_its_columns():
    run = pixel_run(RESETS, RESETS)
    del run["col"]
    with pytest.raises(KeyError):
        pixel.run_pairing_errors(run, "gate", ("row", "col"))


# LINES ACTIVE AFTER POWER-UP

def test_active_lines_counts_lows_after_start():
    t = np.linspace(0.0, 10e-6, 101)
    high = np.full_like(t, 1.8)
    early = np.where(t < 2e-6, 0.0, 1.8)
    pulse = np.where((t > 6e-6) & (t < 6.5e-6), 0.0, 1.8)
    held = np.where(t > 8e-6, 0.0, 1.8)
    assert pixel.active_lines(t, [high, early, pulse, held], 0.9, 3e-6) == 2
    assert pixel.active_lines(t, [held, pulse, early, high], 0.9, 3e-6) == 2
    assert pixel.active_lines(t, [early], 0.9, 1e-6) == 1
    assert pixel.active_lines(t, [high, high], 0.9, 0.0) == 0


def test_active_lines_is_not_fooled_by_a_high_pulse():
    t = np.linspace(0.0, 10e-6, 101)
    low_pulse_inverted = np.where((t > 6e-6) & (t < 6.5e-6), 1.8, 0.9 + 1e-3)
    assert pixel.active_lines(t, [low_pulse_inverted], 0.9, 3e-6) == 0


@pytest.mark.parametrize("t, lines, start", [
    (np.linspace(0, 1e-6, 11), [np.ones(10)], 0.5e-6),
    (np.linspace(0, 1e-6, 11), [np.full(11, np.nan)], 0.5e-6),
    (np.linspace(0, 1e-6, 11), [np.ones(11)], 2e-6),
    (np.linspace(0, 1e-6, 11), [], 0.5e-6),
    (np.linspace(1e-6, 0, 11), [np.ones(11)], 0.5e-6),
])
def test_active_lines_refuse_garbled_input(t, lines, start):
    with pytest.raises(MeasureError):
        pixel.active_lines(t, lines, 0.9, start)
