"""Figures of the stage benches, read from the ngspice log that signoff leaves in $SIGNOFF_DIR."""

import os
import sys

from linepost import PostError, lost_measures, read_measures

CROSSINGS = 4


def gateoff_figures(text):
    levels = ["supply", "x_rest", "x_high", "x_low", "vout_rest", "vout_high", "vout_low"]
    values = read_measures(text, levels)
    supply = values["supply"]
    if supply <= 0:
        raise PostError(f"supply: {supply} V is not a supply")
    swing = max(
        abs(values["x_high"] - values["x_rest"]),
        abs(values["x_low"] - values["x_rest"]),
        abs(values["vout_high"] - values["vout_rest"]),
        abs(values["vout_low"] - values["vout_rest"]),
    )

    # each rising crossing of VOUT is a pulse; the measure of a crossing that never came fails
    names = [f"vout_up{index}" for index in range(1, CROSSINGS + 1)]
    lost = lost_measures(text, names)
    found = [name for name in names if name not in lost]
    read_measures(text, found)
    if found != names[: len(found)]:
        raise PostError("VOUT crossings found out of order: " + ", ".join(found))
    return {"line_swing_pct": 100.0 * swing / supply, "pulses": len(found)}


BENCHES = {"gateoff": gateoff_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: stagepost.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stagepost: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = BENCHES[argv[1]](handle.read())
    except (OSError, PostError) as error:
        print(f"stagepost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
