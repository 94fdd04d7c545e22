import pytest

from mamtri import cells, kit, primitives


@pytest.fixture(scope="session")
def unit():
    layout = kit.new_layout()
    return cells.idac_unit(layout)


@pytest.fixture(scope="session")
def blocks():
    made = {}
    for name, generator in (("npn_quad", primitives.npn_quad), ("rppd_resistor", primitives.rppd_resistor),
                            ("switch_triple", primitives.switch_triple), ("cascode_triple", primitives.cascode_triple)):
        made[name] = generator(kit.new_layout())
    return made
