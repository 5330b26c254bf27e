"""Kit figures for the sizing engine, from the runs of tb/kit/characterise.sh, written to config/kit.toml."""

import math
import os
import re
import sys
import tomllib

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
RESISTOR_CORNERS = ["typical", "high", "low"]
TEMPERATURES = [-40, 27, 125]
LOCKED = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]

# inputs of the square-law points in tb/kit/mos.sp, and the supply of the sensing inverter
LOW_INPUT = 1.6
HIGH_INPUT = 2.1
VHV = 3.3

# lengths of the resistors in tb/kit/resistor.sp and tb/kit/cathode.sp
XHIGH_LENGTHS = (10.0, 40.0)
HIGH_LENGTHS = (5.0, 20.0)
POLY_CAP_LENGTHS = (10.0, 30.0)

FIGURE = re.compile(r"^kit\s+(\w+)\s+(-?\d+)\s+(\S+)\s*$")


class KitError(Exception):
    pass



def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{what} reads '{text}', not a number")
    if not math.isfinite(value):
        raise KitError(f"{what} is {value}")
    return value

def read_run(folder, run, names, temperatures):
    """Figures that a run echoed as 'kit NAME TEMPERATURE VALUE', keyed by (name, temperature)."""
    path = os.path.join(folder, run, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"{run}: cannot read {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key = (match.group(1), int(match.group(2)))
        found[key] = finite(match.group(3), f"{run}: {key[0]} at {key[1]} C")
    for name in names:
        for temperature in temperatures:
            if (name, temperature) not in found:
                raise KitError(f"{run}: measure {name} at {temperature} C is missing from {path}")
    return found


def line_fit(length_a, value_a, length_b, value_b):
    slope = (value_b - value_a) / (length_b - length_a)
    return slope, value_a - slope * length_a


def square_law(current_low, current_high, drive_low, drive_high):
    """Vt and beta of I = beta W (V - Vt)^2 through two points, drives in V and currents in A per um."""
    if current_low <= 0 or current_high <= current_low:
        raise KitError(f"square law: currents {current_low:.3g} and {current_high:.3g} A do not rise with the drive")
    root_low = math.sqrt(current_low)
    root_high = math.sqrt(current_high)
    slope = (root_high - root_low) / (drive_high - drive_low)
    return drive_low - root_low / slope, slope * slope


def device_figures(folder):
    kit = {}

    # quench resistor and pull-down resistor
    resistor_names = ["xhigh_ohm_l10", "xhigh_ohm_l40", "high_ohm_l5", "high_ohm_l20"]
    quench_resistor = {}
    pull_down = {}
    for corner in RESISTOR_CORNERS:
        values = read_run(folder, f"resistor_{corner}", resistor_names, TEMPERATURES)
        xhigh = [line_fit(XHIGH_LENGTHS[0], values[("xhigh_ohm_l10", t)], XHIGH_LENGTHS[1], values[("xhigh_ohm_l40", t)]) for t in TEMPERATURES]
        high = [line_fit(HIGH_LENGTHS[0], values[("high_ohm_l5", t)], HIGH_LENGTHS[1], values[("high_ohm_l20", t)]) for t in TEMPERATURES]
        quench_resistor[corner] = {"ohm_per_um": [fit[0] for fit in xhigh], "ohm_fixed": [fit[1] for fit in xhigh]}
        pull_down[corner] = {"ohm_per_um": [fit[0] for fit in high], "ohm_fixed": [fit[1] for fit in high]}

    # switch and sensing devices per process corner
    mos_names = ["quench_ohm_sq", "nfet_a_per_um_at_1v6", "nfet_a_per_um_at_2v1", "pfet_a_per_um_at_1v6", "pfet_a_per_um_at_2v1"]
    quench_switch = {}
    sense = {"nfet_vt": {}, "nfet_beta_ua_per_um": {}, "pfet_vt": {}, "pfet_beta_ua_per_um": {}}
    for process in PROCESSES:
        values = read_run(folder, f"mos_{process}", mos_names, TEMPERATURES)
        quench_switch[process] = [values[("quench_ohm_sq", t)] for t in TEMPERATURES]
        for key in sense:
            sense[key][process] = []
        for t in TEMPERATURES:
            nfet = square_law(values[("nfet_a_per_um_at_1v6", t)], values[("nfet_a_per_um_at_2v1", t)], LOW_INPUT, HIGH_INPUT)
            pfet = square_law(values[("pfet_a_per_um_at_2v1", t)], values[("pfet_a_per_um_at_1v6", t)], VHV - HIGH_INPUT, VHV - LOW_INPUT)
            sense["nfet_vt"][process].append(nfet[0])
            sense["nfet_beta_ua_per_um"][process].append(nfet[1] * 1e6)
            sense["pfet_vt"][process].append(pfet[0])
            sense["pfet_beta_ua_per_um"][process].append(pfet[1] * 1e6)

    # level shifter per locked corner
    shifter = {"nfet_ua_per_um": {}, "pfet_ua_per_um": {}}
    for corner in LOCKED:
        values = read_run(folder, f"shifter_{corner}", ["shifter_nfet_a_per_um", "shifter_pfet_a_per_um"], [0])
        shifter["nfet_ua_per_um"][corner] = values[("shifter_nfet_a_per_um", 0)] * 1e6
        shifter["pfet_ua_per_um"][corner] = values[("shifter_pfet_a_per_um", 0)] * 1e6

    # capacitance at tt and 27 C
    names = ["sense_gate_f_per_um", "clamp_drain_f_per_um", "xhigh_f_l10", "xhigh_f_l30", "quench_drain_f_per_um2"]
    values = read_run(folder, "cathode_tt", names, [27])
    poly = line_fit(POLY_CAP_LENGTHS[0], values[("xhigh_f_l10", 27)], POLY_CAP_LENGTHS[1], values[("xhigh_f_l30", 27)])

    kit["quench_resistor"] = quench_resistor
    kit["quench_resistor_cap"] = {"ff_per_um": poly[0] * 1e15, "ff_fixed": poly[1] * 1e15}
    kit["pull_down_resistor"] = pull_down
    kit["quench_switch"] = {"ohm_square": quench_switch, "drain_ff_per_um2": values[("quench_drain_f_per_um2", 27)] * 1e15}
    kit["sense"] = sense
    kit["sense_cap"] = {
        "gate_ff_per_um": values[("sense_gate_f_per_um", 27)] * 1e15,
        "clamp_drain_ff_per_um": values[("clamp_drain_f_per_um", 27)] * 1e15,
    }
    kit["shifter"] = shifter

    # bias cell: pnp emitter voltage at tt and the stacked mirrors per locked corner
    values = read_run(folder, "bias_tt", ["vbe", "mirror_n_temperature", "mirror_p_temperature"], TEMPERATURES)
    bias = {
        "vbe_v": [values[("vbe", t)] for t in TEMPERATURES],
        "mirror_n_temperature": [values[("mirror_n_temperature", t)] for t in TEMPERATURES],
        "mirror_p_temperature": [values[("mirror_p_temperature", t)] for t in TEMPERATURES],
        "mirror_n": {},
        "mirror_p": {},
    }
    for corner in LOCKED:
        values = read_run(folder, f"bias_{corner}", ["mirror_n", "mirror_p"], [0])
        bias["mirror_n"][corner] = values[("mirror_n", 0)]
        bias["mirror_p"][corner] = values[("mirror_p", 0)]
    kit["bias"] = bias
    return kit


TAP_READING = re.compile(r"^\s*tap(\d)_(low|high|nom)\s*=\s*(\S+)")
MUX_LINE = re.compile(r"^mux_ns = (\S+)$")


def fit_unit(currents, delays):
    """Least-squares fit of t_u = a + b / I, with the largest error in %."""
    count = len(currents)
    inverse = [1.0 / current for current in currents]
    mean_x = sum(inverse) / count
    mean_y = sum(delays) / count
    spread = sum((x - mean_x) ** 2 for x in inverse)
    b = sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, delays)) / spread
    a = mean_y - b * mean_x
    error = max(abs(a + b * x - y) / y for x, y in zip(inverse, delays)) * 100.0
    return a, b, error


def line_figures(folder, taps, nominal_ua, tune_low, tune_high, corners=LOCKED, mux=True):
    """Unit delay fit and mux delay per corner from the line_tuning runs."""
    currents = {"low": tune_low * nominal_ua, "nom": nominal_ua, "high": tune_high * nominal_ua}
    line = {}
    for corner in corners:
        path = os.path.join(folder, corner, "run.log")
        try:
            with open(path) as handle:
                text = handle.read()
            if mux:
                with open(os.path.join(folder, corner, "post.log")) as handle:
                    mux_readings = [float(match.group(1)) for match in map(MUX_LINE.match, handle.read().splitlines()) if match]
        except OSError as error:
            raise KitError(f"line_tuning {corner}: cannot read {error.filename}: {error.strerror}")
        if mux and len(mux_readings) != 1:
            raise KitError(f"line_tuning {corner}: post.log holds no single mux_ns")
        readings = {}
        for entry in text.splitlines():
            match = TAP_READING.match(entry)
            if match:
                readings[(int(match.group(1)), match.group(2))] = float(match.group(3)) * 1e9
        units = []
        for current in ["low", "nom", "high"]:
            for index in range(len(taps)):
                if (index, current) not in readings:
                    raise KitError(f"line_tuning {corner}: measure tap{index}_{current} is missing from {path}")

            # delay per unit through the origin, as the stage delay counts it
            units.append(sum(n * readings[(i, current)] for i, n in enumerate(taps)) / sum(n * n for n in taps))
        a, b, error = fit_unit([currents["low"], currents["nom"], currents["high"]], units)
        line[corner] = {"a_ns": a, "b_ns_ua": b, "fit_error_pct": error}
        if mux:
            line[corner]["mux_ns"] = mux_readings[0]
    return line


def line_temperature(folder, taps, nominal_ua, tune_low, tune_high, line):
    """Unit delay fit at tt and each characterised temperature, 27 C taken from the locked tt run."""
    fits = {"a_ns": [], "b_ns_ua": []}
    for temperature in TEMPERATURES:
        if temperature == 27:
            fit = line["tt"]
        else:
            fit = line_figures(folder, taps, nominal_ua, tune_low, tune_high, [f"tt_{temperature}"], mux=False)[f"tt_{temperature}"]
        fits["a_ns"].append(fit["a_ns"])
        fits["b_ns_ua"].append(fit["b_ns_ua"])
    return fits


def line_case_text(folder, netlist, version):
    """Direct readings at OUT of the tt line run, for the delay test."""
    names = [f"delay_{code}" for code in range(8)] + ["delay_fast", "delay_slow"]
    path = os.path.join(folder, "tt", "run.log")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise KitError(f"line_tuning tt: measure {missing[0]} is missing from {path}")
    lines = [
        f"# Generated by tb/kit/characterise.sh line from tb/line_tuning.sp through signoff sim at tt ({netlist}) with {version}.",
        "# Do not edit by hand. Delays from IN to OUT in s: codes 0 to 7 at the nominal current, code 0 at the high and code 7 at the low.",
    ]
    lines += [f"{name} = {values[name]:.6g}" for name in names]
    return lines


def number(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def array(values):
    return "[" + ", ".join(number(value) for value in values) + "]"


def table(values):
    return "{ " + ", ".join(f"{key} = {array(value) if isinstance(value, list) else number(value)}" for key, value in values.items()) + " }"


def device_text(kit):
    lines = []
    add = lines.append
    add("[quench_resistor]")
    add('model = "sky130_fd_pr__res_xhigh_po_0p69"')
    add("# R = ohm_per_um l + ohm_fixed, at 0.1 V across near VHV with the body on VSS, one value per temperature")
    for corner in RESISTOR_CORNERS:
        add(f"{corner} = {table(kit['quench_resistor'][corner])}")
    add("")
    add("# capacitance of the whole resistor to its body, half of it at either end")
    add("[quench_resistor_cap]")
    for key, value in kit["quench_resistor_cap"].items():
        add(f"{key} = {number(value)}")
    add("")
    add("[pull_down_resistor]")
    add('model = "sky130_fd_pr__res_high_po_0p35"')
    add("# R = ohm_per_um l + ohm_fixed near VSS, one value per temperature")
    for corner in RESISTOR_CORNERS:
        add(f"{corner} = {table(kit['pull_down_resistor'][corner])}")
    add("")
    add("# pfet_g5v0d10v5 on at VGS = -3.3 V and VDS = -0.1 V, R W / L measured at W 1.68 um and L 3 um, one value per temperature")
    add("[quench_switch]")
    add(f"ohm_square = {table(kit['quench_switch']['ohm_square'])}")
    add("# drain side of the switch while on, per um2 of channel, at 1 MHz, tt and 27 C")
    add(f"drain_ff_per_um2 = {number(kit['quench_switch']['drain_ff_per_um2'])}")
    add("")
    add("# I = beta W (V - Vt)^2 at L 0.5 um, from inputs of 1.6 and 2.1 V with the output at VHV / 2, nfet W 0.42 um, pfet W 3 um")
    add("# pfet Vt and drive counted from VHV, one value per temperature")
    add("[sense]")
    for key, value in kit["sense"].items():
        add(f"{key} = {table(value)}")
    add("")
    add("# charge over a cathode swing from 0.5 to 3.3 V at tt and 27 C: both gates of an inverter at L 0.5 um per um of")
    add("# total width, and the clamp drain with a 0.29 um contacted diffusion per um of width")
    add("[sense_cap]")
    for key, value in kit["sense_cap"].items():
        add(f"{key} = {number(value)}")
    add("")
    add("# mean drain current at |VDS| = VDD and VDD / 2, nfet with its gate at 3.3 V, pfet at VGS = -VDD, L 0.5 um, per locked corner")
    add("[shifter]")
    for key, value in kit["shifter"].items():
        add(f"{key} = {table(value)}")
    add("")
    add("# pnp_05v5 W3p40L3p40 emitter voltage at 0.4 uA and tt, one value per temperature, and the current of one")
    add("# starving device over that of a stack of 14 copies on its gate, drain at VDD / 2, at tt per temperature")
    add("# and per locked corner")
    add("[bias]")
    add("stack = 14")
    add("ctat_ua = 0.4")
    add(f"vbe_v = {array(kit['bias']['vbe_v'])}")
    add(f"mirror_n_temperature = {array(kit['bias']['mirror_n_temperature'])}")
    add(f"mirror_p_temperature = {array(kit['bias']['mirror_p_temperature'])}")
    add(f"mirror_n = {table(kit['bias']['mirror_n'])}")
    add(f"mirror_p = {table(kit['bias']['mirror_p'])}")
    add("")
    return lines


def line_text(line, netlist, temperature):
    lines = ["# t_u = a + b / I from the tap readings of line_tuning (delay per unit from IN), and the mux and buffer delay"]
    lines.append("[line]")
    lines.append(f'netlist = "{netlist}"')
    for corner in LOCKED:
        lines.append(f"{corner} = {table(line[corner])}")
    lines.append("")
    lines.append("# the same fit at tt, one value per temperature")
    lines.append("[line_temperature]")
    for key, values in temperature.items():
        lines.append(f"{key} = {array(values)}")
    lines.append("")
    return lines


def header(version):
    return [
        "# Generated by tb/kit/characterise.sh from ngspice runs on the sky130A combined models. Do not edit by hand.",
        f"# {version}, models included as signoff includes them, temperatures in C.",
        "",
        "temperatures = [-40, 27, 125]",
        "",
    ]


MEASURE = re.compile(r"^\.meas\s+\w+\s+(\w+)", re.IGNORECASE)
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)")


def case_text(folder, deck, version):
    """The measures of a test deck's run, every one present and finite, under a line that says how they were made."""
    with open(deck) as handle:
        names = [match.group(1).lower() for match in map(MEASURE.match, handle.read().splitlines()) if match]
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = finite(match.group(2), f"{deck}: {match.group(1)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise KitError(f"{deck}: measure {missing[0]} is missing from {path}")
    lines = [f"# Generated by tb/kit/characterise.sh cases from {deck} with {version} at tt (sky130A). Do not edit by hand."]
    lines += [f"{name} = {values[name]:.6g}" for name in names]
    return lines


def main(argv):
    if len(argv) < 5 or argv[1] not in ("devices", "line", "case"):
        print("usage: kit.py devices FOLDER KIT VERSION | line FOLDER KIT NETLIST CONFIG VERSION CASE | case FOLDER DECK OUT VERSION", file=sys.stderr)
        return 2
    part, folder, kit_path = argv[1], argv[2], argv[3]
    if part == "case":
        try:
            lines = case_text(folder, kit_path, argv[5])
        except (KitError, OSError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        kit_path = argv[4]
        with open(kit_path + ".partial", "w") as handle:
            handle.write("\n".join(lines) + "\n")
        os.replace(kit_path + ".partial", kit_path)
        return 0
    try:
        old = {}
        if os.path.exists(kit_path):
            with open(kit_path, "rb") as handle:
                old = tomllib.load(handle)
        if part == "devices":
            version = argv[4]
            lines = header(version) + device_text(device_figures(folder))
            if "line" in old:
                line = {corner: old["line"][corner] for corner in LOCKED}
                lines += line_text(line, old["line"]["netlist"], old["line_temperature"])
        else:
            netlist = argv[4]
            with open(argv[5], "rb") as handle:
                config = tomllib.load(handle)["line"]
            bias = config["bias"]
            line = line_figures(folder, config["taps"], bias["nominal_ua"], bias["tune_low"], bias["tune_high"])
            temperature = line_temperature(folder, config["taps"], bias["nominal_ua"], bias["tune_low"], bias["tune_high"], line)
            if "quench_switch" not in old:
                raise KitError(f"{kit_path} holds no device figures, run tb/kit/characterise.sh first")
            with open(kit_path) as handle:
                text = handle.read()
            kept = text.split("\n# t_u = a + b / I")[0].rstrip("\n").split("\n")
            lines = kept + [""] + line_text(line, netlist, temperature)
            case = line_case_text(folder, netlist, argv[6])
            with open(argv[7] + ".partial", "w") as handle:
                handle.write("\n".join(case) + "\n")
            os.replace(argv[7] + ".partial", argv[7])
    except (KitError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    with open(kit_path + ".partial", "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    os.replace(kit_path + ".partial", kit_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
