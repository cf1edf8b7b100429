"""The unseen-point sweep: points that no table holds, simulated directly and compared with the written tables.

Each point of the list is simulated with the benches that made the tables, and each table is interpolated at
it as OpenSTA does. The worst error, as a share of max(5 %, 2 ps), must not exceed 1.
"""

import csv
import dataclasses
from pathlib import Path

import numpy as np

from . import bench, constraint, liberty

RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT_PS = 2.0
FIELDS = ["pin", "related_pin", "timing_type", "table", "index_1", "index_2"]
# A list of a cell with conditional groups names each point's group by its when, left empty for the
# unconditional group.
WHEN_FIELDS = FIELDS[:3] + ["when"] + FIELDS[3:]


class UnseenError(Exception):
    """A list of points that can't be read, or a point that no written table holds."""


@dataclasses.dataclass(frozen=True)
class Point:
    key: tuple  # (pin, related_pin, timing_type, when, table), the unconditional group's with when ''
    index_1: float
    index_2: float


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"the list of unseen points {path} is missing")
    with open(path, newline="") as stream:
        lines = [(number, line) for number, line in enumerate(stream, 1) if not line.startswith("#")]
    reader = csv.DictReader(line for _, line in lines)
    if reader.fieldnames not in (FIELDS, WHEN_FIELDS):
        raise UnseenError(f"{path} must have the columns {', '.join(FIELDS)}, or {', '.join(WHEN_FIELDS)}")
    fields = reader.fieldnames
    # Messages name the line of the file, comment lines included.
    rows = [(lines[reader.line_num - 1][0], row) for row in reader]
    if not rows:
        raise UnseenError(f"{path} holds no points")
    points = []
    for number, row in rows:
        if None in row:
            raise UnseenError(f"{path}: line {number} has more columns than {', '.join(fields)}")
        try:
            points.append(Point((row["pin"], row["related_pin"], row["timing_type"], row.get("when", ""),
                                 row["table"]), float(row["index_1"]), float(row["index_2"])))
        except (TypeError, ValueError):
            raise UnseenError(f"{path}: line {number} is not {', '.join(fields)}: {row}") from None
        if any(not row[name] for name in FIELDS[:4]):
            raise UnseenError(f"{path}: line {number} leaves a column empty")
    return points


def limit(simulated):
    return max(RELATIVE_LIMIT * abs(simulated), ABSOLUTE_LIMIT_PS)


def check_off_grid(points, tables):
    """Every point must lie strictly between index values on both axes of its table."""
    for point in points:
        if point.key not in tables:
            raise UnseenError(f"no written table {point.key}")
        index_1, index_2, _ = tables[point.key]
        for axis, value in ((index_1, point.index_1), (index_2, point.index_2)):
            if not axis[0] < value < axis[-1] or np.any(np.isclose(axis, value)):
                raise UnseenError(f"{point.key} at {point.index_1:g}, {point.index_2:g} is not off the grid "
                                  f"inside the table")


def jobs(kit_cell, corner, netlist_path, points, tables):
    """Clock-to-Q and combinational sessions of each side state per delay point, and one search per constraint
    point from its table's value, over the side states of the point's timing group. Groups that share a state
    share its session."""
    sessions, named = {}, {}
    for point in points:
        group = point.key[:4]
        if group[2] not in bench.DELAY_TYPES or (group, point.index_1, point.index_2) in sessions:
            continue
        slew, load = point.index_1, point.index_2
        if group[2] == "rising_edge":
            made = [bench.clock_to_q_job(kit_cell, corner, netlist_path, group[0], state, [slew], [load])
                    for state in bench.clock_to_q_states(kit_cell, group[0])]
        else:
            kit_arc = _group(kit_cell, point.key)
            made = [row[0] for row in bench.combinational_rows(kit_cell, corner, netlist_path,
                                                               dataclasses.replace(kit_arc, indices=([slew], [load])))]
        found = []
        for job, meta in made:
            name = f"{job.name}/unseen {slew:g}:{load:g}"
            named.setdefault(name, dataclasses.replace(job, name=name))
            found.append((named[name], meta))
        sessions[(group, slew, load)] = found
    searches = {}
    for point in points:
        _, _, check, _, kind = point.key
        if check not in constraint.CHECKS:
            continue
        arcs = [constraint.arc(kit_cell, corner, netlist_path, check, kind, state)
                for state in constraint.group_states(kit_cell, _group(kit_cell, point.key))]
        start = liberty.interpolate(*tables[point.key], point.index_1, point.index_2)
        name = f"{kit_cell.name}/{corner}/{liberty.table_name(point.key)}/unseen {point.index_1:g}:{point.index_2:g}"
        searches[point] = constraint.PointSearch(arcs, point.index_1, point.index_2, start, limit(start), name)
    return sessions, searches


def _group(kit_cell, key):
    found = [kit_arc for kit_arc in kit_cell.arcs if kit_arc.group == key[:4]]
    if not found:
        raise UnseenError(f"{kit_cell.name} has no timing group {key[:4]}")
    return found[0]


def session_jobs(sessions):
    """Each session once, where groups share it."""
    return list({job.name: job for by_state in sessions.values() for job, _ in by_state}.values())


def compare(points, tables, simulated):
    """Rows of table value, simulated value, error and share of the limit, worst first."""
    rows = []
    for point in points:
        table = liberty.interpolate(*tables[point.key], point.index_1, point.index_2)
        value = simulated[point]
        error = table - value
        rows.append({"pin": point.key[0], "related_pin": point.key[1], "timing_type": point.key[2],
                     "when": point.key[3], "table": point.key[4], "index_1": point.index_1, "index_2": point.index_2,
                     "table_ps": table, "simulated_ps": value, "error_ps": error,
                     "share": abs(error) / limit(value)})
    return sorted(rows, key=lambda row: -row["share"])


def worst(rows):
    """The row of the largest share, the first of equal ones. A share that is not a number counts as the largest."""
    if not rows:
        raise UnseenError("there are no unseen-point errors to judge")
    return max(rows, key=lambda row: np.inf if np.isnan(row["share"]) else row["share"])


def within(rows):
    """True where the worst share is at most 1."""
    return worst(rows)["share"] <= 1


def simulated_values(points, sessions, searches, results):
    values = {}
    for point in points:
        pin, _, check, _, kind = point.key
        if check in constraint.CHECKS:
            values[point] = results[searches[point].name]["value:0"]
        else:
            by_state = [bench.delay_tables(results[job.name], meta)
                        for job, meta in sessions[(point.key[:4], point.index_1, point.index_2)]]
            values[point] = float(bench.slowest(by_state)[0][kind][0, 0])
    return values


def trials(points, searches, results):
    return [int(results[searches[point].name]["trials:0"]) for point in points if point in searches]
