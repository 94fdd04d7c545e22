# Mamtri

Mamtri is a Python library of SG13G2 layout primitives and the current-steering blocks built from them. Every block is one Python generator that returns both its schematic (an Hdl21 module, written out as a SPICE netlist) and its layout (klayout.db, placing the kit's SG13_dev PCells and drawing the wiring). Nothing that is built is committed.

The first block is a tri-level current-steering DAC array of 16 signal cells and 4 dummy cells, with a 20 uA unit current at 16 MS/s and a 320 MHz sub-interval clock. Its unit cell, idac_unit, and every primitive are drawn and pass DRC, LVS and extraction. The unit cell's benches run at the five corners on the extracted cell with a bench bias (doc/unit_cell.md), and the DEM reference (mamtri.dem) writes the thermometer-code stimuli in tests/cases. The bias, the switch driver and the array follow, and signoff/pending lists what is still open.

## Set-up

Two commands, from the repository's root on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make` | Creates the venv (.venv) and builds every netlist and layout into build/ |
| `make test` | Runs the tests and the layout rule check on every built layout, then `signoff run` on every configuration, and prints signoff/pending |

`.ci/run` calls both with an empty HOME.

The project needs these tools on the machine, which it does not install itself:
- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.
- ngspice, Magic, netgen and KLayout, which `signoff` drives.
- The ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk).

Hdl21 and its SG13G2 package (hdl21 and ihp-hdl21 from PyPI) install into .venv, together with the klayout Python module.

## Repository

| Path | Contents |
|---|---|
| mamtri/kit.py | Kit access: PDK_ROOT, layers, the SG13_dev PCells |
| mamtri/draw.py | Drawing: boxes, cuts, via stacks, taps, guard rings, port labels |
| mamtri/schematic.py | Hdl21 devices and modules |
| mamtri/primitives.py | Common-centroid npn13G2 rows (quad, pair), rppd arrays, sg13_lv mirrors, cap_cmim arrays, switch and cascode triples, guard rings and dummy edges (doc/primitives.md) |
| mamtri/rules.py | `python -m mamtri.rules GDS ...`, the layout rule check for edge dummies and closed guard rings of every npn13G2 group and rppd array |
| mamtri/cells.py | The unit cell idac_unit |
| mamtri/build.py | `python -m mamtri.build` writes build/gds and build/spice |
| mamtri/extracted.py | Wiring capacitance of single nets in an extracted netlist |
| mamtri/raw.py | Reader of ngspice ASCII raw files, every plot, real and complex |
| mamtri/voltages.py | `python -m mamtri.voltages`, the device voltage check that signoff runs after a bench (doc/checks.md) |
| mamtri/settling.py | `python -m mamtri.settling`, the settling time and transition-charge asymmetry of the settle bench |
| mamtri/dem.py | DEM reference: codes to cell states, state-change counts, stimuli; `make stimuli` rewrites tests/cases/dem_*.codes and doc/dem_load_steps.md |
| benches/idac_unit/ | The unit cell's benches for signoff (states, rout, noise, settle, mismatch) and their bench bias |
| mamtri/sweep.py | Reading of the values and printed figures of `signoff sim` sweeps, by corner and parameter |
| mamtri/settle_map.py, mamtri/window.py | `make study-settle-map` and `make study-window` collect their sweeps into doc/settle_map.md and doc/window.md |
| studies/ | ngspice decks run by `make study-unit-op` and `make study-dump-feed` on the extracted cell, and studies/with_wells.sh (`make study-wells-settle`, `make study-wells-states`), a bench rerun with the switch n-well junctions added |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults holds the planted faults, tests/cases the project's own stimuli, tests/fixtures files taken from elsewhere |
| doc/ | Design notes (unit_cell.md, primitives.md, dem.md), the device voltage check (checks.md), the generated load-step table, settle map and operating window, and the design review |

Every port is labelled in the top cell on its metal layer with datatype 25, with a pin shape on datatype 2.
