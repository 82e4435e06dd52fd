# ============================================================================
# test_icarus.py           logic bench runs and their closing counts
# ============================================================================

import subprocess
import sys

import pytest

from subrail import icarus, logic_bench, logic_reset
from subrail.spice import ROOT, SimulationError

CASES = ROOT / "tests" / "cases" / "icarus_count.sv"
FINISH = "logic/logic_bench.sv:223: $finish called at 3505078125000 (1fs)"


# closing line

def test_known_count():
    log = f"words = 122\nfailures = 17\n{FINISH}\n"
    assert icarus.final_count(log, "failures") == 17
    assert icarus.final_count("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_count_not_last_fails():
    with pytest.raises(SimulationError):
        icarus.final_count("failures = 0\nDOUT 5, expected 6\n", "failures")


@pytest.mark.parametrize("line", ["failures = 1x", "failures = -1", "failures = 2.5", "failures =",
                                  "failures: 0", "failures = 0 words", "unknown_outputs = 0"])
def test_garbled_count_fails(line):
    with pytest.raises(SimulationError):
        icarus.final_count(f"words = 3\n{line}\n{FINISH}\n", "failures")


@pytest.mark.parametrize("log", ["", "\n\n", FINISH + "\n"])
def test_missing_output_fails(log):
    with pytest.raises(SimulationError):
        icarus.final_count(log, "failures")


# runs

def test_run_reads_count(tmp_path):
    log = icarus.simulate("icarus_count", [CASES], tmp_path, 1)
    assert icarus.final_count(log, "failures") == 3
    assert (tmp_path / "icarus_count_run.log").exists()


def test_fatal_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        icarus.simulate("icarus_fatal", [CASES], tmp_path, 1)


def test_stopped_run_has_no_count(tmp_path):
    log = icarus.simulate("icarus_stop", [CASES], tmp_path, 1)
    with pytest.raises(SimulationError):
        icarus.final_count(log, "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(SimulationError):
        icarus.simulate("icarus_count", [CASES, tmp_path / "absent.sv"], tmp_path, 1)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        icarus.simulate("icarus_count", [CASES], tmp_path, 1)


# command benches

def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        logic_bench.main()
    with pytest.raises(SimulationError):
        logic_reset.main()


@pytest.mark.parametrize("bench, name", [(logic_bench, "failures"), (logic_reset, "unknown_outputs")])
def test_bench_prints_count(bench, name, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(icarus, "simulate", lambda *args: f"{name} = 42\n{FINISH}\n")
    bench.main()
    assert capsys.readouterr().out == f"{name} = 42\n"


def test_bench_with_garbled_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(icarus, "simulate", lambda *args: "failures = many\n")
    with pytest.raises(SimulationError):
        logic_bench.main()


def test_command_without_folder_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, "-m", "subrail.logic_bench"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR unset" in done.stderr
    assert "failures" not in done.stdout
