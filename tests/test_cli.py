import os
import subprocess
import sys

import pytest

from conftest import CASES, REPOSITORY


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
