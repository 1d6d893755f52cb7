import math
import tomllib
from pathlib import Path

import pytest

from gorse import stackup, template
from gorse.hardening.rules import HARDENING_RULES
from gorse.kit_rules import RULES
from gorse.stackup import CHECKS, case_past, template_values

ROOT = Path(__file__).resolve().parents[1]
NAMES = [f"{check.rule} {check.what} {check.sense}" for check in CHECKS]

# Each check measured by hand on the template. Tie contacts are 0.16 wide and sit 0.07 inside
# their 0.30 bar, and the first one of a run starts at x = 0.16 (site centre 0.24 less 0.08).
HAND = {
    # ThickGateOx, lower and side edges at -0.42, upper edge at the VDD rail centre
    ("TGO.a", "ThickGateOx below the VSS tie row"): 0.42 - 0.15,
    ("TGO.a", "ThickGateOx above the VDD tie bar"): 7.56 - 6.63,
    ("TGO.a", "ThickGateOx past the side bars"): 0.42 - 0.15,
    ("TGO.c", "ThickGateOx below an NMOS gate"): 0.58 + 0.42,
    ("TGO.c", "ThickGateOx past a gate at the side"): 0.58 + 0.42,

    # Activ spacing
    ("Act.b", "VSS tie row to NMOS band"): 0.58 - 0.15,
    ("Act.b", "NMOS band to ptap middle bar"): 1.92 - 1.48,
    ("Act.b", "ptap to ntap middle bar"): 3.46 - 2.22,
    ("Act.b", "ntap middle bar to PMOS band"): 4.20 - 3.76,
    ("Act.b", "PMOS band to VDD tie bar"): 6.33 - 5.90,
    ("Act.b", "side bar to device Activ"): 0.36 - 0.15,

    # Gate contacts
    ("Cnt.a", "N gate contact height"): 1.78 - 1.62,
    ("Cnt.a", "P gate contact height"): 4.06 - 3.90,
    ("Cnt.e", "N gate contact to NMOS band"): 1.62 - 1.48,
    ("Cnt.e", "N gate contact to ptap middle bar"): 1.92 - 1.78,
    ("Cnt.e", "P gate contact to ntap middle bar"): 3.90 - 3.76,
    ("Cnt.e", "P gate contact to PMOS band"): 4.20 - 4.06,
    ("Cnt.d", "N gate pad below its contact"): 1.62 - 1.55,
    ("Cnt.d", "N gate pad above its contact"): 1.85 - 1.78,
    ("Cnt.d", "P gate pad below its contact"): 3.90 - 3.83,
    ("Cnt.d", "P gate pad above its contact"): 4.13 - 4.06,
    ("Cnt.c", "tie bar around its contacts"): (0.30 - 0.16) / 2,
    # VDD tie contacts start at 6.33 + 0.07, the PMOS select ends at 6.30
    ("Cnt.g1", "PMOS select to VDD tie contacts"): 6.33 + 0.07 - 6.30,

    # GatPoly to Activ, gate end caps 0.18 past the device bands
    ("Gat.d", "N gate pad to ptap middle bar"): 1.92 - 1.85,
    ("Gat.d", "P gate pad to ntap middle bar"): 3.83 - 3.76,
    ("Gat.d", "N gate end cap to VSS tie row"): 0.58 - 0.18 - 0.15,
    ("Gat.d", "P gate end cap to VDD tie bar"): 6.33 - (5.90 + 0.18),
    ("Gat.d", "gate to side bar"): 0.58 - 0.15,

    # NWell from 2.84 to 7.25, side edge at -0.77
    ("NW.f1", "NWell to ptap middle bar"): 2.84 - 2.22,
    ("NW.d1", "NWell to NMOS band"): 2.84 - 1.48,
    ("NW.e1", "NWell below the ntap middle bar"): 3.46 - 2.84,
    ("NW.e1", "NWell above the VDD tie bar"): 7.25 - 6.63,
    ("NW.e1", "NWell past the ntap side bars"): 0.77 - 0.15,
    ("NW.c1", "NWell below the PMOS band"): 4.20 - 2.84,
    ("NW.c1", "NWell above the PMOS band"): 7.25 - 5.90,
    ("NW.c1", "NWell past PMOS Activ at the side"): 0.77 + 0.36,
    # The flipped row mirrors its NWell about the VDD rail at 7.56
    ("NW.b", "NWell of this row to the flipped row above"): (7.56 + (7.56 - 7.25)) - 7.25,

    # pSD, which the ptap bars carry 0.03 past their Activ
    ("pSD.j1", "VSS tie select to NMOS gate"): 0.58 - (0.15 + 0.03),
    ("pSD.j1", "ptap middle bar select to NMOS gate"): (1.92 - 0.03) - 1.48,
    ("pSD.j1", "side bar select to NMOS gate"): 0.58 - (0.15 + 0.03),
    ("pSD.d", "VSS tie select to NMOS band"): 0.58 - (0.15 + 0.03),
    ("pSD.i1", "PMOS select below the gates"): 4.20 - 3.80,
    ("pSD.i1", "PMOS select above the gates"): 6.30 - 5.90,
    ("pSD.i1", "PMOS select past a gate at the side"): 0.58 - 0.18,
    ("pSD.c", "PMOS select past P+ Activ at the side"): 0.36 - 0.18,
    ("pSD.d1", "PMOS select to ntap middle bar"): 3.80 - 3.76,
    ("pSD.d1", "PMOS select to VDD tie bar"): 6.33 - 6.30,
    ("pSD.d1", "PMOS select to ntap side bar"): 0.18 - 0.15,
    ("pSD.b", "PMOS select of two neighbours"): 0.18 + 0.18,
    ("pSD.b", "ptap middle bar select to PMOS select"): 3.80 - (2.22 + 0.03),

    # Metal1, a 0.16 wire on the track at 0.42 against the 0.30 VSS rail
    ("M1.b", "VSS rail to the first track"): (0.42 - 0.16 / 2) - 0.30 / 2,
    ("M1.e.width", "rail width, so that M1.b applies next to it"): 0.30,

    # Tie distance. A middle bar's outer corner is at x = -0.15, and the nearest tie contact spans x = 0.16 to 0.32
    # and y = 6.40 to 6.56 (VDD) or -0.08 to 0.08 (VSS). Between two contacts at a 0.48 pitch a device edge
    # is at most half the 0.32 gap from either.
    ("HR2", "ntap middle bar corner to a VDD tie contact"): math.hypot(0.16 + 0.15, 6.40 - 3.46),
    ("HR2", "ptap middle bar corner to a VSS tie contact"): math.hypot(0.16 + 0.15, 2.22 - 0.08),
    ("HR2", "NMOS band to a VSS tie contact"): math.hypot((0.48 - 0.16) / 2, 1.48 - 0.08),
    ("HR2", "PMOS band to a VDD tie contact"): math.hypot((0.48 - 0.16) / 2, 6.40 - 4.20),
}


def key(check):
    return check.rule, check.what


# Hand values

@pytest.mark.parametrize("check", CHECKS, ids=NAMES)
def test_measure_matches_hand_value(check):
    assert key(check) in HAND, f"no hand value for {check.rule} ({check.what})"
    assert abs(check.measure(template_values()) - HAND[key(check)]) < 1e-6


def test_every_check_has_a_hand_value():
    missing = {key(check) for check in CHECKS} - set(HAND)
    assert not missing, f"checks without a hand value: {sorted(missing)}"


def test_every_hand_value_names_a_check():
    unknown = set(HAND) - {key(check) for check in CHECKS}
    assert not unknown, f"hand values that name no check: {sorted(unknown)}"


def find(rule, what):
    return next(check for check in CHECKS if key(check) == (rule, what))


def test_metal1_pitch_of_0_39_fails():
    check = find("M1.b", "VSS rail to the first track")
    values = template_values()
    values["METAL1_PITCH"] = 0.39
    assert abs(check.measure(values) - (0.39 - 0.08 - 0.15)) < 1e-6
    assert not check.passes(values)


def test_ptap_middle_bar_at_1_80_fails():
    check = find("pSD.j1", "ptap middle bar select to NMOS gate")
    values = template_values()
    values["P_TIE_BAR.low"] = 1.80
    assert abs(check.measure(values) - (1.80 - 0.03 - 1.48)) < 1e-6
    assert not check.passes(values)


# Limits and cases


@pytest.mark.parametrize("check", CHECKS, ids=NAMES)
def test_template_meets_rule(check):
    assert check.passes(template_values())


@pytest.mark.parametrize("check", CHECKS, ids=NAMES)
def test_case_at_limit_passes(check):
    assert check.passes(case_past(check, 0.0))


@pytest.mark.parametrize("check", CHECKS, ids=NAMES)
def test_case_short_by_10nm_fails(check):
    values = case_past(check, 0.01)
    measured = check.measure(values)
    assert abs(abs(measured - check.limit) - 0.01) < 1e-6
    assert not check.passes(values)


def test_short_case_moves_one_number():
    check = next(c for c in CHECKS if c.rule == "NW.e1" and "side" in c.what)
    values = case_past(check, 0.01)
    changed = {key for key, value in values.items() if abs(value - template_values()[key]) > 1e-9}
    assert changed == {"NWELL_SIDE"}
    assert values["NWELL_SIDE"] == pytest.approx(-0.76)


def test_unreachable_case_is_refused():
    check = stackup.Check("Act.b", "moves nothing", lambda v: 0.43, "N_ACTIV.low")
    with pytest.raises(ValueError, match="cannot reach"):
        case_past(check, 0.01)


def test_unknown_key_is_refused():
    check = stackup.Check("Act.b", "garbled key", lambda v: v["N_ACTIV.middle"], "N_ACTIV.middle")
    with pytest.raises(KeyError):
        case_past(check, 0.01)


def test_row_sums_to_device_width():
    assert template.ROW_HEIGHT == pytest.approx(4.96 + template.WIDEST_N + template.WIDEST_P)


def test_template_leaves_four_whole_metal1_tracks():
    rows = stackup.metal1_tracks()
    states = {y: state for y, state, _ in rows}
    assert len(rows) == 19
    assert stackup.track_counts(rows) == {"rail": 2, "blocked": 3, "partial": 10, "whole": 4}
    assert [y for y, state in states.items() if state == "whole"] == [2.10, 2.52, 2.94, 3.36]
    assert states[0.0] == states[7.56] == "rail"


def test_wide_rail_blocks_its_neighbour_track():
    values = template_values()
    values["RAIL_WIDTH"] = 0.44
    states = {y: state for y, state, _ in stackup.metal1_tracks(values)}
    assert states[0.42] == "blocked"


def test_ntap_corner_is_2_956_from_a_tie_contact():
    # Corner (-0.15, 3.46) to the first VDD tie contact, whose lower left corner is at (0.16, 6.40)
    assert stackup.ntap_corner_distance(template_values()) == pytest.approx((2.94**2 + 0.31**2) ** 0.5, abs=1e-6)
    assert stackup.ntap_corner_distance(template_values()) == pytest.approx(2.956, abs=5e-4)


# Hardening rules

@pytest.mark.parametrize("check", [check for check in CHECKS if check.rule in HARDENING_RULES], ids=str)
def test_hardening_check_reads_its_rule(check):
    source = HARDENING_RULES[check.rule]
    assert (check.limit, check.section, check.sense) == (source.value, source.name, source.sense)


def test_check_of_an_unknown_rule_is_refused():
    check = stackup.Check("HR9", "no such rule", lambda v: 0.0, "N_ACTIV.low")
    with pytest.raises(ValueError, match="HR9, which is neither"):
        check.limit


def test_rule_names_are_not_shared():
    assert not set(RULES) & set(HARDENING_RULES)


@pytest.mark.parametrize("name", sorted(HARDENING_RULES))
def test_hardening_rule_matches_signoff_limit(name):
    rule = HARDENING_RULES[name]
    limits = tomllib.loads((ROOT / "signoff" / "gorse.limits.toml").read_text())
    specs = [spec for spec in limits.get("spec", []) if spec.get("figure") == rule.figure]
    assert len(specs) == 1, f"signoff/gorse.limits.toml has {len(specs)} specs of {rule.figure}"
    assert (specs[0].get(rule.sense), specs[0].get("unit")) == (rule.value, rule.unit)
