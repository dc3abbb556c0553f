"""Checks the model's replica law against the offset bench: the nominal offset run at tt, again with
one replica unit more in a scratch copy of its det_pair netlist, must move by the model's predicted
step within 5%. Both runs take the ramp about six times slower than the bench, since its 0.5 mV
a slicer clock would leave the move one clock's step uncertain.

    python3 -m model.ratio_check [OUT_FOLDER [MODEL_LOG]]

MODEL_LOG is the command.log of a model bench run at tt on the same netlists (the sign-off's own);
without it the check runs the model bench itself, beside its two offset runs."""
import concurrent.futures
import os
import shutil
import subprocess
import sys

from . import detector, netlist, spice_io, topology

CONFIG = "signoff/coewake.toml"
TOLERANCE = 0.05

# 6 to 16 mV at the gate over 32 us, 0.08 mV a slicer clock
SLOW_RAMP = {
    "vramp lp_ramp vgate dc 0 pwl(0 0 2u 0 10u 16m)": "vramp lp_ramp vgate dc 0 pwl(0 0 2u 0 4u 6m 36u 16m)",
    "tran 50n 10u 0 50n": "tran 50n 36u 0 50n",
}


class CheckError(RuntimeError):
    pass


def signoff_sim(bench, out, *extra):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", out, *extra],
                          capture_output=True, text=True)
    if done.returncode:
        raise CheckError(f"signoff sim {bench} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    folder = os.path.join(out, "spec", bench, "tt")
    if not os.path.isdir(folder):
        raise CheckError(f"signoff sim {bench} left no run folder {folder}")
    return folder


def one_more_replica_unit(cells_text):
    """The netlist with one replica unit added, and the replica's old and new current density ratios."""
    groups = topology.detector_groups(cells_text)
    if len(groups["replica"]) != 1:
        raise CheckError("the replica must be one merged device, as the extraction writes it")
    shapes = topology.shapes(groups)
    old_ratio = detector.width_ratio(shapes["main"], shapes["replica"], shapes["main_sinks"], shapes["replica_sinks"])
    kind, w, l, units = shapes["replica"]
    new_ratio = old_ratio * (units + 1) / units
    return netlist.replace_units(cells_text, "det_pair", groups["replica"][0].name, units + 1), old_ratio, new_ratio


def slow_copy(nominal, folder, cells_text=None):
    """A copy of the nominal run's folder with the ramp slowed, and maybe other cells; its offset_mv."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(nominal, folder)
    with open(os.path.join(folder, "run.sp")) as source:
        deck = source.read()
    for old, new in SLOW_RAMP.items():
        if old not in deck:
            raise CheckError(f"the offset deck holds no {old!r} to slow")
        deck = deck.replace(old, new)
    with open(os.path.join(folder, "run.sp"), "w") as target:
        target.write(deck)
    if cells_text is not None:
        with open(os.path.join(folder, "cells.spice"), "w") as target:
            target.write(cells_text)
    return spice_io.printed_values(spice_io.run(os.path.join(folder, "run.sp"), folder), ["offset_mv"])["offset_mv"]


def relative_miss(measured, predicted):
    if predicted == 0:
        raise CheckError("the model predicts no move")
    return measured / predicted - 1


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/ratio-check"
    model_log = argv[2] if len(argv) > 2 else None
    try:
        nominal = signoff_sim("offset", os.path.join(out, "offset"), "--samples", "0")
        with open(os.path.join(nominal, "cells.spice")) as source:
            changed, old_ratio, new_ratio = one_more_replica_unit(source.read())
        os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(os.path.join(out, "offset", "spice"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            before = pool.submit(slow_copy, nominal, os.path.join(out, "slow"))
            after = pool.submit(slow_copy, nominal, os.path.join(out, "scratch"), changed)
            if model_log is None:
                model_log = os.path.join(pool.submit(signoff_sim, "model", os.path.join(out, "model")).result(),
                                         "command.log")
            offset_before, offset_after = before.result(), after.result()

        figures = spice_io.printed_values(open(model_log).read(),
                                          ["replica_n", "temperature_c", "replica_ratio", "detector_loading"])
        if abs(figures["replica_ratio"] / old_ratio - 1) > 1e-4:
            raise CheckError(f"the model ran on a ratio of {figures['replica_ratio']:.5f}, the offset bench on {old_ratio:.5f}")
        predicted = 1e3 * figures["detector_loading"] * detector.ratio_step(figures["replica_n"], figures["temperature_c"],
                                                                            old_ratio, new_ratio)
        measured = offset_after - offset_before
        miss = relative_miss(measured, predicted)
    except (OSError, CheckError, netlist.NetlistError, spice_io.SpiceError, detector.FitError) as problem:
        print(f"ratio check: {problem}", file=sys.stderr)
        return 1
    print(f"replica ratio {old_ratio:.4f} -> {new_ratio:.4f} in a scratch copy of det_pair (extracted), "
          "offset bench at tt, nominal, ramp slowed")
    print(f"offset_mv {offset_before:.3f} -> {offset_after:.3f}, a move of {measured:.3f} mV")
    print(f"model (replica n {figures['replica_n']:.4f}, fbnet loading {figures['detector_loading']:.4f}): "
          f"predicted move {predicted:.3f} mV")
    print(f"ratio check: {100 * miss:+.2f}% against the model ({'within' if abs(miss) <= TOLERANCE else 'outside'} 5%)")
    return 0 if abs(miss) <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
