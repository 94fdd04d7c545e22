from pathlib import Path

import pytest

from mamtri.measure import wiring

CASE = str(Path(__file__).parent / "cases" / "extracted_small.spice")


def test_sums_by_hand():
    # A: 1.5 + 0.5 (piece A__n1) + 0.25 = 2.25 fF; B: 0.25 + 1.0 = 1.25 fF; A to A__n1 is one net
    total = wiring.wiring_capacitance(CASE)
    assert total["A"] == pytest.approx(2.25)
    assert total["B"] == pytest.approx(1.25)
    assert total["VSS"] == pytest.approx(3.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.ExtractedError, match="cannot read"):
        wiring.wiring_capacitance(str(tmp_path / "none.spice"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(open(CASE).read().replace("250a", "250x"))
    with pytest.raises(wiring.ExtractedError, match="not a number"):
        wiring.wiring_capacitance(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(open(CASE).read().replace("Cw3 B VSS 1e-15", "Cw3 B 1e-15"))
    with pytest.raises(wiring.ExtractedError, match="not understood"):
        wiring.wiring_capacitance(str(path))


def test_no_subcircuit_or_no_capacitor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(wiring.ExtractedError, match="no .subckt"):
        wiring.wiring_capacitance(str(path))
    path.write_text(".subckt x A\nRw0 A A__1 1\n.ends x\n")
    with pytest.raises(wiring.ExtractedError, match="no wiring"):
        wiring.wiring_capacitance(str(path))


def test_command_reports_and_refuses_unknown_net(capsys):
    assert wiring.main([CASE, "A", "B"]) == 0
    assert capsys.readouterr().out.splitlines() == ["A_wiring_ff = 2.250", "B_wiring_ff = 1.250"]
    assert wiring.main([CASE, "A", "C"]) == 2
    assert "no capacitance on C" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["nan", "inf", "1e999"])
def test_capacitance_that_is_not_finite_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(open(CASE).read().replace("250a", text))
    with pytest.raises(wiring.ExtractedError, match=f"cell.spice:[0-9]+: capacitance '{text}' is not"):
        wiring.wiring_capacitance(str(path))
