import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mamtri.measure import raw

BAND = 0.01  # of the unit current
FINAL_WINDOW = 0.5e-9  # the settled value is the mean over the last part of each state
QUIET = 1e-6  # of VSW; a control this close to a rail is at rest, and the output moves as soon as it leaves
TSUB = 3.125e-9
CHARGE_LEAD = 0.5e-9  # the transition charge is counted from this long before the 50% point
CONTROLS = {"v(swp)": "+1", "v(swn)": "-1", "v(swz)": "0"}
KEEPERS = ["v(kp)", "v(kn)", "v(kz)"]  # keeper gate lines, each the complement of its control
OUTPUTS = {"OUTP": "i(vsensep)", "OUTN": "i(vsensen)"}


class SettleError(RuntimeError):
    pass


@dataclass
class Edge:
    time: float  # 50% point of the incoming control
    before: str
    after: str
    end: float
    settle: dict  # output to settling time
    final: dict  # output to settled current


def crossings(time, wave, level):
    """Times where wave falls through level, interpolated."""
    below = wave < level
    found = []
    for index in np.nonzero(~below[:-1] & below[1:])[0]:
        fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def mean(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than two points between {start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def integral(time, wave, start, stop):
    """Trapezoid integral of the sampled wave over exactly start to stop, its ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise SettleError(f"the window from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns runs outside the trace "
                          f"({time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, times))


def settling_time(time, wave, start, end, final, band):
    """Last time after start that wave leaves final +/- band, before end, counted from start."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    outside = np.abs(wave[inside] - final) > band
    # A point from which the wave moves by more than the band to the next one is not settled either.
    # Trapezoidal ringing can alternate that way while every point stays inside the band.
    outside[:-1] |= np.abs(np.diff(wave[inside])) > band
    if not outside.any():
        return 0.0
    last = inside[np.nonzero(outside)[0][-1]]
    if last + 1 >= len(time) or time[last + 1] > end:
        return end - start
    error_now = abs(wave[last] - final)
    error_next = abs(wave[last + 1] - final)
    if error_now <= band:
        return time[last + 1] - start
    fraction = (error_now - band) / (error_now - error_next) if error_now != error_next else 0.0
    return max(time[last] + fraction * (time[last + 1] - time[last]) - start, 0.0)


def state_at(controls, index, level):
    low = [state for name, state in CONTROLS.items() if controls[name][index] < level]
    if len(low) != 1:
        return None
    return low[0]


def measure(plot):
    missing = [name for name in ["time", *CONTROLS, *KEEPERS, *OUTPUTS.values(), "v(vsw)"] if name not in plot]
    if missing:
        raise SettleError(f"plot {plot.name!r} lacks {', '.join(missing)}")
    if plot.complex:
        raise SettleError(f"plot {plot.name!r} holds complex values")

    def read(name):
        return np.asarray(plot.finite(name), dtype=float)

    time = read("time")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise SettleError("time is not rising")
    controls = {name: read(name) for name in CONTROLS}
    keepers = [read(name) for name in KEEPERS]
    currents = {output: read(name) for output, name in OUTPUTS.items()}
    rail = read("v(vsw)")
    level = 0.5 * float(np.median(rail))
    if level <= 0:
        raise SettleError("VSW is not positive")

    # EDGES
    events = sorted((moment, CONTROLS[name]) for name in CONTROLS for moment in crossings(time, controls[name], level))
    if not events:
        raise SettleError("no control falls through half of VSW")
    first = state_at(controls, 0, level)
    if first is None:
        raise SettleError("no single control is low at the start")
    # A state rests while every control and keeper line is at a rail and exactly one control is low.
    # It ends where the next change starts to move any of them, so the settled value and the settling
    # search never see the next edge; a keeper turns off before its switch moves. An overlap (two low)
    # or a gap (none low) that holds still is no rest of a state.
    lows = [np.abs(wave) < QUIET * rail for wave in controls.values()]
    at_rail = [(np.abs(wave) < QUIET * rail) | (np.abs(wave - rail) < QUIET * rail) for wave in [*controls.values(), *keepers]]
    quiet = np.all(at_rail, axis=0) & (np.sum(lows, axis=0) == 1)
    edges = []
    before = first
    for number, (moment, after) in enumerate(events):
        following = events[number + 1][0] if number + 1 < len(events) else np.inf
        # The rest is the longest still stretch before the next change. Keeper lines move just before
        # and after their switches, and with no break between the two edges they leave single still
        # points around each edge.
        still = np.nonzero(quiet & (time > moment) & (time < following))[0]
        if not len(still):
            raise SettleError(f"the controls and keeper lines never rest after {moment * 1e9:.3f} ns")
        runs = np.split(still, np.nonzero(np.diff(still) > 1)[0] + 1)
        longest = max(runs, key=lambda run: time[run[-1]] - time[run[0]])
        start, end = time[longest[0]], time[longest[-1]]
        if end - moment < 2 * FINAL_WINDOW or end - start < FINAL_WINDOW:
            raise SettleError(f"the state after {moment * 1e9:.3f} ns rests for {(end - start) * 1e9:.3f} ns and lasts "
                              f"{(end - moment) * 1e9:.3f} ns, too short to settle")
        final = {output: mean(time, wave, end - FINAL_WINDOW, end) for output, wave in currents.items()}
        edges.append(Edge(moment, before, after, end, {}, final))
        before = after

    # UNIT CURRENT
    on = [edge.final["OUTP"] for edge in edges if edge.after == "+1"] + [edge.final["OUTN"] for edge in edges if edge.after == "-1"]
    if not any(edge.after == "+1" for edge in edges) or not any(edge.after == "-1" for edge in edges):
        raise SettleError("the sequence needs a +1 and a -1 state")
    unit = float(np.mean(on))
    if unit <= 0:
        raise SettleError(f"unit current {unit} is not positive")
    band = BAND * unit

    # SETTLING
    for edge in edges:
        for output, wave in currents.items():
            edge.settle[output] = settling_time(time, wave, edge.time, edge.end, edge.final[output], band)

    # TRANSITION CHARGE
    charges = {}
    for target, output in (("+1", "OUTP"), ("-1", "OUTN")):
        for number, edge in enumerate(edges):
            if edge.before == "0" and edge.after == target:
                previous = edges[number - 1].final[output] if number > 0 else mean(time, currents[output], edge.time - 2 * FINAL_WINDOW, edge.time - FINAL_WINDOW)
                start, stop = edge.time - CHARGE_LEAD, edge.time + TSUB
                # A state of exactly Tsub is allowed, so the next 50% point may fall on the end of the window.
                limit = edges[number + 1].time if number + 1 < len(edges) else time[-1]
                if stop > limit + 1e-15:
                    raise SettleError(f"the charge window of the 0 to {target} edge at {edge.time * 1e9:.3f} ns runs "
                                      f"{TSUB * 1e9:.3f} ns, past the next edge or the end at {limit * 1e9:.3f} ns")
                # The ideal step is integrated exactly. On the time points, a trapezoid spreads it over the
                # step before the 50% point and moves each charge by up to half a step of unit current.
                ideal = previous * (edge.time - start) + edge.final[output] * (stop - edge.time)
                charges[target] = integral(time, currents[output], start, stop) - ideal
                break
    asymmetry = None
    if len(charges) == 2:
        asymmetry = 100 * abs(charges["+1"] - charges["-1"]) / (unit * TSUB)
    return edges, unit, charges, asymmetry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.measure.settling")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--file", default="settle.data")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("mamtri.measure.settling: no folder (give --folder or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = Path(arguments.folder) / arguments.file
    try:
        plots = [plot for plot in raw.read(path) if plot.name.lower().startswith("transient")]
        if len(plots) != 1:
            raise SettleError(f"{len(plots)} transient plots, expected one")
        edges, unit, charges, asymmetry = measure(plots[0])
    except raw.RawError as error:
        print(f"mamtri.measure.settling: {error}", file=sys.stderr)
        return 2
    except SettleError as error:
        print(f"mamtri.measure.settling: {path}: {error}", file=sys.stderr)
        return 2

    worst = max(edges, key=lambda edge: max(edge.settle.values()))
    for edge in edges:
        times = ", ".join(f"{output} {value * 1e9:.3f} ns" for output, value in edge.settle.items())
        print(f"edge {edge.before} to {edge.after} at {edge.time * 1e9:.3f} ns: {times}")
    print(f"t_settle_ns = {max(worst.settle.values()) * 1e9:.6g}")
    print(f"i_unit_ua = {unit * 1e6:.6g}")
    if asymmetry is not None:
        print(f"q_asym_pct = {asymmetry:.6g}")
        print(f"charge 0 to +1 {charges['+1'] * 1e15:.4f} fC, 0 to -1 {charges['-1'] * 1e15:.4f} fC")
    else:
        print("mamtri.measure.settling: the sequence has no 0 to +1 and 0 to -1 pair, so no charge asymmetry", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
