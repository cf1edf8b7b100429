from pathlib import Path

import numpy as np
import pytest
from hand_decks import hand_recovery

from toage import bench, constraint, kit, kitcell, netlist, states

CELL = "DFFASRHQNx1_ASAP7_75t_R"
VDD = 0.7


def flop():
    return kitcell.read(CELL, "tt")


def cell_netlist(build):
    path = Path(build) / "netlists" / "tt_fresh" / f"{CELL}.sp"
    netlist.write(path, netlist.extract(CELL).text)
    return path


def group(pin, related, kind, when=None):
    return next(arc for arc in flop().arcs if arc.key == (pin, related, kind) and arc.when == when)


def bench_arc(build, pin, check):
    state = constraint.group_states(flop(), group(pin, "CLK", check))[0]
    return constraint.arc(flop(), "tt_fresh", cell_netlist(build), check, "rise_constraint", state)


@pytest.mark.parametrize("levels, previous, value", [
    ({"SETN": 0, "RESETN": 1}, 1, 0),  # clear
    ({"SETN": 1, "RESETN": 0}, 0, 1),  # preset
    ({"SETN": 0, "RESETN": 0}, 1, 0),  # both, clear_preset_var1 L
    ({"SETN": 1, "RESETN": 1}, 0, 0),  # neither: the flop holds
    ({"SETN": 1, "RESETN": 1}, 1, 1),
])
def test_clear_and_preset_force_the_stored_value(levels, previous, value):
    assert states.stored(flop(), levels | {"CLK": 0, "D": 1}, previous) == value


def test_a_clock_edge_under_clear_or_preset_stores_what_they_force():
    # next_state is !D, so D=1 stores 0 and QN falls; the preset holds QN high whatever D is.
    assert states.output_level(flop(), "QN", {"D": 1, "RESETN": 1, "SETN": 1}) == 0
    assert states.output_level(flop(), "QN", {"D": 1, "RESETN": 0, "SETN": 1}) == 1
    assert states.output_level(flop(), "QN", {"D": 0, "RESETN": 1, "SETN": 0}) == 0
    assert [state.label for state in states.clock_to_q_states(flop(), "QN")] == ["RESETN=1,SETN=1"]


@pytest.mark.parametrize("pin, kind, when, edge, expected", [
    ("RESETN", "preset", "(CLK * SETN)", "rise",
     ["CLK=1,D=0,SETN=1 after CLK=1,D=0,SETN=0", "CLK=1,D=1,SETN=1 after CLK=1,D=1,SETN=0"]),
    ("RESETN", "preset", "(!CLK * D * SETN)", "rise", ["CLK=0,D=1,SETN=1 after CLK=0,D=1,SETN=0"]),
    ("RESETN", "preset", "(!CLK * !D * SETN)", "rise", ["CLK=0,D=0,SETN=1 after CLK=0,D=0,SETN=0"]),
    ("SETN", "clear", "(CLK * RESETN)", "fall",
     ["CLK=1,D=0,RESETN=1 after CLK=1,D=0,RESETN=0", "CLK=1,D=1,RESETN=1 after CLK=1,D=1,RESETN=0"]),
    ("SETN", "clear", "(CLK * !RESETN)", "fall", ["CLK=1,D=0,RESETN=0", "CLK=1,D=1,RESETN=0"]),
    ("SETN", "clear", "(!CLK * D * RESETN)", "fall", ["CLK=0,D=1,RESETN=1 after CLK=0,D=1,RESETN=0"]),
    ("SETN", "clear", "(!CLK * D * !RESETN)", "fall", ["CLK=0,D=1,RESETN=0"]),
    ("SETN", "clear", "(!CLK * !D * RESETN)", "fall", ["CLK=0,D=0,RESETN=1 after CLK=0,D=0,RESETN=0"]),
    ("SETN", "clear", "(!CLK * !D * !RESETN)", "fall", ["CLK=0,D=0,RESETN=0"]),
    ("SETN", "preset", "(CLK * !RESETN)", "rise", ["CLK=1,D=0,RESETN=0", "CLK=1,D=1,RESETN=0"]),
    ("SETN", "preset", "(!CLK * D * !RESETN)", "rise", ["CLK=0,D=1,RESETN=0"]),
    ("SETN", "preset", "(!CLK * !D * !RESETN)", "rise", ["CLK=0,D=0,RESETN=0"]),
])
def test_preset_and_clear_make_the_edge_of_each_when(tmp_path, pin, kind, when, edge, expected):
    """RESETN's fall presets QN high. SETN's fall clears it low, also while RESETN is low, since the kit's
    clear_preset_var1 is L, and SETN's rise then lets the preset raise QN. Where QN already holds the level
    that the edge forces, the other pin first forces the opposite level and is released while the pin is
    high."""
    kit_arc = group("QN", pin, kind, when)
    found = bench.combinational_states(flop(), kit_arc)
    assert list(found) == [edge] and [state.label for state in found[edge]] == expected
    for row in bench.combinational_rows(flop(), "tt_fresh", cell_netlist(tmp_path), kit_arc):
        job, meta = row[0]
        state = meta["state"]
        moved = states.sequence(flop(), "QN", pin, dict(state.prepare or state.sides), state.levels)
        # SETN's preset is its rise, and SETN's fall then clears QN again.
        assert meta["taken"] == (edge,) and moved == (meta["first"], meta["second"])
        assert moved[1] == edge or moved[0] == edge and kind == "preset"
        # A first edge that nothing measures has no measure in the deck and no result to wait for.
        assert ("meas tran d1" in job.deck) == (moved[0] is not None)
        assert any(name.startswith("delay1:") for name in job.expect) == (moved[0] is not None)


def test_the_plain_groups_cover_every_state_of_their_when_groups():
    for pin, kind in (("RESETN", "preset"), ("SETN", "clear"), ("SETN", "preset")):
        groups = [arc for arc in flop().arcs if arc.key == ("QN", pin, kind)]
        plain = {state for found in bench.combinational_states(flop(), groups[-1]).values() for state in found}
        conditional = {state for arc in groups[:-1] for found in bench.combinational_states(flop(), arc).values()
                       for state in found}
        assert groups[-1].when is None and plain == conditional


def test_a_when_that_names_a_pin_the_cell_lacks_fails():
    with pytest.raises(states.StateError, match="names FOO, which is no side input"):
        states.combinational_states(flop(), "QN", "RESETN", "(CLK * FOO)", ("rise",))
    with pytest.raises(states.StateError, match="names FOO, which is no side input"):
        states.constraint_states(flop(), "QN", "RESETN", "(D * FOO)")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_preset_state_is_taken_in_either_order(order):
    """RESETN's preset with CLK high covers D low and D high; each is the slower at one of two points."""
    low = {"cell_rise": np.array([[80.0, 119.0]]), "rise_transition": np.array([[37.0, 111.0]])}
    high = {"cell_rise": np.array([[81.0, 118.0]]), "rise_transition": np.array([[38.0, 110.0]])}
    given = [(low, high)[index] for index in order]
    found, chosen = bench.slowest(given)
    assert set(found) == {"cell_rise", "rise_transition"}
    assert found["cell_rise"].tolist() == [[81, 119]] and found["rise_transition"].tolist() == [[38, 111]]
    assert chosen["rise"].tolist() == [[order.index(1), order.index(0)]]


@pytest.mark.parametrize("pin, when, expected", [
    ("RESETN", "(D * SETN)", "D=1,SETN=1"), ("RESETN", None, "D=1,SETN=1"),
    # With RESETN low the preset holds the flop, so SETN's release decides no capture there.
    ("SETN", "(!D * RESETN)", "D=0,RESETN=1"), ("SETN", None, "D=0,RESETN=1"),
])
def test_recovery_and_removal_take_the_states_in_which_the_clock_captures(pin, when, expected):
    for check in ("recovery_rising", "removal_rising"):
        assert [state.label for state in states.constraint_states(flop(), "QN", pin, when)] == [expected]
        assert group(pin, "CLK", check, when)


@pytest.mark.parametrize("pin, check, criterion, edge", [
    ("RESETN", "recovery_rising", constraint.CAPTURE, "fall"),
    ("RESETN", "removal_rising", constraint.GLITCH, "rise"),
    ("SETN", "recovery_rising", constraint.CAPTURE, "rise"),
    ("SETN", "removal_rising", constraint.GLITCH, "fall"),
])
def test_recovery_captures_and_removal_keeps_the_forced_level(tmp_path, pin, check, criterion, edge):
    """edge is the output's edge that the trial must make (recovery) or the level it must keep (removal)."""
    arc_ = bench_arc(tmp_path, pin, check)
    times = constraint.timeline(check, "rise", 20.0, 40.0, arc_.load_ff, 10.0)
    assert arc_.criterion == criterion and arc_.output_edge(times["captured"]) == edge
    # Recovery releases the pin before the clock edge and removal after it, both at 50 %.
    data_middle = (times["data_start"] + times["data_end"]) / 2
    assert data_middle - times["clock_middle"] == pytest.approx(-10.0 if check == "recovery_rising" else 10.0)
    assert times["data"][-1][1] == 1


def synthetic(level, final):
    return {"judged": level, "final": final, "highest": 0.0, "lowest": 0.0, "held": level, "area": 0.0}


@pytest.mark.parametrize("level_mv, final, passes", [(332.4, 0.0, True), (332.6, 0.0, False), (332.4, 0.36, False)])
def test_recovery_passes_only_with_the_output_past_the_guard_band_and_half_the_supply(tmp_path, level_mv, final,
                                                                                       passes):
    """RESETN's recovery must let QN fall: below half the supply less the guard band, 332.5 mV, at the judging
    time, and below half the supply at the end."""
    arc_ = bench_arc(tmp_path, "RESETN", "recovery_rising")
    times = constraint.timeline("recovery_rising", "rise", 20.0, 40.0, arc_.load_ff, 10.0)
    passed, margin = constraint.outcome(arc_, synthetic(level_mv * 1e-3, final), times)
    assert passed == passes and margin == pytest.approx(0.3325 - level_mv * 1e-3)


@pytest.mark.parametrize("pin, measure", [("RESETN", "lowest"), ("SETN", "highest")])
@pytest.mark.parametrize("excursion_mv, passes", [(52.4, True), (52.6, False)])
def test_removal_passes_only_below_the_bound_less_the_guard_band(tmp_path, pin, measure, excursion_mv, passes):
    """QN held high by RESETN is judged by its lowest level, and held low by SETN by its highest, and the margin
    is the glitch bound less the guard band less the excursion (G3)."""
    arc_ = bench_arc(tmp_path, pin, "removal_rising")
    times = constraint.timeline("removal_rising", "rise", 20.0, 40.0, arc_.load_ff, 10.0)
    results = synthetic(VDD if measure == "lowest" else 0.0, VDD if measure == "lowest" else 0.0)
    results |= {"highest": VDD if measure == "lowest" else excursion_mv * 1e-3,
                "lowest": VDD - excursion_mv * 1e-3 if measure == "lowest" else 0.0}
    passed, margin = constraint.outcome(arc_, results, times)
    assert passed == passes and margin == pytest.approx(0.0525 - excursion_mv * 1e-3, abs=1e-9)


def test_a_removal_released_before_the_clock_lets_it_capture(build):
    """RESETN released 40 ps before CLK lets the edge capture D, so QN falls and the trial fails by its whole
    swing, and released 80 ps after it QN stays high."""
    arc_ = bench_arc(build, "RESETN", "removal_rising")
    outcomes = {}
    settled, _ = constraint.settle(arc_, build, kit.ngspice_version())
    for offset in (-40.0, 80.0):
        job, times = constraint.trial_job(arc_, 20.0, 40.0, offset, 0.0, settled=settled)
        results, _ = bench.run_session(job, build, kit.ngspice_version())
        outcomes[offset] = constraint.outcome(arc_, results, times)
    assert not outcomes[-40.0][0] and outcomes[-40.0][1] < -0.6
    assert outcomes[80.0][0] and outcomes[80.0][1] > 0.03


def test_a_recovery_agrees_with_a_hand_written_deck(build, tmp_path):
    """RESETN's recovery at 20 ps on RESETN and 40 ps on CLK, from our search and from a deck that bisects by its
    own measures of the reference delay and QN's level, written without the bench's code."""
    arc_ = bench_arc(build, "RESETN", "recovery_rising")
    search = constraint.PointSearch([arc_], 20.0, 40.0, 0.0, 5.0, "recovery")
    ours = search.execute(build, kit.ngspice_version())[0]["value:0"]
    theirs = hand_recovery(tmp_path / "hand")
    assert ours == pytest.approx(theirs, abs=constraint.RESOLUTION_PS)
    assert -35.0 < ours < -20.0
