"""The sample margin: how far each judged arc moves with age, against twice the arcs check's tolerance.

An arc whose move from fresh to aged is within twice the tolerance could pass the arcs check with the other
corner's table, so the check would not tell the aged corner from the fresh one there (R9). At each index point
that the fresh and the aged table both hold, the margin is |aged - fresh| / (2 * max(5 % of fresh, 2 ps)). An
arc's margin is the median over those points, and an arc is short where that is at most 1. Ageing moves setup
and hold one way at some slews and the other way at others, so every constraint table has points that hardly
move, and a least over the points would call every such arc short under any sample.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import liberty, pending, unseen

JUDGED_TABLES = liberty.DELAY_TABLES + liberty.CONSTRAINT_TABLES
PENDING_PREFIX = "plan:margin:"


class MarginError(Exception):
    """Libraries that can't be compared, or a pending list that does not match the margins."""


@dataclasses.dataclass(frozen=True)
class Point:
    index_1: float
    index_2: float
    fresh: float  # ps
    aged: float  # ps

    @property
    def move(self):
        return self.aged - self.fresh

    @property
    def tolerance(self):
        return unseen.limit(self.fresh)

    @property
    def margin(self):
        return abs(self.move) / (2 * self.tolerance)


@dataclasses.dataclass(frozen=True)
class ArcMargin:
    corner: str  # the aged corner
    cell: str
    key: tuple  # (pin, related_pin, timing_type, when, table)
    points: tuple  # Point at each index point that both tables hold

    @property
    def name(self):
        """CLK_QN_cell_fall for a delay table, D_setup_rising_rise_constraint for a constraint table."""
        return liberty.table_name(self.key)

    @property
    def least_point(self):
        return min(self.points, key=lambda point: point.margin)

    @property
    def margin(self):
        """The median of the points' margins."""
        return float(np.median([point.margin for point in self.points]))

    @property
    def short_points(self):
        return sum(point.margin <= 1 for point in self.points)

    @property
    def short(self):
        return self.margin <= 1

    def row_name(self, scenario_name):
        return f"{PENDING_PREFIX}{scenario_name}:{self.corner}:{self.cell}:{self.name}"


def common_points(fresh, aged, where):
    """The fresh and aged values at every index point that both tables hold."""
    (fresh_1, fresh_2, fresh_values), (aged_1, aged_2, aged_values) = fresh, aged
    pairs = []
    for fresh_axis, aged_axis in ((fresh_1, aged_1), (fresh_2, aged_2)):
        pairs.append([(i, j) for i, value in enumerate(fresh_axis)
                      for j in np.flatnonzero(np.isclose(aged_axis, value))])
        if not pairs[-1]:
            raise MarginError(f"{where}: the fresh and aged tables hold no index value in common on an axis")
    return tuple(Point(float(fresh_1[i]), float(fresh_2[k]), float(fresh_values[i, k]), float(aged_values[j, m]))
                 for i, j in pairs[0] for k, m in pairs[1])


def _words(key):
    return " ".join(part for part in key if part)


def compare(fresh_path, aged_path, cell, corner, left_out=frozenset()):
    """The margin of every judged table of a cell between a fresh and an aged library. left_out names tables
    (liberty.table_name) whose timing groups either library leaves out, and those groups are not compared."""
    fresh, aged = liberty.cell_tables(fresh_path, cell), liberty.cell_tables(aged_path, cell)
    fresh = {key: table for key, table in fresh.items() if not liberty.group_table_names(key) & left_out}
    aged = {key: table for key, table in aged.items() if not liberty.group_table_names(key) & left_out}
    judged = sorted(key for key in fresh if key[4] in JUDGED_TABLES)
    if not judged:
        raise MarginError(f"{fresh_path} holds no delay or constraint table of {cell}")
    if missing := [key for key in judged if key not in aged]:
        raise MarginError(f"{aged_path} lacks {', '.join(_words(key) for key in missing)} of {cell}")
    if extra := sorted(key for key in aged if key[4] in JUDGED_TABLES and key not in fresh):
        raise MarginError(f"{fresh_path} lacks {', '.join(_words(key) for key in extra)} of {cell}")
    return [ArcMargin(corner, cell, key, common_points(fresh[key], aged[key], f"{cell} {_words(key)}"))
            for key in judged]


def library(build, corner):
    return Path(build) / "lib" / corner / f"toage_{corner}.lib"


def scenario_margins(sc, build, left_out=frozenset()):
    """Every arc of every cell at every aged corner of a scenario, against the fresh corner of its process.
    left_out holds (corner, cell, table name) of the tables that the libraries leave out, whose groups are not
    compared at either corner."""
    if not sc.lifetimes:
        raise MarginError(f"scenario {sc.name} has no lifetime to compare with fresh")
    margins = []
    for process in sc.processes:
        for label in sc.lifetimes:
            corners = {f"{process}_fresh", f"{process}_{label}"}
            for cell in sc.cells:
                names = {name for corner, other, name in left_out if corner in corners and other == cell}
                margins += compare(library(build, f"{process}_fresh"), library(build, f"{process}_{label}"), cell,
                                   f"{process}_{label}", names)
    return margins


def least(margins):
    """The arc with the least margin; the first of equals."""
    return min(margins, key=lambda arc: arc.margin)


def csv_text(margins):
    lines = ["corner,cell,arc,pin,related_pin,timing_type,when,table,points,margin,short_points,index_1,index_2,"
             "fresh_ps,aged_ps,move_ps,tolerance_ps,least_point_margin"]
    for arc in margins:
        point = arc.least_point
        lines.append(f"{arc.corner},{arc.cell},{arc.name},{','.join(arc.key)},{len(arc.points)},{arc.margin:.4f},"
                     f"{arc.short_points},{point.index_1:g},{point.index_2:g},{point.fresh:.4f},{point.aged:.4f},"
                     f"{point.move:.4f},{point.tolerance:.4f},{point.margin:.4f}")
    return "\n".join(lines) + "\n"


def read_pending(path):
    """The margin rows of a pending list: {(scenario, corner, cell, arc): line number}."""
    try:
        return pending.read(path, PENDING_PREFIX)
    except pending.PendingError as error:
        raise MarginError(str(error)) from None


def pending_problems(margins, scenario_name, path):
    """Short arcs without a row, and rows of the scenario that name no arc or an arc that is no longer short."""
    rows = read_pending(path)
    problems = []
    by_name = {(scenario_name, arc.corner, arc.cell, arc.name): arc for arc in margins}
    for name, arc in by_name.items():
        if arc.short and name not in rows:
            point = arc.least_point
            problems.append(f"{arc.row_name(scenario_name)} is missing from {path}: its margin is {arc.margin:.3f}, "
                            f"and its least point moves {point.move:+.2f} ps at {point.index_1:g}, {point.index_2:g}")
    for name, number in rows.items():
        if name[0] != scenario_name:
            continue
        if name not in by_name:
            problems.append(f"{path}:{number}: {PENDING_PREFIX}{':'.join(name)} names no arc of scenario "
                            f"{scenario_name}")
        elif not by_name[name].short:
            problems.append(f"{path}:{number}: {PENDING_PREFIX}{':'.join(name)} is stale: its margin is "
                            f"{by_name[name].margin:.3f}")
    return problems
