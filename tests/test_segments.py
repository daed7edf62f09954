import pytest

import alkid_measure as measure
import segments



# FIGURES

def test_burst_prints_the_worst_phase_in_both_orders(capsys):
    segments.burst([{"latency_ns": "420.5"}, {"latency_ns": "560.25"}, {"latency_ns": "505"}, {"latency_ns": "450"}])
    assert "flag_ns = 560.2500" in capsys.readouterr().out
    segments.burst([{"latency_ns": "560.25"}, {"latency_ns": "450"}, {"latency_ns": "505"}, {"latency_ns": "420.5"}])
    assert "flag_ns = 560.2500" in capsys.readouterr().out


def test_burst_without_flag_prints_no_latency(capsys):
    segments.burst([{"latency_ns": "420.5"}, {"latency_ns": "none"}, {"latency_ns": "505"}, {"latency_ns": "450"}])
    out = capsys.readouterr().out
    assert "flag_ns" not in out
    assert "flag_missing = 1" in out


def test_burst_refuses_a_garbled_latency():
    with pytest.raises(measure.MeasureError):
        segments.burst([{"latency_ns": "4x0"}, {"latency_ns": "1"}, {"latency_ns": "505"}, {"latency_ns": "450"}])


def test_crest_against_the_first_sine(capsys):
    segments.crest([{"window_mv": "100"}, {"window_mv": "90"}, {"window_mv": "120"}, {"window_mv": "100.5"}])
    out = capsys.readouterr().out
    assert "triangle_pct = -10.000" in out
    assert "square_pct = 20.000" in out
    assert "sine_repeat_pct = 0.500" in out


def test_crest_refuses_a_zero_sine():
    with pytest.raises(measure.MeasureError):
        segments.crest([{"window_mv": "0"}, {"window_mv": "90"}, {"window_mv": "120"}, {"window_mv": "1"}])


def test_tones_names_each_frequency(capsys):
    segments.tones([{"latency_ns": "480"}, {"latency_ns": "none"}])
    out = capsys.readouterr().out
    assert "flag_20mhz_ns = 480.0000" in out
    assert "flag_30mhz_missing = 1" in out


# SEGMENT DECKS

def test_printed_takes_each_value_once():
    log = "junk\nlatency_ns = 480.5\nwindow_mv = 12\n"
    assert segments.printed(log, ["latency_ns", "window_mv"]) == {"latency_ns": "480.5", "window_mv": "12"}


@pytest.mark.parametrize("log", ["", "latency_ns = 1\nlatency_ns = 2\n", "latency_ns: 4\n"])
def test_printed_refuses_a_missing_or_repeated_value(log):
    with pytest.raises(measure.MeasureError):
        segments.printed(log, ["latency_ns"])


def test_segment_deck_sets_each_parameter_and_inlines_the_fixture():
    text = segments.segment_deck("benches/burst.sp", "/h.spice", "/n.spice", "1.14", {"burst_after": "445n"})
    assert "burst_after=445n" in text
    assert "vdd=1.14" in text
    assert ".subckt alkid_top" in text
    assert "$ROOT" not in text
    assert 'sim_args=["./alkid_seq.vvp"]' in text
    assert ".include /h.spice" in text.splitlines()[1]


def test_segment_deck_refuses_an_unknown_parameter():
    with pytest.raises(measure.MeasureError):
        segments.segment_deck("benches/burst.sp", "/h.spice", "/n.spice", "1.2", {"no_such_parameter": "1"})


def test_the_sequencer_is_linked_into_the_run_folder(tmp_path):
    segments.link_sequencer(tmp_path)
    segments.link_sequencer(tmp_path)
    link = tmp_path / "alkid_seq.vvp"
    assert link.is_symlink() and link.resolve() == (segments.ROOT / "build/rtl/alkid_seq.vvp").resolve()


def test_inline_refuses_another_root_path(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(".include $ROOT/cells/other.sp\n")
    with pytest.raises(measure.MeasureError):
        segments.inline(fixture)
