# ============================================================================
# logic_bench.py           decimator bench on the modulator model
# ============================================================================
"""Runs logic/logic_bench.sv and prints its count of failed words."""

from . import icarus, spice

BENCH = icarus.ROOT / "logic" / "logic_bench.sv"
MINUTES = 5


def main():
    work = icarus.folder()
    log = icarus.simulate("logic_bench", [*icarus.RTL, icarus.MODEL, BENCH], work, MINUTES)
    print(f"failures = {icarus.final_count(log, 'failures')}")


if __name__ == "__main__":
    spice.command(main, "logic_bench")
