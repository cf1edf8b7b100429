import csv

import numpy as np
import pytest
from conftest import CASES, CELL

from toage import cli, kitcell, liberty, margin, scenario

SCENARIO = CASES / "margin_flop.toml"
ARC = ("QN", "CLK", "rising_edge", "")
SETUP = ("D", "CLK", "setup_rising", "")
SLEWS = [5.0, 40.0]
LOADS = [0.72, 2.88]
CONSTRAINT_SLEWS = [5.0, 40.0, 160.0]

# cell_fall and cell_rise hold the hand calculations below; the transitions move by more than twice their
# tolerance everywhere.
FRESH = {"cell_fall": [[100, 120], [140, 160]], "cell_rise": [[20, 30], [40, 60]],
         "rise_transition": [[10, 20], [30, 40]], "fall_transition": [[12, 22], [32, 42]]}
AGED = {"cell_fall": [[111, 140], [170, 200]], "cell_rise": [[23, 34], [43.5, 66]],
        "rise_transition": [[16, 28], [40, 52]], "fall_transition": [[18, 30], [42, 54]]}
# Setup rows 15 ps apart, with negative entries; the aged rise_constraint is 5 ps lower and fall_constraint 6 ps
# higher everywhere.
SETUP_FRESH = np.array([[-10.0, 0.0, 10.0], [5.0, 15.0, 25.0], [20.0, 30.0, 40.0]])
ROW = f"plan:margin:margin_flop:tt_10y:{CELL}:CLK_QN_cell_rise"


def constraint(values, rows=CONSTRAINT_SLEWS, columns=CONSTRAINT_SLEWS):
    return {"index_1": list(rows), "index_2": list(columns), "values": np.asarray(values, dtype=float)}


def write_library(build, corner, delays, setup=None):
    tables = {"index_1": SLEWS, "index_2": LOADS,
              "timing": {ARC: {kind: np.asarray(values, dtype=float) for kind, values in delays.items()}},
              "capacitance": {"CLK": {"rise": 0.47, "fall": 0.47}, "D": {"rise": 0.55, "fall": 0.55}}}
    if setup is not None:
        tables["timing"][SETUP] = setup
    path = margin.library(build, corner)
    liberty.write_cell_library(kitcell.read(CELL, "tt"), f"toage_{corner}", tables, path, "margin test", date="test")
    return path


def write_pair(build, aged_setup=None, fresh_setup=None, flip=False):
    """The fresh and ten-year libraries of the test scenario; flip reverses every table's values."""
    def order(values):
        return np.asarray(values, dtype=float)[::-1, ::-1] if flip else values
    fresh_setup = fresh_setup or {"rise_constraint": constraint(SETUP_FRESH),
                                  "fall_constraint": constraint(SETUP_FRESH)}
    aged_setup = aged_setup or {"rise_constraint": constraint(SETUP_FRESH - 5),
                                "fall_constraint": constraint(SETUP_FRESH + 6)}
    fresh = write_library(build, "tt_fresh", {kind: order(values) for kind, values in FRESH.items()}, fresh_setup)
    aged = write_library(build, "tt_10y", {kind: order(values) for kind, values in AGED.items()}, aged_setup)
    return fresh, aged


def by_name(build):
    return {arc.name: arc for arc in margin.compare(margin.library(build, "tt_fresh"),
                                                    margin.library(build, "tt_10y"), CELL, "tt_10y")}


@pytest.mark.parametrize("flip", [False, True])
def test_margins_by_hand(build, flip):
    write_pair(build, flip=flip)
    arcs = by_name(build)
    assert set(arcs) == {"CLK_QN_cell_rise", "CLK_QN_cell_fall", "CLK_QN_rise_transition", "CLK_QN_fall_transition",
                         "D_setup_rising_rise_constraint", "D_setup_rising_fall_constraint"}
    corner = (40.0, 2.88) if flip else (5.0, 0.72)
    # 100 to 111 ps: tolerance 5 ps, margin 11 / 10. The other points give 20/12, 30/14 and 40/16.
    fall = arcs["CLK_QN_cell_fall"].least_point
    assert (fall.index_1, fall.index_2, fall.fresh, fall.aged) == (*corner, 100.0, 111.0)
    assert (fall.move, fall.tolerance, fall.margin) == pytest.approx((11.0, 5.0, 1.1))
    assert arcs["CLK_QN_cell_fall"].margin == pytest.approx((20 / 12 + 30 / 14) / 2)
    # 20 to 23 ps: the 2 ps floor, margin 3 / 4. The other points give 4/4, 3.5/4 and 6/6.
    rise = arcs["CLK_QN_cell_rise"].least_point
    assert (rise.index_1, rise.index_2, rise.fresh, rise.aged) == (*corner, 20.0, 23.0)
    assert (rise.move, rise.tolerance, rise.margin) == pytest.approx((3.0, 2.0, 0.75))
    assert arcs["CLK_QN_cell_rise"].margin == pytest.approx((3.5 / 4 + 1) / 2)
    assert arcs["CLK_QN_cell_rise"].short_points == 4
    assert arcs["CLK_QN_cell_rise"].short and not arcs["CLK_QN_cell_fall"].short
    # Setup from -10 to -15 ps: the move's size counts, against the 2 ps floor, 5 / 4.
    setup = {(point.index_1, point.index_2): point for point in arcs["D_setup_rising_rise_constraint"].points}
    assert (setup[(5.0, 5.0)].move, setup[(5.0, 5.0)].margin) == pytest.approx((-5.0, 1.25))
    assert arcs["D_setup_rising_fall_constraint"].least_point.margin == pytest.approx(6 / 4)
    assert margin.least(list(arcs.values())).name == "CLK_QN_cell_rise"


LOW = margin.Point(5.0, 0.72, 100.0, 108.0)
HIGH = margin.Point(40.0, 2.88, 100.0, 85.0)


@pytest.mark.parametrize("points", [(LOW, HIGH), (HIGH, LOW)])
def test_an_arcs_least_point_whatever_the_order(points):
    arc = margin.ArcMargin("tt_10y", CELL, ARC + ("cell_rise",), points)
    assert arc.least_point is LOW
    assert (LOW.margin, HIGH.margin) == pytest.approx((0.8, 1.5))
    assert arc.margin == pytest.approx(1.15)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)])
def test_the_least_arc_whatever_the_order(first, second):
    arcs = [margin.ArcMargin("tt_10y", CELL, ARC + ("cell_rise",), (first,)),
            margin.ArcMargin("tt_10y", CELL, ARC + ("cell_fall",), (second,))]
    assert margin.least(arcs).least_point is LOW


def single(aged):
    return [margin.ArcMargin("tt_10y", CELL, ARC + ("cell_rise",), (margin.Point(5.0, 0.72, 100.0, aged),))]


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nplan:cell:DHLx2_ASAP7_75t_R  not built yet\n" + "".join(
        f"{row}  moves by too little\n" for row in rows))
    return path


@pytest.mark.parametrize("aged, value", [(109.99, 0.999), (90.01, 0.999), (110.01, 1.001), (89.99, 1.001)])
@pytest.mark.parametrize("with_row", [False, True])
def test_a_margin_just_past_the_limit_against_the_pending_rows(tmp_path, aged, value, with_row):
    arcs = single(aged)
    assert arcs[0].margin == pytest.approx(value, abs=1e-9)
    problems = margin.pending_problems(arcs, "margin_flop", pending(tmp_path, *([ROW] if with_row else [])))
    if value < 1 and not with_row:
        assert len(problems) == 1 and f"{ROW} is missing" in problems[0] and f"{aged - 100:+.2f} ps" in problems[0]
    elif value > 1 and with_row:
        assert len(problems) == 1 and "is stale" in problems[0] and "1.001" in problems[0]
    else:
        assert problems == []


def test_a_row_that_names_no_arc_fails_and_other_scenarios_rows_are_left(tmp_path):
    rows = [f"plan:margin:margin_flop:tt_10y:{CELL}:CLK_QN_cell_fall", ROW.replace("margin_flop", "sample")]
    problems = margin.pending_problems(single(111.0), "margin_flop", pending(tmp_path, *rows))
    assert len(problems) == 1 and "CLK_QN_cell_fall names no arc" in problems[0]


@pytest.mark.parametrize("rows, message", [
    ([f"plan:margin:margin_flop:tt_10y:{CELL}"], "SCENARIO:CORNER:CELL:ARC"),
    ([ROW + ":extra"], "SCENARIO:CORNER:CELL:ARC"),
    (["plan:margin:margin_flop:tt_10y::CLK_QN_cell_rise"], "SCENARIO:CORNER:CELL:ARC"),
    ([ROW, ROW], "also on line 3"),
])
def test_a_garbled_pending_list_fails(tmp_path, rows, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.pending_problems(single(105.0), "margin_flop", pending(tmp_path, *rows))


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(margin.MarginError, match="missing"):
        margin.pending_problems(single(105.0), "margin_flop", tmp_path / "pending")


def run(build, *extra):
    return cli.main(["--build", str(build), "margin", str(SCENARIO), *extra])


def test_the_command_reports_writes_and_judges_the_pending_list(build, tmp_path, capsys):
    write_pair(build)
    assert run(build) == 0
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1] == (f"least margin: 0.938, tt_10y {CELL} CLK_QN_cell_rise, whose least "
                                            f"point, 0.750 at 5, 0.72, moves +3.00 ps from 20.00 ps")
    assert f"| tt_10y | {CELL} | CLK_QN_cell_fall | 4 | 1.905 | 0 | 1.100 | 5, 0.72 | 100.00 | 111.00 | +11.00 |" in out
    with open(build / "margin" / "margin_flop.csv", newline="") as stream:
        rows = {row["arc"]: row for row in csv.DictReader(stream)}
    assert len(rows) == 6
    assert (float(rows["CLK_QN_cell_rise"]["least_point_margin"]), float(rows["CLK_QN_cell_rise"]["tolerance_ps"]),
            float(rows["CLK_QN_cell_rise"]["margin"])) == pytest.approx((0.75, 2.0, 0.9375))
    assert rows["D_setup_rising_rise_constraint"]["points"] == "9"
    assert run(build, "--pending", str(pending(tmp_path))) == 1
    assert f"{ROW} is missing" in capsys.readouterr().err
    assert run(build, "--pending", str(pending(tmp_path, ROW))) == 0
    assert run(build, "--pending", str(pending(tmp_path, ROW, ROW.replace("cell_rise", "cell_fall")))) == 1
    assert "CLK_QN_cell_fall is stale: its margin is 1.905" in capsys.readouterr().err


def test_the_command_leaves_out_the_group_of_an_unseen_point_row(build, tmp_path, capsys):
    write_pair(build)
    row = f"plan:unseen:margin_flop:tt_fresh:{CELL}:D_setup_rising_fall_constraint"
    assert run(build, "--pending", str(pending(tmp_path, ROW, row))) == 0
    out = capsys.readouterr().out
    assert "| D_setup_rising" not in out
    assert (f"not compared: the timing group of D_setup_rising_fall_constraint of {CELL}, which its unseen-point "
            f"row leaves out of the library of tt_fresh") in out


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "is missing"),
    (lambda path: path.write_text("library (toage_tt_10y) {\n  cell (DFFHQNx1_ASAP7_75t_R) {\n"), "cannot parse"),
    (lambda path: path.write_text(path.read_text().replace('"5, 40"', '"5, 40, 80"')), "values for 3 x 2"),
    (lambda path: path.write_text(path.read_text().replace("111, 140", "111", 1)), None),
])
def test_a_missing_or_garbled_library_fails(build, capsys, spoil, message):
    _, aged = write_pair(build)
    spoil(aged)
    assert run(build) == 1
    assert "error" in capsys.readouterr().err
    assert not (build / "margin" / "margin_flop.csv").exists()
    with pytest.raises((FileNotFoundError, ValueError), match=message):
        margin.scenario_margins(scenario.load(SCENARIO), build)


def test_a_missing_table_fails(build):
    write_pair(build)
    write_library(build, "tt_10y", AGED)
    with pytest.raises(margin.MarginError, match="tt_10y.lib lacks D CLK setup_rising fall_constraint"):
        by_name(build)
    write_pair(build)
    write_library(build, "tt_fresh", FRESH)
    with pytest.raises(margin.MarginError, match="tt_fresh.lib lacks D CLK setup_rising fall_constraint"):
        by_name(build)
    write_pair(build)
    write_library(build, "tt_10y", AGED).write_text(margin.library(build, "tt_10y").read_text().replace(
        "cell (DFFHQNx1_ASAP7_75t_R)", "cell (DFFHQNx3_ASAP7_75t_R)"))
    with pytest.raises(ValueError, match="is not in"):
        by_name(build)


def test_refined_axes_keep_only_the_common_points(build):
    # The aged table has an added D slew of 20 ps and the fresh one an added CLK slew of 100 ps. Rows 15 ps apart
    # mean that any point taken from a neighbouring row or column would not move by -5 ps.
    rows, columns = [5.0, 20.0, 40.0, 160.0], [5.0, 40.0, 100.0, 160.0]
    fresh = np.insert(SETUP_FRESH, 2, 50.0, axis=1)
    aged = np.insert(SETUP_FRESH - 5, 1, -100.0, axis=0)
    write_pair(build, fresh_setup={"rise_constraint": constraint(fresh, CONSTRAINT_SLEWS, columns),
                                   "fall_constraint": constraint(SETUP_FRESH)},
               aged_setup={"rise_constraint": constraint(aged, rows, CONSTRAINT_SLEWS),
                           "fall_constraint": constraint(SETUP_FRESH + 6)})
    arc = by_name(build)["D_setup_rising_rise_constraint"]
    assert {(point.index_1, point.index_2) for point in arc.points} == {
        (row, column) for row in CONSTRAINT_SLEWS for column in CONSTRAINT_SLEWS}
    assert [point.move for point in arc.points] == pytest.approx([-5.0] * 9)


def test_tables_with_no_index_value_in_common_fail(build):
    write_pair(build, aged_setup={"rise_constraint": constraint(SETUP_FRESH - 5, [10.0, 20.0, 80.0]),
                                  "fall_constraint": constraint(SETUP_FRESH + 6)})
    with pytest.raises(margin.MarginError, match="no index value in common"):
        by_name(build)


def test_a_group_left_out_of_one_library_is_not_compared(tmp_path):
    """Hold of D stands only in the fresh library, as where refinement leaves its aged table out."""
    build = tmp_path / "build"
    hold = {"rise_constraint": constraint(SETUP_FRESH), "fall_constraint": constraint(SETUP_FRESH + 1)}
    write_pair(build)
    fresh = margin.library(build, "tt_fresh")
    tables = {"index_1": SLEWS, "index_2": LOADS,
              "timing": {ARC: {kind: np.asarray(values, dtype=float) for kind, values in FRESH.items()},
                         SETUP: {"rise_constraint": constraint(SETUP_FRESH), "fall_constraint": constraint(SETUP_FRESH)},
                         ("D", "CLK", "hold_rising", ""): hold},
              "capacitance": {"CLK": {"rise": 0.47, "fall": 0.47}, "D": {"rise": 0.55, "fall": 0.55}}}
    liberty.write_cell_library(kitcell.read(CELL, "tt"), "toage_tt_fresh", tables, fresh, "margin test", date="test")
    aged = margin.library(build, "tt_10y")
    with pytest.raises(margin.MarginError, match="tt_10y.lib lacks D CLK hold_rising"):
        margin.compare(fresh, aged, CELL, "tt_10y")
    names = {arc.name for arc in margin.compare(fresh, aged, CELL, "tt_10y", {"D_hold_rising_fall_constraint"})}
    assert names == {arc.name for arc in margin.compare(margin.library(build, "tt_10y"), aged, CELL, "tt_10y")}
    assert not any("hold" in name for name in names)
