"""Side states of a cell's arcs, found from the Liberty functions of its kit cell.

A bench of a cell with more inputs than CLK and D moves one input, the bench's data pin, and holds every other
input at a level. We evaluate the ff, latch or statetable group and the output's function for each assignment,
so the captured value and the output edge follow from the kit's own functions, and an arc's `when` picks the
side levels that it allows.
"""

import dataclasses
import itertools
import re

CLOCK = "CLK"


class StateError(Exception):
    """A function that can't be read, or an arc with no side state under which the cell can switch."""


# Liberty's precedence: inversion first, then XOR, then AND, then OR.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(expression):
    tokens = []
    for name, constant, symbol in TOKEN.findall(expression.strip()):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif symbol in "!'*&+|^()":
            tokens.append((symbol, symbol))
        else:
            raise StateError(f"{expression!r}: unexpected {symbol!r}")
    return tokens


class _Parser:
    def __init__(self, expression, levels):
        self.expression, self.levels = expression, levels
        self.tokens, self.at = _tokens(expression), 0

    def peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self):
        self.at += 1
        return self.tokens[self.at - 1]

    def whole(self):
        value = self.sum()
        if self.peek() is not None:
            raise StateError(f"{self.expression!r}: unexpected {self.tokens[self.at][1]!r}")
        return value

    def sum(self):
        value = self.product()
        while self.peek() in ("+", "|"):
            self.take()
            value |= self.product()
        return value

    def product(self):
        value = self.exclusive()
        # Two operands side by side, with only space between, are ANDed as well.
        while self.peek() in ("*", "&", "name", "constant", "!", "("):
            if self.peek() in ("*", "&"):
                self.take()
            value &= self.exclusive()
        return value

    def exclusive(self):
        value = self.inverted()
        while self.peek() == "^":
            self.take()
            value ^= self.inverted()
        return value

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return 1 - self.inverted()
        value = self.operand()
        while self.peek() == "'":
            self.take()
            value = 1 - value
        return value

    def operand(self):
        kind = self.peek()
        if kind is None:
            raise StateError(f"{self.expression!r} ends early")
        _, token = self.take()
        if kind == "constant":
            return token
        if kind == "name":
            if token not in self.levels:
                raise StateError(f"{self.expression!r}: no level for {token}")
            return self.levels[token]
        if kind == "(":
            value = self.sum()
            if self.peek() != ")":
                raise StateError(f"{self.expression!r}: unbalanced parenthesis")
            self.take()
            return value
        raise StateError(f"{self.expression!r}: unexpected {token!r}")


def evaluate(expression, levels):
    """A Liberty function's value, 0 or 1, with each name's level taken from levels."""
    return _Parser(expression, levels).whole()


def names(expression):
    return {token for kind, token in _tokens(expression) if kind == "name"}


@dataclasses.dataclass(frozen=True)
class State:
    """The input a bench moves and the levels at which it holds the others. A combinational state whose levels
    alone can't store the value that the output needs has the levels that the side inputs hold before the pin's
    first edge as well."""
    pin: str
    sides: tuple  # ((pin, level), ...) in the cell's pin order
    prepare: tuple = None  # ((pin, level), ...) before the pin's first edge, where they differ

    @property
    def levels(self):
        return dict(self.sides)

    @property
    def label(self):
        """'SE=0,SI=1', or '' for a cell whose only side input is the clock, and 'ENA=0,SE=0 after ENA=0,SE=1'
        for a prepared state."""
        text = ",".join(f"{pin}={level}" for pin, level in self.sides)
        if self.prepare is not None:
            text += " after " + ",".join(f"{pin}={level}" for pin, level in self.prepare)
        return text


def _output(kit_cell, output, levels, stored):
    function = kit_cell.functions.get(output)
    if function is None:
        raise StateError(f"{kit_cell.name}: output {output} has no function")
    variables = kit_cell.state["variables"]
    if kit_cell.state["kind"] == "statetable":
        internal = {variables[1].split()[0]: stored}
    else:
        internal = {variables[0]: stored, variables[1]: 1 - stored}
        if kit_cell.state["kind"] == "ff" and _asynchronous(kit_cell.state, levels) == (1, 1):
            internal[variables[1]] = _both_active(kit_cell.state, "clear_preset_var2", 1 - stored)
    return evaluate(function, levels | internal)


CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}


def asynchronous_pins(kit_cell):
    """The inputs that an ff group's clear or preset names."""
    group = kit_cell.state or {}
    if group.get("kind") != "ff":
        return set()
    return set().union(*(names(group[key]) for key in ("clear", "preset") if group.get(key)))


def _asynchronous(group, levels):
    """Whether the ff group's clear and preset are active at the levels: (clear, preset)."""
    return tuple(int(bool(group.get(key)) and evaluate(group[key], levels)) for key in ("clear", "preset"))


def _both_active(group, variable, previous):
    symbol = group.get(variable)
    if symbol == "N":
        return previous
    if symbol not in CLEAR_PRESET_LEVELS:
        raise StateError(f"{variable} {symbol!r}: the benches read L, H and N where clear and preset are both active")
    return CLEAR_PRESET_LEVELS[symbol]


def _forced(group, levels, previous):
    """The value that an ff group's clear or preset forces at the levels, or None where neither is active."""
    cleared, preset = _asynchronous(group, levels)
    if cleared and preset:
        return _both_active(group, "clear_preset_var1", previous)
    if cleared or preset:
        return 0 if cleared else 1
    return None


def statetable(group):
    """The rows of a statetable group as (inputs, internal nodes, rows), each row (input symbols, present state
    symbols, next state symbols). Inputs take L, H or -, and the next state L, H, N or -."""
    inputs, internal = group["variables"][0].split(), group["variables"][1].split()
    rows = []
    for number, text in enumerate(group.get("table", "").replace("\\", " ").split(","), 1):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(internal), len(internal)]:
            raise StateError(f"statetable row {number} is not {len(inputs)} inputs : {len(internal)} states : "
                             f"{len(internal)} next states: {text.strip()!r}")
        given, present, following = parts
        if not (set(given) | set(present)) <= {"L", "H", "-"} or not set(following) <= {"L", "H", "N", "-"}:
            raise StateError(f"statetable row {number} has a symbol other than L, H, N and -: {text.strip()!r}")
        rows.append((given, present, following))
    if not rows:
        raise StateError("the statetable has no rows")
    return inputs, internal, rows


def _matches(symbols, names, levels):
    return all(symbol == "-" or (symbol == "H") == bool(levels[name]) for symbol, name in zip(symbols, names))


def stored(kit_cell, levels, previous):
    """The value that a latch or statetable holds with the inputs at levels after holding previous (0, 1 or
    None where unknown); None where it keeps a value that is not known. A flop holds its value here unless its
    clear or preset is active, since a level alone makes no clock edge."""
    group = kit_cell.state or {}
    if group.get("kind") == "ff":
        forced = _forced(group, levels, previous)
        return previous if forced is None else forced
    if group.get("kind") == "latch":
        if evaluate(group["enable"], levels):
            return evaluate(group["data_in"], levels)
        return previous
    if group.get("kind") == "statetable":
        inputs, internal, rows = statetable(group)
        if len(internal) != 1:
            raise StateError(f"{kit_cell.name}: the statetable holds {len(internal)} nodes; the benches read one")
        for given, present, following in rows:
            if _matches(given, inputs, levels) and (previous is None and present == ["-"] or previous is not None
                                                    and _matches(present, internal, {internal[0]: previous})):
                return previous if following[0] in ("N", "-") else int(following[0] == "H")
        if previous is None:
            return None
        raise StateError(f"{kit_cell.name}: no statetable row matches "
                         f"{' '.join(f'{name}={levels[name]}' for name in inputs)} with {internal[0]}={previous}")
    raise StateError(f"{kit_cell.name}: a {group.get('kind', 'combinational')} cell holds no latch or statetable")


def output_level(kit_cell, output, levels, clock=1):
    """The output's level just after the clock moves to the level given, with the value that the cell stores at
    that edge from the inputs at levels: a flop's next_state at its rising edge, or what its clear or preset
    forces, the data_in of a latch while it is enabled, and a statetable's state at the clock level before the
    edge."""
    group = kit_cell.state or {}
    if group.get("kind") == "ff":
        if group.get("clocked_on") != CLOCK or clock != 1:
            raise StateError(f"{kit_cell.name}: the flop benches need an ff group clocked on the rise of {CLOCK}")
        value = evaluate(group["next_state"], levels)
        forced = _forced(group, levels | {CLOCK: clock}, value)
        value = value if forced is None else forced
    elif group.get("kind") == "latch":
        if not any(evaluate(group["enable"], levels | {CLOCK: level}) for level in (0, 1)):
            raise StateError(f"{kit_cell.name}: the latch's enable {group['enable']!r} never opens it")
        value = evaluate(group["data_in"], levels)
    elif group.get("kind") == "statetable":
        value = stored(kit_cell, levels | {CLOCK: 1 - clock}, None)
        if value is None:
            raise StateError(f"{kit_cell.name}: the statetable keeps its state while {CLOCK} is {1 - clock}")
    else:
        raise StateError(f"{kit_cell.name}: the benches need an ff, latch or statetable group, the kit cell has "
                         f"{group.get('kind', 'none')}")
    return _output(kit_cell, output, levels | {CLOCK: clock}, value)


def _data_inputs(kit_cell):
    return [pin for pin in kit_cell.inputs if pin != CLOCK]


def _assignments(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def _moves_output(kit_cell, output, pin, sides, clock=1):
    return (output_level(kit_cell, output, sides | {pin: 0}, clock)
            != output_level(kit_cell, output, sides | {pin: 1}, clock))


def _clocked(kit_cell, pin, sides, clock):
    """Whether the clock edge stores a value at some level of pin, which a flop's clear or preset held by the
    side inputs would prevent."""
    group = kit_cell.state or {}
    if group.get("kind") != "ff":
        return True
    return any(not any(_asynchronous(group, sides | {pin: level, CLOCK: clock})) for level in (0, 1))


def constraint_states(kit_cell, output, pin, when=None, clock=1):
    """The side states of a setup, hold, recovery or removal group of pin: every level of the other data inputs
    that the group's when allows and under which the pin decides what the clock edge to the level given stores.
    No other input may hold a flop's clear or preset active there."""
    others = [other for other in _data_inputs(kit_cell) if other != pin]
    if when is not None and (unknown := names(when) - set(others)):
        raise StateError(f"{kit_cell.name}: the when {when!r} of {pin} names {', '.join(sorted(unknown))}, which is "
                         f"no side input")
    found = [State(pin, tuple(sides.items())) for sides in _assignments(others)
             if (when is None or evaluate(when, sides)) and _clocked(kit_cell, pin, sides, clock)
             and _moves_output(kit_cell, output, pin, sides, clock)]
    if not found:
        raise StateError(f"{kit_cell.name}: {pin} decides no capture in any side state that {when or 'its group'} "
                         f"allows")
    return found


def clock_to_q_states(kit_cell, output, when=None):
    """The fewest states whose sessions between them put the clock edge at every level of the data inputs that
    the arc's when allows, leaving out the levels at which a flop's clear or preset holds the output. A session
    moves its pin up and then down, so it covers its side levels with the pin at 0 and at 1. Among the
    candidates, the one that covers the most levels not yet covered comes first, the first in the cell's pin
    order of equal ones."""
    pins = _data_inputs(kit_cell)
    group = kit_cell.state or {}
    allowed = {tuple(levels.items()) for levels in _assignments(pins) if (when is None or evaluate(when, levels))
               and not (group.get("kind") == "ff" and any(_asynchronous(group, levels | {CLOCK: 1})))}
    candidates = []
    for pin in [pin for pin in pins if pin not in asynchronous_pins(kit_cell)]:
        others = [other for other in pins if other != pin]
        for sides in _assignments(others):
            if _moves_output(kit_cell, output, pin, sides):
                covers = {tuple((name, (sides | {pin: level})[name]) for name in pins) for level in (0, 1)}
                candidates.append((State(pin, tuple(sides.items())), covers & allowed))
    chosen, left = [], set(allowed)
    while left:
        state, covers = max(candidates, key=lambda candidate: len(candidate[1] & left))
        if not covers & left:
            levels = ", ".join(" ".join(f"{name}={level}" for name, level in entry) for entry in sorted(left))
            raise StateError(f"{kit_cell.name}: no input moves {output} at {levels}")
        chosen.append(state)
        left -= covers
    return chosen


def _edge(before, after):
    if before is None or after is None or before == after:
        return None
    return "rise" if after else "fall"


def sequence(kit_cell, output, pin, prepare, sides):
    """The output's edges when pin rises with the other inputs at prepare, the others move to sides while pin is
    high, and pin falls: ('rise', 'fall'), with None for an edge that does not happen, or None where the start
    is not known or the move of the others alone moves the output."""
    phases = [prepare | {pin: 0}, prepare | {pin: 1}, sides | {pin: 1}, sides | {pin: 0}]
    if (kit_cell.state or {}).get("kind") == "ff" and len({phase.get(CLOCK) for phase in phases}) > 1:
        raise StateError(f"{kit_cell.name}: a flop's sequence holds {CLOCK}, since a level makes no clock edge")
    starts = {stored(kit_cell, phases[0], previous) for previous in (0, 1)}
    if len(starts) != 1 or None in starts:
        return None
    value, levels = starts.pop(), []
    for phase in phases:
        value = stored(kit_cell, phase, value)
        levels.append(_output(kit_cell, output, phase, value))
    if levels[1] != levels[2]:
        return None
    return _edge(levels[0], levels[1]), _edge(levels[2], levels[3])


def _differences(levels, other):
    return sum(levels[pin] != other[pin] for pin in levels)


def combinational_states(kit_cell, output, pin, when=None, edges=("rise", "fall")):
    """For each output edge of a combinational, preset or clear group of pin, the side states in which pin's
    edges make it, the other inputs at every level that the group's when allows. A state holds its levels
    throughout where both of pin's edges move the output. Where they do not and the fall of pin would make the
    edge from a stored value, the others first hold the levels that store it, and move to the state's levels
    while pin is high. Those levels differ from the state's in the fewest inputs, the first in pin order of
    equal ones, and keep a flop's clock where it is. The rise of pin then need not move the output, as where a
    preset's release leaves the value that it forced."""
    others = [other for other in kit_cell.inputs if other != pin]
    if when is not None and (unknown := names(when) - set(others)):
        raise StateError(f"{kit_cell.name}: the when {when!r} of {output} names {', '.join(sorted(unknown))}, which "
                         f"is no side input")
    flop = (kit_cell.state or {}).get("kind") == "ff"
    found = {edge: [] for edge in edges}
    for sides in _assignments(others):
        if when is not None and not evaluate(when, sides):
            continue
        steady = sequence(kit_cell, output, pin, sides, sides)
        for edge in edges:
            if steady is not None and None not in steady and edge in steady:
                found[edge].append(State(pin, tuple(sides.items())))
                continue
            for prepare in sorted(_assignments(others), key=lambda levels: _differences(levels, sides)):
                if prepare == sides or flop and prepare[CLOCK] != sides[CLOCK]:
                    continue
                moved = sequence(kit_cell, output, pin, prepare, sides)
                if moved and (moved[0] is not None or flop) and moved[1] == edge:
                    found[edge].append(State(pin, tuple(sides.items()), tuple(prepare.items())))
                    break
    if empty := [edge for edge, states in found.items() if not states]:
        raise StateError(f"{kit_cell.name}: {pin} makes no {' or '.join(empty)} of {output} in any side state that "
                         f"{when or 'its group'} allows")
    return found
