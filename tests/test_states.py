import re

import numpy as np
import pytest

from toage import bench, kitcell, states

SCAN = "SDFHx1_ASAP7_75t_R"


def scan_cell():
    return kitcell.read(SCAN, "tt")


@pytest.mark.parametrize("expression, levels, value", [
    ("A * B + C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A + B * C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A B + !C ^ D", {"A": 1, "B": 0, "C": 1, "D": 1}, 1),
    # XOR binds tighter than AND: A & (B ^ C), not (A & B) ^ C.
    ("A & B ^ C", {"A": 0, "B": 1, "C": 1}, 0),
    ("(A + B)'", {"A": 0, "B": 0}, 1),
    ("!(A | 1)", {"A": 0}, 0),
    ("(!D * !SE) + (!D * !SI) + (SE * !SI)", {"D": 1, "SE": 1, "SI": 0}, 1),
])
def test_liberty_functions_by_hand(expression, levels, value):
    assert states.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression, message", [
    ("(A * B", "unbalanced"), ("A * ", "ends early"), ("A # B", "unexpected '#'"), ("A * X", "no level for X"),
    ("A B)", "unexpected ')'"),
])
def test_a_garbled_function_fails(expression, message):
    with pytest.raises(states.StateError, match=re.escape(message)):
        states.evaluate(expression, {"A": 1, "B": 0})


def test_the_scan_flop_captures_through_its_multiplexer():
    cell = scan_cell()
    for d, se, si in np.ndindex(2, 2, 2):
        captured = si if se else d
        assert states.output_level(cell, "QN", {"D": d, "SE": se, "SI": si}) == 1 - captured


@pytest.mark.parametrize("pin, when, expected", [
    # an AND with an inverted input
    ("D", "(!SE * SI)", ["SE=0,SI=1"]),
    # an AND of plain inputs
    ("SI", "(D * SE)", ["D=1,SE=1"]),
    # a select pin, which matters only where its two data inputs differ
    ("SE", "(!D * SI)", ["D=0,SI=1"]),
    # an OR, whose second term lets D decide nothing
    ("D", "(!SE * !SI) + (SE * SI)", ["SE=0,SI=0"]),
    # no when: every level at which the pin decides the capture
    ("D", None, ["SE=0,SI=0", "SE=0,SI=1"]),
    ("SE", None, ["D=0,SI=1", "D=1,SI=0"]),
])
def test_a_when_sets_the_side_inputs_as_it_states(pin, when, expected):
    found = states.constraint_states(scan_cell(), "QN", pin, when)
    assert [state.label for state in found] == expected
    assert all(state.pin == pin for state in found)


def test_the_kit_groups_of_the_scan_flop_hold_the_states_of_their_when():
    cell = scan_cell()
    for kit_arc in cell.arcs:
        if kit_arc.key[2] not in ("setup_rising", "hold_rising"):
            continue
        for state in states.constraint_states(cell, "QN", kit_arc.key[0], kit_arc.when):
            if kit_arc.when:
                assert states.evaluate(kit_arc.when, state.levels) == 1


def test_a_when_under_which_the_pin_decides_nothing_fails():
    with pytest.raises(states.StateError, match="D decides no capture"):
        states.constraint_states(scan_cell(), "QN", "D", "SE")
    with pytest.raises(states.StateError, match="names CLK, which is no side input"):
        states.constraint_states(scan_cell(), "QN", "D", "CLK * SE")


def test_clock_to_q_sessions_cover_every_level_of_the_data_inputs():
    found = states.clock_to_q_states(scan_cell(), "QN")
    assert [(state.pin, state.label) for state in found] == [
        ("D", "SE=0,SI=0"), ("D", "SE=0,SI=1"), ("SI", "D=0,SE=1"), ("SI", "D=1,SE=1")]
    covered = {tuple(sorted((state.levels | {state.pin: level}).items())) for state in found for level in (0, 1)}
    assert len(covered) == 8
    assert [state.label for state in states.clock_to_q_states(kitcell.read("DFFHQNx1_ASAP7_75t_R", "tt"), "QN")] == [""]


def test_a_when_narrows_the_clock_to_q_states():
    found = states.clock_to_q_states(scan_cell(), "QN", "SE")
    assert [(state.pin, state.label) for state in found] == [("SI", "D=0,SE=1"), ("SI", "D=1,SE=1")]


def test_the_captured_edge_follows_the_state():
    cell = scan_cell()
    d_state, si_state = states.constraint_states(cell, "QN", "D")[0], states.constraint_states(cell, "QN", "SI")[0]
    # QN is the inverse of what the multiplexer passes, so a captured 1 makes it fall.
    assert bench.captured_edge(cell, "QN", d_state) == bench.captured_edge(cell, "QN", si_state) == "fall"
    with pytest.raises(bench.BenchError, match="D does not move QN with SE=1,SI=0"):
        bench.captured_edge(cell, "QN", states.State("D", (("SE", 1), ("SI", 0))))


def tables(rise, fall, rise_slew, fall_slew):
    return {"cell_rise": np.array(rise, dtype=float), "cell_fall": np.array(fall, dtype=float),
            "rise_transition": np.array(rise_slew, dtype=float), "fall_transition": np.array(fall_slew, dtype=float)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_side_state_is_taken_point_by_point(order):
    first = tables([[10, 21]], [[30, 40]], [[1, 2]], [[3, 4]])
    second = tables([[11, 20]], [[29, 41]], [[5, 6]], [[7, 8]])
    given = [(first, second)[index] for index in order]
    found, chosen = bench.slowest(given)
    assert found["cell_rise"].tolist() == [[11, 21]] and found["rise_transition"].tolist() == [[5, 2]]
    assert found["cell_fall"].tolist() == [[30, 41]] and found["fall_transition"].tolist() == [[3, 8]]
    second_index = order.index(1)
    assert chosen["rise"].tolist() == [[second_index, 1 - second_index]]


GATE = "ICGx1_ASAP7_75t_R"


def gate_cell():
    return kitcell.read(GATE, "tt")


def test_the_clock_gates_statetable_by_hand():
    inputs, internal, rows = states.statetable(gate_cell().state)
    assert inputs == ["CLK", "ENA", "SE"] and internal == ["IQ"]
    assert rows[0] == (["L", "L", "L"], ["-"], ["L"]) and rows[-1] == (["H", "-", "-"], ["-"], ["N"])
    # Open while CLK is low, where either enable stores a 1; shut while it is high.
    for ena, se in np.ndindex(2, 2):
        assert states.stored(gate_cell(), {"CLK": 0, "ENA": ena, "SE": se}, 0) == int(ena or se)
        assert states.stored(gate_cell(), {"CLK": 1, "ENA": ena, "SE": se}, 1) == 1


@pytest.mark.parametrize("table, message", [
    ("L L : - : L", "is not 3 inputs"),
    ("L L X : - : L", "other than L, H, N and -"),
    ("", "is not 3 inputs"),
])
def test_a_garbled_statetable_fails(table, message):
    with pytest.raises(states.StateError, match=message):
        states.statetable({"variables": ["CLK ENA SE", "IQ"], "table": table})


@pytest.mark.parametrize("when, edges, expected", [
    # the plain group: every state in which GCLK makes each edge, the enable dropped while CLK is high included
    (None, ("rise", "fall"), {"rise": ["ENA=0,SE=1", "ENA=1,SE=0", "ENA=1,SE=1"],
                              "fall": ["ENA=0,SE=0 after ENA=0,SE=1", "ENA=0,SE=1", "ENA=1,SE=0", "ENA=1,SE=1"]}),
    ("(ENA) + (!ENA * SE)", ("fall",), {"fall": ["ENA=0,SE=1", "ENA=1,SE=0", "ENA=1,SE=1"]}),
    # No steady level lets GCLK fall with both enables low, so they fall while CLK is high.
    ("(!ENA * !SE)", ("fall",), {"fall": ["ENA=0,SE=0 after ENA=0,SE=1"]}),
])
def test_the_clock_gates_when_groups_hold_the_states_they_state(when, edges, expected):
    found = states.combinational_states(gate_cell(), "GCLK", "CLK", when, edges)
    assert {edge: [state.label for state in found_] for edge, found_ in found.items()} == expected
    assert states.sequence(gate_cell(), "GCLK", "CLK", {"ENA": 0, "SE": 1}, {"ENA": 0, "SE": 0}) == ("rise", "fall")
    assert states.sequence(gate_cell(), "GCLK", "CLK", {"ENA": 0, "SE": 0}, {"ENA": 0, "SE": 0}) == (None, None)


def test_a_when_that_names_an_unknown_pin_fails():
    with pytest.raises(states.StateError, match="names FOO, which is no side input"):
        states.combinational_states(gate_cell(), "GCLK", "CLK", "(FOO * ENA)")
    with pytest.raises(states.StateError, match="CLK makes no rise of GCLK"):
        states.combinational_states(gate_cell(), "GCLK", "CLK", "(!ENA * !SE)")


@pytest.mark.parametrize("pin, when, expected", [
    ("ENA", "!SE", ["SE=0"]), ("ENA", None, ["SE=0"]), ("SE", "!ENA", ["ENA=0"]), ("SE", None, ["ENA=0"]),
])
def test_an_enable_decides_the_gate_only_while_the_other_is_low(pin, when, expected):
    assert [state.label for state in states.constraint_states(gate_cell(), "GCLK", pin, when)] == expected


def test_the_latch_passes_d_only_while_clk_is_high():
    latch = kitcell.read("DHLx2_ASAP7_75t_R", "tt")
    found = states.combinational_states(latch, "Q", "D")
    assert {edge: [state.label for state in found_] for edge, found_ in found.items()} == {
        "rise": ["CLK=1"], "fall": ["CLK=1"]}
    assert states.output_level(latch, "Q", {"D": 1}, clock=0) == 1
    assert [state.label for state in states.constraint_states(latch, "Q", "D", None, clock=0)] == [""]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_state_without_an_edge_does_not_compete_for_it(order):
    """The prepared state of the clock gate has only fall tables; it is the slowest fall at one point of two."""
    steady = tables([[10, 20]], [[30, 40]], [[1, 2]], [[3, 4]])
    prepared = {"cell_fall": np.array([[31.0, 39.0]]), "fall_transition": np.array([[5.0, 6.0]])}
    given = [(steady, prepared)[index] for index in order]
    found, chosen = bench.slowest(given)
    assert found["cell_rise"].tolist() == [[10, 20]] and chosen["rise"].tolist() == [[order.index(0)] * 2]
    assert found["cell_fall"].tolist() == [[31, 40]] and found["fall_transition"].tolist() == [[5, 4]]
    assert chosen["fall"].tolist() == [[order.index(1), order.index(0)]]
