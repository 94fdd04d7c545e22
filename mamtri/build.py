import argparse
import os
import sys
from functools import partial

import klayout.db as db

from mamtri import cells, kit, primitives, schematic

BLOCKS = {
    "idac_unit": cells.idac_unit,
    "npn_quad": primitives.npn_quad,
    "npn_pair": primitives.npn_pair,
    "npn_array_split": partial(primitives.npn_array, name="npn_array_split", order="ABBA", common_emitter=False),
    "rppd_resistor": primitives.rppd_resistor,
    "rppd_array": primitives.rppd_array,
    "rppd_array_three": lambda layout: primitives.rppd_array(layout, "rppd_array_three", resistors=3, segments=2),
    "switch_triple": primitives.switch_triple,
    "cascode_triple": primitives.cascode_triple,
    "lv_mirror_n": partial(primitives.lv_mirror, name="lv_mirror_n", kind="nmos", width=2.0, length=1.0, fingers=2, ratio=1),
    "lv_mirror_p": partial(primitives.lv_mirror, name="lv_mirror_p", kind="pmos", width=4.0, length=1.0, fingers=2, ratio=2),
    "guard_ring": primitives.guard_rings,
    "dummy_edge": primitives.rppd_dummy_edge,
    "cmim_array": primitives.cmim_array,
    "cmim_array_wide": partial(primitives.cmim_array, name="cmim_array_wide", columns=4, rows=1),
}


def write_gds(block, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells = False
    options.add_cell(block.cell.cell_index())
    block.canvas.layout.write(path, options)


def build(names, folder):
    for sub in ("gds", "spice"):
        os.makedirs(os.path.join(folder, sub), exist_ok=True)
    for name in names:
        if name not in BLOCKS:
            raise SystemExit(f"mamtri.build: unknown block {name!r}; blocks are {', '.join(BLOCKS)}")
        layout = kit.new_layout()
        block = BLOCKS[name](layout)
        write_gds(block, os.path.join(folder, "gds", f"{name}.gds"))
        schematic.write_spice(block.module, os.path.join(folder, "spice", f"{name}.spice"))
        print(f"mamtri.build: {name} {block.box[2] - block.box[0]:.2f} x {block.box[3] - block.box[1]:.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mamtri.build")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)
    build(arguments.blocks, arguments.out)


if __name__ == "__main__":
    main()
