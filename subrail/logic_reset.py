# ============================================================================
# logic_reset.py           reset test of the logic from unknown state
# ============================================================================
"""Runs logic/logic_reset.sv and prints its count of unknown output bits."""

from . import icarus, spice
from .logic_bench import kit_cells

BENCH = icarus.ROOT / "logic" / "logic_reset.sv"
MINUTES = 5


def main():
    work = icarus.folder()
    log = icarus.simulate("logic_reset", [*icarus.RTL, *kit_cells(), BENCH], work, MINUTES)
    print(f"unknown_outputs = {icarus.final_count(log, 'unknown_outputs')}")


if __name__ == "__main__":
    spice.command(main, "logic_reset")
