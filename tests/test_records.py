import math

import pytest

import alkid_measure as measure
import datasheet
import records


def test_figures_reads_printed_lines_only(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("g = 2.5186\nnote: an estimate\nkn_uav2 = 228.64\nerr_pct = 2.466\n")
    assert records.figures(log) == {"g": 2.5186, "kn_uav2": 228.64, "err_pct": 2.466}


def test_figures_refuses_a_log_without_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error: ngspice failed\n")
    with pytest.raises(measure.MeasureError):
        records.figures(log)


def test_every_model_parameter_has_a_printed_figure():
    import model
    names = {name for name, _ in records.PARAMETERS.values()}
    assert {"G", "KN", "KP", "DVN", "DVP", "IRES", "VINJ", "IU", "CINT", "VSAT", "VOS"} == names
    assert all(scale > 0 for _, scale in records.PARAMETERS.values())
    assert model.WINDOW == pytest.approx(160e-9)


def write_records(path, names=("level", "code", "frequency", "latency", "false_wake", "chain")):
    lines = ["# generated", "# G=2.5 VOS=-0.001", "# false_wake: NOISE=0.0002 V rms from .noise of the chain, an estimate"]
    samples = {
        "level": "record=level,code=0,rms_mv=30.0,window_mv=17.1",
        "code": "record=code,code=8,trip_low_mv=49.3,trip_high_mv=49.4",
        "frequency": "record=frequency,hz=2.5e7,trip_low_mv=49.3,trip_high_mv=49.4",
        "latency": "record=latency,hz=2.5e7,offset_ns=0,latency_ns=360.0",
        "false_wake": "record=false_wake,frames=1000000,hits=0,wakes=0",
        "chain": "record=chain,rms_mv=30,window_mv=16.9",
    }
    lines += [samples[name] for name in names]
    path.write_text("\n".join(lines) + "\n")


def test_datasheet_reads_every_record(tmp_path):
    path = tmp_path / "records.csv"
    write_records(path)
    found, comments = datasheet.records(path)
    assert found["code"][0]["trip_low_mv"] == pytest.approx(49.3)
    assert found["level"][0]["rms_mv"] == pytest.approx(30.0)
    assert any("NOISE=" in text for text in comments)


def test_datasheet_refuses_a_missing_record(tmp_path):
    path = tmp_path / "records.csv"
    write_records(path, names=("level", "code", "frequency", "latency", "chain"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.records(path)


def test_table_gives_least_typical_and_greatest(tmp_path):
    rows = [{"name": "active_current", "figure": "supply.active_ua", "max": 400, "unit": "uA"},
            {"name": "trip_mismatch", "figure": "trip.err_db", "min": -1.5, "max": 1.5, "unit": "dB"}]
    figures = {"active_current": {"typical": 375.0}, "trip_mismatch": {"typical sample 1": 0.9, "typical sample 2": -0.8}}
    text = datasheet.table(rows, figures, "build/signoff/alkid")
    assert "≤ 400" in text and "≥ -1.5 and ≤ 1.5" in text
    assert "-0.8" in text and "0.9" in text and "375" in text
    missing = datasheet.table(rows, {}, "build/signoff/alkid")
    assert missing.count("not measured") == 2


def test_q_function_known_values():
    assert datasheet.q_function(0.0) == pytest.approx(0.5)
    assert datasheet.q_function(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert datasheet.q_function(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)
    assert math.isfinite(datasheet.q_function(40.0))
    # the asymptotic form joins the exact tail where both hold
    assert datasheet.log10_q(19.9999999) == pytest.approx(datasheet.log10_q(20.0), abs=0.01)
    assert datasheet.log10_q(20.0) == pytest.approx(math.log10(datasheet.q_function(20.0)), abs=0.01)
    assert datasheet.log10_q(100.0) < -2000
