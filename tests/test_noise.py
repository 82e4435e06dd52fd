# ============================================================================
# test_noise.py            band noise against known answers
# ============================================================================

import math

import numpy
import pytest

from subrail import noise

FREQUENCY = numpy.logspace(0, 6, 121)


def test_white_noise():
    result = noise.integrated_rms(FREQUENCY, numpy.full_like(FREQUENCY, 10e-9))
    assert result == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-3)


def test_flicker_noise():
    density = numpy.sqrt(1e-12 / FREQUENCY)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-3)


def test_complex_density_uses_magnitude():
    result = noise.integrated_rms(FREQUENCY, -1j * numpy.full_like(FREQUENCY, 10e-9))
    assert result == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-3)


def test_spectrum_short_of_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[FREQUENCY > 100], numpy.full(sum(FREQUENCY > 100), 1e-9))
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[FREQUENCY < 1e4], numpy.full(sum(FREQUENCY < 1e4), 1e-9))


def test_garbled_spectrum_fails():
    density = numpy.full_like(FREQUENCY, 1e-9)
    density[7] = math.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY[::-1], density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(FREQUENCY, density[:10])
