import os
import re
import tempfile

# Bytes that no text file of ours holds: C0 controls other than tab, line feed, form feed and return.
CONTROL = re.compile(r"[\x00-\x08\x0b\x0e-\x1f]")


class FileError(ValueError):
    pass


# READING
def read_text(path):
    """The text of a UTF-8 file with newlines as \\n; a missing, folder, binary or empty file raises FileError."""
    if os.path.isdir(path):
        raise FileError(f"{path} is a folder, not a file")
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise FileError(f"cannot read {path}: {error.strerror}") from error
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise FileError(f"{path} is not a text file (byte {error.start} is 0x{data[error.start]:02x})") from None
    control = CONTROL.search(text)
    if control:
        offset = len(text[:control.start()].encode("utf-8"))
        raise FileError(f"{path} is not a text file (byte {offset} is 0x{ord(control.group()):02x})")
    if not text.strip():
        raise FileError(f"{path} is empty")
    return text.replace("\r\n", "\n").replace("\r", "\n")


# WRITING
def temporary_beside(path):
    """A new temporary file in the folder of path, to be renamed onto it."""
    folder = os.path.dirname(path) or "."
    if os.path.isdir(path):
        raise FileError(f"cannot write {path}: it is a folder")
    try:
        handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(path)}-")
    except OSError as error:
        raise FileError(f"cannot write {path}: {error.strerror}") from error
    os.close(handle)
    return temporary


def discard(temporary):
    try:
        os.unlink(temporary)
    except FileNotFoundError:
        pass


def fill(path, temporary, writer):
    try:
        writer(temporary)
        os.chmod(temporary, 0o644)
    except OSError as error:
        discard(temporary)
        raise FileError(f"cannot write {path}: {error.strerror or error}") from error
    except BaseException:
        discard(temporary)
        raise


def write_text(path, text):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


def write_atomic(path, text):
    """Write through a temporary file, so a failed run leaves the old file whole."""
    temporary = temporary_beside(path)
    fill(path, temporary, lambda name: write_text(name, text))
    os.replace(temporary, path)


class Staged:
    """Files written to temporaries and renamed into place together when the block ends without an error.

    A failure anywhere inside the block removes every temporary and leaves the old files as they were."""

    def __init__(self):
        self.pending = []  # (temporary, path)

    def __enter__(self):
        return self

    def by(self, path, writer):
        temporary = temporary_beside(path)
        self.pending.append((temporary, path))
        fill(path, temporary, writer)

    def text(self, path, text):
        self.by(path, lambda name: write_text(name, text))

    def __exit__(self, kind, error, trace):
        if kind is not None:
            for temporary, _ in self.pending:
                discard(temporary)
            return False
        for temporary, path in self.pending:
            os.replace(temporary, path)
        return False
