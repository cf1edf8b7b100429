"""Setup and hold of a flop's data pin against its clock, by bisection over the data edge's offset.

A trial is one short transient, judged by the output's level at a fixed time after the measured clock edge and
at the end, so a trial whose output never switches is an outcome and not an error (R1). The search of one table
point brackets the constraint from its neighbour's result, widens the bracket while both ends agree, and halves
it until it is narrower than the resolution. Offsets are signed, so negative constraints come out as they are
(R2). The points of a table are searched in one job, so that each can start from the one before it, and a point
given a start of its own, such as a refinement midpoint or an unseen point, can be a job by itself.
"""

import dataclasses
import time

import numpy as np

from . import bench, kit, liberty, ngspice, scenario

CHECKS = ("setup_rising", "hold_rising")
TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
# A trial passes when the right value is captured and clock-to-Q is at most this share above the reference.
PUSHOUT = 0.10
# The reference run puts the data edge this far from the clock edge, on the safe side.
REFERENCE_OFFSET_PS = 200.0
HALF_WIDTH_PS = 10.0
FIRST_HALF_WIDTH_PS = 200.0
MAX_DOUBLINGS = 4
RESOLUTION_PS = 0.1
POINT_LIMIT = 6000
# Time points of a trial and trials of a point, as run P of doc/results.md measured them; they only order the
# pool's jobs against the clock-to-Q sessions, whose cost is an estimate of time points too.
TRIAL_POINTS = 1200
TRIALS_PER_POINT = 12
# Breakpoints every 2 ps from the measured edges to the judging time. Elsewhere the step follows the clock-to-Q
# bench's rule; a 10 ps step alone stopped a hold trial with a time step too small while the data ramped.
WINDOW_STEP_PS = 2.0


class SearchError(bench.BenchError):
    """A search that broke a rule of the method: a bracket that never straddles, or a non-monotone outcome."""


@dataclasses.dataclass(frozen=True)
class Trial:
    offset: float  # ps, signed: positive on the side where the check passes
    passed: bool
    margin: float  # V past the half supply at the judging time, towards the expected output level


@dataclasses.dataclass(frozen=True)
class Found:
    value: float  # ps
    trials: int
    doublings: int


def search(judge, start, half_width):
    """The least offset at which judge(offset) passes, from a bracket of start ± half_width.

    The reference run counts as a passing trial at REFERENCE_OFFSET_PS in the monotonicity check.
    """
    trials = {}

    def run(offset):
        offset = round(offset, 4)
        if offset not in trials:
            trials[offset] = judge(offset)
        return trials[offset]

    low, high = start - half_width, start + half_width
    lower, upper = run(low), run(high)
    doublings = 0
    while lower.passed == upper.passed:
        if doublings == MAX_DOUBLINGS:
            outcome = "passed" if lower.passed else "failed"
            raise SearchError(f"the bracket {lower.offset:g} to {upper.offset:g} ps still {outcome} at both ends "
                              f"after {MAX_DOUBLINGS} doublings")
        width = 2 * (high - low)
        if lower.passed:
            high, upper = low, lower
            low = high - width
            lower = run(low)
        else:
            low, lower = high, upper
            high = low + width
            upper = run(high)
        doublings += 1
    if lower.passed:
        raise SearchError(f"non-monotone outcome: the trial at {lower.offset:g} ps passed and the one at "
                          f"{upper.offset:g} ps failed")
    while upper.offset - lower.offset >= RESOLUTION_PS:
        middle = run((lower.offset + upper.offset) / 2)
        if middle.passed:
            upper = middle
        else:
            lower = middle
    check_monotone(list(trials.values()) + [Trial(REFERENCE_OFFSET_PS, True, np.inf)])
    return Found(crossing(lower, upper), len(trials), doublings)


def check_monotone(trials):
    """Every failing trial must lie below every passing one."""
    ordered = sorted(trials, key=lambda trial: trial.offset)
    for below, above in zip(ordered, ordered[1:]):
        if below.passed and not above.passed:
            raise SearchError(f"non-monotone outcome: the trial at {below.offset:g} ps passed and the one at "
                              f"{above.offset:g} ps failed")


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


def timeline(check, data_edge, data_slew, clock_slew, load_ff, offset):
    """Edge times in ps of one trial: the clock and data waves as (time, level) pairs and the measured edges.

    The preparing clock edge stores the value that the measured edge must replace. For setup the data then
    makes the edge under test, offset before the measured clock edge. For hold the data first moves to the
    value the measured edge must capture, well outside the setup window, and makes the edge under test offset
    after the clock edge. Levels are 0 and 1.
    """
    if check not in CHECKS or data_edge not in ("rise", "fall"):
        raise bench.BenchError(f"no constraint bench for {check} {data_edge}")
    clock_ramp, data_ramp = clock_slew / 0.8, data_slew / 0.8
    gap = bench.SETTLING_TRANSITIONS * bench.expected_transition_ps(load_ff)
    new = 1 if data_edge == "rise" else 0
    prepare = gap
    clock_low = prepare + clock_ramp + gap + clock_ramp
    clock = [(0.0, 0), (prepare, 0), (prepare + clock_ramp, 1), (clock_low - clock_ramp, 1), (clock_low, 0)]
    if check == "setup_rising":
        captured = new
        clock_middle = clock_low + gap + max(clock_ramp / 2, data_ramp / 2 + offset)
        data_middle = clock_middle - offset
        data = [(0.0, 1 - new)]
    else:
        captured = 1 - new
        settled = clock_low + data_ramp + gap
        clock_middle = settled + max(clock_ramp / 2, data_ramp / 2 - offset)
        data_middle = clock_middle + offset
        data = [(0.0, new), (clock_low, new), (clock_low + data_ramp, 1 - new)]
    data_start = data_middle - data_ramp / 2
    data += [(data_start, 1 - new), (data_start + data_ramp, new)]
    clock_start = clock_middle - clock_ramp / 2
    clock += [(clock_start, 0), (clock_start + clock_ramp, 1)]
    return {"clock": clock, "data": data, "clock_start": clock_start, "clock_middle": clock_middle,
            "data_start": data_start, "data_end": data_start + data_ramp, "captured": captured, "gap": gap,
            "expected": bench.expected_transition_ps(load_ff)}


def _wave(points, vdd):
    return " ".join(f"{time:.4f}p {level * vdd:g}" for time, level in points)


def _grid(start, stop):
    steps = max(1, int(np.ceil((stop - start) / WINDOW_STEP_PS)))
    pairs = ["0 0"] + [f"{start + (stop - start) * step / steps:.4f}p {step % 2}u" for step in range(steps + 1)]
    return "\n".join("+ " + " ".join(pairs[first:first + 8]) for first in range(0, len(pairs), 8))


@dataclasses.dataclass
class Arc:
    """One constraint table of one cell at one corner, and what its trials need."""
    cell: str
    corner: str
    check: str
    table: str  # rise_constraint or fall_constraint
    pin: str  # the output whose level judges each trial
    output_edge_after_one: str  # the output's edge after the flop captures a 1
    load_ff: float
    fields: dict

    @property
    def data_edge(self):
        return TABLES[self.table]

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/{bench.DATA}_{self.check}_{self.table}"

    def output_edge(self, captured):
        if captured:
            return self.output_edge_after_one
        return "rise" if self.output_edge_after_one == "fall" else "fall"


def arc(cell, corner, netlist_path, check, table):
    process, parsed, fields = bench._common(cell, corner, netlist_path)
    kit_lib = kit.liberty_file(cell, scenario.split_corner(corner)[0])
    if check not in CHECKS or table not in TABLES:
        raise bench.BenchError(f"no constraint bench for {check} {table}")
    bench._arc(kit_lib, cell, (bench.DATA, bench.CLOCK, check))
    outputs = liberty.output_pins(kit_lib, cell)
    if len(outputs) != 1 or set(parsed.inputs(outputs)) != {bench.CLOCK, bench.DATA}:
        raise bench.BenchError(f"{cell}: the constraint bench drives CLK and D and judges one output, the cell has "
                               f"inputs {parsed.inputs(outputs)} and outputs {outputs}")
    return Arc(cell, corner, check, table, outputs[0],
               bench.captured_edge(kit_lib, cell, outputs[0]), bench._first_load(kit_lib, cell),
               fields | {"VDD": process.vdd})


def trial_job(arc_, data_slew, clock_slew, offset, reference_delay=None):
    """The session of one trial; without a reference delay, a run that measures clock-to-Q at the offset, which
    for the reference run is REFERENCE_OFFSET_PS."""
    reference = reference_delay is None
    times = timeline(arc_.check, arc_.data_edge, data_slew, clock_slew, arc_.load_ff, offset)
    vdd = arc_.fields["VDD"]
    if reference:
        judge = times["clock_middle"] + times["gap"]
    else:
        judge = times["clock_middle"] + (1 + PUSHOUT) * reference_delay
    stop = max(judge, times["data_end"]) + times["gap"]
    # The window starts at the measured clock edge, or earlier where the data edge comes first and close to it.
    window = min(times["clock_start"], max(times["data_start"], times["clock_start"] - times["expected"]))
    step = min(times["expected"] / bench.STEPS_PER_TRANSITION, bench.MAX_STEP_PS)
    deck = ngspice.render("constraint.sp", arc_.fields | {
        "RELATED": bench.CLOCK, "DATA": bench.DATA, "PIN": arc_.pin, "CHECK": arc_.check,
        "DATA_EDGE": arc_.data_edge, "OFFSET": f"{offset:.4f} ps",
        "CLOCK_WAVE": _wave(times["clock"], vdd), "DATA_WAVE": _wave(times["data"], vdd),
        "LOAD": f"{arc_.load_ff:g}", "GRID": _grid(window, judge),
        "POINT_LIMIT": POINT_LIMIT, "STEP": f"{step:.4f}p", "STOP": f"{stop:.4f}p", "JUDGE": f"{judge:.4f}p",
        "REFERENCE": int(reference), "HALF": f"{vdd / 2:g}", "CLOCK_START": f"{times['clock_start']:.4f}p",
        "OUTPUT_EDGE": arc_.output_edge(times["captured"]),
    })
    expect = ["points:trial", "judged", "final"] + (["delay"] if reference else [])
    label = f"{data_slew:g} ps on {bench.DATA}, {clock_slew:g} ps on {bench.CLOCK}, offset {offset:.4f} ps"
    job = bench.Job(f"{arc_.name} {label}", deck, expect, {"trial": f"offset {offset:.4f} ps"})
    return job, times


class TableSearch:
    """The searches of one constraint table, point after point, each trial a cached session.

    points holds (key, data slew, clock slew, start) in visiting order. A point without a start takes its
    bracket from the point before it, and the first such point of a job from ± FIRST_HALF_WIDTH_PS.
    """

    def __init__(self, arc_, points, name=None):
        self.arc = arc_
        self.points = list(points)
        self.name = name or arc_.name
        self.cost = float(len(self.points) * TRIALS_PER_POINT * TRIAL_POINTS)

    def execute(self, build, version):
        started, counter = time.monotonic(), {"ran": 0}
        results, previous = {}, None
        for key, data_slew, clock_slew, start in self.points:
            label = f"{data_slew:g} ps on {bench.DATA}, {clock_slew:g} ps on {bench.CLOCK}"
            try:
                reference = self._reference(build, version, data_slew, clock_slew, counter)

                def judge(offset):
                    return self._trial(build, version, data_slew, clock_slew, offset, reference, counter)

                if start is not None:
                    found = search(judge, start, HALF_WIDTH_PS)
                elif previous is None:
                    found = search(judge, 0.0, FIRST_HALF_WIDTH_PS)
                else:
                    found = search(judge, previous, HALF_WIDTH_PS)
            except (bench.BenchError, ngspice.SimulationError) as error:
                raise type(error)(f"at {label}: {error}") from None
            previous = found.value
            results |= {f"value:{key}": found.value, f"trials:{key}": found.trials + 1,
                        f"doublings:{key}": found.doublings, f"reference:{key}": reference}
        return results, (time.monotonic() - started if counter["ran"] else None)

    def _session(self, build, version, job, counter):
        results, seconds = bench.run_session(job, build, version)
        counter["ran"] += seconds is not None
        return results

    def _reference(self, build, version, data_slew, clock_slew, counter):
        job, times = trial_job(self.arc, data_slew, clock_slew, REFERENCE_OFFSET_PS)
        results = self._session(build, version, job, counter)
        if not _past_half(results["final"], self.arc, times):
            raise SearchError(f"the reference run with the data edge {REFERENCE_OFFSET_PS:g} ps from the clock edge "
                              f"did not capture the expected value")
        return results["delay"] * 1e12

    def _trial(self, build, version, data_slew, clock_slew, offset, reference, counter):
        job, times = trial_job(self.arc, data_slew, clock_slew, offset, reference)
        results = self._session(build, version, job, counter)
        margin = _margin(results["judged"], self.arc, times)
        return Trial(offset, margin > 0 and _past_half(results["final"], self.arc, times), margin)


def _margin(level, arc_, times):
    """Volts past the half supply towards the level that the output must reach."""
    half = arc_.fields["VDD"] / 2
    return level - half if arc_.output_edge(times["captured"]) == "rise" else half - level


def _past_half(level, arc_, times):
    return _margin(level, arc_, times) > 0


def grid_points(data_slews, clock_slews):
    """The points of a table search over a grid, in visiting order, keyed 'i:j'."""
    return [(f"{i}:{j}", data_slews[i], clock_slews[j], None)
            for i, j in visiting_order(len(data_slews), len(clock_slews))]


def table(results, data_slews, clock_slews):
    """Values and trial counts of a grid's search as arrays indexed [data slew][clock slew]."""
    shape = (len(data_slews), len(clock_slews))
    values, trials = np.empty(shape), np.zeros(shape, dtype=int)
    for i in range(shape[0]):
        for j in range(shape[1]):
            values[i, j] = results[f"value:{i}:{j}"]
            trials[i, j] = int(results[f"trials:{i}:{j}"])
    return values, trials
