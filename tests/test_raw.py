import pytest

from mamtri.measure import raw

# Written by ngspice-45 for a nested divider (op, dc and ac in one write), with fewer digits
THREE_PLOTS = """Title: nested test
Date: Sun Dec 20 13:22:12  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(top)\tvoltage
\t1\ti(v1)\tcurrent
\t2\tv(xo.n1)\tvoltage
\t3\tv(xo.xin.mid)\tvoltage
Values:
 0\t1.000000000000000e+00
\t-3.333333333333334e-04
\t3.333333333333333e-01
\t6.666666666666666e-01

Title: nested test
Date: Sun Dec 20 13:22:12  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(top)\tvoltage
\t2\tv(xo.n1)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00

 1\t5.000000000000000e-01
\t5.000000000000000e-01
\t1.666666666666667e-01

 2\t1.000000000000000e+00
\t1.000000000000000e+00
\t3.333333333333333e-01

Title: nested test
Date: Sun Dec 20 13:22:12  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(top)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t1.000000000000000e+03,0.000000000000000e+00
\t1.000000000000000e+00,0.000000000000000e+00
\t-3.333333333333334e-04,-6.283185307179586e-09

 1\t1.000000000000000e+04,0.000000000000000e+00
\t1.000000000000000e+00,0.000000000000000e+00
\t-3.333333333333334e-04,-6.283185307179588e-08
"""


def test_reads_every_plot():
    op, dc, ac = raw.parse(THREE_PLOTS)
    assert [op.name, dc.name, ac.name] == ["Operating Point", "DC transfer characteristic", "AC Analysis"]
    assert op.title == "nested test"
    assert op.names == ["v(top)", "i(v1)", "v(xo.n1)", "v(xo.xin.mid)"]
    assert op.types == ["voltage", "current", "voltage", "voltage"]
    assert (op.points, dc.points, ac.points) == (1, 3, 2)
    assert op.vector("v(xo.xin.mid)") == [pytest.approx(2 / 3)]
    assert dc.vector("v(v-sweep)") == [0.0, 0.5, 1.0]
    assert dc.vector("v(xo.n1)") == pytest.approx([0.0, 1 / 6, 1 / 3])


def test_complex_values_read_as_complex():
    ac = raw.parse(THREE_PLOTS)[2]
    assert ac.complex and ac.flags == "complex"
    assert ac.vector("frequency") == [1e3 + 0j, 1e4 + 0j]
    assert ac.vector("i(v1)")[1] == pytest.approx(complex(-3.333333333333334e-04, -6.283185307179588e-08))
    assert all(isinstance(value, complex) for value in ac.vector("v(top)"))


def test_lookup_ignores_case_and_names_a_missing_vector():
    op = raw.parse(THREE_PLOTS)[0]
    assert "V(TOP)" in op and "v(xo.p)" not in op
    assert op.vector("V(Top)") == [1.0]
    with pytest.raises(KeyError, match=r"no vector v\(xo.p\)"):
        op.vector("v(xo.p)")


def test_read_from_file(tmp_path):
    path = tmp_path / "three.raw"
    path.write_text(THREE_PLOTS)
    assert [plot.points for plot in raw.read(path)] == [1, 3, 2]
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


def test_nan_and_infinity_are_numbers():
    plots = raw.parse(THREE_PLOTS.replace("-3.333333333333334e-04\n", "nan\n", 1).replace(" 2\t1.000000000000000e+00", " 2\t-inf"))
    assert plots[0].vector("i(v1)")[0] != plots[0].vector("i(v1)")[0]
    assert plots[1].vector("v(v-sweep)")[2] == float("-inf")


# GARBLED INPUT
def garbled(old, new, count=1):
    assert old in THREE_PLOTS
    return THREE_PLOTS.replace(old, new, count)


@pytest.mark.parametrize(
    "text, message",
    [
        (THREE_PLOTS[: THREE_PLOTS.index(" 1\t1.000000000000000e+04")], "end after 1 of 2 points"),
        (THREE_PLOTS[: THREE_PLOTS.rindex("\t1.000000000000000e+00,")], "end inside point 1"),
        (THREE_PLOTS[: THREE_PLOTS.index("Values:\n 0\t0.0")], "ends before the Values"),
        (garbled("\t1.666666666666667e-01", "\t1.66666666x667e-01"), "'1.66666666x667e-01' is not a number"),
        (garbled("\t1.666666666666667e-01", "\t1_0"), "not a number"),
        (garbled("\t1.666666666666667e-01", "\t"), "point 1 .* has 2 values, expected 3"),
        (garbled("\t5.000000000000000e-01\n\t1.666666666666667e-01", "\t5.000000000000000e-01\n\t0.1\n\t1.666666666666667e-01"), "point 1 of plot 'DC transfer characteristic' has more than 3 values"),
        (garbled("\t3.333333333333333e-01\n\nTitle", "\t3.333333333333333e-01\n\t0.2\n\nTitle"), "more values than 3 points"),
        (garbled("No. Variables: 4", "No. Variables: 5"), "variable 4 of 5 expected, found 'Values:'"),
        (garbled("No. Variables: 4", "No. Variables: 3"), "lists more variables than No. Variables \\(3\\)"),
        (garbled("No. Points: 3", "No. Points: 4"), "end after 3 of 4 points"),
        (garbled("No. Points: 3", "No. Points: three"), "No. Points 'three' is not a count"),
        (garbled("Plotname: Operating Point\n", ""), "lacks Plotname"),
        (garbled("Flags: real\n", ""), "lacks Flags"),
        (garbled("No. Points: 1\n", ""), "lacks No. Points"),
        (garbled("Title: nested test\n", "", 2), "lacks Title"),
        (garbled("Variables:\n\t0\tv(top)", "\t0\tv(top)"), "not a header line"),
        (garbled("Values:\n 0\t1.0", " 0\t1.0"), "'Values:' expected"),
        (garbled("Flags: real", "Flags: imaginary"), "expected real or complex"),
        (garbled(" 1\t5.000000000000000e-01", " 2\t5.000000000000000e-01"), "point 2 where 1 was expected"),
        (garbled("\t2\tv(xo.n1)", "\t3\tv(xo.n1)"), "variable 3 where 2 was expected"),
        (garbled("\t2\tv(xo.n1)", "\t2\tv(top)"), "v\\(top\\) is listed twice"),
        (garbled("\t1.000000000000000e+00,0.000000000000000e+00\n\t-3", "\t1.000000000000000e+00\n\t-3"), "not a complex value"),
        (garbled(" 2\t1.000000000000000e+00", " 2\t1.0,0.0"), "is complex in a real plot"),
        (garbled("Values:\n 0\t1.0", "Binary:\n 0\t1.0"), "binary raw file"),
        (garbled("Date:", "Data:"), "not a header line"),
        ("", "no plot"),
    ],
)
def test_garbled_input_fails(text, message):
    with pytest.raises(raw.RawError, match=message):
        raw.parse(text, "garbled.raw")


def test_error_names_file_and_line():
    with pytest.raises(raw.RawError, match=r"^garbled.raw:37: '1.6x' is not a number"):
        raw.parse(garbled("\t1.666666666666667e-01", "\t1.6x"), "garbled.raw")
