#!/usr/bin/env python3
"""Datasheet table from a sign-off run, and the datasheet's curves from fresh simulations."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep  # noqa: E402

ROOT = sweep.ROOT
TYPICAL = "tt"

# where each bench's figures come from
SOURCES = {
    "ota_ol": "extracted", "amp_loop": "extracted", "cmfb_loop": "extracted", "offset": "extracted",
    "wake": "extracted", "wake50": "extracted", "idle": "extracted", "near": "extracted",
    "false_wake": "extracted", "overload": "extracted",
    "det_margin": "extracted", "startup": "schematic", "ready_ramp": "schematic", "model": "model",
    "correlator_tb": "RTL", "reset_x": "RTL", "rtl_cases": "RTL", "flow": "routed layout",
}
SOURCE_NOTE = ("Extracted means det_pair and the OTA from their extracted layout, with fbnet, the slicer and the "
               "reference from their schematics. Schematic means the reference alone from its schematic, model the "
               "Python model with its parameters fitted at the corner, RTL the correlator in Icarus, and routed "
               "layout the correlator after the stock OpenROAD flow.")


class DatasheetError(RuntimeError):
    pass


def read_rows(config_path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    with open(os.path.join(ROOT, config_path), "rb") as source:
        config = tomllib.load(source)
    rows = []
    include = config.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += read_rows(path)
    return rows + config.get("spec", [])


def read_values(spec_folder):
    """Row name to a list of (where, value) from signoff's values.csv."""
    path = os.path.join(spec_folder, "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run signoff run on the configuration first")
    values = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: row {record['row']} has the value {record['value']!r}") from error
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def typical_of(points):
    """The value at the typical corner (at 27 C where a row is taken over temperature)."""
    for where, value in points:
        if where == TYPICAL or where.startswith(f"{TYPICAL} temp=27"):
            return value
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def figure(value):
    return "" if value is None else f"{value:.3g}"


def table_rows(config_path, spec_folder):
    values = read_values(spec_folder)
    rows = []
    for row in read_rows(config_path):
        points = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        about = row["about"] + (" (stretch)" if row.get("stretch") else "")
        if not points:
            rows.append([row["name"], about, limit_text(row), "", "not measured", "", row.get("unit", ""),
                         SOURCES.get(bench, "")])
            continue
        numbers = [value for _, value in points]
        rows.append([row["name"], about, limit_text(row), figure(min(numbers)), figure(typical_of(points)),
                     figure(max(numbers)), row.get("unit", ""), SOURCES.get(bench, "")])
    return rows


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def write_table(run, out_path, build):
    header = ["Row", "What", "Limit", "Min", "Typ", "Max", "Unit", "Source"]
    text = [f".. Written by scripts/datasheet.py table (make datasheet-table) from the sign-off of {run}.", ""]
    for title, name in (("Channel (signoff/coewake.toml)", "coewake"), ("Drawn core alone (signoff/core.toml)", "core")):
        rows = table_rows(f"signoff/{name}.toml", os.path.join(build, name, "spec"))
        text += [title, "^" * len(title), "", rst_table(header, rows)]
    text += ["Min and Max are taken over tt, ss_cold and ff_hot (the offset rows over -40, 27 and 85 C at tt), "
             "and Typ is tt at 27 C. " + SOURCE_NOTE, ""]
    with open(out_path, "w") as out:
        out.write("\n".join(text))


# curves

def run_folder(sweep_name, case):
    label = re.sub(r"[^A-Za-z0-9_]", "_", case.label)
    return os.path.join(ROOT, "build", "sweeps", sweep_name, "runs", f"{label}_{case.corner}", "spec",
                        case.bench, case.corner)


def read_columns(path, names):
    """Columns of an ngspice wrdata file, each vector's x and y pairs side by side."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; the run did not write its data")
    rows = []
    with open(path) as source:
        for line in source:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise DatasheetError(f"{path}: unreadable line {line.strip()!r}") from error
    if not rows or len(rows[0]) != 2 * len(names):
        raise DatasheetError(f"{path}: expected {2 * len(names)} columns")
    columns = {"x": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns


def loop_curves(jobs):
    marker = "let t_phase = 180 / pi * cph(t)\n"
    cases = [sweep.Case("loop", "benches/amp_loop.sp", corner, {marker: marker + "wrdata loop.txt t_mag t_phase\n"})
             for corner in ("tt", "ss_cold", "ff_hot")]
    results, _ = sweep.run_cases("datasheet-loop", cases, {}, jobs)
    curves = {}
    for case in cases:
        if "error" in results[f"{case.label}@{case.corner}"]:
            raise DatasheetError(f"amp_loop at {case.corner} failed")
        curves[case.corner] = read_columns(os.path.join(run_folder("datasheet-loop", case), "loop.txt"),
                                           ["t_mag", "t_phase"])
    return curves


def phase_curve(jobs):
    cases = []
    for step in range(8):
        start = f"{sweep.FRAME_START_US + step * sweep.SLICER_PERIOD_US / 8:.5f}u"
        cases.append(sweep.Case(f"phase{step}", "benches/wake.sp", TYPICAL,
                                {f"tframe={sweep.FRAME_START_US}u": f"tframe={start}"}))
    results, _ = sweep.run_cases("datasheet-phase", cases, {}, jobs)
    points = []
    for step, case in enumerate(cases):
        figures = results[f"{case.label}@{case.corner}"]["figures"]
        if "flag_delay_us" not in figures or "chain_delay_ns" not in figures:
            raise DatasheetError(f"wake at phase step {step} printed no flag delay")
        # phase of the threshold crossing after the last slicer edge
        crossing_us = sweep.FRAME_START_US + step * sweep.SLICER_PERIOD_US / 8 + figures["chain_delay_ns"] / 1e3
        phase_ns = (crossing_us % sweep.SLICER_PERIOD_US) * 1e3
        points.append((phase_ns, figures["flag_delay_us"]))
    return sorted(points)


def offset_samples(jobs):
    out = os.path.join(ROOT, "build", "sweeps", "datasheet-offset")
    command = ["signoff", "sim", "signoff/coewake.toml", "offset", "--corner", TYPICAL, "--samples", "30",
               "--at", "temp=-40,27,85", "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("offset samples failed: " + (result.stdout + result.stderr).strip()[-400:])
    samples = {}
    for parent, _, files in os.walk(os.path.join(out, "spec")):
        if "run.log" not in files:
            continue
        match = re.search(r"temp_(-?\d+)", parent)
        with open(os.path.join(parent, "run.log"), errors="replace") as source:
            figures = sweep.read_figures(source.read())
        if not match or "offset_mv" not in figures:
            raise DatasheetError(f"{parent}: no temperature or no offset_mv")
        samples.setdefault(int(match.group(1)), []).append(figures["offset_mv"])
    if sorted(samples) != [-40, 27, 85] or any(len(values) != 30 for values in samples.values()):
        raise DatasheetError(f"expected 30 samples at -40, 27 and 85 C, got "
                             f"{ {temp: len(values) for temp, values in samples.items()} }")
    return samples


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=90)


def draw(loop, phase, offsets, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for corner, curve in loop.items():
        gain_axis.semilogx(curve["x"], [20 * math.log10(max(value, 1e-12)) for value in curve["t_mag"]],
                           label=corner)
        phase_axis.semilogx(curve["x"], curve["t_phase"], label=corner)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend()
    gain_axis.set_title("Closed amplifier, loop gain (amp_loop, core extracted)", fontsize=9)
    save(figure, folder, "datasheet_loop.png")

    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot([point[0] for point in phase], [point[1] for point in phase], "o-")
    axis.set_xlabel("threshold crossing after the last slicer edge (ns)")
    axis.set_ylabel("flag delay (us)")
    axis.set_title("Flag delay against slicer phase, 60 mV, tt (wake, core extracted)", fontsize=9)
    save(figure, folder, "datasheet_phase.png")

    figure, axis = plt.subplots(figsize=(5, 3))
    for temp, values in sorted(offsets.items()):
        axis.hist(values, bins=12, histtype="step", label=f"{temp} C")
    axis.set_xlabel("chain offset at the detector output (mV)")
    axis.set_ylabel("samples")
    axis.legend()
    axis.set_title("Offset, 30 mismatch samples a temperature, tt (offset, core extracted)", fontsize=9)
    save(figure, folder, "datasheet_offset.png")


def range_points(path):
    """(level in mV, corner, woke) of every matching frame in the input-range record."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run make input-range first")
    points = []
    for line in open(path).read().splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[2] != "0xB4":
            continue
        if not re.fullmatch(r"\d+", fields[0]) or fields[1] not in ("tt", "ss_cold", "ff_hot"):
            raise DatasheetError(f"{path}: cannot read {line!r}")
        verdict = " ".join(fields[9:])
        if verdict == "not run":
            continue
        if verdict not in ("woke", "woke, a miss", "no flag, a miss"):
            raise DatasheetError(f"{path}: no verdict in {line!r}")
        points.append((int(fields[0]), fields[1], verdict == "woke"))
    if not points:
        raise DatasheetError(f"{path} lists no matching frame")
    return points


def model_curves(jobs, folder):
    """Step and miss probability against carrier level, from the model fitted at each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    sys.path.insert(0, ROOT)
    from model import predict, tables

    out = os.path.join(ROOT, "build", "sweeps", "datasheet-model")
    command = ["signoff", "sim", "signoff/coewake.toml", "model", "-j", str(jobs), "--out",
               os.path.relpath(out, ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("model runs failed: " + (result.stdout + result.stderr).strip()[-400:])
    levels = np.geomspace(30.0, 600.0, 160)
    points = range_points(os.path.join(ROOT, "doc", "sweeps", "input-range.txt"))
    figure, (step_axis, miss_axis) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for corner, color in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
        log = os.path.join(out, "spec", "model", corner, "command.log")
        if not os.path.exists(log):
            raise DatasheetError(f"{log} is missing")
        with open(log, errors="replace") as source:
            chain = tables.chain_from(source.read())
        steps = [1e3 * chain.step(level * 1e-3) for level in levels]
        misses = [max(predict.miss_probability(chain, level * 1e-3), 1e-16) for level in levels]
        step_axis.loglog(levels, steps, color=color, label=corner)
        miss_axis.loglog(levels, misses, color=color, label=corner)
        woke = [level for level, where, ok in points if where == corner and ok]
        missed = [level for level, where, ok in points if where == corner and not ok]
        miss_axis.plot(woke, [1e-15] * len(woke), "o", color=color, fillstyle="none")
        miss_axis.plot(missed, [0.3] * len(missed), "x", color=color)
    step_axis.set_ylabel("detector step (mV)")
    step_axis.legend()
    step_axis.set_title("Detector step and missed wake-up against carrier level (model; marks: transistor frames "
                        "of make input-range, o woke, x missed)", fontsize=8)
    miss_axis.set_ylabel("missed wake-up")
    miss_axis.set_xlabel("carrier peak at the detector gate (mV)")
    miss_axis.set_ylim(1e-16, 1)
    save(figure, folder, "datasheet_model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="the datasheet's table from build/signoff")
    table.add_argument("--run", required=True, help="the run that made build/signoff, named in the table")
    table.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_table.rst"))
    table.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    curves = commands.add_parser("curves", help="the datasheet's transistor curves from fresh runs")
    curves.add_argument("-j", "--jobs", type=int, default=2)
    curves.add_argument("--out", default=os.path.join(ROOT, "doc"))
    model = commands.add_parser("model", help="the datasheet's model curves, fitted at each corner")
    model.add_argument("-j", "--jobs", type=int, default=2)
    model.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            if not args.run.strip():
                raise DatasheetError("name the run that made build/signoff (RUN=...)")
            write_table(args.run, args.out, args.build)
        elif args.command == "model":
            model_curves(args.jobs, args.out)
        else:
            draw(loop_curves(args.jobs), phase_curve(args.jobs), offset_samples(args.jobs), args.out)
    except (DatasheetError, sweep.SweepError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
