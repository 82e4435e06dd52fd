# ============================================================================
# noise.py                 integrated input-referred noise
# ============================================================================

import numpy

BAND = (20.0, 20e3)


class NoiseError(ValueError):
    """The spectrum cannot give the band's noise."""


def integrated_rms(frequency, density, band=BAND):
    """RMS over the band of a noise density in V/sqrt(Hz), integrated in power."""
    frequency = numpy.asarray(frequency, dtype=float).real
    density = numpy.abs(numpy.asarray(density))
    if frequency.shape != density.shape or frequency.size < 2 or not numpy.all(numpy.isfinite(density)):
        raise NoiseError("spectrum is empty, ragged or not finite")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("frequencies do not rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")

    # power density is integrated on a log grid, where 1/f noise is smooth
    grid = numpy.logspace(numpy.log10(low), numpy.log10(high), 2001)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density ** 2 + 1e-300)))
    return float(numpy.sqrt(numpy.trapezoid(power, grid)))
