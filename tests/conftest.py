import pytest

from mamtri import build, kit
from mamtri.blocks import idac_unit


@pytest.fixture(scope="session")
def unit():
    layout = kit.new_layout()
    return idac_unit.idac_unit(layout)


@pytest.fixture(scope="session")
def blocks():
    """Every block that the build writes, except the unit cell, each in a layout of its own."""
    return {name: generator(kit.new_layout()) for name, generator in build.BLOCKS.items() if name != "idac_unit"}
