"""A kit cell at one process corner: the structure that every bench and writer of the cell takes.

We read the kit's Liberty and netlist once per cell and corner, so that planning a library of many sessions does
not parse them again for each one. The object holds structure only: no number of the kit's tables but their
index values reaches a bench or a written library.
"""

import dataclasses
import functools

from . import kit, liberty, netlist


@dataclasses.dataclass(frozen=True, eq=False)
class KitCell:
    name: str
    process: kit.Process
    liberty_path: object
    header: object  # the kit library's header group, reduced to structure
    structure: object  # the cell group, reduced to structure
    pins: dict  # signal pin: direction
    functions: dict  # pin: function
    arcs: tuple  # liberty.KitArc of every timing group, in the kit's order
    state: dict  # the ff, latch or statetable group, or None for a combinational cell
    thresholds: dict  # delay and slew thresholds as fractions of the supply
    netlist: netlist.Cell

    @property
    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]

    @property
    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "output"]

    def arc(self, key):
        """The first timing group of an arc (pin, related_pin, timing_type)."""
        for arc in self.arcs:
            if arc.key == key:
                return arc
        raise kit.KitError(f"{self.name}: the kit has no arc {key}")

    def first_load(self):
        """The lightest load of the cell's first delay table, in fF."""
        for arc in self.arcs:
            if arc.key[2] in ("rising_edge", "falling_edge", "combinational") and len(arc.indices) == 2:
                return arc.indices[1][0]
        raise kit.KitError(f"{self.name}: no delay arc to take a load from")


@functools.lru_cache(maxsize=None)
def read(cell, process_name):
    """The kit structure of a cell at a process corner, read once and shared by every caller."""
    return load(cell, process_name, kit.liberty_file(cell, process_name))


def load(cell, process_name, liberty_path):
    """The structure of a cell from a kit Liberty file, with the kit netlist's subcircuit."""
    header, structure = liberty.kit_structure(liberty_path, cell)
    return KitCell(cell, kit.process(process_name), liberty_path, header, structure,
                   liberty.pin_directions(structure), liberty.pin_functions(structure),
                   tuple(liberty.kit_arcs(liberty_path, cell)), liberty.state_group(structure),
                   liberty.thresholds(liberty_path), netlist.extract(cell))
