# ============================================================================
# test_startup.py          tests of the bias start-up figures
# ============================================================================

import math

import pytest

from subrail import startup

STEP = 10e-9
END = 150e-6
VDD = 1.2


def waveform(ramp, delay, tau, final):
    """Supply ramp of length ramp; current rises exponentially from delay."""
    time, supply, current = [], [], []
    steps = int(round(END / STEP))
    for index in range(steps + 1):
        moment = index * STEP
        time.append(moment)
        supply.append(VDD * min(1.0, moment / ramp))
        rise = 1 - math.exp(-(moment - delay) / tau) if moment > delay else 0.0
        current.append(-final * rise)
    return time, supply, current


def text(ramps):
    """A wrdata file of the given ramps, as the bench writes it."""
    names = ["time"]
    for name in ramps:
        names += ["supply_" + name, "current_" + name]
    time = next(iter(ramps.values()))[0]
    rows = [" ".join(names)]
    for index, moment in enumerate(time):
        fields = [f"{moment:.9e}"]
        for _, supply, current in ramps.values():
            fields += [f"{supply[index]:.9e}", f"{current[index]:.9e}"]
        rows.append(" ".join(fields))
    return "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Settling of one ramp
# ----------------------------------------------------------------------------

def test_settle_is_measured_from_ninety_percent_supply():
    # 100 us ramp: 90% at 90 us; current starts at 92 us, 2% band after tau ln 50
    time, supply, current = waveform(100e-6, 92e-6, 2e-6, 5e-6)
    expected = 2e-6 + 2e-6 * math.log(50)
    assert startup.settle_time(time, supply, current) == pytest.approx(expected, rel=0.01)


def test_settle_of_fast_ramp():
    time, supply, current = waveform(100e-9, 1e-6, 1e-6, 5e-6)
    expected = 1e-6 - 90e-9 + 1e-6 * math.log(50)
    assert startup.settle_time(time, supply, current) == pytest.approx(expected, rel=0.01)


def test_final_current_is_magnitude():
    time, supply, current = waveform(100e-9, 1e-6, 1e-6, 5e-6)
    assert startup.final_current(time, current)[0] == pytest.approx(5e-6, rel=1e-6)


# ----------------------------------------------------------------------------
# Worst case over the ramps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_lowest_current_and_longest_settle(order):
    shapes = {
        "slow": waveform(100e-6, 92e-6, 2e-6, 4e-6),
        "fast": waveform(100e-9, 1e-6, 1e-6, 6e-6),
    }
    columns = startup.parse(text({name: shapes[name] for name in order}))
    current, settle = startup.worst(columns)
    assert current == pytest.approx(4.0, rel=1e-4)
    assert settle == pytest.approx(2 + 2 * math.log(50), rel=0.01)


def test_worst_with_the_other_ramp_worse():
    shapes = {
        "slow": waveform(100e-6, 90e-6, 0.2e-6, 6e-6),
        "fast": waveform(100e-9, 5e-6, 1e-6, 4e-6),
    }
    current, settle = startup.worst(startup.parse(text(shapes)))
    assert current == pytest.approx(4.0, rel=1e-4)
    assert settle == pytest.approx(5 - 0.09 + math.log(50), rel=0.01)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_never_settling_current_fails():
    time, supply, _ = waveform(100e-9, 1e-6, 1e-6, 5e-6)
    drifting = [-5e-6 * (1 + moment / 50e-6) for moment in time]
    with pytest.raises(startup.StartupError):
        startup.settle_time(time, supply, drifting)


def test_oscillating_current_fails():
    time, supply, _ = waveform(100e-9, 1e-6, 1e-6, 5e-6)
    ringing = [-5e-6 * (1 + 0.1 * math.sin(2 * math.pi * moment / 1e-6)) for moment in time]
    with pytest.raises(startup.StartupError):
        startup.settle_time(time, supply, ringing)


def test_supply_that_never_reaches_ninety_percent_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(startup.StartupError):
        startup.crossing(time, [0.0, 0.5, 0.6, 0.7], 0.9)


@pytest.mark.parametrize("content", [
    "",
    "time supply_slow current_slow\n",
    "time supply_slow current_slow\n0 0 0\n1e-6 1.2 abc\n",
    "time supply_slow current_slow\n0 0 0\n1e-6 1.2\n",
    "time supply_slow current_slow\n0 0 0\n1e-6 nan 1e-6\n",
    "time supply_slow\n0 0\n1e-6 1.2\n",
    "time other\n0 0\n1e-6 1.2\n",
])
def test_garbled_input_fails(content):
    with pytest.raises(startup.StartupError):
        startup.ramps(startup.parse(content))


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert "current_ua" not in capsys.readouterr().out


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / startup.DATA_FILE).write_text("time supply_slow current_slow\n0 0 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert "=" not in capsys.readouterr().out


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    shapes = {"slow": waveform(100e-6, 92e-6, 2e-6, 5e-6)}
    (tmp_path / startup.DATA_FILE).write_text(text(shapes))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "current_ua = 5"
    assert lines[1].startswith("settle_us = 9.8")
