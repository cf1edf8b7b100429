import subprocess

import numpy as np
import pytest
from conftest import CASES, CELL, REPOSITORY, fresh_netlist, kit_cell

from toage import cli, kitcell, liberty, netlist, scenario, unseen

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
    tables = {point.key[4] for point in points}
    assert {point.key[3] for point in points} == {""}
    assert tables == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                      "fall_constraint"}
    assert {point.key[2] for point in points} == {"rising_edge", "setup_rising", "hold_rising"}


def test_the_constraint_points_cover_every_interval_of_the_ci_grid():
    ci = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    arcs = {arc.key[2]: arc for arc in kit_cell().arcs}
    points = [point for point in unseen.read_points(CASES / "unseen_points.csv") if point.key[4].endswith("constraint")]
    for key in {point.key for point in points}:
        for axis, slews in enumerate(cli.constraint_grid(ci, arcs[key[2]])):
            values = [(point.index_1, point.index_2)[axis] for point in points if point.key == key]
            for low, high in zip(slews, slews[1:]):
                assert any(low < value < high for value in values), (key, axis, low, high)


@pytest.mark.parametrize("text, message", [
    ("pin,related_pin,timing_type,table,index_1\nQN,CLK,rising_edge,cell_rise,7\n", "must have the columns"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,CLK,rising_edge,cell_rise,7,fast\n", "line 2 is not"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,,rising_edge,cell_rise,7,1\n", "line 2 leaves a column empty"),
    ("", "must have the columns"),
    ("pin,related_pin,timing_type,table,index_1,index_2\n", "holds no points"),
    ("pin,related_pin,timing_type,table,index_1,index_2\nQN,CLK,rising_edge,cell_rise,7,1,9\n", "line 2 has more columns"),
])
def test_garbled_list_fails(tmp_path, text, message):
    with pytest.raises(unseen.UnseenError, match=message):
        unseen.read_points(points_file(tmp_path, text))


def test_a_garbled_line_is_named_as_the_file_counts_it(tmp_path):
    text = ("# Off-grid points.\n# Comment lines count.\npin,related_pin,timing_type,table,index_1,index_2\n"
            "QN,CLK,rising_edge,cell_rise,7,1\n# Between points too.\nQN,CLK,rising_edge,cell_rise,fast,4.3\n")
    with pytest.raises(unseen.UnseenError, match="line 6 is not"):
        unseen.read_points(points_file(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read_points(tmp_path / "none.csv")


KEY = ("QN", "CLK", "rising_edge", "", "cell_rise")
TABLES = {KEY: (np.array(INDEX_1), np.array(INDEX_2), VALUES)}


@pytest.mark.parametrize("index_1, index_2", [(40.0, 1.5), (12.0, 2.0), (4.0, 1.5), (12.0, 4.5)])
def test_a_point_on_the_grid_or_outside_it_is_refused(index_1, index_2):
    with pytest.raises(unseen.UnseenError, match="not off the grid"):
        unseen.check_off_grid([unseen.Point(KEY, index_1, index_2)], TABLES)


def test_a_point_of_a_table_not_written_is_refused():
    with pytest.raises(unseen.UnseenError, match="no written table"):
        unseen.check_off_grid([unseen.Point(("QN", "CLK", "rising_edge", "", "cell_fall"), 12.0, 1.5)], TABLES)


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
    # Just inside the bound at 100 ps and just past it, then the same at the 2 ps floor.
    near, far = unseen.Point(KEY, 12.0, 1.5), unseen.Point(KEY, 250.0, 3.5)
    table_value = liberty.interpolate(INDEX_1, INDEX_2, VALUES, 250.0, 3.5)
    assert unseen.compare([far], TABLES, {far: table_value / 1.0499})[0]["share"] < 1
    assert unseen.compare([far], TABLES, {far: table_value / 1.0501})[0]["share"] > 1
    assert unseen.compare([near], TABLES, {near: 13.3 + 1.99})[0]["share"] < 1
    assert unseen.compare([near], TABLES, {near: 13.3 + 2.01})[0]["share"] > 1


@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
@pytest.mark.parametrize("share, within", [(1.0, True), (1.0001, False), (3.0, False)])
def test_the_gate_judges_the_worst_row_of_all_corners(order, share, within):
    rows = [{"corner": "tt_fresh", "cell": CELL, "share": 0.4}, {"corner": "tt_aged", "cell": CELL, "share": share}]
    rows = rows[::order]
    assert unseen.worst(rows)["corner"] == "tt_aged"
    assert unseen.within(rows) is within


@pytest.mark.parametrize("order", [1, -1], ids=["unknown last", "unknown first"])
def test_a_share_that_is_not_a_number_fails_the_gate(order):
    rows = [{"corner": "tt_fresh", "share": 0.4}, {"corner": "tt_aged", "share": float("nan")}][::order]
    assert unseen.worst(rows)["corner"] == "tt_aged"
    assert not unseen.within(rows)


@pytest.mark.parametrize("rows", [[], None], ids=["empty", "missing"])
def test_the_gate_fails_without_rows(rows):
    with pytest.raises(unseen.UnseenError, match="no unseen-point errors"):
        unseen.within(rows)


def opensta_lookups(text):
    """Each table lookup that report_dcalc prints, as (arc type, arc, quantity, table value) in its order."""
    lookups, value = [], None
    for line in text.splitlines():
        if line.startswith("Arc type: "):
            arc_type = line.removeprefix("Arc type: ")
        elif " -> " in line:
            arc = line
        elif line.startswith("Table value = "):
            value = float(line.removeprefix("Table value = "))
        elif line.startswith(("Delay = ", "Slew = ", "Check = ")):
            lookups.append((arc_type, arc, line.partition(" = ")[0], value))
            value = None
    return lookups


# A CLK slew, a load and a D slew. The first point lies in a first or inner interval, the second in the last
# interval of both axes.
OPENSTA_POINTS = [(30.0, 4.3, 12.0), (280.0, 35.0, 200.0)]


def test_interpolation_agrees_with_opensta(tmp_path):
    """A second calculation: OpenSTA's own lookups in the committed fresh sample, off the grid in both axes."""
    library = REPOSITORY / "liberty" / "toage_tt_fresh.lib"
    (tmp_path / "top.v").write_text(f"module top (CLK, D, Q);\n  input CLK, D;\n  output Q;\n"
                                    f"  {CELL} u1 (.CLK(CLK), .D(D), .QN(Q));\nendmodule\n")
    # With -max report_dcalc prints the setup arcs of D, and with -min its hold arcs.
    script = (f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
              "create_clock -name clk -period 1000 [get_ports CLK]\nset_input_delay 0 -clock clk [get_ports D]\n")
    for clock_slew, load, data_slew in OPENSTA_POINTS:
        script += (f"set_clock_transition {clock_slew} [get_clocks clk]\n"
                   f"set_input_transition {data_slew} [get_ports D]\nset_load {load} [get_ports Q]\n"
                   "report_dcalc -from u1/CLK -to u1/QN -digits 4\n"
                   "report_dcalc -from u1/CLK -to u1/D -max -digits 4\n"
                   "report_dcalc -from u1/CLK -to u1/D -min -digits 4\n")
    (tmp_path / "run.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    tables = liberty.cell_tables(library, CELL)
    expected = []
    for clock_slew, load, data_slew in OPENSTA_POINTS:
        for edge, delay, slew in (("^", "cell_rise", "rise_transition"), ("v", "cell_fall", "fall_transition")):
            for quantity, kind in (("Delay", delay), ("Slew", slew)):
                expected.append(("Reg Clk to Q", f"CLK ^ -> QN {edge}", quantity,
                                 ("QN", "CLK", "rising_edge", "", kind), clock_slew, load))
        for arc_type, check in (("setup", "setup_rising"), ("hold", "hold_rising")):
            for edge, kind in (("^", "rise_constraint"), ("v", "fall_constraint")):
                expected.append((arc_type, f"CLK ^ -> D {edge}", "Check", ("D", "CLK", check, "", kind), data_slew,
                                 clock_slew))
    # Every table kind is looked up once more inside the last interval of both its axes.
    for *_, key, index_1, index_2 in expected[len(expected) // 2:]:
        axis_1, axis_2, _ = tables[key]
        assert axis_1[-2] < index_1 < axis_1[-1] and axis_2[-2] < index_2 < axis_2[-1]
    found = opensta_lookups(result.stdout)
    assert [lookup[:3] for lookup in found] == [item[:3] for item in expected]
    assert [lookup[3] for lookup in found] == pytest.approx(
        [liberty.interpolate(*tables[key], index_1, index_2) for *_, key, index_1, index_2 in expected], abs=1e-3)


def test_each_unseen_point_is_a_job_of_its_own(build):
    points = [unseen.Point(KEY, 12.0, 1.5), unseen.Point(KEY, 12.0, 3.5),
              unseen.Point(("D", "CLK", "setup_rising", "", "rise_constraint"), 12.0, 1.5)]
    tables = TABLES | {points[2].key: (np.array(INDEX_1), np.array(INDEX_2), VALUES)}
    sessions, searches = unseen.jobs(kit_cell(), "tt_fresh", fresh_netlist(build), points, tables)
    names = [job.name for by_state in sessions.values() for job, _ in by_state] + [
        search.name for search in searches.values()]
    assert len(names) == len(set(names)) == 3
    # The search starts from the table's own value there.
    (search,) = searches.values()
    assert search.start == pytest.approx(13.3)
    assert search.spread == pytest.approx(unseen.limit(13.3))


def test_the_scan_flop_is_checked_in_every_side_state(build):
    """A delay point runs each of the four clock-to-QN states, and a point of the D setup group without a when
    searches both of its states."""
    cell = kitcell.read("SDFHx1_ASAP7_75t_R", "tt")
    path = build / "netlists" / "tt_fresh" / f"{cell.name}.sp"
    netlist.write(path, netlist.extract(cell.name).text)
    points = [unseen.Point(KEY, 12.0, 1.5), unseen.Point(("D", "CLK", "setup_rising", "", "rise_constraint"), 12.0, 1.5)]
    tables = TABLES | {points[1].key: (np.array(INDEX_1), np.array(INDEX_2), VALUES)}
    sessions, searches = unseen.jobs(cell, "tt_fresh", path, points, tables)
    assert [meta["state"].label for _, meta in sessions[(KEY[:4], 12.0, 1.5)]] == [
        "SE=0,SI=0", "SE=0,SI=1", "D=0,SE=1", "D=1,SE=1"]
    assert [arc_.state.label for arc_ in searches[points[1]].arcs] == ["SE=0,SI=0", "SE=0,SI=1"]


def test_a_list_with_a_when_column_names_each_group(tmp_path):
    text = ("pin,related_pin,timing_type,when,table,index_1,index_2\n"
            "SE,CLK,setup_rising,(D * !SI),rise_constraint,12,25\nSE,CLK,setup_rising,,fall_constraint,12,25\n")
    first, second = unseen.read_points(points_file(tmp_path, text))
    assert first.key == ("SE", "CLK", "setup_rising", "(D * !SI)", "rise_constraint")
    assert second.key == ("SE", "CLK", "setup_rising", "", "fall_constraint")
    with pytest.raises(unseen.UnseenError, match="must have the columns"):
        unseen.read_points(points_file(tmp_path, text.replace(",when,", ",condition,")))


def test_the_scan_list_covers_every_group_of_the_scan_flop_but_those_of_the_main_list():
    groups = {arc.group for arc in kitcell.read("SDFHx1_ASAP7_75t_R", "tt").arcs
              if arc.key[2] in ("setup_rising", "hold_rising")}
    scan = {point.key for point in unseen.read_points(CASES / "unseen_scan_points.csv")}
    main = {point.key for point in unseen.read_points(CASES / "unseen_points.csv")}
    assert {key[:4] for key in scan | main if key[2] != "rising_edge"} == groups
    assert all(len({key[4] for key in scan if key[:4] == group}) == 2 for group in groups - {key[:4] for key in main})


def test_the_group_of_a_point_names_both_of_its_tables():
    assert liberty.group_table_names(("D", "CLK", "setup_rising", "", "rise_constraint")) == {
        "D_setup_rising_rise_constraint", "D_setup_rising_fall_constraint"}
    assert "CLK_QN_fall_transition" in liberty.group_table_names(KEY)
