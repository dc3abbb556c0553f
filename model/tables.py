"""Tables from a model run at one corner: the offset shares, and the points of the datasheet's curves.

    python3 -m model.tables shares COMMAND_LOG
    python3 -m model.tables curves COMMAND_LOG

COMMAND_LOG is the command.log that signoff keeps for the model bench at that corner."""
import dataclasses
import sys

import numpy as np

from . import offset, predict, spice_io

CHAIN_FIGURES = ("temperature_c", "detector_n", "threshold_mv", "closed_loop_gain", "offset_sigma_mv", "noise_uv",
                 "detector_loading")
STRETCH_TAGS = ("100mv", "200mv", "600mv")
MISS_LEVELS_MV = np.concatenate((np.arange(30.0, 100.0, 2.5), np.arange(100.0, 600.01, 25.0)))
RANGE_LEVELS_MV = (60, 100, 150, 200, 300, 400, 600)


def chain_from(text, stretch=True):
    """The chain that a model run printed. Without STRETCH the chain has none, for a use below the
    levels where a 1 is stretched."""
    values = spice_io.printed_values(text, CHAIN_FIGURES)
    chain = predict.Chain(values["detector_n"], values["temperature_c"], values["threshold_mv"] * 1e-3,
                          values["closed_loop_gain"], values["offset_sigma_mv"] * 1e-3, values["noise_uv"] * 1e-6,
                          values["detector_loading"])
    if not stretch:
        return chain
    names = [f"stretch_step_{tag}_mv" for tag in STRETCH_TAGS] + [f"stretch_{tag}_ns" for tag in STRETCH_TAGS]
    points = spice_io.printed_values(text, names)
    measured = predict.stretch_points([points[f"stretch_step_{tag}_mv"] * 1e-3 for tag in STRETCH_TAGS],
                                      [points[f"stretch_{tag}_ns"] * 1e-9 for tag in STRETCH_TAGS], chain.threshold)
    return dataclasses.replace(chain, stretch=measured)


def shares(text, out):
    names = [f"offset_{offset.group_key(group)}_mv" for group in offset.GROUPS]
    share_names = [f"offset_share_{offset.group_key(group)}_pct" for group in offset.GROUPS]
    values = spice_io.printed_values(text, names + share_names + ["offset_sigma_mv", "temperature_c"])
    print(f"Offset budget at the detector output, model, {values['temperature_c']:g} C", file=out)
    print(f"{'group':<34}{'sigma (mV)':>12}{'share (%)':>12}", file=out)
    for group, name, share in zip(offset.GROUPS, names, share_names):
        print(f"{group:<34}{values[name]:>12.3f}{values[share]:>12.1f}", file=out)
    print(f"{'total':<34}{values['offset_sigma_mv']:>12.3f}{100.0:>12.1f}", file=out)


def curves(text, out):
    chain = chain_from(text)
    print(f"Missed wake-up on a matching frame, model, {chain.temp_c:g} C", file=out)
    print(f"{'carrier peak (mV)':>18}{'step (mV)':>12}{'miss':>14}", file=out)
    for level_mv in MISS_LEVELS_MV:
        miss = predict.miss_probability(chain, level_mv * 1e-3)
        print(f"{level_mv:>18.1f}{1e3 * chain.step(level_mv * 1e-3):>12.2f}{miss:>14.3e}", file=out)
    print(f"3-sigma chain wakes from {1e3 * predict.wake_level(chain):.1f} mV", file=out)
    print(file=out)
    print("Upper end of the input range, model", file=out)
    print(f"{'carrier peak (mV)':>18}{'detector step (mV)':>20}{'stretch of a 1 (ns)':>22}{'frame 0x88 read as 0xCC':>26}",
          file=out)
    for level_mv in RANGE_LEVELS_MV:
        level = level_mv * 1e-3
        print(f"{level_mv:>18}{1e3 * chain.step(level):>20.1f}{1e9 * chain.stretch_of(level):>22.0f}"
              f"{predict.false_wake_stretched(chain, level, 0x88):>26.3f}", file=out)
    print(f"a lone 0 reads five samples at every phase up to {1e3 * predict.range_level(chain):.0f} mV", file=out)

def main(argv):
    if len(argv) != 3 or argv[1] not in ("shares", "curves"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        text = open(argv[2]).read()
        (shares if argv[1] == "shares" else curves)(text, sys.stdout)
    except (OSError, spice_io.SpiceError, predict.PredictionError) as problem:
        print(f"model tables: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
