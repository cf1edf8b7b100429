import numpy as np
import pytest

from conftest import REPOSITORY
from toage import cli, compare

SETUP = ("D", "CLK", "setup_rising", "", "rise_constraint")
DELAY = ("QN", "CLK", "rising_edge", "", "cell_rise")
OLD_AXES = ([5.0, 40.0], [10.0, 50.0])
OLD = np.array([[10.0, 12.0], [20.0, 26.0]])


def test_each_value_against_the_old_table_on_its_grid_and_off_it():
    """The new setup table adds 22.5 ps on index_1. Off the old grid it is set against the old table halfway
    between its rows: 15 at 10 ps and 19 at 50 ps. On the grid a move of 0.21 ps is beyond the limit and one of
    0.19 ps is not."""
    new = np.array([[10.21, 12.19], [15.5, 19.0], [20.0, 26.0]])
    moves, alone = compare.table_moves("tt_10y", "cell", {SETUP: (*OLD_AXES, OLD)},
                                       {SETUP: ([5.0, 22.5, 40.0], OLD_AXES[1], new)})
    assert alone == []
    by_point = {(move.index_1, move.index_2): move for move in moves}
    assert by_point[(22.5, 10.0)].old == pytest.approx(15.0) and not by_point[(22.5, 10.0)].on_grid
    assert by_point[(22.5, 50.0)].old == pytest.approx(19.0)
    assert [by_point[(5.0, 10.0)].beyond, by_point[(5.0, 50.0)].beyond] == [True, False]
    assert compare.largest([move for move in moves if move.on_grid]).index_2 == 10.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_delay_moves_by_its_share_and_the_largest_is_picked_in_both_orders(order):
    """0.11 % is beyond the limit of 0.1 % and 0.09 % is not."""
    olds = {DELAY: (*OLD_AXES, np.array([[100.0, 200.0], [300.0, 400.0]]))}
    news = {DELAY: (*OLD_AXES, np.array([[100.11, 200.18], [300.0, 400.0]]))}
    moves, _ = compare.table_moves("tt_fresh", "cell", olds, news)
    picked = [moves[1], moves[0]] if order == (1, 0) else moves[:2]
    assert compare.largest(picked).index_2 == 10.0
    assert [move.beyond for move in moves[:2]] == [True, False]


def test_a_table_in_one_build_only_is_named():
    moves, alone = compare.table_moves("tt_fresh", "cell", {SETUP: (*OLD_AXES, OLD)}, {DELAY: (*OLD_AXES, OLD)})
    assert moves == []
    assert sorted(alone) == [("tt_fresh", "cell", "CLK_QN_cell_rise", "new"),
                             ("tt_fresh", "cell", "D_setup_rising_rise_constraint", "old")]
    assert "only in the old build: cell tt_fresh D_setup_rising_rise_constraint" in compare.report(moves, alone)


def test_a_missing_library_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path / "new"), "compare", str(REPOSITORY / "scenarios" / "ci.toml"),
                     str(tmp_path / "old")]) == 1
    assert "toage: error:" in capsys.readouterr().err
