"""Peak voltages across the devices of every instance of a cell, from the node voltages written by wrdata."""

import os
import re
import sys

import numpy

THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")

# kit devices with no limit here; any other kit model fails, so that no device goes unjudged
UNJUDGED = re.compile(r"sky130_fd_pr__(res_|cap_|diode_|pnp_|npn_)")

# parasitics of an extracted netlist
PARASITIC = ("c", "r")

GROUND = ("0", "gnd")
CELL = "towl_frontend"
DATA = "voltages.txt"
TERMINALS = "dgsb"

# terminal pairs: gate to source, drain and body, then drain to source, drain to body and source to body
OXIDE = [(1, 2), (1, 0), (1, 3)]
DIFFUSION = [(0, 2), (0, 3), (2, 3)]


class PostError(Exception):
    pass


def logical_lines(text, source):
    """Lines of a SPICE file with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s[$;]", raw)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise PostError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def split_call(words):
    """Nodes and the cell or model of an instance line, parameters dropped."""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return names[:-1], names[-1].lower() if names else None


def instances_of(run_text, cell, source="run.sp"):
    """Name and nets of every top-level instance of `cell` in a bench."""
    found = []
    inside = None
    for number, line in logical_lines(run_text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise PostError(f"{source}:{number}: unexpected '{line}'")
            inside = words[1].lower()
        elif keyword == ".ends":
            inside = None
        elif keyword[0] == "x":
            nets, called = split_call(words)
            if called != cell:
                continue
            # a bench subcircuit would hide the instance path, so its devices could not be mapped
            if inside is not None:
                raise PostError(f"{source}:{number}: {cell} inside the bench subcircuit {inside}")
            found.append((keyword, [net.lower() for net in nets]))
    if not found:
        raise PostError(f"{source}: no instance of {cell}")
    return found


def subcircuits(cells_text, source="cells.spice"):
    """Ports and body lines of every subcircuit, by lower-case name."""
    cells = {}
    current = None
    for number, line in logical_lines(cells_text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise PostError(f"{source}:{number}: unexpected '{line}'")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise PostError(f"{source}:{number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append((number, line))
    if current is not None:
        raise PostError(f"{source}: subcircuit {current} has no .ends")
    return cells


def devices(cells, cell, nets, path, source="cells.spice"):
    """Every judged device under `cell` as (name, kind, model, four node vectors), walking subcircuit instances.
    `nets` gives the vector of each port of `cell`; an inner net is `path.net`."""
    if cell not in cells:
        raise PostError(f"{source}: no subcircuit {cell}")
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise PostError(f"{source}: {cell} has {len(ports)} ports, its instance {path} {len(nets)} nets")
    vectors = dict(zip(ports, nets))

    def vector(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        return vectors.get(node, f"{path}.{node}")

    found = []
    for number, line in body:
        words = line.split()
        name = words[0].lower()
        if name[0] in PARASITIC:
            continue
        if name[0] != "x":
            raise PostError(f"{source}:{number}: unexpected element '{line}'")
        nodes, model = split_call(words)
        where = f"{path}.{name}"
        if model in cells:
            found += devices(cells, model, [vector(node) for node in nodes], where, source)
            continue
        if model is None or not model.startswith("sky130_fd_pr__"):
            raise PostError(f"{source}:{number}: cannot parse '{line}'")
        if UNJUDGED.match(model):
            continue
        kind = "thin" if THIN.match(model) else "thick" if THICK.match(model) else None
        if kind is None:
            raise PostError(f"{source}:{number}: no voltage limit for {model}")
        if len(nodes) != 4:
            raise PostError(f"{source}:{number}: {model} needs drain, gate, source and body in '{line}'")
        found.append((where, kind, model, [vector(node) for node in nodes]))
    return found


def read_data(text, source=DATA):
    """Time and a dict of vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{source}: empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise PostError(f"{source}: the first line must name the vectors, time first")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise PostError(f"{source}:{number}: garbled line '{line[:80]}'") from None
        if len(row) != len(names):
            raise PostError(f"{source}:{number}: {len(row)} values for {len(names)} vectors")
        rows.append(row)
    if not rows:
        raise PostError(f"{source}: no data")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise PostError(f"{source}: values that are not finite")
    vectors = {}
    for column, name in enumerate(names):
        if name in vectors and not numpy.array_equal(vectors[name], table[:, column]):
            raise PostError(f"{source}: {name} appears twice with different data")
        vectors.setdefault(name, table[:, column])
    return vectors["time"], vectors


def pair_peak(values, first, second):
    difference = numpy.abs(values[first] - values[second])
    index = int(numpy.argmax(difference))
    return float(difference[index]), index


def peaks(found, time, vectors, cell=CELL):
    """Worst (volts, device, model, terminals, nets, time) of each figure over every device.
    thin_peak_v, the larger of the two thin figures, is the single figure that earlier runs printed."""
    zero = numpy.zeros_like(time)
    figures = {"thin_oxide_peak_v": None, "thin_vds_peak_v": None, "hv_oxide_peak_v": None, "hv_vds_peak_v": None}
    checks = {
        "thin": [("thin_oxide_peak_v", OXIDE), ("thin_vds_peak_v", DIFFUSION)],
        "thick": [("hv_oxide_peak_v", OXIDE), ("hv_vds_peak_v", [(0, 2)])],
    }
    for name, kind, model, nets in found:
        missing = [net for net in nets if net != "0" and net not in vectors]
        if missing:
            raise PostError(f"{name}: no vector for {', '.join(missing)}")
        values = [zero if net == "0" else vectors[net] for net in nets]
        for figure, pairs in checks[kind]:
            for first, second in pairs:
                volts, index = pair_peak(values, first, second)
                worst = figures[figure]
                if worst is None or volts > worst[0]:
                    terminals = TERMINALS[first] + TERMINALS[second]
                    figures[figure] = (volts, name, model, terminals, (nets[first], nets[second]), float(time[index]))
    for figure, worst in figures.items():
        if worst is None:
            kind = "thin-oxide" if figure.startswith("thin") else "g5v0d10v5"
            raise PostError(f"no {kind} device under {cell}")
    oxide, vds = figures["thin_oxide_peak_v"], figures["thin_vds_peak_v"]
    return {"thin_peak_v": vds if vds[0] > oxide[0] else oxide, **figures}


def report(figures):
    lines = [f"{figure} = {worst[0]:.6g}" for figure, worst in figures.items()]
    for figure, (volts, name, model, terminals, nets, moment) in figures.items():
        lines.append(
            f"# {figure} worst: {name} ({model}) {volts:.4g} V from {terminals[0]} to {terminals[1]}"
            f" ({nets[0]} to {nets[1]}) at {moment * 1e9:.4g} ns"
        )
    return lines


def figures_of(folder, cell=CELL):
    texts = {}
    for name in ("run.sp", "cells.spice", DATA):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                texts[name] = handle.read()
        except OSError as error:
            raise PostError(f"cannot read {path}: {error.strerror}") from None
    cells = subcircuits(texts["cells.spice"])
    found = []
    for name, nets in instances_of(texts["run.sp"], cell):
        found += devices(cells, cell, nets, name)
    time, vectors = read_data(texts[DATA])
    return peaks(found, time, vectors, cell)


def main(argv):
    if len(argv) == 3 and argv[1] == "--cell":
        cell = argv[2].lower()
    elif len(argv) == 1:
        cell = CELL
    else:
        print("usage: voltages.py [--cell NAME]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("voltages: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = report(figures_of(folder, cell))
    except PostError as error:
        print(f"voltages: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
