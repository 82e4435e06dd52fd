# ============================================================================
# test_code_search.py      trim target and DC input of the corner benches
# ============================================================================

import pytest

from subrail import code_search, modulator_bench, spice


# target R1 from the part's own C1

def test_design_capacitor_keeps_the_design_resistance():
    assert code_search.target(15.3e-12) == pytest.approx(75e3)


def test_target_scales_inversely_with_capacitance():
    assert code_search.target(16.83e-12) == pytest.approx(68.18e3, rel=1e-3)
    assert code_search.target(13.77e-12) == pytest.approx(83.33e3, rel=1e-3)


@pytest.mark.parametrize("capacitance", [0.0, -15.3e-12, float("nan")])
def test_unreadable_capacitor_fails(capacitance):
    with pytest.raises(spice.SimulationError):
        code_search.target(capacitance)


# DC input of the modulator run

def test_argument_gives_the_input(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DC_FS", "-0.25")
    assert modulator_bench.dc_input(["0.5"]) == 0.5


def test_row_point_gives_the_input(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DC_FS", "-0.25")
    assert modulator_bench.dc_input([]) == -0.25


@pytest.mark.parametrize("text", ["", "half", "1.5", "-2"])
def test_garbled_or_out_of_range_input_fails(monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_DC_FS", raising=False)
    with pytest.raises(spice.SimulationError):
        modulator_bench.dc_input([text])


def test_missing_input_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DC_FS", raising=False)
    with pytest.raises(spice.SimulationError):
        modulator_bench.dc_input([])


# search with its log kept

class LoggedSession:
    def __init__(self):
        self.log = ["alter vtrim0 dc = 1.2\n", "op\n"]


@pytest.mark.parametrize("fails", [False, True])
def test_search_in_folder_keeps_the_log_either_way(monkeypatch, tmp_path, fails):
    monkeypatch.setattr(code_search, "open_session", lambda title: LoggedSession())

    def find(session, supply):
        if fails:
            raise spice.SimulationError("no code")
        return code_search.Trim(17, 75e3, 75.2e3, 15.3e-12, 2.05)

    monkeypatch.setattr(code_search, "find", find)
    if fails:
        with pytest.raises(spice.SimulationError):
            code_search.search_in_folder("search", 1.2, tmp_path)
    else:
        assert code_search.search_in_folder("search", 1.2, tmp_path).code == 17
    assert (tmp_path / "code_search.log").read_text() == "alter vtrim0 dc = 1.2\nop\n"
