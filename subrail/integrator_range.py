# ============================================================================
# integrator_range.py      linear output range of both integrators
# ============================================================================
"""Reads the ramps of benches/integrator_range.sp and prints each integrator's linear range."""

import os
import sys
from pathlib import Path

from . import characterise, spice

DATA_FILE = "clip.dat"


def range_vfs(positive, negative):
    """Linear range in full scale: the nearer of the two limits to zero."""
    if not positive > 0 > negative:
        raise spice.SimulationError(f"limits {positive:.4g} and {negative:.4g} V do not straddle zero")
    return min(positive, -negative) / characterise.FULL_SCALE


def figures(folder):
    result = characterise.ramp_figures(spice.columns(Path(folder) / DATA_FILE))
    for stage in ("int1", "int2"):
        result[f"{stage}_range_vfs"] = range_vfs(result[f"{stage}_range_pos_v"], result[f"{stage}_range_neg_v"])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SimulationError("SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"integrator_range: {error}", file=sys.stderr)
        sys.exit(1)
