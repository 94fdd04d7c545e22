import csv
import itertools
import math
import re

from mamtri import files

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class SweepError(RuntimeError):
    pass


# NUMBERS AND POINTS
def number(text):
    """A SPICE number with an optional scale letter (25p, -0.1, 2.0, 1meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SweepError(f"{text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(f"{float(match.group(1)) * scale:.9g}")


def parse_at(options):
    """The --at options of signoff sim, NAME=V1,V2,..., as a dict of name to values in their order."""
    sweep = {}
    for option in options:
        name, equals, values = option.partition("=")
        if not equals or not name or not values:
            raise SweepError(f"--at {option!r} is not NAME=VALUES")
        if name in sweep:
            raise SweepError(f"--at names {name} twice")
        sweep[name] = [number(value) for value in values.split(",")]
        if len(set(sweep[name])) != len(sweep[name]):
            raise SweepError(f"--at {name} repeats a value")
    return sweep


def points(sweep):
    """Every combination of a sweep, as dicts, in the order signoff runs them."""
    names = list(sweep)
    return [dict(zip(names, values)) for values in itertools.product(*sweep.values())]


def key(corner, point):
    return corner, tuple(sorted(point.items()))


def place(where):
    """signoff's run label, 'tt edge=50p skew=-25p', as a key."""
    corner, *settings = where.split()
    point = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or name in point:
            raise SweepError(f"run label {where!r} is garbled")
        point[name] = number(value)
    return key(corner, point)


def spice(value):
    """A number as SPICE writes it, with a scale letter below 1 (25p, 1.75, 0)."""
    for letter in ("m", "u", "n", "p", "f"):
        if abs(value) < 1 and abs(value) >= SCALES[letter] * 0.9999999:
            return f"{value / SCALES[letter]:.6g}{letter}"
    return f"{value:.6g}"


def label(corner, point):
    return " ".join([corner, *(f"{name}={spice(value)}" for name, value in sorted(point.items()))])


# SIGNOFF OUTPUT
def text(path):
    try:
        return files.read_text(path)
    except files.FileError as error:
        raise SweepError(str(error)) from error


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        raise SweepError(f"{what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{what} {word!r} is not finite")
    return value


def read_values(path, row):
    """One row's values from a spec/values.csv of signoff sim, by run."""
    try:
        table = list(csv.reader(text(path).splitlines()))
    except csv.Error as error:
        raise SweepError(f"{path}: not a values table ({error})") from None
    if not table or table[0] != VALUES_HEADER:
        raise SweepError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for line, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise SweepError(f"{path}:{line}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        if fields[0] != row:
            continue
        where = place(fields[1])
        if where in found:
            raise SweepError(f"{path}:{line}: a second value at {fields[1]}")
        found[where] = finite(fields[2], f"{path}:{line}: value")
    return found


def read_printed(path, benches):
    """The figures that signoff sim printed for each run of the given benches, as text, by bench and run.

    A run that printed an error in place of its figures maps to that error as a string."""
    lines = text(path).splitlines()
    found = {}
    for line_number, line in enumerate(lines, 1):
        bench, _, rest = line.partition(" ")
        if bench not in benches:
            continue
        where, colon, printed = rest.partition(": ")
        if not colon:
            raise SweepError(f"{path}:{line_number}: no figures after the run label")
        run = (bench, place(where))
        if run in found:
            raise SweepError(f"{path}:{line_number}: {bench} at {where} printed twice")
        figures = {}
        for item in printed.split(", "):
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                figures = printed
                break
            figures[name] = value
        found[run] = figures
    return found


def figure(printed, bench, corner, point, name):
    run = printed.get((bench, key(corner, point)))
    where = label(corner, point)
    if run is None:
        raise SweepError(f"no {bench} run at {where}")
    if isinstance(run, str):
        raise SweepError(f"{bench} at {where} failed: {run}")
    if name not in run:
        raise SweepError(f"{bench} at {where} printed no {name}")
    if ".." in run[name]:
        raise SweepError(f"{bench} at {where} printed {name} more than once ({run[name]})")
    return finite(run[name], f"{bench} at {where}: {name} =")
