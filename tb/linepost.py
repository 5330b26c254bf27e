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


CURRENTS = ("low", "high", "nom")
SLOTS = ["slow", "fast"] + [str(code) for code in range(TAPS)]

# the run whose pulse is read at every tap, for each current
TAP_RUNS = {"low": "slow", "high": "fast", "nom": str(TAPS - 1)}


def lost_measures(text, names):
    """Names among `names` whose measure ngspice reports as failed, from a .meas card or a control-block meas."""
    lost = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() in (".meas", "meas") and words[-1] == "failed!" and words[2].lower() in names:
            lost.add(words[2].lower())
    return lost


def tuning_figures(text):
    """Figures of a tuning bench whose runs each start from their own operating point and stop at stop_TAG."""
    names = ["supply", "stop_weak", "edge_weak"]
    for tag in SLOTS:
        names += [f"edge_{tag}", f"delay_{tag}", f"width_in_{tag}", f"width_out_{tag}", f"area_{tag}", f"stop_{tag}"]
    for code in range(TAPS):
        names += [f"tap{code}_{current}" for current in CURRENTS]
    values = read_measures(text, names)
    seconds = {name: value * 1e9 for name, value in values.items() if name != "supply"}

    delay = [seconds[f"delay_{code}"] for code in range(TAPS)]
    tap = {current: [seconds[f"tap{code}_{current}"] for code in range(TAPS)] for current in CURRENTS}

    # codes that land nearer another tap than their own
    mux_each = [delay[code] - tap["nom"][code] for code in range(TAPS)]
    mux = float(numpy.median(mux_each))
    picked = tap_decode(delay, tap["nom"], mux)
    wrong_taps = sum(1 for code, choice in enumerate(picked) if choice != code)

    # every pulse must have left before its run stops, or the run proves nothing
    extra = []
    for tag in SLOTS + ["weak"]:
        stop = seconds[f"stop_{tag}"]
        if not 0 <= seconds[f"edge_{tag}"] < stop:
            raise PostError(f"run {tag}: the input edge at {seconds[f'edge_{tag}']:.6g} ns lies outside the run of {stop:.6g} ns")
        if tag == "weak":
            continue
        end = seconds[f"edge_{tag}"] + seconds[f"delay_{tag}"] + seconds[f"width_out_{tag}"]
        if end >= stop:
            raise PostError(f"run {tag}: the pulse is still in the line when the run stops")
        extra.append(seconds[f"area_{tag}"] / values["supply"] - seconds[f"width_out_{tag}"])
    last = TAPS - 1
    for current, tag in TAP_RUNS.items():
        if seconds[f"edge_{tag}"] + tap[current][last] + seconds[f"width_in_{tag}"] >= seconds[f"stop_{tag}"]:
            raise PostError(f"{current} current: the pulse is still in the chain when run {tag} stops")

    slow = [tap["low"][code] + mux_each[code] for code in range(TAPS)]
    fast = [tap["high"][code] + mux_each[code] for code in range(TAPS)]
    method = [abs(fast[0] - seconds["delay_fast"]) / seconds["delay_fast"], abs(slow[last] - seconds["delay_slow"]) / seconds["delay_slow"]]
    overlaps = [slow[code] - fast[code + 1] for code in range(TAPS - 1)]

    nearest = int(numpy.argmin([abs(value - NEAREST_NS) for value in delay]))
    ratios = [seconds[f"width_out_{code}"] / seconds[f"width_in_{code}"] for code in range(TAPS)]

    # a 3 ns pulse at the slowest setting may die in the chain, which counts as a ratio of zero
    lost = lost_measures(text, ["width_out_weak"])
    if lost and any(LINE.match(line) and LINE.match(line).group(1).lower() == "width_out_weak" for line in text.splitlines()):
        raise PostError("width_out_weak: reported as failed and as measured")
    weak = read_measures(text, ["width_in_weak"] if lost else ["width_in_weak", "width_out_weak", "delay_weak"])
    weak_ratio = 0.0 if lost else weak["width_out_weak"] / weak["width_in_weak"]
    if not lost and (seconds["edge_weak"] + 1e9 * (weak["delay_weak"] + weak["width_out_weak"]) >= seconds["stop_weak"]):
        raise PostError("run weak: the pulse is still in the line when the run stops")

    return {
        "fastest_ns": min(fast),
        "slowest_ns": max(slow),
        "fastest_direct_ns": seconds["delay_fast"],
        "slowest_direct_ns": seconds["delay_slow"],
        "overlap_ns": min(overlaps),
        "mux_ns": mux,
        "mux_spread_ns": max(mux_each) - min(mux_each),
        "wrong_taps": wrong_taps,
        "method_error_pct": 100.0 * max(method),
        "extra_output_ns": max(extra, key=abs),
        "pulse_code": nearest,
        "pulse_delay_ns": delay[nearest],
        "pulse_width_in_ns": seconds[f"width_in_{nearest}"],
        "pulse_width_out_ns": seconds[f"width_out_{nearest}"],
        "pulse_ratio": ratios[nearest],
        "pulse_ratio_least": min(ratios),
        "pulse_ratio_greatest": max(ratios),
        "slow_pulse_ratio": seconds["width_out_slow"] / seconds["width_in_slow"],
        "weak_pulse_ratio": weak_ratio,
    }


BENCHES = {"fit": fit_figures, "tuning": tuning_figures}


def run_post(program, benches, argv):
    """Runs one bench's figures on $SIGNOFF_DIR/run.log and prints them as name = value."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {program}.py " + "|".join(benches), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = benches[argv[1]](handle.read())
    except (OSError, PostError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run_post("linepost", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
