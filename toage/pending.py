"""Our own rows of the pending list, PREFIXSCENARIO:CORNER:CELL:ARC followed by the reason."""

import re
from pathlib import Path


class PendingError(Exception):
    """A pending list that is missing, or one of our rows that can't be read."""


def read(path, prefix):
    """The rows under a prefix: {(scenario, corner, cell, arc): line number}."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"the pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(prefix):
            continue
        fields = line.split()[0][len(prefix):].split(":")
        if len(fields) != 4 or not all(re.fullmatch(r"[A-Za-z0-9_.]+", field) for field in fields):
            raise PendingError(f"{path}:{number}: a row is {prefix}SCENARIO:CORNER:CELL:ARC, not {line.split()[0]!r}")
        if tuple(fields) in rows:
            raise PendingError(f"{path}:{number}: {line.split()[0]} is also on line {rows[tuple(fields)]}")
        rows[tuple(fields)] = number
    return rows


def named_tables(path, prefix, scenario_name, built):
    """The rows of one scenario under a prefix whose last field names a table, {(corner, cell, table): line
    number}. built holds (corner, cell, table) of every table that the scenario builds, and a row that names
    another is an error."""
    rows = {fields[1:]: number for fields, number in read(path, prefix).items() if fields[0] == scenario_name}
    for (corner, cell, table), number in rows.items():
        if (corner, cell, table) not in built:
            raise PendingError(f"{path}:{number}: {prefix}{scenario_name}:{corner}:{cell}:{table} names no table "
                               f"that scenario {scenario_name} builds")
    return rows
