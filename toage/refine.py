"""Midpoint refinement of a table's axes (R5).

Along each axis in turn, every interval's midpoint is checked at each index value of the other axis against
the linear interpolation of its two ends. A check can be a decision, which only shows whether the value lies
within the limit of the interpolation, or a full simulation, which the caller runs where a decision shows a
miss. The interval that misses worst, by more than 2.5 % or 1 ps whichever is larger, gets its midpoint as a
new index value, whose points are then simulated in full as the new row or column, and its two halves are
checked in the next round. An axis takes at most four added points. The worst miss left on each axis is kept,
so that a table that still misses can be named.
"""

import dataclasses

RELATIVE_LIMIT = 0.025
ABSOLUTE_LIMIT_PS = 1.0
MAX_ADDED = 4


def limit(value):
    return max(RELATIVE_LIMIT * abs(value), ABSOLUTE_LIMIT_PS)


def band(estimate):
    """The values v whose miss against the estimate, |estimate - v|, is at most limit(v), as (low, high)."""
    low = estimate / (1 + RELATIVE_LIMIT) if estimate > 0 else estimate / (1 - RELATIVE_LIMIT)
    high = estimate / (1 - RELATIVE_LIMIT) if estimate > 0 else estimate / (1 + RELATIVE_LIMIT)
    return min(low, estimate - ABSOLUTE_LIMIT_PS), max(high, estimate + ABSOLUTE_LIMIT_PS)


@dataclasses.dataclass(frozen=True)
class Check:
    """What the check of one side state at one point showed: its value, and the band that holds it, which is the
    value alone where the point was searched in full."""
    value: float
    low: float
    high: float
    stepped: bool = False  # found on the point's own reference
    slope: float = float("nan")  # V/ps across the last bracket of a full search

    @property
    def exact(self):
        return self.low == self.high


def shared(checks, kind, estimate):
    """A table's check at a point from the checks of each of its side states there, as (check, decided), or None
    where these leave the table's answer open.

    The table's value is the largest of its states'. It is known exactly where an exact check lies at or above
    every other state's band. A midpoint ('decide') is decided inside the table's band where every state's band
    lies below the table's upper end and one lies above its lower end, and then takes the largest state's value."""
    exact = [check for check in checks if check.exact]
    top = max(checks, key=lambda check: check.value)
    if exact:
        largest = max(exact, key=lambda check: check.value)
        if all(largest.value >= check.high for check in checks):
            return largest, False
    if kind != "decide":
        return None
    low, high = band(estimate)
    if max(check.high for check in checks) <= high and max(check.low for check in checks) >= low:
        return top, True
    return None


@dataclasses.dataclass
class Miss:
    axis: int  # 0 for index_1, 1 for index_2
    interval: tuple  # the two index values
    at: float  # the other axis's index value
    interpolated: float
    simulated: float

    @property
    def error(self):
        return abs(self.interpolated - self.simulated)

    @property
    def share(self):
        """The miss as a share of its limit."""
        return self.error / limit(self.simulated)

    @property
    def missed(self):
        """Whether the value lies outside the band of the interpolation. A midpoint decided inside its band can
        sit on the band's end, where the share computed from its value reads a rounding error above 1, so the
        test is the band's own, as the decision's is."""
        low, high = band(self.interpolated)
        return not low <= self.simulated <= high


class Refinement:
    """The refinement of one table: ask needed() for points to check, record() their values, then advance()."""

    def __init__(self, index_1, index_2, values):
        self.axes = [list(index_1), list(index_2)]
        self.known = {(row, column): float(values[i][j]) for i, row in enumerate(index_1)
                      for j, column in enumerate(index_2)}
        self.decided = set()  # points whose value only came with a decision
        self.axis = 0
        self.added = [0, 0]
        self.worst = [None, None]  # the worst miss left on each axis once it is done
        self.done = False

    def _point(self, along, other):
        return (along, other) if self.axis == 0 else (other, along)

    def needed(self):
        """Points to check next, each as (point, kind). Grid points that hold only a decision come first, as
        'search'; then the midpoints of every interval of the current axis, at each index value of the other
        axis, that are not yet known, as 'decide'."""
        if self.done:
            return []
        line = sorted(point for point in self.decided if point[0] in self.axes[0] and point[1] in self.axes[1])
        if line:
            return [(point, "search") for point in line]
        points = []
        for low, high in zip(self.axes[self.axis], self.axes[self.axis][1:]):
            for other in self.axes[1 - self.axis]:
                point = self._point((low + high) / 2, other)
                if point not in self.known:
                    points.append((point, "decide"))
        return points

    def record(self, point, value, decided):
        self.known[point] = value
        if decided:
            self.decided.add(point)
        else:
            self.decided.discard(point)

    def estimate(self, point):
        """The value that a needed point starts from: a decided point's value, or for a midpoint the linear
        interpolation between its two neighbours on the current axis."""
        if point in self.decided:
            return self.known[point]
        low, high = self.ends(point)
        return (self.known[low] + self.known[high]) / 2

    def ends(self, point):
        """The two index points between which a midpoint lies on the current axis."""
        along, other = point if self.axis == 0 else (point[1], point[0])
        axis = self.axes[self.axis]
        for low, high in zip(axis, axis[1:]):
            if low < along < high:
                return self._point(low, other), self._point(high, other)
        raise ValueError(f"{point} is no midpoint of axis {self.axis + 1}")

    def misses(self):
        """Every midpoint's miss on the current axis, worst first; each needed point must be known."""
        found = []
        for low, high in zip(self.axes[self.axis], self.axes[self.axis][1:]):
            for other in self.axes[1 - self.axis]:
                middle = self._point((low + high) / 2, other)
                if middle not in self.known:
                    raise ValueError(f"the midpoint {middle} has no simulated value")
                interpolated = (self.known[self._point(low, other)] + self.known[self._point(high, other)]) / 2
                found.append(Miss(self.axis, (low, high), other, interpolated, self.known[middle]))
        return sorted(found, key=lambda miss: -miss.share)

    def advance(self):
        """Add the worst missing midpoint to the axis, or close the axis and go to the next."""
        misses = self.misses()
        worst = misses[0] if misses else None
        if worst is not None and worst.missed and self.added[self.axis] < MAX_ADDED:
            self.axes[self.axis] = sorted(self.axes[self.axis] + [sum(worst.interval) / 2])
            self.added[self.axis] += 1
            return
        self.worst[self.axis] = worst
        if self.axis == 0:
            self.axis = 1
        else:
            self.done = True

    def values(self):
        """The table on the refined axes."""
        return [[self.known[(row, column)] for column in self.axes[1]] for row in self.axes[0]]

    def still_misses(self):
        return [miss for miss in self.worst if miss is not None and miss.missed]

