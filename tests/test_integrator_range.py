# ============================================================================
# test_integrator_range.py linear range of the integrators' ramps
# ============================================================================

import os
import subprocess
import sys

import numpy
import pytest

from subrail import integrator_range, spice

ROOT = spice.ROOT


def ramp_table(up_limit, down_limit, park=4e-6, ramp=8e-6, slope=0.2e6):
    """Both outputs ramp linearly between hard limits; the drive flips at park and park + ramp."""
    times = numpy.arange(0, park + 2 * ramp, 5e-9)
    drive = numpy.where((times >= park) & (times < park + ramp), 0.25, -0.25)
    output = numpy.empty_like(times)
    level = down_limit
    for index, moment in enumerate(times):
        if index:
            step = slope * (moment - times[index - 1]) * numpy.sign(drive[index])
            level = min(up_limit, max(down_limit, level + step))
        output[index] = level
    return numpy.column_stack([times, output, output / 2, drive])


def write(folder, table):
    path = folder / integrator_range.DATA_FILE
    numpy.savetxt(path, table)
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "subrail.integrator_range"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("limits", [(0.5, -0.45), (0.45, -0.5)])
def test_range_is_the_nearer_limit(tmp_path, limits):
    result = integrator_range.figures(write(tmp_path, ramp_table(*limits)))
    # hard limits: the slope leaves its band where the output meets them
    assert result["int1_range_vfs"] == pytest.approx(0.9, abs=0.02)
    assert result["int2_range_vfs"] == pytest.approx(0.45, abs=0.02)
    assert result["int1_range_pos_v"] == pytest.approx(limits[0], abs=0.01)
    assert result["int1_range_neg_v"] == pytest.approx(limits[1], abs=0.01)


def test_balanced_power_up_ahead_of_the_park_is_skipped(tmp_path):
    # 12 us of balanced drive with microvolt wiggles, as the deck's power-up
    # gives, then the same ramps; the wiggles cross zero rising many times
    table = ramp_table(0.5, -0.45)
    settle = numpy.arange(0, 12e-6, 5e-9)
    wiggle = 1e-6 * numpy.sin(2 * numpy.pi * settle / 0.3e-6)
    power_up = numpy.column_stack([settle, 0.002 * wiggle, 0.001 * wiggle, wiggle])
    table[:, 0] += 12e-6
    result = integrator_range.figures(write(tmp_path, numpy.vstack([power_up, table])))
    assert result["int1_range_pos_v"] == pytest.approx(0.5, abs=0.01)
    assert result["int1_range_neg_v"] == pytest.approx(-0.45, abs=0.01)
    assert result["int1_range_vfs"] == pytest.approx(0.9, abs=0.02)


def test_drive_that_never_parks_fails(tmp_path):
    table = ramp_table(0.5, -0.5)
    table[:, 3] = numpy.abs(table[:, 3])
    with pytest.raises(spice.SimulationError):
        integrator_range.figures(write(tmp_path, table))


def test_limits_on_one_side_fail():
    with pytest.raises(spice.SimulationError):
        integrator_range.range_vfs(0.4, 0.1)
    assert integrator_range.range_vfs(0.4, -0.6) == pytest.approx(0.8)
    assert integrator_range.range_vfs(0.6, -0.4) == pytest.approx(0.8)


def test_post_prints_and_fails_on_missing_or_garbled_table(tmp_path):
    done = run_post(write(tmp_path, ramp_table(0.5, -0.5)))
    assert done.returncode == 0, done.stderr
    # the slope is read over +-50 ns, so a hard limit shows 10 mV early
    assert spice.parse(done.stdout)["int1_range_vfs"] == pytest.approx(0.98, abs=0.01)
    (tmp_path / integrator_range.DATA_FILE).unlink()
    assert run_post(tmp_path).returncode != 0
    (tmp_path / integrator_range.DATA_FILE).write_text("0 0.1 0.2\n1 x 0.3\n")
    assert run_post(tmp_path).returncode != 0


def test_table_without_drive_fails(tmp_path):
    write(tmp_path, ramp_table(0.5, -0.5)[:, :3])
    with pytest.raises(spice.SimulationError):
        integrator_range.figures(tmp_path)
