import math
from pathlib import Path

import pytest

import alkid_measure as measure
import model

ROOT = Path(__file__).resolve().parents[1]


def numeric_half_law(amplitude, offset, points=20000):
    total = 0.0
    for index in range(points):
        value = amplitude * math.sin(2 * math.pi * (index + 0.5) / points) - offset
        total += value * value if value > 0 else 0.0
    return total / points


@pytest.mark.parametrize("amplitude, offset", [(0.2, 0.0), (0.2, 0.03), (0.2, -0.05), (0.1, 0.099), (0.1, -0.2), (0.1, 0.15)])
def test_half_law_is_the_mean_of_the_clipped_square(amplitude, offset):
    assert model.half_law(amplitude, offset) == pytest.approx(numeric_half_law(amplitude, offset), rel=1e-4, abs=1e-12)


def test_half_law_of_a_sine_at_threshold_is_a_quarter_of_its_square():
    assert model.half_law(0.3, 0.0) == pytest.approx(0.3 ** 2 / 4)


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.02])
def test_fit_half_recovers_k_and_the_threshold(offset):
    k = 270e-6
    amplitudes = (0.16, 0.32)
    currents = [0.5 * k * model.half_law(amplitude, offset) for amplitude in amplitudes]
    found_k, found_offset = model.fit_half(amplitudes, currents)
    assert found_k == pytest.approx(k, rel=1e-6)
    assert found_offset == pytest.approx(offset, abs=1e-7)


@pytest.mark.parametrize("amplitudes, currents", [((0.32, 0.16), (1e-6, 4e-6)), ((0.16, 0.32), (4e-6, 1e-6)), ((0.16, 0.32), (0.0, 4e-6)), ((0.16, 0.32), (1e-6, 1.01e-6))])
def test_fit_half_refuses_currents_that_follow_no_square_law(amplitudes, currents):
    with pytest.raises(measure.MeasureError):
        model.fit_half(amplitudes, currents)


def test_span_mean_and_fundamental_of_known_waveforms():
    step = 0.25e-9
    times = [index * step for index in range(4001)]
    ramp = [2.0 * time for time in times]
    assert model.span_mean(times, ramp, 100e-9, 300e-9) == pytest.approx(2.0 * 200e-9)
    sine = [0.5 + 0.3 * math.sin(2 * math.pi * 25e6 * time + 0.4) for time in times]
    assert model.fundamental(times, sine, 200e-9, 360e-9) == pytest.approx(0.3, rel=1e-4)
    assert model.span_mean(times, sine, 200e-9, 360e-9) == pytest.approx(0.5, rel=1e-4)


def test_span_mean_refuses_a_span_outside_the_waveform():
    with pytest.raises(measure.MeasureError):
        model.span_mean([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 0.0, 3e-9)


def test_columns_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "half.txt"
    path.write_text("1e-9 2e-6 1e-9 0.5\n" * 20)
    with pytest.raises(measure.MeasureError):
        model.columns(path)
    path.write_text("1e-9 2e-6 1e-9 0.5 1e-9 x\n" * 20)
    with pytest.raises(measure.MeasureError):
        model.columns(path)


def test_worst_error_takes_the_largest_in_either_order():
    chain = {30.0: 20e-3, 120.0: 300e-3}
    high_first = {30.0: (22e-3, 22e-3), 120.0: (303e-3, 303e-3)}
    low_first = {30.0: (20.2e-3, 20.2e-3), 120.0: (270e-3, 270e-3)}
    assert model.worst_error(high_first, chain)[:2] == (pytest.approx(10.0), 30.0)
    assert model.worst_error(low_first, chain)[:2] == (pytest.approx(10.0), 120.0)


def test_worst_error_refuses_missing_amplitudes():
    with pytest.raises(measure.MeasureError):
        model.worst_error({30.0: (1e-3, 1e-3)}, {30.0: 1e-3, 45.0: 2e-3})
    with pytest.raises(measure.MeasureError):
        model.worst_error({}, {})


def test_model_window_follows_the_square_law(tmp_path):
    """At code 0 with the thresholds at the gate bias, a window is (k/2) (G v)^2 T / C."""
    found = {"g": 2.5, "kn": 266e-6, "kp": 266e-6, "dvn": 0.0, "dvp": 0.0, "ires": 0.0, "vinj": 0.0, "vsat": math.inf, "iu": 0.25e-6, "cint": 6e-12}
    windows = model.model_windows(tmp_path, found, 0.0, (30.0, 120.0))
    for amplitude, pair in windows.items():
        expected = 0.5 * 266e-6 * (2.5 * amplitude * 1e-3) ** 2 * 160e-9 / 6e-12
        assert sum(pair) / 2 == pytest.approx(expected, rel=2e-3)


def test_model_window_counts_residual_and_headroom(tmp_path):
    found = {"g": 2.5, "kn": 266e-6, "kp": 266e-6, "dvn": 0.0, "dvp": 0.0, "ires": 10e-9, "vinj": -1e-3, "vsat": 2.0, "iu": 0.25e-6, "cint": 6e-12}
    plain = dict(found, ires=0.0, vinj=0.0, vsat=math.inf)
    with_both = sum(model.model_windows(tmp_path, found, 0.0, (60.0,))[60.0]) / 2
    without = sum(model.model_windows(tmp_path, plain, 0.0, (60.0,))[60.0]) / 2
    residual = 10e-9 * 160e-9 / 6e-12 - 1e-3
    # the headroom loss is about V^2 / (2 VSAT) for a window of V
    assert with_both == pytest.approx(without + residual - without ** 2 / 4.0, rel=0.02)


def staircase(intercept, capacitance, count=13):
    import trip
    return [{"stage": "step", "window_v": f"{intercept + (trip.STEP_LOW_NA + index * trip.STEP_NA) * 1e-9 * 160e-9 / capacitance:.9g}", "decision": "0"} for index in range(count)]


def test_staircase_line_gives_the_zero_current_window_and_capacitance():
    intercept, capacitance = model.staircase_line(staircase(-0.8e-3, 6.3e-12))
    assert intercept == pytest.approx(-0.8e-3, abs=1e-8)
    assert capacitance == pytest.approx(6.3e-12, rel=1e-6)


def test_staircase_line_refuses_a_short_or_falling_staircase():
    with pytest.raises(measure.MeasureError):
        model.staircase_line(staircase(0.0, 6e-12, count=2))
    falling = staircase(0.0, 6e-12)
    for record, later in zip(falling, reversed(staircase(0.0, 6e-12))):
        record["window_v"] = later["window_v"]
    with pytest.raises(measure.MeasureError):
        model.staircase_line(falling)
