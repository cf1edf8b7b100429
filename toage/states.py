"""Side states of a flop's arcs, found from the Liberty functions of its kit cell.

A bench of a cell with more inputs than CLK and D moves one input, the bench's data pin, and holds every other
input at a level. We evaluate the ff group's next_state and the output's function for each assignment, so the
captured value and the output edge follow from the kit's own functions, and an arc's `when` picks the side
levels that it allows.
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
    """The input a bench moves and the levels at which it holds the others."""
    pin: str
    sides: tuple  # ((pin, level), ...) in the cell's pin order

    @property
    def levels(self):
        return dict(self.sides)

    @property
    def label(self):
        """'SE=0,SI=1', or '' for a cell whose only side input is the clock."""
        return ",".join(f"{pin}={level}" for pin, level in self.sides)


def output_level(kit_cell, output, levels):
    """The output's level after a clock edge captures with the inputs at levels."""
    ff = kit_cell.state or {}
    if ff.get("kind") != "ff" or ff.get("clocked_on") != CLOCK:
        raise StateError(f"{kit_cell.name}: the flop benches need an ff group clocked on {CLOCK}, the kit cell has "
                         f"{ff.get('kind', 'none')}")
    function = kit_cell.functions.get(output)
    if function is None:
        raise StateError(f"{kit_cell.name}: output {output} has no function")
    state = evaluate(ff["next_state"], levels)
    return evaluate(function, {ff["variables"][0]: state, ff["variables"][1]: 1 - state})


def _data_inputs(kit_cell):
    return [pin for pin in kit_cell.inputs if pin != CLOCK]


def _assignments(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def _moves_output(kit_cell, output, pin, sides):
    return output_level(kit_cell, output, sides | {pin: 0}) != output_level(kit_cell, output, sides | {pin: 1})


def constraint_states(kit_cell, output, pin, when=None):
    """The side states of a setup or hold group of pin: every level of the other data inputs that the group's
    when allows and under which the pin decides what the clock edge captures."""
    others = [other for other in _data_inputs(kit_cell) if other != pin]
    if when is not None and (unknown := names(when) - set(others)):
        raise StateError(f"{kit_cell.name}: the when {when!r} of {pin} names {', '.join(sorted(unknown))}, which is "
                         f"no side input")
    found = [State(pin, tuple(sides.items())) for sides in _assignments(others)
             if (when is None or evaluate(when, sides)) and _moves_output(kit_cell, output, pin, sides)]
    if not found:
        raise StateError(f"{kit_cell.name}: {pin} decides no capture in any side state that {when or 'its group'} "
                         f"allows")
    return found


def clock_to_q_states(kit_cell, output, when=None):
    """The fewest states whose sessions between them put the clock edge at every level of the data inputs that
    the arc's when allows. A session moves its pin up and then down, so it covers its side levels with the
    pin at 0 and at 1. Among the candidates, the one that covers the most levels not yet covered comes first,
    the first in the cell's pin order of equal ones."""
    pins = _data_inputs(kit_cell)
    allowed = {tuple(levels.items()) for levels in _assignments(pins) if when is None or evaluate(when, levels)}
    candidates = []
    for pin in pins:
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
