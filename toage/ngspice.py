"""Running ngspice sessions: rendering decks, one folder and one thread each, reading what they print and write."""

import dataclasses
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
# A deck's `stop after N` halts a transient at its Nth time point; ngspice reports it as below and goes on.
LIMIT = re.compile(r"condition met: stop\s+after\s+(\d+)")
POINT = re.compile(r"^result\s+points:(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)
# ngspice goes on after many faults and still exits 0, so its log is read for them.
FAULTS = re.compile(r"(^error|\berror:|timestep too small|singular matrix|no such vector|"
                    r"could not find|unknown subckt|unknown model|measure.*failed|aborted)", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice session that failed, or printed something we can't read."""


class LimitError(SimulationError):
    """A transient that reached its deck's time-point limit; points holds each transient's count as printed."""

    def __init__(self, message, limit, points):
        super().__init__(message)
        self.limit = limit
        self.points = points


@dataclasses.dataclass
class Session:
    log: str
    cpu_seconds: float  # user and system time of the ngspice process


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


def options(template):
    """The ngspice options that a deck template sets, as written on its .options line."""
    lines = re.findall(r"^\.options\s+(.+)$", (DECKS / template).read_text(), re.MULTILINE)
    if len(lines) != 1:
        raise KeyError(f"{template}: {len(lines)} .options lines where one was expected")
    return lines[0].strip()


def spiceinit():
    return f"osdi {kit.osdi()}\n"


def run(deck, folder, name="deck.sp"):
    """Run one deck in its own folder. A fault in the log is an error, and so is a transient halted at its limit."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck)
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder), "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w+") as stream:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment)
        # wait4 gives the process's own CPU time; the Popen object is told the exit code so it never reaps again.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        log = stream.read()
    if code != 0:
        raise SimulationError(f"ngspice exited {code} in {folder}: {_tail(log)}")
    if match := LIMIT.search(log):
        limit = int(match.group(1))
        points = {name: float(value) for name, value in POINT.findall(log)}
        raise LimitError(f"a transient reached its limit of {limit} time points in {folder}", limit, points)
    for line in log.splitlines():
        if FAULTS.search(line) and not line.startswith("result"):
            raise SimulationError(f"ngspice reported '{line.strip()}' in {folder}")
    return Session(log, usage.ru_utime + usage.ru_stime)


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
