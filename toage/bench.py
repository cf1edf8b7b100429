"""Characterisation benches: one ngspice session per arc, cell and corner, cached and run by a pool of workers.

A session's results are cached under the hash of everything that decides them: the rendered deck, the text of
every file it includes, the OSDI binary and the ngspice version. Arcs, senses and expected output edges come from
the kit's Liberty.
"""

import collections
import concurrent.futures
import dataclasses
import hashlib
import heapq
import itertools
import json
import os
import re
import threading
import time
from pathlib import Path

import numpy as np

from . import kit, netlist, ngspice, scenario, states

# Time step: at most a twentieth of the expected transition and 10 ps; larger steps stall on the clock ramp.
STEPS_PER_TRANSITION = 20
MAX_STEP_PS = 10.0
# Time points at which ngspice halts a transient: about twice the most that the cost benchmark measured.
CLOCK_TO_Q_POINT_LIMIT = 12000
CAPACITANCE_POINT_LIMIT = 1600
WINDOW_POINTS = 200
DATA_RAMP = "25p"
CAPACITANCE_SLEW_PS = 20.0
CAPACITANCE_STEP_PS = 2.0
# Settling rule (R15): five expected output transitions between edges, with the expected transition bounded by
# 20 ps plus 11 ps per fF of load.
SETTLING_TRANSITIONS = 5
TRANSITION_BASE = 20e-12
TRANSITION_PER_FARAD = 11000.0
CLOCK, DATA = "CLK", "D"
DELAY_TYPES = ("rising_edge", "combinational", "combinational_rise", "combinational_fall", "preset", "clear")


class BenchError(Exception):
    """A bench that does not fit the cell, or whose results break a rule of the method."""


@dataclasses.dataclass
class Job:
    name: str
    deck: str
    expect: list  # result names the session must print
    labels: dict = dataclasses.field(default_factory=dict)  # each transient's marker: the point it simulates
    cost: float = 0.0  # estimated time points, so that the longest sessions start first
    part: str = ""  # its part of a library build's cost table

    def execute(self, build, version):
        return run_session(self, build, version)


def _includes(deck):
    return [Path(match) for match in re.findall(r"^\.include\s+(\S+)", deck, re.MULTILINE)]


def job_key(job, ngspice_version):
    """Included files count by their content, not their path, so a moved build tree keeps its cache."""
    text = job.deck
    for path in _includes(job.deck):
        if not path.is_file():
            raise BenchError(f"{job.name}: included file {path} is missing")
        text = text.replace(str(path), kit.file_digest(path))
    digest = hashlib.sha256(text.encode())
    digest.update(kit.file_digest(kit.osdi()).encode())
    digest.update(ngspice_version.encode())
    return digest.hexdigest()


def cache_folder(build):
    """TOAGE_CACHE, or the build folder's cache where it is unset or empty, so that an empty setting never
    scatters sessions into the working directory."""
    return Path(os.environ.get("TOAGE_CACHE") or Path(build) / "cache")


_SESSION_LOCKS = collections.defaultdict(threading.Lock)
_SESSION_LOCKS_GUARD = threading.Lock()


def _session_lock(key):
    with _SESSION_LOCKS_GUARD:
        return _SESSION_LOCKS[key]


def run_session(job, build, version):
    """Results of one session and its wall time in seconds, None where the cache held it.

    Two jobs may ask for the same session at once, as the clock gate's timing groups that share a side state
    do. The second waits for the first and takes its results from the cache, so that no two runs share a
    folder."""
    key = job_key(job, version)
    cached = cache_folder(build) / f"{key}.json"
    with _session_lock(key):
        if cached.is_file():
            return json.loads(cached.read_text())["results"], None
        folder = Path(build) / "runs" / key[:16]
        started = time.monotonic()
        try:
            session = ngspice.run(job.deck, folder)
        except ngspice.LimitError as error:
            halted = [marker for marker, count in error.points.items() if count >= error.limit]
            where = f"at point {job.labels.get(halted[0], halted[0])} " if halted else ""
            raise BenchError(f"{where}the transient reached the limit of {error.limit} time points "
                             f"(see {folder})") from None
        results = session_results(job, session.log, folder)
        netlist.write(cached, json.dumps({"job": job.name, "results": results}, indent=0))
        return results, time.monotonic() - started


def session_results(job, log, folder):
    """The results that a session printed; one that the job expects and the log lacks is an error."""
    results = ngspice.results(log, folder)
    if missing := [name for name in job.expect if name not in results]:
        raise ngspice.SimulationError(f"the session printed no {', '.join(missing[:4])} (see {folder})")
    return results


def workers():
    """One worker per core this process may use, or TOAGE_WORKERS."""
    return int(os.environ.get("TOAGE_WORKERS", len(os.sched_getaffinity(0))))


def run_jobs(jobs, build, pool_size=None, report=None, seconds=None, ledger=None):
    """Run the jobs, longest first, each session in its own folder with one ngspice thread; return {name: results}.

    A job is a session (Job) or anything else with a name, a cost and execute(build, version), such as the
    searches of a constraint table.

    Every job runs even when another fails, so the cache keeps all that succeeded, and then the failures are
    raised together. report, where given, takes a line as each session ends, and seconds, where given, takes
    each job's seconds, or None where the cache held it. ledger, where given, books each job's seconds and the
    pool's wall time (cost.Ledger).
    """
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise BenchError(f"two jobs share a name: {sorted({name for name in names if names.count(name) > 1})}")
    version = kit.ngspice_version()
    found, failures = {}, []
    started, size = time.monotonic(), pool_size or workers()
    with concurrent.futures.ThreadPoolExecutor(max_workers=size) as pool:
        futures = {pool.submit(job.execute, build, version): job for job in sorted(jobs, key=lambda job: -job.cost)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            try:
                found[job.name], spent = future.result()
                outcome = "cached" if spent is None else f"{spent:.0f} s"
                if seconds is not None:
                    seconds[job.name] = spent
                if ledger is not None:
                    ledger.add(job, found[job.name], spent)
            except (ngspice.SimulationError, BenchError, OSError) as error:
                failures.append(f"{job.name}: {error}")
                outcome = "failed"
            if report:
                report(f"[{done}/{len(jobs)}] {job.name}: {outcome}")
    if ledger is not None:
        ledger.pool(time.monotonic() - started, size)
    if failures:
        raise BenchError("; ".join(sorted(failures)))
    return found


class Pool:
    """Workers that run batches of jobs, where each batch's continuation runs on the caller's thread once all its
    jobs are done and may submit more batches, so that each chain of steps goes on as soon as its own jobs end.
    Jobs of a higher priority start first, and the longest first among equals. A failed job fails its batch,
    whose continuation does not run; the other chains go on, and run() raises the failures together."""

    def __init__(self, build, pool_size=None, report=None, ledger=None):
        self.build, self.size = build, pool_size or workers()
        self.report, self.ledger = report, ledger
        self.version = kit.ngspice_version()
        self.queue, self.ended, self.failures, self.order = [], collections.deque(), [], itertools.count()
        self.running, self.closing = 0, False
        self.condition = threading.Condition()
        self.done = self.total = 0

    def submit(self, jobs, then=None, priority=0):
        """Queue the jobs; then(results, seconds) takes {name: results} and {name: seconds or None}."""
        names = [job.name for job in jobs]
        if len(set(names)) != len(names):
            raise BenchError(f"two jobs share a name: {sorted({name for name in names if names.count(name) > 1})}")
        batch = {"then": then, "left": len(jobs), "results": {}, "seconds": {}, "failed": False}
        with self.condition:
            self.total += len(jobs)
            if not jobs:
                self.ended.append((None, batch, None, None, None))
            for job in jobs:
                heapq.heappush(self.queue, (-priority, -job.cost, next(self.order), job, batch))
            self.condition.notify_all()

    def _work(self):
        while True:
            with self.condition:
                while not self.queue and not self.closing:
                    self.condition.wait()
                if not self.queue:
                    return
                *_, job, batch = heapq.heappop(self.queue)
                self.running += 1
            try:
                results, spent = job.execute(self.build, self.version)
                error = None
            except (ngspice.SimulationError, BenchError, OSError) as failure:
                results = spent = None
                error = failure
            with self.condition:
                self.running -= 1
                self.ended.append((job, batch, results, spent, error))
                self.condition.notify_all()

    def run(self):
        """Run until no job is queued or running and every continuation has run."""
        self.closing = False
        started = time.monotonic()
        threads = [threading.Thread(target=self._work, daemon=True) for _ in range(self.size)]
        for thread in threads:
            thread.start()
        try:
            while True:
                with self.condition:
                    while not self.ended and (self.queue or self.running):
                        self.condition.wait()
                    if not self.ended:
                        break
                    job, batch, results, spent, error = self.ended.popleft()
                if job is not None:
                    self._book(job, batch, results, spent, error)
                    batch["left"] -= 1
                if batch["left"] == 0 and not batch["failed"] and batch["then"]:
                    batch["then"](batch["results"], batch["seconds"])
        finally:
            with self.condition:
                self.closing = True
                self.queue.clear()
                self.condition.notify_all()
            for thread in threads:
                thread.join()
        if self.ledger is not None:
            self.ledger.pool(time.monotonic() - started, self.size)
        if self.failures:
            raise BenchError("; ".join(sorted(self.failures)))

    def _book(self, job, batch, results, spent, error):
        self.done += 1
        if error is not None:
            self.failures.append(f"{job.name}: {error}")
            batch["failed"] = True
            outcome = "failed"
        else:
            batch["results"][job.name], batch["seconds"][job.name] = results, spent
            outcome = "cached" if spent is None else f"{spent:.0f} s"
            if self.ledger is not None:
                self.ledger.add(job, results, spent)
        if self.report:
            self.report(f"[{self.done}/{self.total}] {job.name}: {outcome}")


def _common(kit_cell, corner, netlist_path):
    process_name, _ = scenario.split_corner(corner)
    if process_name != kit_cell.process.name:
        raise BenchError(f"{kit_cell.name}: corner {corner} is not at the process of its kit structure, "
                         f"{kit_cell.process.name}")
    process, parsed = kit_cell.process, kit_cell.netlist
    return process, parsed, {
        "CELL": kit_cell.name, "CORNER": corner, "MODELS": kit.model_card(process_name),
        "NETLIST": Path(netlist_path).resolve(), "TEMP": process.temp, "VDD": process.vdd,
        "PORTS": " ".join(parsed.ports),
    }


def _spice_list(values, unit):
    return " ".join(f"{value:g}{unit}" for value in values)


def captured_edge(kit_cell, pin, state, clock=1):
    """The output edge after the cell stores a 1 from the state's pin at the clock's edge to the level given:
    'rise' or 'fall'."""
    try:
        level = states.output_level(kit_cell, pin, state.levels | {state.pin: 1}, clock)
        if level == states.output_level(kit_cell, pin, state.levels | {state.pin: 0}, clock):
            raise BenchError(f"{kit_cell.name}: {state.pin} does not move {pin} with {state.label or 'no side input'}")
    except states.StateError as error:
        raise BenchError(str(error)) from None
    return "rise" if level else "fall"


def side_sources(state, vdd):
    """A DC source for each side input, those at the high level ramped up with the supply."""
    return "\n".join(f"V{pin} {pin} 0 PWL(0 0 20p {vdd:g})" if level else f"V{pin} {pin} 0 0"
                      for pin, level in state.sides)


def _check_inputs(kit_cell, parsed, state, bench_name):
    driven = {CLOCK, state.pin} | set(state.levels)
    if set(parsed.inputs(kit_cell.outputs)) != driven:
        raise BenchError(f"{kit_cell.name}: the {bench_name} bench drives {', '.join(sorted(driven))}, the cell has "
                         f"{parsed.inputs(kit_cell.outputs)}")


def clock_to_q_job(kit_cell, corner, netlist_path, pin, state, slews=None, loads=None,
                   settling=SETTLING_TRANSITIONS):
    """The clock-to-Q session of one output and side state on the kit's grid, or on the slews (ps) and loads (fF)
    given. The state's pin rises and then falls, each time followed by a measured clock edge."""
    process, parsed, fields = _common(kit_cell, corner, netlist_path)
    cell = kit_cell.name
    arc = kit_cell.arc((pin, CLOCK, "rising_edge"))
    slews = list(slews) if slews is not None else list(arc.indices[0])
    loads = list(loads) if loads is not None else list(arc.indices[1])
    first = captured_edge(kit_cell, pin, state)
    second = "rise" if first == "fall" else "fall"
    _check_inputs(kit_cell, parsed, state, "clock-to-Q")
    deck = ngspice.render("clock_to_q.sp", fields | {
        "RELATED": CLOCK, "PIN": pin, "DATA": state.pin, "DATA_RAMP": DATA_RAMP,
        "SIDES": side_sources(state, process.vdd), "STATE": state.label or "no side input",
    } | _two_edge_fields(kit_cell, process, ("t4", "t7"), (first, second), slews, loads, settling))
    expect, labels = _two_edge_results(slews, loads)
    cost = sum(_estimated_points(slew, load, settling) for slew in slews for load in loads)
    span = f"{slews[0]:g}" if len(slews) == 1 else f"{slews[0]:g}-{slews[-1]:g}"
    where = f"/{state.pin} with {state.label}" if state.label else ""
    meta = {"slews": slews, "loads": loads, "first": first, "second": second, "settling": settling, "state": state}
    return Job(f"{cell}/{corner}/{pin}_{CLOCK}_rising_edge{where}/{span}ps", deck, expect, labels, cost,
               "delay and transition"), meta


def _two_edge_fields(kit_cell, process, times, edges, slews, loads, settling):
    """Deck fields of a session that measures two output edges at each slew and load: the breakpoint windows
    after the edges named by their parameters, the lists, the settling rule and each edge's slew thresholds."""
    levels = kit_cell.thresholds

    def slew_points(edge):
        low = levels[f"slew_lower_threshold_pct_{edge}"] * process.vdd
        high = levels[f"slew_upper_threshold_pct_{edge}"] * process.vdd
        return (high, low) if edge == "fall" else (low, high)

    (trig1, targ1), (trig2, targ2) = slew_points(edges[0]), slew_points(edges[1])
    return {
        "STEPS_PER_TRANSITION": STEPS_PER_TRANSITION, "MAX_STEP": f"{MAX_STEP_PS:g}p", "WINDOW_POINTS": WINDOW_POINTS,
        "GRID": _grid_points(times),
        "SLEWS": _spice_list(slews + slews[-1:], "p"), "LOADS": _spice_list(loads + loads[-1:], "f"),
        "SETTLING": f"{settling:g}",
        "TRANSITION_BASE": f"{TRANSITION_BASE:g}", "TRANSITION_PER_FARAD": f"{TRANSITION_PER_FARAD:g}",
        "EDGE1": edges[0], "EDGE2": edges[1],
        "TRIG1": f"{trig1:.6g}", "TARG1": f"{targ1:.6g}", "TRIG2": f"{trig2:.6g}", "TARG2": f"{targ2:.6g}",
        "POINT_LIMIT": CLOCK_TO_Q_POINT_LIMIT,
    }


def _two_edge_results(slews, loads):
    """The results that such a session must print, and each point's label."""
    expect = [f"{name}:{i}:{j}" for name in ("delay1", "slew1", "delay2", "slew2", "gap", "points")
              for i in range(len(slews)) for j in range(len(loads))]
    labels = {f"{i}:{j}": f"{slew:g} ps, {load:g} fF" for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    return expect, labels


def clock_to_q_states(kit_cell, pin):
    """The side states whose sessions between them clock the flop at every level of its data inputs."""
    try:
        return states.clock_to_q_states(kit_cell, pin, kit_cell.arc((pin, CLOCK, "rising_edge")).when)
    except states.StateError as error:
        raise BenchError(str(error)) from None


def clock_to_q_rows(kit_cell, corner, netlist_path, pin):
    """The clock-to-Q sessions of one output on the kit's grid: for each side state, one per slew row."""
    slews, loads = kit_cell.arc((pin, CLOCK, "rising_edge")).indices
    return [[clock_to_q_job(kit_cell, corner, netlist_path, pin, state, [slew], loads) for slew in slews]
            for state in clock_to_q_states(kit_cell, pin)]


def expected_transition_ps(load_ff):
    """The settling rule's bound on an output transition at a load."""
    return TRANSITION_BASE * 1e12 + TRANSITION_PER_FARAD * 1e-3 * load_ff


def _estimated_points(slew_ps, load_ff, settling):
    """Time points of one clock-to-Q transient: its length over the step cap, and the two measured windows."""
    expected = expected_transition_ps(load_ff)
    length = 8 * settling * expected + 5 * slew_ps / 0.8 + 2 * float(DATA_RAMP.rstrip("p"))
    return length / min(expected / STEPS_PER_TRANSITION, MAX_STEP_PS) + 2 * WINDOW_POINTS


def _grid_points(edges):
    """PWL corners of the breakpoint source: WINDOW_POINTS steps after each measured edge, named by its
    parameter."""
    pairs = ["0 0"]
    for edge in edges:
        pairs += [f"{{{edge}+{step}*window/{WINDOW_POINTS}}} {step % 2}u" for step in range(WINDOW_POINTS + 1)]
    return "\n".join("+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def clock_to_q_tables(results, meta):
    """Delay and transition tables in ps, indexed [slew][load], from a clock-to-Q session."""
    shape = (len(meta["slews"]), len(meta["loads"]))

    def grid(name):
        table = np.empty(shape)
        for i in range(shape[0]):
            for j in range(shape[1]):
                table[i, j] = results[f"{name}:{i}:{j}"]
        return table

    gap = grid("gap")
    orders = [("1", meta["first"]), ("2", meta["second"])] if meta["first"] else [("2", meta["second"])]
    for name in (f"slew{order}" for order, _ in orders):
        excess = meta["settling"] * grid(name) - gap
        i, j = np.unravel_index(np.argmax(excess), shape)
        if excess[i, j] > 0:
            raise BenchError(f"settling rule missed at {meta['slews'][i]:g} ps, {meta['loads'][j]:g} fF: "
                             f"{meta['settling']:g} measured transitions exceed the gap by {excess[i, j] * 1e12:.1f} ps")
    tables = {}
    for order, edge in orders:
        tables[f"cell_{edge}"] = grid(f"delay{order}") * 1e12
        tables[f"{edge}_transition"] = grid(f"slew{order}") * 1e12
    return tables


def combinational_states(kit_cell, kit_arc):
    """The side states of a combinational group for each output edge of its tables."""
    edges = tuple(edge for edge in ("rise", "fall") if f"cell_{edge}" in kit_arc.tables)
    try:
        return states.combinational_states(kit_cell, kit_arc.key[0], kit_arc.key[1], kit_arc.when, edges)
    except states.StateError as error:
        raise BenchError(str(error)) from None


def _side_waves(state, vdd):
    """A source for each side input: a steady level, ramped up with the supply where high, or for a prepared
    state the preparing level until ts and then the state's."""
    prepare = dict(state.prepare or state.sides)
    lines = []
    for pin, level in state.sides:
        start = "20p" if prepare[pin] else "0"
        wave = f"0 0 {start} {prepare[pin] * vdd:g}"
        if prepare[pin] != level:
            wave += f" {{ts}} {prepare[pin] * vdd:g} {{ts+sramp}} {level * vdd:g}"
        lines.append(f"V{pin} {pin} 0 PWL({wave})")
    return "\n".join(lines)


def combinational_job(kit_cell, corner, netlist_path, kit_arc, state, slews=None, loads=None,
                      settling=SETTLING_TRANSITIONS):
    """The session of one combinational group's related pin in one side state, on the kit's grid or on the slews
    (ps) and loads (fF) given. The related pin rises and then falls, and the output's edge at each is measured;
    a prepared state's first edge belongs to its preparing levels and is not taken. Groups that share a state
    share its session, whose name leaves out the timing type."""
    process, parsed, fields = _common(kit_cell, corner, netlist_path)
    pin, related, _ = kit_arc.key
    slews = list(slews) if slews is not None else list(kit_arc.indices[0])
    loads = list(loads) if loads is not None else list(kit_arc.indices[1])
    try:
        edges = states.sequence(kit_cell, pin, related, dict(state.prepare or state.sides), state.levels)
    except states.StateError as error:
        raise BenchError(str(error)) from None
    if edges is None or edges[1] is None or edges[0] is None and state.prepare is None:
        raise BenchError(f"{kit_cell.name}: {related} does not move {pin} at both its edges with {state.label}")
    first, second = edges
    driven = {related} | set(state.levels)
    if set(parsed.inputs(kit_cell.outputs)) != driven:
        raise BenchError(f"{kit_cell.name}: the combinational bench drives {', '.join(sorted(driven))}, the cell has "
                         f"{parsed.inputs(kit_cell.outputs)}")
    edge_fields = _two_edge_fields(kit_cell, process, ("t1", "t2"), (first or second, second), slews, loads, settling)
    first_fields = {name: edge_fields.pop(name) for name in ("EDGE1", "TRIG1", "TARG1")}
    deck = ngspice.render("combinational.sp", fields | {
        "RELATED": related, "PIN": pin, "SIDE_RAMP": DATA_RAMP,
        "SIDES": _side_waves(state, process.vdd), "STATE": state.label or "no side input",
        "FIRST_MEASURES": _first_measures(related, pin, first and first_fields),
        "FIRST_RESULTS": "" if first is None else ('    echo "result delay1:$&i:$&j = $&d1"\n'
                                                   '    echo "result slew1:$&i:$&j = $&s1"'),
    } | edge_fields)
    expect, labels = _two_edge_results(slews, loads)
    if first is None:
        expect = [name for name in expect if not name.startswith(("delay1:", "slew1:"))]
    cost = sum(_combinational_points(slew, load, settling) for slew in slews for load in loads)
    span = f"{slews[0]:g}" if len(slews) == 1 else f"{slews[0]:g}-{slews[-1]:g}"
    where = f" with {state.label}" if state.label else ""
    meta = {"slews": slews, "loads": loads, "first": first, "second": second, "settling": settling, "state": state,
            "taken": (second,) if state.prepare is not None else (first, second)}
    return Job(f"{kit_cell.name}/{corner}/{related}_{pin}{where}/{span}ps", deck, expect, labels, cost,
               "delay and transition"), meta


def _first_measures(related, pin, edge):
    """The measures of the related pin's rise, or a note where the state's rise moves no output."""
    if not edge:
        return "    * The related pin's rise moves no output in this state, so only its fall is measured."
    return (f"    meas tran d1 trig v({related}) val=$&half rise=1 td=$&t1 targ v({pin}) val=$&half "
            f"{edge['EDGE1']}=1 td=$&t1\n"
            f"    meas tran s1 trig v({pin}) val={edge['TRIG1']} {edge['EDGE1']}=1 td=$&t1 targ v({pin}) "
            f"val={edge['TARG1']} {edge['EDGE1']}=1 td=$&t1")


def _combinational_points(slew_ps, load_ff, settling):
    expected = expected_transition_ps(load_ff)
    length = 4 * settling * expected + 2 * slew_ps / 0.8 + float(DATA_RAMP.rstrip("p"))
    return length / min(expected / STEPS_PER_TRANSITION, MAX_STEP_PS) + 2 * WINDOW_POINTS


def combinational_rows(kit_cell, corner, netlist_path, kit_arc):
    """The sessions of a combinational group on the kit's grid: for each side state that one of its output
    edges needs, one per slew row."""
    slews, loads = kit_arc.indices
    by_edge = combinational_states(kit_cell, kit_arc)
    chosen = list(dict.fromkeys(state for found in by_edge.values() for state in found))
    rows = [[combinational_job(kit_cell, corner, netlist_path, kit_arc, state, [slew], loads) for slew in slews]
            for state in chosen]
    # A state takes only the edges that the group's tables hold.
    return [[(job, meta | {"taken": tuple(edge for edge in meta["taken"] if state in by_edge.get(edge, ()))})
             for job, meta in row] for state, row in zip(chosen, rows)]


def delay_tables(results, meta):
    """Delay and transition tables of a clock-to-Q or combinational session, of the edges that its state takes."""
    tables = clock_to_q_tables(results, meta)
    if "taken" not in meta:
        return tables
    return {name: table for name, table in tables.items() if name.removeprefix("cell_").split("_")[0] in meta["taken"]}


def join_rows(parts):
    """Tables of the slew rows of one arc, in row order, as one table each."""
    return {name: np.vstack([part[name] for part in parts]) for name in parts[0]}


def slowest(by_state):
    """The tables of the slowest side state at each point and output edge, and the index of that state in the
    list given: each edge's transition is taken from the state whose delay is taken. The first of equal delays
    counts. A state without an edge's tables does not compete for that edge."""
    tables, chosen = {}, {}
    for edge in ("rise", "fall"):
        having = [number for number, tables_ in enumerate(by_state) if f"cell_{edge}" in tables_]
        if not having:
            continue
        delays = np.stack([by_state[number][f"cell_{edge}"] for number in having])
        transitions = np.stack([by_state[number][f"{edge}_transition"] for number in having])
        picks = np.argmax(delays, axis=0)
        chosen[edge] = np.asarray(having)[picks]
        tables[f"cell_{edge}"] = np.take_along_axis(delays, picks[None], axis=0)[0]
        tables[f"{edge}_transition"] = np.take_along_axis(transitions, picks[None], axis=0)[0]
    return tables, chosen


def capacitance_job(kit_cell, corner, netlist_path, pin):
    """The capacitance session of an input pin, which pulses it at every level of the other inputs."""
    process, parsed, fields = _common(kit_cell, corner, netlist_path)
    cell, outputs = kit_cell.name, kit_cell.outputs
    inputs = parsed.inputs(outputs)
    side = [other for other in inputs if other != pin]
    if pin not in inputs or not side:
        raise BenchError(f"{cell}: the capacitance bench needs {pin} and another input, the cell has {inputs}")
    ramp = CAPACITANCE_SLEW_PS / 0.8
    times = {"T1": 200, "T2": 500, "T3": 800, "T4": 1100, "STOP": 1400}
    levels = list(itertools.product((0, 1), repeat=len(side)))
    deck = ngspice.render("capacitance.sp", fields | {
        "PIN": pin, "RAMP": f"{ramp:g}p", "MAX_STEP": f"{CAPACITANCE_STEP_PS:g}p",
        "SIDE_PARAMETERS": " ".join(f"side_{other}=0" for other in side),
        "SIDES": "\n".join(f"V{other} {other} 0 {{side_{other}*vdd}}" for other in side),
        "LOADS": "\n".join(f"CLOAD{output} {output} 0 {kit_cell.first_load():g}f" for output in outputs),
        "STATES": " ".join(str(number) for number in range(len(levels))),
        "SIDE_LEVELS": "\n".join(f"compose levels_{other} values {' '.join(str(values[place]) for values in levels)}"
                                 for place, other in enumerate(side)),
        "SET_SIDES": "\n".join(f"  let level = levels_{other}[$state]\n  alterparam side_{other} = $&level"
                               for other in side),
        **{name: f"{value}p" for name, value in times.items()}, "POINT_LIMIT": CAPACITANCE_POINT_LIMIT,
    })
    expect = [f"{name}:{state}" for name in ("rise", "fall", "points") for state in range(len(levels))]
    labels = {str(number): ", ".join(f"{other} {'high' if level else 'low'}" for other, level in zip(side, values))
              for number, values in enumerate(levels)}
    return Job(f"{cell}/{corner}/{pin}_capacitance", deck, expect, labels,
               len(levels) * times["STOP"] / CAPACITANCE_STEP_PS, "capacitance")


def capacitance_values(results):
    """Rise and fall capacitance in fF: the largest over the levels of the other inputs."""
    for name, value in results.items():
        if not name.startswith("points") and not value > 0:
            raise BenchError(f"capacitance {name} came out {value * 1e15:g} fF")
    return {edge: max(value for name, value in results.items() if name.startswith(f"{edge}:")) * 1e15
            for edge in ("rise", "fall")}
