import numpy as np
import pytest
from conftest import CELL, REPOSITORY, crossings, fresh_netlist

from toage import bench, constraint, kit, netlist, scenario


def threshold_judge(threshold, calls=None):
    """A judge whose trials pass from the threshold up, with a margin of 10 mV per ps."""

    def judge(offset):
        if calls is not None:
            calls.append(offset)
        margin = 0.01 * (offset - threshold)
        return constraint.Trial(offset, margin > 0, margin)

    return judge


@pytest.mark.parametrize("threshold", [-3.21, 0.0, 7.5, 150.0])
def test_search_finds_the_threshold(threshold):
    found = constraint.search(threshold_judge(threshold), 0.0, constraint.FIRST_HALF_WIDTH_PS)
    assert found.value == pytest.approx(threshold, abs=1e-9)
    assert found.doublings == 0


def test_bisection_stops_below_the_resolution():
    calls = []
    constraint.search(threshold_judge(3.3, calls), 0.0, 10.0)
    assert calls[:2] == [-10.0, 10.0]
    # 20 ps halved eight times is 0.078 ps, the first width below 0.1 ps.
    assert len(calls) == 2 + 8
    narrowest = min(offset for offset in calls if offset > 3.3) - max(offset for offset in calls if offset < 3.3)
    assert 0.05 < narrowest < 0.1


@pytest.mark.parametrize("threshold, doublings", [(-45.3, 1), (-125.3, 2), (-285.3, 3), (-600.3, 4)])
def test_bracket_doubles_until_it_straddles(threshold, doublings):
    found = constraint.search(threshold_judge(threshold), 0.0, 10.0)
    assert found.doublings == doublings
    assert found.value == pytest.approx(threshold, abs=1e-9)


def test_bracket_that_agrees_after_four_doublings_is_an_error():
    # From -10 to 10 ps, the fourth doubling reaches -610 ps; a threshold just below it is never straddled.
    with pytest.raises(constraint.SearchError, match="still passed at both ends after 4 doublings"):
        constraint.search(threshold_judge(-611.0), 0.0, 10.0)
    assert constraint.search(threshold_judge(-609.0), 0.0, 10.0).doublings == 4


def test_bracket_that_fails_at_both_ends_widens_upwards():
    found = constraint.search(threshold_judge(31.0), 0.0, 10.0)
    assert found.doublings == 1
    assert found.value == pytest.approx(31.0)


def test_inverted_bracket_is_an_error():
    def judge(offset):
        return constraint.Trial(offset, offset < 0, -offset)

    with pytest.raises(constraint.SearchError, match="non-monotone outcome: the trial at -10 ps passed and the one "
                                                     "at 10 ps failed"):
        constraint.search(judge, 0.0, 10.0)


def test_a_failure_above_the_reference_is_non_monotone():
    # Trials pass only between -5 and 3 ps; the bracket widens upwards past the reference run at 200 ps.
    def judge(offset):
        passed = -5 <= offset <= 3
        return constraint.Trial(offset, passed, 0.01 if passed else -0.01)

    with pytest.raises(constraint.SearchError, match="non-monotone|still failed"):
        constraint.search(judge, 20.0, 10.0)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_monotonicity_check_in_either_order(order):
    good = [constraint.Trial(-2.0, False, -0.1), constraint.Trial(1.0, True, 0.1), constraint.Trial(4.0, True, 0.2)]
    constraint.check_monotone(good[::order])
    bad = [constraint.Trial(-2.0, True, 0.1), constraint.Trial(1.0, False, -0.1)]
    with pytest.raises(constraint.SearchError, match="at -2 ps passed and the one at 1 ps failed"):
        constraint.check_monotone(bad[::order])


def test_crossing_is_interpolated_by_hand():
    lower = constraint.Trial(1.0, False, -0.01)
    upper = constraint.Trial(1.08, True, 0.03)
    # 1.0 + 0.08 * 0.01 / (0.01 + 0.03)
    assert constraint.crossing(lower, upper) == pytest.approx(1.02)
    # A trial that failed on its final level, not its judged level, leaves the passing end.
    assert constraint.crossing(constraint.Trial(1.0, False, 0.02), upper) == 1.08


def test_visiting_order_moves_to_a_neighbour_each_time():
    order = constraint.visiting_order(3, 4)
    assert sorted(order) == [(i, j) for i in range(3) for j in range(4)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))
    assert order[0] == (0, 0)


@pytest.mark.parametrize("offset", [-30.0, 0.0, 25.0])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_trial_puts_the_data_edge_offset_before_the_clock(offset, edge):
    times = constraint.timeline("setup_rising", edge, 40.0, 20.0, 0.72, offset)
    data_edges = crossings(times["data"], 0.5)
    assert len(data_edges) == 1
    assert times["clock_middle"] - data_edges[0] == pytest.approx(offset)
    clock_edges = crossings(times["clock"], 0.5)
    assert clock_edges[-1] == pytest.approx(times["clock_middle"])
    # The preparing clock edge stores the old value, and the data changes only after the clock has fallen.
    assert times["data"][0][1] == 1 - times["captured"]
    assert data_edges[0] - times["data_start"] == pytest.approx(25.0)
    assert times["data_start"] >= clock_edges[1] + 10.0


@pytest.mark.parametrize("offset", [-20.0, 0.0, 200.0])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_trial_puts_the_data_edge_offset_after_the_clock(offset, edge):
    times = constraint.timeline("hold_rising", edge, 320.0, 5.0, 0.72, offset)
    data_edges = crossings(times["data"], 0.5)
    assert len(data_edges) == 2
    assert data_edges[1] - times["clock_middle"] == pytest.approx(offset)
    # The first data edge sets the value that the measured clock edge must capture, the old one of the check.
    assert times["captured"] == (0 if edge == "rise" else 1)
    assert times["clock_middle"] - data_edges[0] >= times["gap"]


def test_timeline_of_an_unknown_check_fails():
    with pytest.raises(bench.BenchError, match="no constraint bench for recovery_rising rise"):
        constraint.timeline("recovery_rising", "rise", 5.0, 5.0, 0.72, 0.0)


@pytest.fixture
def setup_arc(build):
    return constraint.arc(CELL, "tt_fresh", fresh_netlist(build), "setup_rising", "rise_constraint")


def test_arc_takes_its_output_and_load_from_the_kit(setup_arc):
    assert setup_arc.pin == "QN"
    assert setup_arc.output_edge(1) == "fall" and setup_arc.output_edge(0) == "rise"
    assert setup_arc.load_ff == pytest.approx(0.72)


def test_unknown_table_kind_fails(build):
    with pytest.raises(bench.BenchError, match="no constraint bench for setup_rising min_pulse_width"):
        constraint.arc(CELL, "tt_fresh", fresh_netlist(build), "setup_rising", "min_pulse_width")


def run_trial(arc_, build, offset, reference=None):
    job, times = constraint.trial_job(arc_, 40.0, 40.0, offset, reference)
    results, _ = bench.run_session(job, build, kit.ngspice_version())
    return results, times


def test_trial_whose_output_does_not_switch_is_a_failing_outcome(setup_arc, build):
    """R1: with the data edge 100 ps after the clock edge the flop keeps its old value, and that is an outcome."""
    reference, _ = run_trial(setup_arc, build, constraint.REFERENCE_OFFSET_PS)
    assert reference["delay"] > 0
    search = constraint.TableSearch(setup_arc, [])
    trial = search._trial(build, kit.ngspice_version(), 40.0, 40.0, -100.0, reference["delay"] * 1e12, {"ran": 0})
    assert not trial.passed
    assert trial.margin < -0.3
    passing = search._trial(build, kit.ngspice_version(), 40.0, 40.0, 100.0, reference["delay"] * 1e12, {"ran": 0})
    assert passing.passed


def test_judging_time_is_the_pushout_past_the_reference(setup_arc):
    job, times = constraint.trial_job(setup_arc, 40.0, 40.0, 12.5, 50.0)
    judge = times["clock_middle"] + 1.1 * 50.0
    assert f"at={judge:.4f}p" in job.deck
    reference, _ = constraint.trial_job(setup_arc, 40.0, 40.0, constraint.REFERENCE_OFFSET_PS)
    assert "if 1" in reference.deck and "if 0" in job.deck
    assert "offset 200.0000 ps" in reference.name


def test_hold_table_has_negative_entries(build):
    """R2: hold of a rising D at a 320 ps data slew and a 5 ps clock slew lies before the clock edge."""
    arc_ = constraint.arc(CELL, "tt_fresh", fresh_netlist(build), "hold_rising", "rise_constraint")
    job = constraint.TableSearch(arc_, [("0", 320.0, 5.0, None)])
    results, _ = job.execute(build, kit.ngspice_version())
    assert results["value:0"] < -5.0
    assert results["trials:0"] == 15
    assert np.isfinite(results["reference:0"])


def test_zero_shift_reproduces_a_fresh_constraint_table(tmp_path, monkeypatch):
    """An aged netlist whose shifts are all zero against the fresh one, on the CI sample's setup table of a rising D."""
    slews = list(scenario.load(REPOSITORY / "scenarios" / "ci.toml").constraint_slews)
    # The fresh searches land in the repository's cache, where the CI sample's build finds them.
    monkeypatch.setenv("TOAGE_CACHE", str(REPOSITORY / "build" / "cache"))
    parsed = netlist.extract(CELL)
    aged = tmp_path / "netlists" / "tt_10y" / f"{CELL}.sp"
    netlist.write(aged, netlist.aged_text(parsed, {device.name: 0.0 for device in parsed.devices}))
    jobs = [constraint.TableSearch(constraint.arc(CELL, corner, path, "setup_rising", "rise_constraint"),
                                   constraint.grid_points(slews, slews))
            for corner, path in (("tt_fresh", fresh_netlist(tmp_path)), ("tt_10y", aged))]
    results = bench.run_jobs(jobs, tmp_path)
    fresh, _ = constraint.table(results[jobs[0].name], slews, slews)
    zero, _ = constraint.table(results[jobs[1].name], slews, slews)
    assert np.all(np.abs(zero - fresh) <= np.maximum(0.001 * np.abs(fresh), 0.05)), zero - fresh


def test_setup_value_agrees_with_a_measured_pushout(setup_arc, build):
    """A second simulation of the definition: clock-to-QN measured by its crossing, 0.3 ps on either side of the
    searched setup, lies on either side of the reference plus 10 %."""
    version = kit.ngspice_version()
    results, _ = constraint.TableSearch(setup_arc, [("0", 40.0, 40.0, None)]).execute(build, version)
    value, reference = results["value:0"], results["reference:0"]
    delays = {}
    for offset in (value - 0.3, value + 0.3):
        job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, offset)
        delays[offset] = bench.run_session(job, build, version)[0]["delay"] * 1e12
    assert delays[value + 0.3] < 1.1 * reference < delays[value - 0.3]
    assert delays[value - 0.3] < 1.2 * reference


def test_trial_just_past_its_point_limit_fails(setup_arc, build, monkeypatch):
    """The trial needs N time points: a limit of N halts it at its last point, and N + 1 lets it through."""
    version = kit.ngspice_version()
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0)
    needed = int(bench.run_session(job, build, version)[0]["points:trial"])
    monkeypatch.setattr(constraint, "POINT_LIMIT", needed)
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0)
    with pytest.raises(bench.BenchError, match=f"at point offset 20.0000 ps the transient reached the limit of "
                                               f"{needed} time points"):
        bench.run_session(job, build, version)
    monkeypatch.setattr(constraint, "POINT_LIMIT", needed + 1)
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0)
    assert int(bench.run_session(job, build, version)[0]["points:trial"]) == needed
