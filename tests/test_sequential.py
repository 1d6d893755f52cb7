import pytest
from liberty.parser import parse_liberty

from gorse.characterise import runner, sequential
from gorse.cells.description import Cell
from gorse.characterise.cells import clear_pin, legal_states
from gorse.characterise.corners import read_corners
from gorse.characterise.runner import CharacteriseError
from gorse.characterise.sequential import BISECTION_STEPS, RANGES_NS, Event, FlipFlopJob
from gorse.characterise.specify import checks

FLOP = Cell("gorse_dfrq_1", sites=1, inputs=("D", "CLK", "RESET_B"), outputs={"Q": "IQ"},
            flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"})
VDD = 3.3
PORTS = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]


@pytest.fixture
def flop(monkeypatch):
    monkeypatch.setitem(sequential.DESCRIPTIONS, "gorse_dfrq_1", FLOP)
    return FlipFlopJob("gorse_dfrq_1", read_corners()["tt"], "setup", "rise")


def stub_runs(monkeypatch, passing):
    """ngspice replaced by Q ending right wherever `passing(separation)` holds; the separation rides on the first event."""
    def simulate_runs(job, ports, folder, runs, deck_name, coarse=False):
        waves = {}
        for run in runs:
            separation, expected = run.events[0].time, run.events[0].level
            level = expected if passing(separation) else 1 - expected
            waves[run.name] = {"time": [0.0, 2 * run.end_ns * 1e-9], "v(Q)": [VDD * level, VDD * level]}
        return waves, 0.0
    monkeypatch.setattr(sequential, "simulate_runs", simulate_runs)


RELEASED = sequential.Start((("D", 0), ("CLK", 0), ("RESET_B", 1)), 0)


def build(point, separation):
    return RELEASED, [Event("D", separation, 1, 0.1)], 10.0, 1


# Bisection over stubbed runs

@pytest.mark.parametrize("boundary", [-0.6, 0.3, 2.2])
def test_bisection_ends_one_step_above_the_boundary(flop, monkeypatch, tmp_path, boundary):
    stub_runs(monkeypatch, lambda separation: separation >= boundary)
    found, _, processes = sequential.bisect(flop, [], tmp_path, [(0, 0), (1, 1)], build, 0.007)
    for value in found.values():
        assert boundary <= value <= boundary + sequential.bisection_step_ns("setup")
    assert processes == 1 + BISECTION_STEPS


def test_constraint_that_never_passes_fails(flop, monkeypatch, tmp_path):
    stub_runs(monkeypatch, lambda separation: False)
    with pytest.raises(CharacteriseError, match="fails even at 2.5 ns"):
        sequential.bisect(flop, [], tmp_path, [(0, 0)], build, 0.007)


def test_constraint_that_always_passes_fails(flop, monkeypatch, tmp_path):
    stub_runs(monkeypatch, lambda separation: True)
    with pytest.raises(CharacteriseError, match="passes even at -1.0 ns"):
        sequential.bisect(flop, [], tmp_path, [(0, 0)], build, 0.007)


def test_boundary_just_inside_the_range_is_found(flop, monkeypatch, tmp_path):
    high = RANGES_NS["setup"][1]
    stub_runs(monkeypatch, lambda separation: separation >= high - 0.001)
    found, _, _ = sequential.bisect(flop, [], tmp_path, [(0, 0)], build, 0.007)
    assert found[(0, 0)] == high


def test_bisection_step_is_the_range_over_two_to_the_steps():
    assert sequential.bisection_step_ns("setup") == pytest.approx(3.5 / 256)
    assert sequential.bisection_step_ns("width") == pytest.approx(2.44 / 256)


# Run output

def test_missing_output_of_a_run_fails(flop, monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "ngspice", lambda job, folder, deck, log: 0.0)
    events = [Event("D", 0.2, 1, 0.1)]
    with pytest.raises(CharacteriseError, match="ngspice wrote no run.txt"):
        sequential.simulate_runs(flop, PORTS, tmp_path, [sequential.Run("run", RELEASED, events, 2.0, 0.007)], "deck")


def test_garbled_output_of_a_run_fails(flop, monkeypatch, tmp_path):
    def garbled(job, folder, deck, log):
        (folder / "run.txt").write_text("time v(D)\n0 0\n1e-9 x\n")
        return 0.0
    monkeypatch.setattr(runner, "ngspice", garbled)
    events = [Event("D", 0.2, 1, 0.1)]
    with pytest.raises(CharacteriseError, match="has no column|does not parse"):
        sequential.simulate_runs(flop, PORTS, tmp_path, [sequential.Run("run", RELEASED, events, 2.0, 0.007)], "deck")


def test_overlapping_edges_of_one_pin_are_refused():
    events = [Event("CLK", 1.0, 1, 0.2), Event("CLK", 1.1, 0, 0.2)]
    with pytest.raises(ValueError, match="overlaps the one before it"):
        sequential.sources(FLOP, RELEASED, events)


# Event sequences

@pytest.mark.parametrize("kind, edge, expected", [
    ("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1),
    ("recovery", "rise", 1), ("removal", "rise", 0),
])
def test_each_constraint_checks_the_level_it_should(kind, edge, expected):
    start, events, edge_at, found = sequential.constraint_events(FLOP, kind, edge, 0.2, 0.3, 0.3)
    assert found == expected
    timed = [event for event in events if event.pin == "CLK" and event.time == edge_at]
    assert len(timed) == 1 and timed[0].level == 1
    sequential.sources(FLOP, start, events)


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1), ("recovery", -1), ("removal", 1)])
def test_separation_falls_before_or_after_the_clock_by_kind(kind, sign):
    _, events, edge_at, _ = sequential.constraint_events(FLOP, kind, "rise", 0.4, 0.3, 0.3)
    pin = "RESET_B" if kind in ("recovery", "removal") else "D"
    timed = [event for event in events if event.pin == pin][-1]
    assert timed.time == pytest.approx(edge_at + sign * 0.4)


def test_pins_that_are_not_timed_move_with_the_ramp_of_a_0_1_ns_transition():
    # A 0.1 ns transition from 20 to 80 % is a full-swing ramp of 0.1 / 0.6 ns
    _, events, edge_at, _ = sequential.constraint_events(FLOP, "removal", "rise", 0.4, 2.0, 2.0)
    timed = [event for event in events if (event.pin == "CLK" and event.time == edge_at) or
             (event.pin == "RESET_B" and event.time == pytest.approx(edge_at + 0.4))]
    untimed = [event for event in events if event not in timed]
    assert len(timed) == 2 and untimed
    assert all(event.ramp == pytest.approx(2.0 / 0.6) for event in timed)
    assert all(event.ramp == pytest.approx(0.1 / 0.6) for event in untimed)


# Timing checks from the tables

def library_with(rise, fall):
    text = f"""library (test) {{
  lu_table_template (delay) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 1"); index_2 ("0.01, 0.02, 0.05"); }}
  lu_table_template (constraint) {{ variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3, 1"); index_2 ("0.1, 0.3, 1"); }}
  cell (flop) {{
    ff (IQ, IQN) {{ next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }}
    pin (CLK) {{ direction : input; clock : true; min_pulse_width_high : 0.2; min_pulse_width_low : 0.25; }}
    pin (D) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {{ values ("0, 0, 0", "0, {rise}, 0", "0, 0, 0"); }}
        fall_constraint (constraint) {{ values ("0, 0, 0", "0, {fall}, 0", "0, 0, 0"); }}
      }}
    }}
  }}
}}
"""
    return parse_liberty(text)


@pytest.mark.parametrize("rise, fall", [(0.15, 0.11), (0.11, 0.15)])
def test_setup_check_takes_the_larger_edge_in_either_order(rise, fall):
    lines = checks(library_with(rise, fall))["flop"]
    assert "$setup(D, posedge CLK, 0.1500, notifier);" in lines


def test_pulse_widths_become_width_checks():
    lines = checks(library_with(0.1, 0.1))["flop"]
    assert "$width(posedge CLK, 0.2000, 0, notifier);" in lines and "$width(negedge CLK, 0.2500, 0, notifier);" in lines


# Pins tied to the clear

TMR = Cell("gorse_tmrdfrq_1", sites=1, inputs=("D", "CLK", "R0", "R1", "R2"), outputs={"Q": "IQ"},
           flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": "(!R0&!R1)|(!R0&!R2)|(!R1&!R2)"},
           tied=(("R0", "R1", "R2"),))


def test_majority_clear_over_tied_pins_reads_as_its_first_pin():
    assert clear_pin(TMR) == ("R0", 0)
    assert clear_pin(FLOP) == ("RESET_B", 0)


@pytest.mark.parametrize("clear", ["!R0&!D", "!R0|!R1", "R0^R1"])
def test_clear_that_no_single_pin_decides_fails(clear):
    loose = Cell("loose", sites=1, inputs=("D", "CLK", "R0", "R1"), outputs={"Q": "IQ"},
                 flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": clear})
    with pytest.raises(ValueError, match="is not one input pin or its complement"):
        clear_pin(loose)


def test_legal_states_hold_tied_pins_equal():
    found = list(legal_states(TMR))
    assert len(found) == 8
    assert all(state["R0"] == state["R1"] == state["R2"] for state in found)
    assert {(state["D"], state["CLK"], state["R0"]) for state in found} == {(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)}


def test_tied_pins_take_the_edges_of_their_first_pin():
    events = [Event("R0", 1.0, 1, 0.1), Event("D", 2.0, 1, 0.1), Event("R1", 3.0, 0, 0.1)]
    start = sequential.Start((("D", 0), ("CLK", 0), ("R0", 0)), 0)
    points = sequential.sources(TMR, start, events)
    assert points["R1"] == points["R2"] == points["R0"]
    assert points["R0"][0] == (0.0, 0) and points["R0"][-1][1] == 1


@pytest.mark.parametrize("groups, problem", [
    ((("R0", "R0"),), "overlap or hold one pin"),
    ((("R0",),), "overlap or hold one pin"),
    ((("R0", "R9"),), "tied pin R9 is not an input"),
])
def test_bad_tied_groups_fail(groups, problem):
    with pytest.raises(ValueError, match=problem):
        Cell("bad", sites=1, inputs=TMR.inputs, outputs=TMR.outputs, flip_flop=TMR.flip_flop, tied=groups)


@pytest.mark.parametrize("values, expected", [
    ({(0, 0): 0.30, (1, 1): 0.31}, (1, 1)),
    ({(1, 1): 0.31, (0, 0): 0.30}, (1, 1)),
    ({(0, 1): 0.30, (1, 0): 0.30}, (0, 1)),
])
def test_largest_side_state_is_found_in_either_order(values, expected):
    assert sequential.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError, match="no side state"):
        sequential.largest({})


@pytest.mark.parametrize("values, expected", [((0.30, 0.31), 0.31), ((0.31, 0.30), 0.31), ((-0.2, -0.1), -0.1)])
def test_table_entry_keeps_the_worse_side_state_in_either_order(values, expected):
    table = sequential.blank()
    for value in values:
        sequential.keep_worse(table, 1, 2, value)
    assert table[1][2] == expected
    assert table[0][0] is None


# Starts and schedules

def test_clear_arc_starts_held_high_in_its_side_state():
    start, events, windows, end = sequential.clear_events(FLOP, 0.1, 0.007, (1, 0))
    assert dict(start.levels) == {"D": 1, "CLK": 0, "RESET_B": 1} and start.stored == 1
    assert [event.pin for event in events] == ["RESET_B", "RESET_B"]
    ramp = 0.1 / 0.6
    assert events[0].time - ramp / 2 == pytest.approx(sequential.FIRST_EVENT_NS)
    assert windows[0][0] == pytest.approx(sequential.FIRST_EVENT_NS) and end == pytest.approx(windows[1][1] + ramp / 2)
    assert windows[1][0] == pytest.approx(windows[0][1])


@pytest.mark.parametrize("kind, edge, data, stored", [
    ("setup", "rise", 0, 0), ("setup", "fall", 1, 1), ("hold", "rise", 0, 1), ("hold", "fall", 1, 0),
])
def test_setup_and_hold_start_from_the_value_the_data_edge_must_change(kind, edge, data, stored):
    start, events, edge_at, expected = sequential.constraint_events(FLOP, kind, edge, 0.4, 0.3, 0.3)
    assert dict(start.levels) == {"D": data, "CLK": 0, "RESET_B": 1}
    assert start.stored == stored == 1 - expected
    assert min(event.time - event.ramp / 2 for event in events) == pytest.approx(sequential.FIRST_EVENT_NS)


@pytest.mark.parametrize("separation", [-0.8, 0.0, 1.3])
def test_earlier_timed_edge_comes_first_at_any_separation(separation):
    for kind in ("setup", "hold"):
        _, events, _, _ = sequential.constraint_events(FLOP, kind, "rise", separation, 0.03, 2.0)
        first = min(event.time - event.ramp / 2 for event in events)
        assert first == pytest.approx(sequential.FIRST_EVENT_NS)


def test_recovery_starts_cleared_with_data_rising_first():
    start, events, edge_at, _ = sequential.constraint_events(FLOP, "recovery", "rise", 0.4, 0.3, 0.3)
    assert dict(start.levels)["RESET_B"] == 0 and start.stored == 0
    assert events[0] == Event("D", sequential.FIRST_EVENT_NS, 1, 0.1 / 0.6)


def ideal_q(start, events, before_ns):
    """Q of an ideal flip-flop with an active-low clear, after the events that lie before a time."""
    levels, stored = dict(start.levels), start.stored
    for event in sorted(events, key=lambda event: event.time):
        if event.time >= before_ns:
            break
        if event.pin == "CLK" and event.level == 1 and levels["CLK"] == 0:
            stored = levels["D"]
        levels[event.pin] = event.level
        if levels["RESET_B"] == 0:
            stored = 0
    return stored


@pytest.mark.parametrize("which", list(sequential.WIDTHS))
def test_each_pulse_stores_its_value_into_a_cell_that_holds_the_other(which):
    pulse, stored = sequential.WIDTHS[which]
    start, events, last_edge, expected = sequential.width_events(FLOP, which, 0.2)
    first_edge = last_edge - 0.2
    pin = "RESET_B" if pulse == "clear_active" else "CLK"
    timed = [event for event in events if event.pin == pin and event.time in (first_edge, last_edge)]
    assert len(timed) == 2 and expected == stored
    assert ideal_q(start, events, first_edge) == 1 - stored
    assert ideal_q(start, events, float("inf")) == stored
    assert ideal_q(start, [event for event in events if event not in timed], float("inf")) == 1 - stored
    assert all(event.ramp == pytest.approx(0.03 / 0.6) for event in events)
    sequential.sources(FLOP, start, events)


def test_each_clock_pulse_is_a_job_for_each_stored_value():
    found = [job.name for job in sequential.jobs("gorse_dfrq_1", read_corners()["tt"]) if job.kind == "width"]
    assert found == ["width_clock_high_stores_1", "width_clock_high_stores_0", "width_clock_low_stores_1",
                     "width_clock_low_stores_0", "width_clear_active_stores_0"]


@pytest.mark.parametrize("one, zero", [(0.19, 0.21), (0.21, 0.19)])
def test_clock_width_keeps_the_larger_of_both_stored_values_in_either_order(one, zero):
    found = {"clock_high_stores_1": one, "clock_high_stores_0": zero, "clock_low_stores_1": zero,
             "clock_low_stores_0": one, "clear_active_stores_0": 0.13}
    by_name = {f"width_{name}": {"width_ns": value} for name, value in found.items()}
    assert sequential.pulse_widths(FLOP, by_name) == {"CLK": {"high": 0.21, "low": 0.21}, "RESET_B": {"low": 0.13}}


def test_flip_flop_without_the_width_that_stores_a_0_fails():
    corner = read_corners()["tt"]
    results = [{"job": job.name} for job in sequential.jobs("gorse_dfrq_1", corner)
               if job.name != "width_clock_low_stores_0"]
    with pytest.raises(CharacteriseError, match="width_clock_low_stores_0"):
        sequential.assemble("gorse_dfrq_1", corner, results + [{"job": "leakage"}], [])


# Nodesets and the check of the start

DFRQ = sequential.DESCRIPTIONS["gorse_dfrq_1"]


def test_nodesets_follow_the_description_at_the_start():
    start = sequential.Start((("D", 1), ("CLK", 0), ("RESET_B", 1)), 1)
    lines = sequential.nodesets(DFRQ, start, VDD)
    # master = (CLK&!IQ)|(!CLK&!D), master_n = (CLK&IQ)|(!CLK&D), slave = IQ, slave_n = !IQ
    assert lines == [".nodeset v(Q)=3.3", ".nodeset v(x0.master)=0.0", ".nodeset v(x0.master_n)=3.3",
                     ".nodeset v(x0.slave)=3.3", ".nodeset v(x0.slave_n)=0.0"]


def test_active_clear_needs_no_nodesets():
    start = sequential.Start((("D", 1), ("CLK", 0), ("RESET_B", 0)), 0)
    assert sequential.nodesets(DFRQ, start, VDD) == []


def test_runs_of_one_deck_from_two_starts_are_refused(flop):
    other = sequential.Start((("D", 1), ("CLK", 0), ("RESET_B", 1)), 1)
    runs = [sequential.Run("a", RELEASED, [Event("D", 0.3, 1, 0.1)], 2.0, 0.007),
            sequential.Run("b", other, [Event("D", 0.3, 0, 0.1)], 2.0, 0.007)]
    with pytest.raises(CharacteriseError, match="run b starts from D=1, CLK=0, RESET_B=1, Q stored 1"):
        sequential.deck(flop, PORTS, runs, coarse=True)


def test_load_is_altered_only_where_it_changes(flop):
    runs = [sequential.Run(name, RELEASED, [Event("D", 0.3, 1, 0.1)], 2.0, load)
            for name, load in (("a", 0.002), ("b", 0.002), ("c", 0.12), ("d", 0.12), ("e", 0.007))]
    text = sequential.deck(flop, PORTS, runs, coarse=False)
    assert "Cload Q 0 0.002p" in text
    assert [line for line in text.splitlines() if line.startswith("alter Cload")] == [
        "alter Cload = 1.2e-13", "alter Cload = 7e-15"]


def wave_file(folder, q_start):
    header = "time v(D) v(CLK) v(RESET_B) v(Q) i(Vpin_D) i(Vpin_CLK) i(Vpin_RESET_B) i(Vrail_VDD)"
    rows = [f"{index * 0.25e-9} 0 0 3.3 {q_start if index == 0 else 0.0} 0 0 0 0" for index in range(12)]
    (folder / "run.txt").write_text("\n".join([header] + rows) + "\n")


@pytest.mark.parametrize("q_start, fails", [(0.0, False), (0.065, False), (0.067, True), (3.3, True)])
def test_run_that_does_not_begin_in_its_start_fails(flop, monkeypatch, tmp_path, q_start, fails):
    def ngspice(job, folder, deck, log):
        wave_file(folder, q_start)
        return 0.0
    monkeypatch.setattr(runner, "ngspice", ngspice)
    runs = [sequential.Run("run", RELEASED, [Event("D", 0.3, 1, 0.1)], 2.0, 0.007)]
    if not fails:
        sequential.simulate_runs(flop, PORTS, tmp_path, runs, "deck")
        return
    with pytest.raises(CharacteriseError, match=r"operating point missed the start D=0, CLK=0, RESET_B=1, Q stored 0"):
        sequential.simulate_runs(flop, PORTS, tmp_path, runs, "deck")


def test_operating_point_that_fails_names_cell_corner_and_start(flop, monkeypatch, tmp_path):
    def ngspice(job, folder, deck, log):
        raise job.error("ngspice reported 'Error: no convergence in DC operating point'")
    monkeypatch.setattr(runner, "ngspice", ngspice)
    runs = [sequential.Run("run", RELEASED, [Event("D", 0.3, 1, 0.1)], 2.0, 0.007)]
    with pytest.raises(CharacteriseError) as raised:
        sequential.simulate_runs(flop, PORTS, tmp_path, runs, "deck")
    assert str(raised.value) == ("gorse_dfrq_1, setup rise, corner tt: from D=0, CLK=0, RESET_B=1, Q stored 0: "
                                 "ngspice reported 'Error: no convergence in DC operating point'")


# Time steps

@pytest.mark.parametrize("load, step", [(0.002, 0.006), (0.02, 0.006), (0.05, (0.1 / 6 * 0.1 + 5 * 0.052) / 20),
                                        (0.12, (0.1 / 6 * 0.1 + 5 * 0.122) / 20)])
def test_fine_step_follows_the_output_edge_down_to_the_finest(load, step):
    events = [Event("CLK", 1.0, 1, 0.03 / 0.6)]
    found, _ = sequential.step_and_stop(events, load, 5.0, coarse=False)
    assert found == pytest.approx(step * 1e-9, rel=1e-5)


def test_step_keeps_to_the_untimed_ramp_when_every_edge_is_slower():
    slow, fast = [Event("CLK", 3.0, 1, 2.0 / 0.6)], [Event("CLK", 3.0, 1, 0.1 / 0.6)]
    assert sequential.step_and_stop(slow, 0.12, 20.0, False) == sequential.step_and_stop(fast, 0.12, 20.0, False)


# Where a clear run may stop

CAPACITANCE_POINT = (sequential.grid.CAPACITANCE_TRANSITION, sequential.grid.CAPACITANCE_LOAD)


@pytest.mark.parametrize("kind, point, kept", [
    ("clear", (0, 0), 1), ("clear", (4, 4), 1), ("clear", CAPACITANCE_POINT, 2), ("clock", (0, 0), 5),
])
def test_only_the_clear_capacitance_point_runs_through_the_release(kind, point, kept):
    job = FlipFlopJob("gorse_dfrq_1", read_corners()["tt"], kind)
    if kind == "clear":
        _, _, windows, end = sequential.clear_events(FLOP, 0.3, 0.002, (0, 0))
    else:
        _, _, windows, end = sequential.clock_events(FLOP, 0.3, 0.002)
    found, stop = sequential.measured_windows(job, *point, windows, end)
    assert found == windows[:kept]
    assert stop == (end if kept == len(windows) else windows[0][1])
