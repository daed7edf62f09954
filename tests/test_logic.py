import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]
FINISH = "benches/seqtb.sv:497: $finish called at 137651000 (1ps)"


def test_the_figure_is_read_from_a_bench_log():
    log = "\n".join([
        "note: READY is expected 8 CLK edges after the release",
        "fail: 4270.5 ns, discarded window: FLAG is 1, expected 0 (cycle 19 after READY)",
        "failures = 3",
        FINISH,
    ])
    assert logic.figure(log, "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log", [
    "",
    "note: READY is expected 8 CLK edges after the release\n" + FINISH,
    "unknown_outputs = 0\n",
])
def test_a_missing_figure_fails(log):
    with pytest.raises(logic.LogicError):
        logic.figure(log, "failures")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = three",
    "failures = -1",
    "failures = 1.5",
    "failures = 2 3",
    "failures=0",
    "failures = 0x",
])
def test_a_garbled_figure_fails(line):
    with pytest.raises(logic.LogicError):
        logic.figure(line + "\n", "failures")


def test_two_figure_lines_fail():
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 0\nwindows = 12\n", "failures")


@pytest.mark.parametrize("report", [
    "ERROR: benches/seqtb.sv:12: boom",
    "FATAL: benches/seqtb.sv:12: bang",
    "VVP error: out of memory",
    "benches/seqtb.sv:40: sorry: constant selects are not supported",
    "benches/seqtb.sv:40: error: unknown module type",
    "internal error: vthread",
])
def test_a_reported_error_voids_the_figure(report):
    with pytest.raises(logic.LogicError):
        logic.figure(f"{report}\nfailures = 0\n", "failures")


# A copy of the script in a project of its own, so that it runs benches written here.
@pytest.fixture
def project(tmp_path):
    for folder in ("scripts", "rtl", "model", "benches"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "scripts" / "logic.py", tmp_path / "scripts")
    shutil.copy(ROOT / "rtl" / "alkid_seq.sv", tmp_path / "rtl")
    (tmp_path / "model" / "alkid_model.sv").write_text("module alkid_model; endmodule\n")
    return tmp_path


def run_script(root, bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(root / "scripts" / "logic.py"), bench], cwd=root,
                          capture_output=True, text=True, timeout=900, env=environment)


@pytest.mark.parametrize("body", [
    '$display("failures = 2");',
    '$display("failures = two");',
    '$display("note: no figure");',
    '$display("failures = 0"); $fatal(1, "bang");',
    '$error("boom"); $display("failures = 0");',
    "undeclared = 1;",
])
def test_the_script_prints_a_figure_only_from_a_clean_run(project, tmp_path, body):
    (project / "benches" / "seqtb.sv").write_text(f"module seqtb; initial begin {body} $finish; end endmodule\n")
    done = run_script(project, "seqtb", tmp_path / "out")
    if body == '$display("failures = 2");':
        assert done.returncode == 0
        assert done.stdout == "failures = 2\n"
    else:
        assert done.returncode != 0
        assert done.stdout == ""


def test_a_missing_bench_fails(project, tmp_path):
    done = run_script(project, "seqreset", tmp_path / "out")
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("bench, line", [("seqtb", "failures = 0"), ("seqreset", "unknown_outputs = 0")])
def test_the_sequencer_passes_its_benches(tmp_path, bench, line):
    done = run_script(ROOT, bench, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == line + "\n"
    assert (tmp_path / f"{bench}.log").read_text().count(line) == 1
