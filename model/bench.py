"""The model's command bench: block simulations at the corner, the fitted model, and its transistor check."""
import dataclasses
import math
import os
import resource
import sys
import time

import numpy as np

from . import amplifier, detector, measure, offset, predict, spice_io, topology
from .netlist import NetlistError, internal_name

LEVELS = (40e-3, 50e-3, 60e-3, 80e-3)
STRONG_LEVEL = 300e-3
LEVEL_TIME = 0.6e-6
AVERAGE_TIME = 0.25e-6
IDLE_END = 1.0e-6

# The reference's core can rest off at the operating point, so it is started on its running state.
REFERENCE_START = ".nodeset v(xref.n1)=0.55 v(xref.p1)=0.8 v(vcm)=0.85 v(xref.cur)=0"

COMMON = """.include "{header}"
.include "{netlist}"
.include "{op_check}"
vdd vdd 0 {{vdd}}
xref vdd 0 en ibias_det ibias_ota vgate vcm ready ibias_fb reference
{reference_start}
cdec vgate 0 100p
"""

# The carrier rides on vgate through 10 ohm, so the gate swings by the level within 0.1%. The
# time step is held to 0.1 ns from the start, because the truncation-error control alone can
# step over a carrier that starts at a whole number of cycles.
CARRIER = """vlevel level 0 pwl({levels})
bcar carrier 0 v = v(vgate) + v(level) * sin(2 * pi * 400e6 * time)
rcar carrier rf 10
"""

DETECTOR_DECK = """* model: detector conversion and slew, det_pair alone at the corner
{common}ven en 0 {{vdd}}
xload ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
{carrier}xdet vdd 0 rf vgate det ref ibias_det det_pair
.control
set num_threads=1
save det ref
tran 0.1n {stop} 0 0.1n
op_check_tran
set filetype=ascii
write detector.raw v(det) v(ref)
rusage time
.endc
.end
"""

SMALL_SIGNAL_DECK = """* model: operating point, closed-loop response and noise of the chain, clock held low
{common}ven en 0 {{vdd}}
rclk clk 0 1k

* L-match without a carrier, vsig in the shunt inductor's return
rsrc src 0 50
cs src rf 0.8p
lp rf lp_cold 100n
rlp lp_cold lp_drive 12.6
vsig lp_drive vgate dc 0 ac 1
cpad rf 0 0.6p

xdet vdd 0 rf vgate det ref ibias_det det_pair
xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xota vdd 0 inp inn outp outn vcm ibias_ota ota
xslicer vdd 0 clk en outn outp q slicer

* one unit of each resistor string, for its value at the corner
vunit_fb unit_fb 0 dc 0.1
{unit_fb}
vunit_div unit_div 0 dc 0.1
{unit_div}

* one slicer input unit with its source on vss, for the threshold the latch sees
{unit_slicer}

* KLU breaks .noise, so the default sparse solver is asked for
.option sparse

.control
set num_threads=1
op
print all > op_check.txt
op_check_op
let op_det = v(det)
let op_ref = v(ref)
let op_inp = v(inp)
let op_inn = v(inn)
let op_outp = v(outp)
let op_outn = v(outn)
let op_cmsense = v(xota.cmsense)
let op_vdd = v(vdd)
let op_vgate = v(vgate)
let r_unit_fb = 0.1 / abs(i(vunit_fb))
let r_unit_div = 0.1 / abs(i(vunit_div))
print op_det op_ref op_inp op_inn op_outp op_outn op_cmsense op_vdd op_vgate r_unit_fb r_unit_div
{shows}
ac dec 20 1k 100meg
set filetype=ascii
write response.raw v(outp) v(outn) v(det) v(ref)
noise v(outp,outn) vsig dec 20 1k 100meg 1
setplot noise1
write noise_density.raw onoise_spectrum
setplot noise2
write noise_total.raw all
rusage time
.endc
.end
"""

TRANSIENT_DECK = """* model: {title}, transistor transient of the chain
{common}ven en_src 0 dc {{vdd}}
ren en_src en 1k
{clock}rclk clk_src clk 1k
{carrier}xdet vdd 0 rf vgate det ref ibias_det det_pair
xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xota vdd 0 inp inn outp outn vcm ibias_ota ota
xslicer vdd 0 clk en outn outp q slicer
{options}.control
set num_threads=1
save det ref outp outn
tran 0.1n {stop} 0 {max_step}
op_check_tran
set filetype=ascii
write {raw} v(det) v(ref) v(outp) v(outn)
rusage time
.endc
.end
"""

TRANSIENT_CARRIER = 1.0e-6
TRANSIENT_IDLE = (0.5e-6, 1.0e-6)
TRANSIENT_ON = (2.0e-6, 3.0e-6)

# Stretch of a 1: a burst of carrier at each level, with time for the chain to come back between
# them. The bursts are 1.5 us, shorter than a bit, to save time. The run steps by truncation error
# with trtol=1 (28,000 points in all for three bursts, against 42,000 at trtol=0.3): at tt it gave
# the stretches within 5 ns of trtol=0.3 in two thirds of the time. The slicer's clock is held low,
# since its edges force short steps all through the run and the stretch is read at its input. The stretch depends on the
# burst's length: bursts of 1 us gave -55 ns at 100 mV at tt where 1.5 us gave 357 ns, so the
# overload bench's whole bit at 600 mV checks the last point.
CLOCK_RUNNING = "vclk clk_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 123n 250n)\n"
CLOCK_HELD_LOW = "vclk clk_src 0 dc 0\n"
STRETCH_LEVELS = (100e-3, 200e-3, 600e-3)
STRETCH_START = 1.0e-6
STRETCH_BIT = 1.5e-6
STRETCH_GAP = 3.0e-6


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model runs as a command bench of signoff")
    return {name: os.environ[name] for name in names}


def burst_pwl(levels, start, on, gap):
    """Bursts of carrier, each level for ON after START, with GAP of silence after each."""
    points = [(0.0, 0.0), (start, 0.0)]
    t = start
    for level in levels:
        points += [(t + 1e-9, level), (t + on, level), (t + on + 1e-9, 0.0), (t + on + gap, 0.0)]
        t += on + gap
    return " ".join(f"{time_point:.6g} {value:.6g}" for time_point, value in points)


def level_pwl(steps, start, hold, end_time=None):
    """A staircase of carrier levels: idle until START, each level for HOLD."""
    points = [(0.0, 0.0), (start, 0.0)]
    t = start
    for level in steps:
        points += [(t + 1e-9, level), (t + hold, level)]
        t += hold
    if end_time is not None:
        points += [(t + 1e-9, 0.0), (end_time, 0.0)]
    return " ".join(f"{time_point:.6g} {value:.6g}" for time_point, value in points)


def unit_line(name, node, device):
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{name} {node} 0 0 {device.model} {params}"


def op_check_include(folder):
    """The benches' operating-point check, with the project's root written in, since no signoff deck reads it."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "include", "op_check.inc")) as source:
        text = source.read().replace("$ROOT", root)
    return write(folder, "op_check.inc", text)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as deck:
        deck.write(text)
    return path


def detector_levels(raw_path, temp_c):
    """Idle threshold, steps at each level, and the slew after the strong level, from the detector run."""
    time_axis, vectors = _transient(raw_path, ("v(det)", "v(ref)"))
    det, ref = vectors["v(det)"], vectors["v(ref)"]
    idle = (IDLE_END - AVERAGE_TIME, IDLE_END)
    threshold = measure.window_average(time_axis, ref - det, *idle)
    steps = []
    for index in range(len(LEVELS) + 1):
        stop = IDLE_END + (index + 1) * LEVEL_TIME
        steps.append(measure.step(time_axis, det, idle, (stop - AVERAGE_TIME, stop)))
    off = IDLE_END + (len(LEVELS) + 1) * LEVEL_TIME
    base = measure.window_average(time_axis, det, *idle)
    strong = steps[-1]
    slew = measure.falling_slew(time_axis, det, off, base + 0.8 * strong, base + 0.4 * strong)
    return threshold, steps[:-1], strong, slew


def _transient(raw_path, names):
    vectors = spice_io.plot(spice_io.read_raw(raw_path), "Transient")
    missing = [name for name in ("time", *names) if name not in vectors]
    if missing:
        raise BenchError(f"{raw_path} lacks {', '.join(missing)}")
    return np.real(vectors["time"]), {name: np.real(vectors[name]) for name in names}


def transient_step(raw_path):
    """Slicer-input step (outp - outn) and detector step (det - ref), carrier less idle."""
    time_axis, vectors = _transient(raw_path, ("v(det)", "v(ref)", "v(outp)", "v(outn)"))
    slicer = vectors["v(outp)"] - vectors["v(outn)"]
    det = vectors["v(det)"] - vectors["v(ref)"]
    return (measure.step(time_axis, slicer, TRANSIENT_IDLE, TRANSIENT_ON),
            measure.step(time_axis, det, TRANSIENT_IDLE, TRANSIENT_ON))


def stretches(raw_path):
    """Stretch of each burst at the slicer input (outn - outp, positive while the carrier is read)."""
    time_axis, vectors = _transient(raw_path, ("v(outp)", "v(outn)"))
    slicer = vectors["v(outn)"] - vectors["v(outp)"]
    found = []
    for index in range(len(STRETCH_LEVELS)):
        on = STRETCH_START + index * (STRETCH_BIT + STRETCH_GAP)
        found.append(measure.stretch(time_axis, slicer, on, on + STRETCH_BIT, on + STRETCH_BIT + STRETCH_GAP))
    return found


def response(raw_path):
    vectors = spice_io.plot(spice_io.read_raw(raw_path), "AC")
    frequency = np.real(vectors["frequency"])
    gain = (vectors["v(outp)"] - vectors["v(outn)"]) / (vectors["v(det)"] - vectors["v(ref)"])
    magnitude, bandwidth = amplifier.closed_loop(frequency, gain)
    sign = math.copysign(1.0, float(np.real(gain[0])))
    return sign * magnitude, bandwidth, frequency, gain


def noise(density_path, total_path):
    """Output noise density and the share that the poly resistors of fbnet make."""
    vectors = spice_io.plot(spice_io.read_raw(density_path), "Noise Spectral")
    frequency, density = np.real(vectors["frequency"]), np.real(vectors["onoise_spectrum"])
    totals = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: value
              for name, value in spice_io.plot(spice_io.read_raw(total_path), "Integrated Noise").items()}
    if "onoise_total" not in totals:
        raise BenchError(f"{total_path} holds no onoise_total")
    total = float(np.real(totals["onoise_total"][0]))
    resistors = [float(np.real(value[0])) for name, value in totals.items()
                 if name.startswith("onoise_total_r.xfb.") and name.count(".") == 3 and "_" not in name.rsplit(".", 1)[1]]
    if not resistors or total <= 0:
        raise BenchError("the noise run lists no fbnet resistor, so its poly resistors may be silent")
    return frequency, density, total, resistors


def operating_point(log_text, queries):
    names = ["op_det", "op_ref", "op_inp", "op_inn", "op_outp", "op_outn", "op_cmsense", "op_vdd", "r_unit_fb", "r_unit_div"]
    values = spice_io.printed_values(log_text, names)
    for name in names[:8]:
        if not -0.1 < values[name] < values["op_vdd"] + 0.1:
            raise BenchError(f"{name} sits at {values[name]:.3f} V, outside the supply: a false operating point")
    rows = spice_io.marked_tables(log_text)
    if sorted(rows) != list(range(len(queries))):
        raise BenchError(f"ngspice printed {len(rows)} of {len(queries)} device tables")
    devices = {}
    for index, (group, device) in enumerate(queries):
        row = rows[index]
        for key in ("gm", "id", "vth"):
            if key not in row:
                raise BenchError(f"{device}: no {key} in its table")
        devices.setdefault(group, []).append(row)
    return values, devices


def group_point(rows):
    """gm/ID of a group and its whole current."""
    current = sum(abs(row["id"]) for row in rows)
    gm = sum(abs(row["gm"]) for row in rows)
    if current <= 0 or gm <= 0:
        raise BenchError("a device group carries no current at the operating point")
    return gm / current, current, gm


def run(env, out=sys.stdout):
    started = time.process_time()
    folder = env["SIGNOFF_DIR"]
    temp_c = float(env["SIGNOFF_TEMP"])
    with open(env["SIGNOFF_NETLIST"]) as source:
        netlist_text = source.read()

    detector_parts = topology.detector_groups(netlist_text)
    ota_parts = topology.ota_groups(netlist_text)
    slicer_parts = topology.slicer_groups(netlist_text)
    shapes = {**topology.shapes(detector_parts), **topology.shapes(ota_parts), **topology.shapes(slicer_parts)}
    rin_units, rf_units, fb_unit = topology.feedback_strings(netlist_text)
    divider_units, divider_unit = topology.divider_string(netlist_text)
    ratio = detector.width_ratio(shapes["main"], shapes["replica"], shapes["main_sinks"], shapes["replica_sinks"])
    tap_share, tap_low, tap_high, tap_unit = topology.replica_tap(netlist_text)

    common = COMMON.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                           op_check=op_check_include(folder), reference_start=REFERENCE_START)
    log_texts = []

    # detector alone: four levels for the fit, one strong level for the slew
    detector_stop = IDLE_END + (len(LEVELS) + 1) * LEVEL_TIME + 0.4e-6
    carrier = CARRIER.format(levels=level_pwl((*LEVELS, STRONG_LEVEL), IDLE_END, LEVEL_TIME,
                                              end_time=detector_stop))
    deck = write(folder, "detector.sp", DETECTOR_DECK.format(common=common, carrier=carrier, stop=f"{detector_stop:.6g}"))
    log_texts.append(spice_io.run(deck, folder))
    threshold, steps, strong_step, slew = detector_levels(os.path.join(folder, "detector.raw"), temp_c)
    n, fit_residual = detector.fit_slope_factor(LEVELS, steps, temp_c)

    # closed chain: operating point, response, noise
    queries = []
    for group in ("main", "replica", "main_sinks", "replica_sinks"):
        queries += [(group, internal_name("xdet", device)) for device in detector_parts[group]]
    for group in ("pair_p", "pair_n", "sinks_p", "sinks_n", "loads_p", "loads_n", "sense_p", "sense_n"):
        queries += [(group, internal_name("xota", device)) for device in ota_parts[group]]
    slicer_unit = slicer_parts["input_pair"][0]
    queries += [("slicer_input", f"m.xunit_slicer.m{slicer_unit.model.lower()}")]
    shows = "\n".join(f"echo device_row {index}\nshow {name} : gm id vth gmbs" for index, (_, name) in enumerate(queries))
    deck = write(folder, "small_signal.sp", SMALL_SIGNAL_DECK.format(
        common=common, shows=shows, unit_fb=unit_line("xunit_fb", "unit_fb", fb_unit),
        unit_div=unit_line("xunit_div", "unit_div", divider_unit),
        unit_slicer=f"xunit_slicer vdd vcm 0 0 {slicer_unit.model} "
                    + " ".join(f"{key}={value}" for key, value in slicer_unit.params.items())))
    small_log = spice_io.run(deck, folder)
    log_texts.append(small_log)
    op, devices = operating_point(small_log, queries)
    gain, bandwidth, frequency, response_gain = response(os.path.join(folder, "response.raw"))
    noise_frequency, density, noise_total, resistor_noise = noise(os.path.join(folder, "noise_density.raw"),
                                                                  os.path.join(folder, "noise_total.raw"))
    noise_sigma = amplifier.integrated_noise(noise_frequency, density) / abs(gain)

    # replica slope and the body tap
    point = {group: group_point(rows) for group, rows in devices.items()}
    if any("gmbs" not in row for row in devices["replica"]):
        raise BenchError("the replica's device tables hold no gmbs")
    gmbs_over_gm = sum(abs(row["gmbs"]) for row in devices["replica"]) / point["replica"][2]
    replica_n = detector.replica_slope_factor(point["replica"][0], gmbs_over_gm, tap_share, temp_c)
    tap_sigma = 0.0
    if tap_share > 0:
        # a ratio error of the divider moves Vbs, and ref with it by gmbs/gm
        vgs = spice_io.printed_values(small_log, ["op_vgate"])["op_vgate"] - op["op_ref"]
        ratio_sigma = offset.rss(offset.resistor_sigma(tap_unit.model, tap_unit.w, tap_unit.l, tap_low),
                                 offset.resistor_sigma(tap_unit.model, tap_unit.w, tap_unit.l, tap_high))
        tap_sigma = gmbs_over_gm * tap_share * vgs * ratio_sigma

    # offset budget
    gm_input = 0.5 * (point["pair_p"][2] + point["pair_n"][2])
    slicer_sigma, slicer_gain = offset.slicer_sigma(shapes["input_pair"], shapes["nmos_cross"], shapes["pmos_cross"],
                                                    devices["slicer_input"][0]["vth"], 0.5 * (op["op_outp"] + op["op_outn"]))
    fb_shape = (fb_unit.model, fb_unit.w, fb_unit.l)
    parts = {**shapes, "rin_units": rin_units, "rf_units": rf_units, "gm_input": gm_input,
             "gmid_main": point["main"][0], "gmid_replica": point["replica"][0],
             "gmid_main_sink": point["main_sinks"][0], "gmid_replica_sink": point["replica_sinks"][0],
             "slicer_sigma": slicer_sigma, "tap_sigma": tap_sigma, "closed_loop_gain": abs(gain),
             "rin_sigma": offset.resistor_sigma(*fb_shape, rin_units), "rf_sigma": offset.resistor_sigma(*fb_shape, rf_units),
             "string_sigma": offset.resistor_sigma(*fb_shape, rin_units + rf_units),
             "output_cm": 0.5 * (op["op_outp"] + op["op_outn"]), "input_cm": 0.5 * (op["op_det"] + op["op_ref"]),
             "fbnet_current": abs(op["op_outp"] - op["op_det"]) / ((rin_units + rf_units) * op["r_unit_fb"]),
             "gm_detector": point["main"][2],
             "divider_sigma": offset.resistor_sigma(divider_unit.model, divider_unit.w, divider_unit.l, divider_units),
             "divider_current": abs(op["op_outp"] - op["op_cmsense"]) / (divider_units * op["r_unit_div"])}
    for side in "pn":
        for group in ("sinks", "loads", "sense"):
            parts[f"gmid_{group}_{side}"], parts[f"id_{group}_{side}"], _ = point[f"{group}_{side}"]
    budget = offset.chain_budget(parts)

    # transistor transient of the chain at 60 mV
    transient_stop = TRANSIENT_ON[1]
    carrier = CARRIER.format(levels=level_pwl((60e-3,), TRANSIENT_CARRIER, transient_stop - TRANSIENT_CARRIER))
    deck = write(folder, "transient.sp", TRANSIENT_DECK.format(
        title="slicer-input step at 60 mV", common=common, clock=CLOCK_RUNNING, carrier=carrier, options="",
        stop=f"{transient_stop:.6g}",
        max_step="0.1n", raw="transient.raw"))
    log_texts.append(spice_io.run(deck, folder))
    transistor_step, transistor_det_step = transient_step(os.path.join(folder, "transient.raw"))

    # transistor transient of the chain: one bit at each stretch level
    stretch_stop = STRETCH_START + len(STRETCH_LEVELS) * (STRETCH_BIT + STRETCH_GAP)
    carrier = CARRIER.format(levels=burst_pwl(STRETCH_LEVELS, STRETCH_START, STRETCH_BIT, STRETCH_GAP))
    deck = write(folder, "stretch.sp", TRANSIENT_DECK.format(
        title="stretch of a 1 after a strong carrier", common=common, clock=CLOCK_HELD_LOW, carrier=carrier,
        options=".option trtol=1\n",
        stop=f"{stretch_stop:.6g}", max_step="50n", raw="stretch.raw"))
    log_texts.append(spice_io.run(deck, folder))
    # A chain whose slicer reads 1 with no carrier, or never lets go of a burst, has no stretch to
    # measure. The bench then says so in stretch_measured, which a row holds at 1, and still gives
    # the small-signal figures.
    try:
        measured_stretches, stretch_problem = stretches(os.path.join(folder, "stretch.raw")), ""
    except measure.MeasureError as problem:
        measured_stretches, stretch_problem = None, str(problem)

    # model
    loading = detector.fbnet_loading(0.5 * (point["main"][2] + point["replica"][2]), rin_units * op["r_unit_fb"])
    chain = predict.Chain(n, temp_c, loading * threshold, abs(gain), budget.sigma, noise_sigma, loading)
    if measured_stretches is not None:
        stretch = predict.stretch_points([chain.step(level) for level in STRETCH_LEVELS], measured_stretches,
                                         chain.threshold)
        chain = dataclasses.replace(chain, stretch=stretch)
    model_step = gain * chain.step(60e-3)
    step_error = 100.0 * abs(model_step - transistor_step) / abs(transistor_step)
    figures = Figures(out)

    figures.line("step_error_pct", step_error, "model against the transistor transient, slicer-input step at 60 mV")
    figures.line("step_error_signed_pct", 100.0 * (model_step - transistor_step) / abs(transistor_step), "the same, with its sign")
    figures.line("model_slicer_step_mv", 1e3 * model_step, "model: slicer-input step outp - outn at 60 mV")
    figures.line("transient_slicer_step_mv", 1e3 * transistor_step, "transistor transient of the chain, the same step")
    figures.line("transient_detector_step_mv", 1e3 * transistor_det_step, "transistor transient of the chain, det - ref step at 60 mV")
    figures.line("temperature_c", temp_c, "corner temperature")
    figures.line("detector_n", n, "model: slope factor fitted to the det_pair steps at 40, 50, 60 and 80 mV")
    figures.line("detector_fit_residual_pct", 100 * fit_residual, "model: worst misfit of n UT ln I0(A / n UT) over those steps")
    for level, measured in zip(LEVELS, steps):
        figures.line(f"detector_step_{round(level * 1e3)}mv_mv", 1e3 * measured, "det_pair transient, step at this level")
    figures.line("detector_step_300mv_misfit_pct", 100 * (detector.conversion_step(STRONG_LEVEL, n, temp_c) / strong_step - 1),
                 "model against the det_pair transient at 300 mV, outside the fit")
    figures.line("replica_ratio", ratio, "netlist: current density ratio of main detector to replica")
    figures.line("replica_tap_share", tap_share, "netlist: share of the replica's Vgs from ref to its body tap")
    figures.line("replica_n", replica_n, "model: slope factor that the replica's density ratio sees, from its gm/ID, gmbs/gm and tap")
    figures.line("detector_threshold_mv", 1e3 * threshold, "det_pair transient: replica threshold, ref - det with no carrier")
    figures.line("detector_loading", loading, "model: share of a detector step left under fbnet's load, gm Rin / (1 + gm Rin)")
    figures.line("threshold_mv", 1e3 * chain.threshold, "model: the chain's threshold, the replica's step under fbnet's load")
    figures.line("closed_loop_gain", abs(gain), "model: closed-loop gain det - ref to outp - outn, from the AC run")
    figures.line("bandwidth_mhz", bandwidth / 1e6, "model: closed-loop -3 dB frequency, from the AC run")
    figures.line("detector_slew_v_per_us", slew / 1e6, "det_pair transient: fall of det after a 300 mV carrier")

    for name, value in budget.groups.items():
        figures.line(f"offset_{offset.group_key(name)}_mv", 1e3 * value, f"model: offset budget, {name}, at the detector output")
    for name, share in budget.shares().items():
        figures.line(f"offset_share_{offset.group_key(name)}_pct", share, f"model: share of the offset variance, {name}")
    figures.line("offset_sigma_mv", 1e3 * budget.sigma, "model: offset sigma at the detector output, all groups")
    figures.line("slicer_sigma_mv", 1e3 * slicer_sigma, f"model: slicer offset at its inputs (latch gain {slicer_gain:.2f})")
    figures.line("noise_uv", 1e6 * noise_sigma, "model: noise estimate from .noise, rms at the detector output, 1 kHz to 100 MHz")
    figures.line("noise_fbnet_share_pct", 100 * sum(value ** 2 for value in resistor_noise) / noise_total ** 2,
                 "model: share of the output noise from fbnet's poly resistors (.noise estimate)")
    figures.line("noise_bandwidth_mhz", amplifier.noise_bandwidth(frequency, response_gain) / 1e6,
                 "model: equivalent noise bandwidth of the closed loop")

    for level in (60e-3, 50e-3):
        tag = f"{round(level * 1e3)}"
        step = chain.step(level)
        lower, upper = predict.margins(chain.threshold, step, budget.sigma)
        smaller, which = predict.smaller_margin(lower, upper)
        figures.line(f"step_{tag}_mv", 1e3 * step, f"model: detector step at {tag} mV under fbnet's load")
        figures.line(f"theta_{tag}", chain.threshold / step, f"model: threshold as a share of the {tag} mV step")
        figures.line(f"margin_low_{tag}_sigma", lower, f"model: threshold over the offset sigma, {tag} mV")
        figures.line(f"margin_high_{tag}_sigma", upper, f"model: step less threshold over the offset sigma, {tag} mV")
        figures.line("margin_min_sigma" if tag == "60" else f"margin_min_{tag}_sigma", smaller,
                     f"model: the smaller margin at {tag} mV ({which})")
        figures.line(f"p_miss_{tag}", predict.miss_probability(chain, level), f"model: missed wake-up on a matching frame at {tag} mV")
        figures.line(f"p_false_neighbour_{tag}", predict.false_wake_neighbour(chain, level),
                     f"model: frame 0xB5 read as 0xB4 at {tag} mV")
    figures.line("p_false_idle", predict.false_wake_idle(chain), "model: a frame window with no carrier read as 0xB4")
    figures.line("wake_level_3sigma_mv", 1e3 * predict.wake_level(chain),
                 "model: carrier that wakes a chain 3 offset sigmas off with at most 0.1% of frames missed")
    figures.line("stretch_measured", 0.0 if measured_stretches is None else 1.0,
                 "chain transient: 1 when every burst's stretch was measured")
    if measured_stretches is None:
        print(f"note: no stretch figures, because {stretch_problem}", file=out, flush=True)
    else:
        for level, step, measured in zip(STRETCH_LEVELS, stretch.steps, stretch.stretches):
            tag = f"{round(level * 1e3)}mv"
            figures.line(f"stretch_{tag}_ns", 1e9 * measured,
                         "chain transient: how much longer a 1 of this level lasts at the slicer input than on air")
            figures.line(f"stretch_step_{tag}_mv", 1e3 * step, "model: detector step of that level, where the stretch is taken")
        figures.line("stretch_600mv_model_ns", 1e9 * chain.stretch_of(0.6),
                     "model: stretch of a 1 at 600 mV, against the overload bench's stretch_ns")
        figures.line("range_level_mv", 1e3 * predict.range_level(chain),
                     "model: smallest carrier after which a lone 0 no longer reads five samples at every phase (1000 when none up to 1 V)")
        for level in (0.1, 0.2, 0.4, 0.6):
            tag = f"{round(level * 1e3)}"
            figures.line(f"p_miss_{tag}", predict.miss_probability(chain, level), f"model: missed wake-up on a matching frame at {tag} mV")
        figures.line("p_false_stretch_400", predict.false_wake_stretched(chain, 0.4, 0x88),
                     "model: frame 0x88 read as 0xCC at 400 mV, a 1 stretched into the next bit")

    analysis = sum(spice_io.analysis_seconds(text) for text in log_texts)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.line("ngspice_cpu_s", analysis, "ngspice analysis time of the four runs")
    figures.line("cpu_s", time.process_time() - started + children.ru_utime + children.ru_stime,
                 "CPU time of the command, ngspice included")
    return figures.values


class Figures:
    """Prints 'name = value  (what it is)' for signoff, and keeps the values."""

    def __init__(self, out):
        self.out, self.values = out, {}

    def line(self, name, value, about):
        value = float(value)
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
        self.values[name] = value
        print(f"{name} = {value:.6g}  ({about})", file=self.out, flush=True)


def main():
    try:
        run(environment())
    except (BenchError, NetlistError, spice_io.SpiceError, detector.FitError, amplifier.ResponseError,
            measure.MeasureError, offset.BudgetError, predict.PredictionError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
