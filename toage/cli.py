"""The toage command: stress, shifts, aged netlists, benches and per-cell Liberty for one scenario."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import io
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd

from . import (bench, compare, constraint, cost, kit, kitcell, liberty, margin, netlist, ngspice, pending, refine,
               scenario, shift, states, stress, threshold, unseen, verilog)

ERRORS = (scenario.ScenarioError, kit.KitError, netlist.NetlistError, stress.StressError, shift.ShiftError,
          threshold.ThresholdError, bench.BenchError, cost.CostError, unseen.UnseenError, margin.MarginError,
          ngspice.SimulationError, pending.PendingError, verilog.ViewError, ValueError, FileNotFoundError)

REFINEMENT_PREFIX = "plan:refinement:"
UNSEEN_PREFIX = "plan:unseen:"
# A table that signoff's arcs check found to miss, whose group stays out of the libraries until it passes.
ARCS_PREFIX = "plan:arcs:"


def run_label():
    """The run that made a file: the commit and the date."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=Path(__file__).parent).stdout.strip()
    except FileNotFoundError:
        commit = ""
    return f"commit {commit or 'unknown'}, {datetime.date.today().isoformat()}"


def _say(message):
    print(f"toage: {message}", flush=True)


def fresh_netlists(sc, build):
    texts = {cell: netlist.extract(cell).text for cell in sc.cells}
    for process in sc.processes:
        for cell, text in texts.items():
            netlist.write(Path(build) / "netlists" / f"{process}_fresh" / f"{cell}.sp", text)


def stress_tables(sc, build):
    """Stress runs at the tt models on the fresh netlist, whatever corners the scenario writes; one cell a worker."""
    stress.check_workload(sc)

    def one(cell):
        started = time.monotonic()
        fresh = Path(build) / "netlists" / "tt_fresh" / f"{cell}.sp"
        netlist.write(fresh, netlist.extract(cell).text)
        table = stress.run(sc, cell, fresh, Path(build) / "stress" / f"{cell}.csv", Path(build) / "runs" / "stress" / cell)
        _say(f"stress {cell}: {time.monotonic() - started:.0f} s")
        return table

    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.workers()) as pool:
        return dict(zip(sc.cells, pool.map(one, sc.cells)))


def thresholds(sc, build, flavours):
    """|Vth| of each flavour ({model: kit netlist}) at the stress temperature and supply, printed as measured."""
    measured = threshold.measure(flavours, sc.stress_temp, sc.stress_vdd, build)
    for model, value in sorted(measured.items()):
        _say(f"|Vth| of {model} at {sc.stress_temp:g} °C and {sc.stress_vdd:g} V: {value * 1e3:.1f} mV")
    return measured


def aged_netlists(sc, build, tables):
    flavours = {model: kit.netlist_file(cell) for cell, table in tables.items()
                for model in shift.jedec_flavours(table, sc.model)}
    measured = thresholds(sc, build, flavours) if flavours else None
    for cell, table in tables.items():
        parsed = netlist.extract(cell)
        by_lifetime = {label: shift.shifts(table, sc.model, sc.stress_temp, scenario.lifetime_seconds(label),
                                           thresholds=measured)
                       for label in sc.lifetimes}
        netlist.write(Path(build) / "stress" / f"{cell}.shifts.csv",
                      shift.as_table(by_lifetime, table).to_csv(index=False, float_format="%.6g"))
        for label, shifts in by_lifetime.items():
            text = netlist.aged_text(parsed, shifts)
            for process in sc.processes:
                netlist.write(Path(build) / "netlists" / f"{process}_{label}" / f"{cell}.sp", text)


@dataclasses.dataclass
class ConstraintTable:
    """One constraint table of one timing group of a cell at one corner: the largest value over the side states
    that the group's when allows, each state searched on its own, and, where refined, the refinement."""
    arcs: list  # constraint.Arc of each side state
    key: tuple  # the kit timing group (pin, related_pin, timing_type, when)
    rows: list  # data slews, ps
    columns: list  # clock slews, ps
    searches: list = dataclasses.field(default_factory=list)  # TableSearch of each state, shared among groups
    grid: np.ndarray = None  # the largest value over the states at each grid point
    points: list = dataclasses.field(default_factory=list)  # Point of each grid search and refinement check
    refinement: refine.Refinement = None
    # the margin's slope, V/ps, that each state's search ended with at each index point: {(arc name, row, column)}
    slopes: dict = dataclasses.field(default_factory=dict)
    # the (arc name, row, column) of each state's points that stepped onto their own reference
    stepped: set = dataclasses.field(default_factory=set)

    @property
    def arc(self):
        """The first state's bench, which names the cell, corner, check and table."""
        return self.arcs[0]

    @property
    def table_name(self):
        return liberty.table_name(self.key + (self.arc.table,))

    @property
    def name(self):
        return f"{self.arc.cell}/{self.arc.corner}/{self.table_name}"

    def most_time_points(self):
        return max((point.most_time_points for point in self.points), default=0)

    def midpoint_misses(self):
        """The worst midpoint miss left on each refined axis."""
        return [miss for miss in (self.refinement.worst if self.refinement else []) if miss is not None]

    def axes_and_values(self):
        if self.refinement is not None:
            return self.refinement.axes[0], self.refinement.axes[1], self.refinement.values()
        return self.rows, self.columns, self.grid.tolist()


@dataclasses.dataclass(frozen=True)
class Point:
    """A searched or decided constraint point and what it cost."""
    data_slew: float
    clock_slew: float
    value: float
    trials: int  # sessions, the reference runs that the point counts included
    references: int
    time_points: int
    most_time_points: int  # of one session
    seconds: float  # of the sessions that ran, not those from the cache
    first: bool  # the first point of a table's search
    refinement: str  # '' for a grid point, else 'decided' or 'searched'
    state: str = ""  # the side state of a grid point, such as 'SE=0,SI=1'; '' for a check of all states
    stepped: bool = False  # the value was found in steps on the point's own reference
    shared: bool = False  # a refinement check taken from the checks of its side states' own tables

    @classmethod
    def of(cls, results, key, data_slew, clock_slew, first=False, refinement="", state=""):
        return cls(data_slew, clock_slew, results[f"value:{key}"], int(results[f"trials:{key}"]),
                   int(results[f"references:{key}"]), int(results[f"time_points:{key}"]),
                   int(results[f"most_time_points:{key}"]), results[f"seconds:{key}"], first, refinement, state,
                   bool(results[f"stepped:{key}"]))


def constraint_grid(sc, kit_arc):
    """The constraint table's axes: on each, the scenario's sub-grid of the kit's index values or the kit's own.
    The related pin's axis (index_2) takes the scenario's related pin slews where it gives them."""
    axes = []
    for values, slews, name in zip(kit_arc.indices, (sc.constraint_slews, sc.constraint_related_slews or
                                                     sc.constraint_slews), ("constraint", "related pin")):
        if missing := [slew for slew in slews if not np.any(np.isclose(values, slew))]:
            raise bench.BenchError(f"{name} slews {missing} ps are not index values of the kit's {kit_arc.key}")
        axes.append(list(slews or values))
    return tuple(axes)


def criterion_text(kind, asynchronous=False):
    """The library comment's sentences on what judges a constraint trial of a flop, latch or clock gate, and of
    a flop's recovery and removal where it has a clear or preset."""
    pushout, away = f"{constraint.PUSHOUT * 100:g} %", f"{constraint.REFERENCE_OFFSET_PS:g} ps"
    glitch = (f"the output's peak excursion from the level it must keep stays below "
              f"{constraint.GLITCH_SHARE * 100:g} % of the supply, and a trial's margin is that bound less the "
              f"excursion")
    combinational = ("A combinational arc's related pin rises and then falls with the other inputs at each level "
                     "at which it moves the output. Where no steady level lets the output make an edge that a "
                     "timing group's when asks for, the other inputs first hold levels that store the value it "
                     "needs and take the group's while the related pin is high. ")
    if kind == "latch":
        return (f"Setup of the latch's data input is the least signed offset of its edge before the falling clock "
                f"edge at which the latch holds the new value with D-to-Q at most {pushout} above that of a "
                f"reference run with the data edge {away} before the clock edge at the point's own data slew, "
                f"judged by the output's level at that time. Hold is the least offset after the falling edge at "
                f"which {glitch}. The lightest load of the cell's delay tables is on the output. " + combinational)
    if kind == "statetable":
        return (f"Setup and hold of an enable input are the least signed offsets of its edge from the rising clock "
                f"edge at which the gate does what the edge asks. Where it enables the gate, GCLK pulses with "
                f"CLK-to-GCLK at most {pushout} above that of a reference run with the enable edge {away} away, "
                f"judged by GCLK's level at that time, stays above half the supply until CLK falls, and has a "
                f"width, its area over the supply, within {constraint.PULSE_WIDTH_SHARE * 100:g} % of the "
                f"reference's. Where the right result is no pulse, {glitch}. CLK falls "
                f"{constraint.PULSE_HIGH_GAPS} settling gaps after its measured rise. The lightest load of the "
                f"cell's delay tables is on the output. One reference run at a "
                f"{constraint.REFERENCE_DATA_SLEW_PS:g} ps enable slew serves each clock slew. " + combinational)
    text = (f"Setup and hold of a data input are the least signed offsets of its edge from the clock edge at "
            f"which the flop captures the right value with clock-to-Q at most {pushout} "
            f"above that of a reference run with the data edge {away} away, judged by the output's "
            f"level at that time, with the lightest load of the cell's delay tables on the output. One reference "
            f"run at a {constraint.REFERENCE_DATA_SLEW_PS:g} ps data slew serves each clock slew. ")
    if asynchronous:
        text += (f"Recovery is the least offset of a clear or preset pin's release before the clock edge at which "
                 f"the flop captures by the same rule. Removal is the least offset of the release after the clock "
                 f"edge at which {glitch}, the output keeping the level that the pin forced. Preset and clear "
                 f"arcs are benched as combinational ones, and only the edges of the related pin that move the "
                 f"output are measured. " + combinational)
    return text


def constraint_comment(kind="ff", asynchronous=False):
    return (criterion_text(kind, asynchronous) + f"Breakpoints "
            f"every {constraint.WINDOW_STEP_PS:g} ps run from the measured edges to that time and every "
            f"{constraint.RAMP_STEP_PS:g} ps along each data ramp outside that window, and elsewhere the step "
            f"may grow to {bench.MAX_STEP_PS:g} ps. Each search aims its trials where the margins of the judged "
            f"level place the crossing, starting from a prediction off the points searched before it, or for an "
            f"aged table from the fresh value plus the predicted shift. It ends when a failing and a passing "
            f"trial lie less than {constraint.RESOLUTION_PS:g} ps apart, and the value is interpolated between "
            f"them. A trial passes only where its margin exceeds a guard band of "
            f"{constraint.GUARD_SHARE * 100:g} % of the half supply, so that a glitch-judged trial's effective bound "
            f"is an excursion of {(constraint.GLITCH_SHARE - constraint.GUARD_SHARE / 2) * 100:g} % of the supply, "
            f"and the value is the offset beyond which the margin exceeds the guard band for good. Where the "
            f"margins stay within a detection band {constraint.SHARED_REFERENCE_SHARE * 100:g} % of the half supply "
            f"wider over more than {constraint.STRETCH_PS:g} ps of offset around that value, the point steps "
            f"towards the passing side in {constraint.STRETCH_PS:g} ps steps on a reference run of its own at its "
            f"own data slew until two steps in a row pass, and takes the exit found there. The other data inputs hold the levels that a timing group's when states, and a group without "
            f"one takes the largest value of the side states in which its pin decides what the flop captures. "
            f"Clock-to-Q is that of the slowest side state at each point and output edge.")


def stepped_text(tables):
    """The library comment's sentence that names each point of the written tables that stepped onto its own
    reference."""
    named = []
    for table in tables:
        rows, columns, _ = table.axes_and_values()
        named += [f"{table.table_name} at {point.data_slew:g} and {point.clock_slew:g} ps"
                  + (f" in state {point.state}" if point.state else "")
                  for point in table.points if point.stepped and point.data_slew in rows and point.clock_slew in columns]
    if not named:
        return "No constraint point of this library stepped onto its own reference."
    return f"Points that stepped onto their own reference: {'; '.join(named)}."


class ConstraintFlow:
    """Each constraint table's searches and midpoint refinement as a chain of its own on the pool, so that no
    core waits for the slowest table of a phase. A state's fresh search runs first, then the aged search that
    starts from it, and a table's refinement once its states' searches are done.

    A refinement round checks every needed point of its table, each as a job of its own: a midpoint by a
    decision, searched in full only where it shows a miss, and a grid point that holds only a decision by a
    search from its decided value. Reference runs at a new clock slew run first, one for each state's column,
    and the first point that needs one counts it.

    A group without a when, such as the scan flop's D setup, takes the largest value of side states that
    groups with a when refine on their own. Its refinement waits for theirs and takes each check that their
    checks at the same point settle, so that only the rest run. Two tables of one state refine once."""

    def __init__(self, pool, tables, searches, fresh_of, results, refinement=True):
        self.pool, self.results, self.refinement = pool, results, refinement
        self.searches, self.fresh_of = list(searches), fresh_of
        self.after, self.tables_of = {}, {}
        for search in self.searches:
            if (base := fresh_of(search)) is not None:
                self.after.setdefault(base.name, []).append(search)
        for table in tables:
            for search in table.searches:
                self.tables_of.setdefault(search.name, []).append(table)
        self.referenced = {}
        for table in tables:
            for arc_ in table.arcs:
                self.referenced.setdefault(arc_.name, set()).update(table.columns)
        self.rounds = {}
        # the tables of one state whose checks each table may take, and their checks by (arc name, row, column)
        self.feeders = {}
        for number, table in enumerate(tables):
            names = {arc_.name for arc_ in table.arcs}
            self.feeders[id(table)] = [other for other_number, other in enumerate(tables)
                                       if len(other.arcs) == 1 and other is not table and other.arcs[0].name in names
                                       and (len(table.arcs) > 1 or other_number < number)]
        self.checks, self.finished, self.waiting = {}, set(), []

    def start(self):
        # The longest chains start first: fresh searches, then aged ones, then the short rounds of refinement,
        # and the delay and capacitance sessions fill the cores that these leave free.
        for search in self.searches:
            if self.fresh_of(search) is None:
                self.pool.submit([search], self._searched(search), priority=3)

    def _searched(self, search):
        def then(found, _):
            self.results[search.name] = found[search.name]
            for aged in self.after.get(search.name, []):
                aged.base = found[search.name]
                self.pool.submit([aged], self._searched(aged), priority=2)
            for table in self.tables_of.get(search.name, []):
                if all(other.name in self.results for other in table.searches):
                    take_grid(table, self.results)
                    if self.refinement:
                        table.refinement = refine.Refinement(table.rows, table.columns, table.grid.tolist())
                        self.waiting.append(table)
                        self._release()
        return then

    def _release(self):
        """Refine each waiting table whose feeders have finished."""
        ready = [table for table in self.waiting
                 if all(id(feeder) in self.finished for feeder in self.feeders[id(table)])]
        self.waiting = [table for table in self.waiting if all(table is not other for other in ready)]
        for table in ready:
            self._step(table)

    def _shared(self, table, point, kind, start):
        """The check that the table's feeders settle at a point, recorded as the table's own, or False."""
        if not self.feeders[id(table)]:
            return False
        checks = [self.checks.get((arc_.name, *point)) for arc_ in table.arcs]
        if any(check is None for check in checks) or (taken := refine.shared(checks, kind, start)) is None:
            return False
        check, decided = taken
        table.refinement.record(point, check.value, decided)
        table.slopes |= {(arc_.name, *point): other.slope for arc_, other in zip(table.arcs, checks)}
        table.stepped |= {(arc_.name, *point) for arc_, other in zip(table.arcs, checks) if other.stepped}
        table.points.append(Point(*point, check.value, 0, 0, 0, 0, 0.0, False, "decided" if decided else "searched",
                                  stepped=check.stepped, shared=True))
        return True

    def _step(self, table):
        while not table.refinement.done and not table.refinement.needed():
            table.refinement.advance()
        if table.refinement.done:
            self.finished.add(id(table))
            self._release()
            return
        number = self.rounds[id(table)] = self.rounds.get(id(table), 0) + 1
        jobs, references, owners = [], [], {}
        for (row, column), kind in table.refinement.needed():
            start = table.refinement.estimate((row, column))
            if self._shared(table, (row, column), kind, start):
                continue
            # A latch's setup takes the reference run of each point's data slew, which the point counts.
            owned = [arc_ for arc_ in table.arcs if column not in self.referenced[arc_.name]
                     or arc_.criterion == constraint.TRANSPARENT]
            for arc_ in owned:
                if arc_.criterion == constraint.TRANSPARENT:
                    continue
                self.referenced[arc_.name].add(column)
                references.append(constraint.reference_job(arc_, column)[0])
                owners.setdefault((row, column), []).append(references[-1].name)
            band = refine.band(start) if kind == "decide" else None
            spread = refine.limit(start) if kind == "decide" else constraint.SPREAD_BOUNDS_PS[0]
            slopes, reach, own_states = {}, None, []
            if kind == "decide":
                ends = table.refinement.ends((row, column))
                slopes = {arc_.name: tuple(table.slopes.get((arc_.name, *end), float("nan")) for end in ends)
                          for arc_ in table.arcs}
                reach = refine.limit(start) / 2
                own_states = [arc_.name for arc_ in table.arcs
                              if any((arc_.name, *end) in table.stepped for end in ends)]
            jobs.append((row, column, band, constraint.PointSearch(
                table.arcs, row, column, start, spread, f"{table.name}/refinement {number} at {row:g}:{column:g}",
                band, [arc_.name for arc_ in owned], slopes, reach, own_states)))
        if not jobs:
            self._step(table)
            return

        def record(found, spent):
            for row, column, band, job in jobs:
                decided = bool(found[job.name]["decided:0"])
                point = Point.of(found[job.name], "0", row, column, refinement="decided" if decided else "searched")
                extra = sum(spent.get(name) or 0.0 for name in owners.get((row, column), []))
                table.refinement.record((row, column), point.value, decided)
                table.slopes |= {(name, row, column): slope for name, slope in found[job.name]["slopes"].items()}
                table.stepped |= {(name, row, column) for name in found[job.name]["stepped"]}
                table.points.append(dataclasses.replace(point, seconds=point.seconds + extra))
                if len(table.arcs) == 1:
                    low, high = band if decided else (point.value, point.value)
                    self.checks[(table.arc.name, row, column)] = refine.Check(
                        point.value, low, high, point.stepped,
                        found[job.name]["slopes"].get(table.arc.name, float("nan")))
            self._step(table)

        self.pool.submit(references, lambda _, spent: self.pool.submit(
            [job for *_, job in jobs], lambda found, __: record(found, spent), priority=1), priority=1)


def constraint_report(tables):
    """Each searched or decided point of a cell's constraint tables, with its cost, as CSV text. A grid point
    names its side state, and a point that several groups share stands under each. A state such as
    'SE=0,SI=1' holds a comma, so the fields are quoted where they need it."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["pin", "check", "table", "when", "state", "data_slew_ps", "clock_slew_ps", "value_ps", "trials",
                     "references", "time_points", "most_time_points", "refinement", "stepped", "shared"])
    for table in tables:
        for point in table.points:
            writer.writerow([table.key[0], table.arc.check, table.arc.table, table.key[3], point.state,
                             f"{point.data_slew:g}", f"{point.clock_slew:g}", f"{point.value:.4f}", point.trials,
                             point.references, point.time_points, point.most_time_points,
                             point.refinement or "grid", int(point.stepped), int(point.shared)])
    return text.getvalue()


def table_summary(tables):
    """Each constraint table's most time points of one trial and, where refined, the worst midpoint miss left
    on each axis, as CSV text."""
    lines = ["table,points,most_time_points,axis,interval_low_ps,interval_high_ps,at_ps,miss_ps,share"]
    for table in tables:
        head = f"{table.table_name},{len(table.points)},{table.most_time_points()}"
        lines += [f"{head},index_{miss.axis + 1},{miss.interval[0]:g},{miss.interval[1]:g},{miss.at:g},"
                  f"{miss.error:.4f},{miss.share:.4f}" for miss in table.midpoint_misses()] or [f"{head},,,,,,"]
    return "\n".join(lines) + "\n"


def table_line(table):
    """A table's most time points of one trial and its worst midpoint miss on each refined axis."""
    text = f"{table.name}: at most {table.most_time_points()} time points a trial"
    for miss in table.midpoint_misses():
        text += (f"; worst midpoint on index_{miss.axis + 1} {miss.error:.2f} ps, {miss.share:.2f} of its limit, "
                 f"between {miss.interval[0]:g} and {miss.interval[1]:g} ps at {miss.at:g} ps")
    return text


def row_name(scenario_name, table):
    return f"{REFINEMENT_PREFIX}{scenario_name}:{table.arc.corner}:{table.arc.cell}:{table.table_name}"


def unrefined(tables, scenario_name, pending_path=None):
    """The tables that still miss after refinement, which are left out of the libraries. Each must stand in the
    pending list under its row_name(); a table that misses without a row, or a row of the scenario that names
    no table that misses, is an error."""
    missing = {row_name(scenario_name, table): table for table in tables
               if table.refinement is not None and table.refinement.still_misses()}
    if not missing and pending_path is None:
        return []
    rows = {REFINEMENT_PREFIX + ":".join(name): number
            for name, number in pending.read(pending_path, REFINEMENT_PREFIX).items()
            if name[0] == scenario_name} if pending_path is not None else {}
    problems = []
    for name, table in missing.items():
        if name not in rows:
            worst = max(table.refinement.still_misses(), key=lambda miss: miss.share)
            problems.append(f"{name} is missing from {pending_path or 'the pending list, which was not given'}: the "
                            f"table still misses after refinement by {worst.error:.2f} ps at the midpoint of "
                            f"{worst.interval[0]:g} and {worst.interval[1]:g} ps on index_{worst.axis + 1}, at "
                            f"{worst.at:g} ps")
    for name, number in rows.items():
        if name not in missing:
            problems.append(f"{pending_path}:{number}: {name} is stale: that table no longer misses, or is not built")
    if problems:
        raise bench.BenchError("; ".join(problems))
    return list(missing.values())


def cost_line(name, points):
    """Trials a point, reference runs included, time points a trial and session seconds a point."""
    trials = np.array([point.trials for point in points])
    later = [point.trials for point in points if not point.first]
    seconds = sum(point.seconds for point in points)
    return (f"{name}: {len(points)} points, {trials.mean():.2f} trials a point on average and at most {trials.max()}"
            f"{f' ({max(later)} after the first of each table)' if later and len(later) < len(points) else ''}, "
            f"{sum(point.time_points for point in points) / trials.sum():.0f} time points a trial, "
            f"{seconds / len(points):.2f} s of simulation a point")


def search_points(search, results):
    """A state's grid points from its search's results, in visiting order."""
    order = constraint.visiting_order(len(search.rows), len(search.columns))
    return [Point.of(results, f"{i}:{j}", search.rows[i], search.columns[j], first=(i, j) == order[0],
                     state=search.arc.state.label) for i, j in order]


def take_grid(table, results):
    """A table's grid from its states' searches: the largest value at each point, and every state's points."""
    values = [constraint.table(results[search.name], table.rows, table.columns)[0] for search in table.searches]
    table.grid = np.max(values, axis=0)
    table.points = [point for search in table.searches for point in search_points(search, results[search.name])]
    table.slopes = {(search.arc.name, row, column): results[search.name][f"slope:{i}:{j}"]
                    for search in table.searches for i, row in enumerate(table.rows)
                    for j, column in enumerate(table.columns)}
    table.stepped = {(search.arc.name, row, column) for search in table.searches for i, row in enumerate(table.rows)
                     for j, column in enumerate(table.columns) if results[search.name][f"stepped:{i}:{j}"]}


def search_key(arc_, rows, columns, corner=None):
    return (arc_.cell, corner or arc_.corner, arc_.check, arc_.table, arc_.state, tuple(rows), tuple(columns))


def slowest_line(kit_cell, corner, key, states_, chosen):
    """How many points of each output edge took each side state as the slowest."""
    parts = []
    for edge, picks in chosen.items():
        counts = np.bincount(picks.ravel(), minlength=len(states_))
        parts.append(f"{edge} " + ", ".join(f"{state.pin} with {state.label} at {count}"
                                            for state, count in zip(states_, counts) if count))
    when = f" when {key[3]}" if key[3] else ""
    return f"{kit_cell.name}/{corner}/{key[1]}_{key[0]}_{key[2]}{when}: slowest side state of {picks.size} points: " + \
        "; ".join(parts)


def characterise(sc, build, pending_path=None):
    """Benches of every cell at every corner, then one Liberty file per cell and corner. Fresh constraint tables
    are searched with the clock-to-Q and capacitance sessions, and each aged table after them, from its fresh
    table's values. Each side state of a table is searched once, and groups that share a state share its
    search. An arc with a table that still misses after refinement is left out of its library, and must stand
    in the pending list. So is an arc whose table an unseen-point or arcs row of the pending list names."""
    label = run_label()
    ledger = cost.Ledger()
    missed = {name: (key, "an unseen point") for name, key in unseen_rows(sc, pending_path).items()}
    missed |= {name: (key, "signoff's arcs check") for name, key in arcs_rows(sc, pending_path).items()}
    plan, searches = [], {}
    for corner in sc.corners():
        process_name, _ = scenario.split_corner(corner)
        for cell in sc.cells:
            path = Path(build) / "netlists" / corner / f"{cell}.sp"
            kit_cell = kitcell.read(cell, process_name)
            delay_jobs = [(arc.group, bench.clock_to_q_rows(kit_cell, corner, path, arc.key[0]))
                          for arc in kit_cell.arcs if arc.key[2] == "rising_edge"]
            delay_jobs += [(arc.group, bench.combinational_rows(kit_cell, corner, path, arc))
                           for arc in kit_cell.arcs if arc.key[2] in bench.DELAY_TYPES[1:]]
            cap_jobs = {pin: bench.capacitance_job(kit_cell, corner, path, pin) for pin in kit_cell.inputs}
            tables = []
            for kit_arc in kit_cell.arcs:
                if kit_arc.key[2] in constraint.CHECKS:
                    rows, columns = constraint_grid(sc, kit_arc)
                    group = constraint.group_states(kit_cell, kit_arc)
                    for kind in kit_arc.tables:
                        table = ConstraintTable([constraint.arc(kit_cell, corner, path, kit_arc.key[2], kind, state)
                                                 for state in group], kit_arc.group, rows, columns)
                        for arc_ in table.arcs:
                            key = search_key(arc_, rows, columns)
                            if key not in searches:
                                searches[key] = constraint.TableSearch(arc_, rows, columns, report=_say)
                            table.searches.append(searches[key])
                        tables.append(table)
            plan.append((corner, kit_cell, delay_jobs, cap_jobs, tables))

    def fresh_of(search):
        process_name, _ = scenario.split_corner(search.arc.corner)
        base = searches.get(search_key(search.arc, search.rows, search.columns, f"{process_name}_fresh"))
        return None if base is search else base

    all_tables = [table for *_, tables in plan for table in tables]
    # Groups that share a side state share its sessions.
    sessions = {job.name: job for *_, delay_jobs, _, _ in plan for _, by_state in delay_jobs for rows in by_state
                for job, _ in rows}
    jobs = list(sessions.values()) + [job for *_, cap_jobs, _ in plan for job in cap_jobs.values()]
    started = time.monotonic()
    results = {}
    pool = bench.Pool(build, report=_say, ledger=ledger)
    pool.submit(jobs, lambda found, _: results.update(found))
    ConstraintFlow(pool, all_tables, searches.values(), fresh_of, results, sc.refine).start()
    pool.run()
    _say(f"benches, constraint searches and refinement: {pool.done} jobs in {time.monotonic() - started:.0f} s")
    netlist.write(Path(build) / "cost" / "lib.csv", ledger.table().to_csv(index=False, float_format="%.1f"))
    netlist.write(Path(build) / "cost" / "lib_corners.csv",
                  ledger.table("corner").to_csv(index=False, float_format="%.1f"))
    print(f"\nCore-seconds of the sessions that ran in this build of scenario {sc.name}, run {label}, on "
          f"{bench.workers()} workers; sessions from the bench cache count nothing.\n\n{ledger.text()}\n",
          flush=True)
    grid_points = [point for search in searches.values() for point in search_points(search, results[search.name])]
    if grid_points:
        _say(cost_line("constraint grids", grid_points))
        checked = [point for table in all_tables for point in table.points if point.refinement and not point.shared]
        if checked:
            decided = sum(point.refinement == "decided" for point in checked)
            _say(cost_line(f"refinement checks ({decided} decided without a full search)", checked))
        shared = [point for table in all_tables for point in table.points if point.shared]
        _say(f"refinement checks taken from the groups of their side states: {len(shared)}, "
             f"{sum(point.refinement == 'decided' for point in shared)} of them decided")
        _say(f"points stepped onto their own reference: {sum(point.stepped for point in grid_points)} of "
             f"{len(grid_points)} grid points and {sum(point.stepped for point in checked)} of {len(checked)} "
             f"refinement checks")
    for table in all_tables:
        _say(table_line(table))
    left_out = {(table.arc.corner, table.arc.cell, table.key): "a table of its timing group still misses after "
                "refinement" for table in unrefined(all_tables, sc.name, pending_path)}
    left_out |= {(corner, cell, key): f"a table of its timing group, {name}, misses {what}, as its pending row "
                 f"says" for (corner, cell, name), (key, what) in missed.items()}

    for corner, kit_cell, delay_jobs, cap_jobs, tables in plan:
        cell = kit_cell.name
        timing, indices = {}, None
        for key, by_state in delay_jobs:
            joined = [bench.join_rows([bench.delay_tables(results[job.name], meta) for job, meta in rows])
                      for rows in by_state]
            timing[key], chosen = bench.slowest(joined)
            if len(by_state) > 1:
                _say(slowest_line(kit_cell, corner, key, [rows[0][1]["state"] for rows in by_state], chosen))
            rows = by_state[0]
            grid = ([slew for _, meta in rows for slew in meta["slews"]], rows[0][1]["loads"])
            if indices is not None and grid != indices:
                raise bench.BenchError(f"{cell}: the delay groups {key} and another have other index values; the "
                                       f"writer takes one grid for a cell's delay tables")
            indices = grid
        for table in tables:
            rows, columns, values = table.axes_and_values()
            timing.setdefault(table.key, {})[table.arc.table] = {"index_1": rows, "index_2": columns, "values": values}
        for key in [key for key in timing if (corner, cell, key) in left_out]:
            for kind in timing.pop(key):
                _say(f"{cell}/{corner}/{liberty.table_name(key + (kind,))} left out of the library: "
                     f"{left_out[(corner, cell, key)]}")
        capacitance = {pin: bench.capacitance_values(results[job.name]) for pin, job in cap_jobs.items()}
        aged_text = "" if corner.endswith("_fresh") else " with aged gate sources"
        comment = (f"Written by toage lib from scenario {sc.name}, corner {corner}; run {label}. "
                   f"ngspice {kit.ngspice_version()} on the kit netlist{aged_text}. Inputs are straight ramps whose "
                   f"10 to 90 % time is the slew. {bench.SETTLING_TRANSITIONS} expected output transitions "
                   f"separate each measured edge from the last preparing edge. Breakpoints divide each measured "
                   f"edge's window into {bench.WINDOW_POINTS} steps; elsewhere the step is at most a "
                   f"{bench.STEPS_PER_TRANSITION}th of the expected transition and {bench.MAX_STEP_PS:g} ps. The "
                   f"clock-to-Q deck sets {ngspice.options('clock_to_q.sp')}. " +
                   constraint_comment(kit_cell.state["kind"], bool(states.asynchronous_pins(kit_cell))) + " " +
                   stepped_text([table for table in tables if (corner, cell, table.key) not in left_out]))
        liberty.write_cell_library(kit_cell, f"toage_{cell}_{corner}", {
            "index_1": indices[0], "index_2": indices[1], "timing": timing, "capacitance": capacitance,
        }, Path(build) / "cells" / corner / f"{cell}.lib", comment, date=datetime.date.today().isoformat())
        netlist.write(Path(build) / "cells" / corner / f"{cell}.constraints.csv", constraint_report(tables))
        netlist.write(Path(build) / "cells" / corner / f"{cell}.constraint_tables.csv", table_summary(tables))
        _say(f"wrote {build}/cells/{corner}/{cell}.lib")


def calibrate(path, build):
    sc = scenario.load(path, require_model=False)
    fresh_netlists(sc, build)
    tables = stress_tables(sc, build)
    data = tomllib.loads(Path(path).read_text()).get("model", {})
    temp, seconds = sc.stress_temp, scenario.lifetime_seconds(shift.CALIBRATION_LIFETIME)
    energy = data.get("activation_energy_ev")
    if energy is None:
        raise scenario.ScenarioError(f"{path}: [model] needs activation_energy_ev before calibration")
    lines = ["[model.prefactor]"]
    device = None
    for law in shift.EXPONENTS:
        value, device = shift.calibrate(tables, law, energy, temp, seconds)
        lines.append(f"{law} = {value:.6e}")
    record = []
    if "jedec" in data:
        parameters = scenario.jedec_parameters(data["jedec"], f"{path} [model.jedec]")
        cell, row = shift.most_stressed_pmos(tables)
        measured = thresholds(sc, build, {row.model: kit.netlist_file(cell)})
        value, _ = shift.calibrate(tables, "jedec", energy, temp, seconds, parameters=parameters, thresholds=measured)
        lines.append(f"jedec = {value:.6e}")
        record = [f"overdrive_V = {shift.device_overdrive(row, measured):.6f}"]
    lines += ["", "[model.calibration]", f'run = "{run_label()}"', f'device = "{device[0]}:{device[1]}"',
              f"stress_fraction = {device[2]:.6f}", *record, f"target_mV = {shift.CALIBRATION_TARGET_V * 1e3:g}",
              f'lifetime = "{shift.CALIBRATION_LIFETIME}"']
    print("\n".join(lines))


def table_at(path, cell, slew, load):
    """Each table of a written cell at one grid point, {(pin, related, type, when, table): ps}: a delay or
    transition table at the slew and load, a constraint table with the slew on both pins."""
    found = {}
    for key, (index_1, index_2, values) in liberty.cell_tables(path, cell).items():
        second, unit = (load, "fF") if key[4] in liberty.DELAY_TABLES else (slew, "ps")
        rows, columns = np.flatnonzero(np.isclose(index_1, slew)), np.flatnonzero(np.isclose(index_2, second))
        if len(rows) != 1 or len(columns) != 1:
            raise ValueError(f"{path}: {slew:g} ps, {second:g} {unit} is not a grid point of "
                             f"{liberty.table_name(key)} of {cell}")
        found[key] = float(values[rows[0], columns[0]])
    if not found:
        raise ValueError(f"{path} holds no timing table of {cell}")
    return found


def ratios(sc, build, slew, load):
    """Aged-to-fresh ratio of every table at one grid point, per cell and aged corner: delays and transitions at
    the slew and load, constraints with the slew on both pins, where the move tells more than the ratio."""
    lines = ["| cell | corner | table | fresh ps | aged ps | move ps | aged / fresh |", "|---|---|---|---|---|---|---|"]
    for process in sc.processes:
        for cell in sc.cells:
            fresh = table_at(Path(build) / "cells" / f"{process}_fresh" / f"{cell}.lib", cell, slew, load)
            for label in sc.lifetimes:
                aged = table_at(Path(build) / "cells" / f"{process}_{label}" / f"{cell}.lib", cell, slew, load)
                for key in sorted(fresh.keys() | aged.keys()):
                    name = liberty.table_name(key)
                    if key not in fresh or key not in aged:
                        where = f"{process}_fresh" if key not in fresh else f"{process}_{label}"
                        lines.append(f"| {cell} | {process}_{label} | {name} | not in the library of {where} | | | |")
                        continue
                    value = fresh[key]
                    lines.append(f"| {cell} | {process}_{label} | {name} | {value:.2f} | {aged[key]:.2f} | "
                                 f"{aged[key] - value:+.2f} | {aged[key] / value:.3f} |")
    print("\n".join(lines))


def point(text):
    """SLEW:LOAD in ps and fF."""
    try:
        slew, load = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW:LOAD, e.g. 320:46.08") from None
    return slew, load


def benchmark(sc, build, points, uniform_mv, repeat):
    """The cost benchmark, after the stress and ageing steps where their outputs are missing."""
    label = run_label()
    if any(not (Path(build) / "stress" / f"{cell}.shifts.csv").is_file() for cell in sc.cells):
        fresh_netlists(sc, build)
        aged_netlists(sc, build, stress_tables(sc, build))
    runs = cost.plan(sc, build, points, uniform_mv)
    _say(f"cost: {len(runs)} sessions, {repeat} run each")
    table = cost.measure(runs, build, repeat, report=_say)
    netlist.write(Path(build) / "cost" / "cost.csv", table.to_csv(index=False, float_format="%.4g"))
    print(f"Cost benchmark of scenario {sc.name}, run {label}, {bench.workers()} workers; CPU seconds of "
          f"one ngspice session per point, the least of {repeat}.\n")
    print(cost.summary(table))


def arc_text(row):
    """'CLK to QN rising_edge' for a delay arc, 'D to CLK setup_rising' for a constraint, and a conditional
    group's when after it, as in 'SE to CLK setup_rising when (D * !SI)'."""
    if row["timing_type"] in constraint.CHECKS:
        text = f"{row['pin']} to {row['related_pin']} {row['timing_type']}"
    else:
        text = f"{row['related_pin']} to {row['pin']} {row['timing_type']}"
    return f"{text} when {row['when']}" if row.get("when") else text


def built_tables(sc):
    """{(corner, cell, table name): timing group key} of every delay and constraint table that the scenario
    builds."""
    built = {}
    for corner in sc.corners():
        for cell in sc.cells:
            for arc in kitcell.read(cell, scenario.split_corner(corner)[0]).arcs:
                if arc.key[2] in bench.DELAY_TYPES or arc.key[2] in constraint.CHECKS:
                    built |= {(corner, cell, liberty.table_name(arc.group + (kind,))): arc.group
                              for kind in arc.tables}
    return built


def row_tables(sc, pending_path, prefix):
    """{(corner, cell, table name): timing group key} of each table that a row of the scenario under the prefix
    names."""
    if pending_path is None:
        return {}
    built = built_tables(sc)
    return {name: built[name] for name in pending.named_tables(pending_path, prefix, sc.name, built)}


def unseen_rows(sc, pending_path):
    """The tables that unseen-point rows name. Such a row leaves the table's group out of the libraries until
    the table passes its point."""
    return row_tables(sc, pending_path, UNSEEN_PREFIX)


def arcs_rows(sc, pending_path):
    """The tables that arcs rows name. Such a row leaves the table's group out of the libraries until the table
    passes signoff's arcs check."""
    return row_tables(sc, pending_path, ARCS_PREFIX)


def left_out_tables(sc, pending_path):
    """{(corner, cell, table name): the kind of its row} of each table whose timing group a refinement,
    unseen-point or arcs row of the scenario leaves out of a library."""
    if pending_path is None:
        return {}
    left_out = {(corner, cell, table): "refinement" for (scenario_name, corner, cell, table) in
                pending.read(pending_path, REFINEMENT_PREFIX) if scenario_name == sc.name}
    return left_out | dict.fromkeys(unseen_rows(sc, pending_path), "unseen-point") | dict.fromkeys(
        arcs_rows(sc, pending_path), "arcs")


def unseen_sweep(sc, build, points_path, cells=None, pending_path=None):
    """The unseen-point gate on every cell, or the cells given, and every corner of the scenario; True where the
    worst error is in bounds. With a pending list, the points of a group that a refinement or unseen-point row
    leaves out of a library are not judged, and the command names them."""
    points = unseen.read_points(points_path)
    if unknown := set(cells or ()) - set(sc.cells):
        raise unseen.UnseenError(f"scenario {sc.name} has no cell {', '.join(sorted(unknown))}")
    left_out = left_out_tables(sc, pending_path)
    plan, jobs, not_judged = [], [], []
    for corner in sc.corners():
        library = Path(build) / "lib" / corner / f"toage_{corner}.lib"
        for cell in cells or sc.cells:
            tables = liberty.cell_tables(library, cell)
            names = {table: kind for (where, other, table), kind in left_out.items()
                     if (where, other) == (corner, cell)}
            judged = [point for point in points if not liberty.group_table_names(point.key) & names.keys()]
            not_judged += [(corner, cell, point, names[min(liberty.group_table_names(point.key) & names.keys())])
                           for point in points if point not in judged]
            unseen.check_off_grid(judged, tables)
            kit_cell = kitcell.read(cell, scenario.split_corner(corner)[0])
            sessions, searches = unseen.jobs(kit_cell, corner, Path(build) / "netlists" / corner / f"{cell}.sp",
                                             judged, tables)
            plan.append((corner, cell, judged, tables, sessions, searches))
            jobs += unseen.session_jobs(sessions) + list(searches.values())
    started = time.monotonic()
    results = bench.run_jobs(jobs, build, report=_say)
    _say(f"unseen points: {len(jobs)} jobs in {time.monotonic() - started:.0f} s")
    rows, trials = [], []
    for corner, cell, judged, tables, sessions, searches in plan:
        simulated = unseen.simulated_values(judged, sessions, searches, results)
        rows += [{"corner": corner, "cell": cell} | row for row in unseen.compare(judged, tables, simulated)]
        trials += unseen.trials(judged, searches, results)
    rows.sort(key=lambda row: -row["share"])
    netlist.write(Path(build) / "unseen" / "unseen.csv", pd.DataFrame(rows).to_csv(index=False, float_format="%.4f"))
    print(f"Unseen points of scenario {sc.name}, run {run_label()}: {len(rows)} table values at "
          f"{len(points)} points of {points_path}; the bound is {unseen.RELATIVE_LIMIT * 100:g} % or "
          f"{unseen.ABSOLUTE_LIMIT_PS:g} ps, whichever is larger.")
    if trials:
        print(f"Constraint searches: {len(trials)}, {np.mean(trials):.1f} trials each on average, at most {max(trials)}.")
    print("\n| corner | cell | arc | table | index_1 | index_2 | table ps | ngspice ps | error ps | share of bound |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows[:10]:
        print(f"| {row['corner']} | {row['cell']} | {arc_text(row)} | "
              f"{row['table']} | {row['index_1']:g} | {row['index_2']:g} | {row['table_ps']:.2f} | "
              f"{row['simulated_ps']:.2f} | {row['error_ps']:+.2f} | {row['share']:.2f} |")
    for corner, cell, point, kind in not_judged:
        print(f"not judged: {cell} {liberty.table_name(point.key)} at {point.index_1:g}, {point.index_2:g} at "
              f"{corner}, whose group its {kind} row leaves out of the library")
    worst, within = unseen.worst(rows), unseen.within(rows)
    print(f"\nworst unseen-point error: {worst['error_ps']:+.2f} ps, {worst['share']:.2f} of the bound, "
          f"{'within' if within else 'beyond'} it: {worst['corner']} {worst['cell']} {worst['table']} of "
          f"{arc_text(worst)} at {worst['index_1']:g}, {worst['index_2']:g}")
    return within


def margin_report(sc, build, pending_path=None):
    """Each judged arc's move with age against twice its tolerance. With a pending list, False where a short arc
    has no row there or a row names an arc that is not short. The groups of tables that refinement or
    unseen-point rows leave out of either library are not compared."""
    left_out = left_out_tables(sc, pending_path)
    margins = margin.scenario_margins(sc, build, left_out)
    problems = margin.pending_problems(margins, sc.name, pending_path) if pending_path else []
    netlist.write(Path(build) / "margin" / f"{sc.name}.csv", margin.csv_text(margins))
    print(f"Margin of scenario {sc.name}, run {run_label()}: each arc's move from fresh to aged against twice the "
          f"arcs check's tolerance, 2 x max({unseen.RELATIVE_LIMIT * 100:g} %, {unseen.ABSOLUTE_LIMIT_PS:g} ps) "
          f"of the fresh value, at the index points that both tables hold. An arc's margin is the median over its "
          f"points, and an arc is short where that is at most 1.")
    print("\n| corner | cell | arc | points | margin | points short | least point | at index_1, index_2 | fresh ps "
          "| aged ps | move ps |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for arc in margins:
        point = arc.least_point
        print(f"| {arc.corner} | {arc.cell} | {arc.name} | {len(arc.points)} | {arc.margin:.3f} | "
              f"{arc.short_points} | {point.margin:.3f} | {point.index_1:g}, {point.index_2:g} | {point.fresh:.2f} | "
              f"{point.aged:.2f} | {point.move:+.2f} |")
    for (corner, cell, table), kind in sorted(left_out.items()):
        print(f"\nnot compared: the timing group of {table} of {cell}, which its {kind} row leaves out of the "
              f"library of {corner}")
    for problem in problems:
        print(f"toage: {problem}", file=sys.stderr, flush=True)
    worst = margin.least(margins)
    point = worst.least_point
    print(f"\nleast margin: {worst.margin:.3f}, {worst.corner} {worst.cell} {worst.name}, whose least point, "
          f"{point.margin:.3f} at {point.index_1:g}, {point.index_2:g}, moves {point.move:+.2f} ps from "
          f"{point.fresh:.2f} ps", flush=True)
    return not problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="toage")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "netlists", "stress", "age", "lib", "calibrate", "corners", "cells", "verilog",
                 "views-check"):
        command = commands.add_parser(name)
        command.add_argument("scenario")
        if name in ("run", "lib"):
            command.add_argument("--pending", help="the pending list, whose refinement and unseen-point rows name "
                                 "the tables left out")
    ratio = commands.add_parser("ratios")
    ratio.add_argument("scenario")
    ratio.add_argument("--slew", type=float, default=20.0, help="input slew, ps (a grid point)")
    ratio.add_argument("--load", type=float, default=2.88, help="output load, fF (a grid point)")
    costs = commands.add_parser("cost")
    costs.add_argument("scenario")
    costs.add_argument("--point", type=point, action="append", help="SLEW:LOAD in ps and fF; the kit grid if none")
    costs.add_argument("--uniform-mv", type=float, default=80.0, help="shift of every device in the uniform netlist")
    costs.add_argument("--repeat", type=int, default=1, help="runs of each session; the least CPU time counts")
    sweep = commands.add_parser("unseen")
    sweep.add_argument("scenario")
    sweep.add_argument("points", help="CSV list of off-grid points")
    sweep.add_argument("--cell", action="append", help="a cell of the scenario to judge; all of them if none")
    sweep.add_argument("--pending", help="the pending list, whose refinement and unseen-point rows name the "
                       "tables left out")
    moved = commands.add_parser("compare")
    moved.add_argument("scenario")
    moved.add_argument("old_build", help="the build folder of the earlier libraries")
    margins = commands.add_parser("margin")
    margins.add_argument("scenario")
    margins.add_argument("--pending", help="the pending list whose margin rows must match the short arcs")
    args = parser.parse_args(argv)
    try:
        if args.command == "calibrate":
            calibrate(args.scenario, args.build)
            return 0
        sc = scenario.load(args.scenario)
        if args.command == "corners":
            print(" ".join(sc.corners()))
            return 0
        if args.command == "cells":
            print(" ".join(sc.cells))
            return 0
        if args.command == "verilog":
            verilog.write_views(sc, args.build)
            return 0
        if args.command == "views-check":
            return 0 if verilog.check_views(sc, args.build) else 1
        if args.command == "ratios":
            ratios(sc, args.build, args.slew, args.load)
            return 0
        if args.command == "unseen":
            return 0 if unseen_sweep(sc, args.build, args.points, args.cell, args.pending) else 1
        if args.command == "compare":
            moves, alone = compare.builds(args.old_build, args.build, sc.corners(), sc.cells)
            print(f"Moves of scenario {sc.name}'s tables in {args.build} against {args.old_build}; the limit is "
                  f"{compare.CONSTRAINT_LIMIT_PS:g} ps for a constraint and {compare.RELATIVE_LIMIT * 100:g} % "
                  f"otherwise.\n\n{compare.report(moves, alone)}")
            return 0
        if args.command == "margin":
            return 0 if margin_report(sc, args.build, args.pending) else 1
        if args.command == "cost":
            benchmark(sc, args.build, args.point, args.uniform_mv, args.repeat)
            return 0
        if args.command in ("run", "netlists"):
            fresh_netlists(sc, args.build)
        if args.command in ("run", "stress", "age"):
            tables = stress_tables(sc, args.build) if args.command != "age" else {
                cell: shift.read_stress(Path(args.build) / "stress" / f"{cell}.csv") for cell in sc.cells}
            if args.command != "stress":
                aged_netlists(sc, args.build, tables)
        if args.command in ("run", "lib"):
            characterise(sc, args.build, args.pending)
    except ERRORS as error:
        print(f"toage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
