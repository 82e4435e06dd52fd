# ============================================================================
# logic_bench.py           decimator bench on the modulator model
# ============================================================================
"""Runs logic/logic_bench.sv and prints its count of failed words."""

import os
from pathlib import Path

from . import icarus, spice

BENCH = icarus.ROOT / "logic" / "logic_bench.sv"
MINUTES = 5


def kit_cells():
    """The kit's Verilog models of its standard cells, for the clock gate that the RTL instantiates."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise spice.SimulationError("PDK_ROOT is unset, so the clock gate has no model")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def main():
    work = icarus.folder()
    log = icarus.simulate("logic_bench", [*icarus.RTL, *kit_cells(), icarus.MODEL, BENCH], work, MINUTES)
    print(f"failures = {icarus.final_count(log, 'failures')}")


if __name__ == "__main__":
    spice.command(main, "logic_bench")
