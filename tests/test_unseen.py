import re
import subprocess

import numpy as np
import pytest
from conftest import CASES, CELL, REPOSITORY, fresh_netlist

from toage import liberty, unseen

INDEX_1 = [5.0, 40.0, 320.0]
INDEX_2 = [1.0, 2.0, 4.0]
# Every corner of every interval differs.
VALUES = np.array([[10.0, 12.0, 17.0], [20.0, 25.0, 33.0], [60.0, 71.0, 90.0]])


def test_interpolation_off_the_grid_in_both_axes_by_hand():
    # At 12 ps and 1.5: u = 7/35 = 0.2, v = 0.5, between 10, 12, 20 and 25.
    expected = 0.8 * 0.5 * 10 + 0.2 * 0.5 * 20 + 0.8 * 0.5 * 12 + 0.2 * 0.5 * 25
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, 12.0, 1.5) == pytest.approx(expected)
    assert expected == pytest.approx(13.3)


def test_interpolation_in_the_last_interval_of_both_axes():
    # At 250 ps and 3.5: u = 210/280 = 0.75, v = 0.75, between 25, 33, 71 and 90.
    expected = 0.25 * 0.25 * 25 + 0.75 * 0.25 * 71 + 0.25 * 0.75 * 33 + 0.75 * 0.75 * 90
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, 250.0, 3.5) == pytest.approx(expected)


def test_interpolation_at_grid_points_and_beyond_the_ends():
    for i, row in enumerate(INDEX_1):
        for j, column in enumerate(INDEX_2):
            assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, row, column) == pytest.approx(VALUES[i, j])
    # Beyond the last slew OpenSTA extends the last interval's line: 71 + (400 - 320) * (71 - 25) / 280.
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, 400.0, 2.0) == pytest.approx(71 + 80 * 46 / 280)


def points_file(tmp_path, text):
    path = tmp_path / "points.csv"
    path.write_text(text)
    return path


def test_the_committed_list_reads_and_covers_every_table():
    points = unseen.read_points(CASES / "unseen_points.csv")
    tables = {point.key[3] for point in points}
    assert tables == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                      "fall_constraint"}
    assert {point.key[2] for point in points} == {"rising_edge", "setup_rising", "hold_rising"}


@pytest.mark.parametrize("text, message", [
    ("pin,related_pin,timing_type,table,index_1\nQN,CLK,rising_edge,cell_rise,7\n", "must have the columns"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,CLK,rising_edge,cell_rise,7,fast\n", "row 2 is not"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,,rising_edge,cell_rise,7,1\n", "leaves a column empty"),
    ("", "must have the columns"),
    ("pin,related_pin,timing_type,table,index_1,index_2\n", "holds no points"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,CLK,rising_edge,cell_rise,7,1,9\n", "more columns"),
])
def test_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(unseen.UnseenError, match=message):
        unseen.read_points(points_file(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read_points(tmp_path / "none.csv")


KEY = ("QN", "CLK", "rising_edge", "cell_rise")
TABLES = {KEY: (np.array(INDEX_1), np.array(INDEX_2), VALUES)}


@pytest.mark.parametrize("index_1, index_2", [(40.0, 1.5), (12.0, 2.0), (4.0, 1.5), (12.0, 4.5)])
def test_a_point_on_the_grid_or_outside_it_is_refused(index_1, index_2):
    with pytest.raises(unseen.UnseenError, match="not off the grid"):
        unseen.check_off_grid([unseen.Point(KEY, index_1, index_2)], TABLES)


def test_a_point_of_a_table_not_written_is_refused():
    with pytest.raises(unseen.UnseenError, match="no written table"):
        unseen.check_off_grid([unseen.Point(("QN", "CLK", "rising_edge", "cell_fall"), 12.0, 1.5)], TABLES)


@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
def test_compare_puts_the_worse_point_first(order):
    near, far = unseen.Point(KEY, 12.0, 1.5), unseen.Point(KEY, 250.0, 3.5)
    # 13.3 in the table against 13.0 simulated, a share of 0.15; and 71.69 against 60.0, a share of 3.9.
    simulated = {near: 13.0, far: 60.0}
    rows = unseen.compare([near, far][::order], TABLES, simulated)
    assert [row["index_1"] for row in rows] == [250.0, 12.0]
    assert rows[1]["share"] == pytest.approx(0.3 / 2.0)
    assert rows[0]["share"] > 1


def test_limit_is_five_percent_or_two_ps():
    assert unseen.limit(39.9) == 2.0
    assert unseen.limit(-60.0) == pytest.approx(3.0)
    # Just past the bound at 100 ps, and just inside it.
    near, far = unseen.Point(KEY, 12.0, 1.5), unseen.Point(KEY, 250.0, 3.5)
    table_value = liberty.interpolate(INDEX_1, INDEX_2, VALUES, 250.0, 3.5)
    assert unseen.compare([far], TABLES, {far: table_value / 1.0499})[0]["share"] < 1
    assert unseen.compare([far], TABLES, {far: table_value / 1.0501})[0]["share"] > 1
    assert unseen.compare([near], TABLES, {near: 13.3 + 2.01})[0]["share"] > 1


def test_interpolation_agrees_with_opensta(tmp_path):
    """A second calculation: OpenSTA's own lookups in the committed fresh sample, off the grid in both axes."""
    library = REPOSITORY / "liberty" / "toage_tt_fresh.lib"
    (tmp_path / "top.v").write_text(f"module top (CLK, D, Q);\n  input CLK, D;\n  output Q;\n"
                                    f"  {CELL} u1 (.CLK(CLK), .D(D), .QN(Q));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 1000 [get_ports CLK]\nset_clock_transition 30 [get_clocks clk]\n"
        "set_input_transition 12 [get_ports D]\nset_input_delay 0 -clock clk [get_ports D]\n"
        "set_load 4.3 [get_ports Q]\nreport_dcalc -from u1/CLK -to u1/QN -digits 4\n"
        "report_dcalc -from u1/CLK -to u1/D -digits 4\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = [float(value) for value in re.findall(r"^Table value = (\S+)$", result.stdout, re.MULTILINE)]
    tables = liberty.cell_tables(library, CELL)
    expected = [liberty.interpolate(*tables[("QN", "CLK", "rising_edge", kind)], 30.0, 4.3)
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    expected += [liberty.interpolate(*tables[("D", "CLK", "setup_rising", kind)], 12.0, 30.0)
                 for kind in ("rise_constraint", "fall_constraint")]
    assert found == pytest.approx(expected, abs=1e-3)


def test_each_unseen_point_is_a_job_of_its_own(build):
    points = [unseen.Point(KEY, 12.0, 1.5), unseen.Point(KEY, 12.0, 3.5),
              unseen.Point(("D", "CLK", "setup_rising", "rise_constraint"), 12.0, 1.5)]
    tables = TABLES | {points[2].key: (np.array(INDEX_1), np.array(INDEX_2), VALUES)}
    sessions, searches = unseen.jobs(CELL, "tt_fresh", fresh_netlist(build), points, tables)
    names = [job.name for job, _ in sessions.values()] + [search.name for search in searches.values()]
    assert len(names) == len(set(names)) == 3
    # The search starts from the table's own value there.
    (search,) = searches.values()
    assert search.start == pytest.approx(13.3)
    assert search.spread == pytest.approx(unseen.limit(13.3))
