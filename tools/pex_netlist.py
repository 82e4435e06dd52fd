# ============================================================================
# pex_netlist.py           Magic's merged extraction as a simulation netlist
# ============================================================================
"""Turns Magic's ext2spice output of a flattened cell into the cell's subcircuit.

    python3 tools/pex_netlist.py MAGIC_SPICE SCHEMATIC OUTPUT

The flattened cell is named CELL_flat. The netlist keeps its devices and
capacitors, takes the schematic's name and port order, and loses the
characters that Magic puts in internal net names. Internal nets keep the
names of the labels that the layout script puts on them. A cell with no
substrate tap leaves its wells' and wires' capacitance on Magic's net sub,
which is the grounded substrate here, unless the schematic has a net of
that name. MOS devices get pre_layout=0, because the kit's models otherwise
add an estimate of the wiring that the extraction now holds.
"""

import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    """The extraction cannot stand for the schematic."""


def subckt_line(text, source):
    found = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(found) != 1:
        raise NetlistError(f"{source}: {len(found)} .subckt lines, one expected")
    return found[0][1], found[0][2:]


MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


def net(word, schematic_nets=()):
    if word == "sub" and word not in schematic_nets:
        return "0"
    return re.sub(r"[#!]", "_", word)


def joined(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return "\n".join(lines)


def canonical(lines):
    """Element lines sorted by all but their names within each kind, and numbered in that order."""
    result = []
    for kind in ("X", "C", "Rfloat"):
        members = sorted(line.split(None, 1)[1] for line in lines if line.startswith(kind))
        result += [f"{kind}{index} {rest}" for index, rest in enumerate(members)]
    if len(result) != len(lines):
        raise NetlistError(f"{len(lines) - len(result)} element lines of no known kind")
    return result


def convert(magic_text, schematic_text, source="extraction"):
    """The extracted subcircuit under the schematic's name and port order."""
    magic_text = joined(magic_text)
    cell, ports = subckt_line(schematic_text, "schematic")
    schematic_nets = {word for line in joined(schematic_text).splitlines()
                      if line.strip() and not line.startswith("*") for word in line.split() if "=" not in word}
    flat, extracted_ports = subckt_line(magic_text, source)
    if flat != f"{cell}_flat":
        raise NetlistError(f"{source}: subcircuit {flat}, expected {cell}_flat")
    # Magic makes a port of every label it reads from GDS, internal nets'
    # names included, so the port list is the schematic's and each of its
    # ports must be a net of the extraction.
    nets = set(extracted_ports)
    for line in magic_text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].upper() in "XC":
            nets.update(word for word in words[1:] if "=" not in word)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"{source}: no net for the schematic's ports {' '.join(missing)}")

    body = []
    devices = 0
    for line in magic_text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise NetlistError(f"{source}: unreadable capacitor line '{line}'")
            if float(re.sub(r"[a-zA-Z]+$", "", words[3]) or 0) == 0:
                continue
            body.append(" ".join([words[0], net(words[1], schematic_nets), net(words[2], schematic_nets), words[3]]))
        elif kind == "X":
            terminals = [word for word in words[1:] if "=" not in word]
            settings = [word for word in words[1:] if "=" in word]
            if MOS.match(terminals[-1]):
                settings.append("pre_layout=0")
            body.append(" ".join([words[0]] + [net(word, schematic_nets) for word in terminals[:-1]] + terminals[-1:]
                                 + settings))
            devices += 1
        else:
            raise NetlistError(f"{source}: unexpected line '{line}'")
    if devices == 0:
        raise NetlistError(f"{source}: no devices")

    # Metal that touches no device (a dummy's strap, an unused tab) leaves
    # a net of capacitors alone, which has no DC path. Each gets 1 Tohm.
    device_nets, capacitor_nets = set(ports) | {"0"}, set()
    for line in body:
        words = line.split()
        terminals = [word for word in words[1:] if "=" not in word]
        (capacitor_nets if words[0][0] == "C" else device_nets).update(terminals[:2] if words[0][0] == "C"
                                                                      else terminals[:-1])
    for index, floating in enumerate(sorted(capacitor_nets - device_nets)):
        body.append(f"Rfloat{index} {floating} 0 1e12")

    # Magic writes the same devices and capacitors in an order and under
    # numbers that change from run to run, and ngspice's time steps follow
    # the order of the elements, so two runs of one layout gave a
    # transistor run that stopped and one that did not. Each kind is sorted
    # by its nets and values and numbered in that order.
    body = canonical(body)

    header = [f"* {cell}: merged capacitance extraction, written by tools/pex_netlist.py",
              f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(header + body + [f".ends {cell}", ""])


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    magic, schematic, output = (Path(argument) for argument in arguments)
    try:
        text = convert(magic.read_text(), schematic.read_text(), str(magic))
    except (OSError, NetlistError) as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
