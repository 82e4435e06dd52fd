# ============================================================================
# loop_bench.py            OTA loop gains at the top level
# ============================================================================
"""Trims at 27 C by the DC search, then runs benches/ota_loops.sp at the corner and reports one OTA.

The deck sits both integrators in the top level with the gate generator at
the found code, the bias block, the vcm block and the DAC on a fixed Q, and
breaks each OTA's differential and common-mode loops by double injection.
"""

import os
import sys

from . import code_search, loopgain, spice

DECK = spice.ROOT / "benches" / "ota_loops.sp"
TOP = spice.ROOT / "benches" / "loop_top.sp"
STAGES = ("1", "2")
MODES = {"normal": 0, "hold": 1}
# long enough for the bias start-up, the gate reference and both
# common-mode loops at every corner; the references and the input then
# move to their DC levels, in 0.5 us, ahead of the end. Whether a node has
# settled is judged over the last microsecond ahead of that move, which
# holds several periods of any loop that oscillates instead (an OTA with
# crossed Miller capacitors does, at about 6 MHz).
LEVEL_TIME_US = 30
SETTLE_STOP_US = 30.6
SETTLE_WINDOW_US = (LEVEL_TIME_US - 1, LEVEL_TIME_US)


def run(folder, code, mode, temperature):
    """Power-up nodesets in one mode, then the loop deck in that mode on the first solver path that solves it."""
    hold = MODES[mode]
    levels = f".param code = {code} hold_level = {'{vdd}' if hold else 0} level_time = {LEVEL_TIME_US}u"
    nodesets = spice.power_up(f"loop_top.sp power-up in {mode} mode ahead of the operating point",
                              f"{levels}\n.include {TOP}", folder, f"loop_settle_{mode}", temperature,
                              SETTLE_STOP_US, window_us=SETTLE_WINDOW_US)
    for stage in STAGES:
        (folder / f"loop{stage}_{mode}.dat").unlink(missing_ok=True)

    def body(path):
        option = f".{path}\n" if path else ""
        return f"{levels}\n.csparam hold = {hold}\n{option}.include {DECK}\n.include {nodesets.name}"

    def check(figures, log):
        if spice.TRANSIENT_FALLBACK.search(log):
            raise spice.SimulationError("operating point only through a transient")
        spice.need(figures, "loop_done")

    figures, _, attempt = spice.run_on_paths(f"ota_loops.sp both OTA loops at the top level in {mode} mode", body,
                                             folder, f"ota_loops_{mode}", minutes=10, check=check)
    return figures, attempt


def main():
    stage = sys.argv[1] if len(sys.argv) == 2 else ""
    if stage not in STAGES:
        raise spice.SimulationError(f"usage: python3 -m subrail.loop_bench {{{','.join(STAGES)}}}")
    _, _, folder = spice.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    trimmed = code_search.search_in_folder("code search for the loop run", float(os.environ["SIGNOFF_VDD"]), folder)

    paths = []
    for mode in MODES:
        figures, attempt = run(folder, trimmed.code, mode, temperature)
        paths.append(attempt)
        if mode == "normal":
            supply = spice.need(figures, f"supply{stage}_ua")[0]
    (folder / loopgain.MODES_FILE).write_text(" ".join(MODES) + "\n")
    try:
        loopgain.report(folder, f"loop{stage}_{{mode}}.dat")
    except loopgain.LoopGainError as error:
        raise spice.SimulationError(str(error)) from error
    print(f"supply_current_ua = {supply:.4g}")
    code_search.report(trimmed)
    print(f"solver_path = {max(paths)}")


if __name__ == "__main__":
    spice.command(main, "loop_bench")
