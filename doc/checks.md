# Device voltage check

Every sg13_lv and sg13_hv MOS device of a bench must stay within the maximum voltage that the SG13G2 Process Specification (Rev. 1.2) gives for it, on every pair of its terminals, at every point of every simulation and at every corner. We check this after each ngspice run of a bench with `python -m mamtri.measure.voltages`, which signoff runs as a post script of the bench:

    [[bench]]
    name = "states"
    deck = "benches/idac_unit/states.sp"
    post = "PYTHONPATH=. .venv/bin/python -m mamtri.measure.voltages"

The figures it prints are judged by signoff against spec rows, like any figure of the deck. In signoff/idac_unit.toml the states bench (every operating point, IREF off and the power-up ramp) and the settle bench (its six edges on a 10 ps grid) run the check, and the own rows lv_voltage and lv_voltage_edges hold lv_vmax to 1.65 V at every corner.

## Limits

| Devices | Limit | SG13G2 Process Specification |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | 1.65 V | Sections 2.1 NMOS, 2.2 PMOS and 2.3 iNMOS, VGS ≤ 1.65 V at 125 °C |
| sg13_hv_nmos, sg13_hv_pmos | 3.3 V | Sections 2.4 HV-NMOS, 2.5 HV-PMOS and 2.6 HV-iNMOS, VGS ≤ 3.3 V |

The specification gives the figure for VGS only. We apply it to all six terminal pairs (d-g, d-s, d-b, g-s, g-b, s-b), in both signs, and at every temperature rather than only at 125 °C. Options --limit-lv and --limit-hv set other limits.

Note that sections 2.4 and 2.6 state the 3.3 V for a gate length of at least 0.6 µm, and section 2.5 for at least 0.5 µm, both at 27 °C. The cascodes of idac_unit and the bias followers of the benches are drawn at 0.45 µm, for which these sections give no figure, so the hv limit is provisional for them.

## Inputs

signoff runs each deck in its own folder and names it in SIGNOFF_DIR, which is the default of --folder. The check reads these files there:
- run.sp, the deck as run. Its first line is the title. Its top-level X lines and any .subckt in it are read, and .control blocks are skipped.
- cells.spice, the extracted cells, one flat .subckt each.
- Every *.raw file, written by the deck with `set filetype=ascii` and `write`. One file may hold several plots.

Other files named by .include or .lib lines are not read, so a subcircuit defined only there is refused.

The hierarchy is walked down from the top-level instances. An X line whose subcircuit is sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos is a device with terminals d g s b, named as ngspice names it (xdut.x0). Other kit devices (npn13g2, rppd, cap_cmim and the rest of the kit's subcircuits) are leaves and are not judged. A net inside instance xdut is the vector v(xdut.NET), a port net takes the name of the outer node, and node 0 (or gnd) is ground at 0 V without a vector. Nodes inside the kit's own subcircuits, such as v(n.xdut.x0.nsg13_lv_pmos#gp), are not read.

Operating point, dc sweep and transient plots are judged at every point. AC, noise, transfer function and other small-signal plots hold phasors or densities rather than terminal voltages, so they are skipped with a note on stderr. mamtri/measure/raw.py reads the raw files and reads complex values as complex.

## Results

| Figure | Meaning |
|---|---|
| lv_vmax | Largest terminal-pair voltage of any sg13_lv device (V) |
| lv_over | Number of (device, pair) combinations above the lv limit |
| hv_vmax | As lv_vmax for sg13_hv devices, printed only when there are any |
| hv_over | As lv_over for sg13_hv devices, printed with hv_vmax |

After each group a plain line names the worst device, its pair, the raw file, the plot and the point, with the time or sweep value of that point. On a tie the first device, pair, file, plot and point in reading order is named.

| Exit code | Meaning |
|---|---|
| 0 | Every device was judged in every large-signal plot, whether or not a figure is over its limit |
| 2 | An input is missing or garbled, and stderr says which |

Exit code 2 is given for a missing, empty or binary run.sp, cells.spice or raw file, a folder in their place, a raw file that cannot be read (truncated values, a bad number, a wrong variable count, a missing header line), a terminal net without a vector in some plot, a value that is not finite, a subcircuit that is neither defined nor a kit device, a raw file with no large-signal plot, a netlist without any sg13_lv device and a limit that is not a positive finite voltage. A value that is not finite is named by its file, plot, vector and point, in the terminal traces and in the sweep or time vector alike.

## Hand check

tests/cases/voltages_hand.sp (with its cell in voltages_hand_cells.spice) sets the terminals from sources, runs an operating point and a dc sweep of vb from 1.5 V to 1.7 V in steps of 0.1 V, and writes hand.raw. It uses the kit's mos_tt models with ngspice-45.

| Device | Terminals (V) | Worst pair by hand |
|---|---|---|
| xp, sg13_lv_pmos | d 0.2, g 0, s 1.2, b 1.5 to 1.7 | g-b, 1.7 V at the last sweep point |
| xhalf.xn, sg13_lv_nmos | d 1.4 through a port, g 0.7 from a divider inside the cell, s and b 0 | d-s and d-b, 1.4 V |
| xhv, sg13_hv_nmos | d 3.0, g 0, s and b 0 | d-g, d-s and d-b, 3.0 V |

The check printed lv_vmax = 1.7 with lv_over = 1 (xp, g-b, point 2 of the dc sweep) and hv_vmax = 3 with hv_over = 0, as computed by hand. With --limit-lv 1.39 it counts 4 combinations (xp g-b and d-b, xhalf.xn d-s and d-b), and with 1.41 it counts 2. tests/test_voltages.py runs the deck through ngspice and compares all of these numbers.

# Bad input

Every command of mamtri answers an input that it cannot use with exit status 2 and a message on stderr that names the file, and the line or point where there is one. A missing file, a folder in place of a file, an empty file, a binary file (one that is not UTF-8, or that holds a control character other than tab, line feed, form feed or return) and a value that is not finite (nan, inf or a number past the float range, such as 1e999) are each refused. The commands that write (mamtri.build, mamtri.dem stimuli and report, and both studies) check every name and folder before they write, and write each file through a temporary file in its own folder that is renamed into place, so a failed run leaves the old files whole. mamtri.build renames the GDS and netlists of all its blocks only once every one of them is written. mamtri.measure.rules exits 1 for a rule violation and 2 for an unreadable layout, and mamtri.dem check checks every file that it is given before it exits 2 for any bad one.

tests/probes.py runs each command below on its input in a folder of its own, and tests/test_probes.py holds the table to what the probes give and each message to the text that the probe expects.

<!-- Generated by `make probes` (tests/probes.py); regenerate it, do not edit it. -->

| Command | Input | Exit | First line of the message |
|---|---|---|---|
| `mamtri.measure.settling --folder run` | no settle.data | 2 | mamtri.measure.settling: cannot read run/settle.data: No such file or directory |
| `mamtri.measure.settling --folder run` | an empty settle.data | 2 | mamtri.measure.settling: run/settle.data is empty |
| `mamtri.measure.settling --folder run` | a binary settle.data | 2 | mamtri.measure.settling: run/settle.data is not a text file (byte 128 is 0x80) |
| `mamtri.measure.settling --folder run` | settle.data is a folder | 2 | mamtri.measure.settling: run/settle.data is a folder, not a file |
| `mamtri.measure.settling --folder run` | a value that is not a number | 2 | mamtri.measure.settling: run/settle.data:7722: '1.9x' is not a number |
| `mamtri.measure.settling --folder run` | nan in the output current inside the settle window | 2 | mamtri.measure.settling: run/settle.data: plot 'Transient Analysis' vector i(vsensep) is nan at point 700 (time = 3.5e-09) |
| `mamtri.measure.settling --folder run` | nan in a control | 2 | mamtri.measure.settling: run/settle.data: plot 'Transient Analysis' vector v(swz) is nan at point 700 (time = 3.5e-09) |
| `mamtri.measure.settling --folder run` | inf in the time | 2 | mamtri.measure.settling: run/settle.data: plot 'Transient Analysis' vector time is inf at point 700 |
| `mamtri.measure.settling --folder run` | no v(swz) | 2 | mamtri.measure.settling: run/settle.data: plot 'Transient Analysis' lacks v(swz) |
| `mamtri.measure.settling --folder run` | an operating point in place of the transient | 2 | mamtri.measure.settling: run/settle.data: 0 transient plots, expected one |
| `mamtri.measure.settling` | neither --folder nor SIGNOFF_DIR | 2 | mamtri.measure.settling: no folder (give --folder or set SIGNOFF_DIR) |
| `mamtri.measure.voltages --folder run` | no folder run | 2 | mamtri.measure.voltages: folder run does not exist |
| `mamtri.measure.voltages --folder run` | run is a file | 2 | mamtri.measure.voltages: run is a file, not a folder |
| `mamtri.measure.voltages --folder run` | no run.sp | 2 | mamtri.measure.voltages: run/run.sp is missing |
| `mamtri.measure.voltages --folder run` | a binary run.sp | 2 | mamtri.measure.voltages: run/run.sp is not a text file (byte 128 is 0x80) |
| `mamtri.measure.voltages --folder run` | an empty run.sp | 2 | mamtri.measure.voltages: run/run.sp is empty |
| `mamtri.measure.voltages --folder run` | a binary cells.spice | 2 | mamtri.measure.voltages: run/cells.spice is not a text file (byte 128 is 0x80) |
| `mamtri.measure.voltages --folder run` | cells.spice is a folder | 2 | mamtri.measure.voltages: run/cells.spice is a folder, not a file |
| `mamtri.measure.voltages --folder run` | no raw file | 2 | mamtri.measure.voltages: no raw file in run |
| `mamtri.measure.voltages --folder run` | a binary run.raw | 2 | mamtri.measure.voltages: run/run.raw is not a text file (byte 128 is 0x80) |
| `mamtri.measure.voltages --folder run` | an empty run.raw | 2 | mamtri.measure.voltages: run/run.raw is empty |
| `mamtri.measure.voltages --folder run` | nan in a terminal voltage | 2 | mamtri.measure.voltages: run/run.raw: plot 'Operating Point' vector v(b) is nan at point 0 |
| `mamtri.measure.voltages --folder run` | a device that is neither defined nor a kit device | 2 | mamtri.measure.voltages: run/run.sp:2: xu instantiates mystery, which is neither defined nor a kit device |
| `mamtri.measure.voltages --folder run --limit-lv nan` | a limit of nan | 2 | mamtri.measure.voltages: --limit-lv nan is not a positive finite voltage |
| `mamtri.measure.wiring cell.spice A` | no cell.spice | 2 | mamtri.measure.wiring: cannot read cell.spice: No such file or directory |
| `mamtri.measure.wiring cell.spice A` | an empty cell.spice | 2 | mamtri.measure.wiring: cell.spice is empty |
| `mamtri.measure.wiring cell.spice A` | a binary cell.spice | 2 | mamtri.measure.wiring: cell.spice is not a text file (byte 128 is 0x80) |
| `mamtri.measure.wiring cell.spice A` | cell.spice is a folder | 2 | mamtri.measure.wiring: cell.spice is a folder, not a file |
| `mamtri.measure.wiring cell.spice A` | a capacitance that is not a number | 2 | mamtri.measure.wiring: cell.spice:2: capacitance '1x' is not a number |
| `mamtri.measure.wiring cell.spice A` | a capacitance that is not finite | 2 | mamtri.measure.wiring: cell.spice:2: capacitance '1e999' is not finite |
| `mamtri.measure.wiring cell.spice C` | a net without capacitance | 2 | mamtri.measure.wiring: no capacitance on C in cell.spice |
| `mamtri.measure.rules layout.gds` | no layout.gds | 2 | ERROR layout.gds: no such file |
| `mamtri.measure.rules layout.gds` | an empty layout.gds | 2 | ERROR layout.gds is empty |
| `mamtri.measure.rules layout.gds` | a binary layout.gds | 2 | ERROR layout.gds: not a readable layout (Stream has unknown format: layout.gds in Layout.read) |
| `mamtri.measure.rules layout.gds` | a text layout.gds | 2 | ERROR layout.gds: not a readable layout (Stream has unknown format: layout.gds in Layout.read) |
| `mamtri.measure.rules layout.gds` | layout.gds is a folder | 2 | ERROR layout.gds is a folder, not a layout file |
| `mamtri.measure.rules layout.gds none.gds` | a good layout, then a missing one | 2 | NONE  layout.gds: plain holds no npn13G2 group or rppd array, so nothing was checked |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | no values.csv | 2 | mamtri.studies.settle_map: cannot read values.csv: No such file or directory |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | an empty values.csv | 2 | mamtri.studies.settle_map: values.csv is empty |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | a binary values.csv | 2 | mamtri.studies.settle_map: values.csv is not a text file (byte 128 is 0x80) |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | values.csv is a folder | 2 | mamtri.studies.settle_map: values.csv is a folder, not a file |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | a value of nan | 2 | mamtri.studies.settle_map: values.csv:2: value 'nan' is not finite |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | a value of 1e999 | 2 | mamtri.studies.settle_map: values.csv:2: value '1e999' is not finite |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out map.md` | a line of four fields | 2 | mamtri.studies.settle_map: values.csv:2: 4 fields, expected 5 |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out none/map.md` | --out in a missing folder | 2 | mamtri.studies.settle_map: cannot write none/map.md: No such file or directory |
| `mamtri.studies.settle_map values.csv --corners tt --at edge=50p --at skew=-25p,0 --at vsw_fixed=1.75 --out out` | --out naming a folder | 2 | mamtri.studies.settle_map: cannot write out: it is a folder |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | no window.log | 2 | mamtri.studies.window: cannot read window.log: No such file or directory |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | an empty window.log | 2 | mamtri.studies.window: window.log is empty |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | a binary window.log | 2 | mamtri.studies.window: window.log is not a text file (byte 128 is 0x80) |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | window.log is a folder | 2 | mamtri.studies.window: window.log is a folder, not a file |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | a figure of nan | 2 | mamtri.studies.window: rout at tt vcas_shift=-25m: rout_mohm = 'nan' is not finite |
| `mamtri.studies.window window.log --corners tt --at vcas_shift=-25m,25m --out window.md` | a run that printed an error | 2 | mamtri.studies.window: rout at tt vcas_shift=25m failed: ngspice: ERROR |
| `mamtri.build npn_quad bogus --out out` | a good block, then an unknown one | 2 | mamtri.build: unknown block 'bogus'; blocks are idac_unit, npn_quad, npn_pair, npn_array_split, rppd_resistor, rppd_array, rppd_array_three, switch_triple, cascode_triple, keeper_triple, cascode_gates, lv_mirror_n, lv_mirror_p, guard_ring, dummy_edge, cmim_array, cmim_array_wide |
| `mamtri.build npn_quad --out out` | --out naming a file | 2 | mamtri.build: --out out is a file, not a folder |
| `mamtri.build npn_quad --out out` | a file named gds in the output folder | 2 | mamtri.build: out/gds is a file, not a folder |
| `PDK_ROOT=missing mamtri.build npn_quad --out out` | PDK_ROOT=missing, a folder without the kit | 2 | mamtri.build: process kit ihp-sg13g2 not found under PDK_ROOT=missing |
| `mamtri.build --reference netlists` | --reference naming a file | 2 | mamtri.build: --reference netlists is a file, not a folder |
| `mamtri.dem check empty.codes` | an empty file | 2 | mamtri.dem: empty.codes is empty |
| `mamtri.dem check one.codes` | a file of one sample | 2 | mamtri.dem: one.codes: 1 sample, code 5, so no sample-to-sample change to count |
| `mamtri.dem check first.codes garbled.codes last.codes` | good, garbled, good | 2 | mamtri.dem: garbled.codes:3: code 17 is outside -16..16 |
| `mamtri.dem check binary.codes` | a binary file | 2 | mamtri.dem: binary.codes is not a text file (byte 128 is 0x80) |
| `mamtri.dem check codes` | a folder | 2 | mamtri.dem: codes is a folder, not a file |
| `mamtri.dem check none.codes` | a missing file | 2 | mamtri.dem: cannot read none.codes: No such file or directory |
| `mamtri.dem check nan.codes` | a code of nan | 2 | mamtri.dem: nan.codes:3: sample and code must be integers, got '1 nan +' |
| `mamtri.dem stimuli --out cases` | --out naming a file | 2 | mamtri.dem: --out cases is a file, not a folder |
| `mamtri.dem report --out none/report.md` | --out in a missing folder | 2 | mamtri.dem: cannot write none/report.md: No such file or directory |
| `mamtri.dem report --out report.md` | --out naming a folder | 2 | mamtri.dem: cannot write report.md: it is a folder |

<!-- End of the generated probe table. -->
