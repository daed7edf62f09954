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


@pytest.mark.parametrize("windows", [trip.TRIP_WINDOWS, trip.THRESHOLD_WINDOWS])
def test_each_bench_reads_two_consecutive_pairs(windows):
    assert len(windows) == 4
    assert list(windows) == list(range(windows[0], windows[0] + 4))


def test_the_threshold_reads_later_than_the_trip():
    assert trip.THRESHOLD_WINDOWS[0] > trip.TRIP_WINDOWS[0]


def test_the_window_run_lasts_to_the_last_window_read():
    body = trip.window_body((8,), trip.THRESHOLD_WINDOWS)
    assert "tran 0.5n 1920n" in body
    assert "window9_v" in body and "window5_v" not in body

