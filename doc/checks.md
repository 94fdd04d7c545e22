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

Exit code 2 is given for a missing run.sp, cells.spice or raw file, a raw file that cannot be read (truncated values, a bad number, a wrong variable count, a missing header line), a terminal net without a vector in some plot, a value that is not finite, a subcircuit that is neither defined nor a kit device, a raw file with no large-signal plot and a netlist without any sg13_lv device.

## Hand check

tests/cases/voltages_hand.sp (with its cell in voltages_hand_cells.spice) sets the terminals from sources, runs an operating point and a dc sweep of vb from 1.5 V to 1.7 V in steps of 0.1 V, and writes hand.raw. It uses the kit's mos_tt models with ngspice-45.

| Device | Terminals (V) | Worst pair by hand |
|---|---|---|
| xp, sg13_lv_pmos | d 0.2, g 0, s 1.2, b 1.5 to 1.7 | g-b, 1.7 V at the last sweep point |
| xhalf.xn, sg13_lv_nmos | d 1.4 through a port, g 0.7 from a divider inside the cell, s and b 0 | d-s and d-b, 1.4 V |
| xhv, sg13_hv_nmos | d 3.0, g 0, s and b 0 | d-g, d-s and d-b, 3.0 V |

The check printed lv_vmax = 1.7 with lv_over = 1 (xp, g-b, point 2 of the dc sweep) and hv_vmax = 3 with hv_over = 0, as computed by hand. With --limit-lv 1.39 it counts 4 combinations (xp g-b and d-b, xhalf.xn d-s and d-b), and with 1.41 it counts 2. tests/test_voltages.py runs the deck through ngspice and compares all of these numbers.
