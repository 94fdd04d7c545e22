import pytest

from mamtri import schematic


@pytest.fixture
def plain(monkeypatch):
    monkeypatch.setattr(schematic, "PATH", "plain")


@pytest.mark.parametrize("value, text", [(2.0, "2"), (0.13, "0.13"), (10.0, "10"), (100.0, "100"), (11.6, "11.6"),
                                         (0.355, "0.355"), (1, "1"), (1234.5, "1234.5"), (0.1 + 0.2, "0.30000000000000004")])
def test_number_as_hdl21_writes_it(value, text):
    assert schematic.number(value) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "2", None, True])
def test_number_refuses(value):
    with pytest.raises(schematic.SchematicError):
        schematic.number(value)


def test_plain_device_text(plain):
    assert schematic.lv_pmos(2.0, 0.13).parameters == (("w", "2u"), ("l", "0.13u"), ("ng", "1"), ("m", "1"))
    assert schematic.npn13g2().parameters == (("Nx", "1"), ("Ny", "1"), ("m", "1"))
    assert schematic.cmim(5.0, 5.0).terminals == ("p", "n")


def test_plain_module_netlist(plain):
    child = schematic.module("child", ["A", "B"])
    schematic.add(child, "r0", schematic.rppd(2.0, 11.6), p="A", n="mid", b="B")
    schematic.add(child, "r1", schematic.rppd(2.0, 11.6), p="mid", n="B", b="B")
    top = schematic.module("top", ["X", "VSS"])
    schematic.place(top, "c0", child, A="X", B="VSS")
    schematic.place(top, "c1", child, A="X", B="VSS")
    text = schematic.netlist(top)
    assert text.count(".SUBCKT child") == 1
    assert text.index(".SUBCKT child") < text.index(".SUBCKT top")
    assert "xr0\n+ A mid B \n+ rppd\n+ w='2u' l='11.6u' m='1' \n\n" in text
    assert "xc1\n+ X VSS \n+ child\n* No parameters\n\n\n" in text
    assert schematic.port_names(top) == ["X", "VSS"]


def test_plain_refuses_bad_connections(plain):
    module = schematic.module("cell", ["A", "B"])
    with pytest.raises(schematic.SchematicError, match="x not among the terminals"):
        schematic.add(module, "r0", schematic.rppd(2.0, 11.6), p="A", n="B", b="B", x="A")
    with pytest.raises(schematic.SchematicError, match="b left unconnected"):
        schematic.add(module, "r0", schematic.rppd(2.0, 11.6), p="A", n="B")
    schematic.add(module, "r0", schematic.rppd(2.0, 11.6), p="A", n="B", b="B")
    with pytest.raises(schematic.SchematicError, match="added twice"):
        schematic.add(module, "r0", schematic.rppd(2.0, 11.6), p="A", n="B", b="B")
    top = schematic.module("top", ["X"])
    with pytest.raises(schematic.SchematicError, match="B left unconnected"):
        schematic.place(top, "c0", module, A="X")


def test_plain_refuses_two_modules_of_one_name(plain):
    first, second = schematic.module("same", ["A"]), schematic.module("same", ["A"])
    top = schematic.module("top", ["A"])
    schematic.place(top, "one", first, A="A")
    schematic.place(top, "two", second, A="A")
    with pytest.raises(schematic.SchematicError, match="two different modules are named same"):
        schematic.netlist(top)


def test_port_named_twice():
    with pytest.raises(schematic.SchematicError, match="named twice"):
        schematic.module("cell", ["A", "A"])
