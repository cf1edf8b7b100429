"""Cell netlists from the kit's parasitic extraction, and their aged copies.

The kit's .sp holds, for each cell, one subcircuit per extracted net (PM_CELL%NET) and the cell's own subcircuit,
whose devices connect to per-device nodes such as N_M3_g. ngspice runs BSIM-CMG through OSDI, so device lines
must start with N and must not carry W. An aged copy moves each gate to a new node behind a DC source.
"""

import dataclasses
import os
import re
import tempfile
from pathlib import Path

from . import kit

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    """A kit netlist that is missing, lacks the cell or can't be read."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str  # as in the kit, e.g. M3
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int

    @property
    def polarity(self):
        return "pmos" if self.model.startswith("pmos") else "nmos"


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list
    nets: dict  # node: the extracted net it belongs to, e.g. N_M12_g: CLK
    text: str  # the edited subcircuits, ready to include

    def net_of(self, node):
        return node if node in self.ports else self.nets.get(node, node)

    def inputs(self, outputs):
        return [port for port in self.ports if port not in SUPPLIES and port not in outputs]


def _logical_lines(lines):
    """Join '+' continuation lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def _blocks(text, cell):
    """The cell's PM_ subcircuits and its own subcircuit, as lists of logical lines."""
    lines = _logical_lines(text.splitlines())
    blocks, current = [], None
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            if current is not None:
                raise NetlistError(f"{cell}: .subckt {words[1]} starts inside another subcircuit")
            if words[1] == cell or words[1].startswith(f"PM_{cell}%"):
                current = [line]
            else:
                current = False
        elif words[:1] == [".ends"]:
            if current is None:
                raise NetlistError(f"{cell}: .ends with no .subckt")
            if current:
                current.append(line)
                blocks.append(current)
            current = None
        elif current:
            current.append(line)
    if current:
        raise NetlistError(f"{cell}: subcircuit {current[0].split()[1]} has no .ends")
    return blocks


def _device(words, cell):
    if len(words) < 6:
        raise NetlistError(f"{cell}: device line too short: {' '.join(words)}")
    name, drain, gate, source, bulk, model = words[:6]
    if not kit.DEVICE_MODEL.match(model):
        raise NetlistError(f"{cell}: device {name} has unknown model {model!r}")
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word and not word.startswith("$"))
    try:
        nfin = int(params["nfin"])
    except (KeyError, ValueError):
        raise NetlistError(f"{cell}: device {name} has no whole nfin") from None
    return Device(name, drain, gate, source, bulk, model, nfin)


def extract(cell, source=None):
    """The cell's subcircuits from the kit's .sp, with devices renamed from M to N and W dropped."""
    path = Path(source) if source else kit.netlist_file(cell)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} is missing") from None
    except UnicodeDecodeError:
        raise NetlistError(f"netlist {path} is not text") from None
    blocks = _blocks(text, cell)
    main = [block for block in blocks if block[0].split()[1] == cell]
    if len(main) != 1:
        raise NetlistError(f"{cell}: {'no' if not main else 'more than one'} subcircuit of that name in {path}")
    main = main[0]
    ports = main[0].split()[2:]
    if not set(SUPPLIES) <= set(ports):
        raise NetlistError(f"{cell}: subcircuit ports {ports} lack VDD or VSS")

    devices, nets, edited = [], {}, []
    for line in main:
        words = line.split()
        if re.match(r"^M\w+$", words[0] if words else ""):
            device = _device(words, cell)
            devices.append(device)
            kept = [word for word in words if not re.match(r"^W=", word, re.IGNORECASE)]
            edited.append("N" + " ".join(kept))
            continue
        if words and words[0].lower().startswith("x_pm_"):
            net = words[-1].split("%", 1)[-1]
            for node in words[2:-1]:
                nets[node] = net
        edited.append(line)
    if not devices:
        raise NetlistError(f"{cell}: subcircuit has no devices")
    gates = [device.gate for device in devices]
    if len(set(gates)) != len(gates):
        raise NetlistError(f"{cell}: two devices share a gate node, so a gate source can't be placed")
    pm_blocks = [block for block in blocks if block is not main]
    body = [line for block in pm_blocks for line in block] + edited
    header = [f"* {cell} from {path.name}: devices renamed M to N, W dropped"]
    return Cell(cell, ports, devices, nets, "\n".join(header + body) + "\n")


def aged_text(cell, shifts):
    """The cell's netlist with a DC source in series with every gate.

    shifts maps each device name to its threshold-voltage magnitude shift in volts. The source raises a PMOS
    gate and lowers an NMOS gate, so both devices weaken. Every device gets a source, zero or not.
    """
    if missing := [device.name for device in cell.devices if device.name not in shifts]:
        raise NetlistError(f"{cell.name}: no shift for {', '.join(missing)}")
    if unknown := set(shifts) - {device.name for device in cell.devices}:
        raise NetlistError(f"{cell.name}: shift for unknown device {', '.join(sorted(unknown))}")
    by_name = {device.name: device for device in cell.devices}
    out = [f"* {cell.name} aged: a DC source in series with each gate, +dVth on PMOS and -dVth on NMOS"]
    for line in cell.text.splitlines()[1:]:
        words = line.split()
        if words and words[0].startswith("N") and words[0][1:] in by_name:
            device = by_name[words[0][1:]]
            shift = shifts[device.name]
            if not shift >= 0:
                raise NetlistError(f"{cell.name}: shift of {device.name} is {shift}, not a magnitude")
            aged = f"{device.gate}_aged"
            words[2] = aged
            out.append(" ".join(words))
            sign = 1 if device.polarity == "pmos" else -1
            out.append(f"VAGE{device.name[1:]} {aged} {device.gate} DC {sign * shift:.9g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def internal_nodes(text, cell, instance="x1"):
    """The nodes inside one instance of the cell, as ngspice names them once it flattens the subcircuits:
    instance.NODE in the cell's own subcircuit and instance.x_pm_...%NET.NODE in each extracted net's, in lower
    case. Ports are the instance's outside nodes and are left out. A device's own internal nodes are not listed,
    since no deck can name them."""
    blocks = {}
    for block in _blocks(text, cell):
        words = block[0].split()
        blocks[words[1].lower()] = ([port.lower() for port in words[2:]], block[1:-1])

    def inside(name, prefix):
        ports, lines = blocks[name]
        found = []
        for line in lines:
            words = line.split()
            if not words or words[0].startswith(("*", "$", ".")):
                continue
            kind = words[0][0].lower()
            if kind == "x":
                nested = words[-1].lower()
                if nested not in blocks:
                    raise NetlistError(f"{cell}: {words[0]} instantiates {words[-1]}, which the file lacks")
                nodes = words[1:-1]
                found += inside(nested, f"{prefix}{words[0].lower()}.")
            elif kind == "n":
                nodes = words[1:5]
            elif kind in "crv":
                nodes = words[1:3]
            else:
                raise NetlistError(f"{cell}: no node rule for the element {words[0]}")
            found += [f"{prefix}{node.lower()}" for node in nodes if node.lower() not in ports and node != "0"]
        return found

    if cell.lower() not in blocks:
        raise NetlistError(f"{cell}: no subcircuit of that name")
    return list(dict.fromkeys(inside(cell.lower(), f"{instance}.")))


def write(path, text):
    """Write a file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(partial, 0o644)
        os.replace(partial, path)
    except BaseException:
        os.unlink(partial)
        raise
