#!/usr/bin/env python3
"""Runs the sweeps that close the corners outside CI, and records their figures in doc/sweeps/."""
import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/coewake.toml"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# corners beyond the locked three: (process, vdd, temp, res and cap)
CROSSINGS = {
    "ss_cold_high": ("ss", 1.98, -40, "high"),
    "ff_hot_low": ("ff", 1.62, 85, "low"),
    "ss_hot_low": ("ss", 1.62, 85, "high"),
    "ss_rc_low_cold": ("ss", 1.62, -40, "low"),
    "ss_rc_low_hot": ("ss", 1.62, 85, "low"),
    "ff_rc_high_cold": ("ff", 1.98, -40, "high"),
    "ff_rc_high_hot": ("ff", 1.98, 85, "high"),
}
MARGIN_CORNERS = {
    f"{process}_{name}": (process, vdd, temp, rc)
    for process, vdd, rc in (("ss", 1.62, "high"), ("tt", 1.8, None), ("ff", 1.98, "low"))
    for name, temp in (("m40", -40), ("p27", 27), ("p85", 85))
}

WAKE_FIGURES = ["gate_peak_mv", "step_mv", "chain_delay_ns", "flag_delay_us",
                "lone0_bit2", "lone0_bit5", "lone1_bit6"]
BLOCK_BENCHES = ["ota_ol", "amp_loop", "cmfb_loop", "startup", "slicer_check", "det_margin", "overload"]
FRAME_START_US = 59.972
SLICER_PERIOD_US = 0.25
# offset samples of another draw than CI's (its seeds are 1 to 30): corner, temperatures, samples
OFFSET_DRAW = 1
OFFSET_SETS = [("tt", (27,), 200), ("ss_cold", (-40, 27, 85), 100), ("ff_hot", (-40, 27, 85), 100)]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[0-9.]+)_sample_(?P<sample>\d+)$")
ERROR_LINE = re.compile(r"^\s*(error:|Error\b|ERROR\b|Fatal\b)|simulation\(s\) aborted|Timestep too small")
NO_VALUE = ("'none' marks a figure that the run did not print; the frame decks print no flag_delay_us "
            "when the flag never rises above half the supply.")


# The offset deck as the sweeps that need its threshold's level run it. The ramp is about ten
# times slower from 4 mV on (0.047 mV a slicer clock), so that the loop's lag and the clock's
# step stay under 0.1 mV, and reltol is 1e-4: at ngspice's default the slicer now and then
# decides wrongly while its input lingers within about 10 mV (design failures, fbnet current
# over its budget). Nominal runs only.
SLOW_OFFSET = {
    "vramp lp_ramp vgate dc 0 pwl(0 0 2u 0 10u 16m)": "vramp lp_ramp vgate dc 0 pwl(0 0 2u 0 4u 4m 36u 10m)",
    "tran 50n 10u 0 50n": "tran 50n 36u 0 50n",
    "* designed threshold": ".options reltol=1e-4\n\n* designed threshold",
}
# fbnet's DC current into each detector through a 0 V source in its det or ref lead, and the
# detectors' sink current as five times det_pair's bias input (its mirror ratio), before the ramp
FBNET_SENSED = {
    "xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet":
        "xfb det_fb ref_fb inp inn outp outn 0 vdd ibias_fb fbnet\nvfb_det det det_fb 0\nvfb_ref ref ref_fb 0",
    "xref vdd 0 en ibias_det ibias_ota vgate vcm ready ibias_fb reference":
        "vbias_det ibias_det_ref ibias_det 0\nxref vdd 0 en ibias_det_ref ibias_ota vgate vcm ready ibias_fb reference",
    "save det ref qf vdd designed vgate outp outn vcm lp_ramp":
        "save det ref qf vdd designed vgate outp outn vcm lp_ramp i(vfb_det) i(vfb_ref) i(vbias_det)",
    'echo "gate_threshold_mv = $&gate_threshold_mv"\n':
        'echo "gate_threshold_mv = $&gate_threshold_mv"\n'
        "let diff_start_mv = diff_start * 1000\n"
        'echo "diff_start_mv = $&diff_start_mv"\n'
        "meas tran fb_det avg i(vfb_det) from=1.5u to=2u\n"
        "meas tran fb_ref avg i(vfb_ref) from=1.5u to=2u\n"
        "meas tran bias_det avg i(vbias_det) from=1.5u to=2u\n"
        "let fbnet_det_na = -fb_det * 1e9\n"
        "let fbnet_ref_na = -fb_ref * 1e9\n"
        "let sink_na = 5 * bias_det * 1e9\n"
        'echo "fbnet_det_na = $&fbnet_det_na"\n'
        'echo "fbnet_ref_na = $&fbnet_ref_na"\n'
        'echo "sink_na = $&sink_na"\n',
}
# a what-if of the bench, not a circuit: a behavioural source draws off each detector what
# arrives through its Rin, so that no current of fbnet's, DC or signal, reaches the detectors
FBNET_REMOVED = {
    "vfb_ref ref ref_fb 0": "vfb_ref ref ref_fb 0\nbfb_det det 0 i = -i(vfb_det)\nbfb_ref ref 0 i = -i(vfb_ref)",
}


class SweepError(RuntimeError):
    pass


class Case:
    """One bench run: a deck, maybe with substitutions, at one corner."""

    def __init__(self, label, deck, corner, substitutions=None, samples=0, figures=None):
        self.label = label
        self.deck = deck
        self.corner = corner
        self.substitutions = substitutions or {}
        self.samples = samples
        self.figures = figures

    @property
    def bench(self):
        """A deck run as it is keeps its own bench; a changed copy gets the case's name."""
        if not self.substitutions:
            return os.path.splitext(os.path.basename(self.deck))[0]
        return re.sub(r"[^A-Za-z0-9_]", "_", self.label)


def first_error(log_text):
    return next((line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)), None)


def sample_outcome(log_text, figure):
    """(value, None) for a sample that printed FIGURE and no error, else (None, the first error line)."""
    error = first_error(log_text)
    if error:
        return None, error
    value = read_figures(log_text).get(figure)
    if value is None:
        return None, f"no {figure} printed"
    return value, None


def sample_runs(spec_folder, figure, beside=None):
    """{(corner, temp): [(sample, value, reason, decisions, other)]} from the run folders of one signoff sim
    with samples; decisions is (checked, wrong) as the slicer check printed them, or None, and other is the
    figure BESIDE as the run printed it, error or not, or None."""
    sets = {}
    if not os.path.isdir(spec_folder):
        raise SweepError(f"no runs in {spec_folder}")
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        for run in sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []:
            match = SAMPLE_FOLDER.match(run)
            if not match:
                continue
            log = os.path.join(bench_folder, run, "run.log")
            decisions, other = None, None
            if os.path.isfile(log):
                with open(log, errors="replace") as source:
                    text = source.read()
                value, reason = sample_outcome(text, figure)
                printed = read_figures(text)
                if "decisions_checked" in printed and "decisions_wrong" in printed:
                    decisions = (int(printed["decisions_checked"]), int(printed["decisions_wrong"]))
                other = printed.get(beside)
            else:
                value, reason = None, "no run log"
            key = (match["corner"], float(match["temp"]))
            sets.setdefault(key, []).append((int(match["sample"]), value, reason, decisions, other))
    if not sets:
        raise SweepError(f"no sample runs in {spec_folder}")
    return {key: sorted(runs) for key, runs in sets.items()}


def sample_statistics(values):
    """(mean, sigma, measured) over the values that are not None; mean and sigma need two of them."""
    values = [value for value in values if value is not None]
    if len(values) < 2:
        return None, None, len(values)
    return statistics.mean(values), statistics.stdev(values), len(values)


def substitute(text, substitutions):
    for old, new in substitutions.items():
        if old not in text:
            raise SweepError(f"{old!r} is not in the deck")
        text = text.replace(old, new)
    return text


def corner_block(name, process, vdd, temp, rc):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if rc:
        lines += [f'res = "{rc}"', f'cap = "{rc}"']
    return "\n".join(lines) + "\n"


def write_config(folder, cases, corners):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, CONFIG)) as source:
        text = source.read()
    text = "# Written by scripts/sweep.py from signoff/coewake.toml\n" + text + "\n"
    for name, values in corners.items():
        text += "\n" + corner_block(name, *values)
    listed = set(re.findall(r'^\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"', text, re.M))
    for case in cases:
        if case.bench in listed:
            continue
        listed.add(case.bench)
        with open(os.path.join(ROOT, case.deck)) as source:
            deck = substitute(source.read(), case.substitutions)
        deck_path = os.path.join(folder, "decks", case.bench + ".sp")
        os.makedirs(os.path.dirname(deck_path), exist_ok=True)
        with open(deck_path, "w") as out:
            out.write(deck)
        text += f'\n[[bench]]\nname = "{case.bench}"\ndeck = "{os.path.relpath(deck_path, ROOT)}"\n'
    path = os.path.join(folder, "sweep.toml")
    with open(path, "w") as out:
        out.write(text)
    return path


def read_figures(log_text):
    """Every 'name = number' line of a run log, the last value of each name."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


SCHEMATIC = False


def run_case(config, folder, case):
    out = os.path.join(folder, "runs", re.sub(r"[^A-Za-z0-9_]", "_", case.label) + "_" + case.corner)
    command = ["signoff", "sim", os.path.relpath(config, ROOT), case.bench, "--corner", case.corner,
               "--samples", str(case.samples), "--out", os.path.relpath(out, ROOT)]
    if SCHEMATIC:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    logs = []
    for parent, _, files in os.walk(os.path.join(out, "spec")):
        if "run.log" in files:
            logs.append(os.path.join(parent, "run.log"))
    if case.samples:
        values = []
        for log in sorted(logs):
            with open(log, errors="replace") as source:
                values.append(read_figures(source.read()))
        return {"samples": values, "verdicts": verdicts, "status": result.returncode}
    if len(logs) != 1:
        return {"figures": {}, "verdicts": verdicts, "status": result.returncode,
                "error": (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no run log"]}
    with open(logs[0], errors="replace") as source:
        return {"figures": read_figures(source.read()), "verdicts": verdicts, "status": result.returncode,
                "log": logs[0]}


def finished_case(folder, case):
    """A case's figures from a run that an earlier, stopped sweep finished, or that it is not run."""
    out = os.path.join(folder, "runs", re.sub(r"[^A-Za-z0-9_]", "_", case.label) + "_" + case.corner)
    for parent, _, files in os.walk(os.path.join(out, "spec")):
        if "run.log" in files:
            with open(os.path.join(parent, "run.log"), errors="replace") as source:
                text = source.read()
            if "Total analysis time" in text:
                return {"figures": read_figures(text), "verdicts": [], "status": 0}
    return {"figures": {}, "verdicts": [], "status": None, "not_run": True}


COLLECT = False
RESUME = False


def run_cases(name, cases, corners, jobs):
    """Every case's result. With COLLECT nothing runs, and with RESUME only the cases that an earlier,
    stopped sweep did not finish."""
    folder = os.path.join(ROOT, "build", "sweeps", name)
    if COLLECT:
        return {case.label + "@" + case.corner: finished_case(folder, case) for case in cases}, \
            os.path.join(folder, "sweep.toml")
    done = {}
    if RESUME:
        done = {case.label + "@" + case.corner: finished_case(folder, case) for case in cases}
        done = {key: result for key, result in done.items() if not result.get("not_run")}
        cases = [case for case in cases if case.label + "@" + case.corner not in done]
    config = write_config(folder, cases, corners)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case.label + "@" + case.corner: pool.submit(run_case, config, folder, case) for case in cases}
        return {**done, **{key: future.result() for key, future in futures.items()}}, config


def source_of(config):
    with open(config) as source:
        text = source.read()
    if re.search(r"^layout\s*=", text, re.M) and not SCHEMATIC:
        return "extracted det_pair and ota, other cells schematic"
    return "schematic netlists"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def threshold_margins(step_mv, threshold_mv, sigma_mv):
    """theta, the lower and upper margins in sigma, and the smaller of the two."""
    if step_mv <= 0 or sigma_mv <= 0:
        raise SweepError(f"step {step_mv} mV and sigma {sigma_mv} mV must be positive")
    lower = threshold_mv / sigma_mv
    upper = (step_mv - threshold_mv) / sigma_mv
    return threshold_mv / step_mv, lower, upper, min(lower, upper)


def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}g}"


def figure_rows(cases, results, names):
    rows = []
    for case in cases:
        result = results[case.label + "@" + case.corner]
        figures = result["figures"]
        row = [case.label, case.corner] + [number(figures.get(name)) for name in names]
        note = ""
        if "error" in result:
            note = "run failed: " + " ".join(result["error"])
        if result.get("not_run"):
            note = "not run"
        rows.append(row + [note])
    return rows


# sweeps

RANGE_LEVELS_MV = (60, 100, 150, 200, 300, 400, 600)
RANGE_CORNERS = ("tt", "ss_cold", "ff_hot")
# another node's frame that reads as this node's address when every 1 lasts one bit longer:
# the bench's own pair, and a second pair tried once at a level and corner of its own
STRETCH_TWINS = {
    "0x88 for 0xCC": {},
    "0x94 for 0xDE": {"build/frames/false_wake_address.inc": "build/frames/twin_94_address.inc",
                      "build/frames/false_wake.inc": "build/frames/twin_94.inc",
                      "frame_false_wake": "frame_twin_94"},
}
TWIN_EXTRA_CASES = (("0x94 for 0xDE", 300, "ff_hot"), ("0x94 for 0xDE", 600, "ss_cold"))


def range_verdict(frame, figures):
    """'woke' or 'no flag' against what the frame should do, and whether that is right."""
    peak = figures.get("flag_peak_frac")
    if peak is None:
        return "no figure"
    woke = peak > 0.5
    if frame == "0xB4":
        delay = figures.get("flag_delay_us")
        right = woke and delay is not None and 0 <= delay <= 1.0
        return ("woke" if woke else "no flag") + ("" if right else ", a miss")
    return "flag rose, a false wake-up" if peak > 0.1 else "no flag"


def input_range(jobs):
    cases = []
    for level in RANGE_LEVELS_MV:
        for corner in RANGE_CORNERS:
            cases.append(Case(f"wake_{level}mv", "benches/wake.sp", corner, {"amp_gate=60m": f"amp_gate={level}m"}))
            cases.append(Case(f"twin_{level}mv", "benches/false_wake.sp", corner,
                              {"amp_gate=400m": f"amp_gate={level}m"}))
    for twin, level, corner in TWIN_EXTRA_CASES:
        cases.append(Case(f"twin94_{level}mv", "benches/false_wake.sp", corner,
                          {"amp_gate=400m": f"amp_gate={level}m", **STRETCH_TWINS[twin]}))
    results, config = run_cases("input-range", cases, {}, jobs)
    names = ["gate_peak_mv", "flag_peak_frac", "flag_delay_us", "lone0_bit2", "lone0_bit5", "lone1_bit6"]
    rows = []
    for case in cases:
        result = results[case.label + "@" + case.corner]
        figures = result["figures"]
        level = case.label.split("_")[1].removesuffix("mv")
        frame = "0xB4" if case.label.startswith("wake") else \
            ("0x88 for 0xCC" if case.label.startswith("twin_") else "0x94 for 0xDE")
        row = [level, case.corner, frame] + [number(figures.get(name)) for name in names]
        verdict = range_verdict(frame.split()[0], figures)
        if result.get("not_run"):
            verdict = "not run"
        elif "error" in result:
            verdict = "run failed: " + " ".join(result["error"])
        rows.append(row + [verdict])
    return config, ("Matching frame (0xB4, wake deck) and a frame for another node whose 1s, each read one "
                    "bit long, spell this node's address (0x88 for node 0xCC, false_wake deck), at 60 to 600 mV "
                    "peak at the gate. Frame 0x94 for node 0xDE was tried once at 300 mV at ff_hot and 600 mV at "
                    "ss_cold. The lone-bit counts are the samples of bits 2 and 5 read 0 and of bit 6 read 1, "
                    "which are lone bits of 0xB4 only. A matching frame must raise the flag within 1 us of its "
                    "end and the other must not raise it. " + NO_VALUE), \
        table(["mV", "corner", "frame"] + names + ["verdict"], rows)


PHASE_SETS = (("benches/wake50.sp", 50, "ss_cold"), ("benches/wake.sp", 60, "tt"), ("benches/wake.sp", 60, "ss_cold"),
              ("benches/wake.sp", 60, "ff_hot"), ("benches/wake50.sp", 50, "ss_hot_low"))


def worst_phases(cases, results):
    """Rows (level, corner, worst flag delay, its case, best flag delay, phases with a delay) of each phase set."""
    sets = {}
    for case in cases:
        level = re.search(r"_(\d+)mv$", case.label).group(1)
        result = results[case.label + "@" + case.corner]
        if result.get("not_run"):
            sets.setdefault((level, case.corner), [])
            continue
        sets.setdefault((level, case.corner), []).append((result["figures"].get("flag_delay_us"), case.label))
    rows = []
    for (level, corner), runs in sets.items():
        delays = [run for run in runs if run[0] is not None]
        if not delays:
            rows.append([f"{level} mV", corner, "none", "", "none", f"0 of {len(runs)} run"])
            continue
        worst, best = max(delays), min(delays)
        rows.append([f"{level} mV", corner, number(worst[0]), worst[1], number(best[0]), f"{len(delays)} of {len(runs)} run"])
    return rows


def phases(jobs, levels=(60, 50)):
    cases = []
    for deck, level, corner in PHASE_SETS:
        if level not in levels:
            continue
        for step in range(8):
            start = f"{FRAME_START_US + step * SLICER_PERIOD_US / 8:.5f}u"
            cases.append(Case(f"phase{step}_{level}mv", deck, corner,
                              {f"tframe={FRAME_START_US}u": f"tframe={start}"}))
    corners = {"ss_hot_low": CROSSINGS["ss_hot_low"]}
    results, config = run_cases("phases", cases, corners, jobs)
    names = ["chain_delay_ns", "flag_delay_us", "lone0_bit2", "lone0_bit5", "lone1_bit6"]
    sets = {60: "60 mV at tt, ss_cold and ff_hot", 50: "50 mV at ss_cold and at ss, 85 C, 1.62 V"}
    skipped = [sets[level] for level in sets if level not in levels]
    return config, (f"Frame start stepped over one slicer period in eighths (31.25 ns) from {FRAME_START_US} us, "
                    + " and ".join(sets[level] for level in sets if level in levels) + ". "
                    + (f"Not run this time: {' and '.join(skipped)}. " if skipped else "")
                    + NO_VALUE), \
        table(["case", "corner"] + names + ["note"], figure_rows(cases, results, names)) + \
        "\n\nFlag delay (us) at the worst and best phase of each set:\n\n" + \
        table(["level", "corner", "worst", "worst phase", "best", "phases with a flag"], worst_phases(cases, results))


def back_to_back(jobs):
    cases = [Case("back_to_back", "benches/back_to_back.sp", "ss_cold")]
    results, config = run_cases("back-to-back", cases, {}, jobs)
    names = ["flag_before_second", "flag_delay_us"]
    return config, "Frame for 0xB5 followed at once by one for 0xB4, 60 mV (back_to_back deck).", \
        table(["case", "corner"] + names + ["note"], figure_rows(cases, results, names))


def margins(jobs, sigma_mv):
    cases = []
    for corner in MARGIN_CORNERS:
        cases.append(Case("offset_slow", "benches/offset.sp", corner, SLOW_OFFSET))
        cases.append(Case("step_60mv", "benches/det_margin.sp", corner))
        cases.append(Case("step_50mv", "benches/det_margin.sp", corner, {"amp_gate=60m": "amp_gate=50m"}))
    results, config = run_cases("margins", cases, MARGIN_CORNERS, jobs)
    rows = []
    for corner in MARGIN_CORNERS:
        chain = results["offset_slow@" + corner]["figures"].get("gate_threshold_mv")
        alone = results["step_60mv@" + corner]["figures"].get("threshold_mv")
        for level in (60, 50):
            step = results[f"step_{level}mv@{corner}"]["figures"].get("step_mv")
            row = [corner, level, number(step), number(alone), number(chain)]
            if step is None or chain is None:
                rows.append(row + ["none"] * 4)
                continue
            theta, lower, upper, smaller = threshold_margins(step, chain, sigma_mv)
            rows.append(row + [f"{theta:.2f}", f"{lower:.1f}", f"{upper:.1f}", f"{smaller:.1f}"])
    header = ["corner", "mV", "step", "threshold alone", "threshold chain", "theta", "lower sigma",
              "upper sigma", "smaller"]
    return config, (f"Detector step and threshold of det_pair alone (det_margin deck), and the chain's "
                    f"nominal threshold at the gate (offset deck, ramp ten times slower, reltol 1e-4), "
                    f"margins in units of a {sigma_mv} mV offset sigma."), table(header, rows)


def fbnet_current(jobs):
    cases = []
    for corner in MARGIN_CORNERS:
        cases.append(Case("fbnet_in", "benches/offset.sp", corner, {**SLOW_OFFSET, **FBNET_SENSED}))
        cases.append(Case("fbnet_removed", "benches/offset.sp", corner,
                          {**SLOW_OFFSET, **FBNET_SENSED, **FBNET_REMOVED}))
    results, config = run_cases("fbnet-current", cases, MARGIN_CORNERS, jobs)
    rows = []
    for corner in MARGIN_CORNERS:
        with_current = results["fbnet_in@" + corner]["figures"]
        removed = results["fbnet_removed@" + corner]["figures"]
        names = ("fbnet_det_na", "fbnet_ref_na", "sink_na", "gate_threshold_mv", "diff_start_mv")
        if any(with_current.get(name) is None for name in names) or \
                any(removed.get(name) is None for name in names[3:]):
            rows.append([corner] + ["none"] * 10)
            continue
        share = 100 * max(with_current["fbnet_det_na"], with_current["fbnet_ref_na"]) / with_current["sink_na"]
        rows.append([corner] + [number(with_current[name]) for name in names[:3]] + [f"{share:.2f}"] +
                    [number(with_current["gate_threshold_mv"]), number(removed["gate_threshold_mv"]),
                     f"{with_current['gate_threshold_mv'] - removed['gate_threshold_mv']:+.2f}",
                     number(-with_current["diff_start_mv"]), number(-removed["diff_start_mv"]),
                     f"{removed['diff_start_mv'] - with_current['diff_start_mv']:+.2f}"])
    header = ["corner", "into det nA", "into ref nA", "sink nA", "share %", "gate thr mV", "removed",
              "shift", "ref-det idle mV", "removed", "shift"]
    return config, ("fbnet's DC current into each detector before the ramp, the larger as a share of the "
                    "detector's sink current, and the nominal threshold at the gate and (ref - det) before "
                    "the ramp, with the current and with it drawn off each detector again (offset deck, "
                    "ramp ten times slower, reltol 1e-4). The plan's budget is a 2% share, so that the "
                    "threshold moves by at most 0.1 mV."), table(header, rows)


def offset_seeds(jobs):
    folder = os.path.join(ROOT, "build", "sweeps", "offset-seeds")
    rows, failures, samples_by_set = [], [], {}
    for corner, temps, samples in OFFSET_SETS:
        out = os.path.join(folder, corner)
        command = ["signoff", "sim", CONFIG, "offset", "--corner", corner, "--samples", str(samples),
                   "--at", "temp=" + ",".join(str(temp) for temp in temps), "--seed", str(OFFSET_DRAW),
                   "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
        if SCHEMATIC:
            command.append("--schematic")
        subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        sets = sample_runs(os.path.join(out, "spec"), "offset_mv", "cm_error_mv")
        for temp in temps:
            runs = sets.get((corner, float(temp)), [])
            mean, sigma, measured = sample_statistics(run[1] for run in runs)
            cm_mean, cm_sigma, _ = sample_statistics(run[4] for run in runs)
            decided = [run[3] for run in runs if run[3] is not None]
            rows.append([corner, temp, f"{measured} of {samples}", number(mean), number(sigma),
                         number(cm_mean), number(cm_sigma),
                         f"{sum(checked for checked, _ in decided)} in {len(decided)} runs",
                         sum(wrong for _, wrong in decided)])
            failures += [[corner, temp, run[0], run[2]] for run in runs if run[1] is None]
            if len(runs) < samples:
                failures.append([corner, temp, "-", f"{samples - len(runs)} samples left no run folder"])
            samples_by_set[f"{corner} {temp}"] = {run[0]: run for run in runs}
    first = OFFSET_DRAW * 10000 + 1
    body = table(["corner", "temp C", "measured", "mean mV", "sigma mV", "cm mean mV", "cm sigma mV",
                  "decisions checked", "wrong"], rows)
    body += "\n\nSamples that gave no offset:\n\n"
    body += table(["corner", "temp C", "sample", "reason"], failures) if failures else "none"
    body += "\n\nEvery sample's offset and common-mode error (mV), '-' where the set has no run of it:\n\n"
    body += table(*per_sample_table(samples_by_set))
    return os.path.join(ROOT, CONFIG), (f"Offset bench (offset_mv, at the detector output) on mismatch samples {first} and up "
                    f"(signoff sim --seed {OFFSET_DRAW}), which CI's 30 samples (1 to 30) do not include. "
                    "A sample is measured when its run printed the offset and no error: the operating-point "
                    "check and the slicer-decision check void a run. cm is the amplifier's output common mode "
                    "less vcm before the ramp (cm_error_mv), which a run prints before its checks, so a voided "
                    "run has one too, and its mean and sigma are over every run that printed it."), body


def per_sample_table(samples_by_set):
    """Header and rows of a sample's offset and cm error in each set, a row a sample."""
    header = ["sample"]
    for name in samples_by_set:
        header += [f"{name} offset", f"{name} cm"]
    rows = []
    for sample in sorted(set().union(*samples_by_set.values())):
        row = [sample]
        for runs in samples_by_set.values():
            run = runs.get(sample)
            row += ["-", "-"] if run is None else [number(run[1]), number(run[4])]
        rows.append(row)
    return header, rows


SHOW_PARAMETERS = ("vds", "vdsat", "id")
LIMITER_CORNERS = ("ss_cold", "ff_hot")


def show_tables(log_text, start, end):
    """MOS parameters from ngspice's show between two marker lines, one dict per device."""
    lines = log_text.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.strip() == start)
        last = next(index for index, line in enumerate(lines) if index > first and line.strip() == end)
    except StopIteration:
        raise SweepError(f"the log holds no device table between '{start}' and '{end}'")
    devices, block = [], []
    for line in lines[first + 1:last]:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            block = [{"name": name} for name in words[1:]]
            devices.extend(block)
        elif words[0] in SHOW_PARAMETERS and block:
            values = words[1:]
            if len(values) != len(block):
                raise SweepError(f"show printed {len(values)} values of {words[0]} for {len(block)} devices")
            for device, value in zip(block, values):
                try:
                    device[words[0]] = float(value)
                except ValueError:
                    raise SweepError(f"show printed {value!r} for {words[0]} of {device['name']}")
    missing = [device["name"] for device in devices if any(name not in device for name in SHOW_PARAMETERS)]
    if not devices or missing:
        raise SweepError(f"incomplete device table between '{start}' and '{end}': {missing or 'no devices'}")
    return devices


def current_of(devices, prefix):
    """Summed drain current of the devices whose ngspice name starts with PREFIX."""
    found = [device["id"] for device in devices if device["name"].startswith(prefix)]
    if not found:
        raise SweepError(f"no device named {prefix}* in the table")
    return sum(found)


def saturation_margin(device):
    return abs(device["vds"]) - abs(device["vdsat"])


def smallest_saturation_margin(devices, prefix, rest):
    """(|Vds| - |Vdsat|, name) of the device under PREFIX with the least margin, among those
    saturated in REST, the same devices at rest in the same order. Devices that work in triode
    by design (the lower device of a stacked diode, dummies) are left out that way."""
    if [device["name"] for device in devices] != [device["name"] for device in rest]:
        raise SweepError("the device tables list different devices")
    margins = [(saturation_margin(device), device["name"]) for device, idle in zip(devices, rest)
               if device["name"].startswith(prefix) and saturation_margin(idle) > 0]
    if not margins:
        raise SweepError(f"no working device named {prefix}* in the table")
    return min(margins)


def limiter_sweep(jobs):
    cases = [Case("limiter_dc", "benches/limiter_dc.sp", corner) for corner in LIMITER_CORNERS]
    results, config = run_cases("limiter-sweep", cases, {}, jobs)
    rows, points = [], []
    for case in cases:
        result = results[case.label + "@" + case.corner]
        if "error" in result or "log" not in result:
            raise SweepError(f"limiter_dc at {case.corner} failed: {' '.join(result.get('error', []))}")
        with open(result["log"], errors="replace") as source:
            text = source.read()
        rest = show_tables(text, "devices at -20 mV", "devices at 20 mV")
        low = show_tables(text, "devices at 20 mV", "devices at 550 mV")
        high = show_tables(text, "devices at 550 mV", "end of devices")
        margin, name = smallest_saturation_margin(high, "m.xota.", rest)
        limiter, dummy = current_of(low, "m.xfb.xmlo"), current_of(low, "m.xfb.xmlm")
        rows.append([case.corner, f"{1e9 * limiter:.3f}", f"{1e9 * (limiter - dummy):+.3f}",
                     f"{1e9 * current_of(low, 'm.xfb.xmfo'):.3f}", f"{1e6 * current_of(high, 'm.xfb.xmlo'):.2f}",
                     f"{1e6 * current_of(high, 'm.xfb.xmfo'):.2f}", f"{1e3 * margin:.0f}", name])
        for line in text.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] == "point":
                points.append([case.corner] + [f"{float(word):.1f}" for word in words[1:]])
    if not points:
        raise SweepError("the DC sweep printed no points")
    header = ["corner", "limiter nA at 20 mV", "less inp's dummy nA", "fall sink nA at 20 mV", "limiter uA at 0.55 V",
              "fall sink uA at 0.55 V", "least Vds-Vdsat mV", "OTA device"]
    body = table(header, rows) + "\n\n" + table(["corner", "det-ref mV", "outn-outp mV", "inn-inp mV",
                                                 "input cm mV"], points)
    return config, ("DC sweep of det - ref from -20 mV to 0.55 V through fbnet and the OTA, ref from the "
                    "replica at its idle level (limiter_dc deck). The limiter's and fall sink's output "
                    "currents at 20 mV and at 0.55 V, the limiter's leakage into inn less that of its "
                    "dummy on inp at 20 mV, and the OTA device with the least Vds - Vdsat at "
                    "0.55 V among those saturated at -20 mV."), body


OVERLOAD_LEVELS_MV = (600, 800, 900, 1000, 1300, 1600, 2000)
OVERLOAD_CORNER = "ss_cold"
OVERLOAD_FIGURES = ["gate_peak_mv", "settle_cm_mv", "settle_ones", "lone0_samples", "lone1_samples",
                    "det_return_us", "out_return_us", "in_diff_mv", "outp_min", "outn_max"]


def overload_substitutions(level_mv):
    """The overload deck at LEVEL_MV peak at the gate. Its calibration burst is scaled with the level,
    because the L-match's gain is taken at about the level itself."""
    return {"amp_gate=600m emf_cal=120m": f"amp_gate={level_mv}m emf_cal={120 * level_mv / 600:g}m"}


def row_minimum(name):
    with open(os.path.join(ROOT, CONFIG), "rb") as source:
        rows = [row for row in tomllib.load(source).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SweepError(f"{CONFIG} has no row {name} with a min")
    return rows[0]["min"]


def overload_verdict(figures, lone0_min, lone1_min):
    lone0, lone1 = figures.get("lone0_samples"), figures.get("lone1_samples")
    if lone0 is None or lone1 is None:
        return "no lone-bit count"
    misses = [f"lone {bit} under {bar}" for bit, count, bar in ((0, lone0, lone0_min), (1, lone1, lone1_min))
              if count < bar]
    return ", ".join(misses) or "holds"


def overload_levels(jobs):
    cases = [Case(f"overload_{level}mv", "benches/overload.sp", OVERLOAD_CORNER, overload_substitutions(level))
             for level in OVERLOAD_LEVELS_MV]
    results, config = run_cases("overload-levels", cases, {}, jobs)
    lone0_min, lone1_min = row_minimum("overload_lone0"), row_minimum("overload_lone1")
    rows = []
    for level, case in zip(OVERLOAD_LEVELS_MV, cases):
        result = results[case.label + "@" + case.corner]
        figures = result["figures"]
        verdict = overload_verdict(figures, lone0_min, lone1_min)
        error = None
        if "log" in result:
            with open(result["log"], errors="replace") as source:
                error = first_error(source.read())
        if result.get("not_run"):
            verdict = "not run"
        elif "error" in result:
            verdict = "run failed: " + " ".join(result["error"])
        elif error:
            verdict = "run failed: " + error
        rows.append([level, case.corner] + [number(figures.get(name), 4) for name in OVERLOAD_FIGURES] + [verdict])
    return config, (f"Overload deck (1, 0, 1 after a carrier-free hold-off, no correlator) above its 600 mV at "
                    f"{OVERLOAD_CORNER}, with the calibration burst scaled with the level. The lone 0 must read "
                    f"at least {lone0_min:g} of its 8 samples and the lone 1 at least {lone1_min:g} "
                    "(overload_lone0 and overload_lone1). gate_peak_mv is the level measured at the gate. "
                    "det_return_us and out_return_us are the times from the end of the first 1 until det is "
                    "back within 5 mV of its rest and the slicer input is back below zero. in_diff_mv (the OTA's "
                    "inputs apart), outp_min and outn_max are taken over the first 1 and the 0.5 us after it. "
                    "A chain that has not settled before the bits (settle_cm_mv, settle_ones) prints no "
                    "lone-bit count, and 'none' marks a figure that the run did not print."), \
        table(["mV", "corner"] + OVERLOAD_FIGURES + ["verdict"], rows)


def crossings(jobs):
    cases = [Case(bench, f"benches/{bench}.sp", corner) for corner in CROSSINGS for bench in BLOCK_BENCHES]
    results, config = run_cases("crossings", cases, CROSSINGS, jobs)
    rows = []
    for case in cases:
        result = results[case.label + "@" + case.corner]
        verdicts = [re.sub(r" at \S+$", "", line[4:]) for line in result["verdicts"]] or \
            ["; ".join(f"{key} {number(value)}" for key, value in result["figures"].items()
                       if key in ("errors", "delay_ns", "margin_mv"))] or ["no figure"]
        if "error" in result:
            verdicts.append("run failed: " + " ".join(result["error"]))
        for verdict in verdicts:
            rows.append([case.bench, case.corner, verdict])
    return config, ("Each block's shortest bench once at the crossings of the specification's ranges. "
                    "The verdict lines are signoff sim's own, which say 'on the schematic' whichever "
                    "netlists it simulated."), table(["bench", "corner", "result"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["input-range", "phases", "back-to-back", "margins", "crossings",
                                          "fbnet-current", "offset-seeds",
                                          "limiter-sweep", "overload-levels"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--sigma-mv", type=float, default=0.89,
                        help="offset sigma that the margins are counted in, by default the largest of the "
                             "offset row's three at tt in CI's run on 3934cfa (0.89 mV at 27 C, drawn core "
                             "extracted)")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing, and write the record from the runs that a stopped sweep finished")
    parser.add_argument("--resume", action="store_true",
                        help="run only the cases that a stopped sweep did not finish, and keep the others' runs")
    parser.add_argument("--phase-levels", default="60,50",
                        help="the carrier levels (mV) whose phase sets make phases runs: 60 (ss_cold and ff_hot), 50")
    parser.add_argument("--netlist", choices=["extracted", "schematic"], default="extracted",
                        help="simulate the drawn cells extracted, or every cell from its schematic")
    args = parser.parse_args(argv)
    global SCHEMATIC, COLLECT, RESUME
    SCHEMATIC = args.netlist == "schematic"
    COLLECT, RESUME = args.collect, args.resume
    runners = {"input-range": input_range, "phases": phases, "back-to-back": back_to_back,
               "crossings": crossings, "fbnet-current": fbnet_current, "offset-seeds": offset_seeds,
               "limiter-sweep": limiter_sweep, "overload-levels": overload_levels}
    if args.sweep == "margins":
        config, title, body = margins(args.jobs, args.sigma_mv)
    elif args.sweep == "phases":
        config, title, body = phases(args.jobs, tuple(int(level) for level in args.phase_levels.split(",")))
    else:
        config, title, body = runners[args.sweep](args.jobs)
    os.makedirs(os.path.join(ROOT, "doc", "sweeps"), exist_ok=True)
    path = os.path.join(ROOT, "doc", "sweeps", args.sweep + ".txt")
    with open(path, "w") as out:
        how = (" --collect, from the runs that a stopped sweep had finished, so 'not run' marks a case it "
               "never reached" if COLLECT else " --resume, which kept the runs that a stopped sweep had finished"
               if RESUME else f" (make {args.sweep})")
        out.write(f"Written by scripts/sweep.py {args.sweep}{how}, from "
                  f"signoff sim runs on the {source_of(config)}.\n{title}\n\n{body}\n")
    print(open(path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
