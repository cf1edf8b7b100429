import dataclasses
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from conftest import CASES, CELL, D_STATE, REPOSITORY, crossings, fresh_netlist, kit_cell

from toage import bench, cli, constraint, kit, kitcell, netlist, refine, scenario, states


RAIL = 0.35


def step_judge(threshold, calls=None):
    """A judge whose margin only steps between the rails, passing from the threshold up."""

    def judge(offset):
        if calls is not None:
            calls.append(offset)
        passed = offset >= threshold
        return constraint.Trial(offset, passed, RAIL if passed else -RAIL)

    return judge


def smooth_judge(threshold, calls=None, width=1.0):
    """A judge whose margin leaves the rails smoothly over about a picosecond either side of the threshold."""

    def judge(offset):
        if calls is not None:
            calls.append(offset)
        margin = RAIL * np.tanh((offset - threshold) / width)
        return constraint.Trial(offset, margin > 0, margin)

    return judge


def narrowest(calls, threshold):
    return min(offset for offset in calls if offset >= threshold) - max(offset for offset in calls if offset < threshold)


@pytest.mark.parametrize("threshold", [-3.21, 0.0, 7.5, 150.0])
@pytest.mark.parametrize("error", [-0.97, -0.3, 0.2, 0.9])
def test_smooth_margin_takes_at_most_four_trials(threshold, error):
    """From a start within a picosecond, a margin that leaves the rails smoothly needs at most four trials, so
    that a point stays within the goal of five with its share of a reference run."""
    calls = []
    found = constraint.search(smooth_judge(threshold, calls), threshold + error, 1.0, RAIL)
    assert found.value == pytest.approx(threshold, abs=0.01)
    assert found.trials == len(calls) <= 4
    assert narrowest(calls, threshold) < constraint.RESOLUTION_PS


@pytest.mark.parametrize("threshold", [-3.21, 0.0, 3.3, 9.99])
def test_margin_on_the_rails_takes_no_more_trials_than_halving(threshold):
    """From a start of 0 and a spread of 10 ps, halving needs the two ends of the bracket of 0 +- 10 ps and eight
    halvings of its 20 ps; on the rails the search halves too, and its first trial is one end."""
    calls = []
    found = constraint.search(step_judge(threshold, calls), 0.0, 10.0, RAIL)
    assert abs(found.value - threshold) < constraint.RESOLUTION_PS
    assert found.trials <= 2 + 8
    assert 0.05 < narrowest(calls, threshold) < constraint.RESOLUTION_PS


@pytest.mark.parametrize("judge", [step_judge, smooth_judge])
@pytest.mark.parametrize("start", [-42.0, 30.0])
def test_start_outside_the_bracket_still_finds_the_value(judge, start):
    """An aged point whose fresh start lies far more than its 2 ps spread from its value."""
    found = constraint.search(judge(-12.3), start, constraint.BASE_SPREAD_PS, RAIL)
    assert found.value == pytest.approx(-12.3, abs=constraint.RESOLUTION_PS)
    assert found.widenings >= 1


def test_slope_from_a_neighbour_aims_the_second_trial():
    calls = []
    slope = RAIL / 1.0  # the smooth judge's slope at its threshold, V per ps
    found = constraint.search(smooth_judge(4.0, calls), 4.4, 1.0, RAIL, slope=slope)
    assert found.value == pytest.approx(4.0, abs=0.01)
    assert len(calls) == 3
    assert found.slope == pytest.approx(slope, rel=0.01)


def test_known_trials_are_not_run_again():
    calls = []
    known = (constraint.Trial(1.0, False, -RAIL), constraint.Trial(3.0, True, RAIL))
    found = constraint.search(step_judge(2.2, calls), 2.0, 1.0, RAIL, known=known)
    assert 1.0 not in calls and 3.0 not in calls
    assert found.trials == len(calls)
    assert found.value == pytest.approx(2.2, abs=constraint.RESOLUTION_PS)


@pytest.mark.parametrize("threshold, fails", [(-511.0, False), (-512.0, True)])
def test_widening_stops_after_ten_doublings(threshold, fails):
    """From 0 ps with a 0.5 ps spread, ten widenings reach -0.5 x (2^10 - 1) = -511.5 ps."""
    if fails:
        with pytest.raises(constraint.SearchError, match="every trial passed out to -511.5 ps after 10 widenings"):
            constraint.search(step_judge(threshold), 0.0, 0.5, RAIL)
    else:
        assert constraint.search(step_judge(threshold), 0.0, 0.5, RAIL).widenings == 10


def test_a_far_value_behind_nearly_flat_margins_is_reached_by_doubling():
    """A side state whose value lies 75 ps below the start, with live margins that fall by only 0.1 mV a ps,
    as the scan flop's SE hold of a falling D at ten years showed at 240 ps of SE and 20 ps of CLK. Steps
    capped at four times a fixed 0.5 ps spread took 40 trials to cover 80 ps; doubling reaches it."""

    def judge(offset):
        margin = 0.18 + 0.0001 * (offset + 97.0) if offset > -97.0 else -RAIL
        return constraint.Trial(offset, margin > 0, margin)

    found = constraint.search(judge, -22.46, 0.5, RAIL)
    assert found.value == pytest.approx(-97.0, abs=constraint.RESOLUTION_PS)
    assert found.trials <= 20


def test_trial_count_just_past_its_limit_fails(monkeypatch):
    calls = []
    constraint.search(step_judge(3.3, calls), 0.0, 10.0, RAIL)
    monkeypatch.setattr(constraint, "MAX_TRIALS", len(calls))
    constraint.search(step_judge(3.3), 0.0, 10.0, RAIL)
    monkeypatch.setattr(constraint, "MAX_TRIALS", len(calls) - 1)
    with pytest.raises(constraint.SearchError, match=f"after {len(calls) - 1} trials"):
        constraint.search(step_judge(3.3), 0.0, 10.0, RAIL)


def test_inverted_outcome_is_an_error():
    """Trials pass below 0 ps and fail above it: widening upwards meets a failure above the reference run."""

    def judge(offset):
        return constraint.Trial(offset, offset < 0, -offset)

    with pytest.raises(constraint.SearchError, match="^non-monotone outcome: the trial at 200 ps passed"):
        constraint.search(judge, 1.0, 10.0, RAIL)


def test_a_failure_above_the_reference_is_non_monotone():
    """Trials fail only between 100 and 300 ps, so the first, at 250 ps, fails above the passing reference run."""

    def judge(offset):
        passed = not 100 <= offset <= 300
        return constraint.Trial(offset, passed, RAIL if passed else -RAIL)

    with pytest.raises(constraint.SearchError, match="^non-monotone outcome"):
        constraint.search(judge, 250.0, 10.0, RAIL)


BAND = constraint.GUARD_SHARE * RAIL
# Run P3 moved the margins of the P2 point by 10.2 to 10.6 mV with the reference 0.204 ps longer or shorter.
LEVEL_RATE = 0.05


def lead(check, offset):
    """How far the data edge lies on the check's passing side of the clock edge, ps: before it for setup and
    after it for hold, recovery following setup and removal hold, from the trial's own timeline."""
    times = constraint.timeline(check, "rise", 5.0, 320.0, 0.72, offset)
    after = times["data_start"] + 2.5 / 0.8 - times["clock_middle"]
    return -after if check in constraint.SETUP_LIKE else after


P2 = pd.read_csv(CASES / "p2_margins.csv", comment="#")


def p2_margin(x):
    """Run P3's margins of the P2 point, joined by straight lines, running down to the rail 1 ps below the
    lowest trial and up at the last interval's slope above the highest."""
    offsets = [P2.offset_ps.iloc[0] - 1.0] + list(P2.offset_ps)
    margins = [-RAIL] + list(P2.margin_mV * 1e-3)
    if x > offsets[-1]:
        rise = (margins[-1] - margins[-2]) / (offsets[-1] - offsets[-2])
        return min(margins[-1] + rise * (x - offsets[-1]), RAIL)
    return float(np.interp(x, offsets, margins))


def shaped_judge(check, shape, shift_ps=0.0, calls=None):
    """Trials whose level past the half supply is shape(lead), judged on a reference run shift_ps longer than the
    point's own, with their margins beyond the guard band."""

    def judge(offset):
        if calls is not None:
            calls.append(offset)
        margin = shape(lead(check, offset)) + LEVEL_RATE * shift_ps - BAND
        return constraint.Trial(offset, margin > 0, margin)

    return judge


def p2_edge(own_shift_ps=0.0):
    """Where the P2 margins leave the band above the plateau, interpolated between two rows of the case file: on
    the own reference, the trials at -0.115 ps (14.48 mV) and 0.883 ps (18.48 mV); on an own reference 0.2 ps
    longer, which lifts every margin by 10 mV, those at -3.117 ps (4.99 mV) and -2.115 ps (7.76 mV)."""
    if own_shift_ps == 0.0:
        return -0.115 + (BAND * 1e3 - 14.48) / (18.48 - 14.48) * (0.883 + 0.115)
    return -3.117 + (BAND * 1e3 - 10.0 - 4.99) / (7.76 - 4.99) * (-2.115 + 3.117)


@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("start", [-5.0, -15.0, -30.0, 10.0])
@pytest.mark.parametrize("shift_ps", [-0.2, 0.0, 0.2])
def test_a_plateau_takes_its_exit_from_the_guard_band_from_any_start(check, start, shift_ps):
    """The shared reference run moved by 0.2 ps either way raises or lowers every margin by 10 mV, which lifts
    the hump at -19 ps beyond the guard band, or lowers the failing island; the exit from the guard band on the
    point's own reference does not move."""
    found = constraint.search(shaped_judge(check, p2_margin, shift_ps), start, constraint.BASE_SPREAD_PS, RAIL,
                              own=lambda: shaped_judge(check, p2_margin))
    assert found.stepped
    assert found.value == pytest.approx(p2_edge(), abs=constraint.RESOLUTION_PS)


@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("start", [-5.0, -15.0, -30.0])
def test_a_hump_beyond_the_band_does_not_end_the_plateau(check, start):
    """On an own reference 0.2 ps longer the hump at -19 ps rises to 22.9 mV, beyond the band over two steps,
    and the margins come back into the band above it; the edge is where they leave the band for good."""
    found = constraint.search(shaped_judge(check, p2_margin, 0.2), start, constraint.BASE_SPREAD_PS, RAIL,
                              own=lambda: shaped_judge(check, p2_margin, 0.2))
    assert found.stepped
    assert found.value == pytest.approx(p2_edge(0.2), abs=constraint.RESOLUTION_PS)


def stretch(width, wall):
    """Levels within the guard band over exactly width ps from 0 ps, rising by 0.5 V/ps outside it. With a wall,
    the level jumps from the rail to +1 mV at 0 ps; without one, it rises from -band at 0 ps to +band at
    width ps."""

    def shape(x):
        if x < 0:
            return -RAIL if wall else max(-BAND + 0.5 * x, -RAIL)
        if x <= width:
            low = 0.001 if wall else -BAND
            return low + (BAND - low) * x / width
        return min(BAND + 0.5 * (x - width), RAIL)

    return shape


@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("wall", [False, True], ids=["sloped", "wall"])
@pytest.mark.parametrize("width", [1.9, 2.1])
def test_a_stretch_within_the_band_ends_at_its_exit_whatever_its_width(check, wall, width):
    """The first rule took the zero crossing of a stretch narrower than 2 ps and the exit of a wider one, so the
    value stepped by a picosecond between these widths."""
    shape = stretch(width, wall)
    found = constraint.search(shaped_judge(check, shape), 5.0, constraint.BASE_SPREAD_PS, RAIL,
                              own=lambda: shaped_judge(check, shape))
    assert found.value == pytest.approx(width, abs=constraint.RESOLUTION_PS)


@pytest.mark.parametrize("check", constraint.CHECKS)
def test_a_slow_crossing_takes_the_exit_on_its_own_reference(check):
    """Levels rising by 6.7 mV a picosecond leave the detection band over more than 2 ps. The shared reference,
    0.2 ps longer, lifts every level by 10 mV and puts the exit 1.49 ps low; the value is the exit on the own
    reference, where the level passes 17.5 mV."""

    def shape(x):
        return float(np.clip(0.0067 * (x - 3.0), -RAIL, RAIL))

    found = constraint.search(shaped_judge(check, shape, 0.2), 0.0, constraint.BASE_SPREAD_PS, RAIL,
                              own=lambda: shaped_judge(check, shape))
    assert found.stepped
    assert found.value == pytest.approx(3.0 + BAND / 0.0067, abs=constraint.RESOLUTION_PS)


def g5_margin(dip):
    """Run P3's levels at the P2 point with the failing island's lowest level at dip V: the levels from -13 to
    -5 ps are lifted by dip + 1.43 mV, so that the dip at -9.117 ps reads dip."""

    def shape(x):
        return p2_margin(x) + (dip + 0.00143 if -13.0 <= x <= -5.0 else 0.0)

    return shape


@pytest.mark.parametrize("check", ["setup_rising", "hold_falling"])
@pytest.mark.parametrize("dip", [-0.0014, 0.0011], ids=["dip -1.4 mV", "dip +1.1 mV"])
@pytest.mark.parametrize("start", [-15.0, -5.0, -3.0])
def test_g5_takes_one_value_whatever_its_dip_and_start(check, dip, start):
    """H1 and H2: an island test is decided by whether the dip reads -1.4 or +1.1 mV and by the start; the guard
    band puts every level within it on the failing side, so every search ends at the exit from the band."""
    shape = g5_margin(dip)
    found = constraint.search(shaped_judge(check, shape), start, constraint.BASE_SPREAD_PS, RAIL,
                              own=lambda: shaped_judge(check, shape))
    assert found.value == pytest.approx(p2_edge(), abs=constraint.RESOLUTION_PS)


def test_a_table_whose_rise_rate_crosses_the_guard_band_a_picosecond_has_no_step():
    """Seven points along the clock slew whose levels rise linearly at 30 down to 6 mV a picosecond, crossing
    17.5 mV a picosecond between the third and fourth, through zero at a value that moves by 1 ps a point.
    Each value lies within 0.1 ps of where its level passes the guard band. The first rule took the zero
    crossing at the steep points and the band's exit at the slow ones, a step of up to 2.6 ps."""
    rates = [0.030, 0.025, 0.020, 0.015, 0.011, 0.008, 0.006]
    values = []
    for number, rate in enumerate(rates):
        zero = 10.0 + number

        def shape(x, rate=rate, zero=zero):
            return float(np.clip(rate * (x - zero), -RAIL, RAIL))

        found = constraint.search(shaped_judge("setup_rising", shape), zero, constraint.BASE_SPREAD_PS, RAIL,
                                  own=lambda shape=shape: shaped_judge("setup_rising", shape))
        assert found.value == pytest.approx(zero + BAND / rate, abs=constraint.RESOLUTION_PS)
        values.append(found.value - BAND / rate - zero)
    assert max(values) - min(values) < 2 * constraint.RESOLUTION_PS


@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("threshold, start", [(-3.21, -2.5), (7.5, 8.4), (150.0, 149.1)])
def test_a_smooth_margin_takes_no_more_trials_than_the_crossing_alone(check, threshold, start):
    """The own-reference rule adds no trial where the margin leaves the detection band within 2 ps, and never asks for the own
    reference."""

    def shape(x):
        return RAIL * np.tanh((x - threshold) / 1.0)

    def no_reference():
        raise AssertionError("a smooth margin asked for its own reference")

    alone, _ = constraint.close(shaped_judge(check, shape), start, 1.0, RAIL)
    calls = []
    found = constraint.search(shaped_judge(check, shape, calls=calls), start, 1.0, RAIL, own=no_reference)
    assert not found.stepped
    assert found.trials == len(calls) == alone.trials
    assert found.value == alone.value


@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("steps, fails", [(constraint.OWN_STEPS - 2, False), (constraint.OWN_STEPS - 1, True)])
def test_the_own_steps_stop_at_their_count(check, steps, fails):
    """On the shared reference the level passes the guard band by 5 mV from 0 ps over the whole stretch, so the
    point steps onto its own reference, where the level stays at 1 mV until the stretch ends. The steps start at
    the crossing, 0 ps, the one at steps x 2 ps is the first that passes, and the next confirms it, so the exit
    needs steps + 2 of the OWN_STEPS."""
    width = constraint.STRETCH_PS * steps - 0.5

    def shape(level):
        def at(x):
            if x < 0:
                return -RAIL
            return level if x <= width else min(BAND + 0.01 + 0.5 * (x - width), RAIL)
        return at

    def run():
        return constraint.search(shaped_judge(check, shape(BAND + 0.005)), 0.5, constraint.BASE_SPREAD_PS, RAIL,
                                 own=lambda: shaped_judge(check, shape(0.001)))

    if fails:
        with pytest.raises(constraint.SearchError, match=f"^the margin did not pass the guard band of "
                                                         f"{BAND * 1e3:.1f} mV for good within "
                                                         f"{constraint.OWN_STEPS} steps of 2 ps"):
            run()
    else:
        found = run()
        assert found.stepped and found.value == pytest.approx(width, abs=constraint.RESOLUTION_PS)


@pytest.mark.parametrize("reach", [None, 2.5, 9.0])
def test_the_steps_pass_the_highest_shared_trial_within_the_band(reach):
    """A margin that rises by 10 mV/ps from 0 ps clears the band from the step at 2 ps on. Where a trial on the
    shared reference passed within the band above that, the steps go on past it, two beyond the band in a row,
    and the exit stays where the margin first passes the guard band, at 1.75 ps."""
    calls = []

    def judge(offset):
        calls.append(offset)
        margin = max(min(0.01 * offset, RAIL), -RAIL) - BAND
        return constraint.Trial(offset, margin > 0, margin)

    found = constraint.band_exit(judge, 0.0, RAIL, reach)
    steps = sorted(offset for offset in calls if offset == round(offset / 2.0) * 2.0)
    assert steps[-1] == {None: 4.0, 2.5: 6.0, 9.0: 12.0}[reach]
    assert found.stepped and found.value == pytest.approx(BAND / 0.01, abs=constraint.RESOLUTION_PS)


def test_a_slow_crossing_without_its_own_reference_is_an_error():
    with pytest.raises(constraint.SearchError, match="stay within the detection band"):
        constraint.search(shaped_judge("setup_rising", p2_margin), -5.0, 2.0, RAIL)


@pytest.mark.parametrize("margin, stepped", [(0.2, False), (BAND * 0.9, True)])
def test_a_pass_below_a_fail_steps_only_within_the_band(margin, stepped):
    """Trials fail from 0 to 4 ps and pass around them, by the margin given; a search that knows a pass at -3 ps
    and a failure at 2 ps meets the non-monotone outcome at once. Within the band it steps over the island to
    the exit for good at 4 ps."""

    def judge(offset):
        x = lead("setup_rising", offset)
        if x < -10:
            level = -RAIL
        elif 0 <= x <= 4:
            level = -margin
        else:
            level = margin if x < 6 else min(margin + 0.5 * (x - 6), RAIL)
        return constraint.Trial(offset, level > 0, level)

    def run():
        return constraint.search(judge, 2.0, 2.0, RAIL,
                                 known=[constraint.Trial(-3.0, True, margin), constraint.Trial(2.0, False, -margin)],
                                 own=lambda: judge)

    if stepped:
        found = run()
        assert found.stepped and found.value == pytest.approx(4.0, abs=constraint.RESOLUTION_PS)
    else:
        with pytest.raises(constraint.SearchError, match="^non-monotone outcome: the trial at -3 ps passed"):
            run()


@pytest.mark.parametrize("order", [1, -1], ids=["low first", "high first"])
@pytest.mark.parametrize("check", constraint.CHECKS)
@pytest.mark.parametrize("end, inside", [(0, 0.02), (0, -0.02), (1, -0.02), (1, 0.02)])
def test_midpoint_decision_at_the_ends_of_its_band(order, check, end, inside):
    """The check passes when the data edge lies at least the constraint before the clock edge for setup, or after
    it for hold, measured on the timeline's own waves. A constraint just inside either end of the band around the
    estimate is decided within, and one just past it is a miss."""
    estimate = 12.0
    band = refine.band(estimate)
    value = band[end] + (inside if end == 0 else -inside)

    def judge(offset):
        times = constraint.timeline(check, "rise", 40.0, 40.0, 0.72, offset)
        edge = crossings(times["data"], 0.5)[-1]
        distance = times["clock_middle"] - edge if check in constraint.SETUP_LIKE else edge - times["clock_middle"]
        passed = distance >= value
        return constraint.Trial(offset, passed, RAIL if passed else -RAIL)

    trials = [judge(band[0]), judge(band[1])][::order]
    assert constraint.decision(*trials) == (inside > 0)


def test_decision_with_a_pass_below_a_fail_is_an_error():
    with pytest.raises(constraint.SearchError, match="non-monotone"):
        constraint.decision(constraint.Trial(4.0, False, -RAIL), constraint.Trial(2.0, True, RAIL))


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


def log_quadratic(rows, columns):
    """A table quadratic in the logarithm of each slew, with a cross term, whose values all differ."""
    r, c = np.log(np.array(rows))[:, None], np.log(np.array(columns))[None, :]
    return 3.0 + 2.0 * r - 0.7 * r**2 - 1.5 * c + 0.4 * c**2 + 0.3 * r * c


def test_prediction_is_exact_on_a_table_quadratic_in_log_slews():
    """Along the first row from its fourth point, and below the third row, three points fix a quadratic."""
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    values = log_quadratic(slews, slews)
    order = constraint.visiting_order(7, 7)
    for previous, (i, j) in zip(order, order[1:]):
        predicted = constraint.predict(values, slews, slews, i, j, previous)
        if (i == 0 and j >= 3) or i >= 3:
            assert predicted == pytest.approx(values[i, j], abs=1e-9), (i, j)
    # Second point of the first row: the first point's value, for want of a slope.
    assert constraint.predict(values, slews, slews, 0, 1, (0, 0)) == values[0, 0]


@pytest.mark.parametrize("distance, spread", [(0.1, 0.5), (0.26, 0.52), (4.0, 8.0), (9.9, 19.8), (10.1, 20.0)])
def test_spread_is_twice_the_last_distance_within_its_bounds(distance, spread):
    assert constraint.spread_after(distance) == pytest.approx(spread)


class FakeSessions:
    """Trials of a table whose constraint is a given function of the slews, with a smooth margin."""

    judge = constraint.Sessions.judge
    own = constraint.Sessions.own

    def __init__(self, truth):
        self.truth = truth
        self.sessions = self.time_points = self.reference_runs = 0
        self.seconds, self.ran, self.widths, self.spent = 0.0, False, {}, {}

    def __call__(self, build, version, trial_part="grid trials"):
        return self

    def reference(self, arc_, clock_slew, data_slew=constraint.REFERENCE_DATA_SLEW_PS, own=False):
        self.sessions += 1
        self.reference_runs += 1
        return 50.0

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        margin = RAIL * np.tanh(offset - self.truth(data_slew, clock_slew))
        return constraint.Trial(offset, margin > 0, margin)

    def counts(self):
        return self.sessions, self.time_points, self.seconds

    def most_time_points(self, since):
        return 0


def test_aged_table_from_a_base_ten_picoseconds_away(monkeypatch):
    """Every start from the base lies 10 ps from the value, five times the spread of an aged table's first point."""
    slews = [5.0, 40.0, 160.0, 320.0]
    values = log_quadratic(slews, slews)
    truth = {(row, column): values[i, j] for i, row in enumerate(slews) for j, column in enumerate(slews)}
    monkeypatch.setattr(constraint, "Sessions", FakeSessions(lambda d, c: truth[(d, c)]))
    arc_ = constraint.Arc("cell", "tt_10y", "setup_rising", "rise_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                          D_STATE)
    base = {f"{kind}:{i}:{j}": (values[i, j] - 10.0 if kind == "value" else np.nan)
            for kind in ("value", "slope") for i in range(4) for j in range(4)}
    results, _ = constraint.TableSearch(arc_, slews, slews, base=base).execute(None, None)
    found, trials = constraint.table(results, slews, slews)
    assert np.all(np.abs(found - values) < constraint.RESOLUTION_PS)
    # The four reference runs, one a clock slew, count at the first row's points.
    assert sum(results[f"references:0:{j}"] for j in range(4)) == 4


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
    assert clock_edges == [pytest.approx(times["clock_middle"])]
    # The trial starts from the settled state, in which the data holds the old value, and no edge starts before it.
    assert times["data"][0][1] == 1 - times["captured"]
    assert data_edges[0] - times["data_start"] == pytest.approx(25.0)
    assert min(times["data_start"], times["clock_start"]) == pytest.approx(0.0)


@pytest.mark.parametrize("offset", [-20.0, 0.0, 200.0])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_trial_puts_the_data_edge_offset_after_the_clock(offset, edge):
    times = constraint.timeline("hold_rising", edge, 320.0, 5.0, 0.72, offset)
    data_edges = crossings(times["data"], 0.5)
    assert len(data_edges) == 1
    assert data_edges[0] - times["clock_middle"] == pytest.approx(offset)
    # The data starts at the value that the measured clock edge must capture, the old one of the check.
    assert times["captured"] == (0 if edge == "rise" else 1) == times["data"][0][1]


@pytest.mark.parametrize("check, levels", [("setup_rising", (0, 0, 0)), ("hold_rising", (0, 1, 0)),
                                           ("setup_falling", (1, 0, None)), ("hold_falling", (1, 0, None))])
def test_the_preparation_ends_at_the_levels_that_the_trial_starts_from(check, levels):
    """A flop's preparing clock pulse, with the data at the value that a hold trial's measured edge must
    replace; a latch's opening rise. levels: the clock's level at the end, and the data's at the preparing clock
    edge and at the end, for a rising data edge under test."""
    prepared = constraint.preparation(check, "rise", 0.72)
    times = constraint.timeline(check, "rise", 40.0, 40.0, 0.72, 10.0)
    clock, data = dict(prepared["clock"]), prepared["data"]
    assert prepared["clock"][-1][1] == levels[0] == times["clock"][0][1]
    assert data[-1][1] == times["data"][0][1]
    assert data[0][1] == levels[1]
    assert max(clock) <= prepared["ready"] and max(time for time, _ in data) <= prepared["ready"]


def test_timeline_of_an_unknown_check_fails():
    with pytest.raises(bench.BenchError, match="no constraint bench for non_seq_setup_rising rise"):
        constraint.timeline("non_seq_setup_rising", "rise", 5.0, 5.0, 0.72, 0.0)


@pytest.fixture
def setup_arc(build):
    return constraint.arc(kit_cell(), "tt_fresh", fresh_netlist(build), "setup_rising", "rise_constraint")


def test_arc_takes_its_output_and_load_from_the_kit(setup_arc):
    assert setup_arc.pin == "QN"
    assert setup_arc.output_edge(1) == "fall" and setup_arc.output_edge(0) == "rise"
    assert setup_arc.load_ff == pytest.approx(0.72)


def test_unknown_table_kind_fails(build):
    with pytest.raises(bench.BenchError, match="no constraint bench for setup_rising min_pulse_width"):
        constraint.arc(kit_cell(), "tt_fresh", fresh_netlist(build), "setup_rising", "min_pulse_width")


def run_trial(arc_, build, offset, reference=None):
    settled, _ = constraint.settle(arc_, build, kit.ngspice_version())
    job, times = constraint.trial_job(arc_, 40.0, 40.0, offset, reference, settled=settled)
    results, _ = bench.run_session(job, build, kit.ngspice_version())
    return results, times


def test_trial_whose_output_does_not_switch_is_a_failing_outcome(setup_arc, build):
    """R1: with the data edge 100 ps after the clock edge the flop keeps its old value, and that is an outcome."""
    sessions = constraint.Sessions(build, kit.ngspice_version())
    reference = sessions.reference(setup_arc, 40.0)
    assert reference > 0
    trial = sessions.trial(setup_arc, 40.0, 40.0, -100.0, reference)
    assert not trial.passed
    assert trial.margin < -0.3
    assert sessions.trial(setup_arc, 40.0, 40.0, 100.0, reference).passed


def flat(arc_):
    """A settled state of every node at 0 V, for a deck that no simulation runs."""
    return {node: 0.0 for node in constraint.start_nodes(arc_)}


def test_judging_time_is_the_pushout_past_the_reference(setup_arc):
    job, times = constraint.trial_job(setup_arc, 40.0, 40.0, 12.5, 50.0, settled=flat(setup_arc))
    judge = times["clock_middle"] + 1.1 * 50.0
    assert f"at={judge:.4f}p" in job.deck
    reference, _ = constraint.trial_job(setup_arc, 40.0, 40.0, constraint.REFERENCE_OFFSET_PS,
                                        settled=flat(setup_arc))
    assert "if 1" in reference.deck and "if 0" in job.deck
    assert "offset 200.0000 ps" in reference.name


def test_hold_table_has_negative_entries(build):
    """R2: hold of a rising D at a 320 ps data slew and a 5 ps clock slew lies before the clock edge."""
    arc_ = constraint.arc(kit_cell(), "tt_fresh", fresh_netlist(build), "hold_rising", "rise_constraint")
    job = constraint.PointSearch([arc_], 320.0, 5.0, 0.0, constraint.FIRST_SPREAD_PS, "hold")
    results, _ = job.execute(build, kit.ngspice_version())
    assert results["value:0"] < -5.0
    # One reference run from each start.
    assert results["references:0"] == 2
    assert np.isfinite(results["reference:0"])


def test_zero_shift_reproduces_a_fresh_constraint_table(tmp_path, monkeypatch):
    """An aged netlist whose shifts are all zero against the fresh one, on the CI sample's setup table of a rising D."""
    (kit_arc,) = [arc for arc in kit_cell().arcs if arc.key[2] == "setup_rising"]
    rows, columns = cli.constraint_grid(scenario.load(REPOSITORY / "scenarios" / "ci.toml"), kit_arc)
    # The fresh searches land in the repository's cache, where the CI sample's build finds them.
    monkeypatch.setenv("TOAGE_CACHE", str(REPOSITORY / "build" / "cache"))
    parsed = netlist.extract(CELL)
    aged = tmp_path / "netlists" / "tt_10y" / f"{CELL}.sp"
    netlist.write(aged, netlist.aged_text(parsed, {device.name: 0.0 for device in parsed.devices}))
    fresh_job = constraint.TableSearch(constraint.arc(kit_cell(), "tt_fresh", fresh_netlist(tmp_path), "setup_rising",
                                                      "rise_constraint"), rows, columns)
    fresh_results = bench.run_jobs([fresh_job], tmp_path)[fresh_job.name]
    zero_job = constraint.TableSearch(constraint.arc(kit_cell(), "tt_10y", aged, "setup_rising", "rise_constraint"),
                                      rows, columns, base=fresh_results)
    fresh, _ = constraint.table(fresh_results, rows, columns)
    zero, _ = constraint.table(bench.run_jobs([zero_job], tmp_path)[zero_job.name], rows, columns)
    assert np.all(np.abs(zero - fresh) <= np.maximum(0.001 * np.abs(fresh), 0.05)), zero - fresh


def measured_pushouts(arc_, build):
    """The searched setup at 40 ps on both pins, and from each start its reference clock-to-Q and the time from
    the clock edge to the output's crossing of the guard band's edge, 0.3 ps below and above the setup, with the
    decks of those two, as {start: (reference, early, late, decks)}."""
    version = kit.ngspice_version()
    results, _ = constraint.PointSearch([arc_], 40.0, 40.0, 0.0, constraint.FIRST_SPREAD_PS, "setup").execute(
        build, version)
    value = results["value:0"]
    half = arc_.fields["VDD"] / 2
    guard = constraint.guard_band(half)
    settled, _ = constraint.settle(arc_, build, version)
    measured = {}
    for start, begin in ((constraint.SETTLED, {"settled": settled}), (constraint.SHORT, {"idle": constraint.SHORT_IDLE_PS})):
        reference_run, _ = constraint.trial_job(arc_, 5.0, 40.0, constraint.REFERENCE_OFFSET_PS, **begin)
        reference = bench.run_session(reference_run, build, version)[0]["delay"] * 1e12
        delays, decks = [], []
        for offset in (value - 0.3, value + 0.3):
            job, times = constraint.trial_job(arc_, 40.0, 40.0, offset, **begin)
            edge = arc_.output_edge(times["captured"])
            level = half + guard if edge == "rise" else half - guard
            deck = job.deck.replace(f"targ v({arc_.pin}) val={half:g} {edge}=1",
                                    f"targ v({arc_.pin}) val={level:g} {edge}=1")
            assert deck != job.deck
            job = dataclasses.replace(job, name=f"{job.name} to {level:g} V", deck=deck)
            delays.append(bench.run_session(job, build, version)[0]["delay"] * 1e12)
            decks.append(deck)
        measured[start] = (reference, *delays, decks)
    assert measured[constraint.starts(arc_)[0]][0] == pytest.approx(results["reference:0"])
    return measured


def agrees(measured):
    """Both starts reach the guard band's edge within the reference plus 10 % 0.3 ps above the setup, and one
    does not 0.3 ps below it."""
    assert all(late < 1.1 * reference for reference, _, late, _ in measured.values())
    assert any(1.1 * reference < early < 1.2 * reference for reference, early, _, _ in measured.values())


def test_setup_value_agrees_with_a_measured_pushout(setup_arc, build):
    """A second simulation of the definition: from each start, clock-to-QN measured by its crossing of the guard
    band's edge, 0.3 ps on either side of the searched setup, lies on either side of the reference plus 10 %."""
    agrees(measured_pushouts(setup_arc, build))


def test_trial_just_past_its_point_limit_fails(setup_arc, build, monkeypatch):
    """The trial needs N time points: a limit of N halts it at its last point, and N + 1 lets it through."""
    version = kit.ngspice_version()
    settled, _ = constraint.settle(setup_arc, build, version)
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0, settled=settled)
    needed = int(bench.run_session(job, build, version)[0]["points:trial"])
    monkeypatch.setattr(constraint, "POINT_LIMIT", needed)
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0, settled=settled)
    with pytest.raises(bench.BenchError, match=f"at point offset 20.0000 ps the transient reached the limit of "
                                               f"{needed} time points"):
        bench.run_session(job, build, version)
    monkeypatch.setattr(constraint, "POINT_LIMIT", needed + 1)
    job, _ = constraint.trial_job(setup_arc, 40.0, 40.0, 20.0, 60.0, settled=settled)
    assert int(bench.run_session(job, build, version)[0]["points:trial"]) == needed


@pytest.mark.parametrize("size, counts", [(2, [1, 2, 3, 4]), (4, [2, 4, 5, 7, 8, 10, 12, 13, 15, 16]),
                                          (7, [5, 10, 15, 20, 25, 30, 35, 40, 45, 49])])
def test_table_search_reports_each_tenth_of_its_points(monkeypatch, size, counts):
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0][:size]
    values = log_quadratic(slews, slews)
    truth = {(row, column): values[i, j] for i, row in enumerate(slews) for j, column in enumerate(slews)}
    monkeypatch.setattr(constraint, "Sessions", FakeSessions(lambda d, c: truth[(d, c)]))
    arc_ = constraint.Arc("cell", "tt_fresh", "hold_rising", "fall_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                          D_STATE)
    lines = []
    constraint.TableSearch(arc_, slews, slews, name="table", report=lines.append).execute(None, None)
    assert lines == [f"table: {count} of {size * size} points" for count in counts]


def test_slow_data_ramp_is_stepped_by_breakpoints(build):
    """A hold trial of the sample stopped with a time step too small while D made a preparing move over 400 ps,
    when only the edge under test carried breakpoints. Every data ramp now carries them, here the edge under
    test at 320 ps of D, which starts before the window of the measured clock edge."""
    arc_ = constraint.arc(kit_cell(), "tt_fresh", fresh_netlist(build), "hold_rising", "fall_constraint")
    version = kit.ngspice_version()
    settled, _ = constraint.settle(arc_, build, version)
    job, times = constraint.trial_job(arc_, 320.0, 20.0, -5.2281, 50.0, settled=settled)
    grid = [float(time) for time in re.findall(r"([\d.]+)p [01]u", job.deck)]
    (start, level), (stop, _) = times["data"][1:3]
    window = min(times["clock_start"], max(times["data_start"], times["clock_start"] - times["expected"]))
    before = [time for time in grid if start <= time <= window - constraint.RAMP_STEP_PS / 2]
    assert stop - start == pytest.approx(400.0) and window - start > 150.0
    assert len(before) >= 40 and max(np.diff(before)) <= constraint.RAMP_STEP_PS + 1e-9
    results, _ = bench.run_session(job, build, version)
    assert results["points:trial"] < constraint.POINT_LIMIT


def aged_netlist(build, cell, shifts_case):
    """The cell's ten-year netlist in the build folder, from the shifts of a case file."""
    shifts = pd.read_csv(CASES / shifts_case, comment="#")
    path = Path(build) / "netlists" / "tt_10y" / f"{cell.name}.sp"
    netlist.write(path, netlist.aged_text(cell.netlist, dict(zip(shifts.device, shifts.dvth_mV_10y * 1e-3))))
    return path


def test_a_slow_clock_ramp_is_stepped_by_breakpoints_past_the_judging_time(build):
    """A hold trial of the aged scan flop at this point stopped with a time step too small at 1.049 ns (run A4),
    within a 320 ps clock ramp that ends after the judging time, where the breakpoints ended. That deck was not
    kept, and its reference run is not repeated here. The breakpoints of this trial run to the end of the clock
    ramp, and it completes."""
    cell = kitcell.read("SDFHx1_ASAP7_75t_R", "tt")
    path = aged_netlist(build, cell, "sdfh_shifts_10y.csv")
    arc_ = constraint.arc(cell, "tt_10y", path, "hold_rising", "rise_constraint",
                          states.State("D", (("SE", 0), ("SI", 1))))
    sessions = constraint.Sessions(build, kit.ngspice_version())
    reference = sessions.reference(arc_, 320.0, start=constraint.SHORT)
    job, times = constraint.trial_job(arc_, 5.0, 320.0, 5.1121, reference, idle=constraint.SHORT_IDLE_PS)
    judge = times["clock_middle"] + (1 + constraint.PUSHOUT) * reference
    assert f"at={judge:.4f}p" in job.deck
    grid = [float(time) for time in re.findall(r"([\d.]+)p [01]u", job.deck)]
    assert judge < times["clock_end"] <= max(grid) + 1e-3
    results, _ = bench.run_session(job, build, kit.ngspice_version())
    assert results["points:trial"] < constraint.POINT_LIMIT


@pytest.mark.parametrize("points", [[300, 500, 400, 200], [500, 300, 200, 400]])
def test_sessions_count_the_most_time_points_since_a_count(monkeypatch, points):
    """The reference run and three trials of given time points; the most since the first trial leaves the
    reference run out."""
    sizes = iter(points)
    monkeypatch.setattr(bench, "run_session", lambda job, build, version: ({"points:trial": next(sizes)}, 1.5))
    sessions = constraint.Sessions(None, None)
    for _ in points:
        sessions._run(None, "grid trials")
    assert sessions.counts() == (4, 1400, 6.0)
    assert sessions.most_time_points(0) == 500
    assert sessions.most_time_points(1) == max(points[1:])
    assert sessions.most_time_points(4) == 0


class StateSessions(FakeSessions):
    """Trials of two side states whose constraints differ, counted by state."""

    def __init__(self, values):
        super().__init__(None)
        self.values = values
        self.by_state = {name: 0 for name in values}

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        self.by_state[arc_.state.label] += 1
        margin = RAIL * np.tanh(offset - self.values[arc_.state.label])
        return constraint.Trial(offset, margin > 0, margin)


def state_arcs(order):
    states_ = [states.State("SE", (("D", 0), ("SI", 1))), states.State("SE", (("D", 1), ("SI", 0)))]
    return [constraint.Arc("cell", "tt_fresh", "setup_rising", "rise_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                           states_[index]) for index in order]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("values, band, decided, searched", [
    # both states inside the band: the larger is decided by two trials each
    ({"D=0,SI=1": 10.2, "D=1,SI=0": 10.6}, (10.0, 11.0), True, set()),
    # one state above the band: only it is searched in full
    ({"D=0,SI=1": 10.5, "D=1,SI=0": 14.0}, (10.0, 11.0), False, {"D=1,SI=0"}),
    # one inside and one below: the one inside decides
    ({"D=0,SI=1": 3.0, "D=1,SI=0": 10.4}, (10.0, 11.0), True, set()),
    # one passes at the upper end within the detection band: searched in full, it ends inside, so both are
    ({"D=0,SI=1": 10.5, "D=1,SI=0": 10.97}, (10.0, 11.0), False, {"D=0,SI=1", "D=1,SI=0"}),
    # both below the band: both are searched
    ({"D=0,SI=1": 3.0, "D=1,SI=0": 6.0}, (10.0, 11.0), False, {"D=0,SI=1", "D=1,SI=0"}),
    # no band: both are searched
    ({"D=0,SI=1": 3.0, "D=1,SI=0": 6.0}, None, False, {"D=0,SI=1", "D=1,SI=0"}),
])
def test_a_table_of_two_side_states_takes_the_larger_value(monkeypatch, order, values, band, decided, searched):
    fake = StateSessions(values)
    monkeypatch.setattr(constraint, "Sessions", fake)
    arcs = state_arcs(order)
    results, _ = constraint.PointSearch(arcs, 40.0, 40.0, 10.5, 1.0, "point", band).execute(None, None)
    largest = max(values.values())
    tolerance = 0.3 if decided else constraint.RESOLUTION_PS
    assert abs(results["value:0"] - largest) < tolerance
    assert results["decided:0"] == int(decided)
    ends = 2 if band else 0
    assert {name for name, count in fake.by_state.items() if count > ends} == searched
    assert results["references:0"] == 2
    assert results["trials:0"] == fake.sessions


class PlateauSessions(FakeSessions):
    """Trials with run P3's margins at the P2 point, which record the reference runs asked for."""

    def __init__(self):
        super().__init__(None)
        self.asked = []

    def reference(self, arc_, clock_slew, data_slew=constraint.REFERENCE_DATA_SLEW_PS, own=False):
        self.asked.append((clock_slew, data_slew))
        return super().reference(arc_, clock_slew, data_slew)

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        margin = p2_margin(offset) - BAND
        return constraint.Trial(offset, margin > 0, margin)


def test_a_midpoint_whose_upper_trial_passes_within_the_band_is_searched(monkeypatch):
    """At -8 and -4 ps the trials fail and pass, which once decided the point, but the upper one passes within
    the detection band. The point is searched in full, steps onto a reference of its own at 40 ps of D and
    takes the exit from the guard band, above the band."""
    fake = PlateauSessions()
    monkeypatch.setattr(constraint, "Sessions", fake)
    results, _ = constraint.PointSearch(state_arcs((0,)), 40.0, 320.0, -6.0, 1.0, "point", (-8.0, -4.0)).execute(
        None, None)
    assert results["decided:0"] == 0 and results["stepped:0"] == 1
    assert results["value:0"] == pytest.approx(p2_edge(), abs=constraint.RESOLUTION_PS)
    assert fake.asked == [(320.0, constraint.REFERENCE_DATA_SLEW_PS), (320.0, 40.0)]
    assert results["references:0"] == 2


def test_a_shared_reference_is_not_counted():
    arcs = state_arcs((0, 1))
    job = constraint.PointSearch(arcs, 40.0, 40.0, 0.0, 1.0, "point", owned=[arcs[1].name])
    assert job.owned == {arcs[1].name}
    assert constraint.PointSearch(arcs, 40.0, 40.0, 0.0, 1.0, "point").owned == {arc_.name for arc_ in arcs}


def test_the_bench_holds_each_side_input_at_its_state(build):
    cell = kitcell.read("SDFHx1_ASAP7_75t_R", "tt")
    path = Path(build) / "netlists" / "tt_fresh" / "SDFHx1_ASAP7_75t_R.sp"
    netlist.write(path, netlist.extract(cell.name).text)
    group = [arc for arc in cell.arcs if arc.group == ("SE", "CLK", "setup_rising", "(D * !SI)")][0]
    (state,) = constraint.group_states(cell, group)
    arc_ = constraint.arc(cell, "tt_fresh", path, "setup_rising", "rise_constraint", state)
    job, _ = constraint.trial_job(arc_, 40.0, 40.0, 20.0, 60.0, settled=flat(arc_))
    assert "VD D 0 0.7\n" in job.deck and "VSI SI 0 0\n" in job.deck
    assert re.search(r"^VSE SE 0 PWL\(", job.deck, re.MULTILINE)
    assert arc_.name == "SDFHx1_ASAP7_75t_R/tt_fresh/SE_setup_rising_rise_constraint/D=1,SI=0"


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_scan_enable_setup_agrees_with_a_measured_pushout(build, table):
    """A second simulation in a side state: SE setup with D high and SI low, where a rising SE makes the flop
    capture SI's 0 and a falling one D's 1. Clock-to-QN, 0.3 ps on either side of the searched value, lies on
    either side of the reference plus 10 %."""
    cell = kitcell.read("SDFHx1_ASAP7_75t_R", "tt")
    path = Path(build) / "netlists" / "tt_fresh" / f"{cell.name}.sp"
    netlist.write(path, netlist.extract(cell.name).text)
    arc_ = constraint.arc(cell, "tt_fresh", path, "setup_rising", table, states.State("SE", (("D", 1), ("SI", 0))))
    measured = measured_pushouts(arc_, build)
    # Capturing SI's 0 raises QN, since QN is the inverse of what the multiplexer passes.
    edge = "rise" if table == "rise_constraint" else "fall"
    level = 0.35 + 0.0175 if edge == "rise" else 0.35 - 0.0175
    assert all(f"targ v(QN) val={level:g} {edge}=1 td=" in deck for *_, decks in measured.values() for deck in decks)
    agrees(measured)


def test_the_aged_sl_twins_setup_is_one_value_from_any_start(build):
    """Setup of a falling D of the SL twin at ten years, at a 5 ps D slew and a 320 ps CLK slew. Clock-to-QN sits
    near the reference plus 10 % from about -21 to -1 ps, so trials there pass and fail by a few millivolts, and
    without the guard band and the own reference the search from -5 ps ended at -6.11 ps and the search from -15 ps at -21.12 ps."""
    cell = kitcell.read("DFFHQNx1_ASAP7_75t_SL", "tt")
    path = aged_netlist(build, cell, "sl_shifts_10y.csv")
    arc_ = constraint.arc(cell, "tt_10y", path, "setup_rising", "fall_constraint")
    jobs = [constraint.PointSearch([arc_], 5.0, 320.0, start, 2.0, f"from {start:g} ps") for start in (-5.0, -15.0)]
    results = bench.run_jobs(jobs, build)
    first, second = (results[job.name]["value:0"] for job in jobs)
    assert abs(first - second) < constraint.RESOLUTION_PS
    assert all(results[job.name]["stepped:0"] for job in jobs)


class LinearSessions(StateSessions):
    """Trials whose margin rises 100 mV a picosecond through each state's value."""

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        self.by_state[arc_.state.label] += 1
        margin = float(np.clip(0.1 * (offset - self.values[arc_.state.label]), -RAIL, RAIL))
        return constraint.Trial(offset, margin > 0, margin)


@pytest.mark.parametrize("slopes", [(0.05, 0.08), (0.08, 0.05)], ids=["least first", "least second"])
@pytest.mark.parametrize("value, expected, single", [(10.24, 10.48, True), (10.26, 10.26, False)],
                         ids=["just inside", "just outside"])
def test_one_trial_decides_a_midpoint_within_half_the_limit(monkeypatch, slopes, value, expected, single):
    """The start is 10 ps, whose limit is 1 ps, so one trial decides where the least slope, 50 mV/ps, puts the
    crossing within 0.5 ps: 0.48 ps above the start for a value of 10.24 ps. For 10.26 ps it puts it 0.52 ps
    away, though the other slope would put it 0.33 ps away, and the two trials at the band's ends decide."""
    fake = LinearSessions({"D=0,SI=1": value})
    monkeypatch.setattr(constraint, "Sessions", fake)
    arcs = state_arcs((0,))
    results, _ = constraint.PointSearch(arcs, 40.0, 40.0, 10.0, 1.0, "point", refine.band(10.0), slopes={
        arcs[0].name: slopes}, reach=refine.limit(10.0) / 2).execute(None, None)
    assert results["decided:0"] == 1
    assert fake.by_state["D=0,SI=1"] == (1 if single else 3)
    assert results["value:0"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slopes", [(0.1, float("nan")), (0.0, 0.1), (0.1, 0.02), None],
                         ids=["missing", "zero", "shallow", "none"])
def test_a_midpoint_without_two_steep_slopes_takes_two_trials(monkeypatch, slopes):
    fake = LinearSessions({"D=0,SI=1": 10.2})
    monkeypatch.setattr(constraint, "Sessions", fake)
    arcs = state_arcs((0,))
    results, _ = constraint.PointSearch(arcs, 40.0, 40.0, 10.0, 1.0, "point", refine.band(10.0), slopes={
        arcs[0].name: slopes} if slopes else None, reach=0.5).execute(None, None)
    assert results["decided:0"] == 1 and fake.by_state["D=0,SI=1"] == 2
    assert results["value:0"] == pytest.approx(10.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_trial_in_each_state_takes_the_larger(monkeypatch, order):
    fake = LinearSessions({"D=0,SI=1": 10.2, "D=1,SI=0": 10.4})
    monkeypatch.setattr(constraint, "Sessions", fake)
    arcs = state_arcs(order)
    results, _ = constraint.PointSearch(arcs, 40.0, 40.0, 10.0, 1.0, "point", refine.band(10.0), slopes={
        arc_.name: (0.1, 0.1) for arc_ in arcs}, reach=0.5).execute(None, None)
    assert results["decided:0"] == 1 and results["value:0"] == pytest.approx(10.4)
    assert fake.by_state == {"D=0,SI=1": 1, "D=1,SI=0": 1}


class ReferenceSessions(FakeSessions):
    """Levels rising 6.7 mV a picosecond through 17.5 mV at 12.2 ps on the point's own reference run of 50 ps.
    The shared reference is 0.2 ps longer, which lifts every level by 10 mV, and each run asked for is kept."""

    def __init__(self):
        super().__init__(None)
        self.judged = []

    def reference(self, arc_, clock_slew, data_slew=constraint.REFERENCE_DATA_SLEW_PS, own=False):
        super().reference(arc_, clock_slew, data_slew)
        return 50.0 if own else 50.2

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        self.judged.append(reference)
        level = float(np.clip(0.0067 * (offset - 12.2) + BAND + 0.05 * (reference - 50.0), -RAIL, RAIL))
        return constraint.Trial(offset, level > BAND, level - BAND)


@pytest.mark.parametrize("own_states", [False, True], ids=["shared", "own"])
def test_h3_a_midpoint_beside_a_stepped_point_finds_its_miss(monkeypatch, own_states):
    """H3: the interpolation gives 10 ps, whose band is 9 to 11 ps, and the value on the own reference lies 2.2 ps
    above it. On the shared reference the crossing sits at 10.7 ps, inside the band. Judged on its own reference
    as its neighbour was, or searched because its upper trial passes within the detection band, the midpoint
    ends at 12.2 ps and misses."""
    fake = ReferenceSessions()
    monkeypatch.setattr(constraint, "Sessions", fake)
    arcs = state_arcs((0,))
    results, _ = constraint.PointSearch(arcs, 40.0, 40.0, 10.0, 1.0, "point", refine.band(10.0),
                                        own_states=[arcs[0].name] if own_states else ()).execute(None, None)
    assert refine.band(10.0) == (9.0, 11.0)
    assert results["decided:0"] == 0 and results["stepped:0"] == 1
    assert results["value:0"] == pytest.approx(12.2, abs=constraint.RESOLUTION_PS)
    assert results["stepped"] == [arcs[0].name]
    # Beside a stepped point every trial runs on the own reference; otherwise the two at the band's ends do not.
    assert set(fake.judged[:2]) == ({50.0} if own_states else {50.2})


@pytest.mark.parametrize("lower, decided", [(-0.029, True), (-0.027, False)])
def test_a_midpoint_whose_lower_trial_fails_within_the_band_is_searched(monkeypatch, lower, decided):
    """Levels beyond the guard band that step from the given margin below 10.5 ps to the upper rail above it: the
    lower trial at 9 ps decides only where it fails beyond the detection band of 28 mV."""

    class StepSessions(FakeSessions):
        def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
            self.sessions += 1
            margin = lower if offset < 10.5 else RAIL
            return constraint.Trial(offset, margin > 0, margin)

    fake = StepSessions(None)
    monkeypatch.setattr(constraint, "Sessions", fake)
    results, _ = constraint.PointSearch(state_arcs((0,)), 40.0, 40.0, 10.0, 1.0, "point", refine.band(10.0)).execute(
        None, None)
    assert results["decided:0"] == int(decided)
    if decided:
        assert 9.0 < results["value:0"] < 11.0
    else:
        assert results["value:0"] == pytest.approx(10.5, abs=constraint.RESOLUTION_PS)
