"""Setup and hold of a data pin against its clock, found from the margins of short trials.

A trial is one short transient, judged by the output's level at a fixed time after the measured clock edge and
at the end, so a trial whose output never switches is an outcome and not an error (R1). Near the constraint the
judged level moves smoothly with the offset, so each search aims its trials where the margins say the crossing
lies and closes a bracket narrower than the resolution around it, and halves the bracket where the margins sit
on a rail. Offsets are signed, so negative constraints come out as they are (R2). A table is searched in one job,
each point starting from the values around it, and an aged table starts from the fresh table's values.
"""

import dataclasses
import functools
from pathlib import Path

import numpy as np

from . import bench, netlist, ngspice, states

CHECKS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising", "removal_rising")
# Recovery is timed as setup and removal as hold, with the asynchronous pin's release as the edge under test.
SETUP_LIKE = ("setup_rising", "setup_falling", "recovery_rising")
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
# A trial passes when the right value is captured and clock-to-Q is at most this share above the reference.
PUSHOUT = 0.10
# What judges a trial (R3). A flop captures with its clock-to-Q pushed out by at most PUSHOUT, after a recovery
# too, and a flop's removal keeps the output at the level that its clear or preset forced. A latch's setup
# holds the new value with D-to-Q pushed out by at most PUSHOUT against the transparent latch. A clock gate's
# enabled edge pulses with CLK-to-GCLK pushed out by at most PUSHOUT, held until CLK falls and as wide as the
# reference's pulse within PULSE_WIDTH_SHARE. Where the right result is no change, the output's peak
# excursion stays below GLITCH_SHARE of the supply, and the margin is that bound less the excursion (G3).
CAPTURE, TRANSPARENT, PULSE, GLITCH = "capture", "transparent", "pulse", "glitch"
GLITCH_SHARE = 0.10
PULSE_WIDTH_SHARE = 0.10
# The measured high phase of a clock-gate trial, in settling gaps, so that GCLK's pulse settles before CLK falls.
PULSE_HIGH_GAPS = 2
# The idle over which a settling run holds the preparing levels, from the idle study of doc/results.md, with
# the step free to grow to SETTLING_MAX_STEP_PS, and the time points that bound and estimate the run. The aged
# cells' constraints still drift by tenths of a picosecond from 30 ns to 1 us of idle, and move by at most
# 0.1 ps beyond 10 us.
SETTLED_IDLE_PS = 10e6
SETTLING_MAX_STEP_PS = 100e3
SETTLING_POINT_LIMIT = 6000
SETTLING_POINTS = 1000
# The slew of the preparing edges, which only bring the cell to its preparing levels before it settles.
PREPARING_SLEW_PS = 20.0
# A cell must meet its constraints after any idle. In the idle study of doc/results.md the shortest idle, 0.33 ns
# after the preparation, gave the larger value at every hold and removal point and at some setup and recovery
# points, so each trial runs from both starts and passes only where both pass. The start that the study found
# larger for the check runs first, and the other only where the first passes.
SHORT_IDLE_PS = 330.0
SETTLED, SHORT = "settled", "short idle"
HOLD_LIKE = ("hold_rising", "hold_falling", "removal_rising")
# The keys of a trial's timeline that are times in ps.
TIMES = ("clock_start", "clock_middle", "data_start", "data_middle", "data_end", "clock_end", "clock_fall")
# The reference run puts the data edge this far from the clock edge, on the safe side.
REFERENCE_OFFSET_PS = 200.0
# One reference run serves every data slew at a clock slew. Its clock-to-Q moved by at most 0.204 ps over data
# slews of 5 to 320 ps in run S5 of doc/results.md, which ran it at each.
REFERENCE_DATA_SLEW_PS = 5.0
RESOLUTION_PS = 0.1
# The two trials that close a bracket lie this far apart, inside the resolution.
CLOSING_PS = 0.09
# A margin this close to a rail, as a share of half the supply, carries no slope to aim by.
RAIL_SHARE = 0.9
# First step outwards from a point's start: from 0 ps for a table's first point, and from a start that no
# search has yet tried, an aged table's first point or a fresh table's second, 2 ps. Otherwise it is twice the
# previous point's distance from its start, bounded.
FIRST_SPREAD_PS = 20.0
BASE_SPREAD_PS = 2.0
SPREAD_BOUNDS_PS = (0.5, 20.0)
MAX_WIDENINGS = 10
# A trial passes only where its margin exceeds this share of the half supply, 17.5 mV at 0.7 V, and a point's
# value is the offset beyond which it does so for good. Judged at the margin's zero, a slow crossing moved with
# millivolts of reference error and a failing island inside the band decided the value (G6, H1, H2).
GUARD_SHARE = 0.05
# The trials of a point's search run on the shared reference, which may be 0.204 ps off its own, and in run
# P3 that moved every margin of G5's point by 10.2 to 10.6 mV. Where the margins stay within the guard band
# widened by this share of the half supply over more than STRETCH_PS of offset around the crossing, the point
# steps onto its own reference.
SHARED_REFERENCE_SHARE = 0.03
STRETCH_PS = 2.0
OWN_STEPS = 16
MAX_TRIALS = 40
POINT_LIMIT = 6000
# Time points of a trial and trials of a point, about what a CI sample build of this method measures; they only
# order the pool's jobs against the clock-to-Q sessions, whose cost is an estimate of time points too.
TRIAL_POINTS = 700
TRIALS_PER_POINT = 5
# Breakpoints every 3 ps from the measured edges to the judging time, and every 4 ps along each data ramp
# outside that window. Elsewhere the step may grow to the clock-to-Q bench's 10 ps. Without the ramp's
# breakpoints a hold trial of the sample stopped with a time step too small while its data made the preparing
# move over 400 ps.
WINDOW_STEP_PS = 3.0
RAMP_STEP_PS = 4.0


class SearchError(bench.BenchError):
    """A search that broke a rule of the method: no bracket within its limits, or a non-monotone outcome."""


@dataclasses.dataclass(frozen=True)
class Trial:
    offset: float  # ps, signed: positive on the side where the check passes
    passed: bool
    margin: float  # V past the half supply at the judging time, towards the expected output level


@dataclasses.dataclass(frozen=True)
class Found:
    value: float  # ps
    trials: int  # run by this search, not counting those it was given
    widenings: int
    slope: float  # V/ps of the margin across the last bracket, or nan where an end sat on a rail
    stepped: bool = False  # the value is the exit from the guard band found in steps on the point's own reference


def _live(trial, rail):
    """A trial whose margin agrees with its outcome and is off the rails, so that it tells how far the crossing is."""
    return trial.passed == (trial.margin > 0) and abs(trial.margin) < RAIL_SHARE * rail


def estimate(live, slope=None):
    """Where the margin crosses zero: inverse quadratic through the three live trials nearest to it, else a secant
    through two, else a step from one along the given slope; None where none of these is sound."""
    if len(live) >= 3:
        (x0, m0), (x1, m1), (x2, m2) = ((trial.offset, trial.margin) for trial in live[:3])
        if len({m0, m1, m2}) == 3:
            value = (x0 * m1 * m2 / ((m0 - m1) * (m0 - m2)) + x1 * m0 * m2 / ((m1 - m0) * (m1 - m2))
                     + x2 * m0 * m1 / ((m2 - m0) * (m2 - m1)))
            if min(x0, x1, x2) - 1.0 < value < max(x0, x1, x2) + 1.0:
                return value
    if len(live) >= 2:
        first, second = live[:2]
        rise = (second.margin - first.margin) / (second.offset - first.offset)
        if rise > 0:
            return first.offset - first.margin / rise
    if len(live) == 1 and slope is not None and slope > 0:
        return live[0].offset - live[0].margin / slope
    return None


def search(judge, start, spread, rail, slope=None, known=(), own=None):
    """The least offset beyond which judge(offset) passes for good, from a first trial at start, or from the known
    trials.

    rail is half the supply, and every trial's margin is taken beyond the guard band. The crossing comes from
    close(). Where the margins around it stay within the detection band over more than STRETCH_PS, or a pass lies
    below a failure within it, own() gives a judge on the point's own reference and the value is found by
    band_exit() on it. Without own, such a point is an error.
    """
    band = detection_band(rail)
    try:
        found, trials = close(judge, start, spread, rail, slope, known)
    except NonMonotone as error:
        if not (abs(error.below.margin) <= band and abs(error.above.margin) <= band):
            raise SearchError(str(error)) from None
        return _step(own, error.below.offset, rail, error.ran, error.trials)
    if smooth(found, trials.values(), band):
        return found
    return _step(own, found.value, rail, found.trials, trials.values())


def guard_band(rail):
    """The margin that a trial must exceed to pass, V."""
    return GUARD_SHARE * rail


def detection_band(rail):
    """The band around the guard band's edge within which margins on the shared reference may misplace the
    value, V."""
    return (GUARD_SHARE + SHARED_REFERENCE_SHARE) * rail


def smooth(found, trials, band):
    """Whether the margins around a crossing stay within the band over STRETCH_PS of offset or less, so that the
    crossing stands.

    On each side of the crossing the stretch ends at the nearest trial beyond the band, or where the margin's
    slope across the last bracket carries it out of the band, or at the farthest trial within it, whichever
    the trials allow. A trial within the band farther than STRETCH_PS from the crossing, or farther than a trial
    beyond the band, means the stretch is wider.
    """
    reach = band / found.slope if np.isfinite(found.slope) and found.slope > 0 else np.inf
    width = 0.0
    for direction in (1, -1):
        side = sorted(((direction * (trial.offset - found.value), trial) for trial in trials
                       if direction * (trial.offset - found.value) > 0), key=lambda pair: pair[0])
        extent, left = reach, False
        for distance, trial in side:
            if (trial.passed and trial.margin > band) if direction > 0 else trial.margin < -band:
                extent = distance if not left and not np.isfinite(reach) else min(extent, distance)
                left = True
            elif left or distance > STRETCH_PS:
                return False
            elif np.isfinite(reach):
                extent = max(extent, distance)
        width += extent
    return width <= STRETCH_PS


def _step(own, anchor, rail, ran, shared):
    if own is None:
        raise SearchError(f"the margins near {anchor:g} ps stay within the detection band, and this search has no "
                          f"reference of its own to find the exit from the guard band")
    band = detection_band(rail)
    within = [trial.offset for trial in shared if abs(trial.margin) <= band]
    edge = band_exit(own(), anchor, rail, max(within, default=anchor))
    return dataclasses.replace(edge, trials=edge.trials + ran)


def band_exit(judge, anchor, rail, reach=None):
    """The offset beyond which judge passes for good, stepping from the anchor towards the passing side, with
    judge on the point's own reference.

    The steps of STRETCH_PS go on until two in a row pass and the steps have passed reach, the highest offset of
    the shared reference's trials within the detection band, at most OWN_STEPS of them. A hump that passes for
    a step, or a failing island, below them is so passed over. The exit is then closed as a crossing between the
    last failing step and the next.
    """
    reach = anchor if reach is None else reach
    trials = {}

    def run(offset):
        offset = round(offset, 4)
        if offset not in trials:
            trials[offset] = judge(offset)
        return trials[offset]

    passed, last_failed = 0, anchor
    for step in range(OWN_STEPS + 1):
        if step == OWN_STEPS:
            raise SearchError(f"the margin did not pass the guard band of {guard_band(rail) * 1e3:.1f} mV for good "
                              f"within {OWN_STEPS} steps of {STRETCH_PS:g} ps from {anchor:g} ps")
        offset = anchor + step * STRETCH_PS
        if run(offset).passed:
            passed += 1
        else:
            passed, last_failed = 0, offset
        if passed >= 2 and offset - STRETCH_PS > reach:
            break
    edge, _ = close(judge, anchor, STRETCH_PS, rail,
                    known=[trial for offset, trial in trials.items() if offset >= round(last_failed, 4)])
    return Found(edge.value, len(trials) + edge.trials, edge.widenings, float("nan"), stepped=True)


class NonMonotone(SearchError):
    """A passing trial below a failing one."""

    def __init__(self, below, above, ran=0, trials=()):
        super().__init__(f"non-monotone outcome: the trial at {below.offset:g} ps passed and the one at "
                         f"{above.offset:g} ps failed")
        self.below, self.above, self.ran, self.trials = below, above, ran, trials


def close(judge, start, spread, rail, slope=None, known=()):
    """The crossing of judge's outcome, from a first trial at start, or from the known trials, and every trial.

    Where no bracket exists yet, a trial goes to the estimated crossing, or steps outwards from the nearest
    trial by spread, doubling each time; an estimate farther than four steps moves four steps and doubles the
    step too. Inside a bracket, trials go either side of the estimate until a
    failing and a passing trial lie closer than RESOLUTION_PS, and a bracket that has not halved in two trials
    is halved. The reference run counts as a passing trial at REFERENCE_OFFSET_PS in the monotonicity check,
    which every trial must pass.
    """
    trials = {round(trial.offset, 4): trial for trial in known}
    reference = Trial(REFERENCE_OFFSET_PS, True, np.inf)
    ran = 0

    def monotone():
        try:
            check_monotone(list(trials.values()) + [reference])
        except NonMonotone as error:
            error.ran, error.trials = ran, list(trials.values())
            raise

    def run(offset):
        nonlocal ran
        offset = round(offset, 4)
        if offset not in trials:
            if ran == MAX_TRIALS:
                raise SearchError(f"no bracket narrower than {RESOLUTION_PS:g} ps after {MAX_TRIALS} trials")
            trials[offset] = judge(offset)
            ran += 1
            monotone()

    if not trials:
        run(start)
    monotone()
    step, widenings, widths = spread, 0, []
    while True:
        lower = max((trial for trial in trials.values() if not trial.passed), key=lambda t: t.offset, default=None)
        upper = min((trial for trial in trials.values() if trial.passed), key=lambda t: t.offset, default=None)
        if lower and upper and upper.offset - lower.offset < RESOLUTION_PS:
            sound = _live(lower, rail) and _live(upper, rail)
            last = (upper.margin - lower.margin) / (upper.offset - lower.offset) if sound else float("nan")
            return Found(crossing(lower, upper), ran, widenings, last), trials
        live = sorted((trial for trial in trials.values() if _live(trial, rail)), key=lambda t: abs(t.margin))
        aim = estimate(live, slope)
        if lower and upper:
            run(_inside(lower, upper, aim, live, widths, rail))
            continue
        direction, nearest = (1, lower) if lower else (-1, upper)
        ahead = None
        if aim is not None and direction * (aim - nearest.offset) > -CLOSING_PS:
            ahead = direction * (aim - nearest.offset) + CLOSING_PS / 2
            if ahead <= 4 * step:
                run(nearest.offset + direction * max(ahead, CLOSING_PS))
                continue
        if widenings == MAX_WIDENINGS:
            outcome = "failed" if lower else "passed"
            raise SearchError(f"every trial {outcome} out to {nearest.offset:g} ps after {MAX_WIDENINGS} widenings")
        # An aim farther than four steps, from margins nearly flat, moves four steps and widens like a step.
        run(nearest.offset + direction * (step if ahead is None else 4 * step))
        step, widenings = 2 * step, widenings + 1


def _inside(lower, upper, aim, live, widths, rail):
    """The next trial inside the bracket: beside the estimate so as to close it, or by regula falsi."""
    widths.append(upper.offset - lower.offset)
    stalled = len(widths) >= 3 and widths[-1] > widths[-3] / 2
    if stalled:
        widths.clear()
    sides = {trial.passed for trial in live}
    if stalled or aim is None or sides != {True, False} or not lower.offset < aim < upper.offset:
        # Kept off the ends, so that margins on both rails halve the bracket.
        falling = lower.margin if lower.margin <= 0 else -rail
        share = 0.5 if stalled else min(max(-falling / (upper.margin - falling), 0.25), 0.75)
        return lower.offset + share * (upper.offset - lower.offset)
    if upper.offset - aim < CLOSING_PS:
        return upper.offset - CLOSING_PS
    if aim - lower.offset < CLOSING_PS:
        return lower.offset + CLOSING_PS
    if aim - lower.offset > upper.offset - aim:
        return aim - CLOSING_PS / 2
    return aim + CLOSING_PS / 2


def check_monotone(trials):
    """Every failing trial must lie below every passing one."""
    ordered = sorted(trials, key=lambda trial: trial.offset)
    for below, above in zip(ordered, ordered[1:]):
        if below.passed and not above.passed:
            raise NonMonotone(below, above)


def crossing(lower, upper):
    """Where the judged level crosses the half supply between the last failing and passing trials.

    Where the failing trial failed for another reason than its judged level, the passing end stands.
    """
    if lower.margin <= 0 < upper.margin and np.isfinite(upper.margin):
        return lower.offset + (upper.offset - lower.offset) * -lower.margin / (upper.margin - lower.margin)
    return upper.offset


def visiting_order(rows, columns):
    """Grid points row by row, every other row backwards, so that each point neighbours the one before it."""
    order = []
    for i in range(rows):
        columns_in_order = range(columns) if i % 2 == 0 else range(columns - 1, -1, -1)
        order += [(i, j) for j in columns_in_order]
    return order


def timeline(check, data_edge, data_slew, clock_slew, load_ff, offset, pulse=False):
    """Edge times in ps of one trial from the cell's settled state: the clock and data waves as (time, level)
    pairs and the measured edges.

    At the start every input holds its preparing level, and the cell holds the value that the measured edge must
    replace (preparation()). For setup the data makes the edge under test offset before the measured clock edge.
    For hold the data already holds the value that the measured edge must capture, and makes the edge under test
    offset after the clock edge. Levels are 0 and 1. A latch's checks take the falling edge, and a clock gate's
    trial, with pulse, lets the clock fall again PULSE_HIGH_GAPS settling gaps after its measured rise.
    """
    _check_kind(check, data_edge)
    if check.endswith("_falling"):
        return _latch_timeline(check, data_edge, data_slew, clock_slew, load_ff, offset)
    clock_ramp, data_ramp = clock_slew / 0.8, data_slew / 0.8
    gap = bench.SETTLING_TRANSITIONS * bench.expected_transition_ps(load_ff)
    new = 1 if data_edge == "rise" else 0
    if check in SETUP_LIKE:
        captured = new
        clock_middle = max(clock_ramp / 2, data_ramp / 2 + offset)
        data_middle = clock_middle - offset
    else:
        captured = 1 - new
        clock_middle = max(clock_ramp / 2, data_ramp / 2 - offset)
        data_middle = clock_middle + offset
    data_start = data_middle - data_ramp / 2
    data = [(0.0, 1 - new), (data_start, 1 - new), (data_start + data_ramp, new)]
    clock_start = clock_middle - clock_ramp / 2
    clock = [(0.0, 0), (clock_start, 0), (clock_start + clock_ramp, 1)]
    times = {"clock": clock, "data": data, "clock_start": clock_start, "clock_middle": clock_middle,
             "data_start": data_start, "data_end": data_start + data_ramp, "captured": captured, "gap": gap,
             "expected": bench.expected_transition_ps(load_ff), "clock_end": clock_start + clock_ramp}
    if pulse:
        fall = clock_start + clock_ramp + PULSE_HIGH_GAPS * gap
        clock += [(fall, 1), (fall + clock_ramp, 0)]
        times |= {"clock_fall": fall, "clock_end": fall + clock_ramp}
    return times


def _latch_timeline(check, data_edge, data_slew, clock_slew, load_ff, offset):
    """A latch's trial: the latch starts open, with the data at the level that it must first show, and the
    measured fall closes it. For setup the data makes the edge under test offset before the fall, and for hold
    offset after it, while the output must keep the level it showed."""
    clock_ramp, data_ramp = clock_slew / 0.8, data_slew / 0.8
    gap = bench.SETTLING_TRANSITIONS * bench.expected_transition_ps(load_ff)
    new = 1 if data_edge == "rise" else 0
    if check == "setup_falling":
        captured = new
        clock_middle = max(clock_ramp / 2, data_ramp / 2 + offset)
        data_middle = clock_middle - offset
    else:
        captured = 1 - new
        clock_middle = max(clock_ramp / 2, data_ramp / 2 - offset)
        data_middle = clock_middle + offset
    data_start = data_middle - data_ramp / 2
    data = [(0.0, 1 - new), (data_start, 1 - new), (data_start + data_ramp, new)]
    clock_start = clock_middle - clock_ramp / 2
    clock = [(0.0, 1), (clock_start, 1), (clock_start + clock_ramp, 0)]
    return {"clock": clock, "data": data, "clock_start": clock_start, "clock_middle": clock_middle,
            "data_start": data_start, "data_middle": data_middle, "data_end": data_start + data_ramp,
            "captured": captured, "gap": gap, "expected": bench.expected_transition_ps(load_ff),
            "clock_end": clock_start + clock_ramp}


def _check_kind(check, data_edge):
    if check not in CHECKS or data_edge not in ("rise", "fall"):
        raise bench.BenchError(f"no constraint bench for {check} {data_edge}")


def preparation(check, data_edge, load_ff):
    """The waves that bring a cell from its start with `uic` to the preparing levels of a check's trials, at
    PREPARING_SLEW_PS, and the time in ps at which they hold those levels.

    A flop's preparing clock edge stores the value that the measured edge must replace. For hold, recovery's
    twin removal included, the data then moves to the value that the measured edge must capture, well outside
    the setup window. A latch's preparing rise opens it with the data at the level that it must first show.
    """
    _check_kind(check, data_edge)
    ramp = PREPARING_SLEW_PS / 0.8
    gap = bench.SETTLING_TRANSITIONS * bench.expected_transition_ps(load_ff)
    new = 1 if data_edge == "rise" else 0
    if check.endswith("_falling"):
        return {"clock": [(0.0, 0), (gap, 0), (gap + ramp, 1)], "data": [(0.0, 1 - new)], "ready": gap + ramp}
    clock_low = gap + ramp + gap + ramp
    clock = [(0.0, 0), (gap, 0), (gap + ramp, 1), (clock_low - ramp, 1), (clock_low, 0)]
    if check in SETUP_LIKE:
        return {"clock": clock, "data": [(0.0, 1 - new)], "ready": clock_low}
    return {"clock": clock, "data": [(0.0, new), (clock_low, new), (clock_low + ramp, 1 - new)],
            "ready": clock_low + ramp}


def _after_preparation(times, prepared, idle):
    """A trial's timeline moved to follow the preparation and an idle of idle ps at the preparing levels."""
    shift = prepared["ready"] + idle
    moved = {name: value + shift for name, value in times.items() if name in TIMES}
    for wave in ("clock", "data"):
        moved[wave] = prepared[wave] + [(time + shift, level) for time, level in times[wave][1:]]
    return times | moved


def _wave(points, vdd):
    return " ".join(f"{time:.4f}p {level * vdd:g}" for time, level in points)


def _grid(window, ramps):
    """PWL corners of the breakpoint source: every WINDOW_STEP_PS over the window (start, stop) in ps, and every
    RAMP_STEP_PS along each (start, stop) ramp where it lies outside the window."""
    start, stop = window
    times = list(np.linspace(start, stop, max(1, int(np.ceil((stop - start) / WINDOW_STEP_PS))) + 1))
    for ramp_start, ramp_stop in ramps:
        steps = max(1, int(np.ceil((ramp_stop - ramp_start) / RAMP_STEP_PS)))
        times += [time for time in np.linspace(ramp_start, ramp_stop, steps + 1)
                  if not start - RAMP_STEP_PS / 2 < time < stop + RAMP_STEP_PS / 2]
    pairs = ["0 0"] + [f"{time:.4f}p {number % 2}u" for number, time in enumerate(sorted(times))]
    return "\n".join("+ " + " ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8))


@dataclasses.dataclass
class Arc:
    """One constraint table of one cell at one corner in one side state, and what its trials need."""
    cell: str
    corner: str
    check: str
    table: str  # rise_constraint or fall_constraint
    pin: str  # the output whose level judges each trial
    output_edge_after_one: str  # the output's edge after the cell stores a 1 from the constrained pin
    load_ff: float
    fields: dict
    state: states.State  # the constrained pin and the levels of the other data inputs
    criterion: str = CAPTURE

    @property
    def data_edge(self):
        return TABLES[self.table]

    @property
    def data(self):
        return self.state.pin

    @property
    def name(self):
        where = f"/{self.state.label}" if self.state.label else ""
        return f"{self.cell}/{self.corner}/{self.data}_{self.check}_{self.table}{where}"

    def output_edge(self, captured):
        if captured:
            return self.output_edge_after_one
        return "rise" if self.output_edge_after_one == "fall" else "fall"


def group_states(kit_cell, kit_arc):
    """The side states of a kit setup or hold group, which its `when` allows."""
    outputs = kit_cell.outputs
    if len(outputs) != 1:
        raise bench.BenchError(f"{kit_cell.name}: the constraint bench judges one output, the cell has {outputs}")
    try:
        return states.constraint_states(kit_cell, outputs[0], kit_arc.key[0], kit_arc.when, clock_after(kit_arc.key[2]))
    except states.StateError as error:
        raise bench.BenchError(str(error)) from None


def criterion(kit_cell, check, table, output_edge_after_one):
    """What judges the trials of a table: a flop's capture, a latch's transparent setup, a clock gate's pulse,
    or, where the right result is no change, the glitch bound."""
    kind = (kit_cell.state or {}).get("kind")
    if kind == "ff":
        return GLITCH if check == "removal_rising" else CAPTURE
    new = 1 if TABLES[table] == "rise" else 0
    captured = new if check in SETUP_LIKE else 1 - new
    if kind == "latch":
        return TRANSPARENT if check in SETUP_LIKE else GLITCH
    if kind == "statetable" and check in ("setup_rising", "hold_rising"):
        after = output_edge_after_one if captured else ("rise" if output_edge_after_one == "fall" else "fall")
        return PULSE if after == "rise" else GLITCH
    raise bench.BenchError(f"{kit_cell.name}: no constraint bench for {check} of a {kind or 'combinational'} cell")


def arc(kit_cell, corner, netlist_path, check, table, state=None):
    """The bench of one constraint table in one side state; without a state, that of D on a cell whose D setup
    group allows one state only."""
    process, parsed, fields = bench._common(kit_cell, corner, netlist_path)
    if check not in CHECKS or table not in TABLES:
        raise bench.BenchError(f"no constraint bench for {check} {table}")
    if state is None:
        unconditional = [kit_arc for kit_arc in kit_cell.arcs
                         if kit_arc.key == (bench.DATA, bench.CLOCK, check) and kit_arc.when is None]
        if not unconditional:
            raise bench.BenchError(f"{kit_cell.name}: the kit has no unconditional {bench.DATA} {check} group")
        found = group_states(kit_cell, unconditional[0])
        if len(found) != 1:
            raise bench.BenchError(f"{kit_cell.name}: {bench.DATA} {check} has {len(found)} side states; name one")
        state = found[0]
    kit_cell.arc((state.pin, bench.CLOCK, check))
    outputs = kit_cell.outputs
    if len(outputs) != 1:
        raise bench.BenchError(f"{kit_cell.name}: the constraint bench judges one output, the cell has {outputs}")
    bench._check_inputs(kit_cell, parsed, state, "constraint")
    edge = bench.captured_edge(kit_cell, outputs[0], state, clock_after(check))
    return Arc(kit_cell.name, corner, check, table, outputs[0], edge, kit_cell.first_load(),
               fields | {"VDD": process.vdd}, state, criterion(kit_cell, check, table, edge))


def clock_after(check):
    """The clock's level after the measured edge of a check."""
    return 0 if check.endswith("_falling") else 1


def trial_job(arc_, data_slew, clock_slew, offset, reference_delay=None, settled=None, idle=None):
    """The session of one trial; without a reference delay, a run that measures clock-to-Q at the offset, which
    for the reference run is REFERENCE_OFFSET_PS.

    A trial starts from settled, the node voltages of its arc's settling run. With idle instead, in ps, the
    deck prepares the cell itself and holds the preparing levels that long before the trial, as one deck.
    """
    if arc_.criterion != CAPTURE:
        return _latch_trial_job(arc_, data_slew, clock_slew, offset, reference_delay, settled, idle)
    reference = reference_delay is None
    times, opening = _start(arc_, _trial_times(arc_, data_slew, clock_slew, offset), settled, idle)
    vdd = arc_.fields["VDD"]
    if reference:
        judge = times["clock_middle"] + times["gap"]
    else:
        judge = times["clock_middle"] + (1 + PUSHOUT) * reference_delay
    stop = max(judge, times["data_end"]) + times["gap"]
    # The window starts at the measured clock edge, or earlier where the data edge comes first and close to it.
    window = min(times["clock_start"], max(times["data_start"], times["clock_start"] - times["expected"]))
    ramps = [(first[0], second[0]) for first, second in zip(times["data"], times["data"][1:]) if first[1] != second[1]]
    step = min(times["expected"] / bench.STEPS_PER_TRANSITION, bench.MAX_STEP_PS)
    # The grid runs to the end of the clock ramp, which at a slow clock lies after the judging time. Without it
    # the solver can fail on that ramp with a time step too small.
    grid_end = max(judge, times["clock_end"])
    deck = ngspice.render("constraint.sp", arc_.fields | opening | {
        "RELATED": bench.CLOCK, "DATA": arc_.data, "PIN": arc_.pin, "CHECK": arc_.check,
        "STATE": arc_.state.label or "no side input",
        "DATA_EDGE": arc_.data_edge, "OFFSET": f"{offset:.4f} ps",
        "CLOCK_WAVE": _wave(times["clock"], vdd), "DATA_WAVE": _wave(times["data"], vdd),
        "LOAD": f"{arc_.load_ff:g}", "GRID": _grid((window, grid_end), ramps),
        "POINT_LIMIT": POINT_LIMIT, "STEP": f"{step:.4f}p", "MAX_STEP": f"{bench.MAX_STEP_PS:g}p",
        "STOP": f"{stop:.4f}p", "JUDGE": f"{judge:.4f}p",
        "REFERENCE": int(reference), "HALF": f"{vdd / 2:g}", "CLOCK_START": f"{times['clock_start']:.4f}p",
        "OUTPUT_EDGE": arc_.output_edge(times["captured"]),
    })
    expect = ["points:trial", "judged", "final"] + (["delay"] if reference else [])
    job = bench.Job(_trial_name(arc_, data_slew, clock_slew, offset), deck, expect,
                    {"trial": f"offset {offset:.4f} ps"}, part="reference runs" if reference else "")
    return job, times


def _trial_name(arc_, data_slew, clock_slew, offset):
    return f"{arc_.name} {data_slew:g} ps on {arc_.data}, {clock_slew:g} ps on {bench.CLOCK}, offset {offset:.4f} ps"


def _trial_times(arc_, data_slew, clock_slew, offset):
    pulse = arc_.criterion in (PULSE, GLITCH) and arc_.check in ("setup_rising", "hold_rising")
    return timeline(arc_.check, arc_.data_edge, data_slew, clock_slew, arc_.load_ff, offset, pulse=pulse)


def _start(arc_, times, settled, idle):
    """A trial's timeline and the deck fields of its start: from the settled node voltages with `.ic`, or after
    the preparation and an idle in the same deck from `uic`."""
    if (settled is None) == (idle is None):
        raise bench.BenchError(f"{arc_.name}: a trial starts either from its arc's settled state or after an idle")
    vdd = arc_.fields["VDD"]
    if idle is not None:
        times = _after_preparation(times, preparation(arc_.check, arc_.data_edge, arc_.load_ff), idle)
        return times, {"SUPPLY": "PWL(0 0 20p {vdd})", "SIDES": bench.side_sources(arc_.state, vdd),
                       "START": "* The cell starts from uic and prepares itself in this deck.", "UIC": "uic"}
    held = "\n".join(f"V{pin} {pin} 0 {level * vdd:g}" for pin, level in arc_.state.sides)
    return times, {"SUPPLY": "{vdd}", "SIDES": held, "START": initial_conditions(arc_, settled), "UIC": ""}


def initial_conditions(arc_, settled):
    """The `.ic` lines of every node that a trial starts from; a node that the settling run did not give, or
    gave as no number, is an error."""
    nodes = start_nodes(arc_)
    missing = [node for node in nodes if node not in settled]
    garbled = [node for node in nodes if node in settled and not _finite(settled[node])]
    if missing or garbled:
        problems = ([f"no voltage for {', '.join(missing[:4])}"] if missing else []) + (
            [f"no number for {', '.join(garbled[:4])}"] if garbled else [])
        raise bench.BenchError(f"{arc_.name}: the settling run gave {' and '.join(problems)}")
    # Without uic, ngspice holds these nodes while it solves the devices' own nodes, which no .ic can name, and
    # then releases them. With uic it would start those at 0 V and pull the nodes beside them far off.
    return ("* The settled state from the table's settling run.\n"
            + "\n".join(f".ic v({node})={settled[node]:.9g}" for node in nodes))


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)


def start_nodes(arc_):
    """The nodes that a trial sets from the settling run: the output, which no source drives, and every node
    inside the cell."""
    path = Path(arc_.fields["NETLIST"])
    return [arc_.pin.lower()] + _internal_nodes(path, path.stat().st_mtime_ns, arc_.cell)


@functools.lru_cache(maxsize=64)
def _internal_nodes(path, modified, cell):
    try:
        return netlist.internal_nodes(path.read_text(), cell)
    except netlist.NetlistError as error:
        raise bench.BenchError(str(error)) from None


def _latch_trial_job(arc_, data_slew, clock_slew, offset, reference_delay=None, settled=None, idle=None):
    """The session of one trial of a latch, a clock gate or a flop's removal. A transparent setup is judged from
    the data edge, a pulse from the clock edge, and a glitch over the whole window from the first measured edge,
    which the transient follows for two settling gaps after the last edge."""
    reference = reference_delay is None
    times, opening = _start(arc_, _trial_times(arc_, data_slew, clock_slew, offset), settled, idle)
    vdd, gap = arc_.fields["VDD"], times["gap"]
    last = max(times["data_end"], times["clock_end"])
    start = {TRANSPARENT: times.get("data_middle"), PULSE: times["clock_middle"]}.get(arc_.criterion)
    if arc_.criterion == GLITCH:
        judge = last + gap
    elif reference:
        judge = start + gap
    else:
        judge = start + (1 + PUSHOUT) * reference_delay
    stop = max(judge, last) + gap
    window = min(times["clock_start"], times["data_start"])
    ramps = [(first[0], second[0]) for first, second in zip(times["data"], times["data"][1:]) if first[1] != second[1]]
    step = min(times["expected"] / bench.STEPS_PER_TRANSITION, bench.MAX_STEP_PS)
    measured = (bench.CLOCK, "rise", times["clock_start"]) if arc_.criterion != TRANSPARENT else (
        arc_.data, arc_.data_edge, times["data_start"])
    deck = ngspice.render("latch_constraint.sp", arc_.fields | opening | {
        "RELATED": bench.CLOCK, "DATA": arc_.data, "PIN": arc_.pin, "CHECK": arc_.check,
        "STATE": arc_.state.label or "no side input",
        "DATA_EDGE": arc_.data_edge, "OFFSET": f"{offset:.4f} ps",
        "CLOCK_WAVE": _wave(times["clock"], vdd), "DATA_WAVE": _wave(times["data"], vdd),
        "LOAD": f"{arc_.load_ff:g}", "GRID": _grid((window, max(judge, times["clock_end"] + times["expected"])), ramps),
        "POINT_LIMIT": POINT_LIMIT, "STEP": f"{step:.4f}p", "MAX_STEP": f"{bench.MAX_STEP_PS:g}p",
        "STOP": f"{stop:.4f}p", "JUDGE": f"{judge:.4f}p", "HELD_AT": f"{times.get('clock_fall', judge):.4f}p",
        "WINDOW": f"{window:.4f}p", "CLOCK_START": f"{times['clock_start']:.4f}p",
        "REFERENCE": int(reference and arc_.criterion != GLITCH), "HALF": f"{vdd / 2:g}",
        "FROM": measured[0], "FROM_EDGE": measured[1], "FROM_START": f"{measured[2]:.4f}p",
        "OUTPUT_EDGE": arc_.output_edge(times["captured"]),
    })
    expect = ["points:trial", "judged", "held", "highest", "lowest", "area", "final"] + (
        ["delay"] if reference and arc_.criterion != GLITCH else [])
    job = bench.Job(_trial_name(arc_, data_slew, clock_slew, offset), deck, expect,
                    {"trial": f"offset {offset:.4f} ps"}, part="reference runs" if reference else "")
    return job, times


def outcome(arc_, results, times, width=None):
    """Whether a trial passes by its arc's criterion, and its margin in V beyond the guard band: the level past
    the half supply at the judging time towards the level the output must reach, or for a glitch the bound less
    the peak excursion, less the guard band in both cases."""
    vdd = arc_.fields["VDD"]
    guard = guard_band(vdd / 2)
    if arc_.criterion == GLITCH:
        margin = GLITCH_SHARE * vdd - excursion(arc_, results, times) - guard
        return margin > 0, margin
    margin = _margin(results["judged"], arc_, times) - guard
    if arc_.criterion == PULSE:
        if width is None:
            raise SearchError(f"{arc_.name}: a pulse trial needs the reference run's pulse width")
        held = _past_half(results["held"], arc_, times)
        return margin > 0 and held and abs(pulse_width(results, vdd) - width) <= PULSE_WIDTH_SHARE * width, margin
    return margin > 0 and _past_half(results["final"], arc_, times), margin


def excursion(arc_, results, times):
    """The output's largest move in V from the rail that it must hold."""
    if arc_.output_edge(times["captured"]) == "rise":
        return arc_.fields["VDD"] - results["lowest"]
    return results["highest"]


def pulse_width(results, vdd):
    """The pulse's width in ps: the area under the output over the supply, which for straight edges is the
    width at the half supply."""
    return results["area"] / vdd * 1e12


def reference_slew(arc_, data_slew):
    """The data slew of the reference run that judges a point's trials: the point's own for a latch's setup,
    whose transparent D-to-Q follows the data slew, and REFERENCE_DATA_SLEW_PS for the others, whose
    reference delay starts at the clock edge."""
    return data_slew if arc_.criterion == TRANSPARENT else REFERENCE_DATA_SLEW_PS


def starts(arc_):
    """The two starts of an arc's trials, the one that the idle study found to give the larger value first: the
    short idle for hold and removal, the settled state for setup and recovery."""
    return (SHORT, SETTLED) if arc_.check in HOLD_LIKE else (SETTLED, SHORT)


def reference_job(arc_, clock_slew, data_slew=REFERENCE_DATA_SLEW_PS):
    """The reference run of a clock slew from the arc's first start, with the data edge REFERENCE_OFFSET_PS away,
    as a job of its own, and its timeline; at REFERENCE_DATA_SLEW_PS unless a point that steps onto its own
    reference asks for its own."""
    job = StartedTrial(arc_, data_slew, clock_slew, REFERENCE_OFFSET_PS, starts(arc_)[0])
    return job, _trial_times(arc_, data_slew, clock_slew, REFERENCE_OFFSET_PS)


class StartedTrial:
    """A trial's session as a job of its own from one start. From the settled state it runs its arc's settling
    run, or takes it from the cache, before it renders its deck, and its seconds are those of both."""

    def __init__(self, arc_, data_slew, clock_slew, offset, start, reference_delay=None):
        self.arc, self.data_slew, self.clock_slew = arc_, data_slew, clock_slew
        self.offset, self.start, self.reference_delay = offset, start, reference_delay
        self.name = f"{_trial_name(arc_, data_slew, clock_slew, offset)} from the {start}"
        self.cost = float(TRIAL_POINTS)
        self.part = "reference runs" if reference_delay is None else ""

    def execute(self, build, version):
        settling_seconds = None
        if self.start == SETTLED:
            settled, settling_seconds = settle(self.arc, build, version)
            begin = {"settled": settled}
        else:
            begin = {"idle": SHORT_IDLE_PS}
        job, _ = trial_job(self.arc, self.data_slew, self.clock_slew, self.offset, self.reference_delay, **begin)
        results, seconds = bench.run_session(job, build, version)
        if seconds is None and settling_seconds is None:
            return results, None
        return results, (seconds or 0.0) + (settling_seconds or 0.0)


def settling_job(arc_):
    """The settling run of an arc: the preparation from `uic`, and then the preparing levels held for
    SETTLED_IDLE_PS with the step free to grow, after which it prints the voltage of every node that a trial
    starts from."""
    prepared = preparation(arc_.check, arc_.data_edge, arc_.load_ff)
    vdd, nodes = arc_.fields["VDD"], start_nodes(arc_)
    # Breakpoints hold the step to the bench's bound through the preparing edges and one settling gap after them.
    steps = np.arange(0.0, prepared["ready"] + bench.SETTLING_TRANSITIONS * bench.expected_transition_ps(
        arc_.load_ff), bench.MAX_STEP_PS)
    pairs = ["0 0"] + [f"{time:.4f}p {number % 2}u" for number, time in enumerate(steps[1:])]
    finals = "\n".join(f'let final = "{node}"[last]\necho "result node:{node} = $&final"' for node in nodes)
    deck = ngspice.render("settling.sp", arc_.fields | {
        "RELATED": bench.CLOCK, "DATA": arc_.data, "PIN": arc_.pin, "CHECK": arc_.check,
        "SIDES": bench.side_sources(arc_.state, vdd), "STATE": arc_.state.label or "no side input",
        "DATA_EDGE": arc_.data_edge, "CLOCK_WAVE": _wave(prepared["clock"], vdd),
        "DATA_WAVE": _wave(prepared["data"], vdd), "LOAD": f"{arc_.load_ff:g}",
        "GRID": "\n".join("+ " + " ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8)),
        "IDLE": f"{SETTLED_IDLE_PS / 1000:g} ns", "POINT_LIMIT": SETTLING_POINT_LIMIT,
        "STEP": f"{min(bench.expected_transition_ps(arc_.load_ff) / bench.STEPS_PER_TRANSITION, bench.MAX_STEP_PS):.4f}p",
        "MAX_STEP": f"{SETTLING_MAX_STEP_PS:g}p", "STOP": f"{prepared['ready'] + SETTLED_IDLE_PS:.4f}p",
        "FINALS": finals,
    })
    return bench.Job(f"{arc_.name} settling run", deck, ["points:settle"] + [f"node:{node}" for node in nodes],
                     {"settle": "the settling run"}, float(SETTLING_POINTS), "settling runs")


def settled_levels(arc_, results):
    """The node voltages of a settling run's results, each node that a trial starts from present and a number."""
    levels = {name.removeprefix("node:"): value for name, value in results.items() if name.startswith("node:")}
    initial_conditions(arc_, levels)
    return levels


def settle(arc_, build, version):
    """The settled node voltages of an arc, from its settling run or the cache, and the run's seconds, None
    where the cache held it."""
    results, seconds = bench.run_session(settling_job(arc_), build, version)
    return settled_levels(arc_, results), seconds


class Sessions:
    """The trials of one job, each a cached session, with their count, time points and seconds. A trial runs
    from the arc's first start, and from its second only where the first passes, below the least offset at which
    the second has passed beyond the detection band."""

    def __init__(self, build, version, trial_part="grid trials"):
        self.build, self.version = build, version
        self.trial_part = trial_part
        self.references = {}  # (arc name, clock slew, data slew, start): clock-to-Q in ps
        self.widths = {}  # the same keys: a clock gate's pulse width in ps
        self.cleared = {}  # (arc name, data slew, clock slew, reference slew): ps
        self.reference_runs = 0
        self.time_points = []  # of each session in order
        self.seconds = 0.0
        self.spent = {}  # seconds by part of the cost table
        self.ran = False
        self.settled_states = {}  # arc name: node voltages of its settling run

    def _run(self, job, part):
        results, seconds = bench.run_session(job, self.build, self.version)
        self.time_points.append(int(results["points:trial"]))
        if seconds is not None:
            self.seconds += seconds
            self.spent[part] = self.spent.get(part, 0.0) + seconds
            self.ran = True
        return results

    def settled(self, arc_):
        """The settled node voltages of an arc, from one settling run a job, which counts in its seconds but not
        among its sessions."""
        if arc_.name not in self.settled_states:
            self.settled_states[arc_.name], seconds = settle(arc_, self.build, self.version)
            if seconds is not None:
                self.seconds += seconds
                self.spent["settling runs"] = self.spent.get("settling runs", 0.0) + seconds
                self.ran = True
        return self.settled_states[arc_.name]

    def begin(self, arc_, start):
        """The trial_job() arguments of a start."""
        return {"settled": self.settled(arc_)} if start == SETTLED else {"idle": SHORT_IDLE_PS}

    def reference(self, arc_, clock_slew, data_slew=REFERENCE_DATA_SLEW_PS, own=False, start=None):
        """Clock-to-Q with the data edge REFERENCE_OFFSET_PS away, run once per arc, clock slew, data slew and
        start, the arc's first where none is named: a latch's transparent D-to-Q, a clock gate's CLK-to-GCLK
        and pulse width, and 0 for a glitch-judged check, whose reference run must keep the output within the
        glitch bound less the guard band. own marks the reference at a point's own data slew."""
        start = start or starts(arc_)[0]
        key = (arc_.name, clock_slew, data_slew, start)
        if key not in self.references:
            job, times = trial_job(arc_, data_slew, clock_slew, REFERENCE_OFFSET_PS, **self.begin(arc_, start))
            results = self._run(job, "own references" if own else "reference runs")
            self.reference_runs += 1
            vdd = arc_.fields["VDD"]
            if arc_.criterion == GLITCH:
                moved = excursion(arc_, results, times)
                if moved >= GLITCH_SHARE * vdd - guard_band(vdd / 2):
                    raise SearchError(f"the output moved by {moved * 1e3:.1f} mV in the reference run from the "
                                      f"{start} with the data edge {REFERENCE_OFFSET_PS:g} ps from the clock edge")
                self.references[key] = 0.0
                return 0.0
            level = results["held"] if arc_.criterion == PULSE else results["final"]
            if not _past_half(level, arc_, times):
                raise SearchError(f"the reference run from the {start} with the data edge {REFERENCE_OFFSET_PS:g} ps "
                                  f"from the clock edge did not capture the expected value")
            self.references[key] = results["delay"] * 1e12
            if arc_.criterion == PULSE:
                self.widths[key] = pulse_width(results, vdd)
        return self.references[key]

    def judge(self, arc_, data_slew, clock_slew, reference, reference_slew=REFERENCE_DATA_SLEW_PS):
        width = self.widths.get((arc_.name, clock_slew, reference_slew, starts(arc_)[0]))
        return lambda offset: self.trial(arc_, data_slew, clock_slew, offset, reference, width, reference_slew)

    def own(self, arc_, data_slew, clock_slew):
        """The judge of a point on its own reference: a reference run at the point's own data slew."""
        return lambda: self.judge(arc_, data_slew, clock_slew, self.reference(arc_, clock_slew, data_slew, own=True),
                                  data_slew)

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None,
              reference_slew=REFERENCE_DATA_SLEW_PS):
        """A trial from both starts, judged on the references at reference_slew: the first start's, whose delay
        and width are given, and the second's. Its margin is the lesser of the two."""
        first, second = starts(arc_)
        tried = self._trial(arc_, data_slew, clock_slew, offset, reference, width, first)
        key = (arc_.name, data_slew, clock_slew, reference_slew)
        if not tried.passed or offset >= self.cleared.get(key, np.inf):
            return tried
        own = arc_.criterion != TRANSPARENT and reference_slew != REFERENCE_DATA_SLEW_PS
        other = self.reference(arc_, clock_slew, reference_slew, own, second)
        width = self.widths.get((arc_.name, clock_slew, reference_slew, second))
        also = self._trial(arc_, data_slew, clock_slew, offset, other, width, second)
        if also.passed and also.margin > detection_band(arc_.fields["VDD"] / 2):
            self.cleared[key] = min(offset, self.cleared.get(key, np.inf))
        return Trial(offset, also.passed, min(tried.margin, also.margin))

    def _trial(self, arc_, data_slew, clock_slew, offset, reference, width, start):
        job, times = trial_job(arc_, data_slew, clock_slew, offset, reference, **self.begin(arc_, start))
        results = self._run(job, self.trial_part)
        passed, margin = outcome(arc_, results, times, width)
        return Trial(offset, passed, margin)

    def counts(self):
        return len(self.time_points), sum(self.time_points), self.seconds

    def most_time_points(self, since):
        """The most time points of one session since the count of sessions given."""
        return max(self.time_points[since:], default=0)


def predict(values, rows, columns, i, j, previous):
    """A point's start from the points searched before it in visiting order, on log slews: along the first row
    from the row's last three points, and below it from the last three of its column, shifted by how far that
    extrapolation missed at the previous point of the row. Fewer points give a line or a constant."""
    if i == 0:
        step = 1 if previous[1] < j else -1
        near = [k for k in range(j - step, j - 4 * step, -step) if 0 <= k < len(columns)]
        return _extrapolate([np.log(columns[k]) for k in near], [values[0, k] for k in near], np.log(columns[j]))

    def down(column):
        near = list(range(i - 1, max(-1, i - 4), -1))
        return _extrapolate([np.log(rows[k]) for k in near], [values[k, column] for k in near], np.log(rows[i]))

    if previous[0] != i:
        return down(j)
    return down(j) + values[i, previous[1]] - down(previous[1])


def _extrapolate(xs, ys, x):
    """The Lagrange polynomial through the points (xs, ys) at x."""
    total = 0.0
    for k, (xk, yk) in enumerate(zip(xs, ys)):
        term = yk
        for m, xm in enumerate(xs):
            if m != k:
                term *= (x - xm) / (xk - xm)
        total += term
    return total


def spread_after(distance):
    """The first step of a point's search: twice the previous point's distance from its start, bounded."""
    low, high = SPREAD_BOUNDS_PS
    return min(max(2 * distance, low), high)


class TableSearch:
    """The search of one constraint table, point after point in visiting order, each trial a cached session.

    Without a base, each point starts where predict() puts it. With a base, the fresh table's search results,
    each point starts from the base's value plus the shift that predict() gives from the shifts found so far,
    and aims by the base's slope there.
    """

    def __init__(self, arc_, rows, columns, name=None, base=None, report=None):
        self.arc = arc_
        self.rows, self.columns = list(rows), list(columns)
        self.name = name or arc_.name
        self.base = base
        self.report = report
        self.cost = float(len(self.rows) * len(self.columns) * TRIALS_PER_POINT * TRIAL_POINTS)

    def execute(self, build, version):
        sessions = Sessions(build, version)
        order = visiting_order(len(self.rows), len(self.columns))
        values = np.full((len(self.rows), len(self.columns)), np.nan)
        base = None
        if self.base is not None:
            base = np.array([[self.base[f"value:{i}:{j}"] for j in range(len(self.columns))]
                             for i in range(len(self.rows))])
        results, previous, slope, distance = {}, None, None, None
        for number, (i, j) in enumerate(order, 1):
            data_slew, clock_slew = self.rows[i], self.columns[j]
            if base is None:
                start = 0.0 if previous is None else predict(values, self.rows, self.columns, i, j, previous)
                spread = {1: FIRST_SPREAD_PS, 2: BASE_SPREAD_PS}.get(number) or spread_after(distance)
            else:
                shift = 0.0 if previous is None else predict(values - base, self.rows, self.columns, i, j, previous)
                start = base[i, j] + shift
                spread = BASE_SPREAD_PS if previous is None else spread_after(distance)
                slope = self.base[f"slope:{i}:{j}"]
            before = sessions.counts()
            before_references = sessions.reference_runs
            try:
                reference_at = reference_slew(self.arc, data_slew)
                reference = sessions.reference(self.arc, clock_slew, reference_at)
                found = search(sessions.judge(self.arc, data_slew, clock_slew, reference, reference_at), start, spread,
                               self.arc.fields["VDD"] / 2, slope if slope is not None and np.isfinite(slope) else None,
                               own=sessions.own(self.arc, data_slew, clock_slew))
            except (bench.BenchError, ngspice.SimulationError) as error:
                raise type(error)(f"at {data_slew:g} ps on {self.arc.data}, {clock_slew:g} ps on {bench.CLOCK}: "
                                  f"{error}") from None
            values[i, j] = found.value
            previous, slope, distance = (i, j), found.slope, abs(found.value - start)
            results |= point_results(f"{i}:{j}", found, reference, sessions.reference_runs - before_references,
                                     before, sessions)
            if self.report and number * 10 // len(order) > (number - 1) * 10 // len(order):
                self.report(f"{self.name}: {number} of {len(order)} points")
        results["spent"] = sessions.spent
        return results, (sessions.seconds if sessions.ran else None)


def point_results(key, found, reference, references, before, sessions):
    """The results of one point: its value, its sessions (trials and the reference runs it counts) since the
    counts before, their time points, the most of one session, and seconds, the margin's slope across its
    last bracket, and whether it stepped onto its own reference."""
    after = sessions.counts()
    return {f"value:{key}": found.value, f"trials:{key}": after[0] - before[0], f"references:{key}": references,
            f"stepped:{key}": int(found.stepped),
            f"widenings:{key}": found.widenings, f"slope:{key}": found.slope, f"reference:{key}": reference,
            f"time_points:{key}": after[1] - before[1], f"most_time_points:{key}": sessions.most_time_points(before[0]),
            f"seconds:{key}": after[2] - before[2]}


def decision(first, second):
    """Whether the crossing lies between two trials, given in either order: the lower failed and the higher
    passed. Two trials on one side show a miss; a passing trial below a failing one is an error."""
    check_monotone([first, second])
    low, high = sorted((first, second), key=lambda trial: trial.offset)
    return not low.passed and high.passed


class PointSearch:
    """The search of one point of a table from a start of its own, such as an unseen point, or the check of a
    refinement midpoint. A table of several side states takes the largest value of its states. With a band,
    one trial at the start in each state where the neighbours' slopes allow, or else the two trials at its ends,
    decide whether the table's value lies inside, and only the states that can hold a value beyond the band are
    searched in full. A point that shares a state's reference run with
    others, as a refinement midpoint shares the grid's or its column's, does not count it among its trials. A
    midpoint beside a grid point that stepped onto its own reference judges that state on its own reference
    too (H3)."""

    def __init__(self, arcs, data_slew, clock_slew, start, spread, name, band=None, owned=None, slopes=None,
                 reach=None, own_states=()):
        self.arcs = list(arcs)
        self.data_slew, self.clock_slew = data_slew, clock_slew
        self.start, self.spread, self.band = start, spread, band
        self.name = name
        # the names of the arcs whose reference run this point counts; all where None
        self.owned = {arc_.name for arc_ in self.arcs} if owned is None else set(owned)
        # A midpoint's one-trial decision: the slopes that its two neighbours' searches ended with in each state,
        # and how far from the start the crossing may lie.
        self.slopes, self.reach = slopes or {}, reach
        self.own_states = set(own_states)
        self.cost = float(len(self.arcs) * TRIALS_PER_POINT * TRIAL_POINTS)

    def execute(self, build, version):
        sessions = Sessions(build, version, "refinement checks")
        rail = self.arcs[0].fields["VDD"] / 2
        try:
            shared = [arc_ for arc_ in self.arcs if arc_.name not in self.owned]
            for arc_ in shared:
                sessions.reference(arc_, self.clock_slew, reference_slew(arc_, self.data_slew))
            before, before_references = sessions.counts(), sessions.reference_runs
            references = {arc_.name: sessions.reference(arc_, self.clock_slew, reference_slew(arc_, self.data_slew))
                          for arc_ in self.arcs}

            def judge(arc_):
                if arc_.name in self.own_states:
                    return sessions.own(arc_, self.data_slew, self.clock_slew)()
                return sessions.judge(arc_, self.data_slew, self.clock_slew, references[arc_.name],
                                      reference_slew(arc_, self.data_slew))

            slopes, stepped = {}, set()

            def full(arcs, known):
                founds = [search(judge(arc_), self.start, self.spread, rail, known=known.get(arc_.name, ()),
                                 own=sessions.own(arc_, self.data_slew, self.clock_slew)) for arc_ in arcs]
                slopes.update({arc_.name: found.slope for arc_, found in zip(arcs, founds)})
                stepped.update(arc_.name for arc_, found in zip(arcs, founds) if found.stepped)
                return founds

            decided = False
            if self.band is None:
                found = worst_found(full(self.arcs, {}))
            else:
                found, decided = self._decide(judge, full, rail)
        except (bench.BenchError, ngspice.SimulationError) as error:
            raise type(error)(f"at {self.data_slew:g} ps on {self.arcs[0].data}, {self.clock_slew:g} ps on "
                              f"{bench.CLOCK}: {error}") from None
        stepped |= self.own_states
        found = dataclasses.replace(found, stepped=found.stepped or bool(self.own_states))
        results = point_results("0", found, max(references.values()), sessions.reference_runs - before_references,
                                before, sessions)
        results["decided:0"] = int(decided)
        results["slopes"] = slopes
        results["stepped"] = sorted(stepped)
        results["spent"] = sessions.spent
        return results, (sessions.seconds if sessions.ran else None)

    def _decide(self, judge, full, rail):
        """The point's value from one trial at the start in each state where its margin and the neighbours'
        slopes place the crossing within the reach, else from the two trials at the band's ends in each state
        where they suffice.

        A state whose trial at the upper end passes beyond the detection band has its value at or below that end,
        and one whose lower trial also fails beyond it has it inside. A state with either trial within the band
        may have its value misplaced by the shared reference, and is searched in full, as is any state that may
        hold a value above the band. Where no state is known to lie inside, or the states searched end at or
        below the band's upper end, every state is searched.
        """
        band = detection_band(rail)
        singles, placed = {}, []
        for arc_ in self.arcs:
            slopes = self.slopes.get(arc_.name)
            if self.reach is None or not steep(slopes, rail):
                break
            singles[arc_.name] = judge(arc_)(self.start)
            value = one_trial_crossing(singles[arc_.name], min(slopes), self.reach, rail)
            if value is None:
                break
            placed.append(Found(value, 1, 0, float("nan")))
        if placed and len(placed) == len(self.arcs):
            return worst_found(placed), True
        ends = {arc_.name: (judge(arc_)(self.band[0]), judge(arc_)(self.band[1])) for arc_ in self.arcs}

        def unsure_of(lower, upper):
            return not (upper.passed and upper.margin > band) or abs(lower.margin) <= band

        unsure = [arc_ for arc_ in self.arcs if unsure_of(*ends[arc_.name])]
        inside = [arc_ for arc_ in self.arcs if arc_ not in unsure and decision(*ends[arc_.name])]
        if not unsure and inside:
            return worst_found([Found(crossing(*ends[arc_.name]), 2, 0, float("nan")) for arc_ in inside]), True
        known = {name: pair + ((singles[name],) if name in singles else ()) for name, pair in ends.items()}
        searched = unsure or self.arcs
        found = worst_found(full(searched, known))
        rest = [arc_ for arc_ in self.arcs if arc_ not in searched]
        if rest and found.value <= self.band[1]:
            found = worst_found([found] + full(rest, known))
        return found, False


def steep(slopes, rail):
    """Whether both neighbours' searches ended with a slope at which the margin leaves the detection band within
    half of STRETCH_PS either side of the crossing, so that the point cannot step onto its own reference."""
    return (slopes is not None and len(slopes) == 2 and all(np.isfinite(slope) for slope in slopes)
            and min(slopes) * STRETCH_PS / 2 >= detection_band(rail))


def one_trial_crossing(trial, slope, reach, rail):
    """The crossing that one live trial and a slope place, or None where it may lie farther than the reach from
    the trial."""
    if not _live(trial, rail) or abs(trial.margin) / slope > reach:
        return None
    return trial.offset - trial.margin / slope


def worst_found(founds):
    """The search result of the largest value, the first of equal ones, with the trials and widenings of all."""
    largest = max(founds, key=lambda found: found.value)
    return dataclasses.replace(largest, trials=sum(found.trials for found in founds),
                               widenings=sum(found.widenings for found in founds))


def _margin(level, arc_, times):
    """Volts past the half supply towards the level that the output must reach."""
    half = arc_.fields["VDD"] / 2
    return level - half if arc_.output_edge(times["captured"]) == "rise" else half - level


def _past_half(level, arc_, times):
    return _margin(level, arc_, times) > 0


def table(results, data_slews, clock_slews):
    """Values and trial counts, reference runs included, of a grid's search as arrays [data slew][clock slew]."""
    shape = (len(data_slews), len(clock_slews))
    values, trials = np.empty(shape), np.zeros(shape, dtype=int)
    for i in range(shape[0]):
        for j in range(shape[1]):
            values[i, j] = results[f"value:{i}:{j}"]
            trials[i, j] = int(results[f"trials:{i}:{j}"])
    return values, trials
