import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mamtri import files
from mamtri.measure import raw

MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
OTHER_KIT = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
}
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
GROUND = {"0", "gnd"}

# Small-signal plots hold phasors or noise densities, not terminal voltages.
SMALL_SIGNAL = ("ac analysis", "noise spectral density", "integrated noise", "transfer function", "sensitivity", "pole-zero", "distortion")


class CheckError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    target: str  # subcircuit or kit device
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    name: str  # hierarchical, as ngspice names it (xdut.x0)
    model: str
    nets: dict  # terminal to flat net, "0" for ground

    @property
    def flavour(self):
        return MOS[self.model]


@dataclass
class Worst:
    volts: float
    device: Device
    pair: tuple
    source: str
    plot: str
    point: int
    scale: str


# NETLIST
def statements(path, title):
    """Logical lines of a SPICE file in lower case, continuations joined and comments dropped."""
    try:
        lines = files.read_text(path).splitlines()
    except files.FileError as error:
        raise CheckError(str(error)) from error
    first = 2 if title else 1
    joined = []
    for number, line in enumerate(lines[first - 1:], first):
        line = re.sub(r";.*|\s\$(\s.*)?$", "", line)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"{path}:{number}: continuation line with nothing before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(f"{path}:{number}", re.sub(r"\s*=\s*", "=", text.lower())) for number, text in joined]


def names_before_parameters(words):
    chosen = []
    for word in words:
        if "=" in word or word == "params:":
            break
        chosen.append(word)
    return chosen


def read_netlist(deck, cells):
    subcircuits = {}
    top = []
    nodes_global = set()
    for path, title in ((deck, True), (cells, False)):
        open_subcircuits = []
        control = False
        for where, text in statements(path, title):
            words = text.split()
            head = words[0]
            if control:
                control = head != ".endc"
                continue
            if head == ".control":
                control = True
            elif head == ".end":
                break
            elif head == ".subckt":
                header = names_before_parameters(words[1:])
                if not header:
                    raise CheckError(f"{where}: .subckt without a name")
                if header[0] in subcircuits:
                    raise CheckError(f"{where}: subcircuit {header[0]} is defined twice")
                subcircuit = Subcircuit(header[0], header[1:])
                subcircuits[subcircuit.name] = subcircuit
                open_subcircuits.append(subcircuit)
            elif head == ".ends":
                if not open_subcircuits:
                    raise CheckError(f"{where}: .ends without .subckt")
                open_subcircuits.pop()
            elif head == ".global":
                nodes_global.update(words[1:])
            elif head.startswith("x"):
                nodes = names_before_parameters(words[1:])
                if len(nodes) < 2:
                    raise CheckError(f"{where}: instance line not understood: {text!r}")
                instance = Instance(head, nodes[:-1], nodes[-1], where)
                (open_subcircuits[-1].instances if open_subcircuits else top).append(instance)
        if open_subcircuits:
            raise CheckError(f"{path}: subcircuit {open_subcircuits[-1].name} has no .ends")
    return subcircuits, top, nodes_global


def flatten(subcircuits, top, nodes_global):
    devices = []

    def visit(instances, prefix, ports, parents):
        def net(node):
            if node in GROUND:
                return "0"
            if node in ports:
                return ports[node]
            if node in nodes_global:
                return node
            return prefix + node

        for instance in instances:
            path = prefix + instance.name
            nodes = [net(node) for node in instance.nodes]
            if instance.target in MOS:
                if len(nodes) != len(TERMINALS):
                    raise CheckError(f"{instance.where}: {instance.target} {path} has {len(nodes)} terminals, expected d g s b")
                devices.append(Device(path, instance.target, dict(zip(TERMINALS, nodes))))
            elif instance.target in subcircuits:
                subcircuit = subcircuits[instance.target]
                if len(nodes) != len(subcircuit.ports):
                    raise CheckError(f"{instance.where}: {path} connects {len(nodes)} nodes to {subcircuit.name}, which has {len(subcircuit.ports)} ports")
                if subcircuit.name in parents:
                    raise CheckError(f"{instance.where}: subcircuit {subcircuit.name} contains itself")
                visit(subcircuit.instances, path + ".", dict(zip(subcircuit.ports, nodes)), parents + [subcircuit.name])
            elif instance.target not in OTHER_KIT:
                raise CheckError(f"{instance.where}: {path} instantiates {instance.target}, which is neither defined nor a kit device")

    visit(top, "", {}, [])
    return devices


# VOLTAGES
def small_signal(plot):
    return plot.complex or plot.name.lower().startswith(SMALL_SIGNAL)


def terminal_trace(plot, device, terminal, source):
    net = device.nets[terminal]
    if net == "0":
        return [0.0] * plot.points
    name = f"v({net})"
    if name not in plot:
        raise CheckError(f"{source}: plot {plot.name!r} has no vector {name} for terminal {terminal} of {device.name}")
    try:
        return plot.finite(name)
    except raw.RawError as error:
        raise CheckError(str(error)) from error


def judge(devices, sources):
    """The largest |V(a) - V(b)| of every device and pair over every point of every large-signal plot."""
    worst = {}
    notes = []
    judged = 0
    for source, plots in sources:
        for plot in plots:
            if small_signal(plot):
                notes.append(f"plot {plot.name!r} of {source} is small-signal and was not judged")
                continue
            if plot.points == 0:
                raise CheckError(f"{source}: plot {plot.name!r} has no points")
            judged += 1
            if plot.points > 1:
                try:
                    plot.finite(plot.names[0])
                except raw.RawError as error:
                    raise CheckError(str(error)) from error
            for device in devices:
                traces = {terminal: terminal_trace(plot, device, terminal, source) for terminal in TERMINALS}
                for pair in PAIRS:
                    first, second = traces[pair[0]], traces[pair[1]]
                    point = max(range(plot.points), key=lambda index: abs(first[index] - second[index]))
                    volts = abs(first[point] - second[point])
                    key = (device.name, pair)
                    if key not in worst or volts > worst[key].volts:
                        scale = f"{plot.names[0]} {plot.values[0][point]:.6g}" if plot.points > 1 else ""
                        worst[key] = Worst(volts, device, pair, source, plot.name, point, scale)
    if not judged:
        raise CheckError("no large-signal plot (operating point, dc sweep, transient) in the raw files")
    return worst, notes


def summary(worst, flavour, limit):
    chosen = [entry for entry in worst.values() if entry.device.flavour == flavour]
    if not chosen:
        return []
    top = chosen[0]
    for entry in chosen[1:]:
        if entry.volts > top.volts:
            top = entry
    over = sum(entry.volts > limit for entry in chosen)
    where = f"point {top.point}" + (f" ({top.scale})" if top.scale else "")
    return [
        f"{flavour}_vmax = {top.volts:.9g}",
        f"{flavour}_over = {over}",
        f"worst sg13_{flavour} device {top.device.name} ({top.device.model}), {'-'.join(top.pair)} at {top.volts:.9g} V "
        f"against {limit:g} V, plot '{top.plot}' of {Path(top.source).name}, {where}",
    ]


def check(folder, limit_lv, limit_hv):
    folder = Path(folder)
    if not folder.exists():
        raise CheckError(f"folder {folder} does not exist")
    if not folder.is_dir():
        raise CheckError(f"{folder} is a file, not a folder")
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.exists():
            raise CheckError(f"{path} is missing")
    devices = flatten(*read_netlist(deck, cells))
    if not any(device.flavour == "lv" for device in devices):
        raise CheckError(f"no sg13_lv device in {deck} and {cells}")
    files = sorted(folder.glob("*.raw"))
    if not files:
        raise CheckError(f"no raw file in {folder}")
    sources = []
    for path in files:
        try:
            sources.append((str(path), raw.read(path)))
        except raw.RawError as error:
            raise CheckError(str(error)) from error
    worst, notes = judge(devices, sources)
    return summary(worst, "lv", limit_lv) + summary(worst, "hv", limit_hv), notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.measure.voltages")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--limit-lv", type=float, default=1.65)
    parser.add_argument("--limit-hv", type=float, default=3.3)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folder:
            raise CheckError("no folder: give --folder or set SIGNOFF_DIR")
        for option, limit in (("--limit-lv", arguments.limit_lv), ("--limit-hv", arguments.limit_hv)):
            if not 0 < limit < math.inf:
                raise CheckError(f"{option} {limit} is not a positive finite voltage")
        lines, notes = check(arguments.folder, arguments.limit_lv, arguments.limit_hv)
    except CheckError as error:
        print(f"mamtri.measure.voltages: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"mamtri.measure.voltages: note: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
