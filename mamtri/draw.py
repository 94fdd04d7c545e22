import math
from dataclasses import dataclass, field

import klayout.db as db

from mamtri import kit

# CUT RULES (SG13G2 Layout Rules: Cont, Via1, Vn, TV1)
# array: (count, space), the wider space that a block of more than count rows and columns needs one way (b1 rules)
CUTS = {
    "cont": {"size": 0.16, "space": 0.18, "array": (4, 0.20)},
    "via1": {"size": 0.19, "space": 0.22, "array": (3, 0.29)},
    "via2": {"size": 0.19, "space": 0.22, "array": (3, 0.29)},
    "via3": {"size": 0.19, "space": 0.22, "array": (3, 0.29)},
    "via4": {"size": 0.19, "space": 0.22, "array": (3, 0.29)},
    "topvia1": {"size": 0.42, "space": 0.42, "enclosure": 0.42},  # TV1.d, TopMetal1 around it
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIA_BELOW = {"metal2": "via1", "metal3": "via2", "metal4": "via3", "metal5": "via4", "topmetal1": "topvia1"}
ENCLOSURE = 0.05  # every metal around every cut, so end-cap rules hold in any direction
TAP_WIDTH = 0.40
TAP_IMPLANT = 0.10


class DrawError(ValueError):
    pass


def dbu(value):
    steps = value / kit.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DrawError(f"{value} um is off the {kit.GRID} um grid")
    return int(round(steps)) * int(round(kit.GRID / kit.DBU))


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 3)


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple


@dataclass
class Canvas:
    layout: db.Layout
    cell: db.Cell
    pins: list = field(default_factory=list)

    @classmethod
    def new(cls, layout, name):
        if layout.has_cell(name):
            raise DrawError(f"cell {name} drawn twice")
        return cls(layout, layout.create_cell(name))

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2, datatype=None):
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        box = db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
        self.cell.shapes(kit.layer(self.layout, layer, datatype)).insert(box)
        return (x1, y1, x2, y2)

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        transform = db.Trans(rotation // 90, mirror, dbu(x), dbu(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), transform))

    def label(self, name, layer, box):
        x1, y1, x2, y2 = box
        self.rect(layer, x1, y1, x2, y2, kit.PIN_DATATYPE)
        text = db.Text(name, db.Trans(dbu(snap((x1 + x2) / 2)), dbu(snap((y1 + y2) / 2))))
        self.cell.shapes(kit.layer(self.layout, layer, kit.LABEL_DATATYPE)).insert(text)
        self.pins.append(Pin(name, layer, box))

    # CUTS
    def cuts(self, cut, x1, y1, x2, y2):
        """Fill the box with as many cuts as fit, centred, and return their count."""
        size, space = CUTS[cut]["size"], CUTS[cut]["space"]
        fit = lambda room, pitch: int(math.floor((room - size) / pitch + 1e-9)) + 1
        pitch = x_pitch = size + space
        columns, rows = fit(x2 - x1, pitch), fit(y2 - y1, pitch)
        if columns < 1 or rows < 1:
            raise DrawError(f"no {cut} fits in ({x1}, {y1}, {x2}, {y2})")
        count, wide = CUTS[cut].get("array") or (math.inf, space)
        if columns > count and rows > count:
            x_pitch = size + wide
            columns = fit(x2 - x1, x_pitch)
        x0 = snap((x1 + x2 - (columns - 1) * x_pitch - size) / 2)
        y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = round(x0 + column * x_pitch, 3)
                y = round(y0 + row * pitch, 3)
                self.rect(cut, x, y, round(x + size, 3), round(y + size, 3))
        return columns * rows

    def stack(self, x1, y1, x2, y2, bottom="metal1", top="metal2"):
        """Metal on every layer from bottom to top over the box, joined by vias."""
        low, high = METALS.index(bottom), METALS.index(top)
        if high <= low:
            raise DrawError(f"stack from {bottom} to {top}")
        for index in range(low, high + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
            if index > low:
                cut = VIA_BELOW[METALS[index]]
                e = CUTS[cut].get("enclosure", ENCLOSURE)
                self.cuts(cut, round(x1 + e, 3), round(y1 + e, 3), round(x2 - e, 3), round(y2 - e, 3))
        return (x1, y1, x2, y2)

    def contact(self, base, x1, y1, x2, y2, metal=True):
        """Cont over diffusion or poly in the box; the base layer must already enclose it by 0.07."""
        if base not in ("activ", "gatpoly"):
            raise DrawError(f"contact base {base}")
        self.cuts("cont", round(x1 + ENCLOSURE, 3), round(y1 + ENCLOSURE, 3), round(x2 - ENCLOSURE, 3), round(y2 - ENCLOSURE, 3))
        if metal:
            self.rect("metal1", x1, y1, x2, y2)

    # TAPS
    def tap(self, x1, y1, x2, y2, kind="p", cut_box=None):
        """A contacted substrate (p) or well (n) tie with its metal1; the well is the caller's."""
        self.rect("activ", x1, y1, x2, y2)
        if kind == "p":
            self.rect("psd", round(x1 - TAP_IMPLANT, 3), round(y1 - TAP_IMPLANT, 3), round(x2 + TAP_IMPLANT, 3), round(y2 + TAP_IMPLANT, 3))
        elif kind != "n":
            raise DrawError(f"tap kind {kind}")
        cx1, cy1, cx2, cy2 = cut_box or (x1, y1, x2, y2)
        self.cuts("cont", round(cx1 + 0.07, 3), round(cy1 + 0.07, 3), round(cx2 - 0.07, 3), round(cy2 - 0.07, 3))
        inset = 0.02
        self.rect("metal1", round(x1 + inset, 3), round(y1 + inset, 3), round(x2 - inset, 3), round(y2 - inset, 3))

    def ring(self, x1, y1, x2, y2, kind="p", width=TAP_WIDTH):
        """Closed tap ring whose inner edge is the box; returns its outer box."""
        w = width
        ox1, oy1, ox2, oy2 = round(x1 - w, 3), round(y1 - w, 3), round(x2 + w, 3), round(y2 + w, 3)
        # sides overlap at the corners, cuts stay on their own stretch
        self.tap(ox1, oy1, ox2, y1, kind=kind)
        self.tap(ox1, y2, ox2, oy2, kind=kind)
        self.tap(ox1, oy1, x1, oy2, kind=kind, cut_box=(ox1, round(y1 + 0.12, 3), x1, round(y2 - 0.12, 3)))
        self.tap(x2, oy1, ox2, oy2, kind=kind, cut_box=(x2, round(y1 + 0.12, 3), ox2, round(y2 - 0.12, 3)))
        return (ox1, oy1, ox2, oy2)


def bbox(cell):
    box = cell.bbox()
    return (box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU)


def layer_boxes(cell, layout, layer, datatype=None):
    """Merged boxes of one layer of a cell (its own shapes and its children's), in um."""
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, layer, datatype)))
    region.merge()
    return [(b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU) for b in (p.bbox() for p in region.each())]


# BLOCKS
@dataclass
class Block:
    name: str
    module: object
    canvas: Canvas
    ports: list
    anchors: dict = field(default_factory=dict)  # named boxes (um) that the level above wires to

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def box(self):
        return bbox(self.cell)


# BOX ARITHMETIC
def moved(box, x, y):
    return (round(box[0] + x, 3), round(box[1] + y, 3), round(box[2] + x, 3), round(box[3] + y, 3))


def union(boxes):
    if not boxes:
        raise DrawError("no boxes to enclose")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def snap_up(value):
    return round(math.ceil(value / kit.GRID - 1e-6) * kit.GRID, 3)


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6
