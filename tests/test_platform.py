import re
import subprocess
import sys
from pathlib import Path

import pytest

from gorse import cells, template
from gorse.block import platform
from gorse.lists import read_configuration
from gorse.cells import DESCRIPTIONS, NAMES, fills, physical_cells, tap, well_breaks

ROOT = Path(__file__).resolve().parents[1]
TOML = ROOT / "signoff" / "gorse.toml"
TEMPLATES = ROOT / "block" / "platform"
STAND_INS = {"PDK_ROOT": "/pdk", "FLOW_HOME": "/flow", "GORSE": "/gorse", "CELLS": " ".join(NAMES)}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The platform files as make block-platform writes them, with stand-ins for the paths."""
    script = subprocess.run([sys.executable, "-m", "gorse.block.platform"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    folder = tmp_path_factory.mktemp("platform")
    (folder / "values.sed").write_text(script)
    filled = {}
    for source in sorted(TEMPLATES.iterdir()):
        command = ["sed"] + [f"-e s|@{name}@|{value}|g" for name, value in STAND_INS.items()]
        command += ["-f", str(folder / "values.sed"), str(source)]
        filled[source.name] = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    return filled


def exports(text):
    return dict(re.findall(r"^export (\w+) = (.*)$", text, re.M))


# Physical cells

def test_physical_cells_have_no_outputs():
    assert physical_cells() == [name for name in NAMES if not DESCRIPTIONS[name].outputs]
    assert sorted(physical_cells()) == sorted(fills() + [tap()] + well_breaks())


def test_fills_are_listed_widest_first():
    widths = [DESCRIPTIONS[name].sites for name in fills()]
    assert widths == sorted(widths, reverse=True) and len(set(widths)) == len(widths)


@pytest.mark.parametrize("name", ["gorse_diode_1", "gorse_tap_fill_1", "gorse_fill_wellbreak_9"])
def test_physical_cell_of_no_kind_is_refused(name):
    with pytest.raises(ValueError, match=name):
        cells.kind(name)


@pytest.mark.parametrize("found", [["gorse_fill_1"], ["gorse_tap_1", "gorse_tap_2", "gorse_fill_1"]])
def test_one_tap_is_needed(monkeypatch, found):
    monkeypatch.setattr(cells, "physical_cells", lambda: found)
    with pytest.raises(ValueError, match="the platform takes one"):
        tap()


# Platform written from the templates

def test_every_placeholder_has_a_value():
    known = set(platform.values()) | set(platform.MADE_BY_MAKE)
    used = {name for source in TEMPLATES.iterdir() for name in re.findall(r"@(\w+)@", source.read_text())}
    assert used <= known and set(platform.values()) <= used


def test_written_platform_has_no_placeholder(written):
    for name, text in written.items():
        assert not re.search(r"@\w+@", text), name


def test_platform_cell_lists_agree_with_library(written):
    found = exports(written["config.mk"])
    assert found["DONT_USE_CELLS"].split() == physical_cells()
    assert found["TAP_CELL_NAME"] == tap() == read_configuration(TOML)["library"]["tap"]
    assert found["FILL_CELLS"].split() == fills()
    assert found["PLACE_SITE"] == template.SITE_NAME
    assert f"place_endcaps -left_edge {tap()} -right_edge {tap()}" in written["tapcell.tcl"]


def test_platform_tracks_and_rails_follow_the_template(written):
    lines = re.findall(r"^make_tracks (Metal[12]) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$",
                       written["make_tracks.tcl"], re.M)
    grid = (template.METAL2_OFFSET, template.METAL2_PITCH, template.METAL1_OFFSET, template.METAL1_PITCH)
    assert [layer for layer, *_ in lines] == ["Metal1", "Metal2"]
    for _, *numbers in lines:
        assert tuple(float(number) for number in numbers) == grid
    rails = re.findall(r"-layer Metal1 -width (\S+) -followpins", written["pdn.tcl"])
    assert [float(width) for width in rails] == [template.RAIL_WIDTH]


# Values for sed

@pytest.mark.parametrize("value, text", [(0.0, "0"), (0.3, "0.30"), (0.42, "0.42"), (0.005, "0.005"), (13.44, "13.44")])
def test_length_prints_as_the_platform_files_write_it(value, text):
    assert platform.length(value) == text


def test_length_finer_than_the_grid_is_refused():
    with pytest.raises(ValueError, match="finer than 0.001"):
        platform.length(0.0005)


@pytest.mark.parametrize("value", ["a|b", "a&b", "a\\b"])
def test_value_sed_would_change_is_refused(value):
    with pytest.raises(ValueError, match="sed would not copy"):
        platform.sed_script({"NAME": value})
