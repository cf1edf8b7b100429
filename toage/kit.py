"""Where the ASAP7 kit keeps its netlists, models and Liberty, and the corners we characterise."""

import dataclasses
import hashlib
import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = PDK_ROOT / "asap7"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"
LIBERTY_DIR = FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM"

# The cell name's suffix gives the threshold flavour: R, L and SL netlists, RVT, LVT and SLVT Liberty.
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_MODEL = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$")


class KitError(Exception):
    """A cell, corner or kit file that the kit does not have."""


@dataclasses.dataclass(frozen=True)
class Process:
    name: str
    models: str
    vdd: float
    temp: float


# The kit's own sequential-library conditions.
PROCESSES = {
    "tt": Process("tt", "7nm_TT.pm", 0.70, 25.0),
    "ss": Process("ss", "7nm_SS.pm", 0.63, 100.0),
    "ff": Process("ff", "7nm_FF.pm", 0.77, 0.0),
}


def process(name):
    try:
        return PROCESSES[name]
    except KeyError:
        raise KitError(f"unknown process corner {name!r}; the kit has {', '.join(PROCESSES)}") from None


def flavour(cell):
    match = re.fullmatch(r"\w+_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise KitError(f"{cell!r} is not an ASAP7 7.5-track cell name (NAME_ASAP7_75t_R, _L or _SL)")
    return match.group(1)


def netlist_file(cell):
    path = KIT / "netlist" / f"asap7sc7p5t_28_{flavour(cell)}.sp"
    if not path.is_file():
        raise KitError(f"the kit netlist {path} is missing")
    return path


def model_card(process_name):
    path = KIT / "models" / "ngspice" / process(process_name).models
    if not path.is_file():
        raise KitError(f"the model card {path} is missing")
    return path


def liberty_file(cell, process_name):
    vt = FLAVOURS[flavour(cell)]
    path = LIBERTY_DIR / f"asap7sc7p5t_SEQ_{vt}_{process_name.upper()}_nldm_220123.lib"
    if not path.is_file():
        raise KitError(f"the kit Liberty {path} is missing")
    return path


def osdi():
    if not OSDI.is_file():
        raise KitError(f"the BSIM-CMG OSDI binary {OSDI} is missing")
    return OSDI


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", out)
    if not match:
        raise KitError(f"cannot read the ngspice version from: {out.strip()[:200]}")
    return match.group(1)
