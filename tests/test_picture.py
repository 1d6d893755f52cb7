import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gorse.block import picture
from tests.cases.hardening import draw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/picture"
BANK_DEF = ROOT / "tests/cases/hardening/bank_branches.def"
BANK_LEF = CASES / "bank.lef"


def run(gds, def_path=BANK_DEF, lef=BANK_LEF, out=None):
    out = out or gds.parent / "picture.png"
    return subprocess.run([sys.executable, "-m", "gorse.block.picture", *map(str, (gds, def_path, lef, out))],
                          capture_output=True, text=True, cwd=ROOT)


def fails(done, path):
    """The picture stopped with one line on stderr that names the file."""
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert len(lines) == 1 and str(path) in lines[0], done.stderr
    return lines[0]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and header[12:16] == b"IHDR"
    return struct.unpack(">II", header[16:24])


def marker_boxes(path, key):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*picture.MARKERS[key]))
    return sorted(str(shape.dbox) for shape in shapes.each())


# A small bank

def test_bank_picture_marks_each_branch(tmp_path):
    # strobe0_inv0 at 0 is on branch 0, strobe1_inv0 at 3.60 (FN) on branch 1, and bit and spare_inv on none
    case = draw.bank(tmp_path / "case.gds")
    done = run(case)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert png_size(tmp_path / "picture.png") == picture.PIXELS
    marked = tmp_path / "picture.gds"
    assert marker_boxes(marked, 0) == ["(0,0;3.6,7.56)"]
    assert marker_boxes(marked, 1) == ["(3.6,0;7.2,7.56)"]
    assert marker_boxes(marked, 2) == [] and marker_boxes(marked, "wellbreak") == []


# Inputs that must fail

def two_tops(path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def no_top(path):
    db.Layout().write(str(path))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def truncated(path):
    """The small bank cut off before its end."""
    whole = draw.bank(path.with_name("whole.gds")).read_bytes()
    path.write_bytes(whole[:len(whole) - 40])
    return path


def junk(path):
    path.write_bytes(b"\x13\x37junk")
    return path


@pytest.mark.parametrize("make, says", [
    (lambda folder: empty(folder / "empty.gds"), "empty file, not a GDS"),
    (lambda folder: truncated(folder / "truncated.gds"), "unreadable GDS (Unexpected end-of-file"),
    (lambda folder: junk(folder / "junk.gds"), "not a GDS file"),
    (lambda folder: no_top(folder / "no_top.gds"), "0 top cells"),
    (lambda folder: two_tops(folder / "two_tops.gds"), "2 top cells (first second)"),
    (lambda folder: folder / "absent.gds", "no such file"),
], ids=["empty", "truncated", "junk", "no_top", "two_tops", "absent"])
def test_bad_gds_fails(tmp_path, make, says):
    gds = make(tmp_path)
    out = tmp_path / "picture.png"
    line = fails(run(gds, out=out), gds)
    assert says in line and "Traceback" not in line
    assert not out.exists()


def test_def_of_no_macro_in_the_lef_fails(tmp_path):
    case = draw.bank(tmp_path / "case.gds")
    line = fails(run(case, lef=ROOT / "tests/cases/lef/inv.lef"), BANK_DEF)
    assert "no component on a branch" in line


def test_unwritable_picture_fails(tmp_path):
    case = draw.bank(tmp_path / "case.gds")
    out = tmp_path / "absent" / "picture.png"
    assert "not written" in fails(run(case, out=out), out.with_suffix(".gds"))
