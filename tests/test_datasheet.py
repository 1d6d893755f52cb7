import pytest
from liberty.parser import parse_liberty

from gorse.characterise.datasheet import DatasheetError, cell_figures, check_units, interpolate

AXIS_1, AXIS_2 = [0.1, 0.3], [0.01, 0.03]
VALUES = [[1.0, 2.0], [3.0, 5.0]]


def test_interpolation_by_hand():
    # Half way on both axes: the mean of the four corners
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.2, 0.02) == pytest.approx(2.75)
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.1, 0.03) == pytest.approx(2.0)


def test_extrapolation_is_linear():
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.5, 0.01) == pytest.approx(5.0)


def test_one_point_axis_fails():
    with pytest.raises(DatasheetError):
        interpolate([0.1], AXIS_2, [[1.0, 2.0]], 0.1, 0.02)


def library(cap_a, cap_b, units="(1, pf)"):
    delay = 'values ("0.02, 0.04", "0.03, 0.05");'
    slew = 'values ("0.05, 0.1", "0.07, 0.12");'
    return parse_liberty(f"""
library (test) {{
  time_unit : "1ns"; leakage_power_unit : "1pW"; capacitive_load_unit {units};
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }}
  cell (gate) {{
    area : 2.5; cell_leakage_power : 7;
    pin (A) {{ direction : input; capacitance : {cap_a}; }}
    pin (B) {{ direction : input; capacitance : {cap_b}; }}
    pin (Y) {{ direction : output; function : "A&B";
      timing () {{ related_pin : "A";
        cell_rise (t) {{ {delay} }} cell_fall (t) {{ {delay} }}
        rise_transition (t) {{ {slew} }} fall_transition (t) {{ {slew} }} }} }}
  }}
}}
""")


@pytest.mark.parametrize("cap_a, cap_b", [(0.004, 0.005), (0.005, 0.004)])
def test_fo4_load_uses_the_largest_input(cap_a, cap_b):
    figures = cell_figures(library(cap_a, cap_b), "gate")
    assert figures["capacitance_pf"] == 0.005

    # At 0.02 pF the slew is 0.075 + 0.1 (s - 0.1), so s = 0.065 / 0.9, and the delay is 0.03 + 0.05 (s - 0.1)
    slew = 0.065 / 0.9
    assert figures["fo4_delay_ns"] == pytest.approx(0.03 + 0.05 * (slew - 0.1), abs=1e-9)


def test_missing_cell_fails():
    with pytest.raises(DatasheetError, match="not in the library"):
        cell_figures(library(0.004, 0.005), "nokit_inv_1")


def test_wrong_units_fail():
    with pytest.raises(DatasheetError, match="units"):
        check_units(library(0.004, 0.005, units="(1, ff)"))


def test_cell_without_arcs_fails():
    text = str(library(0.004, 0.005))
    with pytest.raises(DatasheetError):
        cell_figures(parse_liberty(text.replace("timing", "internal_power")), "gate")
