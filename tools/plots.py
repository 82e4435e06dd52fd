# ============================================================================
# plots.py                 datasheet plots from sign-off runs
# ============================================================================
"""Datasheet plots, from a sign-off build folder or from the committed records.

Usage: python3 tools/plots.py BUILD, where BUILD holds spec/half_scale/typical
and spec/gate_sweep/typical of one signoff run or sim, writes doc/half_scale.png
and doc/gate_codes.png. python3 tools/plots.py records writes
doc/model_spectrum.png, doc/model_sndr.png, doc/model_transfer.png and
doc/triode_temperature.png from doc/records.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from subrail import density  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"
RECORDS = DOC / "records"
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"tt": "C0", "ss": "C1", "ff": "C2"}


def half_scale(folder):
    table = density.read_table(folder / density.DATA_FILE)
    times = table["time"] * 1e6
    shown = (times > 30) & (times < 40)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(times[shown], (table["o1p"] - table["o1n"])[shown], label="integrator 1")
    axes[0].plot(times[shown], (table["o2p"] - table["o2n"])[shown], label="integrator 2")
    axes[0].set_ylabel("differential output (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(times[shown], table["v(bs)"][shown], color="black")
    axes[1].set_ylabel("BS (V)")
    axes[1].set_xlabel("time (us)")
    figure.suptitle("half_scale, typical corner, first integrator extracted: +0.5 FS DC input", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "half_scale.png", dpi=90)


def gate_codes(folder):
    log = (folder / "run.log").read_text()
    values = {int(code): float(value) for code, value in re.findall(r"^vg_(\d+) = (\S+)", log, re.M)}
    if sorted(values) != list(range(32)):
        sys.exit("plots: gate_sweep log lacks some of the 32 codes")
    codes = numpy.arange(32)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(codes, [values[code] for code in codes], "o-", markersize=3)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("VG (V)")
    axis.set_title("gate_sweep, typical corner, schematic (VDDH 3.3 V)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "gate_codes.png", dpi=90)


# ----------------------------------------------------------------------------
# From the records
# ----------------------------------------------------------------------------

def record_series(text, key, corner):
    """The 'x: y' pairs of the line 'KEY CORNER: ...' of a model record."""
    match = re.search(rf"^{key} {corner}: (.*)$", text, re.M)
    if not match:
        sys.exit(f"plots: the model record has no {key} line for {corner}")
    pairs = re.findall(r"([-+0-9.]+): ([-+0-9.]+)", match[1])
    return numpy.array([[float(x), float(y)] for x, y in pairs])


def model_spectrum():
    rows = numpy.loadtxt(RECORDS / "model_spectrum.txt", skiprows=3)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(rows[:, 0], rows[:, 1], linewidth=0.8)
    axis.axvline(20e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title("model spectrum, typical corner, -6 dBFS at 5 kHz (make model-records)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png", dpi=90)


def model_sndr():
    text = (RECORDS / "model_records.txt").read_text()
    figure, (level_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        level = record_series(text, "sndr_level", corner)
        level_axis.plot(level[:, 0], level[:, 1], "o-", markersize=3, label=corner)
        k_sweep = record_series(text, "sndr_k", corner)
        k_axis.plot(k_sweep[:, 0], k_sweep[:, 1], "o-", markersize=3, label=corner)
    for axis in (level_axis, k_axis):
        axis.axhline(70, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel("SNDR (dB)")
        axis.grid(alpha=0.3)
    level_axis.set_xlabel("input level (dBFS)")
    k_axis.set_xlabel("loop coefficient scale k")
    level_axis.legend(fontsize=7)
    figure.suptitle("model SNDR against level and against k at -6 dBFS (make model-records)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "model_sndr.png", dpi=90)


def model_near_full():
    """SNDR and HD3 from -20 to -1 dBFS, each value written as 'SNDR / HD3' in the record."""
    text = (RECORDS / "model_records.txt").read_text()
    figure, (sndr_axis, hd3_axis) = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        match = re.search(rf"^near_full {corner}: (.*)$", text, re.M)
        if not match:
            sys.exit(f"plots: the model record has no near_full line for {corner}")
        rows = numpy.array([[float(value) for value in triple]
                            for triple in re.findall(r"([-+0-9.]+): ([-+0-9.]+) / ([-+0-9.]+)", match[1])])
        sndr_axis.plot(rows[:, 0], rows[:, 1], "o-", markersize=3, label=corner)
        hd3_axis.plot(rows[:, 0], rows[:, 2], "o-", markersize=3, label=corner)
    sndr_axis.axhline(70, color="grey", linestyle="--", linewidth=0.8)
    sndr_axis.set_ylabel("SNDR (dB)")
    hd3_axis.set_ylabel("HD3 (dBc)")
    for axis in (sndr_axis, hd3_axis):
        axis.set_xlabel("input level (dBFS)")
        axis.grid(alpha=0.3)
    sndr_axis.legend(fontsize=7)
    figure.suptitle("model SNDR and HD3 near full scale, 5 kHz (make model-records)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "model_near_full.png", dpi=90)


def model_transfer():
    text = (RECORDS / "model_records.txt").read_text()
    bench = (RECORDS / "model_bench.txt").read_text()
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        transfer = record_series(text, "transfer", corner)
        axis.plot(transfer[:, 0], transfer[:, 1] - density.expected_density(transfer[:, 0]), "o-",
                  markersize=3, label=f"model, {corner}")
        found = re.search(rf"^model {corner} printed: .*\btransistor_density=([-+0-9.eE]+)", bench, re.M)
        if not found:
            sys.exit(f"plots: the model bench record has no transistor density for {corner}")
        axis.plot([0.5], [float(found[1]) - density.expected_density(0.5)], "kx")
    axis.plot([], [], "kx", label="transistors, 256 clocks")
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("density error")
    axis.set_title("DC transfer: model over 8192 clocks, transistors at +0.5 FS (model bench)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_transfer.png", dpi=90)


def triode_temperature():
    """k3 against VG at each MOS corner and temperature, and f_u1 of a part held at VG 2.05 V."""
    text = (RECORDS / "k3_sweep.rst").read_text()
    headers = re.findall(r"^     - (tt|ss|ff) (-?\d+) C$", text, re.M)
    rows = re.findall(r"^   \* - (\d\.\d+)\n((?:     - .*\n)+)", text, re.M)
    if not headers or not rows:
        sys.exit("plots: k3_sweep.rst has no table")
    vg = numpy.array([float(row[0]) for row in rows])
    cells = [re.findall(r"([\d.]+) k, ([-+][\d.]+)", row[1]) for row in rows]
    figure, (k3_axis, fu_axis) = plt.subplots(1, 2, figsize=(8, 3))
    for column, (corner, temperature) in enumerate(headers):
        k3 = [float(cell[column][1]) for cell in cells]
        style = {"-40": ":", "27": "-", "125": "--"}[temperature]
        k3_axis.plot(vg, k3, style, color=COLOURS[corner], label=f"{corner} {temperature} C")
    k3_axis.axhspan(-0.016, 0.016, color="grey", alpha=0.15)
    k3_axis.set_xlabel("VG (V)")
    k3_axis.set_ylabel("k3 (1/V2)")
    k3_axis.legend(fontsize=6, ncol=3)
    for corner in ("tt", "ss", "ff"):
        points = []
        for column, (name, temperature) in enumerate(headers):
            if name == corner:
                r1 = numpy.interp(2.05, vg, [float(cell[column][0]) for cell in cells]) * 1e3
                points.append((float(temperature), 1 / (2 * numpy.pi * r1 * 15.3e-12) / 1e3))
        points.sort()
        fu_axis.plot(*zip(*points), "o-", markersize=3, color=COLOURS[corner], label=corner)
    fu_axis.set_xlabel("temperature (C)")
    fu_axis.set_ylabel("f_u1 (kHz), C1 15.3 pF")
    fu_axis.legend(fontsize=7)
    for axis in (k3_axis, fu_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("input pair at a constant VG, schematic chain pair (make k3-sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "triode_temperature.png", dpi=90)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    if sys.argv[1] == "records":
        model_spectrum()
        model_sndr()
        model_near_full()
        model_transfer()
        triode_temperature()
        return
    build = Path(sys.argv[1])
    half_scale(build / "spec" / "half_scale" / "typical")
    gate_codes(build / "spec" / "gate_sweep" / "typical")


if __name__ == "__main__":
    main()
