import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mamtri.measure import raw, settling

ROOT = Path(__file__).resolve().parents[1]

# SYNTHETIC BENCH
STEP = 5e-12
EDGE = 50e-12
VSW = 1.9
UNIT = 20e-6
HOLD = 5e-9
START = 1e-9
LOW = {"+1": "v(swp)", "-1": "v(swn)", "0": "v(swz)"}
KEEPER = {"v(swp)": "v(kp)", "v(swn)": "v(kn)", "v(swz)": "v(kz)"}
NAMES = ["time", "i(vsensep)", "i(vsensen)", "v(swp)", "v(swn)", "v(swz)", "v(kp)", "v(kn)", "v(kz)", "v(vsw)"]
BENCH_ORDER = ["0", "+1", "-1", "0", "-1", "+1", "0"]
FAST, SLOW = 0.1e-9, 0.25e-9
LEAD = EDGE / 2 + EDGE  # the incoming keeper starts to rise this long before a boundary


def write_raw(path, vectors, names=NAMES):
    """An ascii raw file laid out as ngspice writes one transient plot."""
    points = len(vectors["time"])
    lines = ["Title: synthetic settle", "Date: Sun Dec 20 13:22:12  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'current' if name.startswith('i(') else 'voltage'}"
              for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def boundaries(order, holds=None):
    holds = holds or [HOLD] * len(order)
    return [START + sum(holds[:index]) for index in range(1, len(order))], START + sum(holds)


def ramp(time, middle):
    return np.clip((time - middle) / EDGE + 0.5, 0.0, 1.0)


def bench(order=BENCH_ORDER, holds=None, taus=FAST, levels=None, skew=0.0, keep_gap=0.0):
    """Controls that hand over at each boundary, the incoming 50% point skew/2 before it and the
    outgoing one skew/2 after it (a negative skew is a gap), and outputs that move from level to
    level as first-order steps from each boundary. taus is one time constant, or a list with one
    {output: tau} per boundary. Each keeper line is the complement of its control, rising to end
    keep_gap before its control starts to fall and falling from keep_gap after its control has
    risen, as in the settle testbench."""
    edges, stop = boundaries(order, holds)
    time = np.round(np.arange(0.0, stop + STEP / 2, STEP), 15)
    vectors = {"time": time, "v(vsw)": np.full_like(time, VSW)}
    for state, name in LOW.items():
        wave = np.full_like(time, 0.0 if order[0] == state else VSW)
        keeper = VSW - wave
        for moment, before, after in zip(edges, order, order[1:]):
            if after == state:
                wave = wave * (1 - ramp(time, moment - skew / 2))
                keeper = keeper + (VSW - keeper) * ramp(time, moment - skew / 2 - EDGE - keep_gap)
            elif before == state:
                wave = wave + (VSW - wave) * ramp(time, moment + skew / 2)
                keeper = keeper * (1 - ramp(time, moment + skew / 2 + EDGE + keep_gap))
        vectors[name] = wave
        vectors[KEEPER[name]] = keeper
    levels = levels or {"i(vsensep)": {"+1": UNIT}, "i(vsensen)": {"-1": UNIT}}
    for name, on in levels.items():
        target = [on.get(state, 0.0) for state in order]
        wave = np.full_like(time, target[0])
        for number, moment in enumerate(edges):
            tau = taus if np.isscalar(taus) else taus[number].get(name, FAST)
            after = time >= moment - 1e-16
            start = wave[np.argmax(after)]
            wave[after] = target[number + 1] + (start - target[number + 1]) * np.exp(-(time[after] - moment) / tau)
        vectors[name] = wave
    return vectors


def measure(path):
    plots = raw.read(path)
    return settling.measure(plots[0])


def worst(edges):
    return max(max(edge.settle.values()) for edge in edges)


def run_main(folder):
    return settling.main(["--folder", str(folder)])


# EXPONENTIAL SETTLE
ON = {"OUTP": "+1", "OUTN": "-1"}


@pytest.mark.parametrize("target", [1.0e-9, 1.15e-9, 1.25e-9])
def test_exponential_settle_is_tau_ln_100(tmp_path, target):
    tau = target / math.log(100)
    edges, unit, _, _ = measure(write_raw(tmp_path / "settle.data", bench(taus=tau)))
    assert unit == pytest.approx(UNIT, rel=1e-6)
    assert worst(edges) == pytest.approx(target, rel=0.02)
    for edge in edges:
        for output, value in edge.settle.items():
            moved = (edge.before == ON[output]) != (edge.after == ON[output])
            assert value == (pytest.approx(target, rel=0.02) if moved else 0.0)


def test_limit_of_the_row_lies_between_the_two_cases(tmp_path):
    under = measure(write_raw(tmp_path / "under.data", bench(taus=1.15e-9 / math.log(100))))[0]
    past = measure(write_raw(tmp_path / "past.data", bench(taus=1.25e-9 / math.log(100))))[0]
    assert worst(under) < 1.2e-9 < worst(past)


def test_step_inside_the_band_settles_at_once(tmp_path):
    levels = {"i(vsensep)": {"+1": UNIT, "0": 0.005 * UNIT}, "i(vsensen)": {"-1": UNIT}}
    edges = measure(write_raw(tmp_path / "settle.data", bench(taus=0.5e-9, levels=levels)))[0]
    assert (edges[2].before, edges[2].after) == ("-1", "0")
    assert edges[2].settle["OUTP"] == 0.0
    assert edges[2].settle["OUTN"] == pytest.approx(0.5e-9 * math.log(100), rel=0.02)


@pytest.mark.xfail(strict=True, reason="the settled value is the mean over the end of the state, so a tail slower "
                   "than the state moves the reference with it and reads as settled")
def test_tail_slower_than_the_state_is_seen(tmp_path):
    vectors = bench()
    edges, _ = boundaries(BENCH_ORDER)
    time = vectors["time"]
    after = (time >= edges[0] - 1e-16) & (time < edges[1])
    vectors["i(vsensep)"][after] -= 0.015 * UNIT * np.exp(-(time[after] - edges[0]) / 10e-9)
    first = measure(write_raw(tmp_path / "settle.data", vectors))[0][0]
    # The tail stays outside 1% of the unit for 10 ns ln(1.5), about 4 ns.
    assert first.settle["OUTP"] > 4e-9


# TRAPEZOIDAL RINGING
def ringing(vectors, state_number, name, amplitude):
    """Point-to-point alternation of +/- amplitude from 1 ns after a boundary to the next one."""
    edges, _ = boundaries(BENCH_ORDER)
    time = vectors["time"]
    inside = (time > edges[state_number - 1] + 1e-9) & (time < edges[state_number])
    sign = np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    vectors[name] = vectors[name] + np.where(inside, sign * amplitude * UNIT, 0.0)
    return vectors


def ringing_edge(tmp_path, amplitude):
    edges = measure(write_raw(tmp_path / "settle.data", ringing(bench(), 2, "i(vsensen)", amplitude)))[0]
    assert (edges[1].before, edges[1].after) == ("+1", "-1")
    return edges[1], worst(edges)


@pytest.mark.parametrize("amplitude", [0.02, 0.011])
def test_ringing_outside_the_band_never_settles(tmp_path, amplitude):
    edge, figure = ringing_edge(tmp_path, amplitude)
    assert edge.settle["OUTN"] == pytest.approx(edge.end - edge.time, abs=1e-15)
    assert figure == pytest.approx(HOLD - LEAD, abs=1e-15)


def test_ringing_with_steps_past_the_band_never_settles(tmp_path):
    # Every point lies within 1% of the mean, but the wave moves by 1.4% of the unit from one point to the next.
    edge, figure = ringing_edge(tmp_path, 0.007)
    assert edge.settle["OUTN"] == pytest.approx(edge.end - edge.time, abs=1e-15)
    assert figure == pytest.approx(HOLD - LEAD, abs=1e-15)


def test_ringing_with_steps_inside_the_band_settles(tmp_path):
    edge, figure = ringing_edge(tmp_path, 0.004)
    assert edge.settle["OUTN"] == pytest.approx(FAST * math.log(100), rel=0.02)
    assert figure == pytest.approx(FAST * math.log(100), rel=0.02)


# WORST EDGE AND OUTPUT
# Both outputs move on the first and the last edge of this order.
SWING_ORDER = ["+1", "-1", "0", "+1", "-1", "0", "-1", "+1"]


@pytest.mark.parametrize("slow_edge", [0, 6])
@pytest.mark.parametrize("slow_output", ["OUTP", "OUTN"])
def test_worst_edge_and_output_are_picked(tmp_path, slow_edge, slow_output):
    taus = [{} for _ in SWING_ORDER[1:]]
    taus[slow_edge][settling.OUTPUTS[slow_output]] = SLOW
    edges = measure(write_raw(tmp_path / "settle.data", bench(SWING_ORDER, taus=taus)))[0]
    assert edges[slow_edge].settle[slow_output] == pytest.approx(SLOW * math.log(100), rel=0.02)
    assert worst(edges) == edges[slow_edge].settle[slow_output]
    others = [value for number, edge in enumerate(edges) for output, value in edge.settle.items() if (number, output) != (slow_edge, slow_output)]
    assert max(others) == pytest.approx(FAST * math.log(100), rel=0.02)


@pytest.mark.parametrize("outp, outn", [(SLOW, 0.2e-9), (0.2e-9, SLOW)])
@pytest.mark.parametrize("first, last", [(1.1, 1.0), (1.0, 1.1)])
def test_worst_of_both_outputs_on_two_edges(tmp_path, capsys, outp, outn, first, last):
    taus = [{} for _ in SWING_ORDER[1:]]
    taus[0] = {"i(vsensep)": outp * first, "i(vsensen)": outn * first}
    taus[6] = {"i(vsensep)": outn * last, "i(vsensen)": outp * last}
    write_raw(tmp_path / "settle.data", bench(SWING_ORDER, taus=taus))
    assert run_main(tmp_path) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(printed["t_settle_ns"]) == pytest.approx(SLOW * max(first, last) * math.log(100) * 1e9, rel=0.02)


# TRANSITION CHARGE
RISE_TAU, DECAY_TAU = 0.05e-9, 0.3e-9


def overshoot(vectors, state_number, name, share):
    """Adds a smooth bump share UNIT (exp(-t / RISE_TAU) - exp(-t / DECAY_TAU)) from the boundary into
    state_number of the bench order. It starts from zero, so the sampling adds no step of its own."""
    edges, _ = boundaries(BENCH_ORDER)
    time = vectors["time"]
    after = time >= edges[state_number - 1] - 1e-16
    since = time[after] - edges[state_number - 1]
    vectors[name][after] += share * UNIT * (np.exp(-since / DECAY_TAU) - np.exp(-since / RISE_TAU))
    return vectors


def hand_charge(share):
    window = settling.TSUB
    return share * UNIT * (DECAY_TAU * (1 - math.exp(-window / DECAY_TAU)) - RISE_TAU * (1 - math.exp(-window / RISE_TAU)))


@pytest.mark.parametrize("plus, minus", [(0.05, 0.02), (0.02, 0.05), (0.04, -0.03), (-0.03, 0.04), (-0.01, -0.06)])
def test_charge_asymmetry_against_hand_integral(tmp_path, plus, minus):
    vectors = overshoot(overshoot(bench(), 1, "i(vsensep)", plus), 4, "i(vsensen)", minus)
    _, _, charges, asymmetry = measure(write_raw(tmp_path / "settle.data", vectors))
    _, _, plain, _ = measure(write_raw(tmp_path / "plain.data", bench()))
    assert charges["+1"] - plain["+1"] == pytest.approx(hand_charge(plus), rel=0.01, abs=0)
    assert charges["-1"] - plain["-1"] == pytest.approx(hand_charge(minus), rel=0.01, abs=0)
    hand = 100 * abs(hand_charge(plus) - hand_charge(minus)) / (UNIT * settling.TSUB)
    assert asymmetry == pytest.approx(hand, rel=0.01)


def test_equal_transitions_have_no_asymmetry(tmp_path):
    _, _, charges, asymmetry = measure(write_raw(tmp_path / "settle.data", bench()))
    # A first-order step lags the ideal one by UNIT tau, give or take half a sample of the step.
    assert charges["+1"] == pytest.approx(-UNIT * FAST, abs=UNIT * STEP)
    assert charges["-1"] == pytest.approx(charges["+1"], rel=1e-6, abs=0)
    assert asymmetry == pytest.approx(0.0, abs=1e-6)


# Charges are some fC, far below pytest.approx's default absolute tolerance of 1e-12, so every
# comparison of a charge sets abs=0.
def first_order_charge(tau):
    """Charge of a first-order step against the ideal step at the same instant, over one Tsub."""
    return -UNIT * tau * (1 - math.exp(-settling.TSUB / tau))


@pytest.mark.parametrize("offset", [0.0, 0.3 * STEP, 0.5 * STEP, 0.9 * STEP])
def test_ideal_step_is_integrated_exactly(tmp_path, offset):
    # Offset 0 puts every 50% point on a time point, the others between two. Integrating the ideal
    # step on the time points moved each charge by up to UNIT STEP / 2, 2.5% of this one.
    holds = [HOLD + offset] + [HOLD] * (len(BENCH_ORDER) - 1)
    _, _, charges, asymmetry = measure(write_raw(tmp_path / "settle.data", bench(holds=holds)))
    assert charges["+1"] == pytest.approx(first_order_charge(FAST), rel=1e-3, abs=0)
    assert charges["-1"] == pytest.approx(first_order_charge(FAST), rel=1e-3, abs=0)
    assert asymmetry == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("plus, minus", [(FAST, SLOW), (SLOW, FAST)])
def test_unequal_charges_against_hand_figures(tmp_path, plus, minus):
    taus = [{}] * (len(BENCH_ORDER) - 1)
    taus[0], taus[3] = {"i(vsensep)": plus}, {"i(vsensen)": minus}  # the 0 to +1 and 0 to -1 edges
    _, _, charges, asymmetry = measure(write_raw(tmp_path / "settle.data", bench(taus=taus)))
    assert charges["+1"] == pytest.approx(first_order_charge(plus), rel=1e-3, abs=0)
    assert charges["-1"] == pytest.approx(first_order_charge(minus), rel=1e-3, abs=0)
    hand = 100 * abs(first_order_charge(plus) - first_order_charge(minus)) / (UNIT * settling.TSUB)
    assert asymmetry == pytest.approx(hand, rel=1e-3)


def test_integral_over_a_window_between_time_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    # By hand: 1 to 2 on the rising and falling halves and 2 on the flat middle.
    assert settling.integral(time, wave, 0.5, 2.5) == pytest.approx(0.5 * (1 + 2) / 2 + 1 * 2 + 0.5 * (2 + 1) / 2)
    assert settling.integral(time, wave, 1.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 3.1)])
def test_integral_outside_the_trace_fails(start, stop):
    with pytest.raises(settling.SettleError, match="runs outside the trace"):
        settling.integral(np.array([0.0, 1.0, 2.0, 3.0]), np.zeros(4), start, stop)


def test_trace_that_starts_inside_the_charge_lead_fails(tmp_path, capsys):
    vectors = bench()
    keep = vectors["time"] >= START + HOLD - 0.4e-9  # the first 0 to +1 edge is at START + HOLD
    error = failing(tmp_path, capsys, {name: wave[keep] for name, wave in vectors.items()})
    assert "settle.data" in error


# FAILURES
def failing(tmp_path, capsys, vectors=None, names=NAMES, text=None):
    path = tmp_path / "settle.data"
    if text is not None:
        path.write_text(text)
    elif vectors is not None:
        write_raw(path, vectors, names)
    assert run_main(tmp_path) == 2
    return capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    names = [name for name in NAMES if name != "v(vsw)"]
    assert "lacks v(vsw)" in failing(tmp_path, capsys, bench(), names)
    with pytest.raises(settling.SettleError, match="lacks v\\(vsw\\)"):
        measure(tmp_path / "settle.data")


def test_garbled_file_fails(tmp_path, capsys):
    text = write_raw(tmp_path / "good.data", bench(holds=[2e-9] * 7)).read_text()
    garbled = text.replace("\t1.900000000000000e+00", "\t1.9x", 1)
    assert "is not a number" in failing(tmp_path, capsys, text=garbled)
    assert "end after" in failing(tmp_path, capsys, text=text[: len(text) // 2].rsplit("\n ", 1)[0])


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in failing(tmp_path, capsys)
    assert run_main(tmp_path / "none") == 2


def test_two_transient_plots_fail(tmp_path, capsys):
    text = write_raw(tmp_path / "one.data", bench(holds=[2e-9] * 7)).read_text()
    assert "2 transient plots" in failing(tmp_path, capsys, text=text + "\n" + text)


def test_sequence_without_plus_one_fails(tmp_path, capsys):
    vectors = bench(["0", "-1", "0", "-1"])
    assert "needs a +1 and a -1" in failing(tmp_path, capsys, vectors)


def test_controls_that_never_rest_fail(tmp_path, capsys):
    vectors = bench()
    vectors["v(swz)"] = vectors["v(swz)"] + 0.01 * VSW * (2 + np.sin(2 * np.pi * vectors["time"] / 1e-9))
    assert "never rest" in failing(tmp_path, capsys, vectors)


def test_short_state_fails(tmp_path, capsys):
    holds = [HOLD, HOLD, 0.8e-9, HOLD, HOLD]
    vectors = bench(["0", "+1", "-1", "0", "+1"], holds=holds)
    assert "too short to settle" in failing(tmp_path, capsys, vectors)


def test_state_shorter_than_the_charge_window_fails(tmp_path, capsys):
    holds = [HOLD, 2e-9, HOLD, HOLD, HOLD, HOLD, HOLD]
    assert "charge window" in failing(tmp_path, capsys, bench(holds=holds))


def test_state_of_one_sample_period_is_measured(tmp_path):
    holds = [HOLD, settling.TSUB, HOLD, HOLD, settling.TSUB, HOLD, HOLD]
    _, _, charges, asymmetry = measure(write_raw(tmp_path / "settle.data", bench(holds=holds)))
    assert charges["+1"] == pytest.approx(-UNIT * FAST, abs=UNIT * STEP)
    assert asymmetry == pytest.approx(0.0, abs=1e-3)


# NOT FINITE AND MISSING VECTORS
SETTLING_POINT = int(round((START + HOLD + 0.5e-9) / STEP))  # inside the settle window of 0 to +1


@pytest.mark.parametrize("name", ["i(vsensep)", "i(vsensen)", "v(swp)", "v(swz)", *settling.KEEPERS, "v(vsw)", "time"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails(tmp_path, capsys, name, bad):
    vectors = bench()
    vectors[name] = vectors[name].copy()
    vectors[name][SETTLING_POINT] = bad
    error = failing(tmp_path, capsys, vectors)
    assert f"settle.data: plot 'Transient Analysis' vector {name} is {bad} at point {SETTLING_POINT}" in error
    assert "t_settle" not in error


def test_missing_control_names_the_file(tmp_path, capsys):
    names = [name for name in NAMES if name != "v(swz)"]
    error = failing(tmp_path, capsys, bench(), names)
    assert f"{tmp_path / 'settle.data'}: plot 'Transient Analysis' lacks v(swz)" in error


@pytest.mark.parametrize("name", settling.KEEPERS)
def test_missing_keeper_line_fails(tmp_path, capsys, name):
    names = [other for other in NAMES if other != name]
    assert f"plot 'Transient Analysis' lacks {name}" in failing(tmp_path, capsys, bench(), names)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling.main([]) == 2
    assert "no folder" in capsys.readouterr().err


# COMMAND LINE
def test_command_line_prints_the_figures(tmp_path):
    write_raw(tmp_path / "settle.data", bench(taus=1.0e-9 / math.log(100)))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "mamtri.measure.settling", "--folder", str(tmp_path)],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(printed["t_settle_ns"]) == pytest.approx(1.0, rel=0.02)
    assert float(printed["q_asym_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert float(printed["i_unit_ua"]) == pytest.approx(UNIT * 1e6, rel=1e-6)


def test_gap_longer_than_the_edge_ends_each_state_at_its_outgoing_edge(tmp_path):
    # With a gap the controls rest between the outgoing rise and the incoming fall, both off. That
    # rest belongs to no state, and the settled value must come from before it.
    gap = 100e-12
    vectors = bench(skew=-gap)
    time = vectors["time"]
    edges, _ = boundaries(BENCH_ORDER)
    # Each output falls when its own switch turns off and rises when it turns on, so both are off
    # through the gap.
    for name, state in (("i(vsensep)", "+1"), ("i(vsensen)", "-1")):
        wave = np.full_like(time, UNIT if BENCH_ORDER[0] == state else 0.0)
        for moment, before, after in zip(edges, BENCH_ORDER, BENCH_ORDER[1:]):
            if before == state:
                change, target = moment - gap / 2, 0.0
            elif after == state:
                change, target = moment + gap / 2, UNIT
            else:
                continue
            later = time >= change
            start = wave[np.argmax(later)]
            wave[later] = target + (start - target) * np.exp(-(time[later] - change) / FAST)
        vectors[name] = wave
    edges_found, unit, _, _ = measure(write_raw(tmp_path / "settle.data", vectors))
    worst = max(max(edge.settle.values()) for edge in edges_found)
    assert unit == pytest.approx(UNIT, rel=1e-3)
    assert worst == pytest.approx(FAST * math.log(100), rel=0.05)


def test_overlap_longer_than_the_edge_is_no_rest_of_a_state(tmp_path):
    # With an overlap longer than the edge both controls sit low for a while after the incoming
    # edge. That must not end the state.
    vectors = bench(skew=100e-12)
    edges_found, unit, _, _ = measure(write_raw(tmp_path / "settle.data", vectors))
    assert len(edges_found) == len(BENCH_ORDER) - 1
    assert unit == pytest.approx(UNIT, rel=1e-3)
    assert max(max(edge.settle.values()) for edge in edges_found) < 1e-9


# KEEPER LINES
def rest(state_number, keep_gap=0.0):
    """First and last still point of a state of the bench order."""
    edges, _ = boundaries(BENCH_ORDER)
    return edges[state_number - 1] + LEAD + keep_gap, edges[state_number] - LEAD - keep_gap


def test_keeper_gap_leaves_the_figures_alone(tmp_path):
    gap = 25e-12
    touching = measure(write_raw(tmp_path / "touching.data", bench()))
    spaced = measure(write_raw(tmp_path / "spaced.data", bench(keep_gap=gap)))
    for keep_gap, (edges, _, _, _) in ((0.0, touching), (gap, spaced)):
        ends = [rest(number, keep_gap)[1] for number in range(1, len(edges))]
        assert [edge.end for edge in edges[:-1]] == pytest.approx(ends, abs=1e-15)

    for edge, other in zip(touching[0], spaced[0], strict=True):
        assert (edge.before, edge.after) == (other.before, other.after)
        assert edge.time == pytest.approx(other.time, abs=1e-15)
        assert edge.settle == pytest.approx(other.settle, abs=1e-15)
        assert edge.final == pytest.approx(other.final, rel=1e-9, abs=1e-12 * UNIT)
    assert touching[1] == pytest.approx(spaced[1], rel=1e-9)
    assert touching[2] == pytest.approx(spaced[2], rel=1e-9)
    assert touching[3] == pytest.approx(spaced[3], abs=1e-9)


@pytest.mark.parametrize("keep_gap", [0.0, 25e-12])
@pytest.mark.parametrize("state_number", [1, 3])
def test_bump_while_the_next_keeper_rises_stays_out_of_the_settled_value(tmp_path, state_number, keep_gap):
    vectors = bench(keep_gap=keep_gap)
    reference = measure(write_raw(tmp_path / "plain.data", vectors))[0][state_number - 1]
    edges, _ = boundaries(BENCH_ORDER)
    time = vectors["time"]
    _, end = rest(state_number, keep_gap)
    bump = vectors["i(vsensep)"] + np.where((time > end) & (time < edges[state_number]), 2e-6, 0.0)
    vectors["i(vsensep)"] = bump
    settled = measure(write_raw(tmp_path / "settle.data", vectors))[0][state_number - 1]
    assert settled.end == pytest.approx(end, abs=1e-15)
    assert settled.final["OUTP"] == pytest.approx(reference.final["OUTP"], abs=1e-6 * UNIT)
    assert settled.settle == pytest.approx(reference.settle, abs=1e-15)

    # A window one sample later holds the first point of the bump, about 5e-4 of the unit.
    late = settling.mean(time, bump, end + STEP - settling.FINAL_WINDOW, end + STEP)
    assert abs(late - reference.final["OUTP"]) > 1e-6 * UNIT


@pytest.mark.parametrize("name", settling.KEEPERS)
def test_keeper_that_keeps_ramping_fails(tmp_path, capsys, name):
    vectors = bench()
    time = vectors["time"]
    edges, _ = boundaries(BENCH_ORDER)
    inside = (time > edges[1]) & (time < edges[2])
    # drift toward the other rail
    toward = np.where(vectors[name] < VSW / 2, 1.0, -1.0)
    vectors[name] = vectors[name] + np.where(inside, toward * 0.05 * VSW * (time - edges[1]) / HOLD, 0.0)
    error = failing(tmp_path, capsys, vectors)
    assert re.search(r"never rest|too short to settle", error)
    assert f"after {edges[1] * 1e9:.3f} ns" in error


def shortened_rest(margin):
    """The bench with v(kz) held off its rail through state 2 until FINAL_WINDOW + margin before the
    end of its rest."""
    vectors = bench()
    time = vectors["time"]
    edges, _ = boundaries(BENCH_ORDER)
    first = rest(2)[1] - settling.FINAL_WINDOW - margin
    vectors["v(kz)"] = vectors["v(kz)"] + np.where((time > edges[1]) & (time < first - STEP / 2), 0.01 * VSW, 0.0)
    return vectors


def test_still_stretch_just_short_of_the_final_window_fails(tmp_path, capsys):
    error = failing(tmp_path, capsys, shortened_rest(-STEP))
    assert f"rests for {(settling.FINAL_WINDOW - STEP) * 1e9:.3f} ns" in error
    assert "too short to settle" in error


def test_still_stretch_just_past_the_final_window_is_measured(tmp_path):
    edges = measure(write_raw(tmp_path / "settle.data", shortened_rest(STEP)))[0]
    assert edges[1].end == pytest.approx(rest(2)[1], abs=1e-15)
    assert edges[1].final["OUTN"] == pytest.approx(UNIT, rel=1e-9)


@pytest.mark.parametrize("glitch, longer", [(3e-9, "first"), (1e-9, "second")])
def test_longer_of_two_still_stretches_is_the_rest(tmp_path, glitch, longer):
    vectors = bench()
    time = vectors["time"]
    edges, _ = boundaries(BENCH_ORDER)
    start = edges[1] + glitch
    lifted = (time > start - STEP / 2) & (time < start + 0.2e-9 + STEP / 2)
    vectors["v(kz)"] = vectors["v(kz)"] + np.where(lifted, 0.01 * VSW, 0.0)
    state = measure(write_raw(tmp_path / "settle.data", vectors))[0][1]
    assert state.end == pytest.approx(start - STEP if longer == "first" else rest(2)[1], abs=1e-15)
