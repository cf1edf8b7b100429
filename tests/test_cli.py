import dataclasses
import os
import subprocess
import sys

import pytest

from conftest import CASES, CELL, REPOSITORY
from toage import bench, cli, kit, liberty, scenario


def toage(build, *arguments):
    return subprocess.run([sys.executable, "-m", "toage.cli", "--build", str(build), *map(str, arguments)],
                          cwd=REPOSITORY, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(REPOSITORY)})


@pytest.mark.parametrize("name", ["unknown_cell.toml", "nokit_cell.toml"])
def test_bad_cell_writes_nothing(build, name):
    result = toage(build, "run", CASES / name)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("toage: error: "), result.stderr
    assert [path for path in build.rglob("*") if path.is_file()] == []


def test_corners_of_the_ci_scenario(build):
    result = toage(build, "corners", REPOSITORY / "scenarios" / "ci.toml")
    assert result.returncode == 0
    assert result.stdout.split() == ["tt_fresh", "tt_10y"]


def test_constraint_grid_must_be_kit_index_values():
    (arc,) = [arc for arc in liberty.kit_arcs(kit.liberty_file(CELL, "tt"), CELL) if arc["key"][2] == "setup_rising"]
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    assert cli.constraint_grid(ci, arc) == ([5.0, 40.0, 160.0, 320.0], [5.0, 40.0, 160.0, 320.0])
    assert cli.constraint_grid(dataclasses.replace(ci, constraint_slews=()), arc) == tuple(arc["indices"])
    with pytest.raises(bench.BenchError, match=r"constraint slews \[30.0\] ps are not index values"):
        cli.constraint_grid(dataclasses.replace(ci, constraint_slews=(5.0, 30.0, 320.0)), arc)


def test_unseen_gate_without_libraries_fails(build):
    result = toage(build, "unseen", REPOSITORY / "scenarios" / "ci.toml", CASES / "unseen_points.csv")
    assert result.returncode == 1
    assert result.stderr.startswith("toage: error: Liberty file") and "is missing" in result.stderr
