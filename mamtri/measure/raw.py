import math
import re
from dataclasses import dataclass, field
from functools import cached_property

from mamtri import files

NUMBER = re.compile(r"^[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)$", re.IGNORECASE)
HEADERS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option", "options"}
REQUIRED = {"title": "Title", "plotname": "Plotname", "flags": "Flags", "no. variables": "No. Variables", "no. points": "No. Points"}


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list  # as written, ngspice writes them in lower case
    types: list
    values: list = field(default_factory=list)  # one list of points per variable
    source: str = "<raw>"
    checked: set = field(default_factory=set, repr=False)  # vectors already found finite

    @property
    def complex(self):
        return self.flags == "complex"

    @property
    def points(self):
        return len(self.values[0]) if self.values else 0

    def __contains__(self, name):
        return name.lower() in self.index

    def vector(self, name):
        try:
            return self.values[self.index[name.lower()]]
        except KeyError:
            raise KeyError(f"no vector {name} in plot {self.name!r}") from None

    def finite(self, name):
        """A vector whose every value is finite; a nan or inf raises RawError naming the file, plot, vector and point."""
        values = self.vector(name)
        if name.lower() in self.checked:
            return values
        for point, value in enumerate(values):
            if not math.isfinite(abs(value)):
                scale = self.values[0][point]
                at = ""
                if self.points > 1 and self.index[name.lower()] and math.isfinite(abs(scale)):
                    at = f" ({self.names[0]} = {scale:.6g})"
                raise RawError(f"{self.source}: plot {self.name!r} vector {name} is {value} at point {point}{at}")
        self.checked.add(name.lower())
        return values

    @cached_property
    def index(self):
        return {name.lower(): number for number, name in enumerate(self.names)}


def number(text, where):
    if not NUMBER.match(text):
        raise RawError(f"{where}: {text!r} is not a number")
    return float(text)


def value(text, complex_values, where):
    if complex_values:
        parts = text.split(",")
        if len(parts) != 2:
            raise RawError(f"{where}: {text!r} is not a complex value (real,imaginary)")
        return complex(number(parts[0], where), number(parts[1], where))
    if "," in text:
        raise RawError(f"{where}: {text!r} is complex in a real plot")
    return number(text, where)


def count(text, key, where):
    if not text.isdigit():
        raise RawError(f"{where}: {key} {text!r} is not a count")
    return int(text)


class Reader:
    def __init__(self, text, source):
        self.lines = text.splitlines()
        self.source = source
        self.position = 0

    def where(self, position=None):
        return f"{self.source}:{(self.position if position is None else position) + 1}"

    def next_line(self, context=""):
        if self.position >= len(self.lines):
            raise RawError(f"{self.source}: file ends {context}")
        line = self.lines[self.position]
        self.position += 1
        return line

    def skip_blank(self):
        while self.position < len(self.lines) and not self.lines[self.position].strip():
            self.position += 1
        return self.position < len(self.lines)

    def plots(self):
        found = []
        while self.skip_blank():
            found.append(self.plot())
        if not found:
            raise RawError(f"{self.source}: no plot in the file")
        return found

    # HEADER
    @staticmethod
    def header_line(line):
        key, colon, _ = line.partition(":")
        return bool(colon) and key.strip().lower() in HEADERS

    def header(self):
        start = self.position
        fields = {}
        while True:
            line = self.next_line("inside a plot header")
            key, colon, rest = line.partition(":")
            key = key.strip().lower()
            if key in ("variables", "values", "binary", "dimensions") and colon:
                break
            if not colon or key not in HEADERS:
                raise RawError(f"{self.where(self.position - 1)}: not a header line: {line!r}")
            if key in fields:
                raise RawError(f"{self.where(self.position - 1)}: {key!r} given twice in one plot header")
            fields[key] = rest.strip()
        if key == "binary":
            raise RawError(f"{self.where(self.position - 1)}: binary raw file, write it with 'set filetype=ascii'")
        if key == "dimensions":
            raise RawError(f"{self.where(self.position - 1)}: multi-dimensional vectors are not read")
        if key == "values":
            raise RawError(f"{self.where(self.position - 1)}: Values come before the Variables list")
        missing = [name for name in REQUIRED if name not in fields]
        if missing:
            raise RawError(f"{self.where(start)}: plot header lacks {', '.join(REQUIRED[name] for name in missing)}")
        return fields

    def block_values(self, block, plot, point):
        # float() alone would also take digit underscores, which no simulator writes
        try:
            if "_" not in "".join(block):
                if not plot.complex:
                    return [float(line) for line in block]
                pairs = [line.split(",") for line in block]
                if all(len(pair) == 2 for pair in pairs):
                    return [complex(float(real), float(imaginary)) for real, imaginary in pairs]
        except ValueError:
            pass

        # slow path, only to name the fault
        for offset, line in enumerate(block):
            where = self.where(self.position + offset)
            words = line.split()
            if len(words) != 1:
                raise RawError(f"{where}: point {point} of plot {plot.name!r} has {offset + 1} values, expected {len(plot.names)}")
            value(words[0], plot.complex, where)
        raise RawError(f"{self.where()}: point {point} of plot {plot.name!r} not understood")

    def plot(self):
        fields = self.header()
        flags = [word.lower() for word in fields["flags"].split()]
        kinds = [word for word in flags if word in ("real", "complex")]
        if len(kinds) != 1 or any(word not in ("real", "complex", "padded", "unpadded") for word in flags):
            raise RawError(f"{self.source}: plot {fields['plotname']!r} has flags {fields['flags']!r}, expected real or complex")
        variables = count(fields["no. variables"], "No. Variables", self.source)
        points = count(fields["no. points"], "No. Points", self.source)
        if variables == 0:
            raise RawError(f"{self.source}: plot {fields['plotname']!r} has no variables")
        plot = Plot(title=fields["title"], name=fields["plotname"], flags=kinds[0], names=[], types=[], source=self.source)

        # VARIABLES
        seen = set()
        for expected in range(variables):
            where = self.where()
            words = self.next_line(f"in the Variables list of plot {plot.name!r}").split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawError(f"{where}: variable {expected} of {variables} expected, found {' '.join(words)!r}")
            if int(words[0]) != expected:
                raise RawError(f"{where}: variable {words[0]} where {expected} was expected")
            if words[1].lower() in seen:
                raise RawError(f"{where}: variable {words[1]} is listed twice")
            seen.add(words[1].lower())
            plot.names.append(words[1])
            plot.types.append(words[2])
        where = self.where()
        line = self.next_line(f"before the Values of plot {plot.name!r}")
        if line.strip().lower() == "binary:":
            raise RawError(f"{where}: binary raw file, write it with 'set filetype=ascii'")
        if line.strip().lower() != "values:":
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                raise RawError(f"{where}: plot {plot.name!r} lists more variables than No. Variables ({variables})")
            raise RawError(f"{where}: 'Values:' expected, found {line!r}")

        # VALUES
        rows = []
        for point in range(points):
            if not self.skip_blank() or self.header_line(self.lines[self.position]):
                raise RawError(f"{self.source}: Values of plot {plot.name!r} end after {point} of {points} points")
            where = self.where()
            words = self.next_line().split()
            if len(words) == 1 and point > 0:
                raise RawError(f"{where}: point {point - 1} of plot {plot.name!r} has more than {variables} values")
            if len(words) != 2 or not words[0].isdigit():
                raise RawError(f"{where}: point {point} of plot {plot.name!r} expected, found {' '.join(words)!r}")
            if int(words[0]) != point:
                raise RawError(f"{where}: point {words[0]} where {point} was expected in plot {plot.name!r}")
            block = self.lines[self.position:self.position + variables - 1]
            row = [value(words[1], plot.complex, where)] + self.block_values(block, plot, point)
            if len(block) < variables - 1:
                raise RawError(f"{self.source}: Values of plot {plot.name!r} end inside point {point}")
            self.position += len(block)
            rows.append(row)
        plot.values = [list(column) for column in zip(*rows)] if rows else [[] for _ in range(variables)]

        # what follows must be a new plot
        if self.skip_blank():
            line = self.lines[self.position]
            if not self.header_line(line):
                raise RawError(f"{self.where()}: plot {plot.name!r} has more values than {points} points of {variables} variables: {line.strip()!r}")
        return plot


def parse(text, source="<raw>"):
    return Reader(text, source).plots()


def read(path):
    try:
        text = files.read_text(path)
    except files.FileError as error:
        raise RawError(str(error)) from error
    return parse(text, str(path))
