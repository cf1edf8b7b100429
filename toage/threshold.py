"""Threshold voltage of each device flavour, measured in ngspice.

The BSIM-CMG model cards hold no threshold parameter, so we measure |Vth| by the NBTI extrapolation paper's
constant-current criterion (Section II): the |Vgs| at which |Id| reaches 500 nA times W/L, at |Vds| = 0.1 V. One
fin of the flavour, with the kit netlist's width per fin and length, is swept at the tt models, and each session
is cached like a bench session.
"""

import re
from pathlib import Path

from . import bench, kit, ngspice

CRITERION_A = 500e-9  # per unit W/L
DRAIN_V = 0.1
STEP_V = 0.001
DEVICE = re.compile(r"^M\S*\s+(?:\S+\s+){4}(\S+)(.*)$", re.MULTILINE)


class ThresholdError(Exception):
    """A flavour whose geometry can't be read, or whose threshold can't be measured."""


def geometry(model, kit_netlist):
    """Width per fin and length in metres of the flavour's devices in a kit netlist; every device must agree."""
    try:
        text = Path(kit_netlist).read_text()
    except FileNotFoundError:
        raise ThresholdError(f"kit netlist {kit_netlist} is missing") from None
    found = set()
    for match in DEVICE.finditer(text):
        if match.group(1) != model:
            continue
        params = dict(word.split("=", 1) for word in match.group(2).split() if "=" in word and not word.startswith("$"))
        try:
            width, length, fins = float(params["W"]), float(params["L"]), int(params["nfin"])
        except (KeyError, ValueError):
            raise ThresholdError(f"{kit_netlist}: a {model} device lacks a numeric W, L or nfin") from None
        # Rounded to 1e-15 m, because W / nfin is not exact in binary.
        found.add((round(width / fins, 15), length))
    if not found:
        raise ThresholdError(f"{kit_netlist} has no device of model {model}")
    if len(found) > 1:
        raise ThresholdError(f"{kit_netlist}: {model} devices differ in width per fin or length: {sorted(found)}")
    return found.pop()


def job(model, kit_netlist, temp_c, vdd):
    """The session that measures one flavour's |Vth| at a temperature and supply."""
    width, length = geometry(model, kit_netlist)
    sign = -1 if model.startswith("pmos") else 1
    deck = ngspice.render("threshold.sp", {
        "MODEL": model, "MODELS": kit.model_card("tt"), "TEMP": f"{temp_c:g}", "LENGTH": f"{length:.6g}",
        "DRAIN": f"{sign * DRAIN_V:g}", "STOP": f"{sign * vdd:g}", "STEP": f"{sign * STEP_V:g}",
        "CRITERION": f"{CRITERION_A * width / length:.6e}",
    })
    return bench.Job(f"threshold/{model}/{temp_c:g}C/{vdd:g}V", deck, ["threshold"])


def measure(flavours, temp_c, vdd, build):
    """|Vth| in volts of each flavour, given as {model: kit netlist that holds it}."""
    jobs = {model: job(model, path, temp_c, vdd) for model, path in flavours.items()}
    results = bench.run_jobs(list(jobs.values()), build)
    return {model: results[session.name]["threshold"] for model, session in jobs.items()}
