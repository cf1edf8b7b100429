"""A second calculation of the aged netlist's gate sources, which shares no code with toage.

It reads the stress session's binary raw waveform, the scenario and the kit netlist itself, samples each device's
bias on a uniform grid over the counted window and applies the shift laws of the architecture's "Shift models".
It also checks the waveform's clock and data against the scenario's workload, so that a fault in the stimulus
writer shows even though the product and this calculation read the same waveform (R12).
"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

BOLTZMANN_EV = 8.617333262e-5
SECONDS_PER_YEAR = 365.25 * 86400
GRID_S = 1e-12
EXPONENTS = {"rd_h2": 1 / 6, "rd_h": 1 / 4}
# The constant-current threshold of the NBTI extrapolation paper, Section II: 500 nA times W/L at |Vds| = 0.1 V.
THRESHOLD_CURRENT_A = 500e-9
THRESHOLD_VDS = 0.1
SWEEP_STEP_V = 0.001
# A correct stimulus fails the toggle-count check for at most this share of seeds on either side.
TOGGLE_TAIL = 1e-6


class CalculationError(Exception):
    """An input that the calculation can't read, or a waveform that does not fit the scenario."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_raw(path):
    """A binary ngspice raw file of one real analysis, as {vector name: column}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CalculationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii").splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("Flags:") and "real" not in line:
            raise CalculationError(f"{path}: {line}")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1] for row in header[number + 1:number + 1 + count]]
    if count is None or points is None or len(names) != count:
        raise CalculationError(f"{path}: the header does not list its variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise CalculationError(f"{path}: {values.size} values where {count} x {points} were expected")
    table = values.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_scenario(path):
    """The scenario's TOML, with the prefactors of its [model] table read through calibrated_in where given."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    model = data["model"]
    if "calibrated_in" in model:
        model["prefactor"] = tomllib.loads((path.parent / model["calibrated_in"]).read_text())["model"]["prefactor"]
    return data


def kit_cell(cell):
    """The ports and devices of a cell's subcircuit in the kit netlist of its threshold flavour."""
    flavour = cell.rsplit("_", 1)[1]
    text = (pdk_root() / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise CalculationError(f"the kit netlist holds {len(starts)} subcircuits named {cell}")
    start = starts[0]
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if re.match(r"M\w+\s", line):
            words = line.split()
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                            "bulk": words[4], "model": words[5], "nfin": int(values["nfin"]),
                            "width": float(values["W"]), "length": float(values["L"])})
    if not devices:
        raise CalculationError(f"{cell} has no devices in the kit netlist")
    return ports, devices


def vector(ports, node):
    """The raw-file name of a node of the cell instance X1."""
    return f"v({node.lower()})" if node in ports else f"v(x1.{node.lower()})"


def counted_window(scenario):
    """Start and stop of the counted window in seconds: the settling cycles, then the drawn cycles and their
    complement."""
    period = scenario["workload"]["clock_period_ns"] * 1e-9
    start = scenario["stress"]["settling_cycles"] * period
    return start, start + 2 * scenario["workload"]["cycles"] * period


def sampled(columns, name, grid):
    try:
        return np.interp(grid, columns["time"], columns[name])
    except KeyError:
        raise CalculationError(f"the waveform lacks {name}") from None


def grid(scenario, columns):
    """Midpoints of the 1 ps cells of the counted window."""
    start, stop = counted_window(scenario)
    if columns["time"][0] > start or columns["time"][-1] < stop * (1 - 1e-9):
        raise CalculationError("the waveform does not cover the counted window")
    return start + (np.arange(round((stop - start) / GRID_S)) + 0.5) * GRID_S


def stress(scenario, columns, ports, devices):
    """Each device's stress fraction, mean |Vgs| while stressed and the number of times its stress starts or ends."""
    times = grid(scenario, columns)
    vdd = scenario["stress"]["vdd"]
    out = {}
    for device in devices:
        drain, gate, source = (sampled(columns, vector(ports, device[node]), times)
                               for node in ("drain", "gate", "source"))
        if device["model"].startswith("pmos"):
            vgs = gate - np.maximum(drain, source)
            stressed = vgs < -vdd / 2
        else:
            vgs = gate - np.minimum(drain, source)
            stressed = vgs > vdd / 2
        out[device["name"]] = {
            "fraction": stressed.mean(),
            "mean_vgs": np.abs(vgs[stressed]).mean() if stressed.any() else math.nan,
            "changes": int(np.count_nonzero(np.diff(stressed.astype(int)))),
        }
    return out


def toggle_bounds(trials, probability, tail=TOGGLE_TAIL):
    """The central interval of Binomial(trials, probability) outside which lies at most tail on either side."""
    pmf = [math.comb(trials, k) * probability**k * (1 - probability)**(trials - k) for k in range(trials + 1)]
    cumulative = np.cumsum(pmf)
    low = int(np.searchsorted(cumulative, tail, side="right"))
    high = int(np.searchsorted(cumulative, 1 - tail, side="left"))
    return low, min(high, trials)


def check_workload(scenario, columns):
    """The CLK-high share of the counted window against clock_duty, and D's toggles against data_toggle."""
    workload, vdd = scenario["workload"], scenario["stress"]["vdd"]
    period = workload["clock_period_ns"] * 1e-9
    times = grid(scenario, columns)

    # Sampling misplaces each crossing of vdd/2 by at most half a grid step; we allow a whole step for each edge.
    tolerance = 2 * GRID_S / period
    clock = sampled(columns, "v(clk)", times) > vdd / 2
    if abs(clock.mean() - workload["clock_duty"]) > tolerance:
        raise CalculationError(f"CLK is high for {clock.mean():.4f} of the counted window against clock_duty "
                               f"{workload['clock_duty']}: out of tolerance ({tolerance:.4f})")

    # In the drawn half of the window D may toggle once a cycle, each time with probability data_toggle, so its
    # count of toggles there is binomial. The second half of the window must hold the complement of the first at
    # the end of every cycle.
    cycles = workload["cycles"]
    data = sampled(columns, "v(d)", times) > vdd / 2
    half = len(times) // 2
    toggles = int(np.count_nonzero(np.diff(data[:half].astype(int))))
    low, high = toggle_bounds(cycles, workload["data_toggle"])
    if not low <= toggles <= high:
        raise CalculationError(f"D toggles {toggles} times in the {cycles} drawn cycles against data_toggle "
                               f"{workload['data_toggle']}: out of tolerance ({low} to {high})")
    ends = data[round(period / GRID_S) - 1::round(period / GRID_S)]
    if len(ends) != 2 * cycles or np.any(ends[:cycles] == ends[cycles:]):
        raise CalculationError("D in the second half of the counted window is not the complement of the first: "
                               "out of tolerance")
    return {"clock_high": clock.mean(), "toggles": toggles, "toggle_bounds": (low, high)}


def lifetime_seconds(label):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)y", label)
    if not match:
        raise CalculationError(f"lifetime {label!r} is not a number of years")
    return float(match.group(1)) * SECONDS_PER_YEAR


THRESHOLD_DECK = """* shiftcalc: Id-Vg of {model} at |Vds| = {vds} V
.include {card}
.temp {temp}
NDUT drain gate source source {model} L={length} nfin=1
VSOURCE source 0 {source}
VDRAIN drain 0 {drain}
VGATE gate 0 {source}
.control
set num_threads=1
dc VGATE {source} {gate_end} {step}
wrdata idvg.txt i(VDRAIN)
.endc
.end
"""


def threshold(model, width, length, temp, vdd, folder):
    """|Vth| of a device flavour by the constant-current criterion, from an Id-Vg sweep of one fin in ngspice.

    width is the kit's W of one fin. The source sits at vdd for a PMOS and at 0 for an NMOS, and the gate sweeps
    from the source's level towards the other rail.
    """
    if shutil.which("ngspice") is None:
        raise CalculationError("ngspice is not on PATH")
    pmos = model.startswith("pmos")
    source = vdd if pmos else 0.0
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    (folder / "idvg.sp").write_text(THRESHOLD_DECK.format(
        model=model, vds=THRESHOLD_VDS, card=pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm",
        temp=temp, length=length, source=source, drain=source - THRESHOLD_VDS if pmos else THRESHOLD_VDS,
        gate_end=0.0 if pmos else vdd, step=-SWEEP_STEP_V if pmos else SWEEP_STEP_V))
    (folder / "idvg.txt").unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "idvg.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": os.environ["PATH"], "HOME": str(folder)})
    if run.returncode != 0 or re.search(r"error", run.stdout + run.stderr, re.IGNORECASE):
        raise CalculationError(f"the Id-Vg sweep of {model} failed in {folder}")
    gate, current = np.loadtxt(folder / "idvg.txt", unpack=True)
    overdrive, current = np.abs(gate - source), np.abs(current)
    target = THRESHOLD_CURRENT_A * width / length
    above = np.flatnonzero(current >= target)
    if not len(above) or above[0] == 0:
        raise CalculationError(f"{model}: the sweep does not cross {target:.3g} A")
    # The current grows exponentially below threshold, so its logarithm is interpolated.
    at = above[0]
    share = (math.log(target) - math.log(current[at - 1])) / (math.log(current[at]) - math.log(current[at - 1]))
    return overdrive[at - 1] + share * (overdrive[at] - overdrive[at - 1])


def thresholds(scenario, devices, folder):
    """|Vth| of each device flavour of the cell at the stress temperature and supply."""
    out = {}
    for device in devices:
        if device["model"] not in out:
            out[device["model"]] = threshold(device["model"], device["width"] / device["nfin"], device["length"],
                                             scenario["stress"]["temp"], scenario["stress"]["vdd"],
                                             Path(folder) / device["model"])
    return out


def shift(scenario, law, polarity, stress_of_device, seconds, vth=None):
    """A device's shift magnitude in volts. NBTI takes the calibrated prefactor, PBTI pbti_fraction of it."""
    model = scenario["model"]
    prefactor = model["prefactor"][law]
    if polarity == "nmos":
        prefactor *= model["pbti_fraction"]
    kelvin = scenario["stress"]["temp"] + 273.15
    arrhenius = math.exp(-model["activation_energy_ev"] / (BOLTZMANN_EV * kelvin))
    fraction = stress_of_device["fraction"]
    if fraction == 0:
        return 0.0
    if law in EXPONENTS:
        return prefactor * arrhenius * (fraction * seconds) ** EXPONENTS[law]
    if law == "jedec":
        jedec = model["jedec"]
        overdrive = stress_of_device["mean_vgs"] - vth
        if not overdrive > 0:
            raise CalculationError(f"overdrive {overdrive:.4f} V is not positive")
        return (prefactor * arrhenius * overdrive ** jedec["voltage_exponent"]
                * (fraction * seconds) ** jedec["time_exponent"])
    raise CalculationError(f"unknown law {law!r}")


def gate_sources(scenario, devices, stress_by_device, label, vth=None):
    """Each device's gate source in volts at a lifetime: +shift on a PMOS, -shift on an NMOS."""
    seconds = lifetime_seconds(label)
    out = {}
    for device in devices:
        pmos = device["model"].startswith("pmos")
        law = scenario["model"]["nbti" if pmos else "pbti"]
        value = shift(scenario, law, "pmos" if pmos else "nmos", stress_by_device[device["name"]], seconds,
                      vth[device["model"]] if law == "jedec" else None)
        out[device["name"]] = value if pmos else -value
    return out


def aged_gate_sources(path, devices):
    """The DC source in series with each device's gate in an aged netlist, found by connection and not by name.

    Each device's line must take its gate from a node that a single source drives from the kit's gate node.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    gates = {words[0].upper(): words[2] for words in lines if len(words) > 2 and words[0][:1].upper() == "N"}
    sources = {}
    for words in lines:
        if words and words[0][:1].upper() == "V" and len(words) >= 5 and words[3].upper() == "DC":
            sources.setdefault(words[1], []).append((words[2], float(words[4])))
    out = {}
    for device in devices:
        gate = gates.get("N" + device["name"].upper())
        driving = sources.get(gate, [])
        if len(driving) != 1 or driving[0][0] != device["gate"]:
            raise CalculationError(f"{path}: {device['name']} has no single source from {device['gate']} to its gate")
        out[device["name"]] = driving[0][1]
    return out
