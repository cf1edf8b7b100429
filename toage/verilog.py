"""Verilog views: one module per cell and corner with the cell's function and its timing in a specify block.

The function comes from the Liberty's ff, latch or statetable group and its pin functions. Each specify path and
timing check stands for one or two Liberty timing groups and takes its values from their tables, interpolated as
OpenSTA interpolates at the slew and load that the file's header names. The views check reads a view back with
its own parser and compares every statement with the Liberty it came from.
"""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import liberty, netlist

TOLERANCE_PS = 0.01
HEADER = re.compile(r"^// corner (\S+), slew (\S+) ps, load (\S+) fF$", re.MULTILINE)

DELAY_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINT_PAIRS = {
    "setup_rising": ("setuphold", 0, "posedge"), "hold_rising": ("setuphold", 1, "posedge"),
    "setup_falling": ("setuphold", 0, "negedge"), "hold_falling": ("setuphold", 1, "negedge"),
    "recovery_rising": ("recrem", 0, "posedge"), "removal_rising": ("recrem", 1, "posedge"),
    "recovery_falling": ("recrem", 0, "negedge"), "removal_falling": ("recrem", 1, "negedge"),
}
# A check that has only one of its pair's groups in the library is written as the single check of that group.
SINGLE_CHECKS = {("setuphold", 0): "setup", ("setuphold", 1): "hold",
                 ("recrem", 0): "recovery", ("recrem", 1): "removal"}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
EDGE_WORDS = {"posedge": "rise", "negedge": "fall"}


class ViewError(Exception):
    """A Liberty the writer can't express, or a view the check can't read."""


@dataclasses.dataclass(frozen=True)
class Event:
    edge: str  # posedge, negedge or ''
    pin: str
    condition: str = ""  # a Verilog expression, '' for none

    def text(self, wires):
        edge = f"{self.edge} " if self.edge else ""
        return f"{edge}{self.pin}" + (f" &&& {wires[self.condition]}" if self.condition else "")


@dataclasses.dataclass(frozen=True)
class ModulePath:
    """A module path: (reference => output) or (edge reference => (output +: data))."""
    reference: str
    edge: str  # posedge, negedge or '' for a plain path
    output: str
    polarity: str  # '+', '-' or ''
    data: str  # the data source of an edge-sensitive path
    condition: str  # a Verilog expression, 'ifnone', or '' for an unconditional path

    def text(self):
        prefix = {"": "", "ifnone": "ifnone "}.get(self.condition, f"if ({self.condition}) ")
        if self.edge:
            return f"{prefix}({self.edge} {self.reference} => ({self.output} {self.polarity}: {self.data}))"
        return f"{prefix}({self.reference} {self.polarity}=> {self.output})"


@dataclasses.dataclass(frozen=True)
class TimingCheck:
    """A timing check: $setuphold, $setup, $hold, $recrem, $recovery, $removal or $width."""
    task: str
    reference: Event
    data: Event = None

    def text(self, wires):
        # $setup alone names the data event first, as IEEE 1364 orders its arguments.
        events = [self.reference] if self.data is None else (
            [self.data, self.reference] if self.task == "setup" else [self.reference, self.data])
        return f"${self.task}(" + ", ".join(event.text(wires) for event in events)


@dataclasses.dataclass
class Statement:
    """A specify statement, its values in ps, and the Liberty tables that each value is taken from."""
    form: object  # ModulePath or TimingCheck
    values: list
    sources: list  # (pin, related_pin, timing_type, when, table kind) of each value


# Liberty expressions

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'*&+|^()])")


def expression(text):
    """A Liberty boolean expression in Verilog: '!A * (B + C)' gives '~A & (B | C)'."""
    tokens, position = [], 0
    text = str(text).strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ViewError(f"cannot read the Liberty expression {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    parser = _Expression(tokens, text)
    verilog = parser.either()
    if parser.position != len(tokens):
        raise ViewError(f"cannot read the Liberty expression {text!r}")
    return verilog


class _Expression:
    def __init__(self, tokens, text):
        self.tokens, self.text, self.position = tokens, text, 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ViewError(f"the Liberty expression {self.text!r} ends too early")
        self.position += 1
        return token

    def either(self):
        terms = [self.exclusive()]
        while self.peek() in ("+", "|"):
            self.take()
            terms.append(self.exclusive())
        return " | ".join(terms)

    def exclusive(self):
        terms = [self.both()]
        while self.peek() == "^":
            self.take()
            terms.append(self.both())
        return " ^ ".join(terms)

    def both(self):
        factors = [self.factor()]
        # Liberty's space between two operands is an AND, as '*' and '&' are.
        while self.peek() in ("*", "&") or (self.peek() is not None and self.peek() not in "+|^)'"):
            if self.peek() in ("*", "&"):
                self.take()
            factors.append(self.factor())
        return " & ".join(factors)

    def factor(self):
        token = self.take()
        if token == "!":
            value = "~" + self.factor()
        elif token == "(":
            value = f"({self.either()})"
            if self.take() != ")":
                raise ViewError(f"unbalanced brackets in the Liberty expression {self.text!r}")
        elif token in ("0", "1"):
            value = f"1'b{token}"
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            value = token
        else:
            raise ViewError(f"unexpected {token!r} in the Liberty expression {self.text!r}")
        while self.peek() == "'":
            self.take()
            value = f"~{value}"
        return value


# Function

STATE_VALUES = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}


def function_lines(state, pins, functions):
    """Declarations and processes of the cell's function: the state group, then each output's assignment."""
    lines = []
    if state is not None:
        kind = state["kind"]
        if kind in ("ff", "latch"):
            lines += _storage_lines(state)
        elif kind == "statetable":
            lines += _statetable_lines(state)
        else:
            raise ViewError(f"no Verilog form for a {kind} group")
    for pin, direction in pins.items():
        if direction == "output":
            if pin not in functions:
                raise ViewError(f"output {pin} has no function")
            lines.append(f"  assign {pin} = {expression(functions[pin])};")
    return lines


def _storage_lines(state):
    kind, (first, second) = state["kind"], state["variables"]
    unsupported = {"clocked_on_also", "enable_also", "data_in_also"} & set(state)
    if unsupported:
        raise ViewError(f"no Verilog form for a {kind} group with {', '.join(sorted(unsupported))}")
    clear = expression(state["clear"]) if "clear" in state else None
    preset = expression(state["preset"]) if "preset" in state else None
    lines = [f"  reg {first}, {second};"]
    forced = []
    if clear and preset:
        both = [_forced(variable, state.get(f"clear_preset_var{number}"), kind)
                for number, variable in ((1, first), (2, second))]
        forced.append((f"({clear}) & ({preset})", [line for line in both if line]))
    if clear:
        forced.append((clear, [f"{first} = 1'b0;", f"{second} = 1'b1;"]))
    if preset:
        forced.append((preset, [f"{first} = 1'b1;", f"{second} = 1'b0;"]))
    if kind == "ff":
        if "clocked_on" not in state or "next_state" not in state:
            raise ViewError("an ff group needs clocked_on and next_state")
        loaded = expression(state["next_state"])
        held = [condition for condition in (clear, preset) if condition]
        guard = f"if (~({' | '.join(held)})) " if held else ""
        lines += [f"  always @(posedge {_event_operand(expression(state['clocked_on']))})",
                  f"    {guard}begin {first} <= {loaded}; {second} <= ~({loaded}); end"]
        if forced:
            signals = _signals(" ".join(condition for condition, _ in forced))
            lines += [f"  always @({' or '.join(signals)})"] + _forcing_lines(forced, None)
    else:
        if "enable" not in state or "data_in" not in state:
            raise ViewError("a latch group needs enable and data_in")
        enable, data = expression(state["enable"]), expression(state["data_in"])
        signals = _signals(" ".join([enable, data] + [condition for condition, _ in forced]))
        lines += [f"  always @({' or '.join(signals)})"]
        lines += _forcing_lines(forced, (enable, [f"{first} = {data};", f"{second} = ~({data});"]))
    return lines


def _forced(variable, value, kind):
    if value is None:
        raise ViewError(f"a {kind} group with clear and preset needs clear_preset_var1 and clear_preset_var2")
    if value == "N":
        return None
    if value not in STATE_VALUES:
        raise ViewError(f"no Verilog form for clear_preset_var {value!r}")
    return f"{variable} = {STATE_VALUES[value]};"


def _forcing_lines(forced, last):
    branches = forced + ([last] if last else [])
    lines = []
    for number, (condition, assignments) in enumerate(branches):
        keyword = "if" if number == 0 else "else if"
        lines.append(f"    {keyword} ({condition}) " + (f"begin {' '.join(assignments)} end" if assignments else ";"))
    return lines


def _event_operand(verilog):
    return verilog if re.fullmatch(r"\w+", verilog) else f"({verilog})"


def _signals(verilog):
    return list(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", re.sub(r"\d+'b[01xz]", "", verilog))))


def _statetable_lines(state):
    inputs, nodes = state["variables"][0].split(), state["variables"][1].split()
    rows = [row.strip() for row in state["table"].replace("\\", " ").split(",") if row.strip()]
    symbols = {"L": "0", "H": "1", "-": "?"}
    uses_state = False
    cases = []
    for row in rows:
        columns = [column.split() for column in row.split(":")]
        if len(columns) != 3 or len(columns[0]) != len(inputs) or len(columns[1]) != len(nodes) \
                or len(columns[2]) != len(nodes):
            raise ViewError(f"statetable row {row!r} does not match its variables {inputs} and {nodes}")
        for symbol in columns[0] + columns[1]:
            if symbol not in symbols:
                raise ViewError(f"no Verilog form for the statetable symbol {symbol!r} in row {row!r}")
        uses_state |= any(symbol != "-" for symbol in columns[1])
        assignments = []
        for node, symbol in zip(nodes, columns[2]):
            if symbol in STATE_VALUES:
                assignments.append(f"{node} = {STATE_VALUES[symbol]};")
            elif symbol != "N":
                raise ViewError(f"no Verilog form for the statetable next state {symbol!r} in row {row!r}")
        cases.append(("".join(symbols[symbol] for symbol in columns[0]),
                      "".join(symbols[symbol] for symbol in columns[1]), assignments))
    selector = inputs + (nodes if uses_state else [])
    lines = [f"  reg {', '.join(nodes)};", f"  always @({' or '.join(inputs)})",
             f"    casez ({{{', '.join(selector)}}})"]
    for given, current, assignments in cases:
        pattern = given + (current if uses_state else "")
        body = f"begin {' '.join(assignments)} end" if assignments else ";"
        lines.append(f"      {len(selector)}'b{pattern}: {body}")
    lines.append("    endcase")
    return lines


# Specify

def point_value(library, table, slew, load):
    """A table's value at the view's point, as OpenSTA interpolates it: each template variable takes the slew or the
    load that it names, and a table of one axis is interpolated along it alone."""
    coordinates = {"input_net_transition": slew, "total_output_net_capacitance": load,
                   "constrained_pin_transition": slew, "related_pin_transition": slew}
    templates = library.get_groups("lu_table_template", table.args[0]) if table.args else []
    if not templates:
        raise ViewError(f"{table.group_name} names no template of the library")
    variables = [templates[0].get(f"variable_{number}") for number in (1, 2)]
    values = table.get_array("values")
    if table.get("index_2") is None:
        if variables[0] not in coordinates:
            raise ViewError(f"{table.group_name}: template variable {variables[0]} has no view coordinate")
        axis = table.get_array("index_1").ravel()
        return liberty.interpolate(axis, [0.0, 1.0], np.column_stack([values.ravel(), values.ravel()]),
                                   coordinates[variables[0]], 0.0)
    if any(variable not in coordinates for variable in variables):
        raise ViewError(f"{table.group_name}: template variables {variables} have no view coordinates")
    index_1, index_2 = (table.get_array(name).ravel() for name in ("index_1", "index_2"))
    return liberty.interpolate(index_1, index_2, values.reshape(index_1.size, index_2.size),
                               coordinates[variables[0]], coordinates[variables[1]])


def _groups(cell_group):
    """Every timing group as (pin, related_pin, timing_type, when, sense, {kind: table})."""
    found = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            name, related, timing_type, when = liberty.group_key(pin, timing)
            found.append((str(name), related, timing_type, expression(when) if when else "",
                          timing.get("timing_sense"), {table.group_name: table for table in timing.groups}))
    return found


def statements(library, cell_group, slew, load):
    """The specify statements of a cell: a path for each delay group and a timing check for each constraint group,
    in the Liberty's order."""
    found, checks = [], {}
    groups = _groups(cell_group)
    conditional = {(pin, related, kind) for pin, related, kind, when, _, _ in groups if when}
    for pin, related, timing_type, when, sense, tables in groups:
        source = (pin, related, timing_type, when)

        def value(kind):
            if kind not in tables:
                raise ViewError(f"{timing_type} group of {pin} from {related} lacks its {kind} table")
            return point_value(library, tables[kind], slew, load)

        if timing_type in DELAY_TYPES:
            data = _data_source(cell_group, pin)
            form = ModulePath(related, DELAY_TYPES[timing_type], pin, data[0], data[1], when)
            found.append(Statement(form, [value("cell_rise"), value("cell_fall")],
                                   [source + ("cell_rise",), source + ("cell_fall",)]))
        elif timing_type == "combinational":
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
            others = any(key[:2] == (pin, related) for key in conditional)
            form = ModulePath(related, "", pin, polarity, "", when or ("ifnone" if others else ""))
            found.append(Statement(form, [value("cell_rise"), value("cell_fall")],
                                   [source + ("cell_rise",), source + ("cell_fall",)]))
        elif timing_type in ("combinational_rise", "combinational_fall", "preset", "clear"):
            rises = timing_type in ("combinational_rise", "preset")
            if sense not in ("positive_unate", "negative_unate"):
                raise ViewError(f"{timing_type} group of {pin} from {related} needs a unate timing_sense, not {sense}")
            edge = "posedge" if rises == (sense == "positive_unate") else "negedge"
            kind = "cell_rise" if rises else "cell_fall"
            form = ModulePath(related, edge, pin, "+", "1'b1" if rises else "1'b0", when)
            found.append(Statement(form, [value(kind)], [source + (kind,)]))
        elif timing_type in CONSTRAINT_PAIRS:
            task, slot, edge = CONSTRAINT_PAIRS[timing_type]
            for kind in ("rise_constraint", "fall_constraint"):
                if kind not in tables:
                    continue
                key = (task, related, edge, pin, DATA_EDGES[kind], when)
                if key not in checks:
                    reference, data = Event(edge, related, when), Event(DATA_EDGES[kind], pin, when)
                    if task == "recrem":
                        reference, data = Event(DATA_EDGES[kind], pin, when), Event(edge, related, when)
                    checks[key] = Statement(TimingCheck(task, reference, data), [None, None], [None, None])
                    found.append(checks[key])
                if checks[key].values[slot] is not None:
                    raise ViewError(f"two {timing_type} groups of {pin} from {related} give its {kind}")
                checks[key].values[slot] = value(kind)
                checks[key].sources[slot] = source + (kind,)
        elif timing_type == "min_pulse_width":
            for kind in ("rise_constraint", "fall_constraint"):
                if kind in tables:
                    form = TimingCheck("width", Event(DATA_EDGES[kind], pin, when))
                    found.append(Statement(form, [value(kind)], [source + (kind,)]))
        else:
            raise ViewError(f"no specify form for the {timing_type} group of {pin} from {related}")
    for statement in found:
        if isinstance(statement.form, TimingCheck) and None in statement.values:
            slot = statement.values.index(None)
            kept = 1 - slot
            statement.form = dataclasses.replace(statement.form, task=SINGLE_CHECKS[(statement.form.task, kept)])
            statement.values, statement.sources = [statement.values[kept]], [statement.sources[kept]]
    return found


def _data_source(cell_group, pin):
    """The data source of a clocked output's path and its polarity: the next state or the data input, '+' where the
    output follows the first state variable and '-' where it follows the second."""
    state = liberty.state_group(cell_group)
    functions = liberty.pin_functions(cell_group)
    if state is None or state["kind"] not in ("ff", "latch"):
        raise ViewError(f"a clocked path to {pin} needs an ff or latch group")
    data = expression(state["next_state" if state["kind"] == "ff" else "data_in"])
    function = expression(functions.get(pin, ""))
    if function == state["variables"][0]:
        return "+", data
    if function == state["variables"][1]:
        return "-", data
    return "", data


def _number(value):
    return f"{value:.3f}"


def view_text(library, cell, corner, ports, slew, load, source):
    """The view of one cell of a parsed library, with its header, ports, function and specify block."""
    cell_groups = library.get_groups("cell", cell)
    if not cell_groups:
        raise ViewError(f"cell {cell} is not in {source}")
    cell_group = cell_groups[0]
    pins = {pin: direction for pin, direction in liberty.pin_directions(cell_group).items() if direction != "internal"}
    if sorted(pins) != sorted(ports):
        raise ViewError(f"{cell}: the Liberty's pins {sorted(pins)} are not the kit cell's ports {sorted(ports)}")
    body = function_lines(liberty.state_group(cell_group), {port: pins[port] for port in ports},
                          liberty.pin_functions(cell_group))
    found = statements(library, cell_group, slew, load)
    wires = {}
    for statement in found:
        if isinstance(statement.form, TimingCheck):
            for event in (statement.form.reference, statement.form.data):
                if event is not None and event.condition and event.condition not in wires:
                    wires[event.condition] = f"condition_{len(wires)}"
    lines = [
        f"// Generated by toage verilog from {source}; do not edit.",
        f"// Specify values are in ps: delays at an input slew of {slew:g} ps and a load of {load:g} fF, and",
        f"// constraints at {slew:g} ps on both pins, each interpolated in its Liberty table as OpenSTA does.",
        f"// corner {corner}, slew {slew:g} ps, load {load:g} fF",
        "`timescale 1ps/1fs",
        "`celldefine",
        f"module {cell} ({', '.join(ports)});",
    ]
    for direction in ("output", "input"):
        names = [port for port in ports if pins[port] == direction]
        if names:
            lines.append(f"  {direction} {', '.join(names)};")
    lines += body
    lines += [f"  wire {name} = {condition};" for condition, name in wires.items()]
    lines.append("  specify")
    for statement in found:
        values = ", ".join(_number(value) for value in statement.values)
        if isinstance(statement.form, ModulePath):
            lines.append(f"    {statement.form.text()} = ({values});")
        else:
            lines.append(f"    {statement.form.text(wires)}, {values});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_view(liberty_path, cell, corner, out_path, slew, load):
    """Write the view of a cell at a corner from its Liberty file."""
    ports = [port for port in netlist.extract(cell).ports if port not in netlist.SUPPLIES]
    text = view_text(liberty.read(liberty_path), cell, corner, ports, slew, load, liberty_path)
    netlist.write(out_path, text)


# Views check

def read_view(text):
    """The header point and the specify statements of a view, parsed from its text: (corner, slew, load,
    [(form, values)])."""
    headers = HEADER.findall(text)
    if len(headers) != 1:
        raise ViewError("the view has no header line naming its corner, slew and load" if not headers
                        else "the view has more than one header line")
    corner, slew, load = headers[0][0], _float(headers[0][1]), _float(headers[0][2])
    wires = dict((condition.strip(), name) for name, condition in
                 re.findall(r"^\s*wire\s+(\w+)\s*=\s*(.+?);\s*$", text, re.MULTILINE))
    conditions = {name: condition for condition, name in wires.items()}
    blocks = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise ViewError(f"the view has {len(blocks)} specify blocks, not one")
    parsed = []
    for line in blocks[0].split(";"):
        line = " ".join(line.split())
        if not line:
            continue
        parsed.append(_check_statement(line, conditions) if line.startswith("$") else _path_statement(line))
    return corner, slew, load, parsed


def _float(text):
    try:
        return float(text)
    except ValueError:
        raise ViewError(f"{text!r} is not a number") from None


def _balanced(text, start):
    """The index just past the bracket that closes the one at text[start]."""
    depth = 0
    for position in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[position], 0)
        if depth == 0:
            return position + 1
    raise ViewError(f"unbalanced brackets in {text!r}")


def _values(text):
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    return [_float(value) for value in text.split(",")]


def _path_statement(line):
    condition = ""
    if line.startswith("ifnone "):
        condition, line = "ifnone", line[len("ifnone "):]
    elif line.startswith("if"):
        start = line.index("(")
        end = _balanced(line, start)
        condition, line = line[start + 1:end - 1].strip(), line[end:].strip()
    end = _balanced(line, 0) if line.startswith("(") else -1
    if end < 0 or not line[end:].lstrip().startswith("="):
        raise ViewError(f"cannot read the specify path {line!r}")
    path, values = line[1:end - 1].strip(), line[end:].lstrip()[1:]
    simple = re.match(r"^(\w+)\s*([+-]?)=>\s*(\w+)$", path)
    edged = re.match(r"^(posedge|negedge)\s+(\w+)\s*=>\s*\((\w+)\s*([+-]?):\s*(.+)\)$", path)
    if edged:
        form = ModulePath(edged.group(2), edged.group(1), edged.group(3), edged.group(4), edged.group(5).strip(),
                          condition)
    elif simple:
        form = ModulePath(simple.group(1), "", simple.group(3), simple.group(2), "", condition)
    else:
        raise ViewError(f"cannot read the specify path {line!r}")
    return form, _values(values)


def _event(text, conditions):
    match = re.match(r"^(?:(posedge|negedge)\s+)?(\w+)(?:\s*&&&\s*(\w+))?$", text.strip())
    if not match:
        raise ViewError(f"cannot read the timing check event {text!r}")
    condition = ""
    if match.group(3):
        if match.group(3) not in conditions:
            raise ViewError(f"the timing check condition {match.group(3)} is no wire of the view")
        condition = conditions[match.group(3)]
    return Event(match.group(1) or "", match.group(2), condition)


def _check_statement(line, conditions):
    match = re.match(r"^\$(\w+)\s*\((.*)\)$", line)
    if not match:
        raise ViewError(f"cannot read the timing check {line!r}")
    task, arguments = match.group(1), [argument.strip() for argument in match.group(2).split(",")]
    counts = {"setuphold": (2, 2), "recrem": (2, 2), "setup": (2, 1), "hold": (2, 1), "recovery": (2, 1),
              "removal": (2, 1), "width": (1, 1)}
    if task not in counts or len(arguments) != sum(counts[task]):
        raise ViewError(f"cannot read the timing check {line!r}")
    events = [_event(argument, conditions) for argument in arguments[:counts[task][0]]]
    if task == "setup":
        events.reverse()
    form = TimingCheck(task, events[0], events[1] if len(events) > 1 else None)
    return form, [_float(value) for value in arguments[counts[task][0]:]]


def check_view(view_path, liberty_path, cell, corner, slew, load):
    """Every fault of a view against its Liberty: a group with no statement, a statement with no group, a value
    more than 0.01 ps from its table at the header's point, a header point other than the scenario's, and a corner
    that is not the Liberty's. An empty list is a pass."""
    view_path, liberty_path = Path(view_path), Path(liberty_path)
    if not view_path.is_file():
        return [f"{view_path}: the view is missing"]
    faults = []
    library = liberty.read(liberty_path)
    named, stated = str(library.args[0]), f"toage_{cell}_{corner}"
    if named not in (stated, f"toage_{corner}"):
        faults.append(f"{liberty_path}: the library {named} is not that of {cell} at {corner}")
    header_corner, header_slew, header_load, parsed = read_view(view_path.read_text())
    if header_corner != corner:
        faults.append(f"{view_path}: the header names corner {header_corner}, but the Liberty is of {corner}")
    if (header_slew, header_load) != (slew, load):
        faults.append(f"{view_path}: the header's point is {header_slew:g} ps and {header_load:g} fF, not the "
                      f"scenario's {slew:g} ps and {load:g} fF")
    cell_groups = library.get_groups("cell", cell)
    if not cell_groups:
        return faults + [f"{liberty_path}: cell {cell} is missing"]
    expected = statements(library, cell_groups[0], header_slew, header_load)
    found = {}
    for form, values in parsed:
        if form in found:
            faults.append(f"{view_path}: {_describe(form)} is written twice")
        found[form] = values
    for statement in expected:
        if statement.form not in found:
            tables = ", ".join(_source_text(source) for source in statement.sources)
            faults.append(f"{view_path}: no specify statement for {tables}")
            continue
        values = found.pop(statement.form)
        if len(values) != len(statement.values):
            faults.append(f"{view_path}: {_describe(statement.form)} has {len(values)} values, not "
                          f"{len(statement.values)}")
            continue
        for value, table, source in zip(values, statement.values, statement.sources):
            if abs(value - table) > TOLERANCE_PS:
                faults.append(f"{view_path}: {_describe(statement.form)} gives {value:.3f} ps for "
                              f"{_source_text(source)}, whose table gives {table:.3f} ps")
    faults += [f"{view_path}: {_describe(form)} stands for no Liberty group" for form in found]
    return faults


def _describe(form):
    if isinstance(form, ModulePath):
        return "path " + form.text()
    events = [event for event in (form.reference, form.data) if event is not None]
    return f"${form.task} of " + " and ".join(f"{event.edge} {event.pin}".strip() + (
        f" when {event.condition}" if event.condition else "") for event in events)


def _source_text(source):
    pin, related, timing_type, when, kind = source
    return f"{kind} of {pin} {timing_type} from {related}" + (f" when {when}" if when else "")


def compile_views(paths, work):
    """Compile each view with Icarus Verilog, with specify blocks on; any message but Icarus's notice that it does
    not run timing checks is a fault."""
    if shutil.which("iverilog") is None:
        return ["iverilog is not installed, so no view was compiled"]
    faults = []
    for path in paths:
        result = subprocess.run(["iverilog", "-gspecify", "-o", str(Path(work) / "view.vvp"), str(path)],
                                capture_output=True, text=True)
        messages = [line for line in (result.stdout + result.stderr).splitlines()
                    if line.strip() and not line.rstrip().endswith("warning: Timing checks are not supported.")]
        if result.returncode != 0 or messages:
            faults.append(f"{path}: iverilog exited {result.returncode}: " + " | ".join(messages))
    return faults


def view_path(build, corner, cell):
    return Path(build) / "verilog" / corner / f"{cell}.v"


def cell_liberty(build, corner, cell):
    return Path(build) / "cells" / corner / f"{cell}.lib"


def write_views(sc, build):
    """Write the view of every cell of a scenario at every corner from its per-cell Liberty."""
    for corner in sc.corners():
        for cell in sc.cells:
            write_view(cell_liberty(build, corner, cell), cell, corner, view_path(build, corner, cell),
                       sc.view_slew_ps, sc.view_load_ff)
    print(f"wrote {len(sc.corners()) * len(sc.cells)} views in {Path(build) / 'verilog'}")


def check_views(sc, build):
    """The views check of a scenario's build: every view against its Liberty, then each compiled by Icarus.
    Prints each fault and returns True when there is none."""
    faults, count, paths = [], 0, []
    for corner in sc.corners():
        for cell in sc.cells:
            path = view_path(build, corner, cell)
            try:
                faults += check_view(path, cell_liberty(build, corner, cell), cell, corner, sc.view_slew_ps,
                                     sc.view_load_ff)
                if path.is_file():
                    paths.append(path)
                    count += len(read_view(path.read_text())[3])
            except (ViewError, ValueError, FileNotFoundError) as error:
                faults.append(f"{path}: {error}")
    work = Path(build) / "verilog" / "compiled"
    work.mkdir(parents=True, exist_ok=True)
    faults += compile_views(paths, work)
    for fault in faults:
        print(f"views check: {fault}")
    print(f"views check: {len(paths)} views with {count} specify statements at {sc.view_slew_ps:g} ps and "
          f"{sc.view_load_ff:g} fF; {len(faults)} faults")
    return not faults
