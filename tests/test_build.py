import os

import klayout.db as db
import pytest

from mamtri import build, files, schematic

BLOCKS = ", ".join(build.BLOCKS)


def listing(folder):
    return sorted(os.path.relpath(os.path.join(root, name), folder) for root, _, names in os.walk(folder) for name in names)


def old_views(folder):
    for sub, suffix in (("gds", "gds"), ("spice", "spice")):
        os.makedirs(folder / sub, exist_ok=True)
        (folder / sub / f"npn_quad.{suffix}").write_text(f"old {suffix}\n")


def unchanged(folder):
    return (listing(folder) == ["gds/npn_quad.gds", "spice/npn_quad.spice"]
            and (folder / "gds" / "npn_quad.gds").read_text() == "old gds\n"
            and (folder / "spice" / "npn_quad.spice").read_text() == "old spice\n")


# VIEWS
def test_build_writes_views(tmp_path):
    assert build.main(["switch_triple", "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "switch_triple.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["switch_triple"]
    text = (tmp_path / "spice" / "switch_triple.spice").read_text()
    assert ".SUBCKT switch_triple" in text and "w='2u' l='0.13u'" in text
    assert listing(tmp_path) == ["gds/switch_triple.gds", "spice/switch_triple.spice"]


def test_build_replaces_old_views(tmp_path):
    old_views(tmp_path)
    assert build.main(["npn_quad", "--out", str(tmp_path)]) == 0
    assert listing(tmp_path) == ["gds/npn_quad.gds", "spice/npn_quad.spice"]
    assert ".SUBCKT npn_quad" in (tmp_path / "spice" / "npn_quad.spice").read_text()


# REFUSED BEFORE ANY WRITE
@pytest.mark.parametrize("names", [["npn_quad", "bogus"], ["bogus", "npn_quad"]])
def test_unknown_block_writes_nothing(tmp_path, capsys, names):
    out = tmp_path / "out"
    assert build.main([*names, "--out", str(out)]) == 2
    assert f"mamtri.build: unknown block 'bogus'; blocks are {BLOCKS}" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_block_keeps_old_views(tmp_path, capsys):
    old_views(tmp_path)
    assert build.main(["npn_quad", "bogus", "--out", str(tmp_path)]) == 2
    assert unchanged(tmp_path)


def test_output_that_is_a_file_is_refused(tmp_path, capsys):
    out = tmp_path / "views"
    out.write_text("a file\n")
    assert build.main(["npn_quad", "--out", str(out)]) == 2
    assert f"mamtri.build: --out {out} is a file, not a folder" in capsys.readouterr().err
    assert out.read_text() == "a file\n"


def test_output_with_a_file_in_place_of_gds_is_refused(tmp_path, capsys):
    (tmp_path / "gds").write_text("a file\n")
    assert build.main(["npn_quad", "--out", str(tmp_path)]) == 2
    assert f"{tmp_path / 'gds'} is a file, not a folder" in capsys.readouterr().err
    assert listing(tmp_path) == ["gds"]


def test_missing_kit_is_refused_before_any_write(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    out = tmp_path / "out"
    assert build.main(["npn_quad", "--out", str(out)]) == 2
    assert f"mamtri.build: process kit ihp-sg13g2 not found under PDK_ROOT={tmp_path / 'missing'}" in capsys.readouterr().err
    assert not out.exists()


def test_reference_folder_that_is_a_file_is_refused(tmp_path, capsys):
    out = tmp_path / "netlists"
    out.write_text("a file\n")
    assert build.main(["--reference", str(out)]) == 2
    assert "is a file, not a folder" in capsys.readouterr().err


def test_reference_netlists_need_hdl21(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(schematic, "PATH", "plain")
    monkeypatch.setattr(schematic, "REASON", "hdl21 and ihp-hdl21 cannot be imported (No module named 'hdl21')")
    out = tmp_path / "netlists"
    assert build.main(["--reference", str(out)]) == 2
    assert "mamtri.build: the reference netlists are Hdl21's own, and hdl21 and ihp-hdl21 cannot be imported" in capsys.readouterr().err
    assert not out.exists()


# FAILURE DURING THE WRITES
def test_failed_generator_keeps_old_views(tmp_path, monkeypatch, capsys):
    old_views(tmp_path)

    def broken(layout):
        raise RuntimeError("generator failed")

    monkeypatch.setitem(build.BLOCKS, "npn_pair", broken)
    with pytest.raises(RuntimeError, match="generator failed"):
        build.main(["npn_quad", "npn_pair", "--out", str(tmp_path)])
    assert unchanged(tmp_path)


def test_failed_netlist_write_keeps_old_views(tmp_path, monkeypatch, capsys):
    old_views(tmp_path)
    write_text = files.write_text

    def broken(path, text):
        if ".SUBCKT npn_pair" in text:
            open(path, "w").write("half")
            raise OSError(28, "No space left on device")
        write_text(path, text)

    monkeypatch.setattr(files, "write_text", broken)
    assert build.main(["npn_quad", "npn_pair", "--out", str(tmp_path)]) == 2
    assert "npn_pair.spice: No space left on device" in capsys.readouterr().err
    assert unchanged(tmp_path)


def test_failed_layout_write_keeps_old_views(tmp_path, monkeypatch, capsys):
    old_views(tmp_path)
    write_gds = build.write_gds

    def broken(block, path):
        if block.cell.name == "npn_pair":
            open(path, "wb").write(b"half")
            raise OSError(28, "No space left on device")
        write_gds(block, path)

    monkeypatch.setattr(build, "write_gds", broken)
    assert build.main(["npn_quad", "npn_pair", "--out", str(tmp_path)]) == 2
    assert "npn_pair.gds: No space left on device" in capsys.readouterr().err
    assert unchanged(tmp_path)
