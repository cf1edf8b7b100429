"""The cost benchmark of the benches: CPU time of each point on fresh, zero-shift and aged netlists.

Each point of the clock-to-Q deck, and each pin of the capacitance deck, runs as an ngspice session of its own,
so its time is that of one process, start-up included. A whole session's cost is the sum over its points.
"""

import concurrent.futures
import dataclasses
from pathlib import Path

import pandas as pd

from . import bench, kitcell, netlist, ngspice

NETLISTS = ("fresh", "zero", "aged", "uniform")
AGED = NETLISTS[1:]


class CostError(Exception):
    """A benchmark that can't be run or whose sessions fail."""


@dataclasses.dataclass
class Run:
    cell: str
    kind: str  # the deck template: clock_to_q or capacitance
    bench: str  # the arc or pin, e.g. QN_CLK_rising_edge or D_capacitance
    point: str
    netlist: str
    job: bench.Job


def netlists(sc, build, cell, uniform_mv):
    """The four netlists of a cell at tt: fresh, all shifts zero, the scenario's last lifetime, one shift on all."""
    lifetime = sc.lifetimes[-1]
    paths = {"fresh": Path(build) / "netlists" / "tt_fresh" / f"{cell}.sp",
             "aged": Path(build) / "netlists" / f"tt_{lifetime}" / f"{cell}.sp"}
    for path in paths.values():
        if not path.is_file():
            raise CostError(f"{path} is missing; `toage run` or `toage age` writes it")
    parsed = netlist.extract(cell)
    for name, volts in (("zero", 0.0), ("uniform", uniform_mv * 1e-3)):
        paths[name] = Path(build) / "cost" / "netlists" / name / f"{cell}.sp"
        netlist.write(paths[name], netlist.aged_text(parsed, {device.name: volts for device in parsed.devices}))
    return paths, f"tt_{lifetime}"


def plan(sc, build, points=None, uniform_mv=80.0):
    """One run per cell, bench, point and netlist; points are (slew ps, load fF), the kit's grid where None."""
    runs = []
    for cell in sc.cells:
        paths, aged_corner = netlists(sc, build, cell, uniform_mv)
        kit_cell = kitcell.read(cell, "tt")
        for arc in [arc for arc in kit_cell.arcs if arc.key[2] == "rising_edge"]:
            pin = arc.key[0]
            grid = points or [(slew, load) for slew in arc.indices[0] for load in arc.indices[1]]
            for state in bench.clock_to_q_states(kit_cell, pin):
                where = f" with {state.label}" if state.label else ""
                for slew, load in grid:
                    for name in NETLISTS:
                        corner = "tt_fresh" if name == "fresh" else aged_corner
                        job, _ = bench.clock_to_q_job(kit_cell, corner, paths[name], pin, state, [slew], [load])
                        runs.append(Run(cell, "clock_to_q", f"{pin}_{bench.CLOCK}_rising_edge{where}",
                                        f"{slew:g} ps, {load:g} fF", name, job))
        for pin in kit_cell.inputs:
            for name in NETLISTS:
                corner = "tt_fresh" if name == "fresh" else aged_corner
                job = bench.capacitance_job(kit_cell, corner, paths[name], pin)
                runs.append(Run(cell, "capacitance", f"{pin}_capacitance", "every side level", name, job))
    return runs


def _measure(run, folder, repeat):
    """The least CPU time over the repeats, and the most time points of any transient."""
    times = []
    for count in range(repeat):
        session = ngspice.run(run.job.deck, Path(folder) / str(count))
        results = bench.session_results(run.job, session.log, folder)
        times.append(session.cpu_seconds)
    points = max(value for name, value in results.items() if name.startswith("points:"))
    return min(times), int(points)


def measure(runs, build, repeat=1, pool_size=None, report=None):
    """Run every session; a table of CPU seconds and time points, one row per run in the order given."""
    if repeat < 1:
        raise CostError(f"each session must run at least once, not {repeat} times")
    folder = Path(build) / "cost" / "runs"
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=pool_size or bench.workers()) as pool:
        futures = {pool.submit(_measure, run, folder / str(index), repeat): index for index, run in enumerate(runs)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            index = futures[future]
            run = runs[index]
            try:
                seconds, points = future.result()
            except (ngspice.SimulationError, CostError, OSError) as error:
                failures.append(f"{run.cell} {run.bench} {run.point} {run.netlist}: {error}")
                continue
            rows.append((index, {"cell": run.cell, "kind": run.kind, "bench": run.bench, "point": run.point,
                                 "netlist": run.netlist, "cpu_s": seconds, "points": points}))
            if report and done % 20 == 0:
                report(f"cost: {done} of {len(runs)} sessions")
    if failures:
        raise CostError("; ".join(sorted(failures)))
    return pd.DataFrame([row for _, row in sorted(rows, key=lambda pair: pair[0])])


def ratios(table):
    """One row per cell, bench and point: each netlist's CPU seconds and each aged netlist's ratio to fresh."""
    wide = table.pivot_table(index=["cell", "bench", "point"], columns="netlist", values="cpu_s", sort=False)
    if any(name not in wide.columns for name in NETLISTS) or wide.isna().any().any():
        raise CostError("the benchmark lacks the run of some point on some netlist")
    for name in AGED:
        wide[f"{name}/fresh"] = wide[name] / wide["fresh"]
    return wide.reset_index()


def worst_ratio(wide):
    """The greatest aged-to-fresh ratio over every aged netlist and point: (ratio, netlist, row)."""
    best = None
    for record in wide.to_dict("records"):
        for name in AGED:
            if best is None or record[f"{name}/fresh"] > best[0]:
                best = (record[f"{name}/fresh"], name, record)
    if best is None:
        raise CostError("the benchmark has no point")
    return best


def session_costs(table):
    """CPU seconds of each cell, bench and netlist summed over its points, and the points counted."""
    grouped = table.groupby(["cell", "bench", "netlist"], sort=False).cpu_s
    return pd.DataFrame({"cpu_s": grouped.sum(), "count": grouped.size()}).reset_index()


def summary(table):
    """Markdown: each point, each whole session's cost, the worst aged-to-fresh ratio and the most time points."""
    wide = ratios(table)
    columns = [f"{name} s" for name in NETLISTS] + [f"{name}/fresh" for name in AGED]
    lines = ["| cell | bench | point | " + " | ".join(columns) + " |", "|---" * (3 + len(columns)) + "|"]
    for record in wide.to_dict("records"):
        values = [record[name] for name in NETLISTS] + [record[f"{name}/fresh"] for name in AGED]
        lines.append(f"| {record['cell']} | {record['bench']} | {record['point']} | "
                     + " | ".join(f"{value:.2f}" for value in values) + " |")
    lines += ["", "| cell | bench | netlist | grid points | CPU s |", "|---|---|---|---|---|"]
    for record in session_costs(table).to_dict("records"):
        lines.append(f"| {record['cell']} | {record['bench']} | {record['netlist']} | {record['count']} | "
                     f"{record['cpu_s']:.1f} |")
    ratio, name, record = worst_ratio(wide)
    lines += ["", f"Worst aged-to-fresh ratio: {ratio:.2f}, {name} netlist, {record['cell']} {record['bench']} "
              f"{record['point']} ({record[name]:.2f} s against {record['fresh']:.2f} s)."]
    for kind, most in table.groupby("kind").points.max().items():
        lines.append(f"Most time points of one {kind} transient: {most}.")
    return "\n".join(lines)


# The parts of a library build's core-seconds, in the order of its table.
PARTS = ("delay and transition", "capacitance", "settling runs", "reference runs", "grid trials",
         "own references", "refinement checks")


class Ledger:
    """Core-seconds of a library build by cell and part, and the pool's idle core-seconds: the wall time of each
    pool times its workers, less the sessions' busy time. A job that runs its sessions one after another, such
    as a table's search, gives its parts in its results under 'spent'; a session gives its own part."""

    def __init__(self):
        self.busy = {}  # (cell, corner, part): seconds
        self.pools = 0.0  # wall seconds times workers, summed over the pools

    def add(self, job, results, seconds):
        """Book a finished job's seconds, None where the cache held it, to its cell, corner and parts. A job's
        name begins with its cell and corner, as in 'CELL/tt_fresh/...'."""
        if seconds is None:
            return
        parts = results.get("spent") if isinstance(results.get("spent"), dict) else {job.part: seconds}
        cell, corner, *_ = job.name.split("/") + [""]
        for part, spent in parts.items():
            if part not in PARTS:
                raise CostError(f"{job.name}: no part {part!r} in the cost table")
            self.busy[(cell, corner, part)] = self.busy.get((cell, corner, part), 0.0) + spent

    def pool(self, wall, workers):
        self.pools += wall * workers

    def idle(self):
        return self.pools - sum(self.busy.values())

    def table(self, by="cell"):
        """Core-seconds, one row per cell or per corner and a total row, one column per part and a total
        column."""
        place = {"cell": 0, "corner": 1}[by]
        names = sorted({key[place] for key in self.busy})
        rows = [{by: name} | {part: sum(seconds for key, seconds in self.busy.items()
                                        if key[place] == name and key[2] == part) for part in PARTS}
                for name in names]
        frame = pd.DataFrame(rows, columns=[by, *PARTS])
        frame.loc[len(frame)] = [f"all {by}s", *(frame[part].sum() for part in PARTS)]
        frame["all parts"] = frame[list(PARTS)].sum(axis=1)
        return frame

    def text(self):
        """The tables by cell and by corner in Markdown, with the idle core-seconds and the pools' total."""
        lines = []
        for by in ("cell", "corner"):
            lines += [f"| {by} | " + " | ".join(PARTS) + " | all parts |", "|---" * (len(PARTS) + 2) + "|"]
            for record in self.table(by).to_dict("records"):
                lines.append(f"| {record[by]} | " + " | ".join(f"{record[part]:.0f}" for part in PARTS)
                             + f" | {record['all parts']:.0f} |")
            lines.append("")
        lines.append(f"Pool idle: {self.idle():.0f} core-seconds of {self.pools:.0f} (wall time times workers).")
        return "\n".join(lines)
