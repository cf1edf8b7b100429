"""Liberty output of toage.

We take only the structure of a cell from the kit Liberty (pins, functions,
state groups and the arcs to be timed) and fill it with our own delay tables
and pin capacitances, one file per cell and corner. The per-cell files of a
corner are then merged into one library that OpenSTA and Yosys read.
"""

import argparse
import copy
import dataclasses
import datetime
import functools
import math
import os
import re

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import netlist

# We carry only what these lists name, so that no kit number which our
# simulation replaces can reach the output.
HEADER_ATTRIBUTES = {
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "voltage_map",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
}
HEADER_GROUPS = {"operating_conditions", "lu_table_template", "input_voltage", "output_voltage"}

CELL_ATTRIBUTES = {"area", "clock_gating_integrated_cell"}
CELL_GROUPS = {"pg_pin", "pin", "ff", "latch", "statetable"}

PIN_ATTRIBUTES = {
    "direction",
    "function",
    "clock",
    "max_transition",
    "max_capacitance",
    "related_power_pin",
    "related_ground_pin",
    "input_voltage",
    "output_voltage",
    "power_down_function",
    "input_signal_level",
    "internal_node",
    "state_function",
    "clock_gate_clock_pin",
    "clock_gate_enable_pin",
    "clock_gate_out_pin",
    "clock_gate_test_pin",
}
TIMING_ATTRIBUTES = {"related_pin", "timing_type", "timing_sense", "when", "sdf_cond"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def kit_structure(kit_lib_path, cell):
    """Return the header group and the cell group of the kit, reduced to structure.

    Timing groups keep their table groups as empty placeholders that name the
    table kinds and the template of the kit arc.
    """
    library = _kit_library(os.path.realpath(kit_lib_path))
    header = Group("library", list(library.args), _kept(library.attributes, HEADER_ATTRIBUTES))
    header.groups = [
        copy.deepcopy(group)
        for group in library.groups
        if group.group_name in HEADER_GROUPS and not _is_waveform_template(group)
    ]
    kit_cells = library.get_groups("cell", cell)
    if not kit_cells:
        raise ValueError(f"cell {cell} is not in {kit_lib_path}")
    structure = Group("cell", [cell], _kept(kit_cells[0].attributes, CELL_ATTRIBUTES))
    for group in kit_cells[0].groups:
        if group.group_name == "pin":
            structure.groups.append(_pin_structure(group))
        elif group.group_name in CELL_GROUPS:
            structure.groups.append(copy.deepcopy(group))
    return header, structure


def read(path):
    """A Liberty file we wrote, parsed."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"Liberty file {path} is missing")
    return _read_library(path)


def pin_directions(structure):
    """Each signal pin of a cell group and its direction."""
    return {str(pin.args[0]): str(pin["direction"]) for pin in structure.get_groups("pin")}


def pin_functions(structure):
    """Each pin's function, or its state_function where it has no function, as a clock gate's output has."""
    found = {}
    for pin in structure.get_groups("pin"):
        function = pin.get("function") if pin.get("function") is not None else pin.get("state_function")
        if function is not None:
            found[str(pin.args[0])] = _text(function)
    return found


@dataclasses.dataclass(frozen=True)
class KitArc:
    """One timing group of a kit cell: its key (pin, related_pin, timing_type), table kinds, index values of its
    first table, sense and when condition."""
    key: tuple
    tables: tuple
    indices: tuple
    timing_sense: str = None
    when: str = None

    @property
    def group(self):
        """The key of this timing group among the arc's groups: the arc's key and its when, '' for none."""
        return self.key + (self.when or "",)


def kit_arcs(kit_lib_path, cell):
    """The kit cell's timing arcs: key (pin, related_pin, timing_type), table kinds, index grids, sense and when."""
    library = _kit_library(os.path.realpath(kit_lib_path))
    kit_cells = library.get_groups("cell", cell)
    if not kit_cells:
        raise ValueError(f"cell {cell} is not in {kit_lib_path}")
    arcs = []
    for pin in kit_cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = [table for table in timing.groups if table.get("index_1") is not None]
            indices = [[float(value) for value in tables[0].get_array(name).ravel()]
                       for name in ("index_1", "index_2") if tables[0].get(name) is not None] if tables else []
            arcs.append(KitArc(_arc_key(pin, timing), tuple(table.group_name for table in timing.groups),
                               tuple(tuple(values) for values in indices), timing.get("timing_sense"),
                               _text(timing.get("when")) if timing.get("when") is not None else None))
    return arcs


def table_name(key):
    """A table's name for reports and pending rows, from (pin, related_pin, timing_type, when, kind):
    D_setup_rising_rise_constraint for a constraint table, CLK_QN_cell_fall for a delay table, and a group's
    when spelt out in words after it, as in SE_setup_rising_rise_constraint_when_D_and_not_SI."""
    pin, related, timing_type, when, kind = key
    name = f"{pin}_{timing_type}_{kind}" if kind in CONSTRAINT_TABLES else f"{related}_{pin}_{kind}"
    if when:
        words = {"!": " not ", "*": " and ", "&": " and ", "+": " or ", "|": " or ", "^": " xor ",
                 "(": " ", ")": " "}
        spelt = "".join(words.get(character, character) for character in when)
        name += "_when_" + "_".join(spelt.split())
    return name


def group_table_names(key):
    """The names of every table of a timing group, from the key of any one table, as pending rows name them."""
    kinds = CONSTRAINT_TABLES if key[4] in CONSTRAINT_TABLES else DELAY_TABLES
    return {table_name(key[:4] + (kind,)) for kind in kinds}


def cell_tables(path, cell):
    """Every two-axis table of a cell in a Liberty file we wrote: {(pin, related_pin, timing_type, when, kind):
    (index_1, index_2, values)}, with when '' for an unconditional group."""
    library = read(path)
    groups = library.get_groups("cell", cell)
    if not groups:
        raise ValueError(f"cell {cell} is not in {path}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.get("index_1") is None or table.get("index_2") is None:
                    continue
                values = table.get_array("values")
                index_1, index_2 = (table.get_array(name).ravel() for name in ("index_1", "index_2"))
                if values.shape != (index_1.size, index_2.size):
                    raise ValueError(f"{path}: {table.group_name} of {pin.args[0]} has {values.shape} values for "
                                     f"{index_1.size} x {index_2.size} indices")
                key = group_key(pin, timing) + (table.group_name,)
                if key in found:
                    raise ValueError(f"{path}: {cell} has two timing groups {key[:4]}")
                found[key] = (index_1, index_2, values)
    return found


def interpolate(index_1, index_2, values, x1, x2):
    """A table's value at (x1, x2) as OpenSTA finds it: bilinear in the interval that holds each coordinate,
    and beyond an axis's ends linear in its first or last interval."""

    def interval(axis, x):
        axis = np.asarray(axis, dtype=float)
        if axis.size < 2:
            raise ValueError("each axis needs two or more index values")
        lower = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2))
        return lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])

    values = np.asarray(values, dtype=float)
    (i, u), (j, v) = interval(index_1, x1), interval(index_2, x2)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def thresholds(kit_lib_path):
    """Delay and slew thresholds of the kit library, as fractions of the supply."""
    library = _kit_library(os.path.realpath(kit_lib_path))
    names = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
    found = {}
    for name in names:
        value = library.get(name)
        if value is None:
            raise ValueError(f"{kit_lib_path} lacks {name}")
        found[name] = float(value) / 100
    return found


def state_group(structure):
    """A cell group's ff, latch or statetable group as text: kind, variables and attributes; None for a
    combinational cell."""
    groups = [group for group in structure.groups if group.group_name in ("ff", "latch", "statetable")]
    if len(groups) > 1:
        raise ValueError(f"{structure.args[0]} has {len(groups)} state groups, not one")
    if not groups:
        return None
    group = groups[0]
    return {"kind": group.group_name, "variables": [_text(arg) for arg in group.args]} | {
        attribute.name: _text(attribute.value) for attribute in group.attributes}


def write_cell_library(kit, library_name, tables, out_path, comment, *, date=None, revision="1.0"):
    """Write one cell of one corner with our tables in the structure of the kit cell (a kitcell.KitCell).

    The tables hold the axes index_1 (input slew in ps) and index_2 (load in fF), the delay tables in ps of
    each timing group (pin, related_pin, timing_type, when) indexed by slew and then load, with when '' for an
    unconditional group, and the rise and fall capacitance in
    fF of every input pin. A constraint table is given with its own axes, as {"index_1": constrained pin slews,
    "index_2": related pin slews, "values": signed ps}, and takes a constraint template of its size. Kit arcs
    without tables are left out. The date defaults to today.
    """
    _check_name(library_name)
    index_1 = _axis("index_1", tables["index_1"])
    index_2 = _axis("index_2", tables["index_2"])
    kit_header, kit_cell = kit.header, kit.structure
    arcs = _select_arcs(kit_cell, tables["timing"])
    filled_tables = {key: _arc_tables(key, arc_tables, index_1, index_2)
                     for key, arc_tables in tables["timing"].items()}
    _check_table_kinds(kit_cell, arcs, filled_tables)
    capacitances = _capacitances(kit_cell, tables["capacitance"])
    templates = {}

    cell_group = Group("cell", [kit.name], list(kit_cell.attributes))
    for group in kit_cell.groups:
        if group.group_name != "pin":
            cell_group.groups.append(group)
            continue
        pin = Group("pin", list(group.args), list(group.attributes))
        if group.args[0] in capacitances:
            rise, fall = capacitances[group.args[0]]
            pin.attributes += [
                Attribute("capacitance", _number(max(rise, fall))),
                Attribute("rise_capacitance", _number(rise)),
                Attribute("fall_capacitance", _number(fall)),
            ]
        for timing in group.get_groups("timing"):
            key = arcs.get(id(timing))
            if key is None:
                continue
            filled = Group("timing", [], list(timing.attributes))
            for placeholder in timing.groups:
                rows, columns, values = filled_tables[key][placeholder.group_name]
                template = _template(kit_header, placeholder.group_name, rows, columns)
                templates.setdefault(template.args[0], template)
                axes = [
                    Attribute("index_1", [EscapedString(_numbers(rows))]),
                    Attribute("index_2", [EscapedString(_numbers(columns))]),
                    Attribute("values", [EscapedString(_numbers(row)) for row in values]),
                ]
                filled.groups.append(Group(placeholder.group_name, list(template.args), axes))
            pin.groups.append(filled)
        cell_group.groups.append(pin)

    header = _header(kit_header)
    header.attributes.insert(0, Attribute("revision", EscapedString(revision)))
    text = _library_text(library_name, header, list(templates.values()), [cell_group], comment, date)
    netlist.write(out_path, text)


def merge_libraries(paths, library_name, out_path, *, date=None):
    """Merge per-cell libraries of one corner into one library.

    The headers must agree apart from name, comment and date. Templates are
    united by name, and the comments of the inputs are joined.
    """
    _check_name(library_name)
    if not paths:
        raise ValueError("no libraries to merge")
    header = None
    templates = {}
    sources = {}
    cells = []
    comments = []
    for path in paths:
        library = _read_library(path)
        if header is None:
            header = _header(library)
            header_lines = _group_lines(header, 0)
        else:
            _compare_lines(_group_lines(_header(library), 0), header_lines, path, paths[0])
        comment = _text(library.get("comment", ""))
        if comment and comment not in comments:
            comments.append(comment)
        for template in library.get_groups("lu_table_template"):
            _add_template(templates, template, path)
        for cell in library.get_groups("cell"):
            name = cell.args[0]
            if name in sources:
                raise ValueError(f"cell {name} is in both {sources[name]} and {path}")
            sources[name] = path
            cells.append(cell)
    text = _library_text(library_name, header, list(templates.values()), cells, " | ".join(comments), date)
    netlist.write(out_path, text)


@functools.lru_cache(maxsize=None)
def _kit_library(path):
    return _read_library(path)


def _read_library(path):
    with open(path) as stream:
        text = stream.read()
    # The parser raises many kinds of exception on a damaged file.
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ValueError(f"cannot parse {path}: {error}") from error
    if library.group_name != "library":
        raise ValueError(f"{path} holds a {library.group_name} group, not a library")
    return library


def _kept(attributes, names):
    return [copy.deepcopy(attribute) for attribute in attributes if attribute.name in names]


def _is_waveform_template(group):
    variables = {group.get(f"variable_{number}") for number in (1, 2, 3)}
    return "normalized_voltage" in variables


def _pin_structure(kit_pin):
    pin = Group("pin", list(kit_pin.args), _kept(kit_pin.attributes, PIN_ATTRIBUTES))
    for kit_timing in kit_pin.get_groups("timing"):
        timing = Group("timing", [], _kept(kit_timing.attributes, TIMING_ATTRIBUTES))
        timing.groups = [Group(table.group_name, list(table.args)) for table in kit_timing.groups]
        pin.groups.append(timing)
    return pin


def _header(library):
    """Return the header of a library without comment, date, templates and cells."""
    header = Group("library", [])
    header.attributes = [attribute for attribute in library.attributes if attribute.name not in ("comment", "date")]
    header.groups = [group for group in library.groups if group.group_name not in ("lu_table_template", "cell")]
    return header


def _compare_lines(lines, reference, path, reference_path):
    if lines == reference:
        return
    ours, theirs = next(pair for pair in zip(lines + [""], reference + [""]) if pair[0] != pair[1])
    raise ValueError(f"header of {path} differs from {reference_path}: {ours.strip()!r} against {theirs.strip()!r}")


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _arc_key(pin, timing):
    return (pin.args[0], _text(timing.get("related_pin")), timing.get("timing_type", "combinational"))


def group_key(pin, timing):
    """A timing group's key: (pin, related_pin, timing_type, when), with when '' for an unconditional group."""
    when = timing.get("when")
    return _arc_key(pin, timing) + (_text(when) if when is not None else "",)


def _select_arcs(kit_cell, timing_tables):
    """Map the kit timing groups that we fill to their keys (pin, related_pin, timing_type, when) in the tables."""
    candidates = {}
    for pin in kit_cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            candidates.setdefault(group_key(pin, timing), []).append(timing)
    selected = {}
    for key in timing_tables:
        if key not in candidates:
            raise ValueError(f"cell {kit_cell.args[0]} has no timing group {key}")
        if len(candidates[key]) != 1:
            raise ValueError(f"cell {kit_cell.args[0]} has {len(candidates[key])} timing groups {key}")
        selected[id(candidates[key][0])] = key
    return selected


def _axis(name, values):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} must be a list of at least two values")
    if not np.all(np.isfinite(axis)) or np.any(axis < 0) or np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must be finite, non-negative and increasing: {list(values)}")
    return axis


def _arc_tables(key, arc_tables, index_1, index_2):
    """Each table of an arc as (index_1, index_2, values): delay tables on the shared axes, constraints on their own."""
    checked = {}
    for kind, given in arc_tables.items():
        if kind in DELAY_TABLES:
            rows, columns, values = index_1, index_2, given
        elif kind in CONSTRAINT_TABLES:
            if not isinstance(given, dict) or set(given) != {"index_1", "index_2", "values"}:
                raise ValueError(f"{kind} of arc {key} needs index_1, index_2 and values")
            rows, columns = _axis(f"index_1 of {kind}", given["index_1"]), _axis(f"index_2 of {kind}", given["index_2"])
            values = given["values"]
        else:
            raise ValueError(f"arc {key} has table {kind}, which is neither a delay nor a constraint table")
        table = np.asarray(values, dtype=float)
        if table.shape != (rows.size, columns.size):
            raise ValueError(f"{kind} of arc {key} has shape {table.shape}, not {(rows.size, columns.size)}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{kind} of arc {key} holds NaN or infinite values")
        if kind in DELAY_TABLES and np.any(table <= 0):
            raise ValueError(f"{kind} of arc {key} holds non-positive values")
        checked[kind] = (rows, columns, table)
    return checked


def _check_table_kinds(kit_cell, arcs, filled_tables):
    for pin in kit_cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = arcs.get(id(timing))
            if key is None:
                continue
            expected = sorted(table.group_name for table in timing.groups)
            if sorted(filled_tables[key]) != expected:
                raise ValueError(f"arc {key} needs tables {expected}, not {sorted(filled_tables[key])}")


def _capacitances(kit_cell, pin_capacitances):
    inputs = [pin.args[0] for pin in kit_cell.get_groups("pin") if pin.get("direction") in ("input", "inout")]
    for name in pin_capacitances:
        if name not in inputs:
            raise ValueError(f"cell {kit_cell.args[0]} has no input pin {name}")
    checked = {}
    for name in inputs:
        if name not in pin_capacitances:
            raise ValueError(f"no capacitance for input pin {name} of cell {kit_cell.args[0]}")
        rise = float(pin_capacitances[name]["rise"])
        fall = float(pin_capacitances[name]["fall"])
        if not (math.isfinite(rise) and math.isfinite(fall) and rise > 0 and fall > 0):
            raise ValueError(f"capacitance of pin {name} must be positive and finite, not {rise} and {fall}")
        checked[name] = (rise, fall)
    return checked


def _template(kit_header, kind, index_1, index_2):
    """The template for a table of the given kind and indices.

    A kit template of the same name is taken as it is. Every table states its own indices, so those of the
    template are only defaults, as in the kit, whose larger cells use other loads under the same template.
    """
    prefix, variables = (("constraint_template", ("constrained_pin_transition", "related_pin_transition"))
                         if kind in CONSTRAINT_TABLES else
                         ("delay_template", ("input_net_transition", "total_output_net_capacitance")))
    name = f"{prefix}_{index_1.size}x{index_2.size}"
    for group in kit_header.get_groups("lu_table_template", name):
        return group
    return Group(
        "lu_table_template",
        [name],
        [
            Attribute("variable_1", variables[0]),
            Attribute("variable_2", variables[1]),
            Attribute("index_1", [EscapedString(_numbers(index_1))]),
            Attribute("index_2", [EscapedString(_numbers(index_2))]),
        ],
    )


def _add_template(templates, template, path):
    """Add a template of a merged file, keeping the first of a name.

    Templates of one name may differ in their default indices, which no table
    uses, but not in their variables.
    """
    name = template.args[0]
    if name not in templates:
        templates[name] = template
        return
    for number in (1, 2, 3):
        variable = f"variable_{number}"
        if templates[name].get(variable) != template.get(variable):
            raise ValueError(f"template {name} of {path} has other variables than before")


def _check_name(name):
    if not NAME.match(name):
        raise ValueError(f"library name {name!r} is not a plain identifier")


def _number(value):
    return "%.6g" % value


def _numbers(values):
    return ", ".join(_number(value) for value in values)


def _attribute_lines(attribute, depth):
    pad = "  " * depth
    value = attribute.value
    if not isinstance(value, list):
        return [f"{pad}{attribute.name} : {value};"]
    if len(value) > 1 and all(isinstance(item, EscapedString) for item in value):
        rows = [f"{pad}  {item}, \\" for item in value[:-1]] + [f"{pad}  {value[-1]} \\"]
        return [f"{pad}{attribute.name} ( \\"] + rows + [f"{pad});"]
    return [f"{pad}{attribute.name} ({', '.join(str(item) for item in value)});"]


def _group_lines(group, depth):
    pad = "  " * depth
    lines = [f"{pad}{group.group_name} ({', '.join(str(argument) for argument in group.args)}) {{"]
    for attribute in group.attributes:
        lines += _attribute_lines(attribute, depth + 1)
    for child in group.groups:
        lines += _group_lines(child, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def _library_text(name, header, templates, cells, comment, date):
    """Return the library text in the order the kit writes it.

    The kit puts default_operating_conditions after the operating_conditions
    group it names, while liberty-parser keeps attributes apart from groups,
    so we place that attribute here.
    """
    comment = " ".join(comment.split())
    if '"' in comment or "\\" in comment:
        raise ValueError("the comment must not hold double quotes or backslashes")
    if date is None:
        date = datetime.date.today().isoformat()
    late = "default_operating_conditions"
    attributes = [Attribute("comment", EscapedString(comment)), Attribute("date", EscapedString(date))]
    attributes += [attribute for attribute in header.attributes if attribute.name != late]
    conditions = header.get_groups("operating_conditions")
    lines = [f"library ({name}) {{"]
    for attribute in attributes:
        lines += _attribute_lines(attribute, 1)
    for group in conditions:
        lines += _group_lines(group, 1)
    for attribute in header.attributes:
        if attribute.name == late:
            lines += _attribute_lines(attribute, 1)
    for group in templates + [group for group in header.groups if group not in conditions] + cells:
        lines += _group_lines(group, 1)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toage.liberty", description="Liberty tools of toage.")
    commands = parser.add_subparsers(dest="command", required=True)
    merge = commands.add_parser("merge", help="merge per-cell libraries of one corner")
    merge.add_argument("output", help="merged library to write")
    merge.add_argument("library_name", help="name of the merged library")
    merge.add_argument("inputs", nargs="+", help="per-cell libraries")
    arguments = parser.parse_args(argv)
    try:
        merge_libraries(arguments.inputs, arguments.library_name, arguments.output)
    except (OSError, ValueError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")


if __name__ == "__main__":
    main()
