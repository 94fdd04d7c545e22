import pytest

from mamtri import kit


def test_wrong_kit_name_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")


def test_missing_pdk_root_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.pdk_root()


def test_unknown_pcell_is_refused():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="nodevice"):
        kit.pcell(layout, "nodevice")


def test_pcell_has_its_devices_layers():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "pmos", w="2u", l="0.13u", ng="1")
    assert not cell.bbox().empty()
    assert cell.bbox().width() == 1430
