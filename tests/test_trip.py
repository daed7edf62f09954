import pytest

import alkid_measure as measure
import trip


def test_pair_mean_takes_both_tone_phases():
    record = {"window6_v": "21.02m", "window7_v": "20.82m", "window8_v": "21.0m", "window9_v": "20.8m"}
    assert trip.pair_mean(record, (6, 7)) == pytest.approx(20.92e-3)
    assert trip.pair_mean(record, (8, 9)) == pytest.approx(20.9e-3)


def test_pair_mean_refuses_a_missing_or_bad_window():
    with pytest.raises(KeyError):
        trip.pair_mean({"window6_v": "1m"}, (6, 7))
    with pytest.raises(measure.MeasureError):
        trip.pair_mean({"window6_v": "1m", "window7_v": "high"}, (6, 7))


def test_the_trip_reads_the_later_pair():
    assert trip.READ_WINDOWS[2:] == (8, 9)
    assert trip.READ_WINDOWS[1] + 1 == trip.READ_WINDOWS[2]

