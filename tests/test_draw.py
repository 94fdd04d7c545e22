import klayout.db as db
import pytest

from mamtri import kit
from mamtri.draw import Canvas, DrawError, dbu


@pytest.fixture
def canvas():
    return Canvas.new(kit.new_layout(), "scratch")


def region(canvas, layer, datatype=None):
    shapes = db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, layer, datatype)))
    shapes.merge()
    return shapes


def test_grid():
    assert dbu(0.005) == 5
    assert dbu(-1.23) == -1230
    with pytest.raises(DrawError, match="grid"):
        dbu(0.0025)


def test_empty_box_is_refused(canvas):
    with pytest.raises(DrawError, match="empty"):
        canvas.rect("metal1", 1.0, 0.0, 1.0, 1.0)


def test_cut_count_by_hand(canvas):
    # 1.0 um of room: (1.0 - 0.16) / 0.34 = 2.47, so 3 contacts a row; 0.5 um: exactly 2 a column
    assert canvas.cuts("cont", 0.0, 0.0, 1.0, 0.5) == 6
    contacts = region(canvas, "cont")
    assert contacts.count() == 6
    assert contacts.space_check(dbu(0.18)).is_empty()


def test_no_room_for_a_cut(canvas):
    with pytest.raises(DrawError, match="no via1"):
        canvas.cuts("via1", 0.0, 0.0, 0.15, 1.0)


def test_stack_joins_metals(canvas):
    canvas.stack(0.0, 0.0, 0.5, 0.5, "metal1", "metal3")
    assert region(canvas, "via1").count() == 1
    assert region(canvas, "via2").count() == 1
    with pytest.raises(DrawError, match="stack"):
        canvas.stack(0.0, 0.0, 0.5, 0.5, "metal2", "metal1")


def test_ring_is_closed(canvas):
    canvas.ring(0.0, 0.0, 5.0, 3.0)
    for layer in ("activ", "metal1"):
        merged = region(canvas, layer)
        assert merged.count() == 1
        polygon = next(merged.each())
        assert polygon.holes() == 1
    assert region(canvas, "cont").space_check(dbu(0.18)).is_empty()


def test_label_has_pin_and_text(canvas):
    canvas.rect("metal2", 0.0, 0.0, 1.0, 1.0)
    canvas.label("VB", "metal2", (0.0, 0.0, 1.0, 1.0))
    texts = list(canvas.cell.shapes(kit.layer(canvas.layout, "metal2", kit.LABEL_DATATYPE)).each())
    assert [shape.text_string for shape in texts] == ["VB"]
    assert region(canvas, "metal2", kit.PIN_DATATYPE).count() == 1
