# ============================================================================
# test_spice.py            runs of one deck over the solver paths
# ============================================================================

import pytest

from subrail import spice


def fake_run(calls, failing):
    """A stand-in for spice.run that fails on every path whose control line is in failing."""
    def run(title, body, folder, name, minutes):
        calls.append(name)
        if body in failing:
            raise spice.SimulationError(f"{name}: ngspice failed")
        return {"path": float(spice.SOLVER_PATHS.index(body))}, f"log of {body}"
    return run


def test_first_path_that_finishes_is_taken(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(calls, {spice.SOLVER_PATHS[0]}))
    figures, log, attempt = spice.run_on_paths("t", lambda path: path, tmp_path, "deck")
    assert (figures, attempt) == ({"path": 1.0}, 1)
    assert log == f"log of {spice.SOLVER_PATHS[1]}"
    assert calls == ["deck", "deck_1"]


def test_a_run_that_the_check_rejects_goes_on_to_the_next_path(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(calls, set()))

    def check(figures, log):
        if figures["path"] < 2:
            raise spice.SimulationError("transient fallback")

    figures, _, attempt = spice.run_on_paths("t", lambda path: path, tmp_path, "deck", check=check)
    assert attempt == 2
    assert calls == ["deck", "deck_1", "deck_2"]


def test_every_path_failing_names_each_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(calls, set(spice.SOLVER_PATHS[:2])))

    def check(figures, log):
        raise spice.SimulationError("transient fallback")

    with pytest.raises(spice.SimulationError, match="deck: .*deck_1: .*deck_2: transient fallback"):
        spice.run_on_paths("t", lambda path: path, tmp_path, "deck", check=check)
    assert calls == ["deck", "deck_1", "deck_2"]
