# ============================================================================
# plots.py                 datasheet plots from sign-off runs
# ============================================================================
"""Writes doc/half_scale.png and doc/gate_codes.png from a sign-off build folder.

Usage: python3 tools/plots.py BUILD, where BUILD holds spec/half_scale/typical
and spec/gate_sweep/typical of one signoff run or sim.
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


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    build = Path(sys.argv[1])
    half_scale(build / "spec" / "half_scale" / "typical")
    gate_codes(build / "spec" / "gate_sweep" / "typical")


if __name__ == "__main__":
    main()
