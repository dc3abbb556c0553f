#!/usr/bin/env python3
"""Turns Magic's merged extraction of a drawn cell into the netlist that the benches simulate."""
import re
import sys


class NetlistError(ValueError):
    pass


def subckt_ports(text, name):
    """Port names of subcircuit NAME, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise NetlistError(f"no .subckt {name}")


def merged_cell(extracted, schematic, cell):
    """The extracted subcircuit renamed to CELL, with the schematic's port order and mult beside every m."""
    match = re.search(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", extracted, re.M | re.S)
    if not match:
        raise NetlistError("the extraction holds no subcircuit")
    ports = match.group(2).split()
    wanted = subckt_ports(schematic, cell)
    if sorted(ports) != sorted(wanted):
        raise NetlistError(f"ports {ports} differ from the schematic's {wanted}")
    body = match.group(3)
    if re.search(r"\bmult=", body):
        raise NetlistError("the extraction already sets mult")
    body = re.sub(r" M=(\d+)\b", lambda found: f" m={found.group(1)} mult={found.group(1)}", body)
    return f".subckt {cell} {' '.join(wanted)}\n{body}.ends {cell}\n"


def main(argv):
    if len(argv) != 5:
        print("usage: merged_netlist.py CELL EXTRACTED.spice SCHEMATIC.spice OUT.spice", file=sys.stderr)
        return 2
    cell, extracted, schematic, out = argv[1:]
    with open(extracted) as source:
        extracted_text = source.read()
    with open(schematic) as source:
        schematic_text = source.read()
    try:
        text = merged_cell(extracted_text, schematic_text, cell)
    except NetlistError as error:
        print(f"merged_netlist.py: {cell}: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as target:
        target.write(f"* {cell}, extracted by Magic from build/layout/{cell}.gds with parallel devices merged\n"
                     f"* (written by scripts/merged_netlist.py)\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
