# ============================================================================
# gate_taper.py            tap lengths of the gate-generator string
# ============================================================================
"""Prints the rppd string of cells/gate_generator.sp for equal triode steps.

The tables are the resistance in kohm of the four-unit 1.35u/3.6u
sg13_hv_nmos chain of int1_resistors against VG, read between 0.3 V and
0.31 V (schematic, DC sweep of the chain alone). The steps are made equal at
ss and -40 C, where the resistance moves most per volt, so that every other
corner steps by less.
"""

import numpy

TT_27 = [(1.70, 115.5), (1.75, 107.1), (1.80, 99.8), (1.85, 93.6), (1.90, 88.1), (1.95, 83.2),
         (2.00, 79.0), (2.05, 75.2), (2.10, 71.8), (2.15, 68.7), (2.20, 65.9), (2.25, 63.5),
         (2.30, 61.2), (2.35, 59.1), (2.40, 57.2), (2.45, 55.5)]
SS_COLD = [(1.70, 107.4), (1.75, 97.6), (1.80, 89.4), (1.85, 82.5), (1.90, 76.6), (1.95, 71.5),
           (2.00, 67.1), (2.05, 63.2), (2.10, 59.8), (2.15, 56.8), (2.20, 54.2), (2.25, 51.8),
           (2.30, 49.7), (2.35, 47.7), (2.40, 46.0), (2.45, 44.5)]

# trim span at 27 C, widened by the reference's spread over process at 27 C
# The fast, low-capacitance part trims at 1.854 V, and the reference's
# mismatch moves that by about two codes either way, so the span starts at
# 1.80 V even though its steps at ss and -40 C then reach 2.1 %.
FAST_LOW_C, SLOW_HIGH_C = 1.80, 2.33        # V
REFERENCE_HIGH, REFERENCE_LOW = 0.0110, 0.0088
LOW = FAST_LOW_C / (1 + REFERENCE_HIGH)
HIGH = SLOW_HIGH_C / (1 - REFERENCE_LOW)

# string
BASE = 1.0427                               # V, Brokaw base node at tt, 27 C
TOTAL = 587e3                               # ohm, about 4 uA
BASE_PIECES, LOWER_PIECES = 10, 8
SHEET, HEADS, WIDTH = 260.0, 70.0, 1.006    # ohm/sq, ohm per piece, effective um


def length(resistance):
    return (resistance - HEADS) / SHEET * WIDTH


def log_resistance(table, volts):
    grid, kohm = numpy.array(table).T
    return numpy.polynomial.Polynomial.fit(grid, numpy.log(kohm), 4)(volts)


def taps():
    """Tap voltages at tt, 27 C with equal steps in ln R at ss, -40 C."""
    grid = numpy.linspace(LOW, HIGH, 20001)
    curve = log_resistance(SS_COLD, grid)
    targets = numpy.linspace(curve[0], curve[-1], 32)
    # ln R falls with VG, so interpolate on the reversed grid
    return numpy.interp(targets[::-1], curve[::-1], grid[::-1])[::-1]


def step_pct(table, volts):
    return 100 * (numpy.exp(-numpy.diff(log_resistance(table, volts))) - 1)


def main():
    volts = taps()
    bottom = TOTAL * BASE / HIGH
    print(f"* taps {volts[0]:.4f} to {volts[-1]:.4f} V at tt, 27 C, "
          f"largest step {step_pct(SS_COLD, volts).max():.2f} % at ss, -40 C "
          f"and {step_pct(TT_27, volts).max():.2f} % at tt, 27 C")
    lines = []
    for piece in range(BASE_PIECES):
        first = "vss" if piece == 0 else f"bottom{piece}"
        second = "sense" if piece == BASE_PIECES - 1 else f"bottom{piece + 1}"
        lines.append((f"xrb{piece + 1}", first, second, length(bottom / BASE_PIECES)))
    lower = (volts[0] - BASE) / BASE * bottom
    for piece in range(LOWER_PIECES):
        first = "sense" if piece == 0 else f"lower{piece}"
        second = "tap0" if piece == LOWER_PIECES - 1 else f"lower{piece + 1}"
        lines.append((f"xrl{piece + 1}", first, second, length(lower / LOWER_PIECES)))
    for code in range(31):
        lines.append((f"xrs{code}", f"tap{code}", f"tap{code + 1}", length((volts[code + 1] - volts[code]) / BASE * bottom)))
    for name, first, second, microns in lines:
        print(f"{name:<5} {first:<8} {second:<8} vss rppd w=1u l={microns:.2f}u b=0")


if __name__ == "__main__":
    main()
