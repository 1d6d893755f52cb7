import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gorse.characterise.compare import ReadError, compare_files, flatten, main, read

CASES = Path("tests/cases/compare")
BASE = CASES / "base.lib"
COMMITTED = Path("lib/gorse_tt.lib")
SLOW = Path("lib/gorse_ss.lib")
INVERTER_RISE = "cell (case_inv_1) / pin (Y) / timing (A, combinational, negative_unate) / cell_rise (delay_template_2x2)"


def edited(tmp_path, *edits, name="after.lib"):
    text = BASE.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(capsys, before, after):
    code = main([str(before), str(after)])
    return code, capsys.readouterr().out.splitlines()


def refusal(before, after):
    with pytest.raises(SystemExit) as caught:
        main([str(before), str(after)])
    message = caught.value.code
    assert isinstance(message, str) and "\n" not in message
    assert message.startswith("gorse.characterise.compare: ") and message.endswith("; nothing compared")
    return message


def kind_line(lines, kind):
    return next(line for line in lines if line.split()[0] == kind)


# Equal files

def test_equal_files_pass(capsys):
    code, lines = run(capsys, BASE, BASE)
    assert code == 0 and lines[-1] == "PASS"
    for kind in ("cell_rise", "rise_power", "setup_rising.fall_constraint", "leakage", "capacitance",
                 "min_pulse_width", "area"):
        assert kind_line(lines, kind).endswith("no difference")


def test_reordered_groups_pass(tmp_path, capsys):
    text = BASE.read_text()
    first = text.index("  cell (case_inv_1) {")
    second = text.index("  cell (case_dfrq_1) {")
    end = text.rindex("}")
    swapped = text[:first] + text[second:end] + text[first:second] + "}\n"
    (tmp_path / "swapped.lib").write_text(swapped)
    code, lines = run(capsys, BASE, tmp_path / "swapped.lib")
    assert code == 0 and lines[-1] == "PASS"


# Limits: 1 % of the value before, or 1 ps for times, whichever is larger

LIMITS = [
    ("relative time", '"{}, 0.7"', ["0.5049", "0.4951", "0.505", "0.495"], ["0.5051", "0.4949"]),
    ("1 ps floor", '"{}, 0.9"', ["0.0509", "0.0491", "0.051", "0.049"], ["0.0511", "0.0489"]),
    ("negative constraint", '"{}, 0.23"', ["-0.6059", "-0.5941"], ["-0.6061", "-0.5939"]),
    ("negative constraint on its floor", '"{}, 0.42"', ["-0.0409", "-0.0391"], ["-0.0411", "-0.0389"]),
    ("pulse width", "min_pulse_width_low : {};", ["0.0609", "0.0591"], ["0.0611", "0.0589"]),
    ("capacitance", "capacitance : {};", ["0.012119", "0.011881", "0.01212"], ["0.012121", "0.011879", "0.0125"]),
    ("leakage", "value : {};", ["0.000404", "0.000396"], ["0.0004041", "0.0003959", "0.0009"]),
    ("energy", '"{}, 0.031"', ["0.0303", "0.0297"], ["0.03031", "0.02969", "0.0305"]),
    ("area", "area : {};", ["18.32", "17.97"], ["18.33", "17.96"]),
]
BEFORE = {"relative time": "0.5", "1 ps floor": "0.05", "negative constraint": "-0.6",
          "negative constraint on its floor": "-0.04", "pulse width": "0.06", "capacitance": "0.012",
          "leakage": "0.0004", "energy": "0.03", "area": "18.144"}


def limit_cases(which):
    return [pytest.param(pattern.format(BEFORE[name]), pattern.format(value), id=f"{name} {value}")
            for name, pattern, inside, past in LIMITS for value in (inside if which == "inside" else past)]


@pytest.mark.parametrize("old, new", limit_cases("inside"))
def test_value_inside_its_limit_passes(tmp_path, capsys, old, new):
    code, lines = run(capsys, BASE, edited(tmp_path, (old, new)))
    assert code == 0 and lines[-1] == "PASS"


@pytest.mark.parametrize("old, new", limit_cases("past"))
def test_value_past_its_limit_fails(tmp_path, capsys, old, new):
    code, lines = run(capsys, BASE, edited(tmp_path, (old, new)))
    assert code == 1 and lines[-1] == "FAIL with 1 value outside 1 % or 1 ps"
    assert sum(", 1 outside" in line for line in lines) == 1


def test_value_past_its_limit_fails_in_either_order(tmp_path, capsys):
    code, lines = run(capsys, edited(tmp_path, ('"0.5, 0.7"', '"0.5051, 0.7"')), BASE)
    assert code == 1 and lines[-1] == "FAIL with 1 value outside 1 % or 1 ps"


def test_limit_line_says_which_values_have_no_floor(capsys):
    code, lines = run(capsys, BASE, BASE)
    assert lines[2] == "limit for delays, transitions, constraints and pulse widths: 1 % or 0.001 ns (1 ps), whichever is larger"
    assert lines[3] == "limit for capacitance, energy, leakage and every other value: 1 % alone"


# Largest difference of each kind

@pytest.mark.parametrize("edits, location, before, after", [
    ([('"0.5, 0.7"', '"0.503, 0.7021"')], f"{INVERTER_RISE} [0][0]", 0.5, 0.503),
    ([('"0.5, 0.7"', '"0.5015, 0.7042"')], f"{INVERTER_RISE} [0][1]", 0.7, 0.7042),
    ([('"0.5, 0.7"', '"0.503, 0.7"'), ('"0.39, 0.92"', '"0.39, 0.9275"')],
     "cell (case_dfrq_1) / pin (Q) / timing (CLK, rising_edge, non_unate) / cell_rise (delay_template_2x2) [0][1]",
     0.92, 0.9275),
    ([('"0.5, 0.7"', '"0.5035, 0.7"'), ('"0.39, 0.92"', '"0.39, 0.9215"')], f"{INVERTER_RISE} [0][0]", 0.5, 0.5035),
])
def test_largest_difference_is_found_whichever_comes_first(tmp_path, edits, location, before, after):
    worst = compare_files(BASE, edited(tmp_path, *edits)).kinds["cell_rise"]
    assert worst.location == location
    assert (worst.before, worst.after) == (before, after)


def test_largest_difference_is_printed_with_its_place(tmp_path, capsys):
    code, lines = run(capsys, BASE, edited(tmp_path, ('"0.5, 0.7"', '"0.503, 0.7"')))
    assert code == 0
    assert kind_line(lines, "cell_rise").endswith(
        f"8 values  largest +0.003 ns, 0.5 to 0.503 (+0.6 %, 60 % of its limit) at {INVERTER_RISE} [0][0]")
    assert kind_line(lines, "cell_fall").endswith("no difference")


def test_largest_is_measured_against_each_value_limit(tmp_path):
    after = edited(tmp_path, ('"0.5, 0.7"', '"0.503, 0.7"'), ('"0.05, 0.9"', '"0.0508, 0.9"'))
    worst = compare_files(BASE, after).kinds["cell_rise"]
    assert worst.location == f"{INVERTER_RISE} [1][0]"
    assert worst.share == pytest.approx(0.8)


def test_differences_past_the_limit_are_counted_by_kind(tmp_path, capsys):
    after = edited(tmp_path, ('"0.5, 0.7"', '"0.51, 0.71"'), ("capacitance : 0.012;", "capacitance : 0.013;"))
    code, lines = run(capsys, BASE, after)
    assert code == 1 and lines[-1] == "FAIL with 3 values outside 1 % or 1 ps"
    assert ", 2 outside" in kind_line(lines, "cell_rise") and ", 1 outside" in kind_line(lines, "capacitance")


def test_change_from_zero_fails(tmp_path, capsys):
    code, lines = run(capsys, BASE, edited(tmp_path, ("voltage_map (VSS, 0);", "voltage_map (VSS, 0.001);")))
    assert code == 1 and "past a limit of 0) at library / voltage_map (VSS)" in kind_line(lines, "library")


# Structure

@pytest.mark.parametrize("case, named", [
    ("missing_table", "cell (case_inv_1) / pin (Y) / timing (A, combinational, negative_unate) / fall_transition"),
    ("missing_arc", "cell (case_dfrq_1) / pin (D) / timing (CLK, setup_rising) (line 113)"),
])
@pytest.mark.parametrize("short_side", ["AFTER", "BEFORE"])
def test_table_or_arc_on_one_side_only_fails(capsys, case, named, short_side):
    short = CASES / f"{case}.lib"
    files, side = ((BASE, short), "BEFORE") if short_side == "AFTER" else ((short, BASE), "AFTER")
    code, lines = run(capsys, *files)
    assert code == 1
    assert [line for line in lines if line.startswith("only in")] == [f"only in {side}: {named}" + (
        " (delay_template_2x2) (line 76)" if case == "missing_table" else "")]
    assert lines[-1] == "FAIL with 0 values outside 1 % or 1 ps and 1 difference in structure"


def test_cell_on_one_side_only_fails(tmp_path, capsys):
    code, lines = run(capsys, BASE, edited(tmp_path, ("cell (case_dfrq_1)", "cell (case_dfrq_2)")))
    assert code == 1
    assert "only in BEFORE: cell (case_dfrq_1) (line 101)" in lines
    assert "only in AFTER: cell (case_dfrq_2) (line 101)" in lines


@pytest.mark.parametrize("case, old, new", [
    ("changed_index.lib", "0.002, 0.12", "0.002, 0.13"),
    ("tiny", "0.002, 0.12", "0.002, 0.1200001"),
])
def test_changed_index_fails(tmp_path, capsys, case, old, new):
    after = CASES / case if case.endswith(".lib") else edited(tmp_path, (
        f'index_2 ("{old}");\n  }}\n  power_lut_template', f'index_2 ("{new}");\n  }}\n  power_lut_template'))
    code, lines = run(capsys, BASE, after)
    assert code == 1
    assert f'lu_table_template (delay_template_2x2) / index_2: "{old}" in BEFORE, "{new}" in AFTER' in lines


def test_resized_table_fails(tmp_path, capsys):
    after = edited(tmp_path, ('"0.5, 0.7"', '"0.5, 0.7, 0.8"'), ('"0.05, 0.9"', '"0.05, 0.9, 1"'))
    code, lines = run(capsys, BASE, after)
    assert code == 1 and f"{INVERTER_RISE}: 2 by 2 in BEFORE, 2 by 3 in AFTER" in lines


def test_changed_function_fails(tmp_path, capsys):
    code, lines = run(capsys, BASE, edited(tmp_path, ('function : "!A";', 'function : "A";')))
    assert code == 1 and 'cell (case_inv_1) / pin (Y) / function: "!A" in BEFORE, "A" in AFTER' in lines


def test_number_turned_text_fails(tmp_path, capsys):
    code, lines = run(capsys, BASE, edited(tmp_path, ("area : 18.144;", "area : big;")))
    assert code == 1 and "cell (case_inv_1) / area: numbers in BEFORE, text in AFTER" in lines


# Unreadable input

def test_missing_file_fails(tmp_path):
    assert f"cannot read {tmp_path / 'none.lib'}" in refusal(BASE, tmp_path / "none.lib")
    assert f"cannot read {tmp_path / 'none.lib'}" in refusal(tmp_path / "none.lib", BASE)


def test_garbled_file_fails():
    assert "garbled.lib:61: a string that is never closed" in refusal(BASE, CASES / "garbled.lib")
    assert "garbled.lib:61: a string that is never closed" in refusal(CASES / "garbled.lib", BASE)


@pytest.mark.parametrize("old, new, message", [
    ("area : 18.144;", "area : 18.144", "after.lib:33: expected ;, found cell_leakage_power"),
    ('"0.5, 0.7"', '"0.5, x7"', "'x7' is not a number"),
    ('"0.5, 0.7"', '"0.5, 0.7,"', "'' is not a number"),
    ('"0.5, 0.7"', '"nan, 0.7"', "'nan' is not a number"),
    ('"0.5, 0.7"', '"1e999, 0.7"', "1e999 is not a finite number"),
    ('"0.5, 0.7"', '"0.5"', "values has rows of [1, 2] values"),
    ('values ("0.18");', "values ();", "values holds no values"),
    ("comparison tests */", "comparison tests", "a comment that is never closed"),
    ('when : "A";', 'when : "!A";', "after.lib:39: cell (case_inv_1) / leakage_power (!A, VDD) appears twice (first on line 34)"),
    ("  technology (cmos);", "  technology (cmos);\n  }", "expected a name, found }"),
    ("library (compare_case) {", "library (compare_case) {{", "expected a name, found {"),
    ('time_unit : "1ns";', "", "library needs exactly one time_unit"),
    ('time_unit : "1ns";', 'time_unit ("1ns");', "library needs exactly one time_unit"),
])
def test_garbled_text_fails(tmp_path, old, new, message):
    assert message in refusal(BASE, edited(tmp_path, (old, new)))


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 groups and 0 attributes at the top"),
    ('library (a) {\n  time_unit : "1ns";\n}\nlibrary (b) {\n}\n', "holds 2 groups"),
    ('library (a) {\n  time_unit : "1ns";\n  area : 1;\n}\n', "library holds no cell"),
    ('library (a) {\n  time_unit : "1ns";\n  cell (x) {\n', "ends inside cell (x) opened on line 3"),
    ('library (a) {\n  time_unit : "1ns";\n  cell (x) { area', "ends inside cell (x) opened on line 3"),
    ('/* a comment */\nlibrary (a)', "after.lib:2: ends inside a statement"),
    ("library (a) {\n" * 5000, "ends inside library (a) opened on line 5000"),
])
def test_file_that_is_no_liberty_fails(tmp_path, text, message):
    (tmp_path / "after.lib").write_text(text)
    assert message in refusal(BASE, tmp_path / "after.lib")


def test_libraries_without_values_fail(tmp_path, capsys):
    (tmp_path / "empty.lib").write_text('library (a) {\n  time_unit : "1ns";\n  cell (x) {\n    dont_use : true;\n  }\n}\n')
    code, lines = run(capsys, tmp_path / "empty.lib", tmp_path / "empty.lib")
    assert code == 1 and lines[-1] == "FAIL with no value to compare"


def test_text_that_is_not_utf8_fails(tmp_path):
    (tmp_path / "after.lib").write_bytes(BASE.read_bytes().replace(b"18.144", b"18.1\xff4"))
    assert "after.lib:32: byte 0xff is not UTF-8 text" in refusal(BASE, tmp_path / "after.lib")


@pytest.mark.parametrize("order", ["after", "before"])
def test_time_unit_other_than_1ns_fails(order):
    files = (BASE, CASES / "time_unit_ps.lib") if order == "after" else (CASES / "time_unit_ps.lib", BASE)
    assert "time_unit_ps.lib:5: time_unit is 1ps, and only 1ns is compared" in refusal(*files)


def test_no_second_file_fails():
    with pytest.raises(SystemExit) as caught:
        main([str(BASE)])
    assert "the following arguments are required: after" in str(caught.value.code)


@pytest.mark.parametrize("files", [(BASE, CASES / "garbled.lib"), (CASES / "none.lib", BASE)])
def test_command_refuses_in_one_line_without_a_traceback(files):
    done = subprocess.run([sys.executable, "-m", "gorse.characterise.compare", *map(str, files)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("gorse.characterise.compare: ")


# Committed libraries

def test_committed_library_against_itself_passes(capsys):
    code, lines = run(capsys, COMMITTED, COMMITTED)
    assert code == 0 and lines[-1] == "PASS"
    kinds = lines[5:-1]
    assert len(kinds) >= 15 and all(line.endswith("values  no difference") for line in kinds)


def test_typical_against_slow_corner_fails(capsys):
    code, lines = run(capsys, COMMITTED, SLOW)
    assert code == 1 and lines[-1].startswith("FAIL with ")
    assert " outside  largest " in kind_line(lines, "cell_rise")


def test_reader_finds_every_table_that_liberty_parser_finds():
    def tables(group):
        found = [group.get_array("values").tolist()] if group.get("values") is not None else []
        for child in group.groups:
            found += tables(child)
        return found

    theirs = tables(parse_liberty(COMMITTED.read_text()))
    ours = [item.rows for key, item in flatten(read(COMMITTED), COMMITTED).items() if key[-1] == ("values",)]
    assert len(ours) == len(theirs) > 50
    assert sorted(ours) == sorted(theirs)


def test_read_refuses_with_read_error(tmp_path):
    with pytest.raises(ReadError, match="cannot read"):
        read(tmp_path / "none.lib")
