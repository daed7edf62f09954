import pytest

import alkid_measure as measure
import trip


def test_pairs_of_windows_take_both_tone_phases():
    record = {"window6_v": "21.02m", "window7_v": "20.82m", "window8_v": "21.0m", "window9_v": "20.8m"}
    mean, share = measure.pair_agreement(trip.window_volts(record, (6, 7)), trip.window_volts(record, (8, 9)))
    assert mean == pytest.approx(20.9e-3)
    assert share == pytest.approx(100 * 0.02 / 20.92, rel=1e-6)
    # the order of the two pairs decides which one is read
    mean, _ = measure.pair_agreement(trip.window_volts(record, (8, 9)), trip.window_volts(record, (6, 7)))
    assert mean == pytest.approx(20.92e-3)


def test_window_volts_refuse_a_missing_or_bad_window():
    with pytest.raises(KeyError):
        trip.window_volts({"window6_v": "1m"}, (6, 7))
    with pytest.raises(measure.MeasureError):
        trip.window_volts({"window6_v": "1m", "window7_v": "high"}, (6, 7))


@pytest.mark.parametrize("earlier, later", [([1e-3], [1e-3, 2e-3]), ([1e-3, 2e-3], [1e-3, 2e-3, 3e-3]), ([0.0, 0.0], [1e-3, 1e-3])])
def test_pair_agreement_refuses_bad_pairs(earlier, later):
    with pytest.raises(measure.MeasureError):
        measure.pair_agreement(earlier, later)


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

