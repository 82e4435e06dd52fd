# ============================================================================
# test_pair_linearity.py   gate search of the extracted pair bench
# ============================================================================

import math

import pytest

from subrail.pair_linearity import GateSearchError, search_gate


def triode(gate, threshold=0.9, scale=110e3):
    """Falls as 1/(VG - VT), like a triode resistor."""
    return scale / (gate - threshold)


# known answers

def test_finds_the_known_gate():
    gate, value = search_gate(triode, 75e3)
    assert gate == pytest.approx(0.9 + 110 / 75, abs=1e-3)
    assert value == pytest.approx(75e3, rel=1e-4)


def test_double_target_gives_a_lower_gate():
    gate, _ = search_gate(triode, 150e3)
    assert gate == pytest.approx(0.9 + 110 / 150, abs=1e-3)


# readings that cannot carry a search

def test_rising_reading_fails():
    with pytest.raises(GateSearchError, match="rises"):
        search_gate(lambda gate: 1 / triode(gate), 1e-5)


def test_target_out_of_range_fails():
    with pytest.raises(GateSearchError, match="outside"):
        search_gate(triode, 10e3)
    with pytest.raises(GateSearchError, match="outside"):
        search_gate(triode, 1e6)


def test_garbled_reading_fails():
    with pytest.raises(GateSearchError, match="not a positive number"):
        search_gate(lambda gate: math.nan, 75e3)
    with pytest.raises(GateSearchError, match="not a positive number"):
        search_gate(lambda gate: triode(gate) if gate > 2.0 else -1.0, 75e3)


def test_missing_target_fails():
    for target in (0.0, -75e3, math.nan, math.inf):
        with pytest.raises(GateSearchError, match="target"):
            search_gate(triode, target)
