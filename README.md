# Mamtri

Mamtri is a Python library of SG13G2 layout primitives and the current-steering blocks built from them. Every block is one Python generator that returns both its schematic (an Hdl21 module, or a plain netlist where Hdl21 does not install, written out as SPICE) and its layout (klayout.db, placing the kit's SG13_dev PCells and drawing the wiring). Nothing that is built is committed.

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

## Python and the two netlist paths

The venv is made from the interpreter that PYTHON_BASE names (default `python3`), and the Makefile prints its path, its version and the netlist path that it gives. Changing PYTHON_BASE makes the venv afresh. The pins in requirements.txt need Python 3.11 or later.

| Python | Netlists | Example |
|---|---|---|
| 3.11 or 3.12 | Hdl21 and its SG13G2 package (hdl21 and ihp-hdl21 7.0.0 from PyPI) | `make` on the default `python3` |
| 3.13 or later | The plain path of mamtri.schematic, because hdl21 7.0 needs Python below 3.13 | `make PYTHON_BASE=/usr/bin/python3` |

Both paths are driven by the same calls in the generators and write the same SPICE for ngspice, netgen and `signoff`. The Hdl21 netlist of every block is committed in tests/cases/netlists, written by `make netlists`. tests/test_netlists.py holds these files equal to what Hdl21 writes wherever requirements.txt installs it, and it builds every block with hdl21 hidden from the import path and compares each plain netlist with them device by device (nets, models, parameters) on every machine. On Python 3.13 the first of these can only confirm that the plain path was taken because Hdl21 does not install there.

A module is run from the repository's root through the venv, since the interpreter outside it may have no hdl21 or klayout (for example `PYTHONPATH=. .venv/bin/python -m mamtri.measure.rules build/gds/*.gds`). The targets in the Makefile do the same.

## Repository

| Path | Contents |
|---|---|
| mamtri/kit.py | Kit access: PDK_ROOT, layers, the SG13_dev PCells |
| mamtri/draw.py | Drawing: boxes, cuts, via stacks, taps, rings, port labels, and the Block that every generator returns |
| mamtri/schematic.py | Kit devices and modules, netlisted by Hdl21 or by the plain path |
| mamtri/files.py | Reading text inputs (a missing, folder, empty or binary file is refused by name) and writing through temporary files renamed into place |
| mamtri/build.py | `make` runs `python -m mamtri.build`, which writes build/gds and build/spice for every entry of its BLOCKS table; `make netlists` rewrites tests/cases/netlists |
| mamtri/dem.py | DEM reference: codes to cell states, state-change counts, stimuli; `make stimuli` rewrites tests/cases/dem_*.codes and doc/dem_load_steps.md |
| mamtri/primitives/ | One module per device family (doc/primitives.md): centroid (common-centroid order), rings (guard rings, dummy edges), npn (npn13G2 rows, quad, pair), rppd (rppd arrays and the rppd dummy edge), cmim (cap_cmim arrays), mos (switch, keeper and cascode triples, and the cascode gate switches), mirror (sg13_lv mirrors) |
| mamtri/blocks/ | One module per block: idac_unit, the unit cell |
| mamtri/measure/ | raw (ngspice ASCII raw files), settling (settling time and transition-charge asymmetry of the settle bench), voltages (the device voltage check that signoff runs after a bench, doc/checks.md), rules (edge dummies and closed guard rings of every npn13G2 group and rppd array), wiring (wiring capacitance of single nets in an extracted netlist) |
| mamtri/studies/ | sweep (values and printed figures of `signoff sim` sweeps), settle_map and window, which `make study-settle-map` and `make study-window` collect into doc/settle_map.md and doc/window.md |
| benches/idac_unit/ | The unit cell's benches for signoff (states, rout, noise, settle, mismatch) and their bench bias |
| studies/ | ngspice decks run by `make study-unit-op` and `make study-dump-feed` on the extracted cell, and by `make study-cascode-base` on one kit npn13G2 (the sink cascode's base current, a second simulation of a states-bench figure) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults holds the planted faults, tests/cases the project's own stimuli and reference netlists, tests/fixtures files taken from elsewhere, and tests/probes.py the bad-input probes of every command (`make probes` rewrites their table in doc/checks.md) |
| doc/ | Design notes (unit_cell.md, primitives.md, dem.md), the device voltage check and the bad-input probes (checks.md), the generated load-step table, settle map and operating window, and the design review |

Every port is labelled in the top cell on its metal layer with datatype 25, with a pin shape on datatype 2.
