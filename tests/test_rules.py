import pytest

from mamtri import kit
from mamtri.draw import TAP_WIDTH, Canvas
from mamtri.measure import rules
from mamtri.primitives import mos, npn, rppd
from mamtri.primitives.npn import NPN_PITCH_X, NPN_RING
from mamtri.primitives.rings import guard_ring

ROW_PITCH = 7.0  # two npn rows close enough to form one group


def ring_with_gap(canvas, inner):
    """A p-tap ring whose top side stops one grid step short of its right side."""
    x1, y1, x2, y2 = inner
    w = TAP_WIDTH
    ox1, oy1, ox2, oy2 = round(x1 - w, 3), round(y1 - w, 3), round(x2 + w, 3), round(y2 + w, 3)
    canvas.tap(ox1, oy1, ox2, y1)
    canvas.tap(ox1, y2, round(x2 - kit.GRID, 3), oy2)
    canvas.tap(ox1, oy1, x1, oy2, cut_box=(ox1, round(y1 + 0.12, 3), x1, round(y2 - 0.12, 3)))
    canvas.tap(x2, oy1, ox2, oy2, cut_box=(x2, round(y1 + 0.12, 3), ox2, round(y2 - 0.12, 3)))


def npn_group(layout, canvas, rows, x=0.0, y=0.0, gap=False, reverse=False):
    """npn13G2 rows ("D" dummy tied to the ring, "A" live and left open) inside one p-tap ring."""
    device = kit.pcell(layout, "npn13G2", Nx=1)
    sites = [(round(x + column * NPN_PITCH_X, 3), round(y + row * ROW_PITCH, 3), slot)
             for row, text in enumerate(rows) for column, slot in enumerate(text)]
    for sx, sy, _ in (sites[::-1] if reverse else sites):
        canvas.place(device, sx, sy)
    right = max(sx for sx, _, _ in sites)
    top = max(sy for _, sy, _ in sites)
    inner = (round(x + NPN_RING[0] - 0.5, 3), round(y + NPN_RING[1] - 0.5, 3), round(right + NPN_RING[2] + 0.5, 3), round(top + NPN_RING[3] + 0.5, 3))
    if gap:
        ring_with_gap(canvas, inner)
    else:
        guard_ring(canvas, [inner], clearance=0.0)
    for sx, sy, slot in sites:
        if slot == "D":
            canvas.rect("metal1", round(sx - 0.3, 3), round(sy + NPN_RING[1] - 0.6, 3), round(sx + 0.3, 3), round(sy + NPN_RING[3] + 0.6, 3))
    return inner


def rppd_group(layout, canvas, slots, x=0.0, y=0.0):
    device = kit.pcell(layout, "rppd", w="2u", l="11.6u")
    lefts = [round(x + index * 3.0, 3) for index in range(len(slots))]
    for left in lefts:
        canvas.place(device, left, y)
    inner = (round(x - 1.2, 3), round(y - 1.5, 3), round(lefts[-1] + 3.2, 3), round(y + 13.1, 3))
    guard_ring(canvas, [inner], clearance=0.0)
    for left, slot in zip(lefts, slots):
        if slot == "D":
            canvas.rect("metal1", round(left + 0.5, 3), round(y - 1.6, 3), round(left + 1.5, 3), round(y - 0.13, 3))
            canvas.rect("metal1", round(left + 0.5, 3), round(y + 11.73, 3), round(left + 1.5, 3), round(y + 13.2, 3))


def written(tmp_path, draw, name="case"):
    layout = kit.new_layout()
    canvas = Canvas.new(layout, name)
    draw(layout, canvas)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


# GOOD GROUPS
def test_closed_ring_and_edge_dummies_pass(tmp_path):
    report = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, ["DAAD"])))
    assert report.violations == []
    assert [len(g.devices) for g in report.groups] == [4]
    assert [d.dummy for d in sorted(report.groups[0].devices, key=lambda d: d.centre.x)] == [True, False, False, True]


def test_devices_placed_in_reverse_order_read_the_same(tmp_path):
    forward = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, ["DAAA"]), "forward"))
    backward = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, ["DAAA"], reverse=True), "backward"))
    assert len(forward.violations) == len(backward.violations) == 1
    assert "on the right" in forward.violations[0] and "on the right" in backward.violations[0]


def test_built_arrays_pass(tmp_path):
    for generator in (npn.npn_quad, rppd.rppd_resistor):
        layout = kit.new_layout()
        block = generator(layout)
        path = tmp_path / f"{block.name}.gds"
        layout.write(str(path))
        report = rules.check(str(path))
        assert report.groups and report.violations == [], block.name


def test_unit_cell_groups(tmp_path, unit):
    path = tmp_path / "idac_unit.gds"
    unit.canvas.layout.write(str(path))
    report = rules.check(str(path))
    assert report.violations == []
    assert sorted((g.kind, len(g.devices), sum(d.dummy for d in g.devices)) for g in report.groups) == \
        [("npn13G2 group", 3, 2)] + [("npn13G2 group", 6, 2)] * 3 + [("rppd array", 12, 2)]


# FAULTS
def test_ring_gap_of_one_grid_step_fails(tmp_path):
    report = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, ["DAAD"], gap=True)))
    assert len(report.violations) == 1
    assert "no closed, contacted p-tap ring" in report.violations[0]


@pytest.mark.parametrize("slots, side", [("AAAD", "left"), ("DAAA", "right")])
def test_missing_npn_edge_dummy_fails(tmp_path, slots, side):
    report = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, [slots])))
    assert len(report.violations) == 1
    assert f"ends its row on the {side}" in report.violations[0]


@pytest.mark.parametrize("slots, side", [("AAAD", "left"), ("DAAA", "right")])
def test_missing_rppd_edge_dummy_fails(tmp_path, slots, side):
    report = rules.check(written(tmp_path, lambda l, c: rppd_group(l, c, slots)))
    assert [g.kind for g in report.groups] == ["rppd array"]
    assert len(report.violations) == 1 and f"ends its row on the {side}" in report.violations[0]


def test_ring_missing_fails(tmp_path):
    def draw(layout, canvas):
        device = kit.pcell(layout, "npn13G2", Nx=1)
        canvas.place(device, 0.0, 0.0)
    report = rules.check(written(tmp_path, draw))
    assert any("no closed" in v for v in report.violations)
    assert any("on the left" in v for v in report.violations) and any("on the right" in v for v in report.violations)


@pytest.mark.parametrize("rows, bad", [(["DDDD", "DAAD", "DDDD"], 0), (["DAAD", "DDDD"], 2), (["DDDD", "DAAD"], 2)])
def test_two_row_group_needs_dummy_rows(tmp_path, rows, bad):
    report = rules.check(written(tmp_path, lambda l, c: npn_group(l, c, rows)))
    assert len(report.groups) == 1
    assert len(report.violations) == bad
    assert all("ends its column" in v for v in report.violations)


@pytest.mark.parametrize("order", [("DAAD", "AAAD"), ("AAAD", "DAAD")])
def test_only_the_bad_one_of_two_arrays_is_reported(tmp_path, order):
    def draw(layout, canvas):
        npn_group(layout, canvas, [order[0]])
        npn_group(layout, canvas, [order[1]], y=20.0)
    report = rules.check(written(tmp_path, draw))
    assert len(report.groups) == 2
    assert len(report.violations) == 1
    bad_y = "-2.430" if order[0] == "AAAD" else "17.570"
    assert report.violations[0].startswith(f"npn13G2 group of 4 at (-2.450, {bad_y}) to")


# INPUTS
def test_layout_with_no_arrays_says_so(tmp_path, capsys):
    layout = kit.new_layout()
    mos.switch_triple(layout)
    path = tmp_path / "switch_triple.gds"
    layout.write(str(path))
    assert rules.check(str(path)).groups == []
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "NONE" in out and "nothing was checked" in out and "1 with nothing to check" in out


def test_empty_cell_is_refused(tmp_path):
    path = written(tmp_path, lambda l, c: None)
    with pytest.raises(rules.RuleError, match="is empty"):
        rules.check(path)


def test_garbled_and_missing_files_are_refused(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(rules.RuleError, match="not a readable layout"):
        rules.check(str(garbled))
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(str(tmp_path / "missing.gds"))
    assert rules.main([str(garbled), str(tmp_path / "missing.gds")]) == 2
    assert "2 unreadable" in capsys.readouterr().out


def test_folder_and_empty_file_are_named_as_such(tmp_path, capsys):
    (tmp_path / "folder.gds").mkdir()
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(rules.RuleError, match="folder.gds is a folder, not a layout file"):
        rules.check(str(tmp_path / "folder.gds"))
    with pytest.raises(rules.RuleError, match="empty.gds is empty"):
        rules.check(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "folder.gds"), str(tmp_path / "empty.gds")]) == 2
    assert "2 unreadable" in capsys.readouterr().out


def test_violation_outranks_nothing_to_check_in_exit_status(tmp_path):
    bad = written(tmp_path, lambda l, c: npn_group(l, c, ["AAAD"]), "bad")
    layout = kit.new_layout()
    mos.switch_triple(layout)
    empty = tmp_path / "switch_triple.gds"
    layout.write(str(empty))
    assert rules.main([bad, str(empty)]) == 1
    assert rules.main([str(empty), bad]) == 1


def test_end_device_with_only_base_and_emitter_tied_is_not_a_dummy(tmp_path):
    def draw(layout, canvas):
        inner = npn_group(layout, canvas, ["AAAD"])
        canvas.rect("metal1", -0.3, round(inner[1] - 0.1, 3), 0.3, 0.77)
    report = rules.check(written(tmp_path, draw))
    assert len(report.violations) == 1 and "on the left" in report.violations[0]
