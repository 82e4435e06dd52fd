# ============================================================================
# test_dac_step.py         tests of the DAC step and path delay figures
# ============================================================================

import math

import numpy
import pytest

from subrail import dac_step

STEP = 0.1e-9
VDD = 1.2
PERIOD = dac_step.PERIOD
# 50 % of each falling clock edge: the PWL falls over 1 ns from 195.31 ns
FALLING = 195.3125e-9 + 0.5e-9

DELAYS = {
    "dac1": (2.0e-9, 3.0e-9),
    "dac2": (4.0e-9, 2.5e-9),
    "int1_path": (30e-9, 20e-9),
    "int2_path": (8e-9, 12e-9),
}
RATIO_ERROR = 2.0


def clock(times):
    phase = numpy.mod(times - 97.65625e-9, PERIOD)
    high = numpy.clip(phase / 1e-9, 0, 1) - numpy.clip((phase - 97.66e-9) / 1e-9, 0, 1)
    return VDD * numpy.where(times < 97.65625e-9, 0.0, high)


def edges():
    return FALLING + PERIOD, FALLING + 2 * PERIOD


def settle(times, start, tau):
    """0 before start, rising as 1 - exp(-(t - start) / tau) after."""
    return numpy.where(times > start, 1 - numpy.exp(-numpy.clip(times - start, 0, None) / tau), 0.0)


def pulse(times, delays, tau, low, high):
    """low, then high after the first edge, then low after the second, each
    passing half way exactly delays[i] after its clock edge."""
    first, second = edges()
    rise = settle(times, first + delays[0] - tau * math.log(2), tau)
    fall = settle(times, second + delays[1] - tau * math.log(2), tau)
    return low + (high - low) * (rise - fall)


def integral(times, slope):
    steps = numpy.diff(times) * (slope[1:] + slope[:-1]) / 2
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


def waveforms(ratio_error=RATIO_ERROR, delays=DELAYS):
    times = numpy.arange(0, dac_step.RUN_END + STEP / 2, STEP)
    first, second = edges()
    columns = {"time": times, "clock": clock(times)}
    columns["decision"] = pulse(times, (0.5e-9, 0.5e-9), 0.1e-9, 0, VDD)
    for dac in ("dac1", "dac2"):
        columns[f"{dac}p"] = pulse(times, (1e-9, 1e-9), 0.2e-9, 0.55, 0.05)
        columns[f"{dac}n"] = pulse(times, (1e-9, 1e-9), 0.2e-9, 0.05, 0.55)

    # summing-node errors while q = 1, and last-unit readings that give
    # Rdac1 = 4 units and Rdac2 = 4 units * T_RATIO * (1 + ratio_error)
    error1, error2 = -0.024, -0.008
    reading1 = -1.0 / 4 - error1 / dac_step.RDAC1_OUTPUT
    reading2 = -1.0 / (4 * dac_step.T_RATIO * (1 + ratio_error / 100)) - error2 / dac_step.T_OUTPUT
    columns["unit1"] = pulse(times, delays["dac1"], 1e-9, 0.12, 0.12 + reading1)
    columns["unit2"] = pulse(times, delays["dac2"], 1e-9, 0.016, 0.016 + reading2)
    columns["sum1"] = pulse(times, (20e-9, 20e-9), 5e-9, 0.0, error1)
    columns["sum2"] = pulse(times, (10e-9, 10e-9), 5e-9, 0.0, error2)

    # output slopes; C2 also carries a ramp from the first integrator
    slope1 = pulse(times, delays["int1_path"], 5e-9, 0.0, -0.87e6)
    columns["out1"] = integral(times, slope1)
    ramp = -0.3e6 * (numpy.clip(times - first, 0, None) - numpy.clip(times - second, 0, None)) / PERIOD
    slope2 = pulse(times, delays["int2_path"], 5e-9, 0.0, -0.48e6) + ramp
    columns["cap2"] = integral(times, slope2)
    return columns


def write(folder, columns, header=None):
    names = header or dac_step.COLUMNS
    rows = [" ".join(names)]
    for index in range(columns["time"].size):
        rows.append(" ".join(f"{columns[name][index]:.12e}" for name in dac_step.COLUMNS))
    (folder / dac_step.DATA_FILE).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_each_step_is_timed_from_its_clock_edge(tmp_path):
    write(tmp_path, waveforms())
    result = dac_step.figures(tmp_path)
    for name, (rise, fall) in DELAYS.items():
        tolerance = 0.1 if name.startswith("dac") else 0.3
        assert result[f"{name}_rise_ns"] == pytest.approx(rise * 1e9, abs=tolerance)
        assert result[f"{name}_fall_ns"] == pytest.approx(fall * 1e9, abs=tolerance)


def test_worst_step_is_taken_in_either_order(tmp_path):
    write(tmp_path, waveforms())
    result = dac_step.figures(tmp_path)
    # dac1 and int2 are slower falling, dac2 and int1 slower rising
    assert result["dac1_delay_ns"] == result["dac1_fall_ns"]
    assert result["dac2_delay_ns"] == result["dac2_rise_ns"]
    assert result["int1_path_delay_ns"] == result["int1_path_rise_ns"]
    assert result["int2_path_delay_ns"] == result["int2_path_fall_ns"]


def test_ratio_error_has_its_sign(tmp_path):
    for error in (RATIO_ERROR, -RATIO_ERROR):
        write(tmp_path, waveforms(ratio_error=error))
        assert dac_step.figures(tmp_path)["dac2_ratio_error_pct"] == pytest.approx(error, abs=0.05)


def test_sides_switch_together(tmp_path):
    write(tmp_path, waveforms())
    result = dac_step.figures(tmp_path)
    assert result["dac1_skew_ns"] < 0.05
    assert result["dac2_skew_ns"] < 0.05


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_dac_that_steps_the_wrong_way_fails(tmp_path):
    columns = waveforms()
    columns["dac2p"], columns["dac2n"] = columns["dac2n"], columns["dac2p"]
    write(tmp_path, columns)
    with pytest.raises(dac_step.StepError):
        dac_step.figures(tmp_path)


def test_flop_that_never_switches_fails(tmp_path):
    columns = waveforms()
    columns["decision"] = numpy.zeros_like(columns["time"])
    write(tmp_path, columns)
    with pytest.raises(dac_step.StepError):
        dac_step.figures(tmp_path)


def test_missing_step_fails(tmp_path):
    columns = waveforms()
    columns["unit2"] = numpy.full_like(columns["time"], 0.016)
    write(tmp_path, columns)
    with pytest.raises(dac_step.StepError):
        dac_step.figures(tmp_path)


def test_short_run_fails(tmp_path):
    columns = {name: values[:6000] for name, values in waveforms().items()}
    write(tmp_path, columns)
    with pytest.raises(dac_step.StepError):
        dac_step.figures(tmp_path)


def test_missing_file_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_step.main() != 0
    assert "_ns =" not in capsys.readouterr().out


def test_garbled_file_exits_non_zero(tmp_path, monkeypatch, capsys):
    write(tmp_path, waveforms())
    path = tmp_path / dac_step.DATA_FILE
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_step.main() != 0
    assert "_ns =" not in capsys.readouterr().out


def test_wrong_columns_fail(tmp_path):
    names = list(dac_step.COLUMNS)
    names[6], names[7] = names[7], names[6]
    write(tmp_path, waveforms(), header=names)
    with pytest.raises(dac_step.StepError):
        dac_step.figures(tmp_path)
