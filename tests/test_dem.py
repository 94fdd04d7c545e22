import math
from collections import Counter
from pathlib import Path

import pytest

from mamtri import dem

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CODES = range(-16, 17)
KIND_ONCE = Counter({kind: 1 for kind in dem.KINDS})


# VECTOR
def test_vector_placement_by_hand():
    assert dem.vector(3) == (0,) * 13 + (1, 1, 1) + (1, 0, -1, 0)
    assert dem.vector(-2) == (0, 1, 0, -1) + (-1, -1) + (0,) * 14
    assert dem.vector(0) == (0,) * 16 + (1, 0, -1, 0)
    assert dem.vector(-16) == (0, 1, 0, -1) + (-1,) * 16


@pytest.mark.parametrize("code", [16, -16, 0])
def test_codes_at_the_ends_are_accepted(code):
    assert len(dem.vector(code)) == 20


@pytest.mark.parametrize("code", [17, -17, 100])
def test_code_just_past_full_scale_fails(code):
    with pytest.raises(dem.DemError, match="outside -16..16"):
        dem.vector(code)


@pytest.mark.parametrize("code", [3.0, "3", True, None])
def test_non_integer_code_fails(code):
    with pytest.raises(dem.DemError, match="not an integer"):
        dem.vector(code)


def test_controls_are_one_hot():
    assert [dem.controls(state) for state in (1, -1, 0)] == [(1, 0, 0), (0, 1, 0), (0, 0, 1)]
    for state in (2, True, "+"):
        with pytest.raises(dem.DemError, match="not \\+1, 0 or -1"):
            dem.controls(state)


# INVARIANTS
@pytest.mark.parametrize("sample", [0, 1])
@pytest.mark.parametrize("code", CODES)
def test_every_cell_takes_every_element_once(code, sample):
    states = dem.sample_states(code, sample)
    assert len(states) == 20
    for cell in range(20):
        taken = [interval[cell] for interval in states]
        assert sorted(taken) == sorted(dem.vector(code))
        assert sum(taken) == code


@pytest.mark.parametrize("sample", [0, 1])
@pytest.mark.parametrize("code", CODES)
def test_transition_count_rotation_steps(code, sample):
    states = dem.sample_states(code, sample)
    for before, after in zip(states, states[1:]):
        assert dem.changes(before, after) == KIND_ONCE


@pytest.mark.parametrize("code", CODES)
def test_transition_count_constant_code(code):
    counts = dem.sample_changes([code] * 5)
    assert counts == [76, 80, 80, 80, 80]


def test_direction_flips_every_sample():
    assert [dem.direction(sample) for sample in range(4)] == [1, -1, 1, -1]
    assert dem.sample_states(5, 0)[1] != dem.sample_states(5, 1)[1]


# LOAD STEP
def test_load_step_hand_count_finding_12():
    # -16 after an odd sample (d = -1): cell i ends on element i + 1 of (0 + 0 -, then sixteen -).
    # Last states: cell 0 +, cell 1 0, cells 2 to 18 -, cell 19 0.
    # -15 loads (0 + 0 -, fifteen -, 0): cell 0 0, cell 1 +, cell 2 0, cells 3 to 18 -, cell 19 0.
    # Cells 0, 1 and 2 change (+ to 0, 0 to +, - to 0): three changes.
    last = (1, 0) + (-1,) * 17 + (0,)
    new = (0, 1, 0) + (-1,) * 16 + (0,)
    assert dem.vector(-15) == new
    assert dem.changes(last, new) == Counter({(1, 0): 1, (0, 1): 1, (-1, 0): 1})
    assert dem.load_step(-16, -15, -1) == Counter({(1, 0): 1, (0, 1): 1, (-1, 0): 1})


def test_load_step_hand_count_full_swing():
    # 16 after an even sample: cell i ends on element i - 1 of (seventeen +, 0, -, 0), so cell 0
    # is 0, cells 1 to 17 are +, cell 18 is 0 and cell 19 is -. -16 loads (0 + 0, seventeen -).
    # Cell 2 goes + to 0, cells 3 to 17 go + to - (15 swaps), cell 18 goes 0 to -.
    assert dem.load_step(16, -16, 1) == Counter({(1, -1): 15, (1, 0): 1, (0, -1): 1})


def test_load_step_direction_matters():
    assert sum(dem.load_step(-16, -15, -1).values()) == 3
    assert sum(dem.load_step(-16, -15, 1).values()) == 5
    assert sum(dem.load_step(-15, -16, 1).values()) == 3
    assert sum(dem.load_step(-15, -16, -1).values()) == 5


def test_load_step_enumerated_for_every_pair_and_direction():
    table = dem.load_step_table()
    assert len(table) == 33 * 33 * 2
    different = {key: sum(counter.values()) for key, counter in table.items() if key[0] != key[1]}
    assert min(different.values()) == 3
    assert max(different.values()) == 20
    assert all(sum(table[code, code, step].values()) == 4 for code in CODES for step in (1, -1))
    assert sorted(key for key, count in different.items() if count == 20) == [(0, 16, 1), (16, 0, -1)]
    three = sorted(key for key, count in different.items() if count == 3)
    assert len(three) == 62
    assert all((second - first) * step == -1 for first, second, step in three)


def test_sample_totals_with_a_load_step():
    assert dem.sample_changes([-16, -16, -15]) == [76, 80, 79]
    assert dem.sample_changes([0, 16]) == [76, 96]


def test_swaps_only_between_codes_of_opposite_sign_12_or_more_apart():
    table = dem.load_step_table()
    swapping = [key for key, counter in table.items() if dem.swaps(counter)]
    assert swapping
    for first, second, _ in swapping:
        assert abs(first - second) >= 12
        assert (first < 0) != (second < 0)
    # Same-sign pairs 12 apart never swap, and near the edge only one direction does
    assert not dem.swaps(table[-16, -4, 1]) and not dem.swaps(table[-16, -4, -1])
    assert dem.swaps(table[0, -13, -1]) and not dem.swaps(table[0, -13, 1])
    assert dem.swaps(table[-13, 0, 1]) and not dem.swaps(table[-13, 0, -1])


# STIMULI
@pytest.mark.parametrize("name", list(dem.STIMULI))
def test_committed_stimulus_is_its_generator_output(name):
    assert (CASES / (name + dem.SUFFIX)).read_text() == dem.stimulus_text(name)


def test_committed_load_step_report_is_its_generator_output():
    assert (ROOT / "doc" / "dem_load_steps.md").read_text() == dem.load_step_report()


def read(name):
    return dem.read_stimulus(str(CASES / (name + dem.SUFFIX)))


def test_hold_every_code_holds_each_code_two_samples():
    codes = read("dem_hold_every_code")
    assert codes == [code for code in CODES for _ in range(2)]
    counts = dem.sample_changes(codes)
    assert all(counts[sample] == 80 for sample in range(1, len(codes), 2))


def test_ramp_spans_full_scale_both_ways():
    codes = read("dem_full_scale_ramp")
    assert codes[0] == -16 and codes[32] == 16 and codes[-1] == -16
    assert all(second - first == 1 for first, second in zip(codes[:33], codes[1:33]))


def test_large_steps_cover_every_pair_12_apart_in_both_directions():
    codes = read("dem_large_steps")
    seen = {(first, second, dem.direction(sample)) for sample, (first, second) in enumerate(zip(codes, codes[1:]))}
    wanted = {(first, second, step) for first in CODES for second in CODES for step in (1, -1)
              if abs(first - second) >= 12}
    assert len(wanted) == 924
    assert wanted <= seen
    swapping = {key for key, counter in dem.load_step_table().items() if dem.swaps(counter)}
    assert swapping <= seen


def test_sine_keeps_its_amplitude_and_frequency():
    # A second-order error-feedback loop passes the input unchanged (signal transfer 1), so the
    # codes hold a sine of amplitude 12 at bin 2048 / 32 = 64, and nothing at bin 65.
    codes = read("dem_sine_fs32")
    assert len(codes) == 2048

    def amplitude(tone):
        real = sum(code * math.cos(2 * math.pi * tone * sample / 2048) for sample, code in enumerate(codes))
        imaginary = sum(code * math.sin(2 * math.pi * tone * sample / 2048) for sample, code in enumerate(codes))
        return 2 * math.hypot(real, imaginary) / 2048

    assert amplitude(64) == pytest.approx(12.0, rel=0.01)
    assert amplitude(65) < 0.05
    assert abs(sum(codes)) / len(codes) < 0.05


def test_sine_is_the_same_with_the_same_seed_and_differs_with_another():
    assert dem.sine_modulator(seed=1) == dem.sine_modulator(seed=1)
    assert dem.sine_modulator(seed=1) != dem.sine_modulator(seed=2)


def test_modulator_overload_fails():
    with pytest.raises(dem.DemError, match="overload"):
        dem.sine_modulator(amplitude=17.0)


@pytest.mark.parametrize("code", CODES)
def test_thermometer_column_maps_onto_the_vector(code):
    elements = dem.vector(code)
    for position, symbol in enumerate(dem.thermometer(code)):
        element = 15 - position if code >= 0 else 4 + position
        assert symbol == dem.SYMBOL[elements[element]], (code, position)


# GARBLED STIMULI
HEADER = "# generator: test\n"


@pytest.mark.parametrize("body, message", [
    ("0 17 ++++++++++++++++\n", "outside -16..16"),
    ("0 -17 ----------------\n", "outside -16..16"),
    ("0 3.5 +++0000000000000\n", "must be integers"),
    ("0 x7 +++0000000000000\n", "must be integers"),
    ("0 1_6 ++++++++++++++++\n", "must be integers"),
    ("0 3 ++00000000000000\n", "does not match code 3"),
    ("0 3\n", "expected sample, code and thermometer"),
    ("1 3 +++0000000000000\n", "sample 1 where 0 was expected"),
    ("0 3 +++0000000000000\n0 3 +++0000000000000\n", "sample 0 where 1 was expected"),
    ("", "holds no samples"),
    ("0 3 +++0000000000000\n1 99 +\n", r"case.codes:3: "),
    (None, "names no generator"),
])
def test_garbled_stimulus_fails(tmp_path, body, message):
    path = tmp_path / "case.codes"
    path.write_text(HEADER + body if body is not None else "# no name\n0 3 +++0000000000000\n")
    with pytest.raises(dem.StimulusError, match=message):
        dem.read_stimulus(str(path))


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(dem.StimulusError, match="cannot read"):
        dem.read_stimulus(str(tmp_path / "none.codes"))


def test_binary_stimulus_fails(tmp_path):
    path = tmp_path / "case.codes"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(dem.StimulusError, match="not a text file"):
        dem.read_stimulus(str(path))


# COMMAND LINE
def test_check_reports_least_and_most_in_either_order(tmp_path, capsys):
    for name, codes in (("rising", [0, 16, 16]), ("falling", [16, 16, 0])):
        path = tmp_path / f"{name}.codes"
        path.write_text(HEADER + "".join(f"{sample} {code} {dem.thermometer(code)}\n"
                                         for sample, code in enumerate(codes)))
        assert dem.main(["check", str(path)]) == 0
    output = capsys.readouterr().out
    assert "rising.codes: 3 samples, codes 0 to 16, 80 to 96 state changes" in output
    assert "falling.codes: 3 samples, codes 0 to 16, 80 to 96 state changes" in output


def test_check_of_a_garbled_file_exits_2(tmp_path, capsys):
    path = tmp_path / "case.codes"
    path.write_text(HEADER + "0 17 +\n")
    assert dem.main(["check", str(path)]) == 2
    assert "outside -16..16" in capsys.readouterr().err


def stimulus(folder, name, codes):
    path = folder / name
    path.write_text(HEADER + "".join(f"{sample} {code} {dem.thermometer(code)}\n" for sample, code in enumerate(codes)))
    return str(path)


def test_check_of_an_empty_file_says_empty(tmp_path, capsys):
    path = tmp_path / "empty.codes"
    path.write_text("")
    assert dem.main(["check", str(path)]) == 2
    assert f"mamtri.dem: {path} is empty" in capsys.readouterr().err


def test_check_of_one_sample_has_no_change_to_count(tmp_path, capsys):
    path = stimulus(tmp_path, "one.codes", [5])
    assert dem.main(["check", path]) == 2
    captured = capsys.readouterr()
    assert f"mamtri.dem: {path}: 1 sample, code 5, so no sample-to-sample change to count" in captured.err
    assert "state changes" not in captured.out + captured.err


@pytest.mark.parametrize("bad", ["garbled", "empty", "missing", "folder"])
def test_check_reads_every_file_and_reports_each_bad_one(tmp_path, capsys, bad):
    first = stimulus(tmp_path, "first.codes", [0, 16, 16])
    middle = tmp_path / f"{bad}.codes"
    if bad == "garbled":
        middle.write_text(HEADER + "0 17 +\n")
    elif bad == "empty":
        middle.write_text("")
    elif bad == "folder":
        middle.mkdir()
    last = stimulus(tmp_path, "last.codes", [16, 16, 0])
    other = tmp_path / "other.codes"
    other.write_bytes(b"\xff\xfe\x00")
    assert dem.main(["check", first, str(middle), last, str(other)]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [f"{first}: 3 samples, codes 0 to 16, 80 to 96 state changes a sample after the first",
                                         f"{last}: 3 samples, codes 0 to 16, 80 to 96 state changes a sample after the first"]
    errors = captured.err.splitlines()
    assert len(errors) == 3
    assert str(middle) in errors[0] and f"{other} is not a text file" in errors[1]
    assert errors[2] == "mamtri.dem: 2 of 4 files could not be checked"


def test_report_into_a_missing_folder_fails(tmp_path, capsys):
    assert dem.main(["report", "--out", str(tmp_path / "none" / "report.md")]) == 2
    assert "cannot write" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_stimuli_into_a_missing_folder_exit_2_and_write_nothing(tmp_path, capsys):
    assert dem.main(["stimuli", "--out", str(tmp_path / "none")]) == 2
    assert "no folder" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_ranges_in_either_order():
    assert dem.ranges([1, 2, 3, 7]) == "1..3, 7"
    assert dem.ranges([7, 3, 2, 1]) == "1..3, 7"
    assert dem.ranges([-16, -14, -15]) == "-16..-14"


def test_frames_run_sample_after_sample():
    states = dem.frames([3, -3])
    assert len(states) == 40
    assert states[:20] == dem.sample_states(3, 0)
    assert states[20:] == dem.sample_states(-3, 1)
