import dataclasses
import io
import os
import subprocess
import sys

import numpy as np
import pandas as pd
import pytest

from conftest import CASES, CELL, D_STATE, REPOSITORY
from toage import bench, cli, constraint, kitcell, pending, refine, scenario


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
    (arc,) = [arc for arc in kitcell.read(CELL, "tt").arcs if arc.key[2] == "setup_rising"]
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    assert cli.constraint_grid(ci, arc) == ([5.0, 40.0, 160.0, 320.0], [5.0, 40.0, 80.0, 160.0, 320.0])
    kit_grid = dataclasses.replace(ci, constraint_slews=(), constraint_related_slews=())
    assert cli.constraint_grid(kit_grid, arc) == tuple(list(values) for values in arc.indices)
    with pytest.raises(bench.BenchError, match=r"constraint slews \[30.0\] ps are not index values"):
        cli.constraint_grid(dataclasses.replace(ci, constraint_slews=(5.0, 30.0, 320.0)), arc)


def test_the_related_pin_axis_takes_its_own_kit_index_values():
    (arc,) = [arc for arc in kitcell.read(CELL, "tt").arcs if arc.key[2] == "hold_rising"]
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    related = dataclasses.replace(ci, constraint_slews=(5.0, 40.0, 160.0, 320.0),
                                  constraint_related_slews=(5.0, 40.0, 80.0, 160.0, 320.0))
    assert cli.constraint_grid(related, arc) == ([5.0, 40.0, 160.0, 320.0], [5.0, 40.0, 80.0, 160.0, 320.0])
    assert cli.constraint_grid(dataclasses.replace(related, constraint_slews=()), arc) == (
        list(arc.indices[0]), [5.0, 40.0, 80.0, 160.0, 320.0])
    # Just past the kit's 80 ps, on either axis.
    with pytest.raises(bench.BenchError, match=r"related pin slews \[80.001\] ps are not index values"):
        cli.constraint_grid(dataclasses.replace(related, constraint_related_slews=(5.0, 80.001, 320.0)), arc)
    with pytest.raises(bench.BenchError, match=r"constraint slews \[80.001\] ps are not index values"):
        cli.constraint_grid(dataclasses.replace(related, constraint_slews=(5.0, 80.001, 320.0)), arc)


def test_unseen_gate_without_libraries_fails(build):
    result = toage(build, "unseen", REPOSITORY / "scenarios" / "ci.toml", CASES / "unseen_points.csv")
    assert result.returncode == 1
    assert result.stderr.startswith("toage: error: Liberty file") and "is missing" in result.stderr


def refined_table(function, corner="tt_10y", index_1=(5.0, 40.0, 320.0), index_2=(5.0, 40.0, 320.0)):
    """A constraint table refined to its end with function(row, column) as every simulation."""
    arc_ = constraint.Arc(CELL, corner, "hold_rising", "fall_constraint", "QN", "fall", 0.72, {"VDD": 0.7}, D_STATE)
    table = cli.ConstraintTable([arc_], ("D", "CLK", "hold_rising", ""), list(index_1), list(index_2))
    table.refinement = refine.Refinement(index_1, index_2, [[function(row, column) for column in index_2]
                                                           for row in index_1])
    while not table.refinement.done:
        for point, _ in table.refinement.needed():
            table.refinement.record(point, function(*point), False)
        if not table.refinement.needed():
            table.refinement.advance()
    return table


def kinked(row, column):
    """A kink between two zero crossings, which no midpoint reaches: refinement stops at its cap still missing."""
    return abs(row - 101.0) - 30.0 + 0.1 * column


ROW = f"plan:refinement:ci:tt_10y:{CELL}:D_hold_rising_fall_constraint"


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nplan:cell:DHLx2_ASAP7_75t_R  not built yet\n" + "".join(
        f"{row}  still misses after refinement\n" for row in rows))
    return path


def test_a_table_stopped_at_its_cap_needs_its_row(tmp_path):
    table = refined_table(kinked)
    assert table.refinement.added == [refine.MAX_ADDED, 0] and table.refinement.still_misses()
    with pytest.raises(bench.BenchError, match=f"{ROW} is missing from .*still misses after refinement by"):
        cli.unrefined([table], "ci", pending_list(tmp_path))
    with pytest.raises(bench.BenchError, match="the pending list, which was not given"):
        cli.unrefined([table], "ci")
    assert cli.unrefined([table], "ci", pending_list(tmp_path, ROW)) == [table]


def test_a_row_of_a_table_that_no_longer_misses_is_stale(tmp_path):
    table = refined_table(lambda row, column: 3.0 * row - 2.0 * column)
    assert not table.refinement.still_misses()
    assert cli.unrefined([table], "ci", pending_list(tmp_path)) == []
    with pytest.raises(bench.BenchError, match=f"pending:3: {ROW} is stale"):
        cli.unrefined([table], "ci", pending_list(tmp_path, ROW))
    # Rows of other scenarios are theirs.
    assert cli.unrefined([table], "ci", pending_list(tmp_path, ROW.replace(":ci:", ":sample:"))) == []


@pytest.mark.parametrize("rows, message", [
    ([ROW + ":extra"], "SCENARIO:CORNER:CELL:ARC"),
    ([ROW, ROW], "also on line 3"),
])
def test_a_garbled_pending_list_fails_the_refinement_rows(tmp_path, rows, message):
    with pytest.raises(pending.PendingError, match=message):
        cli.unrefined([refined_table(kinked)], "ci", pending_list(tmp_path, *rows))


def test_a_missing_pending_list_fails_the_refinement_rows(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        cli.unrefined([refined_table(kinked)], "ci", tmp_path / "pending")


UNSEEN_ROW = f"plan:unseen:ci:tt_fresh:{CELL}:D_hold_rising_fall_constraint"


def test_an_unseen_point_row_leaves_its_tables_group_out(tmp_path):
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    table = ("tt_fresh", CELL, "D_hold_rising_fall_constraint")
    # Rows of other scenarios are theirs.
    path = pending_list(tmp_path, UNSEEN_ROW, UNSEEN_ROW.replace(":ci:", ":sample:").replace("D_hold", "SE_hold"))
    assert cli.unseen_rows(ci, path) == {table: ("D", "CLK", "hold_rising", "")}
    assert cli.left_out_tables(ci, path) == {table: "unseen-point"}
    assert cli.left_out_tables(ci, pending_list(tmp_path, ROW, UNSEEN_ROW)) == {
        table: "unseen-point", ("tt_10y", CELL, "D_hold_rising_fall_constraint"): "refinement"}
    assert cli.unseen_rows(ci, None) == cli.left_out_tables(ci, None) == {}


def test_an_arcs_row_leaves_its_tables_group_out(tmp_path):
    """A table that signoff's arcs check found to miss, named under plan:arcs:, beside an unseen-point row."""
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    arcs_row = f"plan:arcs:ci:tt_10y:{CELL}:D_setup_rising_fall_constraint"
    path = pending_list(tmp_path, UNSEEN_ROW, arcs_row)
    table = ("tt_10y", CELL, "D_setup_rising_fall_constraint")
    assert cli.arcs_rows(ci, path) == {table: ("D", "CLK", "setup_rising", "")}
    assert cli.left_out_tables(ci, path) == {table: "arcs", ("tt_fresh", CELL, "D_hold_rising_fall_constraint"):
                                             "unseen-point"}
    with pytest.raises(pending.PendingError, match="names no table that scenario ci builds"):
        cli.left_out_tables(ci, pending_list(tmp_path, arcs_row.replace("D_setup", "SE_setup")))


@pytest.mark.parametrize("row", [
    UNSEEN_ROW.replace("tt_fresh", "tt_1y"),
    UNSEEN_ROW.replace(CELL, "DFFHQNx3_ASAP7_75t_R"),
    UNSEEN_ROW + "_when_D",
    f"plan:unseen:ci:tt_fresh:{CELL}:CLK_min_pulse_width_rise_constraint",
])
def test_an_unseen_point_row_of_a_table_the_scenario_does_not_build_fails(tmp_path, row):
    with pytest.raises(pending.PendingError, match=f"pending:3: {row} names no table that scenario ci builds"):
        cli.left_out_tables(scenario.load(REPOSITORY / "scenarios" / "ci.toml"), pending_list(tmp_path, row))


def test_lib_and_unseen_fail_before_any_session_on_a_row_of_a_table_not_built(build, tmp_path):
    ci = REPOSITORY / "scenarios" / "ci.toml"
    path = pending_list(tmp_path, UNSEEN_ROW + "_when_D")
    for command in (["lib", ci], ["unseen", ci, CASES / "unseen_points.csv"]):
        result = toage(build, *command, "--pending", path)
        assert result.returncode == 1 and "names no table that scenario ci builds" in result.stderr, result.stderr
    assert not build.exists()


@pytest.mark.parametrize("rows, message", [
    ([UNSEEN_ROW + ":extra"], "SCENARIO:CORNER:CELL:ARC"),
    ([f"plan:unseen:ci:tt_fresh:{CELL}"], "SCENARIO:CORNER:CELL:ARC"),
    ([UNSEEN_ROW.replace("tt_fresh", "tt-fresh")], "SCENARIO:CORNER:CELL:ARC"),
    ([UNSEEN_ROW, UNSEEN_ROW], "also on line 3"),
])
def test_a_garbled_unseen_point_row_fails(tmp_path, rows, message):
    with pytest.raises(pending.PendingError, match=message):
        cli.left_out_tables(scenario.load(REPOSITORY / "scenarios" / "ci.toml"), pending_list(tmp_path, *rows))


def point(most):
    return cli.Point(5.0, 5.0, 1.0, 4, 1, 2000, most, 0.0, False, "")


@pytest.mark.parametrize("order", [1, -1], ids=["most last", "most first"])
def test_table_line_and_summary_by_hand(order):
    """Midpoints 0.5 ps off on index_1 and 0.8 ps off on index_2, each a share of its 1 ps limit."""
    bends = {(5.0, 0.0): 0.5, (10.0, 0.5): 0.8}
    table = refined_table(lambda row, column: bends.get((row, column), 0.0), index_1=(0.0, 10.0), index_2=(0.0, 1.0))
    table.points = [point(600), point(900)][::order]
    assert cli.table_line(table).endswith(
        "D_hold_rising_fall_constraint: at most 900 time points a trial; worst midpoint on index_1 0.50 ps, 0.50 of "
        "its limit, between 0 and 10 ps at 0 ps; worst midpoint on index_2 0.80 ps, 0.80 of its limit, between 0 "
        "and 1 ps at 10 ps")
    assert cli.table_summary([table]).splitlines()[1:] == [
        "D_hold_rising_fall_constraint,2,900,index_1,0,10,0,0.5000,0.5000",
        "D_hold_rising_fall_constraint,2,900,index_2,0,1,10,0.8000,0.8000"]


@pytest.mark.parametrize("transposed, worse_axis", [(False, 2), (True, 1)])
def test_the_missing_row_names_the_worse_axis(tmp_path, transposed, worse_axis):
    """Kinks on both axes, five times steeper along index_2 or, transposed, along index_1."""

    def function(row, column):
        if transposed:
            row, column = column, row
        return abs(row - 101.0) + 5.0 * abs(column - 101.0) - 30.0

    table = refined_table(function)
    misses = table.refinement.still_misses()
    assert len(misses) == 2 and misses[0].error != misses[1].error
    worst = max(misses, key=lambda miss: miss.share)
    assert worst.axis + 1 == worse_axis
    with pytest.raises(bench.BenchError, match=f"by {worst.error:.2f} ps .* on index_{worse_axis},"):
        cli.unrefined([table], "ci", pending_list(tmp_path))


def test_the_row_of_a_when_group_spells_out_its_when(tmp_path):
    table = refined_table(kinked)
    table.key = ("SE", "CLK", "hold_rising", "(D * !SI)")
    row = f"plan:refinement:ci:tt_10y:{CELL}:SE_hold_rising_fall_constraint_when_D_and_not_SI"
    assert cli.row_name("ci", table) == row
    with pytest.raises(bench.BenchError, match=f"{row} is missing"):
        cli.unrefined([table], "ci", pending_list(tmp_path))
    assert cli.unrefined([table], "ci", pending_list(tmp_path, row)) == [table]


class Search:
    """A state's grid search as take_grid() reads it: a name, the axes and its arc's state."""

    def __init__(self, name, label):
        self.name, self.rows, self.columns = name, [5.0, 40.0], [5.0, 40.0]
        self.arc = constraint.Arc(CELL, "tt_fresh", "setup_rising", "rise_constraint", "QN", "fall", 0.72,
                                  {"VDD": 0.7}, dataclasses.replace(D_STATE, sides=(("SE", 0), ("SI", label))))


def search_results(values):
    return {f"{kind}:{i}:{j}": (values[i][j] if kind == "value" else 0 if kind == "stepped" else 1)
            for kind in ("value", "trials", "references", "time_points", "most_time_points", "seconds", "stepped",
                         "slope")
            for i in range(2) for j in range(2)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_group_of_two_states_takes_the_larger_value_at_each_point(order):
    searches = [Search("low", 0), Search("high", 1)]
    results = {"low": search_results([[1.0, 5.0], [-3.0, 2.0]]), "high": search_results([[2.0, 4.0], [-4.0, 2.5]])}
    table = cli.ConstraintTable([searches[index].arc for index in order], ("D", "CLK", "setup_rising", ""),
                                [5.0, 40.0], [5.0, 40.0], [searches[index] for index in order])
    cli.take_grid(table, results)
    assert table.grid.tolist() == [[2.0, 5.0], [-3.0, 2.5]]
    assert sorted({point.state for point in table.points}) == ["SE=0,SI=0", "SE=0,SI=1"]
    assert len(table.points) == 8
    assert table.slopes[(searches[1].arc.name, 40.0, 5.0)] == 1 and len(table.slopes) == 8


def test_the_unseen_gate_of_a_cell_the_scenario_lacks_fails(build):
    result = toage(build, "unseen", REPOSITORY / "scenarios" / "ci.toml", CASES / "unseen_points.csv",
                   "--cell", "SDFHx1_ASAP7_75t_R")
    assert result.returncode == 1
    assert result.stderr.startswith("toage: error: scenario ci has no cell SDFHx1_ASAP7_75t_R")


def test_an_arc_names_its_when():
    row = {"pin": "SE", "related_pin": "CLK", "timing_type": "setup_rising", "when": "(D * !SI)"}
    assert cli.arc_text(row) == "SE to CLK setup_rising when (D * !SI)"
    assert cli.arc_text(row | {"when": ""}) == "SE to CLK setup_rising"
    assert cli.arc_text({"pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge", "when": ""}) == \
        "CLK to QN rising_edge"


def test_the_constraint_report_keeps_a_state_with_a_comma_in_its_field():
    arc_ = constraint.Arc(CELL, "tt_fresh", "setup_rising", "rise_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                          dataclasses.replace(D_STATE, sides=(("SE", 0), ("SI", 1))))
    table = cli.ConstraintTable([arc_], ("D", "CLK", "setup_rising", "(!SE * SI)"), [5.0], [320.0])
    table.points = [cli.Point(5.0, 320.0, 0.6725, 13, 1, 9000, 900, 0.0, True, "", "SE=0,SI=1", True),
                    cli.Point(7.5, 320.0, -1.25, 2, 0, 1800, 900, 0.0, False, "decided")]
    report = pd.read_csv(io.StringIO(cli.constraint_report([table])), keep_default_na=False)
    assert list(report.state) == ["SE=0,SI=1", ""]
    assert list(report.when) == ["(!SE * SI)"] * 2
    assert list(report.stepped) == [1, 0] and list(report.refinement) == ["grid", "decided"]
    assert list(report.value_ps) == [0.6725, -1.25]


def test_the_library_comment_names_the_points_on_their_own_reference_of_its_written_tables():
    arc_ = constraint.Arc(CELL, "tt_10y", "setup_rising", "fall_constraint", "QN", "rise", 0.72, {"VDD": 0.7},
                          D_STATE)
    table = cli.ConstraintTable([arc_], ("D", "CLK", "setup_rising", ""), [5.0, 40.0], [160.0, 320.0])
    table.grid = np.array([[-15.0, 0.67], [-11.0, 2.23]])
    table.points = [cli.Point(5.0, 320.0, 0.67, 13, 1, 9000, 900, 0.0, False, "", stepped=True),
                    cli.Point(22.5, 320.0, 1.4, 9, 0, 8000, 900, 0.0, False, "searched", stepped=True),
                    cli.Point(40.0, 160.0, -11.0, 3, 0, 2000, 900, 0.0, False, "")]
    assert cli.stepped_text([table]) == ("Points that stepped onto their own reference: "
                                         "D_setup_rising_fall_constraint at 5 and 320 ps.")
    assert cli.stepped_text([]) == "No constraint point of this library stepped onto its own reference."


class CornerSessions:
    """Trials whose margin rises 100 mV a picosecond through a kinked constraint, 5 ps larger at ten years: 10 ps
    plus a tenth of the data slew up to 180 ps, and half of it beyond."""

    judge = constraint.Sessions.judge
    own = constraint.Sessions.own

    def __init__(self):
        self.sessions = self.time_points = self.reference_runs = 0
        self.seconds, self.ran, self.widths, self.spent = 0.0, False, {}, {}

    def __call__(self, build, version, trial_part="grid trials"):
        return self

    @staticmethod
    def truth(corner, data_slew):
        value = 10.0 + 0.1 * data_slew if data_slew < 180 else 28.0 + 0.5 * (data_slew - 180)
        return value + (5.0 if corner == "tt_10y" else 0.0)

    def reference(self, arc_, clock_slew, data_slew=constraint.REFERENCE_DATA_SLEW_PS, own=False):
        self.sessions += 1
        return 50.0

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        margin = float(np.clip(0.1 * (offset - self.truth(arc_.corner, data_slew)), -0.35, 0.35))
        return constraint.Trial(offset, margin > 0, margin)

    def counts(self):
        return self.sessions, self.time_points, self.seconds

    def most_time_points(self, since):
        return 0


class ReferenceRun:
    """A reference run at a new clock slew, which the made-up trials do not need."""

    def __init__(self, arc_, clock_slew):
        self.name, self.cost, self.part = f"{arc_.name} reference at {clock_slew:g} ps", 0.0, "reference runs"

    def execute(self, build, version):
        return {}, None


def test_each_table_is_searched_and_refined_on_a_chain_of_its_own(build, monkeypatch):
    """The aged search starts from the fresh one's results, and each table's refinement adds 180 ps, where the
    constraint bends, and nothing else."""
    monkeypatch.setattr(constraint, "Sessions", CornerSessions())
    monkeypatch.setattr(constraint, "reference_job", lambda arc_, clock_slew: (ReferenceRun(arc_, clock_slew), {}))
    monkeypatch.setattr(bench.kit, "ngspice_version", lambda: "made up")
    rows, columns, tables, searches = [5.0, 40.0, 320.0], [5.0, 320.0], [], {}
    for corner in ("tt_fresh", "tt_10y"):
        arc_ = constraint.Arc(CELL, corner, "setup_rising", "rise_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                              D_STATE)
        searches[corner] = constraint.TableSearch(arc_, rows, columns)
        tables.append(cli.ConstraintTable([arc_], ("D", "CLK", "setup_rising", None), rows, columns,
                                          [searches[corner]]))
    results = {}
    pool = bench.Pool(build, pool_size=2)
    cli.ConstraintFlow(pool, tables, searches.values(), lambda search: searches["tt_fresh"]
                       if search is searches["tt_10y"] else None, results).start()
    pool.run()
    assert searches["tt_10y"].base is results[searches["tt_fresh"].name]
    for table in tables:
        assert table.refinement.axes == [[5.0, 40.0, 180.0, 320.0], columns]
        assert not table.refinement.still_misses()
        for row, values in zip(table.refinement.axes[0], table.refinement.values()):
            assert values == pytest.approx([CornerSessions.truth(table.arc.corner, row)] * 2, abs=0.1)


class StateSessions(CornerSessions):
    """Made-up trials of two side states whose constraints cross: SI=0 as CornerSessions has it, and SI=1 at 20 ps
    plus a twentieth of the data slew up to 100 ps and a fifth of it beyond. Each state counts its sessions."""

    def __init__(self):
        super().__init__()
        self.by_state = {}

    @staticmethod
    def state_truth(arc_, data_slew):
        if dict(arc_.state.sides)["SI"] == 0:
            return CornerSessions.truth(arc_.corner, data_slew)
        return 20.0 + 0.05 * data_slew if data_slew < 100 else 25.0 + 0.2 * (data_slew - 100)

    def trial(self, arc_, data_slew, clock_slew, offset, reference, width=None, reference_slew=None):
        self.sessions += 1
        self.by_state[arc_.state.label] = self.by_state.get(arc_.state.label, 0) + 1
        margin = float(np.clip(0.1 * (offset - self.state_truth(arc_, data_slew)), -0.35, 0.35))
        return constraint.Trial(offset, margin > 0, margin)


def flow_of(build, monkeypatch, groups):
    """Search and refine tables of the given side-state labels of SI, each group a table, on made-up trials."""
    sessions = StateSessions()
    monkeypatch.setattr(constraint, "Sessions", sessions)
    monkeypatch.setattr(constraint, "reference_job", lambda arc_, clock_slew: (ReferenceRun(arc_, clock_slew), {}))
    monkeypatch.setattr(bench.kit, "ngspice_version", lambda: "made up")
    rows, columns, searches, tables = [5.0, 40.0, 320.0], [5.0, 320.0], {}, []
    for number, labels in enumerate(groups):
        arcs = [constraint.Arc(CELL, "tt_fresh", "setup_rising", "rise_constraint", "QN", "fall", 0.72, {"VDD": 0.7},
                               dataclasses.replace(D_STATE, sides=(("SE", 0), ("SI", label)))) for label in labels]
        for arc_ in arcs:
            searches.setdefault(arc_.name, constraint.TableSearch(arc_, rows, columns))
        tables.append(cli.ConstraintTable(arcs, ("D", "CLK", "setup_rising", str(number)), rows, columns,
                                          [searches[arc_.name] for arc_ in arcs]))
    pool = bench.Pool(build, pool_size=2)
    cli.ConstraintFlow(pool, tables, searches.values(), lambda search: None, {}).start()
    pool.run()
    return tables, sessions


def own_trials(table):
    return sum(point.trials for point in table.points if point.refinement)


@pytest.mark.parametrize("plain_first", [True, False])
def test_a_group_of_two_states_takes_the_checks_of_their_own_groups(build, monkeypatch, plain_first):
    """Beside a group of each state, the group of both ends with the table that it refines to alone, and runs
    fewer trials."""
    (alone,), _ = flow_of(build / "alone", monkeypatch, [(0, 1)])
    groups = [(0, 1), (0,), (1,)] if plain_first else [(0,), (1,), (0, 1)]
    tables, sessions = flow_of(build / "beside", monkeypatch, groups)
    plain = tables[0] if plain_first else tables[2]
    assert alone.refinement.axes == plain.refinement.axes
    assert np.allclose(alone.refinement.values(), plain.refinement.values(), atol=0.1)
    for row, values in zip(plain.refinement.axes[0], plain.refinement.values()):
        truth = max(StateSessions.state_truth(arc_, row) for arc_ in plain.arcs)
        assert values == pytest.approx([truth] * 2, abs=0.1)
    shared = [point for point in plain.points if point.shared]
    assert shared and all(point.trials == 0 for point in shared)
    assert own_trials(plain) < own_trials(alone)


def test_the_later_of_two_tables_of_one_state_runs_no_check(build, monkeypatch):
    tables, _ = flow_of(build, monkeypatch, [(0,), (0,)])
    first, second = tables
    assert first.refinement.axes == second.refinement.axes == [[5.0, 40.0, 180.0, 320.0], [5.0, 320.0]]
    assert first.refinement.values() == second.refinement.values()
    assert own_trials(second) == 0 and all(point.shared for point in second.points if point.refinement)
    assert not any(point.shared for point in first.points)


def test_a_check_that_a_state_lacks_runs_in_full(build, monkeypatch):
    """A group of SI=0 and SI=1 beside a group of SI=0 only finds no check of SI=1 and runs each of its own."""
    tables, _ = flow_of(build, monkeypatch, [(0, 1), (0,)])
    plain = tables[0]
    assert not any(point.shared for point in plain.points)
