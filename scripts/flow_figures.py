#!/usr/bin/env python3
"""Figures of the correlator's flow run from the per-corner checks on its final database."""
import math
import os
import sys

TIMED = ("slow", "fast")
LAYOUT_KEYS = ("drc_markers", "antenna_nets", "unrouted_nets", "cells", "cell_area_um2", "die_area_um2")
CORNER_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "setup_endpoints", "constraint_lines",
               "slew_violations", "capacitance_violations")

# OpenSTA gives 1e30 for a slack with no path behind it
NO_PATH = 1e20


class CheckError(ValueError):
    pass


def read_values(path, keys):
    """{key: text} from a file of 'key value' lines, holding every key of keys."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as problem:
        raise CheckError(f"cannot read {path}: {problem.strerror}") from problem
    found = {}
    for line in lines:
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if not value:
            raise CheckError(f"{path}: cannot read {line!r}")
        found[key] = value.strip()
    missing = [key for key in keys if key not in found]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return found


def number(values, key, path):
    try:
        value = float(values[key])
    except ValueError:
        raise CheckError(f"{path}: {key} is {values[key]!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{path}: {key} is {values[key]}")
    return value


def count(values, key, path):
    value = number(values, key, path)
    if value < 0 or value != int(value):
        raise CheckError(f"{path}: {key} is {values[key]}, not a count")
    return int(value)


def corner_figures(folder, corner):
    path = os.path.join(folder, f"{corner}.txt")
    values = read_values(path, CORNER_KEYS)
    if values["corner"] != corner:
        raise CheckError(f"{path}: holds corner {values['corner']}, not {corner}")
    if count(values, "constraint_lines", path):
        raise CheckError(f"{path}: check_setup found unconstrained or unclocked endpoints, see {corner}.rpt")
    if not count(values, "setup_endpoints", path):
        raise CheckError(f"{path}: no timing endpoints")
    figures = {"electrical": count(values, "slew_violations", path) + count(values, "capacitance_violations", path)}
    for check in ("setup", "hold"):
        slack = number(values, f"{check}_slack_ns", path)
        if abs(slack) >= NO_PATH:
            raise CheckError(f"{path}: no constrained {check} path")
        figures[check] = slack
    return figures, values


def flow_figures(folder):
    """[(name, value)] in the order printed."""
    layout_path = os.path.join(folder, "layout.txt")
    layout = read_values(layout_path, LAYOUT_KEYS)
    violations = sum(count(layout, key, layout_path) for key in ("drc_markers", "antenna_nets", "unrouted_nets"))

    corners = {corner: corner_figures(folder, corner)[0] for corner in TIMED}
    typical, typical_values = corner_figures(folder, "typical")
    typical_path = os.path.join(folder, "typical.txt")
    if "power_w" not in typical_values:
        raise CheckError(f"{typical_path}: no power_w")
    power_w = number(typical_values, "power_w", typical_path)
    if power_w <= 0:
        raise CheckError(f"{typical_path}: power_w is {power_w}")

    found = [("route_violations", violations)]
    for check in ("setup", "hold"):
        found.append((f"{check}_slack_ns", min(corners[corner][check] for corner in TIMED)))
    for corner in TIMED:
        for check in ("setup", "hold"):
            found.append((f"{check}_slack_{corner}_ns", corners[corner][check]))
    found.append(("electrical_violations", sum(corners[corner]["electrical"] for corner in TIMED)))
    found.append(("power_uw", power_w * 1e6))
    found.append(("cell_count", count(layout, "cells", layout_path)))
    found.append(("cell_area_um2", number(layout, "cell_area_um2", layout_path)))
    found.append(("die_area_um2", number(layout, "die_area_um2", layout_path)))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py CHECK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = flow_figures(argv[1])
    except CheckError as problem:
        print(f"flow_figures: {problem}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
