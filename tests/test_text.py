import pytest

from gorse.text import TextError, read_text


def test_utf8_file_is_read(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("µm\n")
    assert read_text(path) == "µm\n"


def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(TextError, match=f"cannot read {tmp_path / 'none.txt'}: No such file"):
        read_text(tmp_path / "none.txt")


def test_byte_that_is_not_utf8_fails_with_its_line(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_bytes(b"one\ntwo \xff\n")
    with pytest.raises(TextError, match=r"bad.txt:2: byte 0xff is not UTF-8 text"):
        read_text(path)
