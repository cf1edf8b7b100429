from pathlib import Path

import pytest
from hand_decks import hand_hold

from toage import bench, constraint, kit, kitcell, netlist

LATCH = "DHLx2_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
VDD = 0.7


def cell_netlist(build, cell):
    path = Path(build) / "netlists" / "tt_fresh" / f"{cell}.sp"
    netlist.write(path, netlist.extract(cell).text)
    return path


def bench_arc(build, cell, check, table):
    kit_cell = kitcell.read(cell, "tt")
    group = next(arc for arc in kit_cell.arcs if arc.key[2] == check and arc.when is None)
    state = constraint.group_states(kit_cell, group)[0]
    return constraint.arc(kit_cell, "tt_fresh", cell_netlist(build, cell), check, table, state)


def run(build, arc_, data_slew, clock_slew, offset, reference=None):
    settled, _ = constraint.settle(arc_, build, kit.ngspice_version())
    job, times = constraint.trial_job(arc_, data_slew, clock_slew, offset, reference, settled=settled)
    results, _ = bench.run_session(job, build, kit.ngspice_version())
    return results, times


def synthetic(arc_, captured, **results):
    """Results of a trial that no simulation made, with every measure at the level the output must show."""
    held = VDD if arc_.output_edge(captured) == "rise" else 0.0
    levels = {name: held for name in ("judged", "held", "highest", "lowest", "final")}
    return levels | {"area": 0.0} | results, {"captured": captured}


@pytest.mark.parametrize("cell, check, table, expected", [
    (LATCH, "setup_falling", "rise_constraint", constraint.TRANSPARENT),
    (LATCH, "setup_falling", "fall_constraint", constraint.TRANSPARENT),
    (LATCH, "hold_falling", "rise_constraint", constraint.GLITCH),
    (LATCH, "hold_falling", "fall_constraint", constraint.GLITCH),
    # ENA rising before the clock enables the gate, and rising after it must not.
    (GATE, "setup_rising", "rise_constraint", constraint.PULSE),
    (GATE, "setup_rising", "fall_constraint", constraint.GLITCH),
    (GATE, "hold_rising", "rise_constraint", constraint.GLITCH),
    (GATE, "hold_rising", "fall_constraint", constraint.PULSE),
    ("DFFHQNx1_ASAP7_75t_R", "setup_rising", "rise_constraint", constraint.CAPTURE),
])
def test_each_check_takes_the_criterion_of_its_outcome(tmp_path, cell, check, table, expected):
    assert bench_arc(tmp_path, cell, check, table).criterion == expected


@pytest.mark.parametrize("captured, measure", [(0, "highest"), (1, "lowest")])
@pytest.mark.parametrize("excursion_mv, passes", [(52.4, True), (52.6, False)])
def test_a_glitch_passes_only_below_the_bound_less_the_guard_band(tmp_path, captured, measure, excursion_mv, passes):
    """A held-low output is judged by its highest level and a held-high one by its lowest. The bound of 10 % of
    the supply less the guard band of 17.5 mV leaves an excursion of 52.5 mV."""
    arc_ = bench_arc(tmp_path, LATCH, "hold_falling", "fall_constraint" if captured else "rise_constraint")
    level = excursion_mv * 1e-3 if measure == "highest" else VDD - excursion_mv * 1e-3
    results, times = synthetic(arc_, captured, **{measure: level})
    passed, margin = constraint.outcome(arc_, results, times)
    assert passed == passes
    assert margin == pytest.approx(0.0525 - excursion_mv * 1e-3)


@pytest.mark.parametrize("width_ps, passes", [(90.1, True), (89.9, False), (109.9, True), (110.1, False)])
def test_a_pulse_passes_only_within_a_tenth_of_the_reference_width(tmp_path, width_ps, passes):
    """The area under a pulse of the supply's height over width_ps, against a reference pulse of 100 ps."""
    arc_ = bench_arc(tmp_path, GATE, "setup_rising", "rise_constraint")
    results, times = synthetic(arc_, 1, area=VDD * width_ps * 1e-12)
    assert constraint.outcome(arc_, results, times, width=100.0)[0] == passes


def test_a_pulse_that_falls_before_the_clock_fails_whatever_its_width(tmp_path):
    arc_ = bench_arc(tmp_path, GATE, "hold_rising", "fall_constraint")
    results, times = synthetic(arc_, 1, area=VDD * 100e-12, held=0.34)
    passed, margin = constraint.outcome(arc_, results, times, width=100.0)
    assert not passed and margin > 0
    with pytest.raises(constraint.SearchError, match="needs the reference run's pulse width"):
        constraint.outcome(arc_, results, times)


def test_pulse_width_of_a_trapezoid_by_hand():
    """A pulse of 0.7 V that rises over 20 ps, stays for 80 ps and falls over 20 ps: 100 ps at half height."""
    area = 0.7 * (80e-12 + 20e-12)
    assert constraint.pulse_width({"area": area}, 0.7) == pytest.approx(100.0)


@pytest.mark.parametrize("cell, check, table, start", [
    (LATCH, "setup_falling", "fall_constraint", "data_middle"),
    (GATE, "setup_rising", "rise_constraint", "clock_middle"),
])
@pytest.mark.parametrize("pushout, passes", [(0.05, True), (0.11, False)])
def test_the_pushout_passes_only_up_to_a_tenth(build, cell, check, table, start, pushout, passes):
    """A trial with its data edge as far from the clock as the reference run's has the reference's delay, so
    judged against a reference shorter by the factor 1 + pushout its delay is pushed out by that share: a
    latch's D-to-Q from the data edge and a clock gate's CLK-to-GCLK from the clock edge. At 5 % the output
    has passed the guard band by the judging time, and at 11 % it has not reached half the supply."""
    arc_ = bench_arc(build, cell, check, table)
    sessions = constraint.Sessions(build, kit.ngspice_version())
    data_slew = 20.0
    slew = constraint.reference_slew(arc_, data_slew)
    reference = sessions.reference(arc_, 40.0, slew)
    width = sessions.widths.get((arc_.name, 40.0, slew, constraint.starts(arc_)[0]))
    results, times = run(build, arc_, slew, 40.0, constraint.REFERENCE_OFFSET_PS, reference / (1 + pushout))
    judged_at = times[start] + (1 + constraint.PUSHOUT) * reference / (1 + pushout)
    assert judged_at - times[start] == pytest.approx(reference * (1 + constraint.PUSHOUT) / (1 + pushout))
    assert constraint.outcome(arc_, results, times, width)[0] == passes


def test_a_latch_hold_dip_that_recovers_fails_by_its_glitch(build):
    """G3: at 20 ps on D and 40 ps on CLK, D rising 5 ps after CLK falls dips Q to about 0.37 V, and Q comes back.
    The level past half the supply at the end calls that a pass; the glitch bound does not."""
    arc_ = bench_arc(build, LATCH, "hold_falling", "rise_constraint")
    results, times = run(build, arc_, 20.0, 40.0, 5.0, 0.0)
    passed, margin = constraint.outcome(arc_, results, times)
    assert results["final"] < VDD / 2 and results["judged"] < VDD / 2
    assert results["highest"] > VDD / 4
    assert not passed and margin < -0.1


def test_a_latch_whose_output_never_moves_is_an_outcome(build):
    """D falls 50 ps after the latch has closed, so Q keeps its old level throughout: a failed trial, not an
    error of a measure that finds no edge."""
    arc_ = bench_arc(build, LATCH, "setup_falling", "fall_constraint")
    results, times = run(build, arc_, 20.0, 40.0, -50.0, 30.0)
    passed, margin = constraint.outcome(arc_, results, times)
    assert not passed and margin < -0.3
    assert results["highest"] > VDD * 0.95 and results["lowest"] > VDD * 0.9


def test_a_latch_hold_agrees_with_a_hand_written_deck(build, tmp_path):
    """The hold of a rising D at 20 ps on D and 40 ps on CLK, from our search and from a deck that bisects by
    its own measure of the peak of Q, written without the bench's code."""
    arc_ = bench_arc(build, LATCH, "hold_falling", "rise_constraint")
    search = constraint.PointSearch([arc_], 20.0, 40.0, 0.0, 5.0, "latch hold")
    ours = search.execute(build, kit.ngspice_version())[0]["value:0"]
    theirs = hand_hold(tmp_path / "hand")
    assert ours == pytest.approx(theirs, abs=constraint.RESOLUTION_PS)
    assert 5.0 < ours < 12.0
