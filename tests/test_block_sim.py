import shutil
import subprocess
from pathlib import Path

import pytest

from gorse.cells import NAMES

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "block/regbank16/regbank16_tb.v"
NETLIST = ROOT / "block/regbank16/regbank16.v"


def simulate(folder, models):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("the bank's gate-level run needs iverilog and vvp on PATH")
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "bank"), str(BENCH), str(NETLIST),
                            *map(str, models)], capture_output=True, text=True)
    if build.returncode != 0:
        return build.returncode, build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bank")], capture_output=True, text=True)
    return run.returncode, run.stdout


def models(folder, change=None):
    paths = [ROOT / "cells" / cell / f"{cell}.v" for cell in NAMES]
    if change is not None:
        cell, old, new = change
        text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
        assert old in text
        (folder / f"{cell}.v").write_text(text.replace(old, new))
        paths = [folder / f"{cell}.v" if path.stem == cell else path for path in paths]
    return paths


def test_bank_captures_every_word(tmp_path):
    code, out = simulate(tmp_path, models(tmp_path))
    assert code == 0 and "PASS 101 clocks" in out and "FAIL" not in out, out


def test_bank_with_an_inverted_voter_fails(tmp_path):
    change = ("gorse_tmrdfrq_1", "or (Q, agree01, agree12, agree20);", "nor (Q, agree01, agree12, agree20);")
    code, out = simulate(tmp_path, models(tmp_path, change))
    assert "FAIL with" in out and "PASS" not in out, out


def test_bank_whose_resets_set_every_copy_fails(tmp_path):
    change = ("gorse_tmrdfrq_1", "?  ?     0        ?        : ? : 0 ;", "?  ?     0        ?        : ? : 1 ;")
    code, out = simulate(tmp_path, models(tmp_path, change))
    assert "FAIL after reset" in out, out


def test_one_copy_that_resets_wrong_is_outvoted(tmp_path):
    # Copy 0 stores the inverse of D and drives copy0 through an inverter, so that its reset sets copy0
    change = ("gorse_tmrdfrq_1", "gorse_tmrdfrq_1_copy flop0 (copy0, D, CLK, RESET_B0, notifier);",
              "gorse_tmrdfrq_1_copy flop0 (copy0_n, ~D, CLK, RESET_B0, notifier);\n    not (copy0, copy0_n);")
    code, out = simulate(tmp_path, models(tmp_path, change))
    assert code == 0 and "PASS" in out and "FAIL" not in out, out


def test_bank_without_the_tmr_model_fails(tmp_path):
    paths = [path for path in models(tmp_path) if path.stem != "gorse_tmrdfrq_1"]
    code, out = simulate(tmp_path, paths)
    assert code != 0 and "gorse_tmrdfrq_1" in out, out
