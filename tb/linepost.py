"""Figures of the line benches, read from the ngspice log that signoff leaves in $SIGNOFF_DIR."""

import math
import os
import re
import sys

import numpy

TAPS = 8
NEAREST_NS = 25.0
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class PostError(Exception):
    pass


def read_measures(text, names):
    """Values of the named measures; every name must appear once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise PostError(f"{name}: cannot read '{match.group(2)}' as a number")
        if not math.isfinite(value):
            raise PostError(f"{name}: value {value} is not finite")
        if name in found:
            raise PostError(f"{name}: measured twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError("missing measures: " + ", ".join(missing))
    return found


def fit_unit(currents_ua, delays_ns):
    """Least-squares fit of t_u = a + b / I. Returns a (ns), b (ns uA) and the largest error in %."""
    currents = numpy.asarray(currents_ua, dtype=float)
    delays = numpy.asarray(delays_ns, dtype=float)
    if len(currents) < 3 or numpy.any(currents <= 0) or numpy.any(delays <= 0):
        raise PostError("the fit needs three or more positive currents and delays")
    design = numpy.column_stack([numpy.ones_like(currents), 1.0 / currents])
    (a, b), *_ = numpy.linalg.lstsq(design, delays, rcond=None)
    error = numpy.max(numpy.abs(design @ [a, b] - delays) / delays) * 100.0
    return float(a), float(b), float(error)


def fit_figures(text):
    names = ["tu_low_ns", "tu_nom_ns", "tu_high_ns", "inom_ua", "low_fraction", "high_fraction"]
    values = read_measures(text, names)
    inom = values["inom_ua"]
    currents = [values["low_fraction"] * inom, inom, values["high_fraction"] * inom]
    delays = [values["tu_low_ns"], values["tu_nom_ns"], values["tu_high_ns"]]
    a, b, error = fit_unit(currents, delays)
    return {
        "a_ns": a,
        "b_ns_ua": b,
        "fit_error_pct": error,
        "span": delays[0] / delays[2],
    }


def tap_decode(delays_ns, taps_ns, mux_ns):
    """The tap that each code's delay lands nearest, after the mux delay is taken off."""
    return [int(numpy.argmin([abs(delay - mux_ns - tap) for tap in taps_ns])) for delay in delays_ns]


def tuning_figures(text):
    names = ["slot_ns", "settle_ns", "edge"]
    for code in range(TAPS):
        names += [f"delay{code}", f"width_in{code}", f"width_out{code}"]
        names += [f"tap{code}_{current}" for current in ("low", "high", "nom")]
    values = read_measures(text, names)
    ns = {name: value * 1e9 for name, value in values.items() if not name.endswith("_ns")}

    delay = [ns[f"delay{code}"] for code in range(TAPS)]
    tap = {current: [ns[f"tap{code}_{current}"] for code in range(TAPS)] for current in ("low", "high", "nom")}

    # each code must land on its own tap
    mux_each = [delay[code] - tap["nom"][code] for code in range(TAPS)]
    mux = float(numpy.median(mux_each))
    picked = tap_decode(delay, tap["nom"], mux)
    wrong = [f"code {code} selects tap {choice}" for code, choice in enumerate(picked) if choice != code]
    if wrong:
        raise PostError("; ".join(wrong))

    # every pulse must be out before the bias current or DSEL moves, counted from the input edge in its slot
    edge = ns["edge"]
    for code in range(TAPS):
        if edge + delay[code] + ns[f"width_out{code}"] >= values["slot_ns"]:
            raise PostError(f"code {code}: the pulse leaves after its slot ends")
    last = TAPS - 1
    for current in ("low", "high"):
        if edge + tap[current][last] + ns[f"width_in{last}"] >= values["slot_ns"] - values["settle_ns"]:
            raise PostError(f"{current} current: the pulse is still in the chain when the current steps")

    slow = [tap["low"][code] + mux_each[code] for code in range(TAPS)]
    fast = [tap["high"][code] + mux_each[code] for code in range(TAPS)]
    overlaps = [slow[code] - fast[code + 1] for code in range(TAPS - 1)]

    nearest = int(numpy.argmin([abs(value - NEAREST_NS) for value in delay]))
    ratios = [ns[f"width_out{code}"] / ns[f"width_in{code}"] for code in range(TAPS)]
    return {
        "fastest_ns": min(fast),
        "slowest_ns": max(slow),
        "overlap_ns": min(overlaps),
        "mux_ns": mux,
        "mux_spread_ns": max(mux_each) - min(mux_each),
        "pulse_code": nearest,
        "pulse_delay_ns": delay[nearest],
        "pulse_width_in_ns": ns[f"width_in{nearest}"],
        "pulse_width_out_ns": ns[f"width_out{nearest}"],
        "pulse_ratio": ratios[nearest],
        "pulse_ratio_least": min(ratios),
        "pulse_ratio_greatest": max(ratios),
    }


BENCHES = {"fit": fit_figures, "tuning": tuning_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: linepost.py fit|tuning", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linepost: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        figures = BENCHES[argv[1]](text)
    except (OSError, PostError) as error:
        print(f"linepost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
