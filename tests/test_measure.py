import math

import pytest

import alkid_measure as measure


# BURST LATENCY

def test_worst_latency_is_the_largest_in_both_orders():
    assert measure.worst_latency([410.0, 530.5, 470.0, 395.0]) == 530.5
    assert measure.worst_latency([395.0, 470.0, 530.5, 410.0]) == 530.5


def test_worst_latency_is_none_when_one_start_never_flags():
    assert measure.worst_latency([410.0, None, 470.0, 395.0]) is None


@pytest.mark.parametrize("values", [[], [410.0, -3.0], [410.0, math.nan]])
def test_worst_latency_refuses_bad_input(values):
    with pytest.raises(measure.MeasureError):
        measure.worst_latency(values)


# SQUARE-LAW TRIP

def test_trip_of_an_exact_square_law():
    # V = 22 (a^2 - 0.049^2), so the trip is 49 mV with no offset
    amplitudes = [0.040, 0.049, 0.060]
    volts = [22 * (a * a - 0.049 ** 2) for a in amplitudes]
    assert measure.square_law_trip(amplitudes, volts) == pytest.approx(0.049, rel=1e-9)


def test_trip_moves_up_with_a_positive_latch_offset():
    amplitudes = [0.040, 0.060]
    volts = [22 * (a * a - 0.049 ** 2) for a in amplitudes]
    with_offset = measure.square_law_trip(amplitudes, volts, offset_volts=0.003)
    assert with_offset == pytest.approx(math.sqrt(0.049 ** 2 + 0.003 / 22), rel=1e-9)
    assert with_offset > 0.049


def test_trip_is_not_fooled_by_a_factor_of_two_in_amplitude():
    amplitudes = [0.040, 0.060]
    volts = [22 * (a * a - 0.049 ** 2) for a in amplitudes]
    doubled = measure.square_law_trip([2 * a for a in amplitudes], volts)
    assert doubled == pytest.approx(0.098, rel=1e-9)


def test_shifted_code_trip_matches_a_full_fit():
    # Same slope at both codes, 3 mV less of DAC charge at the lower code
    slope = 22.0
    amplitudes = [0.040, 0.060]
    lower = [slope * (a * a - 0.049 ** 2) + 0.003 for a in amplitudes]
    expected = measure.square_law_trip(amplitudes, lower)
    assert measure.shifted_code_trip(slope, 0.060, lower[1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("amplitudes, volts", [
    ([0.04], [0.01]),
    ([0.04, 0.04], [0.01, 0.02]),
    ([0.04, 0.06], [0.02, 0.01]),
    ([0.04, 0.06, 0.05], [0.01, 0.02]),
])
def test_trip_refuses_bad_input(amplitudes, volts):
    with pytest.raises(measure.MeasureError):
        measure.square_law_trip(amplitudes, volts)


# LATCH OFFSET STAIRCASE

def staircase_records(offset, coarse_low=-0.016, coarse_step=0.004, steps=9, high=1.2):
    """Records as trip.py's deck writes them, for a latch that turns high once INT exceeds HOLD by offset."""
    lines = []
    windows = [coarse_low + index * coarse_step for index in range(steps)]
    for window in windows:
        lines.append(f"stage = coarse window_v = {window:.6e} decision = {high if window > offset else 0.0:.4e}")
    turn = next(index for index, window in enumerate(windows) if window > offset)
    fine_low = windows[turn - 1]
    for index in range(steps):
        window = fine_low + index * coarse_step / (steps - 1)
        lines.append(f"stage = fine window_v = {window:.6e} decision = {high if window > offset else 0.0:.4e}")
    return measure.records("\n".join(lines), "stage")


@pytest.mark.parametrize("offset", [0.0031, -0.0047, 0.0])
def test_staircase_finds_the_offset_to_half_a_fine_step(offset):
    assert measure.staircase_offset(staircase_records(offset), 0.6) == pytest.approx(offset, abs=0.00025 + 1e-9)


def test_staircase_sign_follows_the_offset():
    assert measure.staircase_offset(staircase_records(0.006), 0.6) > 0.005
    assert measure.staircase_offset(staircase_records(-0.006), 0.6) < -0.005


def step_records(offset, low=-0.007, step=0.001, steps=14, high=1.2):
    windows = [low + index * step for index in range(steps)]
    lines = [f"stage = step window_v = {window:.6e} decision = {high if window > offset else 0.0:.4e}" for window in windows]
    return measure.records("\n".join(lines), "stage")


@pytest.mark.parametrize("offset", [0.0031, -0.0047, 0.0, -0.00649])
def test_step_staircase_finds_the_offset_to_half_a_step(offset):
    assert measure.step_offset(step_records(offset), 0.6) == pytest.approx(offset, abs=0.0005 + 1e-9)


@pytest.mark.parametrize("offset", [0.0075, -0.0081])
def test_step_staircase_outside_its_span_fails(offset):
    with pytest.raises(measure.MeasureError):
        measure.step_offset(step_records(offset), 0.6)


def test_step_staircase_with_a_wide_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_offset(step_records(0.001, step=0.004, steps=5), 0.6)


def test_staircase_outside_the_span_fails():
    records = measure.records("\n".join(f"stage = coarse window_v = {-0.016 + 0.004 * index} decision = 1.2" for index in range(9)), "stage")
    with pytest.raises(measure.MeasureError):
        measure.staircase_offset(records, 0.6)


def test_staircase_that_turns_twice_fails():
    with pytest.raises(measure.MeasureError):
        measure.turning_step([0.0, 0.001, 0.002, 0.003], [False, True, False, True])


def test_staircase_without_its_fine_stage_fails():
    records = [record for record in staircase_records(0.003) if record["stage"] == "coarse"]
    with pytest.raises(measure.MeasureError):
        measure.staircase_offset(records, 0.6)


def test_staircase_refuses_a_garbled_record():
    records = staircase_records(0.003)
    records[3]["decision"] = "high"
    with pytest.raises(measure.MeasureError):
        measure.staircase_offset(records, 0.6)


def test_decibels_sign():
    assert measure.decibels(0.049 * 10 ** (1.5 / 20), 0.049) == pytest.approx(1.5)
    assert measure.decibels(0.049, 0.049 * 10 ** (1.5 / 20)) == pytest.approx(-1.5)
    with pytest.raises(measure.MeasureError):
        measure.decibels(0.0, 0.049)


# NGSPICE RUNS

def test_run_ngspice_passes_a_clean_deck(tmp_path):
    measure.run_ngspice(tmp_path, "clean", "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in (tmp_path / "clean.log").read_text()


def test_run_ngspice_fails_on_an_error(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(tmp_path, "broken", "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n")


# SETTLING AFTER RELEASE

def exponential_file(path, tau=50e-9, stop=2e-6, step=0.2e-9, frequency=25e6, amplitude=0.2, names=None):
    """A pdrel waveform file: every bias node and VG's swing approach their finals with one time constant."""
    names = names or ["v(xdut.vg)", *measure.BANDS]
    rows = [" ".join(["time", *names])]
    count = round(stop / step)
    for index in range(count + 1):
        time = index * step
        approach = 1 - math.exp(-time / tau)
        values = []
        for name in names:
            if name == "v(xdut.vg)":
                values.append(0.6 + amplitude * approach * math.sin(2 * math.pi * frequency * time))
            else:
                values.append(0.5 * approach)
        rows.append(" ".join(f"{value:.9e}" for value in [time, *values]))
    path.write_text("\n".join(rows) + "\n")


def test_settled_at_matches_an_exponential():
    tau = 40e-9
    times = [index * 0.2e-9 for index in range(10001)]
    values = [1 - math.exp(-time / tau) for time in times]
    assert measure.settled_at(times, values, 0.01, "node", 360e-9) == pytest.approx(tau * math.log(100), abs=0.4e-9)


def test_settled_at_ignores_a_steady_ripple():
    tau = 40e-9
    times = [index * 0.2e-9 for index in range(10001)]
    values = [1 - math.exp(-time / tau) + 0.02 * math.sin(2 * math.pi * 25e6 * time) for time in times]
    assert measure.settled_at(times, values, 0.01, "node", 360e-9) == pytest.approx(tau * math.log(100), abs=2e-9)


def test_settled_at_refuses_a_drifting_node():
    times = [index * 1e-9 for index in range(2001)]
    values = [1e-6 * index for index in range(2001)]
    with pytest.raises(measure.MeasureError):
        measure.settled_at(times, values, 1e-3, "node", 360e-9)


def test_swing_reads_the_tone_amplitude():
    times = [index * 0.2e-9 for index in range(2001)]
    values = [0.5 + 0.25 * math.sin(2 * math.pi * 25e6 * time + 0.3) for time in times]
    scale, amplitude = measure.swing(times, values, 25e6)
    assert amplitude[-1] == pytest.approx(0.25, rel=1e-3)
    assert scale[0] == pytest.approx(40e-9, abs=0.2e-9)


def test_latest_settling_in_both_orders():
    assert measure.latest_settling({"a": 3e-7, "b": 5e-7, "c": 1e-7}) == ("b", 5e-7)
    assert measure.latest_settling({"c": 1e-7, "b": 5e-7, "a": 3e-7}) == ("b", 5e-7)


# WINDOWS AFTER RELEASE

def window_sequence(settled, excess, ratio=0.6, count=12, ready=250e-9, alternation=0.0):
    """Strobes one frame apart from READY + 180 ns, and windows whose excess shrinks by ratio a frame."""
    strobes = [ready + (index + 1) * 180e-9 for index in range(count)]
    windows = [settled + excess * ratio ** index + alternation * (-1) ** index for index in range(count)]
    return strobes, windows


def window_file(path, strobes, windows):
    path.write_text("".join(f"strobe_at = {strobe:.6e} window_v = {window:.6e}\n" for strobe, window in zip(strobes, windows)))


def test_window_settling_of_a_geometric_approach():
    # A 24 mV window with 8.7 mV of excess in the first judged window: the band is 0.5 mV, and
    # 8.7 0.6^k first falls inside it at k = 6, the seventh judged window.
    strobes, windows = window_sequence(0.024, 0.0087 / 0.6, ratio=0.6, count=16)
    settled, worst, band, settled_from = measure.window_settling(strobes, windows)
    assert settled == pytest.approx(0.024, abs=2e-5)
    assert band == pytest.approx(0.5e-3)
    assert worst == pytest.approx(0.0087, abs=2e-5)
    assert settled_from == pytest.approx(strobes[7] - 160e-9)


def test_window_settling_from_the_first_judged_window():
    # The discarded first window may be far off; the judged ones are all within 2% of -50 mV.
    strobes, windows = window_sequence(-0.050, 0.0, count=12)
    windows[0] = -0.080
    windows[1] = -0.0509
    settled, worst, band, settled_from = measure.window_settling(strobes, windows)
    assert band == pytest.approx(1e-3)
    assert worst == pytest.approx(0.9e-3, abs=1e-9)
    assert settled_from == pytest.approx(strobes[1] - 160e-9)


def test_window_settling_reads_the_mean_of_an_alternating_pair():
    strobes, windows = window_sequence(0.024, 0.0, alternation=0.3e-3)
    settled, worst, _, settled_from = measure.window_settling(strobes, windows)
    assert settled == pytest.approx(0.024, abs=1e-9)
    assert worst == pytest.approx(0.3e-3, abs=1e-9)
    assert settled_from == pytest.approx(strobes[1] - 160e-9)


def test_window_settling_picks_the_worst_in_both_orders():
    strobes, windows = window_sequence(0.030, 0.0, count=10)
    early = list(windows)
    early[1], early[3] = 0.0304, 0.0302
    late = list(windows)
    late[1], late[3] = 0.0302, 0.0304
    assert measure.window_settling(strobes, early)[1] == pytest.approx(0.4e-3, abs=1e-9)
    assert measure.window_settling(strobes, late)[1] == pytest.approx(0.4e-3, abs=1e-9)


@pytest.mark.parametrize("case", ["drift", "split", "short"])
def test_window_settling_refuses_bad_input(case):
    strobes, windows = window_sequence(0.024, 0.0, count=12)
    if case == "drift":
        windows = [0.024 + 0.2e-3 * index for index in range(12)]
    elif case == "split":
        windows = [0.024 + 0.6e-3 * (-1) ** index for index in range(12)]
    else:
        strobes, windows = strobes[:5], windows[:5]
    with pytest.raises(measure.MeasureError):
        measure.window_settling(strobes, windows)


def test_window_records_read_back(tmp_path):
    strobes, windows = window_sequence(0.024, 0.003)
    window_file(tmp_path / "pdrel_windows.txt", strobes, windows)
    read_strobes, read_windows = measure.window_records(tmp_path / "pdrel_windows.txt")
    assert read_strobes == pytest.approx(strobes, rel=1e-6)
    assert read_windows == pytest.approx(windows, rel=1e-6)


@pytest.mark.parametrize("case", ["uneven", "garbled", "missing"])
def test_window_records_refuse_bad_files(tmp_path, case):
    strobes, windows = window_sequence(0.024, 0.0)
    path = tmp_path / "pdrel_windows.txt"
    if case == "uneven":
        strobes[4] += 20e-9
        window_file(path, strobes, windows)
    elif case == "garbled":
        window_file(path, strobes, windows)
        path.write_text(path.read_text().replace("window_v = 2", "window_v = x2", 1))
    with pytest.raises(measure.MeasureError):
        measure.window_records(path)


def pdrel_folders(root, tone_excess=0.0, quiet_excess=0.0, tau=50e-9):
    tone, quiet = root / "tone", root / "quiet"
    for folder, settled, excess in ((tone, 0.024, tone_excess), (quiet, -0.050, quiet_excess)):
        folder.mkdir()
        (folder / "pdrel_times.txt").write_text("t_release = 0 ready_at = 250n t_stop = 2u freq = 25meg\n")
        window_file(folder / "pdrel_windows.txt", *window_sequence(settled, excess))
    exponential_file(tone / "pdrel.txt", tau=tau)
    return tone, quiet


def printed_figures(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_pdrel_reads_margin_from_the_deck_files(tmp_path, capsys):
    tau = 50e-9
    measure.pdrel(*pdrel_folders(tmp_path, tau=tau))
    figures = printed_figures(capsys)
    # VG's swing to 2% takes tau ln 50 plus up to one tone period of the sliding window; the
    # tightest bias band, 0.8 mV of 0.5 V, takes tau ln 625. Windows settled from the first
    # judged one leave the margin to the nodes.
    assert float(figures["ready_ns"]) == pytest.approx(250.0)
    assert float(figures["settle_ns"]) == pytest.approx(tau * math.log(0.5 / 0.8e-3) * 1e9 + 20, abs=21)
    assert float(figures["settle_margin_ns"]) == pytest.approx(450 - float(figures["settle_ns"]), abs=0.01)
    assert float(figures["window_tone_mv"]) == pytest.approx(24.0)
    assert float(figures["window_quiet_mv"]) == pytest.approx(-50.0)
    assert float(figures["window_tone_settled_ns"]) == pytest.approx(450.0)


def test_pdrel_counts_late_windows_in_ready(tmp_path, capsys):
    # The quiet run's judged windows start 6 mV off and come within 1 mV at the fourth one
    # (6 0.6^3 = 1.3, 6 0.6^4 = 0.78), which opens three frames after the first judged window.
    measure.pdrel(*pdrel_folders(tmp_path, quiet_excess=0.006 / 0.6))
    figures = printed_figures(capsys)
    assert float(figures["window_quiet_settled_ns"]) == pytest.approx(450.0 + 4 * 180.0)
    assert float(figures["settle_margin_ns"]) == pytest.approx(-720.0, abs=0.01)
    assert float(figures["ready_ns"]) == pytest.approx(250.0 + 720.0, abs=0.01)
    assert float(figures["ready_at_ns"]) == pytest.approx(250.0)


def test_pdrel_refuses_missing_windows(tmp_path):
    tone, quiet = pdrel_folders(tmp_path)
    (quiet / "pdrel_windows.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.pdrel(tone, quiet)


def test_pdrel_refuses_a_missing_node(tmp_path):
    tone, quiet = pdrel_folders(tmp_path)
    exponential_file(tone / "pdrel.txt", names=["v(xdut.vg)", "v(xdut.vgn)"])
    with pytest.raises(measure.MeasureError):
        measure.pdrel(tone, quiet)


def test_pdrel_refuses_a_garbled_file(tmp_path):
    (tmp_path / "pdrel.txt").write_text("time v(xdut.vg)\n0 0.6\n1n zero\n2n 0.6\n")
    (tmp_path / "pdrel_times.txt").write_text("t_release = 0 ready_at = 250n t_stop = 2u freq = 25meg\n")
    with pytest.raises(measure.MeasureError):
        measure.pdrel(tmp_path)


def test_pdrel_refuses_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.pdrel(tmp_path)
