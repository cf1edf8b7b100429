import pytest

from toage import refine


def check(table, point, kind, value):
    """A decision that finds the value within its band records it as decided, as PointSearch does."""
    low, high = refine.band(table.estimate(point))
    table.record(point, value, kind == "decide" and low < value < high)


def refined(function, index_1, index_2):
    """Run a refinement to its end with function(row, column) as the simulation."""
    table = refine.Refinement(index_1, index_2, [[function(row, column) for column in index_2] for row in index_1])
    simulated = 0
    rounds = 0
    while not table.done:
        # Each axis takes at most a round of midpoints before and after each added point, and a search after it.
        rounds += 1
        assert rounds <= 2 * (2 * refine.MAX_ADDED + 1), "the refinement does not end"
        for point, kind in table.needed():
            check(table, point, kind, function(*point))
            simulated += 1
        if not table.needed():
            table.advance()
    return table, simulated


def reach(table, axis, function):
    """Check and close the axes before the given one."""
    while table.axis < axis:
        for point, kind in table.needed():
            check(table, point, kind, function(*point))
        table.advance()


def test_a_linear_table_gets_no_point():
    table, simulated = refined(lambda row, column: 3.0 * row - 2.0 * column + 1.0, [5, 40, 320], [5, 40, 320])
    assert table.axes == [[5, 40, 320], [5, 40, 320]]
    assert table.still_misses() == []
    # Two intervals on each axis, each midpoint at the other axis's three index values.
    assert simulated == 12


@pytest.mark.parametrize("axis", [0, 1], ids=["index_1", "index_2"])
@pytest.mark.parametrize("bend, added", [(1.01, 1), (0.99, 0)])
def test_a_miss_just_above_1_ps_adds_a_point_and_one_just_below_does_not(bend, added, axis):
    """At values of a few ps, 2.5 % is far below 1 ps, so the absolute limit decides (R5)."""
    middle = 22.5

    def function(row, column):
        return 2.0 + 0.01 * row + 0.02 * column + (bend if (row, column)[axis] == middle else 0.0)

    table, _ = refined(function, [5, 40], [5, 40])
    assert table.added[axis] == added
    assert (middle in table.axes[axis]) == bool(added)
    assert table.added[1 - axis] == 0
    assert table.axes[1 - axis] == [5, 40]


@pytest.mark.parametrize("bend, added", [(2.6, 1), (2.4, 0)])
def test_at_100_ps_a_miss_just_above_2_5_percent_adds_a_point(bend, added):
    table, _ = refined(lambda row, column: 100.0 + (bend if row == 22.5 else 0.0), [5, 40], [5, 40])
    assert table.added == [added, 0]


def test_refinement_of_a_table_that_crosses_zero_stops_at_its_cap():
    """A kink between two zero crossings, which no midpoint reaches, keeps a new interval missing (R5)."""

    def function(row, column):
        return abs(row - 101.0) - 30.0 + 0.1 * column

    table, _ = refined(function, [5, 40, 320], [5, 40, 320])
    assert table.added == [refine.MAX_ADDED, 0]
    assert len(table.axes[0]) == 3 + refine.MAX_ADDED
    (miss,) = table.still_misses()
    assert miss.axis == 0 and miss.share > 1
    values = table.values()
    assert min(min(row) for row in values) < 0 < max(max(row) for row in values)


@pytest.mark.parametrize("axis", [0, 1], ids=["index_1", "index_2"])
@pytest.mark.parametrize("slope, added, misses", [(0.28, 3, False), (0.5, 4, False), (1.0, 4, True)])
def test_an_axis_takes_four_added_values_and_a_fifth_miss_stays(axis, slope, added, misses):
    """A kink at 21.3 ps on an axis of 0 and 64 ps. Each added midpoint halves the interval that holds the kink,
    and the midpoint misses of the halving intervals are 21.3, 10.7, 5.3, 2.7, 1.3 and 0.7 ps times the slope.
    Values stay below 40 ps at the checked midpoints, so the 1 ps limit decides. A slope of 0.28 needs three
    added values, 0.5 four, and 1.0 a fifth, which the cap refuses, so the table still misses by 1.3 ps."""

    def function(row, column):
        along, other = (row, column) if axis == 0 else (column, row)
        return 10.0 + slope * abs(along - 21.3) + 0.1 * other

    table, _ = refined(function, [0, 64] if axis == 0 else [0, 10], [0, 10] if axis == 0 else [0, 64])
    assert table.added[axis] == added and table.added[1 - axis] == 0
    assert bool(table.still_misses()) == misses
    if misses:
        (miss,) = table.still_misses()
        assert miss.interval == (20, 24) and miss.error == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("axis", [0, 1], ids=["index_1", "index_2"])
@pytest.mark.parametrize("order", [1, -1], ids=["worse last", "worse first"])
def test_the_worse_interval_is_split_first(order, axis):
    # Midpoint misses of 3 ps and 5 ps on the two intervals of the bent axis, in either order.
    line = [0.0, 10.0, 20.0]
    other = [0.0, 1.0]
    bends = {5.0: 3.0, 15.0: 5.0} if order == 1 else {5.0: 5.0, 15.0: 3.0}
    worse = max(bends, key=bends.get)

    def function(row, column):
        return 50.0 + 0.5 * row + 2.0 * column + bends.get((row, column)[axis], 0.0)

    index_1, index_2 = (line, other) if axis == 0 else (other, line)
    table = refine.Refinement(index_1, index_2, [[function(row, column) for column in index_2] for row in index_1])
    reach(table, axis, function)
    assert table.axis == axis
    for point, kind in table.needed():
        check(table, point, kind, function(*point))
    assert table.misses()[0].interval == ((worse - 5.0), (worse + 5.0))
    table.advance()
    assert table.axes[axis] == sorted(line + [worse])
    assert table.axes[1 - axis] == other
    assert table.added == [1 - axis, axis]


def test_misses_need_every_midpoint():
    table = refine.Refinement([0.0, 10.0], [0.0, 1.0], [[0.0, 0.0], [0.0, 0.0]])
    with pytest.raises(ValueError, match="no simulated value"):
        table.misses()


@pytest.mark.parametrize(
    "axis, point, mean, outside", [(0, (5.0, 3.0), 6.5, (12.0, 3.0)), (1, (10.0, 2.0), 7.5, (10.0, 5.0))],
    ids=["index_1", "index_2"])
def test_estimate_is_the_mean_of_the_two_neighbours(axis, point, mean, outside):
    table = refine.Refinement([0.0, 10.0], [1.0, 3.0], [[2.0, 4.0], [6.0, 9.0]])
    # Close index_1 without a miss.
    while table.axis < axis:
        for needed, _ in table.needed():
            table.record(needed, table.estimate(needed), False)
        table.advance()
    assert table.axes == [[0.0, 10.0], [1.0, 3.0]]
    assert table.estimate(point) == pytest.approx(mean)
    with pytest.raises(ValueError, match="no midpoint"):
        table.estimate(outside)


@pytest.mark.parametrize("estimate", [0.0, 10.0, 40.0, -60.0, 100.0])
def test_band_ends_miss_by_exactly_the_limit(estimate):
    low, high = refine.band(estimate)
    for end in (low, high):
        assert abs(estimate - end) / refine.limit(end) == pytest.approx(1.0)
    assert low < estimate < high


def test_decided_point_on_an_added_line_is_searched():
    """The midpoint at column 0 misses by 3 ps and joins the axis; the one at column 1 was only decided, within its
    band, so it is searched before the new halves are checked."""
    bends = {(5.0, 0.0): 3.0, (5.0, 1.0): 0.5}

    def function(row, column):
        return bends.get((row, column), 0.0)

    table = refine.Refinement([0.0, 10.0], [0.0, 1.0], [[0.0, 0.0], [0.0, 0.0]])
    for point, kind in table.needed():
        assert kind == "decide"
        check(table, point, kind, function(*point))
    assert table.decided == {(5.0, 1.0)}
    table.advance()
    assert table.axes[0] == [0.0, 5.0, 10.0]
    assert table.needed() == [((5.0, 1.0), "search")]
    assert table.estimate((5.0, 1.0)) == 0.5
    check(table, (5.0, 1.0), "search", 0.5)
    assert not table.decided
    assert all(kind == "decide" for _, kind in table.needed())


def exact(value, stepped=False):
    return refine.Check(value, value, value, stepped)


def inside(estimate, value):
    return refine.Check(value, *refine.band(estimate))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("kind", ["decide", "search"])
def test_exact_checks_of_two_states_give_the_larger_value(order, kind):
    checks = [exact(12.0), exact(30.0, stepped=True)]
    check, decided = refine.shared([checks[index] for index in order], kind, 0.0)
    assert (check.value, check.stepped, decided) == (30.0, True, False)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("step, taken", [(0.01, True), (-0.01, False)])
def test_an_exact_check_is_the_value_only_at_or_above_the_other_band(order, step, taken):
    """The other state was only decided, within 19 to 21 ps; an exact 21.01 ps is the table's value and 20.99 ps
    may not be."""
    checks = [refine.Check(20.0, 19.0, 21.0), exact(21.0 + step)]
    found = refine.shared([checks[index] for index in order], "search", 0.0)
    assert (found is not None) == taken
    if taken:
        assert found == (checks[1], False)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_midpoint_inside_both_bands_is_decided_with_the_larger_value(order):
    checks = [inside(40.0, 40.3), inside(39.0, 38.8)]
    check, decided = refine.shared([checks[index] for index in order], "decide", 40.0)
    assert (check.value, decided) == (40.3, True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("step, taken", [(0.001, False), (-0.001, True)])
def test_a_state_band_just_past_an_end_of_the_table_band_leaves_the_midpoint_open(order, end, step, taken):
    """At 40 ps the table's band runs from 39.02 to 41.03 ps. A state whose band reaches just past either end may
    hold a value outside it; the other state lies well inside."""
    low, high = refine.band(40.0)
    near = refine.Check(40.0, low, high + step) if end else refine.Check(40.0, low - step, high)
    # Where the largest state's lower end sits below the table's band, no state shows the value inside it.
    checks = [near, inside(30.0, 30.0)]
    found = refine.shared([checks[index] for index in order], "decide", 40.0)
    assert (found is not None) == taken


def test_a_decided_check_settles_no_search():
    assert refine.shared([inside(40.0, 40.0), exact(10.0)], "search", 40.0) is None


@pytest.mark.parametrize("end", [0, 1], ids=["low end", "high end"])
@pytest.mark.parametrize("step, added", [(0.0, False), (1e-6, True)], ids=["on the end", "just past it"])
def test_a_midpoint_on_its_bands_end_does_not_miss(end, step, added):
    """The latch's setup of a falling D at tt_fresh in run A5: ends of 46.1045 and 46.0164 ps, and a midpoint
    decided on its band's upper end, 47.2415 ps, whose share of the limit reads 1.0000000000000038. It lies inside
    the band that decided it, so it adds no index value; a value just past either end does."""
    table = refine.Refinement([0.0, 10.0], [7.8125, 8.125], [[46.1045, 46.0164], [46.1045, 46.0164]])
    table.axis = 1
    (first, _), (second, _) = table.needed()
    estimate = table.estimate(first)
    edge = refine.band(estimate)[end]
    value = edge + step if end else edge - step
    table.record(first, value, True)
    table.record(second, estimate, True)
    assert table.misses()[0].missed == added
    table.advance()
    assert (len(table.axes[1]) == 3) == added
    assert bool(table.still_misses()) == (added and table.added[1] == refine.MAX_ADDED)
