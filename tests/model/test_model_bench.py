import numpy as np
import pytest

from model import bench, detector, spice_io
from test_model_spice_io import write_complex_raw


def write_real_raw(path, plot_name, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: * test", f"Plotname: {plot_name}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    with open(path, "w") as raw:
        raw.write("\n".join(lines) + "\n")


def test_response_keeps_the_chain_inversion(tmp_path):
    frequency = np.logspace(3, 8, 101)
    gain = -29.7 / (1 + 1j * frequency / 0.8e6)
    write_complex_raw(tmp_path / "response.raw", frequency, {"v(outp)": 0.8 + gain / 2, "v(outn)": 0.8 - gain / 2,
                                                             "v(det)": np.ones(101, complex), "v(ref)": np.zeros(101, complex)})
    signed, bandwidth, _, _ = bench.response(tmp_path / "response.raw")
    assert signed == pytest.approx(-29.7, rel=1e-4)
    assert bandwidth == pytest.approx(0.8e6, rel=0.01)


def test_transient_step_of_known_levels(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    on = time > 1.1e-6
    columns = {"time": time, "v(det)": 0.30 + 0.016 * on, "v(ref)": np.full(time.size, 0.307),
               "v(outp)": 0.9 - 0.24 * on, "v(outn)": 0.7 + 0.24 * on}
    write_real_raw(tmp_path / "transient.raw", "Transient Analysis", columns)
    slicer, det = bench.transient_step(tmp_path / "transient.raw")
    assert slicer == pytest.approx(-0.48)
    assert det == pytest.approx(0.016)


def bursts(rise_delay, stretch_by_level):
    """Slicer input (outn - outp) that reads each burst RISE_DELAY late and holds it longer by its stretch."""
    time = np.arange(0, 20e-6, 2e-9)
    slicer = np.full(time.size, -0.2)
    for index, level in enumerate(bench.STRETCH_LEVELS):
        on = bench.STRETCH_START + index * (bench.STRETCH_BIT + bench.STRETCH_GAP)
        read = (time > on + rise_delay) & (time < on + bench.STRETCH_BIT + rise_delay + stretch_by_level[index])
        slicer[read] = 0.4
    return {"time": time, "v(outp)": 0.8 - slicer / 2, "v(outn)": 0.8 + slicer / 2}


def test_stretches_of_known_bursts(tmp_path):
    write_real_raw(tmp_path / "stretch.raw", "Transient Analysis", bursts(0.3e-6, (0.2e-6, 0.9e-6, 1.7e-6)))
    assert bench.stretches(tmp_path / "stretch.raw") == pytest.approx([0.2e-6, 0.9e-6, 1.7e-6], abs=3e-9)


def test_stretch_past_the_gap_fails(tmp_path):
    write_real_raw(tmp_path / "stretch.raw", "Transient Analysis", bursts(0.3e-6, (0.2e-6, 3.5e-6, 0.2e-6)))
    with pytest.raises(bench.measure.MeasureError):
        bench.stretches(tmp_path / "stretch.raw")


def test_bursts_of_carrier():
    points = [float(value) for value in bench.burst_pwl((0.1, 0.3), 1e-6, 2e-6, 4e-6).split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[2:7] == [pytest.approx((1e-6 + 1e-9, 0.1)), pytest.approx((3e-6, 0.1)), pytest.approx((3e-6 + 1e-9, 0.0)),
                         pytest.approx((7e-6, 0.0)), pytest.approx((7e-6 + 1e-9, 0.3))]
    assert pairs[-1] == pytest.approx((13e-6, 0.0))


def staircase(temp_c, n, threshold, slew):
    time = np.arange(0, 4.4e-6, 1e-9)
    det = np.full(time.size, 0.30)
    for index, level in enumerate((*bench.LEVELS, bench.STRONG_LEVEL)):
        start = bench.IDLE_END + index * bench.LEVEL_TIME
        det[(time > start + 0.1e-6) & (time <= start + bench.LEVEL_TIME + 0.05e-6)] = 0.30 + detector.conversion_step(level, n, temp_c)
    off = bench.IDLE_END + 5 * bench.LEVEL_TIME
    strong = 0.30 + detector.conversion_step(bench.STRONG_LEVEL, n, temp_c)
    fall = time > off
    det[fall] = np.maximum(strong - slew * (time[fall] - off), 0.30)
    return {"time": time, "v(det)": det, "v(ref)": np.full(time.size, 0.30 + threshold)}


def test_detector_levels_and_fit(tmp_path):
    write_real_raw(tmp_path / "detector.raw", "Transient Analysis", staircase(-40.0, 2.1, 5.6e-3, 0.6e6))
    threshold, steps, strong, slew = bench.detector_levels(tmp_path / "detector.raw", -40.0)
    assert threshold == pytest.approx(5.6e-3, rel=1e-6)
    assert steps == pytest.approx(list(detector.conversion_step(bench.LEVELS, 2.1, -40.0)), rel=1e-6)
    assert slew == pytest.approx(0.6e6, rel=1e-3)
    assert detector.fit_slope_factor(bench.LEVELS, steps, -40.0)[0] == pytest.approx(2.1, rel=1e-5)


def test_detector_run_without_ref_fails(tmp_path):
    columns = staircase(27.0, 2.0, 6.9e-3, 0.8e6)
    del columns["v(ref)"]
    write_real_raw(tmp_path / "detector.raw", "Transient Analysis", columns)
    with pytest.raises(bench.BenchError):
        bench.detector_levels(tmp_path / "detector.raw", 27.0)


def test_noise_needs_the_poly_resistors(tmp_path):
    frequency = np.logspace(3, 8, 11)
    write_real_raw(tmp_path / "density.raw", "Noise Spectral Density Curves",
                   {"frequency": frequency, "onoise_spectrum": np.full(11, 1e-7)})
    totals = {"v(onoise_total)": [2.6e-3], "v(onoise_total.m.xota.x4.msky130_fd_pr__pfet_01v8)": [1e-3]}
    write_real_raw(tmp_path / "total.raw", "Integrated Noise", {name: np.array(value) for name, value in totals.items()})
    with pytest.raises(bench.BenchError):
        bench.noise(tmp_path / "density.raw", tmp_path / "total.raw")
    totals["v(onoise_total_r.xfb.xrf_n_1.rbody)"] = [2e-3]
    totals["v(onoise_total_r.xfb.xrf_n_1.rbody_thermal)"] = [2e-3]
    write_real_raw(tmp_path / "total.raw", "Integrated Noise", {name: np.array(value) for name, value in totals.items()})
    _, _, total, resistors = bench.noise(tmp_path / "density.raw", tmp_path / "total.raw")
    assert total == pytest.approx(2.6e-3) and resistors == [pytest.approx(2e-3)]


OP_NAMES = ["op_det", "op_ref", "op_inp", "op_inn", "op_outp", "op_outn", "op_cmsense", "op_vdd", "r_unit_fb", "r_unit_div"]


def op_text(**changes):
    values = dict(zip(OP_NAMES, [0.305, 0.312, 0.325, 0.325, 0.94, 0.75, 0.85, 1.8, 9.0e4, 5.0e6]))
    values.update(changes)
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items()) + \
        "device_row 0\n     device m.xota.x4.msky130_fd_\n         gm 1e-4\n         id 7e-6\n        vth -0.98\n"


def test_operating_point_reads_values_and_tables():
    values, devices = bench.operating_point(op_text(), [("pair_p", "m.xota.x4.msky130_fd_pr__pfet_01v8")])
    assert values["op_outp"] == pytest.approx(0.94)
    assert devices["pair_p"][0]["gm"] == pytest.approx(1e-4)


def test_false_operating_point_fails():
    with pytest.raises(bench.BenchError):
        bench.operating_point(op_text(op_cmsense=312.0), [("pair_p", "m.xota.x4.msky130_fd_pr__pfet_01v8")])


def test_missing_device_table_fails():
    with pytest.raises(bench.BenchError):
        bench.operating_point(op_text(), [("pair_p", "a"), ("pair_n", "b")])


def test_group_point_sums_units():
    gmid, current, gm = bench.group_point([{"gm": 8e-6, "id": -1e-6}, {"gm": 8e-6, "id": -1e-6}])
    assert (gmid, current, gm) == (pytest.approx(8.0), pytest.approx(2e-6), pytest.approx(16e-6))
    with pytest.raises(bench.BenchError):
        bench.group_point([{"gm": 0.0, "id": 0.0}])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
