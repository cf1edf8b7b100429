"""How far a rebuild moved each table of a scenario's per-cell libraries against an earlier build.

Each value of the new table is set against the old table at the same index point, or where the old table lacks
that point, against the old table interpolated there as OpenSTA interpolates. Constraints move in ps, and delays,
transitions and the like by their share of the old value.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import liberty

# A move is named where a constraint moves by more than this or another table by more than this share.
CONSTRAINT_LIMIT_PS = 0.2
RELATIVE_LIMIT = 0.001


@dataclasses.dataclass(frozen=True)
class Move:
    corner: str
    cell: str
    key: tuple  # (pin, related_pin, timing_type, when, kind)
    index_1: float
    index_2: float
    old: float
    new: float
    on_grid: bool  # the old table holds this index point

    @property
    def constraint(self):
        return self.key[4].endswith("_constraint")

    @property
    def size(self):
        """The move in ps for a constraint, else as a share of the old value."""
        if self.constraint:
            return abs(self.new - self.old)
        return abs(self.new - self.old) / abs(self.old) if self.old else np.inf

    @property
    def beyond(self):
        return self.size > (CONSTRAINT_LIMIT_PS if self.constraint else RELATIVE_LIMIT)


def table_moves(corner, cell, old, new):
    """Every value of the new tables against the old ones, and the names of the tables that only one holds."""
    moves = []
    for key in sorted(set(old) & set(new)):
        (old_1, old_2, old_values), (new_1, new_2, new_values) = old[key], new[key]
        for i, first in enumerate(new_1):
            for j, second in enumerate(new_2):
                on_grid = bool(np.any(np.isclose(old_1, first)) and np.any(np.isclose(old_2, second)))
                moves.append(Move(corner, cell, key, float(first), float(second),
                                  liberty.interpolate(old_1, old_2, old_values, first, second),
                                  float(new_values[i, j]), on_grid))
    alone = [(corner, cell, liberty.table_name(key), "old" if key in old else "new")
             for key in sorted(set(old) ^ set(new))]
    return moves, alone


def builds(old_build, new_build, corners, cells):
    moves, alone = [], []
    for corner in corners:
        for cell in cells:
            found = [liberty.cell_tables(Path(build) / "cells" / corner / f"{cell}.lib", cell)
                     for build in (old_build, new_build)]
            more, unmatched = table_moves(corner, cell, *found)
            moves += more
            alone += unmatched
    return moves, alone


def largest(moves):
    """The largest move, the first of equal ones."""
    return max(moves, key=lambda move: move.size)


def report(moves, alone):
    """Markdown: by table kind, the values compared, those beyond the limit and the largest move, on the old
    grid and off it, then the tables that only one build holds."""
    lines = ["| table kind | values on the old grid | beyond the limit | largest move on the grid | values off it | "
             "beyond the limit | largest move off it |", "|---|---|---|---|---|---|---|"]

    def text(move):
        if move is None:
            return ""
        size = f"{move.new - move.old:+.3f} ps" if move.constraint else \
            f"{(move.new - move.old) / move.old * 100:+.3f} %"
        return (f"{size}, {move.cell} {move.corner} {liberty.table_name(move.key)} at {move.index_1:g}, "
                f"{move.index_2:g} ({move.old:.3f} to {move.new:.3f})")

    for kind in sorted({move.key[4] for move in moves}):
        on = [move for move in moves if move.key[4] == kind and move.on_grid]
        off = [move for move in moves if move.key[4] == kind and not move.on_grid]
        lines.append(f"| {kind} | {len(on)} | {sum(move.beyond for move in on)} | {text(largest(on) if on else None)} "
                     f"| {len(off)} | {sum(move.beyond for move in off)} | {text(largest(off) if off else None)} |")
    lines += [f"only in the {where} build: {cell} {corner} {name}" for corner, cell, name, where in alone]
    return "\n".join(lines)
