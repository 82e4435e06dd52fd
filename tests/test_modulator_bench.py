# ============================================================================
# test_modulator_bench.py  second run of a whole-modulator deck that stopped
# ============================================================================

import pytest

from subrail import modulator_bench, spice


def test_a_stopped_run_is_run_once_more_with_the_shunt(monkeypatch, tmp_path):
    calls = []

    def run(title, body, folder, name, minutes):
        calls.append((name, body))
        return {"done": 1.0}, "log"

    monkeypatch.setattr(spice, "run", run)
    modulator_bench.run_again("t", "deck", tmp_path, spice.SimulationError("stopped"))
    assert calls == [("modulator_1", "deck\n" + modulator_bench.RETRY_OPTION)]


def test_a_second_stop_fails_with_both_reasons(monkeypatch, tmp_path):
    def run(title, body, folder, name, minutes):
        raise spice.SimulationError("stopped again")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="stopped first.*stopped again"):
        modulator_bench.run_again("t", "deck", tmp_path, spice.SimulationError("stopped first"))
