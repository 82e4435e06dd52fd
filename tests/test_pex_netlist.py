# ============================================================================
# test_pex_netlist.py      merged extraction as a simulation netlist
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "pex"
SPEC = importlib.util.spec_from_file_location("pex_netlist", Path(__file__).parents[1] / "tools" / "pex_netlist.py")
pex_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pex_netlist)


def convert(magic=None, schematic=None):
    magic = (CASES / "pair.magic.spice").read_text() if magic is None else magic
    schematic = (CASES / "pair.sp").read_text() if schematic is None else schematic
    return pex_netlist.convert(magic, schematic).splitlines()


def test_takes_the_schematic_name_and_port_order():
    lines = convert()
    assert lines[1] == ".subckt pair in out vdd vss"
    assert lines[-1] == ".ends pair"


def test_keeps_merged_devices_and_marks_them_extracted():
    lines = convert()
    nmos = next(line for line in lines if "sg13_lv_nmos" in line)
    assert "M=2" in nmos and nmos.endswith("pre_layout=0")
    assert nmos.split()[1:5] == ["out", "in", "vss", "vss"]


def test_renames_internal_nets_and_grounds_the_substrate():
    lines = convert()
    assert "X0 out in vdd w_n300_23570_ sg13_lv_pmos" in next(line for line in lines if line.startswith("X0 "))
    assert "C0 out 0 1.25f" in lines
    assert "C2 w_n300_23570_ vdd 7.1f" in lines


def test_nets_of_capacitors_alone_get_a_path_to_ground():
    # the well net is a device's bulk, so nothing floats here
    assert not [line for line in convert() if line.startswith("Rfloat")]
    magic = (CASES / "pair.magic.spice").read_text().replace("C0 out in 0.5f", "C0 out strap 0.5f")
    assert "Rfloat0 strap 0 1e12" in convert(magic=magic)


def test_a_schematic_net_named_sub_is_kept():
    schematic = (CASES / "pair.sp").read_text().replace("xp out in vdd vdd", "xp out sub vdd vdd")
    assert "C1 out sub 1.25f" in convert(schematic=schematic)


def test_drops_zero_capacitors_only():
    lines = convert()
    assert [line for line in lines if line.startswith("C")] == ["C0 out 0 1.25f", "C1 out in 0.5f",
                                                                "C2 w_n300_23570_ vdd 7.1f"]


def test_any_order_of_the_extraction_gives_one_netlist():
    magic = (CASES / "pair.magic.spice").read_text()
    lines = magic.splitlines()
    elements = [index for index, line in enumerate(lines) if line[:1] in "XC"]
    shuffled = list(lines)
    for index, source in zip(elements, reversed(elements)):
        shuffled[index] = lines[source]
    assert shuffled != lines
    renamed = "\n".join(shuffled).replace("X0 ", "X7 ").replace("C2 ", "C9 ")
    assert convert(magic=renamed) == convert()


def test_canonical_numbers_each_kind_apart_and_rejects_unknown_lines():
    assert pex_netlist.canonical(["C5 b 0 2f", "X3 d g s b nmos", "C1 a 0 1f", "Rfloat2 n 0 1e12"]) == [
        "X0 d g s b nmos", "C0 a 0 1f", "C1 b 0 2f", "Rfloat0 n 0 1e12"]
    with pytest.raises(pex_netlist.NetlistError):
        pex_netlist.canonical(["C0 a 0 1f", "L1 a b 1n"])


def test_a_schematic_port_with_no_net_fails():
    schematic = (CASES / "pair.sp").read_text().replace("in out vdd vss", "in out vdd vss pd")
    with pytest.raises(pex_netlist.NetlistError, match="ports pd"):
        convert(schematic=schematic)


def test_labelled_internal_nets_are_not_ports():
    magic = (CASES / "pair.magic.spice").read_text().replace("pair_flat vss out vdd in", "pair_flat out mid in")
    lines = convert(magic=magic)
    assert lines[1] == ".subckt pair in out vdd vss"


def test_another_cell_fails():
    magic = (CASES / "pair.magic.spice").read_text().replace("pair_flat", "other_flat")
    with pytest.raises(pex_netlist.NetlistError, match="other_flat"):
        convert(magic=magic)


def test_garbled_or_empty_extraction_fails():
    magic = (CASES / "pair.magic.spice").read_text()
    with pytest.raises(pex_netlist.NetlistError, match="unexpected"):
        convert(magic=magic.replace("C0 out in 0.5f", "R0 out in 5k"))
    with pytest.raises(pex_netlist.NetlistError, match="capacitor"):
        convert(magic=magic.replace("C0 out in 0.5f", "C0 out in"))
    with pytest.raises(pex_netlist.NetlistError, match="no devices"):
        convert(magic="\n".join(line for line in magic.splitlines() if not line.startswith("X")))
    with pytest.raises(pex_netlist.NetlistError, match="0 .subckt"):
        convert(magic="")
