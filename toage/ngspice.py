"""Running ngspice sessions: rendering decks, one folder and one thread each, reading what they print and write."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import kit

DECKS = Path(__file__).parent / "decks"
RESULT = re.compile(r"^result\s+(\S+)\s*=\s*(\S+)\s*$")
# ngspice goes on after many faults and still exits 0, so its log is read for them.
FAULTS = re.compile(r"(^error|\berror:|timestep too small|singular matrix|no such vector|"
                    r"could not find|unknown subckt|unknown model|measure.*failed|aborted)", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice session that failed, or printed something we can't read."""


def render(template, values):
    """Fill @NAME@ fields of a deck template; every field must be given and used."""
    text = (DECKS / template).read_text()
    fields = set(re.findall(r"@([A-Z0-9_]+)@", text))
    if missing := fields - set(values):
        raise KeyError(f"{template}: no value for {', '.join(sorted(missing))}")
    if extra := set(values) - fields:
        raise KeyError(f"{template}: no field {', '.join(sorted(extra))}")
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    return text


def spiceinit():
    return f"osdi {kit.osdi()}\n"


def run(deck, folder, name="deck.sp"):
    """Run one deck in its own folder; return the log. A fault in the log is an error."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck)
    process = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                             env={"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder), "OMP_NUM_THREADS": "1"})
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} in {folder}: {_tail(log)}")
    for line in log.splitlines():
        if FAULTS.search(line) and not line.startswith("result"):
            raise SimulationError(f"ngspice reported '{line.strip()}' in {folder}")
    return log


def results(log, folder="."):
    """The 'result NAME = VALUE' lines of a log. A value that is not a number is an error."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: result {name} = {text} is not a number")
        if name in found:
            raise SimulationError(f"{folder}: result {name} printed twice")
        found[name] = value
    return found


def read_raw(path):
    """A binary ngspice raw file of one real analysis: ({name: column}, time)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SimulationError(f"waveform {path} is missing") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names, in_variables = [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise SimulationError(f"{path}: header names {len(names)} variables but counts {count}")
    start = marker + len(b"Binary:\n")
    if len(data) - start != 8 * count * points:
        raise SimulationError(f"{path}: {len(data) - start} bytes of values where {count} x {points} were expected")
    values = np.frombuffer(data, dtype="<f8", offset=start)
    table = values.reshape(points, count)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    return columns, columns.get("time")


def _tail(log, lines=5):
    return " | ".join(log.strip().splitlines()[-lines:])
