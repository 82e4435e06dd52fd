# ============================================================================
# test_profile_run.py      device count and time profile of a run
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "profile"
SPEC = importlib.util.spec_from_file_location("profile_run", Path(__file__).parents[1] / "tools" / "profile_run.py")
profile_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(profile_run)


def profile(folder=CASES):
    return profile_run.profile(folder, levels=[CASES / "levels.sp"])


def test_counts_each_instance_line_once():
    # two OTAs of two devices, a string of two resistors and one flop device
    result = profile()
    assert result["instances"] == 7
    assert result["mos"] == 5


def test_rates_per_clock_of_the_stop_time():
    result = profile()
    clocks = 76e-6 * 5.12e6
    assert result["accepted_per_clock"] == pytest.approx(389120 / clocks)
    assert result["seconds_per_clock"] == pytest.approx(778.24 / clocks)
    assert result["load_share"] == pytest.approx(0.8)
    assert result["iterations_per_point"] == pytest.approx(1170 / 390120)


def test_a_deck_without_a_stop_time_ran_88_us():
    assert profile_run.stop_time(".param code = 16\n") == pytest.approx(88e-6)


def test_missing_or_garbled_input_fails(tmp_path):
    for name in ("cells.spice", "modulator.sp", "modulator.log"):
        folder = tmp_path / name.replace(".", "_")
        shutil.copytree(CASES, folder)
        (folder / name).unlink()
        with pytest.raises(profile_run.ProfileError, match=name):
            profile(folder)
    folder = tmp_path / "garbled"
    shutil.copytree(CASES, folder)
    (folder / "modulator.log").write_text("Accepted timepoints = many\n")
    with pytest.raises(profile_run.ProfileError, match="Accepted"):
        profile(folder)
    with pytest.raises(profile_run.ProfileError, match="no subcircuit"):
        profile_run.devices({}, "modulator")
