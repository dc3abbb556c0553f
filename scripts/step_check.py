#!/usr/bin/env python3
"""Runs the benches whose time steps were cut at the present settings and again at the earlier ones,
and compares their figures within the tolerances that the cut must hold."""
import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys

from sweep import first_error, read_figures, table

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/coewake.toml"
TRTOL_LINE = re.compile(r"^\.option trtol=([0-9.]+)$", re.M)

# earlier settings: five breakpoint sources every 0.5 ns, and the carrier's trtol of each bench
EARLIER_STEPS = """vslicer_steps1 slicer_steps1 0 pulse(0 1 0.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps2 slicer_steps2 0 pulse(0 1 2.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps3 slicer_steps3 0 pulse(0 1 4.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps4 slicer_steps4 0 pulse(0 1 125.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps5 slicer_steps5 0 pulse(0 1 127.25n 0.5n 0.5n 0.5n 250n)
"""
PRESENT_STEPS = re.compile(r"^vslicer_steps_rise .*\nvslicer_steps_fall .*\n", re.M)
EARLIER_TRTOL = {"wake": "0.3", "wake50": "0.3", "overload": "0.5", "offset": None}

FRAME_BENCHES = ("wake", "wake50", "overload")
CORNERS = ("tt", "ss_cold")
OFFSET_SAMPLES = 30
OFFSET_TEMP = 27

# tolerances
STEP_PCT = 1.0
STRETCH_NS = 10.0
SIGMA_MV = 0.02
HALF_CLOCK_US = 0.125
EQUAL = ("lone0_bit2", "lone0_bit5", "lone1_bit6", "lone0_samples", "lone1_samples")


class CheckError(RuntimeError):
    pass


def log_outcome(log_text):
    """(figures, None) for a finished run, else (figures, the first error line)."""
    error = first_error(log_text)
    if error:
        return read_figures(log_text), error
    if "Total analysis time" not in log_text:
        return read_figures(log_text), "the run did not finish"
    return read_figures(log_text), None


def earlier_deck(deck, bench):
    """The present run's deck with the earlier breakpoints and carrier steps put back."""
    deck, count = PRESENT_STEPS.subn(EARLIER_STEPS, deck)
    if count != 1:
        raise CheckError(f"{bench}: the deck holds {count} sets of the present breakpoint sources, not one")
    trtol = EARLIER_TRTOL[bench]
    if trtol is not None:
        deck, count = TRTOL_LINE.subn(f".option trtol={trtol}", deck)
        if count != 1:
            raise CheckError(f"{bench}: the deck holds {count} trtol options, not one")
    return deck


def run_logs(spec_folder):
    """{(bench, run folder name): path of its run.log} under a signoff output's spec folder."""
    logs = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            if os.path.isfile(os.path.join(bench_folder, run, "run.sp")):
                logs[(bench, run)] = os.path.join(bench_folder, run, "run.log")
    return logs


def rerun_earlier(present, earlier, spice_folder):
    """Copy of a present run folder, its deck set back to the earlier settings and run again."""
    bench = os.path.basename(os.path.dirname(present))
    shutil.rmtree(earlier, ignore_errors=True)
    shutil.copytree(present, earlier, symlinks=True)
    deck_path = os.path.join(earlier, "run.sp")
    with open(deck_path) as source:
        deck = earlier_deck(source.read(), bench)
    with open(deck_path, "w") as target:
        target.write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=spice_folder)
    with open(os.path.join(earlier, "run.log"), "w") as log:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=earlier, env=environment,
                       stdout=log, stderr=subprocess.STDOUT)


def signoff_sim(out, benches, corner, jobs, *extra):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", out, "-j", str(jobs), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise CheckError(f"{' '.join(command)} left no runs: {(done.stdout + done.stderr).strip()[-300:]}")
    return spec


def compare_run(bench, present, earlier):
    """Rows (figure, present, earlier, verdict) of one run at both settings."""
    rows = []
    for name, run in (("present", present), ("earlier", earlier)):
        if run[1]:
            rows.append(("run", name, "", f"miss: {run[1]}"))
    now, before = present[0], earlier[0]
    for name, values in (("present", now), ("earlier", before)):
        if values.get("decisions_wrong") != 0 or not values.get("decisions_checked"):
            rows.append(("decisions_wrong", str(values.get("decisions_wrong")), name,
                         "miss: a wrong or unchecked decision"))
    checks = []
    if bench in ("wake", "wake50"):
        checks += [("step_mv", lambda a, b: abs(a / b - 1) * 100 <= STEP_PCT, f"within {STEP_PCT}%"),
                   ("flag_delay_us", lambda a, b: abs(a - b) < HALF_CLOCK_US, "same slicer sample")]
    if bench == "overload":
        checks += [("stretch_ns", lambda a, b: abs(a - b) <= STRETCH_NS, f"within {STRETCH_NS:g} ns")]
    checks += [(figure, lambda a, b: a == b, "equal") for figure in EQUAL if figure in now or figure in before]
    for figure, holds, rule in checks:
        if figure not in now or figure not in before:
            rows.append((figure, str(now.get(figure)), str(before.get(figure)), "miss: not printed"))
            continue
        verdict = "held" if holds(now[figure], before[figure]) else "miss"
        rows.append((figure, f"{now[figure]:.6g}", f"{before[figure]:.6g}", f"{verdict} ({rule})"))
    return rows


def compare_offset(present, earlier):
    """Rows for the offset samples: every sample measured and decided right, sigmas within SIGMA_MV."""
    rows = []
    values = {}
    for name, runs in (("present", present), ("earlier", earlier)):
        lost = [run for run, outcome in runs.items() if outcome[1] or "offset_mv" not in outcome[0]]
        wrong = [run for run, outcome in runs.items() if outcome[0].get("decisions_wrong", 1) != 0]
        if lost or wrong:
            rows.append(("samples", name, "", f"miss: {len(lost)} not measured, {len(wrong)} with a wrong decision"))
        values[name] = [outcome[0]["offset_mv"] for run, outcome in sorted(runs.items()) if "offset_mv" in outcome[0]]
    if min(len(values["present"]), len(values["earlier"])) < 2:
        rows.append(("offset sigma", "", "", "miss: fewer than two samples"))
        return rows
    now, before = statistics.stdev(values["present"]), statistics.stdev(values["earlier"])
    verdict = "held" if abs(now - before) <= SIGMA_MV else "miss"
    rows.append((f"offset sigma, {len(values['present'])} samples", f"{now:.4f}", f"{before:.4f}",
                 f"{verdict} (within {SIGMA_MV} mV)"))
    shifts = [abs(a - b) for a, b in zip(values["present"], values["earlier"])]
    rows.append(("largest sample shift (mV)", f"{max(shifts):.4f}", "", "shown"))
    return rows


def outcomes(logs):
    found = {}
    for key, path in logs.items():
        if not os.path.isfile(path):
            found[key] = ({}, "no run log")
            continue
        with open(path, errors="replace") as source:
            found[key] = log_outcome(source.read())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/step-check")
    parser.add_argument("--record", default="doc/sweeps/step-check.txt")
    args = parser.parse_args(argv)
    out = os.path.join(ROOT, args.out)
    rows = []
    for corner in CORNERS:
        present_out = os.path.join(out, corner, "present")
        spec = signoff_sim(present_out, FRAME_BENCHES, corner, args.jobs)
        signoff_sim(present_out + "_offset", ["offset"], corner, args.jobs,
                    "--samples", str(OFFSET_SAMPLES), "--at", f"temp={OFFSET_TEMP}")
        present = {**run_logs(spec), **run_logs(os.path.join(present_out + "_offset", "spec"))}
        earlier = {key: os.path.join(out, corner, "earlier", *key, "run.log") for key in present}
        spice_folders = {key: os.path.join(present_out + ("_offset" if key[0] == "offset" else ""), "spice")
                         for key in present}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for future in [pool.submit(rerun_earlier, os.path.dirname(present[key]),
                                       os.path.dirname(earlier[key]), spice_folders[key]) for key in present]:
                future.result()
        now, before = outcomes(present), outcomes(earlier)
        for bench in FRAME_BENCHES:
            keys = [key for key in present if key[0] == bench]
            if len(keys) != 1:
                rows.append((corner, bench, "run", "", "", f"miss: {len(keys)} runs"))
                continue
            rows += [(corner, bench, *row) for row in compare_run(bench, now[keys[0]], before[keys[0]])]
        offset_keys = [key for key in present if key[0] == "offset"]
        rows += [(corner, "offset", *row) for row in compare_offset(
            {key: now[key] for key in offset_keys}, {key: before[key] for key in offset_keys})]
    misses = [row for row in rows if row[-1].startswith("miss")]
    text = ("Written by scripts/step_check.py (make step-check) from signoff sim runs on the extracted det_pair "
            "and ota, other cells schematic. Each bench ran at the present time-step settings and again, "
            "from a copy of the same run folder, with the earlier ones: breakpoints every 0.5 ns from "
            "0.25 to 5.75 ns after each rising clock edge and from 125.25 to 128.75 ns, and trtol 0.3 in "
            "the frame benches and 0.5 in the overload bench. The offset bench ran on CI's samples 1 to "
            f"{OFFSET_SAMPLES} at {OFFSET_TEMP} C.\n\n"
            + table(["corner", "bench", "figure", "present", "earlier", "verdict"], rows)
            + f"\n\n{len(misses)} misses.\n")
    record = os.path.join(ROOT, args.record)
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as target:
        target.write(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
