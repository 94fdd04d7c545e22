import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mamtri.measure import raw, voltages

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

MOS_AT_TOP = "xm d g s b sg13_lv_nmos w=1u l=0.13u\n"
UNIT = """.subckt unit outp gate vsw vss
X0 outp__a_1 gate col vsw sg13_lv_pmos ad=0.68p w=2u l=0.13u pre_layout=0
Rw0 outp outp__a_1 10
X1 col vb emit vss npn13g2 nx=1
X2 emit vss__1 vss rppd l=11.6u w=2u b=0
.ends unit
"""


# BENCH FOLDERS
def plot_text(name, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: bench", "Date: Sun Dec 20 13:16:32  2026", f"Plotname: {name}", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, vector in enumerate(names):
            value = vectors[vector][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if flags == "complex" else f"{value:.15e}"
            lines.append((f" {point}" if index == 0 else "") + "\t" + text)
        lines.append("")
    return "\n".join(lines) + "\n"


def op(volts):
    return "Operating Point", {f"v({net})": [value] for net, value in volts.items()}


def bench(folder, body, cells="", plots=(), files=None):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.include cells.spice\n{body}.control\nop\nwrite run.raw\n.endc\n.end\n")
    (folder / "cells.spice").write_text(f"* The cells of bench check\n{cells}")
    for filename, chosen in ({"run.raw": plots} if files is None else files).items():
        (folder / filename).write_text("".join(plot_text(name, vectors) for name, vectors in chosen))
    return folder


def check(capsys, folder, *options):
    code = voltages.main(["--folder", str(folder), *options])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    plain = [line for line in lines if " = " not in line]
    return code, figures, plain, captured.err


# LIMITS
@pytest.mark.parametrize("volts, over", [(1.651, 1), (1.649, 0), (1.65, 0)])
def test_one_pair_at_the_lv_limit(tmp_path, capsys, volts, over):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": volts, "g": volts / 2, "s": 0.0, "b": volts / 2})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures == {"lv_vmax": pytest.approx(volts, abs=1e-12), "lv_over": over}
    assert len(plain) == 1 and "xm (sg13_lv_nmos), d-s" in plain[0]


def test_limit_options(tmp_path, capsys):
    folder = bench(tmp_path, MOS_AT_TOP + "xh d g s b sg13_hv_pmos w=1u l=0.45u\n", plots=[op({"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.5})])
    assert check(capsys, folder)[1] == {"lv_vmax": 1.0, "lv_over": 0, "hv_vmax": 1.0, "hv_over": 0}
    assert check(capsys, folder, "--limit-lv", "0.9", "--limit-hv", "0.4")[1] == {"lv_vmax": 1.0, "lv_over": 1, "hv_vmax": 1.0, "hv_over": 5}


# THE WORST OF SEVERAL
@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_device(tmp_path, capsys, order):
    lines = ["xsmall a 0 0 0 sg13_lv_nmos\n", "xlarge b 0 0 0 sg13_lv_nmos\n"]
    if order == "larger first":
        lines.reverse()
    folder = bench(tmp_path, "".join(lines), plots=[op({"a": 1.2, "b": 1.7})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures["lv_vmax"] == 1.7 and figures["lv_over"] == 3
    assert "xlarge" in plain[0] and "xsmall" not in plain[0]


def test_a_tie_names_the_first(tmp_path, capsys):
    plots = [op({"a": 1.4, "b": 1.4}), ("DC transfer characteristic", {"v(v-sweep)": [0.0, 1.0], "v(a)": [1.4, 1.4], "v(b)": [1.4, 1.4]})]
    folder = bench(tmp_path, "xfirst a 0 0 0 sg13_lv_nmos\nxsecond b 0 0 0 sg13_lv_nmos\n", plots=plots)
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0 and figures == {"lv_vmax": 1.4, "lv_over": 0}
    assert "xfirst (sg13_lv_nmos), d-g" in plain[0] and "plot 'Operating Point'" in plain[0]


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_plot(tmp_path, capsys, order):
    plots = [("Operating Point", {"v(a)": [1.2]}), ("DC transfer characteristic", {"v(v-sweep)": [0.0, 1.0], "v(a)": [0.0, 1.3]})]
    if order == "larger first":
        plots = [("Operating Point", {"v(a)": [1.3]}), ("DC transfer characteristic", {"v(v-sweep)": [0.0, 1.0], "v(a)": [0.0, 1.2]})]
    folder = bench(tmp_path, "xm a 0 0 0 sg13_lv_pmos\n", plots=plots)
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0 and figures["lv_vmax"] == 1.3
    expected = "plot 'Operating Point'" if order == "larger first" else "plot 'DC transfer characteristic' of run.raw, point 1 (v(v-sweep) 1)"
    assert expected in plain[0]


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_raw_file(tmp_path, capsys, order):
    files = {"a.raw": [op({"a": 1.5})], "b.raw": [op({"a": 1.1})]}
    if order == "larger last":
        files = {"a.raw": [op({"a": 1.1})], "b.raw": [op({"a": 1.5})]}
    folder = bench(tmp_path, "xm a 0 0 0 sg13_lv_pmos\n", files=files)
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0 and figures["lv_vmax"] == 1.5
    assert ("of a.raw" if order == "larger first" else "of b.raw") in plain[0]


@pytest.mark.parametrize("values, where", [([1.5, 1.2, 0.3], "point 0 (time 0)"), ([0.3, 1.2, 1.5], "point 2 (time 2e-09)"), ([-0.3, -1.5, 1.2], "point 1 (time 1e-09)")])
def test_worst_point(tmp_path, capsys, values, where):
    plots = [("Transient Analysis", {"time": [0.0, 1e-9, 2e-9], "v(a)": values})]
    folder = bench(tmp_path, "xm a 0 0 0 sg13_lv_pmos\n", plots=plots)
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0 and figures["lv_vmax"] == 1.5
    assert plain[0].endswith(f"plot 'Transient Analysis' of run.raw, {where}")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("pair", voltages.PAIRS)
def test_every_pair_can_be_the_worst(tmp_path, capsys, pair, sign):
    # 1.0 V against -1.0 V on the chosen pair, 1.0 V or 0 on every other
    volts = {terminal: 0.0 for terminal in voltages.TERMINALS}
    volts[pair[0]], volts[pair[1]] = sign * 1.0, -sign * 1.0
    folder = bench(tmp_path, "xm td tg ts tb sg13_lv_pmos\n", plots=[op({f"t{terminal}": value for terminal, value in volts.items()})])
    code, figures, plain, _ = check(capsys, folder, "--limit-lv", "1.5")
    assert code == 0
    assert figures == {"lv_vmax": 2.0, "lv_over": 1}
    assert f", {pair[0]}-{pair[1]} at 2 V" in plain[0]


# HIERARCHY
def test_port_net_takes_the_outer_name(tmp_path, capsys):
    # X0 sits on ports gate and vsw, which have no vector of their own inside xdut
    folder = bench(tmp_path, "xdut out sw vsw 0 unit\n", UNIT, [op({"out": 0.2, "sw": 0.0, "vsw": 1.2, "xdut.outp__a_1": 0.21, "xdut.col": 0.5})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures == {"lv_vmax": 1.2, "lv_over": 0}
    assert "xdut.x0 (sg13_lv_pmos), g-b" in plain[0]


def test_port_net_inside_the_instance_is_not_read(tmp_path, capsys):
    plots = [op({"out": 0.2, "xdut.gate": 0.0, "xdut.vsw": 1.2, "xdut.outp__a_1": 0.21, "xdut.col": 0.5})]
    folder = bench(tmp_path, "xdut out sw vsw 0 unit\n", UNIT, plots)
    code, _, _, error = check(capsys, folder)
    assert code == 2
    assert "has no vector v(sw) for terminal g of xdut.x0" in error


def test_nested_instance(tmp_path, capsys):
    cells = UNIT + ".subckt pair supply low\nxleft o_l bias supply low unit\nxright o_r bias supply low unit\nrbias supply bias 1k\n.ends pair\n"
    volts = {"vdd": 1.3, "xtop.bias": 0.1, "xtop.o_l": 0.3, "xtop.o_r": 0.3}
    for side, col in (("xleft", 0.6), ("xright", -0.2)):
        volts.update({f"xtop.{side}.outp__a_1": 0.3, f"xtop.{side}.col": col})
    folder = bench(tmp_path, "xtop vdd 0 pair\n", cells, [op(volts)])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures == {"lv_vmax": 1.5, "lv_over": 0}
    assert "xtop.xright.x0 (sg13_lv_pmos), s-b at 1.5 V" in plain[0]


def test_ground_terminals_need_no_vector(tmp_path, capsys):
    folder = bench(tmp_path, "xm 0 g 0 gnd sg13_lv_nmos\n", plots=[op({"g": -1.6})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures == {"lv_vmax": 1.6, "lv_over": 0}
    assert "xm (sg13_lv_nmos), d-g at 1.6 V" in plain[0]


def test_kit_devices_at_top_and_hv_figures_only_with_hv_devices(tmp_path, capsys):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.2, "g": 0.0, "s": 0.0, "b": 0.0, "hv": 3.4})])
    assert check(capsys, folder)[1] == {"lv_vmax": 1.2, "lv_over": 0}
    folder = bench(tmp_path, MOS_AT_TOP + "xfollow hv g s 0 sg13_hv_nmos w=4u l=0.45u ng=1\n", plots=[op({"d": 1.2, "g": 0.0, "s": 0.0, "b": 0.0, "hv": 3.4})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures == {"lv_vmax": 1.2, "lv_over": 0, "hv_vmax": 3.4, "hv_over": 3}
    assert len(plain) == 2 and "worst sg13_hv device xfollow (sg13_hv_nmos), d-g at 3.4 V against 3.3 V" in plain[1]


def test_continuation_comments_and_case(tmp_path, capsys):
    body = "* a comment\nXM D\n* between\n+ G S ; inline\n+ B SG13_LV_NMOS W = 1u\n+ l={0.13u * 1}  $ trailing\n"
    folder = bench(tmp_path, body, plots=[op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0 and figures["lv_vmax"] == 1.0
    assert "xm (sg13_lv_nmos)" in plain[0]


def test_small_signal_plots_are_not_judged(tmp_path, capsys):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    ac = plot_text("AC Analysis", {"frequency": [1e3], "v(d)": [5.0 + 1j], "v(g)": [0j], "v(s)": [0j], "v(b)": [0j]}, "complex")
    noise = plot_text("Noise Spectral Density Curves", {"frequency": [1e3], "onoise_spectrum": [1e-8]})
    (folder / "small.raw").write_text(ac + noise)
    code, figures, _, error = check(capsys, folder)
    assert code == 0 and figures["lv_vmax"] == 1.0
    assert "plot 'AC Analysis' of" in error and "plot 'Noise Spectral Density Curves' of" in error
    (folder / "run.raw").unlink()
    code, _, _, error = check(capsys, folder)
    assert code == 2 and "no large-signal plot" in error


# A REAL PIECE
def test_extracted_unit_cell_at_the_probe_operating_point(tmp_path, capsys):
    # idac_unit terminal nets from an earlier probe run, whose switch rail VSW sat at 3.73 V
    body = (
        "vhv vhv 0 3.3\n"
        "xrep rep cm cmdump 0 vsw vsw vbrep vcas vsw 0 idac_unit\n"
        "xfollow1 vhv rep vbrep 0 sg13_hv_nmos w=4u l=0.45u ng=1\n"
        "xfollow2 vhv filtered vb 0 sg13_hv_nmos w=4u l=0.45u ng=1\n"
        "bswitch vsw 0 v = max(v(xrep.upn), v(xrep.upz)) + 0.3\n"
        "xdut outp outn dump 0 vsw vsw vb vcas vsw 0 idac_unit\n"
    )
    folder = bench(tmp_path, body, (CASES / "voltages_idac_unit.spice").read_text(), files={})
    shutil.copy(CASES / "voltages_idac_unit_op.txt", folder / "probe.raw")
    point = raw.read(folder / "probe.raw")[0]
    gate_to_bulk = point.vector("v(xrep.vsw__label8xt0)")[0] - point.vector("v(xrep.swp_n__label3xt0)")[0]
    source_to_bulk = point.vector("v(xrep.upn)")[0] - point.vector("v(xrep.vss__label9xt26)")[0]
    code, figures, plain, _ = check(capsys, folder)
    assert code == 0
    assert figures["lv_vmax"] == pytest.approx(gate_to_bulk, abs=1e-8) and gate_to_bulk > 3.7
    assert figures["hv_vmax"] == pytest.approx(source_to_bulk, abs=1e-8)
    assert "xrep.x0 (sg13_lv_pmos), g-b" in plain[0] and "xrep.x7 (sg13_hv_nmos), s-b" in plain[1]


# REFUSED INPUT
@pytest.mark.parametrize("missing, message", [("run.sp", "run.sp is missing"), ("cells.spice", "cells.spice is missing"), ("run.raw", "no raw file in")])
def test_missing_file_fails(tmp_path, capsys, missing, message):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    (folder / missing).unlink()
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert message in error


@pytest.mark.parametrize("option", ["--limit-lv", "--limit-hv"])
@pytest.mark.parametrize("value", ["nan", "inf", "0", "-1.65"])
def test_limit_that_is_not_a_positive_finite_voltage_fails(tmp_path, capsys, option, value):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.7, "g": 0.0, "s": 0.0, "b": 0.0})])
    code, figures, _, error = check(capsys, folder, option, value)
    assert code == 2 and not figures
    assert f"{option} {float(value)} is not a positive finite voltage" in error


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    code, _, _, error = check(capsys, tmp_path / "none")
    assert code == 2 and "does not exist" in error
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert voltages.main([]) == 2
    assert "set SIGNOFF_DIR" in capsys.readouterr().err


LAST_VALUE = "\t0.000000000000000e+00\n\n"


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("\t1.000000000000000e+00", "\t1.0000x0e+00"), "'1.0000x0e+00' is not a number"),
        (lambda text: text.replace("No. Variables: 4", "No. Variables: 5"), "variable 4 of 5 expected"),
        (lambda text: text.replace("Plotname: Operating Point\n", ""), "lacks Plotname"),
        (lambda text: text[: text.rindex(LAST_VALUE)], "end inside point 0"),
        (lambda text: text[: text.rindex(LAST_VALUE)] + "\tnan\n", "run.raw: plot 'Operating Point' vector v(b) is nan at point 0"),
        (lambda text: text[: text.rindex(LAST_VALUE)] + "\t-inf\n", "run.raw: plot 'Operating Point' vector v(b) is -inf at point 0"),
    ],
    ids=["bad number", "variable count", "no plot name", "truncated", "nan", "minus infinity"],
)
def test_garbled_raw_file_fails(tmp_path, capsys, garble, message):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    text = (folder / "run.raw").read_text()
    assert text.endswith(LAST_VALUE) and garble(text) != text
    (folder / "run.raw").write_text(garble(text))
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert message in error


def test_value_that_is_not_finite_names_the_point(tmp_path, capsys):
    plots = [("DC transfer characteristic", {"v(v-sweep)": [0.0, 1.0, 2.0], "v(d)": [0.0, 1.0, float("inf")], "v(g)": [0.0] * 3, "v(s)": [0.0] * 3, "v(b)": [0.0] * 3})]
    folder = bench(tmp_path, MOS_AT_TOP, plots=plots)
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert "run.raw: plot 'DC transfer characteristic' vector v(d) is inf at point 2 (v(v-sweep) = 2)" in error


def test_sweep_value_that_is_not_finite_fails(tmp_path, capsys):
    plots = [("DC transfer characteristic", {"v(v-sweep)": [0.0, float("nan")], "v(d)": [0.0, 1.0], "v(g)": [0.0] * 2, "v(s)": [0.0] * 2, "v(b)": [0.0] * 2})]
    folder = bench(tmp_path, MOS_AT_TOP, plots=plots)
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert "vector v(v-sweep) is nan at point 1" in error


@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "run.raw"])
@pytest.mark.parametrize("content, says", [
    (b"", "is empty"),
    (b"* title\n\x00\x01\x02\xff\xfe", "is not a text file"),
    (None, "is a folder, not a file"),
])
def test_empty_binary_or_folder_input_fails(tmp_path, capsys, name, content, says):
    folder = bench(tmp_path, MOS_AT_TOP, plots=[op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    (folder / name).unlink()
    if content is None:
        (folder / name).mkdir()
    else:
        (folder / name).write_bytes(content)
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert f"{folder / name} {says}" in error


def test_net_without_vector_fails(tmp_path, capsys):
    plots = [op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0}), ("DC transfer characteristic", {"v(v-sweep)": [0.0, 1.0], "v(d)": [0.0, 1.0], "v(g)": [0.0, 0.0], "v(b)": [0.0, 0.0]})]
    folder = bench(tmp_path, MOS_AT_TOP, plots=plots)
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert "plot 'DC transfer characteristic' has no vector v(s) for terminal s of xm" in error


@pytest.mark.parametrize(
    "body, cells, message",
    [
        ("xm d g s b sg13_lv_nmos\nxu d g mystery\n", "", "xu instantiates mystery, which is neither defined nor a kit device"),
        ("xdut d g s b unit\n", ".subckt unit d g s b\nx0 d g s b sg13_lv_nfet\n.ends unit\n", "xdut.x0 instantiates sg13_lv_nfet"),
        ("xh d g s b sg13_hv_nmos\n", "", "no sg13_lv device"),
        ("xm d g s sg13_lv_nmos\n", "", "sg13_lv_nmos xm has 3 terminals"),
        ("xdut d g s unit\n", UNIT, "xdut connects 3 nodes to unit, which has 4 ports"),
        ("xdut d g s b unit\n", ".subckt unit d g s b\nxm d g s b sg13_lv_nmos\n", "subcircuit unit has no .ends"),
        ("xdut d g s b unit\n", ".subckt unit d g s b\nxin d g s b unit\n.ends unit\n", "subcircuit unit contains itself"),
        ("xm d g s b sg13_lv_nmos\n", UNIT + UNIT, "subcircuit unit is defined twice"),
    ],
)
def test_netlist_faults_fail(tmp_path, capsys, body, cells, message):
    folder = bench(tmp_path, body, cells, [op({"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})])
    code, figures, _, error = check(capsys, folder)
    assert code == 2 and not figures
    assert message in error


# AS SIGNOFF RUNS IT
def test_post_script_reads_signoff_dir(tmp_path):
    folder = bench(tmp_path / "tt", MOS_AT_TOP, plots=[op({"d": 1.7, "g": 0.0, "s": 0.0, "b": 0.0})])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "mamtri.measure.voltages"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["lv_vmax = 1.7", "lv_over = 3"]
    (folder / "run.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "mamtri.measure.voltages"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""
    assert "no raw file" in done.stderr


# HAND CHECK
def test_hand_deck_through_ngspice(tmp_path, capsys):
    # By hand: xp g-b reaches 1.7 V at the last point of the vb sweep, xhalf.xn holds 1.4 V on d-s and d-b, xhv 3.0 V on d-g
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = (CASES / "voltages_hand.sp").read_text().replace("/opt/pdk", str(kit))
    (tmp_path / "run.sp").write_text(deck)
    shutil.copy(CASES / "voltages_hand_cells.spice", tmp_path / "cells.spice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + (kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit))
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and (tmp_path / "hand.raw").is_file(), done.stdout + done.stderr

    code, figures, plain, _ = check(capsys, tmp_path)
    assert code == 0
    assert figures == {"lv_vmax": pytest.approx(1.7, abs=1e-9), "lv_over": 1, "hv_vmax": pytest.approx(3.0, abs=1e-9), "hv_over": 0}
    assert "xp (sg13_lv_pmos), g-b" in plain[0] and "plot 'DC transfer characteristic' of hand.raw, point 2" in plain[0]
    assert "xhv (sg13_hv_nmos), d-g" in plain[1]

    # 1.39 V also counts xp d-b (1.5 V) and xhalf.xn d-s and d-b (1.4 V)
    assert check(capsys, tmp_path, "--limit-lv", "1.39")[1]["lv_over"] == 4
    assert check(capsys, tmp_path, "--limit-lv", "1.41")[1]["lv_over"] == 2
