import subprocess
import sys
from pathlib import Path

import pytest

from gorse.stages import BUDGET, TOTAL_BUDGET, StageError, projected, read_stage, table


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
    rows, totals = table(tmp_path)
    assert rows[0] == ("set-up and unit tests", 29.0, 29.0, 29.0, 150)
    assert totals == {"core": 29.0, "counted": 29.0, "projected": 29.0}
    assert rows[1][1] is None


def test_one_thread_stage_counts_twice(tmp_path):
    write(tmp_path, "block", "block 30 2 33\n")
    write(tmp_path, "signoff", "signoff 50 10 30\n")
    rows = {row[0]: row for row in table(tmp_path)[0]}
    assert rows["register bank"] == ("register bank", 32.0, 64.0, 32.0, 300)
    assert rows["signoff run itself"] == ("signoff run itself", 60.0, 60.0, 30.0, 600)
    assert table(tmp_path)[1]["counted"] == 124.0


def test_budget_lines_add_up_to_the_total():
    # 150 + 100 + 1100 + 2000 + 1150 + 2 x 150 + 600, which leaves a fifth of 2 cores for an hour spare
    assert sum(budget * weight for _, _, budget, weight in BUDGET) == TOTAL_BUDGET == 5400


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "library", "library 1.2 x 3\n")
    with pytest.raises(StageError, match="not numbers"):
        table(tmp_path)


@pytest.mark.parametrize("text", ["library nan 1 1\n", "library 1 inf 1\n", "library 1 1 -inf\n"])
def test_times_that_are_not_finite_fail(tmp_path, text):
    write(tmp_path, "library", text)
    with pytest.raises(StageError, match="finite"):
        table(tmp_path)


def test_negative_time_fails(tmp_path):
    write(tmp_path, "library", "library 1 -0.01 1\n")
    with pytest.raises(StageError, match="negative"):
        table(tmp_path)


def test_byte_that_is_not_utf8_fails(tmp_path):
    (tmp_path / "library.txt").write_bytes(b"library 1 1 \xff1\n")
    with pytest.raises(StageError, match=r"library.txt: byte 12 is not UTF-8"):
        table(tmp_path)


@pytest.mark.parametrize("other", [None, "notes.log"])
def test_folder_without_stage_times_fails(tmp_path, other):
    if other:
        (tmp_path / other).write_text("library 1 1 1\n")
    with pytest.raises(StageError, match="no stage times"):
        table(tmp_path)


def test_command_refuses_a_folder_without_stage_times(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gorse.stages", str(tmp_path)], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0 and done.stdout == ""
    assert len(lines) == 1 and f"{tmp_path}: no stage times" in lines[0], done.stderr


def test_missing_folder_fails(tmp_path):
    with pytest.raises(StageError, match="no such folder"):
        table(tmp_path / "stages")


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
