#!/usr/bin/env python3
"""RQ as Magic extracts it against the resistance that the sizing engine asked for.

The extracted W and L go through the kit's own res_xhigh_po equation at tt (body sheet resistance over the
effective width plus two heads). The sized resistance is R = ohm_per_um L + ohm_fixed from config/kit.toml
at typical resistors and 27 C, at the schematic's L, the figure that dead_time::resistor_length inverts.
"""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMIT_PCT = 1.0
CELSIUS = 27.0
FAMILY = "sky130_fd_pr__res_xhigh_po"


class CheckError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{what}: cannot read '{text}' as a number")
    if not math.isfinite(value):
        raise CheckError(f"{what}: {text} is not finite")
    return value


def width_of(model):
    """Width in um from a fixed-width model name such as ..._0p69."""
    match = re.fullmatch(re.escape(FAMILY) + r"_(\d+)p(\d+)", model)
    if not match:
        raise CheckError(f"{model}: not a fixed-width {FAMILY} model")
    return number(f"{match.group(1)}.{match.group(2)}", model)


def joined(text):
    """Statements of a SPICE netlist with their first line numbers, continuation lines joined."""
    statements = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((index, line))
    return statements


def resistor_lines(text, source):
    """Every resistor instance of the family in a flat SPICE netlist, as (name, model, params)."""
    found = []
    for index, line in joined(text):
        fields = line.split()
        head = fields[0].upper()
        if head in (".SUBCKT", ".ENDS") or head[0] in "CR":
            continue
        if head[0] != "X":
            raise CheckError(f"{source}:{index}: cannot read '{line}'")
        models = [field for field in fields[1:] if "=" not in field]
        if len(models) < 2:
            raise CheckError(f"{source}:{index}: an instance with no subcircuit: '{line}'")
        model = models[-1]
        if not model.startswith(FAMILY):
            continue
        params = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = number(value, f"{source}:{index} {key}")
        found.append((fields[0], model, params))
    return found


def extracted_size(text, source):
    """W and L in um of the one resistor of the family in Magic's extraction."""
    found = resistor_lines(text, source)
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} {FAMILY} devices, expected one")
    _, model, params = found[0]
    if "l" not in params:
        raise CheckError(f"{source}: {model} has no l")
    width = params["w"] if "w" in params else width_of(model)
    return width, params["l"]


def schematic_length(text, source, device):
    for name, model, params in resistor_lines(text, source):
        if name.upper() == device.upper():
            if "l" not in params:
                raise CheckError(f"{source}: {device} has no L")
            return model, params["l"]
    raise CheckError(f"{source}: no {FAMILY} device {device}")


def corner_param(text, name):
    """A resistor parameter at the nominal corner (corner_factor = 1, no Monte Carlo)."""
    match = re.search(r"\.param\s+" + re.escape(name) + r"\s*=\s*\{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}", text)
    if not match:
        raise CheckError(f"{name}: not found in the kit's resistor parameters")
    return number(match.group(1), name) + number(match.group(2), name)


def model_constants(models, parameters):
    """The figures of the kit's res_xhigh_po equation, from its own model and tt parameter files."""
    start = models.find(f".subckt  {FAMILY} ")
    if start < 0:
        start = models.find(f".subckt {FAMILY} ")
    end = models.find(f".ends {FAMILY}", start)
    if start < 0 or end < 0:
        raise CheckError(f"the kit's model file holds no {FAMILY} subcircuit")
    body = models[start:end]
    patterns = {
        "dl": r"leff\s*=\s*\{l-([.\d]+)\}",
        "dw": r"weff\s*=\s*\{w-([.\d]+)\+2\*sw_polycd\}",
        "head": r"rhead0\s*=\s*\{([.\d]+)/\(weff-([.\d]+)\*max\(([.\d]+)-w,0\)\+([.\d]+)\)\}",
        "body": r"rbody0\s*=\s*\{sw_" + FAMILY + r"_rs\*leff/\(weff-([.\d]+)\*max\(([.\d]+)-w,0\)\)\}",
    }
    groups = {}
    for key, pattern in patterns.items():
        match = re.search(pattern, body)
        if not match:
            raise CheckError(f"the kit's {FAMILY} equation has changed: no match for {key}")
        groups[key] = [number(value, key) for value in match.groups()]
    return {
        "dl": groups["dl"][0],
        "dw": groups["dw"][0],
        "head_numerator": groups["head"][0],
        "head_crowding": groups["head"][1],
        "head_crowding_width": groups["head"][2],
        "head_offset": groups["head"][3],
        "body_crowding": groups["body"][0],
        "body_crowding_width": groups["body"][1],
        "sheet": corner_param(parameters, f"sw_{FAMILY}_rs"),
        "head_factor": corner_param(parameters, "sw_poly_head_res"),
    }


def model_ohm(constants, width, length):
    """Body and one head in ohm, by the kit's equation at tt, with neither temperature nor voltage terms."""
    c = constants
    effective_width = width - c["dw"]
    effective_length = length - c["dl"]
    body = c["sheet"] * effective_length / (effective_width - c["body_crowding"] * max(c["body_crowding_width"] - width, 0.0))
    head = c["head_factor"] * c["head_numerator"] / (
        effective_width - c["head_crowding"] * max(c["head_crowding_width"] - width, 0.0) + c["head_offset"]
    )
    if effective_length <= 0 or body <= 0 or head <= 0:
        raise CheckError(f"W = {width} um, L = {length} um gives no positive resistance")
    return body, head


def sized_ohm(kit_text, model, length):
    """R = ohm_per_um L + ohm_fixed at typical resistors and 27 C, as the sizing engine reads config/kit.toml."""
    try:
        kit = tomllib.loads(kit_text)
        table = kit["quench_resistor"]
        temperatures = kit["temperatures"]
        typical = table["typical"]
        index = temperatures.index(CELSIUS)
        per_um = float(typical["ohm_per_um"][index])
        fixed = float(typical["ohm_fixed"][index])
    except (tomllib.TOMLDecodeError, KeyError, ValueError, IndexError, TypeError) as error:
        raise CheckError(f"kit figures: cannot read the typical quench resistor at {CELSIUS} C ({error})")
    if table.get("model") != model:
        raise CheckError(f"kit figures are for {table.get('model')}, the schematic draws {model}")
    return per_um * length + fixed, per_um, fixed


def check(extracted, schematic, kit, models, parameters, device="XRQ", limit_pct=LIMIT_PCT):
    """Report lines and whether the extracted resistor lies within limit_pct of the sized one."""
    width, length = extracted_size(extracted, "extracted")
    model, sized_length = schematic_length(schematic, "schematic", device)
    if abs(width - width_of(model)) > 1e-6:
        raise CheckError(f"extracted W = {width} um, the schematic's {model} is {width_of(model)} um wide")
    body, head = model_ohm(model_constants(models, parameters), width, length)
    modelled = body + 2 * head
    sized, per_um, fixed = sized_ohm(kit, model, sized_length)
    error_pct = (modelled / sized - 1) * 100
    passed = abs(error_pct) <= limit_pct
    lines = [
        f"extracted   {model} W = {width:g} um, L = {length:g} um",
        f"model R     {modelled:.1f} ohm (body {body:.1f}, heads 2 x {head:.2f})",
        f"sized R     {sized:.1f} ohm ({per_um:g} ohm/um x {sized_length:g} um {fixed:+g} ohm)",
        f"difference  {error_pct:+.3f} % (limit {limit_pct:g} %)",
        "PASS" if passed else "FAIL",
    ]
    return lines, passed


def main(argv=None):
    pdk = os.environ.get("PDK_ROOT", "")
    combined = pathlib.Path(pdk) / "sky130A/libs.tech/combined/continuous"
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/towl_test_rq.spice"))
    parser.add_argument("--schematic", default=str(ROOT / "build/netlist/towl_test_rq.spice"))
    parser.add_argument("--device", default="XRQ")
    parser.add_argument("--kit", default=str(ROOT / "config/kit.toml"))
    parser.add_argument("--models", default=str(combined / "models_resistors.spice"))
    parser.add_argument("--parameters", default=str(combined / "parameters_res_nom.spice"))
    args = parser.parse_args(argv)
    try:
        lines, passed = check(
            read(args.extracted), read(args.schematic), read(args.kit), read(args.models), read(args.parameters), args.device
        )
    except CheckError as error:
        print(f"resistor_check: {error}", file=sys.stderr)
        print("FAIL")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
