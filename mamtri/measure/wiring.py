import argparse
import math
import re
import sys

from mamtri import files

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


class ExtractedError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if match is None:
        raise ExtractedError(f"{where}: capacitance {text!r} is not a number")
    farads = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(farads):
        raise ExtractedError(f"{where}: capacitance {text!r} is not finite")
    return farads


def net(node):
    """A node of the extracted netlist to its schematic net: Magic's pieces NET__x fold into NET."""
    return node.split("__", 1)[0]


def wiring_capacitance(path):
    """Total wiring capacitance (fF) on each net of a flat extracted subcircuit, to every other net."""
    try:
        lines = files.read_text(path).splitlines()
    except files.FileError as error:
        raise ExtractedError(str(error)) from error
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractedError(f"{path} holds no .subckt")
    total = {}
    for number, line in enumerate(lines, 1):
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ExtractedError(f"{path}:{number}: capacitor line not understood: {line!r}")
        farads = value(fields[3], f"{path}:{number}")
        first, second = net(fields[1]), net(fields[2])
        if first == second:
            continue
        for name in (first, second):
            total[name] = total.get(name, 0.0) + farads * 1e15
    if not total:
        raise ExtractedError(f"{path} holds no wiring capacitance")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.measure.wiring")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        total = wiring_capacitance(arguments.netlist)
        missing = [name for name in arguments.nets if name not in total]
        if missing:
            raise ExtractedError(f"no capacitance on {', '.join(missing)} in {arguments.netlist}")
    except ExtractedError as error:
        print(f"mamtri.measure.wiring: {error}", file=sys.stderr)
        return 2
    for name in arguments.nets:
        print(f"{name}_wiring_ff = {total[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
