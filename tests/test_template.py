import pytest

from gorse import stackup, template
from gorse.stackup import CHECKS, case_past, template_values

NAMES = [f"{check.rule} {check.what} {check.sense}" for check in CHECKS]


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


def test_free_metal1_tracks():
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


def test_ntap_corner_distance_by_hand():
    # Corner (-0.15, 3.46) to the first VDD tie contact, whose lower left corner is at (0.16, 6.40)
    assert stackup.ntap_corner_distance(template_values()) == pytest.approx((2.94**2 + 0.31**2) ** 0.5, abs=1e-6)
    assert stackup.ntap_corner_distance(template_values()) == pytest.approx(2.956, abs=5e-4)
