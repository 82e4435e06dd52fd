# ============================================================================
# test_loop_bench.py       checks of the top-level OTA loop bench
# ============================================================================

import contextlib
import io
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from subrail import loop_bench, loopgain, spice

ROOT = spice.ROOT
KNOWN = ROOT / "tests" / "cases" / "loop_known" / "loop_top.sp"


def parameters(path):
    return {name: spice_number(value) for name, value in
            re.findall(r"^\.param (\w+) = (\S+)$", path.read_text(), re.MULTILINE)}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    return float(match[1]) * scale.get(match[2], 1.0)


def known_common_mode(frequency, values, stage, gain):
    """Return ratio of the stand-in's common-mode transconductance, per half circuit."""
    s = 2j * np.pi * np.asarray(frequency)
    sense = 1 / values["rsense"] + s * values["csense"]
    gate = s * values["cgate"] / 2
    series = values["rin"] + (values["rz"] if stage == 2 else 0.0)
    output = 1 / values["rload"] + s * values["cload"] + 1 / (1 / (s * values["cint"]) + series)
    towards_gate = sense * gate / (sense + gate)
    filtered = 1 / (1 + s * values["rfilter"] * values["cfilter"])
    return gain * values["gc"] * filtered / (output + towards_gate) * sense / (sense + gate)


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    """Both modes of the bench's deck on the stand-in, each run as the bench runs it."""
    folder = tmp_path_factory.mktemp("loop_known")
    shutil.copy(ROOT / "benches" / "ota_loops.sp", folder)
    shutil.copy(KNOWN, folder / "loop_top.sp")
    for mode, hold in loop_bench.MODES.items():
        (folder / f"{mode}.sp").write_text(f"known loops in {mode} mode\n.param hold_level = {1.2 * hold}\n"
                                           f".csparam hold = {hold}\n.include ota_loops.sp\n.end\n")
        done = subprocess.run(["ngspice", "-b", f"{mode}.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "loop_done = 1" in done.stdout
        (folder / f"{mode}.log").write_text(done.stdout)
    (folder / loopgain.MODES_FILE).write_text(" ".join(loop_bench.MODES) + "\n")
    return folder


def report(folder, stage):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        loopgain.report(folder, f"loop{stage}_{{mode}}.dat")
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in printed.getvalue().splitlines())}


# ----------------------------------------------------------------------------
# The deck's injection algebra on a loop of known gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2])
def test_common_mode_margin_is_the_known_one_in_both_modes(known_run, stage):
    values = parameters(KNOWN)
    printed = report(known_run, stage)
    frequency, _ = loopgain.read_table(known_run / f"loop{stage}_normal.dat")
    for mode, gain in (("normal", 1.0), ("hold", 2.0)):
        margin, crossover = loopgain.phase_margin(frequency, known_common_mode(frequency, values, stage, gain))
        assert printed[f"{mode}_cm_phase_margin_deg"] == pytest.approx(margin, abs=0.05)
        assert printed[f"{mode}_cm_unity_gain_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert printed["hold_cm_phase_margin_deg"] < printed["normal_cm_phase_margin_deg"] - 10
    assert printed["cm_phase_margin_deg"] == printed["hold_cm_phase_margin_deg"]


def test_voltage_injection_alone_would_read_wrong(known_run):
    frequency, columns = loopgain.read_table(known_run / "loop1_normal.dat")
    alone = loopgain.injection_ratio(columns["cvret"], columns["cvfwd"])
    both = loopgain.middlebrook(alone, loopgain.injection_ratio(columns["ciret"], columns["cifwd"]))
    assert loopgain.phase_margin(frequency, alone)[0] > loopgain.phase_margin(frequency, both)[0] + 20


def test_supply_currents_read_positive(known_run):
    figures = spice.parse((known_run / "normal.log").read_text())
    # 1.2 V across 1 Mohm and 2 Mohm behind the two ammeters
    assert figures["supply1_ua"] == pytest.approx(1.2, rel=1e-3)
    assert figures["supply2_ua"] == pytest.approx(0.6, rel=1e-3)


# ----------------------------------------------------------------------------
# Replicas against the cells
# ----------------------------------------------------------------------------

def device_sizes(text, pattern):
    return [match.groups() for match in re.finditer(pattern, text, re.MULTILINE)]


@pytest.mark.parametrize("stage", [1, 2])
def test_sense_replica_matches_the_cell(stage):
    cell = (ROOT / "cells" / f"ota{stage}.sp").read_text()
    top = (ROOT / "benches" / "loop_top.sp").read_text()
    resistors = device_sizes(cell, r"^xrs[pn]\s+out[pn]\s+cms\s+vss\s+rppd\s+w=(\S+)\s+l=(\S+)")
    capacitors = device_sizes(cell, r"^xcs[pn]\s+out[pn]\s+cms\s+cap_cmim\s+w=(\S+)\s+l=(\S+)")
    assert len(resistors) == 2 and len(set(resistors)) == 1
    assert len(capacitors) == 2 and len(set(capacitors)) == 1
    assert device_sizes(top, rf"^xsen{stage}r\s+\S+\s+\S+\s+0\s+rppd\s+w=(\S+)\s+l=(\S+)") == resistors[:1]
    assert device_sizes(top, rf"^xsen{stage}c\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)") == capacitors[:1]


def test_capacitor_replicas_match_the_cells():
    top = (ROOT / "benches" / "loop_top.sp").read_text()
    c1 = device_sizes((ROOT / "cells" / "int1_capacitors.sp").read_text(), r"^xc1p\d\s+sump\s+outn\s+cap_cmim\s+(.*)$")
    c2 = device_sizes((ROOT / "cells" / "integrator2.sp").read_text(), r"^xc2p\s+zp\s+outn\s+cap_cmim\s+(.*)$")
    assert device_sizes(top, r"^xrep1\w\s+rep1\s+0\s+cap_cmim\s+(.*)$") == c1
    assert device_sizes(top, r"^xrep2\s+rep2\s+0\s+cap_cmim\s+(.*)$") == c2


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [[], ["3"], ["1", "2"]])
def test_wrong_stage_fails(arguments):
    done = subprocess.run([sys.executable, "-m", "subrail.loop_bench", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["loop_bench", "1"])
    with pytest.raises(spice.SimulationError):
        loop_bench.main()
