import math

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)

CUT = 0.17
RING_WIDTH = 0.29
SOURCE_DRAIN = 0.6
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
CLEARANCE = 0.6


def nm(um):
    return int(round(um * 1000))


class Cell:
    def __init__(self, name="towl_frontend"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {}

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.setdefault(layer, db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cut_out(self, layer, x0, y0, x1, y1):
        if layer in self.shapes:
            self.shapes[layer] -= db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def write(self, path, hvi=True, nested=False):
        """Write the shapes into the top cell, or into a child placed at the origin when nested."""
        if hvi:
            everything = db.Region()
            for region in self.shapes.values():
                everything += region
            box = everything.bbox().enlarged(nm(0.2), nm(0.2))
            self.shapes.setdefault(HVI, db.Region()).insert(box)
        target = self.top
        if nested:
            target = self.layout.create_cell(self.top.name + "_core")
            self.top.insert(db.CellInstArray(target.cell_index(), db.Trans()))
        for layer, region in self.shapes.items():
            target.shapes(self.layout.layer(*layer)).insert(region.merged())
        self.layout.write(str(path))
        return path


def mos_size(width, length, fingers=1):
    """Extent of a transistor's diffusion, in um (x, y)."""
    return fingers * length + (fingers + 1) * SOURCE_DRAIN, width


def mos(cell, polarity, x, y, width, length, fingers=1):
    """A transistor whose diffusion starts at (x, y), gates vertical, W along y."""
    span, height = mos_size(width, length, fingers)
    cell.add(DIFF, x, y, x + span, y + height)
    for finger in range(fingers):
        left = x + SOURCE_DRAIN + finger * (length + SOURCE_DRAIN)
        cell.add(POLY, left, y - ENDCAP, left + length, y + height + ENDCAP)
    implant = PSDM if polarity == "pfet" else NSDM
    cell.add(implant, x - IMPLANT, y - IMPLANT, x + span + IMPLANT, y + height + IMPLANT)
    if polarity == "pfet":
        cell.add(NWELL, x - WELL, y - WELL, x + span + WELL, y + height + WELL)


def gate_centres(polarity, x, y, width, length, fingers=1):
    return [(x + SOURCE_DRAIN + finger * (length + SOURCE_DRAIN) + length / 2, y + width / 2)
            for finger in range(fingers)]


def ring(cell, kind, left, bottom, right, top, gap=0.17, net=None, contacts=True, corner_cuts=True,
         opening=None, label_layer=LI_LABEL):
    """A tap ring whose centre line is the rectangle left, bottom, right, top (um).

    Contacts sit on the centre line at one per pitch from the lower left corner, the pitch
    being CUT + gap, so the sides should be whole pitches long. opening removes a stretch
    of the bottom side, tap and all, from x to x + width.
    """
    half = RING_WIDTH / 2
    sides = [
        (left - half, bottom - half, right + half, bottom + half),
        (left - half, top - half, right + half, top + half),
        (left - half, bottom - half, left + half, top + half),
        (right - half, bottom - half, right + half, top + half),
    ]
    implant = NSDM if kind == "n+" else PSDM
    for x0, y0, x1, y1 in sides:
        cell.add(TAP, x0, y0, x1, y1)
        cell.add(LI, x0, y0, x1, y1)
        cell.add(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if kind == "n+":
            cell.add(NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    if contacts:
        pitch = CUT + gap
        centres = set()
        for start, end, fixed, horizontal in (
            (left, right, bottom, True), (left, right, top, True),
            (bottom, top, left, False), (bottom, top, right, False),
        ):
            steps = int(math.floor((end - start) / pitch + 1e-9))
            for step in range(steps + 1):
                along = round(start + step * pitch, 4)
                centres.add((along, fixed) if horizontal else (fixed, along))
        corners = {(left, bottom), (left, top), (right, bottom), (right, top)}
        for x, y in sorted(centres):
            if not corner_cuts and (x, y) in corners:
                continue
            if opening and opening[0] - CUT < x - CUT / 2 < opening[0] + opening[1] and abs(y - bottom) < 1e-9:
                continue
            cell.add(LICON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    if opening:
        x, width = opening
        for layer in (TAP, LI):
            cell.cut_out(layer, x, bottom - half, x + width, bottom + half)

    if net and label_layer == LI_LABEL:
        cell.label(LI_LABEL, net, left + 0.3, top)
    elif net:
        # met1 strip over the top side, reached through one mcon
        cell.add(MCON, left + 0.3 - CUT / 2, top - CUT / 2, left + 0.3 + CUT / 2, top + CUT / 2)
        cell.add(MET1, left, top - 0.15, right, top + 0.15)
        cell.add(MET1_PIN, right - 0.3, top - 0.15, right, top + 0.15)
        cell.label(label_layer, net, right - 0.15, top)


def ringed_mos(cell, polarity, x, y, width, length, net, kind=None, gap=0.17, fingers=1, **options):
    """A transistor at the middle of a ring of whole contact pitches; returns its gate centres."""
    kind = kind or ("n+" if polarity == "pfet" else "p+")
    span, height = mos_size(width, length, fingers)
    pitch = CUT + gap
    across = math.ceil((span + 2 * CLEARANCE + RING_WIDTH) / pitch) * pitch
    up = math.ceil((height + 2 * CLEARANCE + RING_WIDTH) / pitch) * pitch
    left, bottom = x, y
    right, top = round(x + across, 4), round(y + up, 4)
    device_x = round(left + (across - span) / 2, 3)
    device_y = round(bottom + (up - height) / 2, 3)
    mos(cell, polarity, device_x, device_y, width, length, fingers)
    ring(cell, kind, left, bottom, right, top, gap=gap, net=net, **options)
    if polarity == "pfet" and kind == "n+":
        cell.add(NWELL, left, bottom, right, top)
    return gate_centres(polarity, device_x, device_y, width, length, fingers), (left, bottom, right, top)
