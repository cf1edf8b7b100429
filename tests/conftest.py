import dataclasses
from pathlib import Path

import numpy as np
import pytest

from toage import kitcell, netlist, scenario, states

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
# The base flop's only side state: D moves, and no other data input exists.
D_STATE = states.State("D", ())


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, with its cache inside it."""
    monkeypatch.delenv("TOAGE_CACHE", raising=False)
    return tmp_path / "build"


def case(name, require_model=False, **changes):
    """A scenario from tests/cases, with the settings given replaced."""
    return dataclasses.replace(scenario.load(CASES / name, require_model=require_model), **changes)


def with_workload(loaded, **changes):
    return dataclasses.replace(loaded, workload=dataclasses.replace(loaded.workload, **changes))


def fresh_netlist(build):
    path = Path(build) / "netlists" / "tt_fresh" / f"{CELL}.sp"
    netlist.write(path, netlist.extract(CELL).text)
    return path


def kit_cell():
    return kitcell.read(CELL, "tt")


def crossings(points, level):
    """Times at which a piecewise-linear source crosses a level."""
    return [t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - level) * (v1 - level) < 0]


def high_share(points, level, start, stop):
    """Share of [start, stop] during which a piecewise-linear source lies above a level."""
    times = np.array([time for time, _ in points])
    volts = np.array([volts for _, volts in points])
    edges = np.unique(np.concatenate([[start, stop], times, crossings(points, level)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    middles = (edges[:-1] + edges[1:]) / 2
    above = np.interp(middles, times, volts) > level
    return float(np.sum(np.diff(edges)[above]) / (stop - start))
