import shutil

import pytest

from gorse import lists
from gorse.cells import NAMES
from gorse.lists import disagreements, read_configuration

ROOT = lists.ROOT
CONFIGURATION = ROOT / "signoff" / "gorse.toml"
GENERATED = ROOT / lists.SIGNOFF_LISTS


@pytest.fixture
def copied(tmp_path):
    """The sign-off configuration and the files it includes, in a project folder of their own."""
    (tmp_path / "signoff").mkdir()
    for name in ("gorse.toml", "gorse.limits.toml", "gorse.cells.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    return tmp_path


def edit(root, name, old, new):
    """Replace the first place of old, which the library's cell list holds before the bench's."""
    path = root / "signoff" / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def test_committed_lists_are_the_generated_ones():
    assert GENERATED.read_text() == lists.signoff_lists()


def test_signoff_configuration_agrees_with_the_library():
    assert disagreements(CONFIGURATION) == []


def test_configuration_reads_its_includes():
    configuration = read_configuration(CONFIGURATION)
    assert configuration["library"]["cells"] == list(NAMES)
    assert configuration["library"]["tap"] == "gorse_tap_1"
    assert [bench["name"] for bench in configuration["bench"]] == ["hardening"]


@pytest.mark.parametrize("old, new, found", [
    ('"gorse_fill_4", ', "", "lacks gorse_fill_4"),
    ('"gorse_wellbreak_9"]\n\n[[cell]]', '"gorse_wellbreak_9", "gorse_nand2_1"]\n\n[[cell]]',
     "names gorse_nand2_1, which gorse.cells lacks"),
    ('"gorse_wellbreak_9"]\n\n[[cell]]', '"gorse_wellbreak_9", "gorse_fill_8"]\n\n[[cell]]', "names gorse_fill_8 twice"),
    ('cells = ["gorse_inv_1", "gorse_maj3_1"', 'cells = ["gorse_maj3_1", "gorse_inv_1"', "lists the cells out of library order"),
    ('legal = "!(RESET_B0 ^ RESET_B1) & !(RESET_B1 ^ RESET_B2)"', 'legal = "!(RESET_B0 ^ RESET_B1)"',
     "has legal '!(RESET_B0 ^ RESET_B1)' for gorse_tmrdfrq_1"),
])
def test_edited_generated_lists_disagree(copied, old, new, found):
    edit(copied, "gorse.cells.toml", old, new)
    path = copied / "signoff" / "gorse.toml"
    problems = disagreements(path, copied)
    assert len(problems) == 1 and problems[0].startswith(f"{path} {found}"), problems


def test_tap_of_the_configuration_is_the_library_tap(copied):
    edit(copied, "gorse.toml", 'tap = "gorse_tap_1"', 'tap = "gorse_fill_1"')
    path = copied / "signoff" / "gorse.toml"
    assert disagreements(path, copied) == [f"{path} has tap gorse_fill_1, the library gorse_tap_1"]


@pytest.mark.parametrize("old, new, found", [
    ('"gorse_wellbreak_9"]\nno_corners', '"gorse_wellbreak_9", "gorse_fill_8"]\nno_corners',
     "the hardening bench reads the netlists of"),
    ('"gorse_fill_8", "gorse_wellbreak_9"]\nno_corners', '"gorse_fill_8"]\nno_corners',
     "the hardening bench reads the netlists of"),
    (" build/block/results/gorse/regbank16/base/6_final.gds", "", "the hardening bench does not check the routed bank"),
    ('name = "hardening"', 'name = "hardening_old"', "has 0 hardening benches"),
])
def test_edited_hardening_bench_disagrees(copied, old, new, found):
    edit(copied, "gorse.cells.toml", old, new)
    problems = disagreements(copied / "signoff" / "gorse.toml", copied)
    assert len(problems) == 1 and found in problems[0]


def test_configuration_without_the_generated_lists_fails(copied):
    edit(copied, "gorse.toml", ', "signoff/gorse.cells.toml"]', "]")
    path = copied / "signoff" / "gorse.toml"
    assert disagreements(path, copied) == [f"{path} has no library cell list"]


def test_missing_included_file_fails(copied):
    (copied / "signoff" / "gorse.cells.toml").unlink()
    with pytest.raises(FileNotFoundError):
        disagreements(copied / "signoff" / "gorse.toml", copied)


def test_garbled_configuration_fails(copied):
    edit(copied, "gorse.cells.toml", "[library]", "[library")
    with pytest.raises(ValueError):
        disagreements(copied / "signoff" / "gorse.toml", copied)


def test_check_command_fails_on_a_disagreement(copied, capsys):
    edit(copied, "gorse.cells.toml", '"gorse_fill_4", ', "")
    lists.ROOT, root = copied, lists.ROOT
    try:
        assert lists.main(["check", str(copied / "signoff" / "gorse.toml")]) == 1
    finally:
        lists.ROOT = root
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL with 1 disagreements"


def test_make_variables_follow_the_descriptions():
    found = dict(line.split(" := ") for line in lists.make_variables().splitlines()[1:])
    assert found["CELLS"].split() == list(NAMES)
    assert found["LOGIC"].split() == ["gorse_inv_1", "gorse_maj3_1", "gorse_cel2_1", "gorse_dfrq_1", "gorse_tmrdfrq_1"]
    assert found["METAL2_PINS"] == "gorse_tmrdfrq_1"


def test_every_cell_module_and_folder_is_listed():
    assert lists.unlisted() == []


@pytest.fixture
def cell_tree(tmp_path):
    (tmp_path / "gorse" / "cells").mkdir(parents=True)
    for name in NAMES:
        (tmp_path / "gorse" / "cells" / f"{name}.py").write_text("")
        (tmp_path / "cells" / name).mkdir(parents=True)
    return tmp_path


def test_cell_module_outside_the_list_is_found(cell_tree):
    (cell_tree / "gorse" / "cells" / "gorse_nand2_1.py").write_text("")
    (cell_tree / "cells" / "gorse_nand2_1").mkdir()
    assert lists.unlisted(cell_tree) == ["gorse/cells/gorse_nand2_1.py is not in the library list",
                                         "cells/gorse_nand2_1/ is not in the library list"]


def test_listed_cell_without_module_or_folder_is_found(cell_tree):
    (cell_tree / "gorse" / "cells" / "gorse_fill_2.py").unlink()
    (cell_tree / "cells" / "gorse_fill_4").rmdir()
    assert lists.unlisted(cell_tree) == ["gorse_fill_2 has no module gorse/cells/gorse_fill_2.py",
                                         "gorse_fill_4 has no folder cells/gorse_fill_4/"]
