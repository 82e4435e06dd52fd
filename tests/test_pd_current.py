# ============================================================================
# test_pd_current.py       tests of the PD current figures
# ============================================================================

import numpy
import pytest

from subrail import pd_current
from subrail.density import MeasureError

VDD = 1.2
PD_HIGH = 12e-6
# the step of PD's 1 ns edge puts its middle here
RISE = PD_HIGH + 0.5e-9
STOP = PD_HIGH + 11e-6

# currents into the macro in uA: running, and in PD
RUNNING = {"vdd": 250.0, "vddh": 9.0, "vrefp": 40.0, "vrefn": -40.0}
PD = {"vdd": 0.30, "vddh": 0.10, "vrefp": 0.05, "vrefn": -0.02}


def grid():
    """Uneven steps, as the simulator's: fine near PD's edge, coarse elsewhere."""
    times = numpy.concatenate((numpy.linspace(0, PD_HIGH, 1201), numpy.linspace(PD_HIGH, PD_HIGH + 1e-9, 11)[1:],
                               numpy.geomspace(2e-9, STOP - PD_HIGH, 3000) + PD_HIGH))
    return numpy.unique(times)


def table(times=None, pd_currents=PD):
    times = grid() if times is None else times
    pd = VDD * numpy.clip((times - PD_HIGH) / 1e-9, 0, 1)
    down = pd > VDD / 2
    columns = {"time": times, "v(pd)": pd}
    # BS toggles every 0.5 us while running, low in PD
    columns["v(bs)"] = numpy.where(~down & (numpy.floor(times / 0.5e-6) % 2 == 1), VDD, 0.0)
    for name in ("o1p", "o1n", "o2p", "o2n"):
        columns[name] = numpy.where(down, 0.0, 0.3)
    for name, column in pd_current.SUPPLIES.items():
        columns[column] = -1e-6 * numpy.where(down, pd_currents[name], RUNNING[name])
    return columns


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_currents():
    figures = pd_current.figures(table())
    # VREFN's return counts as a magnitude: 0.47, not 0.43
    assert figures["pd_current_ua"] == pytest.approx(0.47, rel=1e-6)
    assert figures["pd_vdd_ua"] == pytest.approx(0.30, rel=1e-6)
    assert figures["pd_vddh_ua"] == pytest.approx(0.10, rel=1e-6)
    assert figures["pd_vrefp_ua"] == pytest.approx(0.05, rel=1e-6)
    assert figures["pd_vrefn_ua"] == pytest.approx(-0.02, rel=1e-6)
    assert figures["pd_drift_ua"] == pytest.approx(0.0, abs=1e-9)


def test_loop_state_before_pd():
    figures = pd_current.figures(table())
    assert figures["run_density"] == pytest.approx(0.5, abs=0.01)
    assert figures["run_toggles"] == 7
    assert figures["run_cm1_v"] == pytest.approx(0.3)
    assert figures["run_cm2_v"] == pytest.approx(0.3)


def test_mean_on_uneven_steps():
    times = numpy.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2 * times
    # the mean of 2 t over [1, 4] is 5, whatever the steps
    assert pd_current.mean(times, values, 1.0, 4.0) == pytest.approx(5.0)
    assert pd_current.mean(times, values, 0.5, 3.0) == pytest.approx(3.5)


def test_window_follows_pd():
    # a step in the current 5 us after PD lies before the window
    columns = table()
    late = columns["time"] < RISE + 5e-6
    columns["i(vvdd)"] = numpy.where(late & (columns["time"] > RISE), -1e-6 * 3.0, columns["i(vvdd)"])
    assert pd_current.figures(columns)["pd_current_ua"] == pytest.approx(0.47, rel=1e-6)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_moving_current_fails():
    columns = table()
    inside = columns["time"] > RISE + 9.2e-6
    columns["i(vvddh)"] = numpy.where(inside, -1e-6 * 0.3, columns["i(vvddh)"])
    with pytest.raises(MeasureError, match="still moves"):
        pd_current.figures(columns)


def test_short_record_fails():
    times = grid()
    with pytest.raises(MeasureError, match="does not cover"):
        pd_current.figures(table(times[times < RISE + 9.5e-6]))


def test_falling_pd_fails():
    columns = table()
    columns["v(pd)"] = VDD - columns["v(pd)"]
    with pytest.raises(MeasureError, match="start low"):
        pd_current.figures(columns)


def test_pd_pulse_fails():
    columns = table()
    times = columns["time"]
    columns["v(pd)"] = numpy.where((times > RISE + 2e-6) & (times < RISE + 3e-6), 0.0, columns["v(pd)"])
    with pytest.raises(MeasureError, match="exactly once"):
        pd_current.figures(columns)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / pd_current.DATA_FILE, table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pd_current.main() == 0
    assert "pd_current_ua = 0.47\n" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pd_current.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / pd_current.DATA_FILE
    write(path, table())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pd_current.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    columns = table()
    del columns["i(vrn)"]
    write(tmp_path / pd_current.DATA_FILE, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pd_current.main() == 1


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pd_current.main() == 1
