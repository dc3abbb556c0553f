import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RUN_OUTPUT = ("scratch", "signoff", "sweeps")


def left_out(folder, names):
    if folder == ROOT:
        return [name for name in names if name == ".git"]
    if folder == os.path.join(ROOT, "build"):
        return [name for name in names if name in RUN_OUTPUT]
    return []


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert match, f"no {name} in the output:\n{text}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    for tool in ("signoff", "ngspice", "python3"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    assert os.path.exists(os.path.join(ROOT, "build", "rtl", "correlator.vvp")), "run make all first"

    folder = str(tmp_path_factory.mktemp("CapsPath") / "Coewake")
    assert folder != folder.lower()
    shutil.copytree(ROOT, folder, symlinks=True, ignore=left_out)
    return folder


def test_operating_point_check_runs_under_capitals(copy):
    out = os.path.join("build", "scratch", "capital_paths")
    result = subprocess.run(["signoff", "sim", "signoff/coewake.toml", "ota_ol", "--corner", "tt", "--out", out, "-j", "1"],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # ota_ol checks its op and its transient's first point
    with open(os.path.join(copy, out, "spec", "ota_ol", "tt", "run.log"), errors="replace") as source:
        log = source.read()
    assert len(re.findall(r"^op_check: \d+ nodes of 1 operating point\(s\) within", log, re.M)) == 2, log


def test_correlator_loads_under_capitals(copy):
    result = subprocess.run(["ngspice", "-b", "cosim_demo.sp"], cwd=os.path.join(copy, "tests", "rtl"),
                            env=os.environ | {"ROOT": copy}, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # a design that did not load leaves flag low throughout
    assert figure(output, "near_flag_peak_v") < 0.1
    assert 90.1 < figure(output, "flag_rise_us") < 90.2
