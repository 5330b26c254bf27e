"""Figures of the stage benches, read from the ngspice log that signoff leaves in $SIGNOFF_DIR."""

import math
import sys

from gen_photon import cases
from linepost import LINE, PostError, read_measures, run_post

CROSSINGS = 4

# a current below this at the end of the start-up run means the core never left its zero state
STARTED_UA = 0.05


def failures(text):
    """Names of the measures that ngspice reports as failed, once for each report."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".meas" and words[-1] == "failed!":
            names.append(words[2].lower())
    return names


def optional_measures(text, names):
    """Values of measures that may fail, None where ngspice reports a failure; each is reported once, either way."""
    failed = [name for name in failures(text) if name in names]
    for name in failed:
        if failed.count(name) > 1:
            raise PostError(f"{name}: reported as failed twice")
    measured = {match.group(1).lower() for match in map(LINE.match, text.splitlines()) if match}
    for name in failed:
        if name in measured:
            raise PostError(f"{name}: reported as failed and as measured")
    values = read_measures(text, [name for name in names if name not in failed])
    return {name: values.get(name) for name in names}


def vout_pulses(text):
    """Rising VDD/2 crossings of VOUT; the measure of a crossing that never came fails."""
    names = [f"vout_up{index}" for index in range(1, CROSSINGS + 1)]
    times = optional_measures(text, names)
    found = [name for name in names if times[name] is not None]
    if found != names[: len(found)]:
        raise PostError("VOUT crossings found out of order: " + ", ".join(found))
    return len(found)


def supply_of(values):
    if values["supply"] <= 0:
        raise PostError(f"supply: {values['supply']} V is not a supply")
    return values["supply"]


def gateoff_figures(text):
    levels = ["supply", "x_rest", "x_high", "x_low", "vout_rest", "vout_high", "vout_low"]
    values = read_measures(text, levels)
    supply = supply_of(values)
    swing = max(
        abs(values["x_high"] - values["x_rest"]),
        abs(values["x_low"] - values["x_rest"]),
        abs(values["vout_high"] - values["vout_rest"]),
        abs(values["vout_low"] - values["vout_rest"]),
    )
    return {"line_swing_pct": 100.0 * swing / supply, "pulses": vout_pulses(text)}


# A P that swings past a quarter of the supply without reaching VDD/2 already turns MPD partly on. A photon must
# inject from GATE rising until its SL rises a few gate delays (CLOSING_MARGIN_NS) before GATE falls.
RUNT_LEVEL = 0.25
FULL_TOLERANCE = 0.3
CLOSING_MARGIN_NS = 0.5


def photon_figures(text):
    tags = [tag for tag, _, _ in cases()]
    values = read_measures(text, ["supply", "gate_rise", "gate_fall", "sense"]
                           + [f"photon_{tag}" for tag in tags] + [f"peak_{tag}" for tag in tags])
    pulses = optional_measures(text, [f"{measure}_{tag}" for tag in tags for measure in ("up1", "up2", "width")])
    supply = supply_of(values)
    sense = values["sense"] * 1e9
    if pulses["up1_ref"] is None or pulses["width_ref"] is None:
        raise PostError("ref: the photon inside the window gave no full pulse to judge the others by")
    full = pulses["width_ref"] * 1e9

    counts = {"doubles": 0, "runts": 0, "pulses_before_gate": 0, "missed": 0, "spurious": 0}
    bad = 0
    earliest = latest = None
    widths = []
    for tag, edge, _ in cases():
        if tag == "ref":
            continue
        # offsets are rounded to 1 ps, so that a photon placed on a GATE edge counts as on it
        photon = values[f"photon_{tag}"]
        offset = round((photon - values[f"gate_{edge}"]) * 1e12) / 1e3
        rise, second, width = (pulses[f"{measure}_{tag}"] for measure in ("up1", "up2", "width"))
        if rise is None and (second is not None or width is not None):
            raise PostError(f"{tag}: P has a second crossing or a width but no first rise")

        faults = set()
        if rise is None:
            if values[f"peak_{tag}"] > RUNT_LEVEL * supply:
                faults.add("runts")
            if (edge == "rise" and offset >= 0) or (edge == "fall" and offset <= -(sense + CLOSING_MARGIN_NS)):
                faults.add("missed")
        else:
            if rise < photon:
                faults.add("spurious")
            if second is not None:
                faults.add("doubles")
            if width is None or abs(width * 1e9 / full - 1) > FULL_TOLERANCE:
                faults.add("runts")
            if width is not None:
                widths.append(width * 1e9)
            if edge == "rise":
                if offset < -sense:
                    faults.add("pulses_before_gate")
                earliest = offset if earliest is None else min(earliest, offset)
            else:
                latest = offset if latest is None else max(latest, offset)
        for fault in faults:
            counts[fault] += 1
        bad += bool(faults)

    if earliest is None or latest is None:
        raise PostError("no photon of the " + ("rise" if earliest is None else "fall") + " sweep injects")
    if not widths:
        raise PostError("no injected pulse of the sweeps ends within the run")
    return {
        "bad_cases": bad,
        **counts,
        "sense_ns": sense,
        "earliest_inject_ns": earliest,
        "latest_inject_ns": latest,
        "full_width_ns": full,
        "width_least_ns": min(widths),
        "width_greatest_ns": max(widths),
    }


LEAD_DEAD_TIMES = 1.5


def armlead_figures(text):
    values = read_measures(text, ["supply", "lead_s", "dead_s", "clamp_v", "cathode_at_gate", "photon_s"])
    supply_of(values)
    if values["dead_s"] <= 0 or values["lead_s"] <= 0:
        raise PostError("the ARM lead and the dead time must both be positive")
    lead = values["lead_s"] / values["dead_s"]
    if lead > LEAD_DEAD_TIMES:
        raise PostError(f"ARM led GATE by {lead:.3f} dead times, more than {LEAD_DEAD_TIMES}, which proves nothing")

    # a lost photon is reported as not detected, because X never falls
    found = optional_measures(text, ["x_fall", "aval_to_x_s"])
    if (found["x_fall"] is None) != (found["aval_to_x_s"] is None):
        raise PostError("x_fall and aval_to_x_s disagree on whether node X fell")
    if found["x_fall"] is not None and found["x_fall"] < values["photon_s"]:
        raise PostError("node X fell before the photon")
    figures = {
        "detected": int(found["x_fall"] is not None),
        "lead_ns": values["lead_s"] * 1e9,
        "dead_ns": values["dead_s"] * 1e9,
        "lead_dead_times": lead,
        "clamp_v": values["clamp_v"],
        "cathode_at_gate_v": values["cathode_at_gate"],
    }
    if found["aval_to_x_s"] is not None:
        figures["aval_to_x_ns"] = found["aval_to_x_s"] * 1e9
    return figures


def armfall_figures(text):
    values = read_measures(text, ["supply", "lead_s", "cathode_end", "x_rest", "x_high", "x_low",
                                  "vout_rest", "vout_high", "vout_low"])
    supply = supply_of(values)
    if values["lead_s"] <= 0:
        raise PostError("ARM did not fall ahead of GATE")
    x_swing = max(abs(values["x_high"] - values["x_rest"]), abs(values["x_low"] - values["x_rest"]))
    vout_swing = max(abs(values["vout_high"] - values["vout_rest"]), abs(values["vout_low"] - values["vout_rest"]))
    return {
        "pulses": vout_pulses(text),
        "x_swing_pct": 100.0 * x_swing / supply,
        "vout_swing_pct": 100.0 * vout_swing / supply,
        "lead_ns": values["lead_s"] * 1e9,
        "cathode_end_v": values["cathode_end"],
    }


SINGLE_SLOTS = ["w12", "w15", "w20", "w30", "w60", "lone"]
GAP_SLOTS = ["pair", "gap125", "gap175", "gap200", "gap250", "gap300", "gap350", "gap450", "gap550", "gap650"]
RECOVERY_SLOTS = ["rec425", "rec450", "rec500", "rec550"]
PAIR_SLOTS = GAP_SLOTS + RECOVERY_SLOTS
LONG_SLOTS = ["slow", "fast"]
RATIO_SLOTS = ["w20", "w30", "w60", "lone"]
INTACT_PS = 50.0


def least_passing(judged):
    """Least value from which every greater one passes, from (value, passes) pairs; None where the greatest fails."""
    judged = sorted(judged)
    passing = [index for index in range(len(judged)) if all(ok for _, ok in judged[index:])]
    return judged[passing[0]][0] if passing else None


def slot_crossings(times, start, end, tag):
    """Crossing times in ns that fall inside the slot; later ones belong to the slots after it."""
    present = [time for time in times if time is not None]
    if present != times[: len(present)] or present != sorted(present):
        raise PostError(f"slot {tag}: crossings found out of order")
    if any(time < start for time in present):
        raise PostError(f"slot {tag}: a crossing lies before the slot starts")
    return [time for time in present if time < end]


def restorer_figures(text):
    """Every slot runs from start_TAG_ns to stop_TAG_ns of one transient. A measure of an edge that never came fails."""
    tags = SINGLE_SLOTS + PAIR_SLOTS + LONG_SLOTS
    names = ["supply", "settle_ns", "delay_lo_lone"]
    optional = []
    for tag in tags:
        names += [f"edge_{tag}", f"area_{tag}", f"start_{tag}_ns", f"stop_{tag}_ns"]
        optional += [f"{name}_{tag}" for name in ("lo_up1", "width_lo", "delay", "width_out")]
        crossings = 3 if tag in PAIR_SLOTS else 2
        optional += [f"up{index}_{tag}" for index in range(1, crossings + 1)]
        if tag in PAIR_SLOTS:
            names += [f"spacing_{tag}", f"width_in_{tag}"]
            optional += [f"{name}_{tag}" for name in ("lo_up2", "gap_lo", "delay2_lo", "delay2")]
    values = read_measures(text, names)
    found_values = optional_measures(text, optional)
    supply = supply_of(values)
    ns = {name: value * 1e9 for name, value in values.items() if name != "supply" and not name.endswith("_ns")}
    ns |= {name: value * 1e9 for name, value in found_values.items() if value is not None}

    def needed(name, why):
        if name not in ns:
            raise PostError(f"{name}: missing, {why}")
        return ns[name]

    bounds, previous = {}, 0.0
    for tag in tags:
        start, stop = values[f"start_{tag}_ns"], values[f"stop_{tag}_ns"]
        if start < previous or stop <= start:
            raise PostError(f"slot {tag}: from {start:g} to {stop:g} ns, where the slots must follow one another")
        bounds[tag], previous = (start, stop), stop

    pulses, width, lo_width, extra = {}, {}, {}, []
    for tag in tags:
        start, end = bounds[tag]
        edge = ns[f"edge_{tag}"]
        if not start <= edge < end:
            raise PostError(f"slot {tag}: its input edge at {edge:.3f} ns lies outside the slot")
        if tag in LONG_SLOTS and edge - start < values["settle_ns"]:
            raise PostError(f"slot {tag}: the pulse comes before the bias current has settled")
        crossings = 3 if tag in PAIR_SLOTS else 2
        times = [ns.get(f"up{index}_{tag}") for index in range(1, crossings + 1)]
        found = slot_crossings(times, start, end, tag)
        if found and found[0] < edge:
            raise PostError(f"slot {tag}: VOUT rose before its input, so the slot ahead of it is too short")
        pulses[tag] = len(found)

        # a lost pulse reads as zero width; a pulse that is still high at the slot end spoils the next slot
        width[tag] = 0.0
        if found:
            width[tag] = needed(f"width_out_{tag}", f"so the output pulse of slot {tag} never ended")
            if found[0] + width[tag] >= end:
                raise PostError(f"slot {tag}: the output pulse has not ended when the slot ends")
        lo_width[tag] = 0.0
        if start <= ns.get(f"lo_up1_{tag}", math.inf) < end:
            lo_width[tag] = needed(f"width_lo_{tag}", f"so LO of slot {tag} never fell")
        if tag not in PAIR_SLOTS:
            extra.append(values[f"area_{tag}"] * 1e9 / supply - width[tag])

    line = width["w30"]
    if line == 0:
        raise PostError("slot w30: the 3 ns pulse that sets w_line is lost")
    ratios = [width[tag] / line for tag in RATIO_SLOTS]

    # both leading edges of each pair against the lone pulse, from VIN and from the restorer input LO
    if pulses["lone"] != 1:
        raise PostError(f"slot lone: {pulses['lone']} pulses, where the pairs need exactly one to compare with")
    lone, lone_lo = needed("delay_lone", "so the lone pulse has no delay"), ns["delay_lo_lone"]
    first_shift, shift, line_shift, restorer_shift, gap, spacing_lo = {}, {}, {}, {}, {}, {}
    for tag in PAIR_SLOTS:
        start, end = bounds[tag]
        first, second = ns[f"edge_{tag}"], ns[f"edge_{tag}"] + ns[f"spacing_{tag}"]

        # an edge that never leaves is late by at least the rest of the slot
        first_shift[tag] = 1e3 * (end - first - lone)
        if pulses[tag] >= 1:
            first_shift[tag] = 1e3 * (needed(f"delay_{tag}", "where VOUT rose") - lone)
        shift[tag] = 1e3 * (end - second - lone)
        if pulses[tag] >= 2:
            shift[tag] = 1e3 * (needed(f"delay2_{tag}", "where VOUT rose twice") - lone)

        if start <= ns.get(f"lo_up2_{tag}", math.inf) < end:
            gap[tag] = needed(f"gap_lo_{tag}", "where LO rose twice")
            spacing_lo[tag] = ns[f"lo_up2_{tag}"] - needed(f"lo_up1_{tag}", "where LO rose twice")
            line_shift[tag] = 1e3 * (needed(f"delay2_lo_{tag}", "where LO rose twice") - lone_lo)
            if pulses[tag] >= 2:
                through = needed(f"delay2_{tag}", "where VOUT rose twice") - ns[f"delay2_lo_{tag}"]
                restorer_shift[tag] = 1e3 * (through - (lone - lone_lo))

    figures = {
        "delay_ns": lone,
        "w_line_ns": line,
        **{f"width_{tag}_ns": width[tag] for tag in SINGLE_SLOTS + LONG_SLOTS},
        **{f"lo_width_{tag}_ns": lo_width[tag] for tag in SINGLE_SLOTS + LONG_SLOTS},
        "width_ratio_least": min(ratios),
        "width_ratio_greatest": max(ratios),
        "width_ratio_worst": max(ratios, key=lambda ratio: abs(ratio - 1)),
        "narrow_ratio": width["w12"] / line,
        "most_pulses": max(pulses[tag] for tag in SINGLE_SLOTS + LONG_SLOTS),
        "narrow_pulses": pulses["w15"],
        "slow_pulses": pulses["slow"],
        "fast_pulses": pulses["fast"],
        "extra_output_ns": max(extra, key=abs),
        "pair_pulses": pulses["pair"],
        "pair_first_ps": abs(first_shift["pair"]),
        "pair_second_ps": abs(shift["pair"]),
        "pair_ps": max(abs(first_shift["pair"]), abs(shift["pair"])),
    }
    if "pair" in restorer_shift:
        figures["pair_restorer_ps"] = abs(restorer_shift["pair"])

    # least gap at VIN after a 4 ns pulse from which every wider gap leaves two pulses, the line puts the second
    # edge at LO no more than INTACT_PS early and the restorer moves it by no more than INTACT_PS. The line's late
    # shifts are left out, because the shared bench bias moves both edges of a pair either way, whatever the gap.
    def intact(tag):
        return (pulses[tag] == 2 and line_shift.get(tag, -math.inf) >= -INTACT_PS
                and abs(restorer_shift.get(tag, math.inf)) <= INTACT_PS)

    least = least_passing([(ns[f"spacing_{tag}"] - ns[f"width_in_{tag}"], intact(tag)) for tag in GAP_SLOTS])
    if least is not None:
        figures["pair_gap_ns"] = least

    # recovery at LO, as a gap after a 4 ns pulse and as a spacing of leading edges after any first pulse; where
    # the least gap that the line passes already passes the restorer, the recovery lies at or below it
    def passes(tag):
        return abs(restorer_shift.get(tag, math.inf)) <= INTACT_PS

    gaps = [tag for tag in GAP_SLOTS if tag in gap]
    if gaps:
        figures["least_gap_lo_ns"] = min(gap[tag] for tag in gaps)
    recovery = least_passing([(gap[tag], passes(tag)) for tag in gaps])
    if recovery is not None:
        figures["recovery_ns"] = recovery
    if spacing_lo:
        figures["least_spacing_lo_ns"] = min(spacing_lo.values())
    judged = [(spacing_lo[tag], passes(tag)) for tag in spacing_lo]
    recovery = least_passing(judged)
    if recovery is not None:
        figures["recovery_spacing_ns"] = recovery
    failed = [spacing for spacing, ok in judged if not ok]
    if failed:
        figures["failed_spacing_ns"] = max(failed)
    return figures


def drift_figures(text):
    values = read_measures(text, ["room_ns", "cold_ns", "hot_ns"])
    for name, value in values.items():
        if value <= 0:
            raise PostError(f"{name}: a delay of {value} ns is not a delay")
    changes = {
        "cold_pct": (values["cold_ns"] / values["room_ns"] - 1.0) * 100.0,
        "hot_pct": (values["hot_ns"] / values["room_ns"] - 1.0) * 100.0,
    }
    return {**changes, "td_drift_pct": max(abs(change) for change in changes.values())}


def settle_error_pct(settled, high, low, what):
    """Largest departure from the settled value, in %; a current that never rose has nothing to settle to."""
    if settled < STARTED_UA:
        raise PostError(f"{what}: {settled:.3g} uA at the end, so the bias cell did not start")
    if low > high:
        raise PostError(f"{what}: the least value lies above the greatest")
    return max(abs(high / settled - 1.0), abs(low / settled - 1.0)) * 100.0


def startup_figures(text):
    names = ["ramp_us", "idle_arm_low_ua", "idle_arm_high_ua", "tune_low_ua", "tune_high_ua"]
    for part in ["core", "line"]:
        names += [f"{part}_ua", f"{part}_high_ua", f"{part}_low_ua"]
    values = read_measures(text, names)
    figures = {}
    for part in ["core", "line"]:
        figures[f"{part}_error_pct"] = settle_error_pct(
            values[f"{part}_ua"], values[f"{part}_high_ua"], values[f"{part}_low_ua"], part
        )
    figures["idle_ua"] = max(values["idle_arm_low_ua"], values["idle_arm_high_ua"])
    figures["tune_low_ratio"] = values["tune_low_ua"] / values["line_ua"]
    figures["tune_high_ratio"] = values["tune_high_ua"] / values["line_ua"]
    return figures


BENCHES = {
    "drift": drift_figures,
    "startup": startup_figures,
    "gateoff": gateoff_figures,
    "photon": photon_figures,
    "armlead": armlead_figures,
    "armfall": armfall_figures,
    "restorer": restorer_figures,
}


def main(argv):
    return run_post("stagepost", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
