# ============================================================================
# test_loopgain.py         checks of the loop-gain post script
# ============================================================================

import contextlib
import io
import math
from pathlib import Path

import numpy as np
import pytest

from subrail import loopgain

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(1, 9, 8 * 50 + 1)


def two_pole(frequency, a0, f1, f2):
    s = 2j * np.pi * np.asarray(frequency)
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_answer(a0, f1, f2):
    """Exact unity-gain frequency and phase margin of the two-pole loop."""
    # |T|^2 = 1 is a quadratic in x = f^2
    b = f1 ** 2 + f2 ** 2
    c = (f1 * f2) ** 2 * (1 - a0 ** 2)
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))
    return unity, margin


def injections(loop, ratio=10.0):
    """Tv and Ti of a loop whose load is `ratio` times its driver's impedance."""
    a = loop * (1 + ratio) / ratio
    return a + 1 / ratio, (a + 1) * ratio


def write_table(path, frequency, loop, common, gain=1000.0, output_cm=0.3):
    tv, ti = injections(loop)
    ctv, cti = injections(common, ratio=4.0)
    ones = np.ones_like(frequency, dtype=complex)
    columns = {
        "vret": -tv, "vfwd": ones, "iret": -ti, "ifwd": ones,
        "cvret": -ctv, "cvfwd": ones, "ciret": -cti, "cifwd": ones,
        "gout": gain * ones, "gin": ones, "ocm": output_cm * ones,
    }
    header = " frequency " + " ".join(f"ac1.{name} ac1.{name}" for name in columns)
    rows = [header]
    for k, f in enumerate(frequency):
        values = [f"{f:.10e}"]
        for vector in columns.values():
            values += [f"{vector[k].real:.10e}", f"{vector[k].imag:.10e}"]
        rows.append(" ".join(values))
    Path(path).write_text("\n".join(rows) + "\n")


class Done:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def run_main(folder, table="loop_{mode}.dat"):
    """The report on a folder of tables, as the loop bench makes it, with what it printed."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        try:
            loopgain.report(folder, table)
        except loopgain.LoopGainError as error:
            return Done(1, printed.getvalue(), str(error))
    return Done(0, printed.getvalue(), "")


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Loop algebra
# ----------------------------------------------------------------------------

def test_two_pole_unity_gain_and_margin():
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 1.2e6)
    unity, margin = two_pole_answer(1000.0, 1e3, 1.2e6)
    worst, crossover = loopgain.phase_margin(FREQUENCY, loop)
    assert crossover == pytest.approx(unity, rel=0.01)
    assert worst == pytest.approx(margin, abs=0.5)
    assert 50 < margin < 60


def test_margin_tracks_the_second_pole():
    low = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 0.5e6))[0]
    high = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e3, 2e6))[0]
    assert low == pytest.approx(two_pole_answer(1000.0, 1e3, 0.5e6)[1], abs=0.5)
    assert high == pytest.approx(two_pole_answer(1000.0, 1e3, 2e6)[1], abs=0.5)
    assert high - low > 15


def test_middlebrook_recovers_the_loop():
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 1.2e6)
    tv, ti = injections(loop, ratio=3.0)
    assert np.allclose(loopgain.middlebrook(tv, ti), loop, rtol=1e-9)
    # a single injection reads wrong when the impedance ratio is modest
    assert not np.allclose(tv, loop, rtol=0.05)


def test_margin_on_any_phase_branch():
    assert loopgain.margin(-125.0) == pytest.approx(55.0)
    assert loopgain.margin(235.0) == pytest.approx(55.0)
    assert loopgain.margin(-485.0) == pytest.approx(55.0)


def test_gain_db():
    assert loopgain.gain_db([3162.28, 1.0], [1.0, 1.0]) == pytest.approx(70.0, abs=0.01)


def test_no_unity_crossing_raises():
    with pytest.raises(loopgain.LoopGainError):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1.2e6))


# ----------------------------------------------------------------------------
# Worst of modes
# ----------------------------------------------------------------------------

def test_worst_picks_the_lower_in_either_order():
    assert loopgain.worst([55.0, 62.0]) == 55.0
    assert loopgain.worst([62.0, 55.0]) == 55.0


@pytest.mark.parametrize("order", [("normal", "hold"), ("hold", "normal")])
def test_main_reports_the_worse_mode(tmp_path, order):
    good = two_pole(FREQUENCY, 1000.0, 1e3, 2e6)
    poor = two_pole(FREQUENCY, 1000.0, 1e3, 0.5e6)
    common = two_pole(FREQUENCY, 100.0, 1e4, 2e6)
    write_table(tmp_path / "loop_normal.dat", FREQUENCY, good, common, gain=5000.0)
    write_table(tmp_path / "loop_hold.dat", FREQUENCY, poor, common, gain=2000.0)
    (tmp_path / "loop_modes.txt").write_text(" ".join(order) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["phase_margin_deg"] == pytest.approx(two_pole_answer(1000.0, 1e3, 0.5e6)[1], abs=0.5)
    assert printed["dc_gain_db"] == pytest.approx(20 * math.log10(2000.0), abs=0.01)


@pytest.mark.parametrize("order", [("normal", "hold"), ("hold", "normal")])
def test_crossover_is_the_normal_mode_one(tmp_path, order):
    fast = two_pole(FREQUENCY, 1000.0, 1e4, 20e6)
    slow = two_pole(FREQUENCY, 1000.0, 1e3, 20e6)
    write_table(tmp_path / "loop_normal.dat", FREQUENCY, fast, fast)
    write_table(tmp_path / "loop_hold.dat", FREQUENCY, slow, slow)
    (tmp_path / "loop_modes.txt").write_text(" ".join(order) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["crossover_mhz"] == pytest.approx(two_pole_answer(1000.0, 1e4, 20e6)[0] / 1e6, rel=0.02)
    assert printed["gbw_mhz"] == pytest.approx(two_pole_answer(1000.0, 1e3, 20e6)[0] / 1e6, rel=0.02)


def test_no_normal_mode_fails(tmp_path):
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 1.2e6)
    write_table(tmp_path / "loop_hold.dat", FREQUENCY, loop, loop)
    (tmp_path / "loop_modes.txt").write_text("hold\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "crossover" in done.stderr


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def write_good(folder):
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 1.2e6)
    write_table(folder / "loop_normal.dat", FREQUENCY, loop, loop)
    (folder / "loop_modes.txt").write_text("normal\n")


def test_good_folder_passes(tmp_path):
    write_good(tmp_path)
    assert run_main(tmp_path).returncode == 0


def test_missing_table_fails(tmp_path):
    write_good(tmp_path)
    (tmp_path / "loop_modes.txt").write_text("normal hold\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_missing_modes_file_fails(tmp_path):
    write_good(tmp_path)
    (tmp_path / "loop_modes.txt").unlink()
    assert run_main(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write_good(tmp_path)
    path = tmp_path / "loop_normal.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_truncated_row_fails(tmp_path):
    write_good(tmp_path)
    path = tmp_path / "loop_normal.dat"
    path.write_text(path.read_text() + "1.0e10 2.0\n")
    assert run_main(tmp_path).returncode != 0


def test_no_crossing_fails(tmp_path):
    flat = two_pole(FREQUENCY, 0.5, 1e3, 1.2e6)
    write_table(tmp_path / "loop_normal.dat", FREQUENCY, flat, flat)
    (tmp_path / "loop_modes.txt").write_text("normal\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_output_common_mode_out_of_range_fails(tmp_path):
    loop = two_pole(FREQUENCY, 1000.0, 1e3, 1.2e6)
    write_table(tmp_path / "loop_normal.dat", FREQUENCY, loop, loop, output_cm=0.4)
    (tmp_path / "loop_modes.txt").write_text("normal\n")
    assert run_main(tmp_path).returncode != 0
