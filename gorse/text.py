from pathlib import Path


class TextError(Exception):
    pass


def read_text(path):
    """The text of a UTF-8 file. A file that cannot be read, or a byte that is not UTF-8, is named with its line."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TextError(f"cannot read {path}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise TextError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None
