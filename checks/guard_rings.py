#!/usr/bin/env python3
"""Guard-ring check of the thick-oxide devices of a cell against rule R10 (doc/guard_rings.rst).

    python3 checks/guard_rings.py LAYOUT.gds NETLIST.spice [--cell TOP]

Exit status 0 means PASS, 1 a failed device or a device count unlike the netlist's,
and 2 an input that is missing, unreadable or garbled, or a cell or subcircuit that
is not there. A layout without thick-oxide devices fails when the netlist has some.
A cell with none in either passes as PASS (0 devices), because R10 has nothing to
hold there, and the line netlists and layouts are such cells.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# licon up to met5, cuts and conductors alternating
STACK = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)]
ROUTING = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
LABEL_PURPOSES = (5, 16, 20)

MAX_CONTACT_GAP = 0.34  # um, licon.1 + licon.2
MATCH_TOLERANCE = 0.01
HV_MODELS = {
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
}
KIT_PREFIX = "sky130_fd_pr__"
RING_TYPE = {"pfet": "n+", "nfet": "p+"}


class InputError(Exception):
    pass


# netlist

class NetlistDevice:
    def __init__(self, name, polarity, width, length, fingers, body):
        self.name = name
        self.polarity = polarity
        self.width = width
        self.length = length
        self.fingers = fingers
        self.body = body


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def parse_instance(line, where):
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise InputError(f"{where}: parameter '{token}' has no name or no value")
            params[key.lower()] = number(value, where)
        elif params:
            raise InputError(f"{where}: node or model '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise InputError(f"{where}: an instance needs nodes and a model")
    return tokens[0], positional[:-1], positional[-1], params


def read_netlist(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read netlist {path}: {error}") from None

    subcircuits = {}
    current = None
    for line_number, line in logical_lines(text, path):
        where = f"{path}:{line_number}"
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None or len(words) < 2:
                raise InputError(f"{where}: unexpected .subckt")
            current = words[1].lower()
            if current in subcircuits:
                raise InputError(f"{where}: subcircuit {words[1]} defined twice")
            subcircuits[current] = (words[2:], [])
        elif card == ".ends":
            if current is None:
                raise InputError(f"{where}: .ends outside a subcircuit")
            current = None
        elif card == ".end":
            break
        elif card.startswith("x") and current is not None:
            subcircuits[current][1].append((where,) + parse_instance(line, where))
        else:
            raise InputError(f"{where}: cannot parse '{line}'")
    if current is not None:
        raise InputError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def hv_device(name, nodes, model, params, where, nets):
    polarity = HV_MODELS[model.lower()]
    if len(nodes) != 4:
        raise InputError(f"{where}: {name} needs four nodes (d g s b), has {len(nodes)}")
    for key in ("w", "l"):
        if key not in params or params[key] <= 0:
            raise InputError(f"{where}: {name} lacks a positive {key.upper()}")
    fingers = params.get("nf", 1.0)
    copies = params.get("m", params.get("mult", 1.0))
    for value, key in ((fingers, "nf"), (copies, "m")):
        if value < 1 or value != int(value):
            raise InputError(f"{where}: {name} has {key}={value}, not a whole number")
    return NetlistDevice(name, polarity, params["w"] / fingers, params["l"],
                         int(fingers) * int(copies), nets(nodes[3]))


def flatten(subcircuits, cell, net_of=lambda net: net, prefix="", stack=()):
    if cell in stack:
        raise InputError(f"subcircuit {cell} instantiates itself")
    devices = []
    for where, name, nodes, model, params in subcircuits[cell][1]:
        key = model.lower()
        if key in HV_MODELS:
            devices.append(hv_device(prefix + name, nodes, model, params, where, net_of))
        elif key in subcircuits:
            ports = subcircuits[key][0]
            if len(ports) != len(nodes):
                raise InputError(f"{where}: {name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
            outside = {port.upper(): net_of(node) for port, node in zip(ports, nodes)}
            inner = prefix + name + "/"

            def child_net(net, outside=outside, inner=inner):
                return outside.get(net.upper(), inner + net)

            devices += flatten(subcircuits, key, child_net, inner, stack + (cell,))
        elif not key.startswith(KIT_PREFIX):
            raise InputError(f"{where}: {name} instantiates {model}, which the netlist does not define")
    return devices


# layout

def read_layout(path, cell_name):
    if not pathlib.Path(path).is_file():
        raise InputError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read layout {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"layout {path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    elif layout.has_cell(cell_name):
        top = layout.cell(cell_name)
    else:
        raise InputError(f"layout {path} has no cell {cell_name}")
    # only the checked cell's own labels name its nets, as in LVS; a subcell's labels name the subcell's ports
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)
    top.flatten(True)
    return layout, top


class Device:
    def __init__(self, gate, polarity, width, length, island, dbu):
        self.dbu = dbu
        self.polarity = polarity
        self.width = width
        self.length = length
        self.island = island
        self.center = gate.bbox().center()
        self.matches = []
        self.ring = "none"
        self.net = "-"
        self.gap = None
        self.reasons = []


class Geometry:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def devices(self):
        poly = self.region(POLY)
        diff = self.region(DIFF).merged()
        nwell = self.region(NWELL)
        psdm = self.region(PSDM)
        nsdm = self.region(NSDM)
        gates = (poly & diff & self.region(HVI)).merged()
        source_drain = (diff - poly).merged()

        devices = []
        for polygon in gates.each():
            gate = db.Region(polygon)
            sides = source_drain.interacting(gate).count()
            width = (gate.edges() & source_drain).length() / 2 * self.dbu if sides == 2 else 0.0
            length = polygon.area() * self.dbu ** 2 / width if width > 0 else 0.0
            if (gate - psdm).is_empty() and (gate - nwell).is_empty():
                polarity = "pfet"
            elif (gate - nsdm).is_empty() and (gate & nwell).is_empty():
                polarity = "nfet"
            else:
                polarity = None
            device = Device(polygon, polarity, width, length, diff.interacting(gate), self.dbu)
            if polarity is None:
                device.reasons.append("gate lies under neither p+ in n-well nor n+ outside it")
            if width <= 0:
                device.reasons.append(f"gate has {sides} source/drain sides, W and L not measured")
            devices.append(device)
        devices.sort(key=lambda device: (device.center.x, device.center.y))
        return devices

    def rings(self):
        tap = self.region(TAP)
        nwell = self.region(NWELL)
        taps = {
            "n+": (tap & self.region(NSDM) & nwell).merged(),
            "p+": ((tap & self.region(PSDM)) - nwell).merged(),
        }
        holes = []
        for kind, region in taps.items():
            for polygon in region.each():
                for hole in range(polygon.holes()):
                    inner = db.Polygon(list(polygon.each_point_hole(hole)))
                    holes.append((kind, polygon, inner))
        return holes


def innermost(holes, island, kind):
    around = [(ring, hole) for ring_kind, ring, hole in holes
              if ring_kind == kind and (island - db.Region(hole)).is_empty()]
    return min(around, key=lambda pair: pair[1].area(), default=None)


def side_widths(ring, hole):
    """Ring width beside each side of a rectangular hole, from the middle of that side outward."""
    material = db.Region(ring)
    outer = ring.bbox()
    inner = hole.bbox()
    x = (inner.left + inner.right) // 2
    y = (inner.bottom + inner.top) // 2
    probes = {
        "left": (db.Box(outer.left, y, inner.left, y + 1), lambda box: box.right == inner.left, lambda box: box.width()),
        "right": (db.Box(inner.right, y, outer.right, y + 1), lambda box: box.left == inner.right, lambda box: box.width()),
        "bottom": (db.Box(x, outer.bottom, x + 1, inner.bottom), lambda box: box.top == inner.bottom, lambda box: box.height()),
        "top": (db.Box(x, inner.top, x + 1, outer.top), lambda box: box.bottom == inner.top, lambda box: box.height()),
    }
    widths = {}
    for side, (probe, touches, size) in probes.items():
        pieces = [piece.bbox() for piece in (material & db.Region(probe)).each() if touches(piece.bbox())]
        widths[side] = size(pieces[0]) if pieces else 0
    return widths


def largest_gap(ring, hole, cuts):
    """Largest edge-to-edge gap between contacts along the ring's centre line, in database units.

    The centre line runs midway across each side of a rectangular hole, and a contact covers
    the stretch of it that its own extent spans. A contact in a corner square beyond the
    centre line covers the corner point only.
    """
    inner = hole.bbox()
    width = side_widths(ring, hole)
    left = inner.left - width["left"] / 2
    right = inner.right + width["right"] / 2
    bottom = inner.bottom - width["bottom"] / 2
    top = inner.top + width["top"] / 2
    across = right - left
    up = top - bottom
    perimeter = 2 * (across + up)

    def clamp(value, low, high):
        return min(max(value, low), high)

    spans = []
    for cut in cuts.each():
        box = cut.bbox()
        along_x = box.left < inner.right + width["right"] and box.right > inner.left - width["left"]
        along_y = box.bottom < inner.top + width["top"] and box.top > inner.bottom - width["bottom"]
        if along_x and box.bottom < inner.bottom and box.top > inner.bottom - width["bottom"]:
            spans.append((clamp(box.left, left, right) - left, clamp(box.right, left, right) - left))
        if along_y and box.left < inner.right + width["right"] and box.right > inner.right:
            spans.append((across + clamp(box.bottom, bottom, top) - bottom, across + clamp(box.top, bottom, top) - bottom))
        if along_x and box.bottom < inner.top + width["top"] and box.top > inner.top:
            spans.append((across + up + right - clamp(box.right, left, right), across + up + right - clamp(box.left, left, right)))
        if along_y and box.left < inner.left and box.right > inner.left - width["left"]:
            spans.append((2 * across + up + top - clamp(box.top, bottom, top), 2 * across + up + top - clamp(box.bottom, bottom, top)))
    if not spans:
        return None

    spans.sort()
    gap = 0.0
    reach = spans[0][1]
    for start, end in spans[1:]:
        gap = max(gap, start - reach)
        reach = max(reach, end)
    return max(gap, perimeter - reach + spans[0][0])


class Connectivity:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(spec):
            return self.l2n.make_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")

        tap = make(TAP)
        nwell = make(NWELL)
        self.taps = {"n+": tap & make(NSDM) & nwell, "p+": (tap & make(PSDM)) - nwell}
        self.l2n.register(self.taps["n+"], "ntap")
        self.l2n.register(self.taps["p+"], "ptap")
        conductors = [make(spec) for spec in STACK]

        for region in list(self.taps.values()) + conductors:
            self.l2n.connect(region)
        for region in self.taps.values():
            self.l2n.connect(region, conductors[0])
        for lower, upper in zip(conductors, conductors[1:]):
            self.l2n.connect(lower, upper)

        # texts on the label, pin and drawing purposes name the metal below them
        for spec in ROUTING:
            metal = conductors[STACK.index(spec)]
            for purpose in LABEL_PURPOSES:
                text = self.l2n.make_text_layer(layout.layer(spec[0], purpose), f"t{spec[0]}_{purpose}")
                self.l2n.connect(metal, text)
        self.l2n.extract_netlist()

    def net_names(self, kind, ring):
        piece = ring.decompose_trapezoids()[0]
        points = list(piece.each_point())
        x = sum(point.x for point in points) / len(points) * self.dbu
        y = sum(point.y for point in points) / len(points) * self.dbu
        net = self.l2n.probe_net(self.taps[kind], db.DPoint(x, y))
        if net is None or not net.name:
            return []
        return sorted({name for name in net.name.split(",") if name})


# judgement

def close(value, reference):
    return abs(value - reference) <= MATCH_TOLERANCE * reference


def deviation(device, entry):
    return max(abs(device.width - entry.width) / entry.width, abs(device.length - entry.length) / entry.length)


def judge(device, holes, cuts, connectivity, netlist, dbu):
    if device.polarity is None or device.width <= 0:
        return
    device.matches = [entry for entry in netlist if entry.polarity == device.polarity
                      and close(device.width, entry.width) and close(device.length, entry.length)]
    expected = None
    if not device.matches:
        device.reasons.append("no netlist device of this polarity, W and L")
    else:
        bodies = sorted({entry.body.upper() for entry in device.matches})
        if len(bodies) > 1:
            device.reasons.append(f"ambiguous, the matching netlist devices have bodies {', '.join(bodies)}")
        else:
            expected = bodies[0] if device.polarity == "pfet" else "VSS"

    kind = RING_TYPE[device.polarity]
    found = innermost(holes, device.island, kind)
    if found is None:
        other = "p+" if kind == "n+" else "n+"
        if innermost(holes, device.island, other) is not None:
            device.ring = f"{other}(wrong)"
            device.reasons.append(f"ring is {other} tap, needs {kind} tap")
        else:
            device.reasons.append(f"no closed {kind} tap ring")
        return
    ring, hole = found
    device.ring = kind

    ring_cuts = cuts.inside(db.Region(ring))
    if ring_cuts.is_empty():
        device.reasons.append("ring has no contacts")
    elif not hole.is_box():
        device.reasons.append("ring hole is not a rectangle, contact gaps not measured")
    else:
        gap = largest_gap(ring, hole, ring_cuts)
        if gap is None:
            device.reasons.append("no contacts along the ring around the device")
        else:
            device.gap = gap * dbu
            if gap > MAX_CONTACT_GAP / dbu + 1e-6:
                device.reasons.append(f"contact gap {device.gap:.3f} um exceeds {MAX_CONTACT_GAP} um")

    names = connectivity.net_names(kind, ring)
    device.net = ",".join(names) if names else "?"
    if not names:
        device.reasons.append("ring net has no label")
    elif len({name.upper() for name in names}) > 1:
        device.reasons.append(f"ring net carries several labels ({', '.join(names)})")
    elif expected is not None and names[0].upper() != expected:
        device.reasons.append(f"ring on {names[0]}, must be on {expected}")


def size_key(polarity, width, length):
    return (polarity or "?", round(width, 6), round(length, 6))


def count_lines(devices, netlist):
    counts = {}
    for entry in netlist:
        counts.setdefault(size_key(entry.polarity, entry.width, entry.length), [0, 0])[1] += entry.fingers
    for device in devices:
        if device.matches:
            best = min(device.matches, key=lambda entry: deviation(device, entry))
            key = size_key(best.polarity, best.width, best.length)
        else:
            key = size_key(device.polarity, device.width, device.length)
        counts.setdefault(key, [0, 0])[0] += 1
    return [f"count {polarity} W {width:.3f} L {length:.3f}: layout {drawn}, netlist {listed}"
            for (polarity, width, length), (drawn, listed) in sorted(counts.items()) if drawn != listed]


def device_line(index, device):
    names = ",".join(entry.name for entry in device.matches) or "-"
    gap = f"{device.gap:.3f}" if device.gap is not None else "-"
    verdict = "pass" if not device.reasons else "FAIL: " + "; ".join(device.reasons)
    return (f"{index:3d} {device.polarity or '?'} W {device.width:.3f} L {device.length:.3f}"
            f" at ({device.center.x * device.dbu:.3f}, {device.center.y * device.dbu:.3f})"
            f" {names} ring {device.ring} net {device.net} gap {gap} {verdict}")


def check(layout_path, netlist_path, cell_name):
    subcircuits = read_netlist(netlist_path)
    layout, top = read_layout(layout_path, cell_name)
    if top.name.lower() not in subcircuits:
        raise InputError(f"netlist {netlist_path} has no subcircuit {top.name}")
    netlist = flatten(subcircuits, top.name.lower())

    geometry = Geometry(layout, top)
    devices = geometry.devices()
    holes = geometry.rings()
    cuts = geometry.region(LICON)
    connectivity = Connectivity(layout, top)

    lines = []
    for index, device in enumerate(devices, 1):
        judge(device, holes, cuts, connectivity, netlist, layout.dbu)
        lines.append(device_line(index, device))

    counts = count_lines(devices, netlist)
    lines += counts
    failed = sum(1 for device in devices if device.reasons)
    listed = sum(entry.fingers for entry in netlist)
    if not devices and listed:
        lines.append(f"guard rings: FAIL (no thick-oxide device in the layout, {listed} in the netlist)")
    elif failed or counts:
        problem = ", device counts differ from the netlist" if counts else ""
        lines.append(f"guard rings: FAIL ({failed} of {len(devices)} devices{problem})")
    else:
        lines.append(f"guard rings: PASS ({len(devices)} devices)")
    return lines, not failed and not counts and bool(devices or not listed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring check of thick-oxide devices (rule R10).")
    parser.add_argument("layout", help="GDS of the cell")
    parser.add_argument("netlist", help="SPICE netlist with a subcircuit named like the cell")
    parser.add_argument("--cell", help="top cell, when the layout has several")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.layout, args.netlist, args.cell)
    except InputError as error:
        print(f"guard rings: ERROR ({error})")
        return 2
    except Exception as error:  # a crash must never read as a pass
        print(f"guard rings: ERROR (check stopped: {error!r})")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
