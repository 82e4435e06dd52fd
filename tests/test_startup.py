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


# ----------------------------------------------------------------------------
# PD cycle and start-up pulse
# ----------------------------------------------------------------------------

RISE = 20e-6
FALL = 30e-6
CYCLE_STEP = 20e-9


def step_times(end=END, step=CYCLE_STEP):
    return [index * step for index in range(int(round(end / step)) + 1)]


def cycle_columns(power_width=3e-6, release_width=4e-6, release_delay=0.5e-6,
                  release_tau=0.4e-6, fast_width=3.5e-6, slow_end=0.0):
    """Columns of a whole bench record: both ramps and one PD cycle.

    The cycle's current rises from 1 us after power-up and from release_delay
    after PD falls. The block draws 3 uA running and 2 nA in PD, with 50 uA
    spikes at both PD edges, and the outputs 1 nA in PD."""
    time = step_times()
    columns = {"time": time}
    for name, ramp, delay in (("slow", 100e-6, 92e-6), ("fast", 100e-9, 1e-6)):
        columns["supply_" + name] = [VDD * min(1.0, moment / ramp) for moment in time]
        columns["current_" + name] = [-5e-6 * (1 - math.exp(-(moment - delay) / 0.3e-6))
                                      if moment > delay else 0.0 for moment in time]
    columns["pulse_fast"] = [VDD if moment < fast_width else 0.0 for moment in time]
    columns["pulse_slow"] = [slow_end] * len(time)
    supply, current, outputs, block, pd, pulse = [], [], [], [], [], []
    for moment in time:
        supply.append(VDD * min(1.0, moment / 100e-9))
        off = RISE <= moment < FALL
        pd.append(VDD if off else 0.0)
        if off:
            value = 0.0
        elif moment >= FALL:
            since = moment - FALL - release_delay
            value = 5e-6 * (1 - math.exp(-since / release_tau)) if since > 0 else 0.0
        else:
            value = 5e-6 * (1 - math.exp(-(moment - 1e-6) / 0.3e-6)) if moment > 1e-6 else 0.0
        current.append(value)
        outputs.append(1e-9 if off else 3 * value)
        spike = 50e-6 if abs(moment - RISE) < 50e-9 or abs(moment - FALL) < 50e-9 else 0.0
        block.append((2e-9 if off else 3e-6) + spike)
        high = moment < power_width or off or FALL <= moment < FALL + release_width
        pulse.append(VDD if high else 0.0)
    columns.update(cycle_supply=supply, cycle_current=current, cycle_outputs=outputs,
                   cycle_block=block, cycle_pd=pd, cycle_pulse=pulse)
    return columns


def record(columns):
    names = list(columns)
    rows = [" ".join(names)]
    for index in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][index]:.9e}" for name in names))
    return "\n".join(rows) + "\n"


def test_edges_are_interpolated_both_ways():
    rising, falling = startup.edges([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert rising == [pytest.approx(0.25)]
    assert falling == [pytest.approx(2.75)]


def test_pd_interval():
    columns = cycle_columns()
    rise, fall = startup.pd_interval(columns["time"], columns["cycle_pd"])
    assert rise == pytest.approx(RISE - 10e-9, abs=11e-9)
    assert fall == pytest.approx(FALL - 10e-9, abs=11e-9)


@pytest.mark.parametrize("pd", [
    [0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 1.2, 0.0, 1.2, 0.0],
    [0.0, 1.2, 1.2, 1.2, 1.2],
    [1.2, 0.0, 0.0, 0.0, 0.0],
])
def test_pd_without_one_pulse_fails(pd):
    with pytest.raises(startup.StartupError):
        startup.pd_interval([0.0, 1.0, 2.0, 3.0, 4.0], pd)


def test_pulse_width_known_answer():
    time = step_times(10e-6)
    pulse = [VDD if moment < 3.2e-6 else 0.0 for moment in time]
    width = startup.pulse_width(time, pulse, VDD / 2, 0.2e-6)
    assert width == pytest.approx(3.0e-6, abs=20e-9)


def test_pulse_that_never_rises_is_zero():
    time = step_times(10e-6)
    assert startup.pulse_width(time, [0.0] * len(time), VDD / 2, 0.2e-6) == 0.0


def test_pulse_that_rises_late_counts_until_its_fall():
    time = step_times(10e-6)
    pulse = [VDD if 2e-6 <= moment < 5e-6 else 0.0 for moment in time]
    assert startup.pulse_width(time, pulse, VDD / 2, 1e-6) == pytest.approx(4e-6, abs=20e-9)


def test_double_pulse_counts_until_the_last_fall():
    time = step_times(10e-6)
    pulse = [VDD if moment < 2e-6 or 3e-6 <= moment < 6e-6 else 0.0 for moment in time]
    assert startup.pulse_width(time, pulse, VDD / 2, 0.0) == pytest.approx(6e-6, abs=20e-9)


def test_pulse_still_high_at_stop_fails():
    time = step_times(10e-6)
    pulse = [VDD if moment > 4e-6 else 0.0 for moment in time]
    with pytest.raises(startup.StartupError):
        startup.pulse_width(time, pulse, VDD / 2, 0.0)
    with pytest.raises(startup.StartupError):
        startup.pulse_width(time, [VDD] * len(time), VDD / 2, 0.0, 5e-6)


def test_mean_is_weighted_by_time():
    # a sample mean would give 2.5, the time-weighted mean of the ramp is 1.5
    time = [0.0, 1.0, 1.1, 1.2, 2.0]
    values = [1.0, 2.0, 3.0, 4.0, 1.0]
    expected = (1.5 * 1.0 + 2.5 * 0.1 + 3.5 * 0.1 + 2.5 * 0.8) / 2.0
    assert startup.mean_over(time, values, 0.0, 2.0) == pytest.approx(expected)


def test_pd_current_skips_the_edges():
    columns = cycle_columns()
    total = [block + outputs for block, outputs in
             zip(columns["cycle_block"], columns["cycle_outputs"])]
    current = startup.pd_current(columns["time"], total, RISE, FALL)
    assert current == pytest.approx(3e-9, rel=1e-6)


def test_cycle_figures():
    result = startup.cycle(cycle_columns())
    assert result["release_settle"] == pytest.approx(0.5e-6 + 0.4e-6 * math.log(50), rel=0.02)
    assert result["pulses"][0] == pytest.approx(3e-6 - 90e-9, abs=25e-9)
    assert result["pulses"][1] == pytest.approx(4e-6, abs=25e-9)
    assert result["pd_supply"] == pytest.approx(3e-9, rel=1e-6)
    assert result["supply"] == pytest.approx(3e-6, rel=1e-6)


def test_cycle_without_a_column_fails():
    columns = cycle_columns()
    del columns["cycle_block"]
    with pytest.raises(startup.StartupError):
        startup.cycle(columns)


def test_power_up_pulse_running_into_pd_fails():
    with pytest.raises(startup.StartupError):
        startup.cycle(cycle_columns(power_width=25e-6))


def test_release_pulse_that_never_ends_fails():
    with pytest.raises(startup.StartupError):
        startup.cycle(cycle_columns(release_width=200e-6))


@pytest.mark.parametrize("fast, power, release, shortest, longest", [
    (3.5e-6, 3e-6, 4e-6, 3 - 0.09, 4),
    (2e-6, 3e-6, 5e-6, 2 - 0.09, 5),
    (5e-6, 4e-6, 2.5e-6, 2.5, 5 - 0.09),
])
def test_figures_pick_shortest_and_longest_pulse(fast, power, release, shortest, longest):
    values = startup.figures(cycle_columns(power_width=power, release_width=release,
                                           fast_width=fast))
    assert values["su_width_us"] == pytest.approx(shortest, abs=0.03)
    assert values["su_width_max_us"] == pytest.approx(longest, abs=0.03)


def test_figures_known_answer():
    values = startup.figures(cycle_columns())
    assert values["current_ua"] == pytest.approx(5.0, rel=1e-4)
    assert values["current_high_ua"] == pytest.approx(5.0, rel=1e-4)
    assert values["settle_us"] == pytest.approx(2 + 0.3 * math.log(50), rel=0.02)
    assert values["release_settle_us"] == pytest.approx(0.5 + 0.4 * math.log(50), rel=0.02)
    assert values["pd_supply_ua"] == pytest.approx(0.003, rel=1e-6)
    assert values["bias_supply_ua"] == pytest.approx(3.0, rel=1e-6)


def test_slow_pulse_high_at_the_end_fails():
    with pytest.raises(startup.StartupError):
        startup.figures(cycle_columns(slow_end=VDD))


def test_figures_without_the_cycle_fail():
    shapes = {"slow": waveform(100e-6, 92e-6, 2e-6, 5e-6)}
    with pytest.raises(startup.StartupError):
        startup.figures(startup.parse(text(shapes)))


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / startup.DATA_FILE).write_text(record(cycle_columns()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["current_ua", "current_high_ua", "settle_us", "release_settle_us",
                             "su_width_us", "su_width_max_us", "pd_supply_ua", "bias_supply_ua"]
    assert float(printed["su_width_us"]) == pytest.approx(2.91, abs=0.03)
    assert float(printed["su_width_max_us"]) == pytest.approx(4.0, abs=0.03)


def test_main_fails_on_a_record_without_the_cycle(tmp_path, monkeypatch, capsys):
    shapes = {"slow": waveform(100e-6, 92e-6, 2e-6, 5e-6)}
    (tmp_path / startup.DATA_FILE).write_text(text(shapes))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert "=" not in capsys.readouterr().out
