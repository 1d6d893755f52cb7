import pytest

from gorse.stages import StageError, projected, read_stage, table


def write(folder, name, text):
    (folder / f"{name}.txt").write_text(text)


def test_serial_stage_keeps_its_wall_time():
    assert projected(10.0, 10.0) == 10.0


def test_parallel_stage_shares_two_cores():
    assert projected(40.0, 10.0) == 20.0


def test_waiting_stage_counts_only_its_cpu():
    assert projected(4.0, 30.0) == 4.0


def test_table_sums_user_and_system(tmp_path):
    write(tmp_path, "setup", "setup 20.5 4.5 40\n")
    write(tmp_path, "unit-tests", "unit-tests 3 1 5\n")
    rows, core, projection = table(tmp_path)
    assert rows[0] == ("set-up and unit tests", 29.0, 29.0, 300)
    assert core == 29.0 and projection == 29.0
    assert rows[1][1] is None


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "library", "library 1.2 x 3\n")
    with pytest.raises(StageError, match="not numbers"):
        table(tmp_path)


def test_wrong_name_fails(tmp_path):
    write(tmp_path, "library", "signoff 1 1 1\n")
    with pytest.raises(StageError, match="expected"):
        read_stage(tmp_path / "library.txt")


def test_empty_file_fails(tmp_path):
    write(tmp_path, "signoff", "")
    with pytest.raises(StageError):
        table(tmp_path)


def test_missing_stage_fails(tmp_path):
    write(tmp_path, "library", "library 1 1 1\n")
    with pytest.raises(StageError, match="signoff"):
        table(tmp_path, expected=["library", "signoff"])


def test_unknown_stage_fails(tmp_path):
    write(tmp_path, "lunch", "lunch 1 1 1\n")
    with pytest.raises(StageError, match="no line"):
        table(tmp_path)
