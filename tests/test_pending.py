import pytest

from gorse.pending import PendingError, main, read_built, read_rows, stale

CASES = "tests/cases/pending"
CELLS = {"gorse_inv_1", "gorse_maj3_1"}


def stale_rows(pending, configuration=f"{CASES}/faults.toml"):
    faults, benches = read_built(configuration)
    return stale(read_rows(f"{CASES}/{pending}"), CELLS, faults, benches)


def test_open_rows_pass():
    assert stale_rows("open") == []


def test_row_of_a_drawn_cell_fails():
    assert stale_rows("finished_cell") == ["line 2: release:cell:gorse_inv_1 names a cell that the library has"]


def test_row_of_a_listed_fault_fails_by_patch_or_name():
    assert stale_rows("finished_fault") == ["line 1: release:fault:filter_cut names a fault that has a [[fault]] entry"]
    faults, _ = read_built(f"{CASES}/faults.toml")
    assert faults == {"filter_cut", "glitch_range"}


def test_row_of_a_listed_study_fails():
    assert stale_rows("finished_study") == ["line 1: release:study:glitch names a study whose bench is listed"]


def test_unknown_kind_fails():
    (found,) = stale_rows("unknown_kind")
    assert "release:cells:gorse_inv_4 is not release:KIND:NAME" in found


@pytest.mark.parametrize("pending, message", [
    ("no_reason", r"no_reason:2: row has a key but no reason"),
    ("not_utf8", r"not_utf8: byte 25 is not UTF-8"),
    ("missing", r"missing: cannot read"),
])
def test_unreadable_pending_fails(pending, message):
    with pytest.raises(PendingError, match=message):
        read_rows(f"{CASES}/{pending}")


def test_garbled_configuration_fails():
    with pytest.raises(PendingError, match="garbled.toml: not TOML"):
        read_built(f"{CASES}/garbled.toml")


@pytest.mark.parametrize("configuration, message", [
    ("empty.toml", r"empty.toml: no \[\[fault\]\] entry, so release:fault rows cannot be checked"),
    ("no_entries.toml", r"no_entries.toml: no \[\[fault\]\] entry"),
    ("no_fault.toml", r"no_fault.toml: no \[\[fault\]\] entry"),
    ("no_bench.toml", r"no_bench.toml: no \[\[bench\]\] entry, so release:study rows cannot be checked"),
    ("fault_table.toml", r"fault_table.toml: fault is not a list of \[\[fault\]\] tables"),
    ("nameless_bench.toml", r"nameless_bench.toml: a \[\[bench\]\] has no name"),
])
def test_configuration_that_cannot_check_release_rows_fails(configuration, message):
    with pytest.raises(PendingError, match=message):
        read_built(f"{CASES}/{configuration}")


def test_command_refuses_a_configuration_without_entries(capsys):
    assert main([f"{CASES}/open", "--configuration", f"{CASES}/no_entries.toml"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "no_entries.toml: no [[fault]] entry" in lines[0]


def test_command_exits_non_zero_on_a_finished_row(capsys):
    assert main([f"{CASES}/finished_cell", "--configuration", f"{CASES}/faults.toml"]) == 1
    assert "release:cell:gorse_inv_1 names a cell that the library has" in capsys.readouterr().err


def test_project_pending_list_has_no_finished_part():
    assert main(["signoff/pending", "--configuration", "signoff/gorse.toml"]) == 0


def test_bench_of_an_included_file_is_read():
    faults, benches = read_built(f"{CASES}/includes.toml")
    assert faults == {"filter_cut"} and benches == {"glitch"}
    assert stale_rows("finished_study", f"{CASES}/includes.toml") == [
        "line 1: release:study:glitch names a study whose bench is listed"]
