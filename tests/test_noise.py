import math

import pytest

import noise


def test_white_current_noise_integrates_to_half_the_window():
    density = 1e-24  # A^2/Hz of current into INT
    frequencies = [1e4 + index * 1e5 for index in range(200000)]
    volts = [math.sqrt(density) * noise.RFORCE] * len(frequencies)
    sigma = noise.window_noise_volts(frequencies, volts)
    expected = math.sqrt(density * noise.WINDOW / 2) / noise.CINT
    assert sigma == pytest.approx(expected, rel=0.02)


def test_false_wake_rate_at_known_margins():
    frames = 3600 / noise.FRAME
    assert noise.false_wakes_per_hour(0.0, 1e-3) == pytest.approx(frames / 4)
    single = 0.5 * math.erfc(3 / math.sqrt(2))
    assert noise.false_wakes_per_hour(-3e-3, 1e-3) == pytest.approx(frames * single ** 2)
    assert noise.false_wakes_per_hour(-3e-3, 1e-3) < noise.false_wakes_per_hour(3e-3, 1e-3)


@pytest.mark.parametrize("frequencies, volts", [([], []), ([1e6], [1e-9]), ([2e6, 1e6], [1e-9, 1e-9])])
def test_window_noise_refuses_bad_spectra(frequencies, volts):
    with pytest.raises(noise.measure.MeasureError):
        noise.window_noise_volts(frequencies, volts)


def test_false_wake_needs_positive_noise():
    with pytest.raises(noise.measure.MeasureError):
        noise.false_wakes_per_hour(-3e-3, 0.0)
