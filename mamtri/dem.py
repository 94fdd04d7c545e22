import argparse
import math
import os
import random
import re
import sys
from collections import Counter

from mamtri import files

SIGNAL_CELLS = 16
DUMMY_CELLS = 4
CELLS = SIGNAL_CELLS + DUMMY_CELLS
SUB_INTERVALS = 20
FULL_SCALE = SIGNAL_CELLS
DUMMY_AFTER = (1, 0, -1, 0)   # appended to every code of 0 and above
DUMMY_BEFORE = (0, 1, 0, -1)  # put in front of every negative code

# The four kinds of state change that every rotation step holds once
KINDS = ((0, 1), (1, 0), (0, -1), (-1, 0))

SYMBOL = {1: "+", 0: "0", -1: "-"}


class DemError(ValueError):
    pass


class StimulusError(DemError):
    pass


# CODE TO CELL STATES
def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise DemError(f"code {code!r} is not an integer")
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise DemError(f"code {code} is outside {-FULL_SCALE}..{FULL_SCALE}")
    return code


def vector(code):
    """The 20 elements that rotate over the cells in one sample."""
    check_code(code)
    if code >= 0:
        return (0,) * (FULL_SCALE - code) + (1,) * code + DUMMY_AFTER
    return DUMMY_BEFORE + (-1,) * -code + (0,) * (FULL_SCALE + code)


def direction(sample):
    """Rotation direction d of a sample: +1 on even samples, -1 on odd ones."""
    return 1 if sample % 2 == 0 else -1


def sample_states(code, sample):
    """Cell states in each of the 20 sub-intervals: cell i takes element (i + d j) mod 20 in sub-interval j."""
    elements = vector(code)
    step = direction(sample)
    return [tuple(elements[(cell + step * interval) % CELLS] for cell in range(CELLS))
            for interval in range(SUB_INTERVALS)]


def frames(codes):
    """Cell states of every sub-interval of a code sequence, sample after sample."""
    states = []
    for sample, code in enumerate(codes):
        states.extend(sample_states(code, sample))
    return states


def thermometer(code):
    """The 16 signal positions of a code as a string: k times + (or -) and the rest 0."""
    check_code(code)
    return SYMBOL[1 if code >= 0 else -1] * abs(code) + SYMBOL[0] * (FULL_SCALE - abs(code))


def controls(state):
    """Active-high switch controls (P, N, Z) of one cell state."""
    if isinstance(state, bool) or state not in SYMBOL:
        raise DemError(f"cell state {state!r} is not +1, 0 or -1")
    return (int(state == 1), int(state == -1), int(state == 0))


# STATE CHANGES
def changes(before, after):
    """Counter of state changes (from, to) between two sets of cell states."""
    if len(before) != len(after):
        raise DemError(f"{len(before)} cell states against {len(after)}")
    return Counter((old, new) for old, new in zip(before, after) if old != new)


def load_step(previous_code, code, previous_direction):
    """Changes from the last sub-interval of a sample to the first of the next, which loads a new code."""
    if previous_direction not in (1, -1):
        raise DemError(f"direction {previous_direction!r} is not +1 or -1")
    elements = vector(previous_code)
    last = tuple(elements[(cell + previous_direction * (SUB_INTERVALS - 1)) % CELLS] for cell in range(CELLS))
    return changes(last, vector(code))


def sample_changes(codes):
    """Number of state changes in each sample: its load step and its 19 rotation steps.

    The first sample has no predecessor, so its count holds the rotation steps only.
    """
    counts = []
    for sample, code in enumerate(codes):
        states = sample_states(code, sample)
        total = sum(sum(changes(before, after).values()) for before, after in zip(states, states[1:]))
        if sample:
            total += sum(load_step(codes[sample - 1], code, direction(sample - 1)).values())
        counts.append(total)
    return counts


def swaps(counter):
    """Direct changes between +1 and -1 in a Counter of changes."""
    return counter[(1, -1)] + counter[(-1, 1)]


def load_step_table():
    """Every code pair in both directions: {(previous, code, previous direction): Counter}."""
    codes = range(-FULL_SCALE, FULL_SCALE + 1)
    return {(first, second, step): load_step(first, second, step)
            for step in (1, -1) for first in codes for second in codes}


# STIMULI
def hold_every_code():
    return [code for code in range(-FULL_SCALE, FULL_SCALE + 1) for _ in range(2)]


def full_scale_ramp():
    rising = list(range(-FULL_SCALE, FULL_SCALE + 1))
    return rising + rising[-2::-1]


def large_steps(apart=12):
    """Every ordered code pair at least `apart` codes apart, loaded after an even and after an odd sample."""
    codes = []
    for first in range(-FULL_SCALE, FULL_SCALE + 1):
        for second in range(-FULL_SCALE, FULL_SCALE + 1):
            if abs(first - second) < apart:
                continue
            for step in (1, -1):
                # The first code must sit on a sample of rotation `step` right before the second
                codes.append(first)
                if direction(len(codes) - 1) != step:
                    codes.append(first)
                codes.append(second)
    return codes


def sine_modulator(samples=2048, period=32, amplitude=12.0, seed=20261220):
    """A fs/period sine through a second-order error-feedback modulator with a 33-level quantizer.

    The quantizer input carries uniform dither of +/-0.25 LSB from a fixed seed, so the file is the
    same on every run; the noise transfer is (1 - z^-1)^2.
    """
    generator = random.Random(seed)
    error, older = 0.0, 0.0
    codes = []
    for sample in range(samples):
        wanted = amplitude * math.sin(2 * math.pi * sample / period)
        into = wanted - 2 * error + older
        code = round(into + generator.uniform(-0.25, 0.25))
        if abs(code) > FULL_SCALE:
            raise DemError(f"modulator overload at sample {sample}: {code}")
        older, error = error, code - into
        codes.append(code)
    return codes


STIMULI = {
    "dem_hold_every_code": (hold_every_code, "every code from -16 to +16 held for two samples"),
    "dem_full_scale_ramp": (full_scale_ramp, "a full-scale ramp from -16 to +16 and back"),
    "dem_large_steps": (large_steps, "every ordered pair of codes 12 or more apart, loaded after an even "
                                     "and after an odd sample"),
    "dem_sine_fs32": (sine_modulator, "a fs/32 sine of amplitude 12 from a second-order delta-sigma "
                                      "modulator, dither seed 20261220, 2048 samples"),
}
SUFFIX = ".codes"
INTEGER = re.compile(r"^[-+]?[0-9]+$")


def stimulus_text(name):
    generator, about = STIMULI[name]
    lines = [f"# Thermometer-code stimulus: {about}",
             f"# generator: mamtri.dem.{generator.__name__} (python -m mamtri.dem stimuli); "
             "regenerate it, do not edit it",
             "# columns: sample, code, thermometer of the 16 signal positions"]
    lines += [f"{sample} {code} {thermometer(code)}" for sample, code in enumerate(generator())]
    return "\n".join(lines) + "\n"


def read_stimulus(path):
    """Codes of a stimulus file; a missing, empty or garbled file raises StimulusError."""
    try:
        text = files.read_text(path)
    except files.FileError as error:
        raise StimulusError(str(error)) from error

    codes = []
    named = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("#"):
            named = named or line.startswith("# generator: ")
            continue
        fields = line.split()
        if len(fields) != 3:
            raise StimulusError(f"{where}: expected sample, code and thermometer, got {line!r}")
        if not (INTEGER.match(fields[0]) and INTEGER.match(fields[1])):
            raise StimulusError(f"{where}: sample and code must be integers, got {line!r}")
        sample, code = int(fields[0]), int(fields[1])
        if sample != len(codes):
            raise StimulusError(f"{where}: sample {sample} where {len(codes)} was expected")
        try:
            check_code(code)
        except DemError as error:
            raise StimulusError(f"{where}: {error}") from None
        if fields[2] != thermometer(code):
            raise StimulusError(f"{where}: thermometer {fields[2]} does not match code {code}")
        codes.append(code)
    if not named:
        raise StimulusError(f"{path} names no generator (a '# generator: ' line)")
    if not codes:
        raise StimulusError(f"{path} holds no samples")
    return codes


# LOAD-STEP REPORT
def load_step_report():
    table = load_step_table()
    codes = range(-FULL_SCALE, FULL_SCALE + 1)
    lines = ["# DEM load steps",
             "",
             "Generated by `python -m mamtri.dem report` (mamtri/dem.py); regenerate it, do not edit it.",
             "",
             "State changes between the last sub-interval of a sample holding the row's code and the first "
             "sub-interval of the next sample, which loads the column's code. A constant code gives 4.", ""]
    for step, name in ((1, "even (d = +1)"), (-1, "odd (d = -1)")):
        lines += [f"## Previous sample {name}", "",
                  "| from \\ to | " + " | ".join(str(code) for code in codes) + " |",
                  "|---" * (len(codes) + 1) + "|"]
        for first in codes:
            cells = [str(sum(table[first, second, step].values())) for second in codes]
            lines.append(f"| {first} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Direct swaps between +1 and -1", "",
              "Each row lists the codes that a load step from the row's code reaches with at least one cell "
              "changing directly between +1 and -1, and the most such cells in one step.", "",
              "| from | previous d | to | most swaps |", "|---|---|---|---|"]
    for first in codes:
        for step in (1, -1):
            reached = [second for second in codes if swaps(table[first, second, step])]
            if reached:
                most = max(swaps(table[first, second, step]) for second in reached)
                lines.append(f"| {first} | {step:+d} | {ranges(reached)} | {most} |")
    return "\n".join(lines) + "\n"


def ranges(values):
    """Sorted integers as runs: [1, 2, 3, 7] -> '1..3, 7'."""
    runs = []
    for value in sorted(values):
        if runs and value == runs[-1][1] + 1:
            runs[-1][1] = value
        else:
            runs.append([value, value])
    return ", ".join(str(low) if low == high else f"{low}..{high}" for low, high in runs)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.dem")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimuli", help="write the thermometer-code stimuli")
    write.add_argument("--out", default="tests/cases")
    report = commands.add_parser("report", help="write the load-step report")
    report.add_argument("--out", default="doc/dem_load_steps.md")
    counting = commands.add_parser("check", help="read stimulus files and count their state changes")
    counting.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "stimuli":
            if not os.path.exists(arguments.out):
                raise DemError(f"no folder {arguments.out}")
            if not os.path.isdir(arguments.out):
                raise DemError(f"--out {arguments.out} is a file, not a folder")
            for name in STIMULI:
                files.write_atomic(os.path.join(arguments.out, name + SUFFIX), stimulus_text(name))
                print(f"mamtri.dem: wrote {os.path.join(arguments.out, name + SUFFIX)}")
        elif arguments.command == "report":
            files.write_atomic(arguments.out, load_step_report())
            print(f"mamtri.dem: wrote {arguments.out}")
        else:
            return check(arguments.files)
    except (DemError, files.FileError) as error:
        print(f"mamtri.dem: {error}", file=sys.stderr)
        return 2
    return 0


def check(paths):
    """State changes a sample of every file; each bad file is reported and the others are still checked."""
    bad = 0
    for path in paths:
        try:
            codes = read_stimulus(path)
            if len(codes) < 2:
                raise StimulusError(f"{path}: 1 sample, code {codes[0]}, so no sample-to-sample change to count")
        except DemError as error:
            print(f"mamtri.dem: {error}", file=sys.stderr)
            bad += 1
            continue
        counts = sample_changes(codes)[1:]
        print(f"{path}: {len(codes)} samples, codes {min(codes)} to {max(codes)}, "
              f"{min(counts)} to {max(counts)} state changes a sample after the first")
    if bad:
        print(f"mamtri.dem: {bad} of {len(paths)} files could not be checked", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
