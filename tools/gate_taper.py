# ============================================================================
# gate_taper.py            tap lengths of the gate-generator string
# ============================================================================
"""Prints the rppd string of cells/gate_generator.sp for equal triode steps.

The table is the resistance of the 2u/27.5u sg13_hv_nmos of int1_resistors at
tt, 27 C, with 0.3 V on both ends (schematic, DC sweep of the device alone).
"""

import numpy

TRIODE = [(1.8, 128287), (1.9, 112962), (2.0, 101094), (2.1, 91695), (2.2, 84113), (2.3, 77902),
          (2.4, 72750), (2.5, 68430), (2.6, 64776), (2.7, 61662), (2.8, 58991), (2.9, 56690),
          (3.0, 54699), (3.1, 52972), (3.2, 51470), (3.3, 50163)]
VDDH = 3.3
STRING = 300e3
LOW, HIGH = 0.56, 0.95
BOTTOM_PIECES, TOP_PIECES = 8, 2
SHEET, HEADS, WIDTH = 260.0, 70.0, 1.006   # ohm/sq, ohm per piece, effective um


def length(resistance):
    return (resistance - HEADS) / SHEET * WIDTH


def main():
    volts, ohms = numpy.array(TRIODE).T
    conductance = numpy.polynomial.Polynomial.fit(volts, 1 / ohms, 3)
    grid = numpy.linspace(LOW * VDDH, HIGH * VDDH, 20001)
    resistance = 1 / conductance(grid)
    low, high = resistance[0], resistance[-1]
    targets = low * (high / low) ** (numpy.arange(32) / 31)
    # resistance falls with VG, so interpolate on the reversed grid
    taps = numpy.interp(targets[::-1], resistance[::-1], grid[::-1])[::-1] / VDDH
    print(f"* step {100 * ((low / high) ** (1 / 31) - 1):.2f} % in R at tt, 27 C")
    lines = []
    for piece in range(BOTTOM_PIECES):
        lines.append(("xrb%d" % (piece + 1), "vss" if piece == 0 else f"bottom{piece}",
                      "tap0" if piece == BOTTOM_PIECES - 1 else f"bottom{piece + 1}", length(LOW * STRING / BOTTOM_PIECES)))
    for code in range(31):
        lines.append((f"xrs{code}", f"tap{code}", f"tap{code + 1}", length((taps[code + 1] - taps[code]) * STRING)))
    for piece in range(TOP_PIECES):
        lines.append((f"xrt{piece + 1}", "tap31" if piece == 0 else f"top{piece}",
                      "vddh" if piece == TOP_PIECES - 1 else f"top{piece + 1}", length((1 - HIGH) * STRING / TOP_PIECES)))
    for name, first, second, microns in lines:
        print(f"{name:<5} {first:<8} {second:<8} vss rppd w=1u l={microns:.2f}u b=0")


if __name__ == "__main__":
    main()
