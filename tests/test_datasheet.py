import pytest
from liberty.parser import parse_liberty

from gorse.characterise.datasheet import DatasheetError, cell_figures, check_units, flip_flop_figures, interpolate

AXIS_1, AXIS_2 = [0.1, 0.3], [0.01, 0.03]
VALUES = [[1.0, 2.0], [3.0, 5.0]]


# Table interpolation

def test_interpolation_matches_a_hand_calculation():
    # Half way on both axes: the mean of the four corners
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.2, 0.02) == pytest.approx(2.75)
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.1, 0.03) == pytest.approx(2.0)


def test_extrapolation_is_linear():
    assert interpolate(AXIS_1, AXIS_2, VALUES, 0.5, 0.01) == pytest.approx(5.0)


def test_one_point_axis_fails():
    with pytest.raises(DatasheetError):
        interpolate([0.1], AXIS_2, [[1.0, 2.0]], 0.1, 0.02)


# Gate figures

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


# Flip-flop figures

def flop_library(setup_rise, setup_fall, clock_powers=((0.02, 0.01),)):
    delay = 'values ("0.3, 0.5", "0.4, 0.6");'
    slew = 'values ("0.1, 0.1", "0.1, 0.1");'
    powers = "".join(f"""internal_power () {{ rise_power (scalar) {{ values ("{rise}"); }}
        fall_power (scalar) {{ values ("{fall}"); }} }}""" for rise, fall in clock_powers)
    return parse_liberty(f"""
library (test) {{
  time_unit : "1ns"; leakage_power_unit : "1pW"; capacitive_load_unit (1, pf);
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }}
  lu_table_template (c) {{ variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3"); index_2 ("0.1, 0.3"); }}
  cell (flop) {{
    area : 90; cell_leakage_power : 9;
    ff (IQ, IQN) {{ next_state : "D"; clocked_on : "CLK"; }}
    pin (CLK) {{ direction : input; clock : true; capacitance : 0.004; {powers} }}
    pin (D) {{ direction : input; capacitance : 0.005;
      timing () {{ related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (c) {{ values ("{setup_rise}, {setup_rise}", "{setup_rise}, {setup_rise}"); }}
        fall_constraint (c) {{ values ("{setup_fall}, {setup_fall}", "{setup_fall}, {setup_fall}"); }} }}
      timing () {{ related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (c) {{ values ("-0.02, -0.02", "-0.02, -0.02"); }} }} }}
    pin (Q) {{ direction : output; function : "IQ";
      timing () {{ related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (t) {{ {delay} }} cell_fall (t) {{ {delay} }}
        rise_transition (t) {{ {slew} }} fall_transition (t) {{ {slew} }} }} }}
  }}
}}""")


def test_flip_flop_figures_match_a_hand_calculation():
    figures = flip_flop_figures(flop_library(0.08, 0.06), "flop")
    # Load 4 x 5 fF = 0.02 pF, half way on the load axis; slew 0.1 ns, the first transition
    assert figures["load_pf"] == pytest.approx(0.02)
    assert figures["clock_to_q_ns"] == pytest.approx(0.4)
    assert figures["hold_ns"] == pytest.approx(-0.02)
    assert figures["clock_energy_pj"] == pytest.approx(0.03)


@pytest.mark.parametrize("rise, fall", [(0.08, 0.06), (0.06, 0.08)])
def test_flip_flop_setup_is_the_larger_edge_in_either_order(rise, fall):
    assert flip_flop_figures(flop_library(rise, fall), "flop")["setup_ns"] == pytest.approx(0.08)


def test_clock_energy_is_the_mean_over_conditions():
    figures = flip_flop_figures(flop_library(0.1, 0.1, ((0.02, 0.01), (0.04, 0.03))), "flop")
    assert figures["clock_energy_pj"] == pytest.approx(0.05)


def test_flip_flop_figures_of_a_gate_fail():
    with pytest.raises(DatasheetError, match="not a flip-flop"):
        flip_flop_figures(library(0.004, 0.006), "gate")
