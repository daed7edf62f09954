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


def test_burst_reads_the_deck_records(tmp_path, capsys):
    (tmp_path / "latency.txt").write_text(
        "burst_start_ns = 700n latency_ns = 420.5\n"
        "burst_start_ns = 745n latency_ns = 560.25\n"
        "burst_start_ns = 790n latency_ns = 505\n"
        "burst_start_ns = 835n latency_ns = 450\n")
    measure.burst(tmp_path)
    out = capsys.readouterr().out
    assert "flag_ns = 560.2500" in out
    assert "phases = 4" in out


def test_burst_without_flag_prints_no_latency(tmp_path, capsys):
    (tmp_path / "latency.txt").write_text(
        "burst_start_ns = 700n latency_ns = 420.5\n"
        "burst_start_ns = 745n latency_ns = none\n"
        "burst_start_ns = 790n latency_ns = 505\n"
        "burst_start_ns = 835n latency_ns = 450\n")
    measure.burst(tmp_path)
    out = capsys.readouterr().out
    assert "flag_ns" not in out
    assert "flag_missing = 1" in out


@pytest.mark.parametrize("text", [
    "",
    "burst_start_ns = 700n latency_ns = 420.5\n",
    "burst_start_ns = 700n latency_ns = 420.5\ngarbage line\n"
    "burst_start_ns = 790n latency_ns = 505\nburst_start_ns = 835n latency_ns = 450\n",
    "burst_start_ns = 700n latency_ns = 4x0\nburst_start_ns = 745n latency_ns = 1\n"
    "burst_start_ns = 790n latency_ns = 505\nburst_start_ns = 835n latency_ns = 450\n",
])
def test_burst_refuses_garbled_or_short_records(tmp_path, text):
    (tmp_path / "latency.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.burst(tmp_path)


def test_burst_fails_without_its_file(tmp_path):
    assert measure.main(["burst", "--dir", str(tmp_path)]) == 1


# READY TIME

def test_ready_is_the_latest_of_pin_and_biases_in_both_orders():
    assert measure.settled_ready(240e-9, [120e-9, 260e-9, 90e-9]) == 260e-9
    assert measure.settled_ready(240e-9, [90e-9, 260e-9, 120e-9]) == 260e-9
    assert measure.settled_ready(300e-9, [120e-9, 260e-9]) == 300e-9


def test_ready_needs_every_settling_time():
    with pytest.raises(measure.MeasureError):
        measure.settled_ready(240e-9, [120e-9, None])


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


@pytest.mark.parametrize("amplitudes, volts", [
    ([0.04], [0.01]),
    ([0.04, 0.04], [0.01, 0.02]),
    ([0.04, 0.06], [0.02, 0.01]),
    ([0.04, 0.06, 0.05], [0.01, 0.02]),
])
def test_trip_refuses_bad_input(amplitudes, volts):
    with pytest.raises(measure.MeasureError):
        measure.square_law_trip(amplitudes, volts)


# LATCH OFFSET BISECTION

def test_offset_is_the_middle_of_the_last_bracket():
    assert measure.bisected_offset(0.00725, 0.00775, 0.016) == pytest.approx(0.0075)
    assert measure.bisected_offset(-0.00775, -0.00725, 0.016) == pytest.approx(-0.0075)


@pytest.mark.parametrize("low, high", [(0.01575, 0.016), (-0.016, -0.01575)])
def test_offset_on_an_end_of_the_span_fails(low, high):
    with pytest.raises(measure.MeasureError):
        measure.bisected_offset(low, high, 0.016)


@pytest.mark.parametrize("low, high", [(0.002, 0.001), (0.001, 0.02)])
def test_offset_refuses_a_garbled_bracket(low, high):
    with pytest.raises(measure.MeasureError):
        measure.bisected_offset(low, high, 0.016)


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
