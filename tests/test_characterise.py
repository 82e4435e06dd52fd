# ============================================================================
# test_characterise.py     arithmetic of the model's corner figures
# ============================================================================

import math

import numpy
import pytest

from subrail import characterise, spice


# chains and capacitors

def test_resistance_is_one_side_of_the_differential_conductance():
    assert characterise.resistance_kohm("R1", 1 / 75e3) == pytest.approx(75.0)


def test_capacitance_from_susceptance():
    assert characterise.capacitance_pf("C1", 2 * math.pi * 1e5 * 15.3e-12, 1e5) == pytest.approx(15.3)


@pytest.mark.parametrize("value", [0.0, -1e-5, float("nan"), float("inf")])
def test_unreadable_conductance_fails(value):
    with pytest.raises(spice.SimulationError):
        characterise.resistance_kohm("R1", value)


@pytest.mark.parametrize("value", [0.0, -1e-5, float("nan")])
def test_unreadable_susceptance_fails(value):
    with pytest.raises(spice.SimulationError):
        characterise.capacitance_pf("C2", value, 1e5)


# DAC gain and offset

def test_dac_gain_and_offset_known_answer():
    # DAC swing 13.38 uA against an input swing of 13.2 uA, and 0.01 uA left
    # over at zero input, which is 0.7576 mV through 13.2 uA/V
    gain, offset = characterise.dac_figures(-6.68e-6, 6.70e-6, 6.70e-6 + 6.6e-6, 6.70e-6 - 6.6e-6)
    assert gain == pytest.approx(13.38 / 13.2)
    assert offset == pytest.approx(0.01 / 13.2 * 1e3)


def test_offset_keeps_its_sign():
    _, offset = characterise.dac_figures(-6.70e-6, 6.68e-6, 6.68e-6 + 6.6e-6, 6.68e-6 - 6.6e-6)
    assert offset == pytest.approx(-0.01 / 13.2 * 1e3)


def test_dac_that_adds_to_the_input_fails():
    with pytest.raises(spice.SimulationError):
        characterise.dac_figures(6.68e-6, -6.68e-6, 6.6e-6, -6.6e-6)


def test_input_swapped_in_sign_fails():
    with pytest.raises(spice.SimulationError):
        characterise.dac_figures(-6.68e-6, 6.68e-6, -6.6e-6, 6.6e-6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_unreadable_dac_current_fails(bad):
    with pytest.raises(spice.SimulationError):
        characterise.dac_figures(bad, 6.68e-6, 6.6e-6, -6.6e-6)


# crossings

def test_crossing_known_answer_in_both_directions():
    times = numpy.linspace(0, 10e-6, 1001)
    wave = numpy.sin(2 * numpy.pi * times / 4e-6)
    assert characterise.crossing(times, wave, 0.0, 1e-6, -1) == pytest.approx(2e-6, abs=1e-9)
    assert characterise.crossing(times, wave, 0.0, 1e-6, 1) == pytest.approx(4e-6, abs=1e-9)
    assert characterise.crossing(times, wave, 0.5, 0.0, 1) == pytest.approx(4e-6 / 12, abs=2e-9)


def test_missing_crossing_fails():
    times = numpy.linspace(0, 10e-6, 1001)
    with pytest.raises(spice.SimulationError):
        characterise.crossing(times, numpy.zeros_like(times), 0.5, 0.0, 1)


# integrator limits

def limited_ramp(times, start, first, slope, knee, limit):
    """Linear from first at slope, then an exponential approach to limit from knee.

    The slope stays continuous at the knee, so it falls to half where the output
    is halfway from knee to limit.
    """
    direction = 1 if limit > first else -1
    tau = abs(limit - knee) / abs(slope)
    at_knee = start + (knee - first) / slope
    moved = numpy.clip(times - start, 0, None)
    linear = first + slope * moved
    curved = limit - (limit - knee) * numpy.exp(-numpy.clip(times - at_knee, 0, None) / tau)
    return numpy.where(direction * (linear - knee) < 0, linear, curved)


@pytest.mark.parametrize("direction", [1, -1])
def test_clip_level_known_answer(direction):
    times = numpy.arange(0, 20e-6, 5e-9)
    output = limited_ramp(times, 2e-6, -0.5 * direction, 0.2e6 * direction, 0.4 * direction, 0.6 * direction)
    level = characterise.clip_level(times, output, 2e-6, 20e-6, direction)
    assert level == pytest.approx(0.5 * direction, abs=0.003)


def test_unequal_limits_are_read_on_their_own_side():
    times = numpy.arange(0, 20e-6, 5e-9)
    up = limited_ramp(times, 1e-6, -0.3, 0.2e6, 0.5, 0.7)
    down = limited_ramp(times, 1e-6, 0.7, -0.2e6, -0.2, -0.4)
    assert characterise.clip_level(times, up, 1e-6, 20e-6, 1) == pytest.approx(0.6, abs=0.003)
    assert characterise.clip_level(times, down, 1e-6, 20e-6, -1) == pytest.approx(-0.3, abs=0.003)


def test_overshoot_after_the_limit_does_not_move_it():
    times = numpy.arange(0, 20e-6, 5e-9)
    output = limited_ramp(times, 1e-6, -0.5, 0.2e6, 0.4, 0.6)
    output = output - 0.1 * numpy.clip(times - 8e-6, 0, 1e-6) / 1e-6
    assert characterise.clip_level(times, output, 1e-6, 20e-6, 1) == pytest.approx(0.5, abs=0.003)


def test_slow_recovery_from_the_old_limit_does_not_move_it():
    # a third of the slope from -0.3 to -0.15 V, as the OTA recovers, then the
    # ramp and its knee at 0.4 V as before
    times = numpy.arange(0, 20e-6, 5e-9)
    output = numpy.full_like(times, -0.5)
    for index in range(1, times.size):
        level = output[index - 1]
        rate = 0.0 if times[index - 1] < 1e-6 else 0.2e6
        if -0.3 < level < -0.15:
            rate /= 3
        elif level > 0.4:
            rate *= (0.6 - level) / 0.2
        output[index] = level + rate * (times[index] - times[index - 1])
    level = characterise.clip_level(times, output, 1e-6, 20e-6, 1)
    assert level == pytest.approx(0.5, abs=0.003)


@pytest.mark.parametrize("direction", [1, -1])
def test_linear_level_known_answer(direction):
    # past the knee the slope ratio is (limit - level) / (limit - knee), so it
    # leaves 0.9 at knee + 0.1 (limit - knee)
    times = numpy.arange(0, 20e-6, 5e-9)
    output = limited_ramp(times, 2e-6, -0.5 * direction, 0.2e6 * direction, 0.4 * direction, 0.6 * direction)
    level = characterise.linear_level(times, output, 2e-6, 20e-6, direction)
    assert level == pytest.approx(0.42 * direction, abs=0.003)
    assert characterise.linear_level(times, output, 2e-6, 20e-6, direction, band=0.5) == \
        pytest.approx(0.5 * direction, abs=0.003)


def test_linear_level_catches_a_rising_slope():
    times = numpy.arange(0, 20e-6, 5e-9)
    output = numpy.where(times < 1e-6, -0.5, -0.5 + 0.2e6 * (times - 1e-6))
    steep = output > 0.3
    output = numpy.where(steep, 0.3 + 1.3 * (output - 0.3), output)
    assert characterise.linear_level(times, output, 1e-6, 20e-6, 1) == pytest.approx(0.3, abs=0.01)


def test_ramp_that_never_clips_fails():
    times = numpy.arange(0, 10e-6, 5e-9)
    with pytest.raises(spice.SimulationError):
        characterise.clip_level(times, -0.5 + 0.1e6 * times, 0, 10e-6, 1)


def test_ramp_the_wrong_way_fails():
    times = numpy.arange(0, 20e-6, 5e-9)
    output = limited_ramp(times, 2e-6, 0.5, -0.2e6, -0.4, -0.6)
    with pytest.raises(spice.SimulationError):
        characterise.clip_level(times, output, 2e-6, 20e-6, 1)


def test_window_outside_the_run_fails():
    times = numpy.arange(0, 10e-6, 5e-9)
    with pytest.raises(spice.SimulationError):
        characterise.clip_level(times, numpy.zeros_like(times), 5e-6, 15e-6, 1)


def test_garbled_ramp_fails():
    times = numpy.arange(0, 20e-6, 5e-9)
    output = limited_ramp(times, 2e-6, -0.5, 0.2e6, 0.4, 0.6)
    output[100] = float("nan")
    with pytest.raises(spice.SimulationError):
        characterise.clip_level(times, output, 2e-6, 20e-6, 1)


# loop decks and the report

def test_loop_deck_sets_vg_and_finds_its_cells():
    body = characterise.loop_deck(characterise.LOOPS["ota1"], 1.9)
    assert body.startswith(".control\nalter vgate dc = 1.9\n.endc\n")
    assert f".include {spice.ROOT / 'cells'}/integrator1.sp" in body
    assert "model_ota1_loop: first OTA" not in body
    assert "\n.end\n" not in body + "\n"


def test_loop_deck_without_its_gate_source_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n.include cells/integrator2.sp\nvdd vdd 0 1.2\n.end\n")
    with pytest.raises(spice.SimulationError):
        characterise.loop_deck(deck, 2.0)


def test_loop_deck_carries_a_solver_path():
    body = characterise.loop_deck(characterise.LOOPS["ota1"], 1.9, "option noopiter")
    assert body.startswith(".control\nalter vgate dc = 1.9\noption noopiter\n.endc\n")


def test_loop_deck_run_takes_the_next_path_after_a_failure(monkeypatch, tmp_path):
    calls = []

    def run(title, body, folder, name, minutes):
        calls.append(name)
        if "noopiter" not in body:
            raise spice.SimulationError(f"{name}: ngspice failed")
        return {"done": 1.0}, "log"

    monkeypatch.setattr(spice, "run", run)
    figures, _ = characterise.run_loop_deck("t", characterise.DAC_STEP, 1.84, tmp_path, "dac_step", 10)
    assert figures == {"done": 1.0}
    assert calls == ["dac_step", "dac_step_1"]


def test_loop_deck_run_fails_when_every_path_fails(monkeypatch, tmp_path):
    def run(title, body, folder, name, minutes):
        raise spice.SimulationError(f"{name}: ngspice failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="dac_step_2"):
        characterise.run_loop_deck("t", characterise.DAC_STEP, 1.84, tmp_path, "dac_step", 10)


def figures():
    return {name: 0.5 for name in characterise.FIGURES} | {"code": 18}


def test_report_prints_every_figure_in_order(capsys):
    characterise.report(figures())
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(characterise.FIGURES)
    assert lines[0] == "code = 18"
    assert spice.parse("\n".join(lines))["k3"] == 0.5


def test_report_of_a_missing_figure_fails():
    partial = figures()
    del partial["dac2_fall_ns"]
    with pytest.raises(spice.SimulationError):
        characterise.report(partial)


def test_report_of_a_figure_that_is_not_finite_fails():
    with pytest.raises(spice.SimulationError):
        characterise.report(figures() | {"c1_pf": float("nan")})
