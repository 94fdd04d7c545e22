import os

import pytest

from mamtri import files


# READING
def test_text_is_read(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\nR1 a b 1k\n")
    assert files.read_text(path) == "* title\nR1 a b 1k\n"


@pytest.mark.parametrize("content, says", [
    (b"", "is empty"),
    (b" \n\t\n", "is empty"),
    (b"\x89PNG\r\n\x1a\n\xff\xfe", "is not a text file (byte 0 is 0x89)"),
    (b"* title\n\x00\x00", "is not a text file (byte 8 is 0x00)"),
    (b"* title\nR1 a b 1k\x07\n", "is not a text file (byte 17 is 0x07)"),
])
def test_empty_or_binary_file_fails(tmp_path, content, says):
    path = tmp_path / "deck.sp"
    path.write_bytes(content)
    with pytest.raises(files.FileError) as caught:
        files.read_text(path)
    assert str(caught.value) == f"{path} {says}"


def test_utf8_text_is_read(tmp_path):
    path = tmp_path / "note.md"
    path.write_text("1.2 \u00b5m\r\n\f", encoding="utf-8")
    assert files.read_text(path) == "1.2 \u00b5m\n\f"


def test_missing_file_and_folder_fail(tmp_path):
    with pytest.raises(files.FileError, match="cannot read .*none.sp: No such file or directory"):
        files.read_text(tmp_path / "none.sp")
    (tmp_path / "deck.sp").mkdir()
    with pytest.raises(files.FileError, match="deck.sp is a folder, not a file"):
        files.read_text(tmp_path / "deck.sp")


# WRITING
def test_write_replaces_the_file(tmp_path):
    path = tmp_path / "kept.codes"
    path.write_text("old\n")
    files.write_atomic(str(path), "new\n")
    assert path.read_text() == "new\n"
    assert oct(os.stat(path).st_mode & 0o777) == "0o644"
    assert [entry.name for entry in tmp_path.iterdir()] == ["kept.codes"]


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "kept.codes"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        files.write_atomic(str(path), None)
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["kept.codes"]


def test_write_into_a_missing_folder_or_onto_a_folder_fails(tmp_path):
    with pytest.raises(files.FileError, match="cannot write .*none/report.md: No such file or directory"):
        files.write_atomic(str(tmp_path / "none" / "report.md"), "text\n")
    (tmp_path / "report.md").mkdir()
    with pytest.raises(files.FileError, match="cannot write .*report.md: it is a folder"):
        files.write_atomic(str(tmp_path / "report.md"), "text\n")
    assert [entry.name for entry in tmp_path.iterdir()] == ["report.md"]


def test_staged_files_land_together_or_not_at_all(tmp_path):
    (tmp_path / "a.spice").write_text("old a\n")
    with files.Staged() as staged:
        staged.text(str(tmp_path / "a.spice"), "new a\n")
        staged.text(str(tmp_path / "b.spice"), "new b\n")
        assert (tmp_path / "a.spice").read_text() == "old a\n" and not (tmp_path / "b.spice").exists()
    assert (tmp_path / "a.spice").read_text() == "new a\n" and (tmp_path / "b.spice").read_text() == "new b\n"

    with pytest.raises(RuntimeError, match="generator failed"):
        with files.Staged() as staged:
            staged.text(str(tmp_path / "a.spice"), "newer a\n")
            staged.by(str(tmp_path / "c.gds"), lambda path: open(path, "w").write("c"))
            raise RuntimeError("generator failed")
    assert (tmp_path / "a.spice").read_text() == "new a\n"
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["a.spice", "b.spice"]


def test_staged_writer_that_fails_leaves_nothing(tmp_path):
    def broken(path):
        open(path, "w").write("half")
        raise OSError(28, "No space left on device")

    with pytest.raises(files.FileError, match="cannot write .*c.gds: No space left on device"):
        with files.Staged() as staged:
            staged.text(str(tmp_path / "a.spice"), "a\n")
            staged.by(str(tmp_path / "c.gds"), broken)
    assert list(tmp_path.iterdir()) == []
