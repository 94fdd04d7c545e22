import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from mamtri import kit

CONDUCTORS = ["tap", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1"]
GROUP_GAP = 3.0  # um between device outlines that still makes them one array
ROW_TOLERANCE = 0.1  # um between centres that still puts devices in one row or column
KINDS = {"npn13G2": "npn13G2 group", "rppd": "rppd array"}


class RuleError(RuntimeError):
    pass


@dataclass
class Device:
    kind: str
    box: db.Box  # outline in dbu
    dummy: bool

    @property
    def centre(self):
        return self.box.center()


@dataclass
class Group:
    kind: str
    devices: list
    box: db.Box
    closed: bool = False


@dataclass
class Report:
    path: str
    cell: str
    groups: list = field(default_factory=list)
    violations: list = field(default_factory=list)

    def count(self, label):
        chosen = [g for g in self.groups if g.kind == label]
        live = sum(not d.dummy for g in chosen for d in g.devices)
        dummies = sum(d.dummy for g in chosen for d in g.devices)
        return f"{len(chosen)} {label}{'' if len(chosen) == 1 else 's'} ({live} live, {dummies} dummies)"

    def lines(self):
        if not self.groups:
            return [f"NONE  {self.path}: {self.cell} holds no npn13G2 group or rppd array, so nothing was checked"]
        counts = ", ".join(self.count(label) for label in KINDS.values() if any(g.kind == label for g in self.groups))
        if not self.violations:
            return [f"PASS  {self.path}: {self.cell}, {counts}, each with edge dummies and a closed p-tap ring"]
        return [f"FAIL  {self.path}: {self.cell}, {counts}, {len(self.violations)} violations"] + [f"      {v}" for v in self.violations]


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def where(box, layout):
    return f"({um(box.left, layout)}, {um(box.bottom, layout)}) to ({um(box.right, layout)}, {um(box.top, layout)})"


# READING
def read(path):
    if os.path.isdir(path):
        raise RuleError(f"{path} is a folder, not a layout file")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops)}); expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# CONNECTIVITY
def netlist(layout, top):
    """Nets of the metal stack and of substrate taps, with no device in between."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ["activ", "psd", "nwell"] + CONDUCTORS[1:]:
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            layers[name] = db.Region()
            l2n.register(layers[name], name)
        else:
            layers[name] = l2n.make_layer(index, name)
    layers["tap"] = (layers["activ"] & layers["psd"]) - layers["nwell"]
    l2n.register(layers["tap"], "tap")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def net_metal1(l2n, layers, point):
    net = l2n.probe_net(layers["metal1"], point)
    if net is None:
        return db.Region()
    return l2n.shapes_of_net(net, layers["metal1"], True)


# DEVICES
def devices(layout, top):
    """Every npn13G2 (by its TRANS outline) and every rppd (PolyRes body with its poly heads)."""
    metal1 = region(layout, top, "metal1")
    found = []
    for polygon in region(layout, top, "trans").each():
        found.append(("npn13G2", polygon.bbox()))
    heads = region(layout, top, "gatpoly")
    for polygon in region(layout, top, "polyres").each():
        body = db.Region(polygon)
        outline = body + heads.interacting(body.sized(1))
        found.append(("rppd", outline.bbox()))
    return [(kind, box, metal1 & db.Region(box)) for kind, box in found]


def groups(found, layout):
    """Devices of one kind whose outlines lie within GROUP_GAP of each other, joined transitively."""
    reach = int(round(GROUP_GAP / layout.dbu / 2))
    result = []
    for kind in KINDS:
        members = [item for item in found if item[0] == kind]
        parent = list(range(len(members)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        grown = [box.enlarged(reach, reach) for _, box, _ in members]
        for i in range(len(members)):
            for j in range(i + 1, len(members)):
                if grown[i].overlaps(grown[j]):
                    parent[root(i)] = root(j)
        clusters = {}
        for i in range(len(members)):
            clusters.setdefault(root(i), []).append(members[i])
        result.extend(clusters.values())
    return result


# RING
def closed_ring(tap, cont, box):
    """The contacted p-tap polygon whose hole holds the box, or None."""
    inside = db.Region(box)
    for polygon in tap.each():
        if polygon.holes() == 0 or not (db.Region(polygon) & cont):
            continue
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (inside - db.Region(hole)).is_empty():
                return polygon
    return None


# ROWS
def lines(devices, axis, layout):
    """Devices sorted into rows (axis "y", sharing a centre y) or columns (axis "x")."""
    key = (lambda d: d.centre.y) if axis == "y" else (lambda d: d.centre.x)
    across = (lambda d: d.centre.x) if axis == "y" else (lambda d: d.centre.y)
    result = []
    for device in sorted(devices, key=key):
        if result and abs(key(device) - key(result[-1][0])) <= ROW_TOLERANCE / layout.dbu:
            result[-1].append(device)
        else:
            result.append([device])
    return [sorted(line, key=across) for line in result]


def edge_violations(group, layout):
    rows = lines(group.devices, "y", layout)
    columns = lines(group.devices, "x", layout)
    found = []
    for axis, sets, ends in (("y", rows, ("left", "right")), ("x", columns, ("bottom", "top"))):
        if axis == "x" and len(rows) < 2:
            continue
        for line in sets:
            for device, side in ((line[0], ends[0]), (line[-1], ends[1])):
                if not device.dummy:
                    found.append(f"{device.kind} at {where(device.box, layout)} ends its {'row' if axis == 'y' else 'column'} on the {side} and is not a dummy tied to a substrate tap")
    return found


# CHECK
def check(path):
    layout, top = read(path)
    tap = (region(layout, top, "activ") & region(layout, top, "psd")) - region(layout, top, "nwell")
    tap.merge()
    cont = region(layout, top, "cont")
    report = Report(path, top.name)
    found = devices(layout, top)
    if not found:
        return report
    l2n, layers = netlist(layout, top)
    ties = db.Region()
    for polygon in tap.each():
        contacts = db.Region(polygon) & cont
        if contacts:
            ties += net_metal1(l2n, layers, next(contacts.each()).bbox().center())
    for members in groups(found, layout):
        kind = members[0][0]
        box = db.Box()
        for _, outline, _ in members:
            box += outline
        ring = closed_ring(tap, cont, box)
        group = Group(KINDS[kind], [Device(kind, outline, bool(metal) and (metal - ties).is_empty()) for _, outline, metal in members], box, ring is not None)
        report.groups.append(group)
        if ring is None:
            report.violations.append(f"{group.kind} of {len(members)} at {where(box, layout)}: no closed, contacted p-tap ring around it")
        report.violations.extend(f"{group.kind} of {len(members)} at {where(box, layout)}: {text}" for text in edge_violations(group, layout))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.measure.rules", description="Edge dummies and closed guard rings of npn13G2 groups and rppd arrays, read from GDS.")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args(argv)
    status, tally = 0, {"PASS": 0, "FAIL": 0, "NONE": 0, "ERROR": 0}
    for path in arguments.layouts:
        try:
            report = check(path)
        except RuleError as error:
            print(f"ERROR {error}")
            tally["ERROR"] += 1
            status = 2
            continue
        text = report.lines()
        print("\n".join(text))
        tally[text[0].split()[0]] += 1
        if report.violations:
            status = max(status, 1)
    print(f"rules: {len(arguments.layouts)} layouts, {tally['PASS']} passed, {tally['FAIL']} failed, {tally['ERROR']} unreadable, {tally['NONE']} with nothing to check")
    return status


if __name__ == "__main__":
    sys.exit(main())
