#!/usr/bin/env python3
"""Fails a run whose operating point holds a node beyond the supply rails."""
import argparse
import re
import sys

RAIL_NODE = "op_check_vdd"
TOLERANCE_V = 0.1
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
TABLE_TITLE = "Initial Transient Solution"


class CheckError(ValueError):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise CheckError(f"{where}: {text!r} is no number")
    return float(text)


def transient_tables(log_text):
    """Every 'Initial Transient Solution' table of a batch-mode ngspice log, as lists of (node, volts)."""
    lines = log_text.splitlines()
    tables = []
    for index, line in enumerate(lines):
        if line.strip() != TABLE_TITLE:
            continue
        row = index + 1
        while row < len(lines) and not lines[row].split()[:2] == ["Node", "Voltage"]:
            if lines[row].strip() and not lines[row].startswith("-"):
                raise CheckError(f"line {row + 1}: no node table after '{TABLE_TITLE}'")
            row += 1
        row += 2
        table = []
        while row < len(lines) and lines[row].strip():
            fields = lines[row].split()
            if len(fields) != 2:
                raise CheckError(f"line {row + 1}: {lines[row]!r} is not a node and its voltage")
            table.append((fields[0], number(fields[1], f"line {row + 1}")))
            row += 1
        if row >= len(lines):
            raise CheckError(f"the table at line {index + 1} has no end, so the log may be cut short")
        tables.append(table)
    return tables


def printed_plot(text):
    """The lines 'name = value' that 'print all' writes for an operating point, as one list."""
    table = []
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise CheckError(f"line {count}: {line!r} is not 'name = value'")
        table.append((name.strip(), number(value.strip(), f"line {count}")))
    return table


def voltages(table):
    """The node voltages of a table: branch currents left out."""
    return [(node, volts) for node, volts in table if "#branch" not in node]


def extremes(tables):
    """The lowest node and the highest below the top rail's own node, as (node, volts) each, over every table."""
    nodes = [(node, volts) for table in tables for node, volts in voltages(table) if node.lower() != RAIL_NODE]
    return min(nodes, key=lambda item: item[1]), max(nodes, key=lambda item: item[1])


def check(tables, tolerance=TOLERANCE_V):
    """(nodes checked, [(node, volts)] beyond the rails) over every table; the top rail is RAIL_NODE's level."""
    if not tables:
        raise CheckError("no operating point to check")
    checked, beyond = 0, []
    for table in tables:
        nodes = voltages(table)
        rails = [volts for node, volts in nodes if node.lower() == RAIL_NODE]
        if len(rails) != 1:
            raise CheckError(f"an operating point holds {len(rails)} nodes {RAIL_NODE}, not one; "
                             "include benches/include/op_check.inc")
        top = rails[0]
        if top <= 0:
            raise CheckError(f"{RAIL_NODE} is at {top} V")
        checked += len(nodes)
        beyond += [(node, volts) for node, volts in nodes if volts < -tolerance or volts > top + tolerance]
    return checked, beyond


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["log", "print"],
                        help="log: the transient tables of an ngspice batch log; print: 'print all' of an op")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        with open(args.path, errors="replace") as source:
            text = source.read()
        tables = transient_tables(text) if args.kind == "log" else [printed_plot(text)]
        checked, beyond = check(tables)
    except (OSError, CheckError) as problem:
        print(f"error: op_check: {problem}", flush=True)
        return 1
    if beyond:
        worst = sorted(beyond, key=lambda item: -abs(item[1]))
        listed = ", ".join(f"{node} at {volts:.4g} V" for node, volts in worst[:5])
        print(f"error: op_check: {len(beyond)} of {checked} nodes lie more than {TOLERANCE_V} V beyond the rails: "
              f"{listed}", flush=True)
        return 1
    (low_node, low), (high_node, high) = extremes(tables)
    print(f"op_check: {checked} nodes of {len(tables)} operating point(s) within {TOLERANCE_V} V of the rails, "
          f"lowest {low:.4g} V ({low_node}), highest {high:.4g} V ({high_node})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
