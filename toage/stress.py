"""Stress extraction: one ngspice session runs a cell under its workload, and each device's bias is read back.

The stimulus is a clock of the stated period and duty and, for each random input, a level sequence drawn from
the scenario's seed, followed by its complement. The complement makes the long-term level of every random input
one half, whatever the seed drew (see doc/design_review.rst, second review case 5). A pulse input, an
asynchronous set or reset, rests at its inactive level and is drawn afresh for every cycle of the session, the
complement's half included, so the counted share of its active cycles is the drawn share. Settling cycles come
first and are not counted. Each voltage is taken as piecewise linear between time points, so fractions are exact
for the simulated waveform.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pandas as pd

from . import kit, kitcell, netlist, ngspice, states

EDGE_PS = 20.0  # 0 to 100 % ramp of every stress edge
# Time points at which ngspice halts the stress transient, per maximum step of its length: about twice the most
# that a stress session of the sample scenario took.
POINTS_PER_MAX_STEP = 3.3
CLOCK = "CLK"
DATA = "D"
COLUMNS = ["device", "polarity", "model", "nfin", "drain_net", "gate_net", "source_net",
           "stress_fraction", "gate_high_fraction", "mean_vgs_stressed"]


class StressError(Exception):
    """A workload that does not fit the cell, or a stress session that can't be read."""


@dataclasses.dataclass
class Stimulus:
    sources: dict  # pin: [(time_s, volts)]
    levels: dict  # pin: per-cycle level for random and pulse inputs, settling cycles included
    start: float  # counted window, s
    stop: float


def _random_levels(probability, count, rng):
    level = int(rng.integers(0, 2))
    levels = []
    for flip in rng.random(count) < probability:
        level ^= int(flip)
        levels.append(level)
    return np.array(levels)


def _pulse_levels(probability, count, inactive, rng):
    """A level per cycle: the active one with the given probability, each cycle drawn on its own."""
    return np.where(rng.random(count) < probability, 1 - inactive, inactive)


def inactive_levels(state):
    """Each asynchronous input of a cell, a pin named in the clear or preset of its kit state group, with the level
    at which every such expression naming it is false."""
    expressions = [state[key] for key in ("clear", "preset") if state and key in state]
    levels = {}
    for pin in sorted({name for expression in expressions for name in states.names(expression)}):
        naming = [expression for expression in expressions if pin in states.names(expression)]
        try:
            quiet = [level for level in (0, 1)
                     if not any(states.evaluate(expression, {pin: level}) for expression in naming)]
        except states.StateError as error:
            raise StressError(f"the inactive level of {pin} can't be read: {error}") from None
        if len(quiet) != 1:
            raise StressError(f"{pin} has no single inactive level in {' and '.join(map(repr, naming))}")
        levels[pin] = quiet[0]
    return levels


def check_workload(scenario):
    """Before any session runs: each data input of each cell has a level, a toggle or a pulse probability, D from
    the data toggle where the workload names it not, each input that the workload names belongs to a cell, and each
    pulse input is an asynchronous input of every cell that has it."""
    kit_cells = {cell: kitcell.read(cell, "tt") for cell in scenario.cells}
    inputs = {cell: kit_cell.inputs for cell, kit_cell in kit_cells.items()}
    settings = {DATA: {"toggle": scenario.workload.data_toggle}} | scenario.workload.inputs
    for cell, pins in inputs.items():
        if missing := [pin for pin in pins if pin != CLOCK and pin not in settings]:
            raise StressError(f"{cell}: the workload gives no level or toggle probability for {', '.join(missing)}; "
                              f"set it in [workload.inputs]")
    if unknown := set(scenario.workload.inputs) - {pin for pins in inputs.values() for pin in pins}:
        raise StressError(f"the workload sets {', '.join(sorted(unknown))}, which no cell of the scenario has")
    if CLOCK in scenario.workload.inputs:
        raise StressError(f"the workload sets {CLOCK}, which follows clock_period_ns and clock_duty")
    for cell, kit_cell in kit_cells.items():
        if pulsed := [pin for pin in kit_cell.inputs if "pulse" in settings.get(pin, {})]:
            if wrong := [pin for pin in pulsed if pin not in inactive_levels(kit_cell.state)]:
                raise StressError(f"{cell}: the workload gives {', '.join(wrong)} a pulse probability, but the kit "
                                  f"names it in no clear or preset of the cell, so it has no inactive level")


def stimulus(scenario, inputs, state=None):
    """PWL sources for each input pin of a cell under the scenario's workload. state is the cell's kit state
    group, which gives each pulse input its inactive level."""
    workload = scenario.workload
    if CLOCK not in inputs:
        raise StressError(f"the cell has no {CLOCK} input; inputs are {inputs}")
    settings = {DATA: {"toggle": workload.data_toggle}} | workload.inputs
    if missing := [pin for pin in inputs if pin != CLOCK and pin not in settings]:
        raise StressError(f"the workload gives no level or toggle probability for {', '.join(missing)}")
    period = workload.clock_period_ns * 1e-9
    edge = EDGE_PS * 1e-12
    high = workload.clock_duty * period
    if edge > min(high, period - high) / 2:
        raise StressError("the clock phases are too short for the stress edges")
    vdd = scenario.stress_vdd
    settle, counted = scenario.settling_cycles, workload.cycles
    seeds = dict(zip(sorted(inputs), np.random.SeedSequence(workload.seed).spawn(len(inputs))))
    toggled = [pin for pin in sorted(inputs) if pin != CLOCK and "toggle" in settings[pin]]
    pulsed = [pin for pin in sorted(inputs) if pin != CLOCK and "pulse" in settings[pin]]

    levels = {}
    for pin in toggled:
        drawn = _random_levels(settings[pin]["toggle"], settle + counted, np.random.default_rng(seeds[pin]))
        levels[pin] = np.concatenate([drawn, 1 - drawn[settle:]])
    cycles = settle + 2 * counted if toggled else settle + counted
    inactive = inactive_levels(state) if pulsed else {}
    for pin in pulsed:
        if pin not in inactive:
            raise StressError(f"{pin} has a pulse probability but is no asynchronous input of the cell")
        levels[pin] = _pulse_levels(settings[pin]["pulse"], cycles, inactive[pin], np.random.default_rng(seeds[pin]))

    sources = {}
    clock = [(0.0, 0.0)]
    for cycle in range(cycles):
        begin = cycle * period
        clock += [(begin, 0.0), (begin + edge, vdd), (begin + high, vdd), (begin + high + edge, 0.0)]
    clock.append((cycles * period, 0.0))
    sources[CLOCK] = clock
    change = high + (period - high) / 2  # data moves in the middle of the low phase
    for pin in inputs:
        if pin == CLOCK:
            continue
        if pin in levels:
            series = levels[pin]
            points = [(0.0, vdd * series[0])]
            for cycle in range(1, cycles):
                if series[cycle] != series[cycle - 1]:
                    at = cycle * period + change
                    points += [(at, vdd * series[cycle - 1]), (at + edge, vdd * series[cycle])]
            points.append((cycles * period, vdd * series[-1]))
            sources[pin] = points
        else:
            sources[pin] = [(0.0, vdd * settings[pin]["level"]), (cycles * period, vdd * settings[pin]["level"])]
    return Stimulus(sources, levels, settle * period, cycles * period)


def _pwl(name, node, points):
    pairs = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    lines = [f"V{name} {node} 0 PWL("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def _vector(cell, node):
    """The raw-file name of a node of the cell instance X1."""
    return node.lower() if node in cell.ports else f"x1.{node.lower()}"


def deck(scenario, cell, netlist_path, outputs, stim):
    nodes = sorted({_vector(cell, node) for device in cell.devices
                    for node in (device.drain, device.gate, device.source)} | {port.lower() for port in cell.ports})
    max_step = scenario.max_step_ps * 1e-12
    return ngspice.render("stress.sp", {
        "CELL": cell.name,
        "MODELS": kit.model_card("tt"),
        "NETLIST": Path(netlist_path).resolve(),
        "TEMP": scenario.stress_temp,
        "VDD": scenario.stress_vdd,
        "SOURCES": "\n".join(_pwl(pin, pin, points) for pin, points in stim.sources.items()),
        "PORTS": " ".join(cell.ports),
        "LOADS": "\n".join(f"CLOAD{pin} {pin} 0 {scenario.stress_load_ff}f" for pin in outputs),
        "SAVES": " ".join(f"v({node})" for node in nodes),
        "STOP": f"{stim.stop:.6e}",
        "MAXSTEP": f"{max_step:.6e}",
        "POINT_LIMIT": point_limit(stim.stop, max_step),
    })


def point_limit(stop, max_step):
    return math.ceil(POINTS_PER_MAX_STEP * stop / max_step)


def _below(values, time, threshold):
    """Time during which a piecewise-linear signal lies below a threshold, and the integral of the signal then.

    Each interval between time points is split at its crossing, so the answer is exact for linear segments.
    """
    f0, f1 = values[:-1] - threshold, values[1:] - threshold
    width = np.diff(time)
    share = np.where((f0 < 0) & (f1 < 0), 1.0, 0.0)
    crossing = (f0 < 0) != (f1 < 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(f0 < 0, f0 / (f0 - f1), f1 / (f1 - f0))
    share = np.where(crossing, part, share)
    # Mean of the signal over the part below: the segment's mean over that sub-interval.
    v0, v1 = values[:-1], values[1:]
    at_cross = threshold
    below_mean = np.where(crossing, np.where(f0 < 0, (v0 + at_cross) / 2, (v1 + at_cross) / 2), (v0 + v1) / 2)
    duration = share * width
    return duration.sum(), (duration * below_mean).sum()


def _window(time, columns, start, stop):
    """Columns cut to [start, stop], with points added at both ends by interpolation."""
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate([[start], time[inside], [stop]])
    cut = {name: np.concatenate([[np.interp(start, time, column)], column[inside], [np.interp(stop, time, column)]])
           for name, column in columns.items()}
    return cut_time, cut


def fractions(cell, columns, time, start, stop, vdd):
    """Each device's stress fraction, gate-high fraction and mean gate-source bias while stressed."""
    if time is None or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise StressError(f"the waveform does not cover the counted window {start:.3e} to {stop:.3e} s")
    time, columns = _window(time, columns, start, stop)
    span = stop - start
    rows = []
    for device in cell.devices:
        try:
            drain, gate, source = (columns[f"v({_vector(cell, node)})"] for node in (device.drain, device.gate, device.source))
        except KeyError as missing:
            raise StressError(f"the waveform lacks {missing} of {device.name}") from None
        if device.polarity == "pmos":
            vgs = gate - np.maximum(drain, source)
            stressed, integral = _below(vgs, time, -vdd / 2)
        else:
            vgs = gate - np.minimum(drain, source)
            stressed, negative = _below(-vgs, time, -vdd / 2)
            integral = -negative
        low, _ = _below(gate, time, vdd / 2)
        rows.append({
            "device": device.name, "polarity": device.polarity, "model": device.model, "nfin": device.nfin,
            "drain_net": cell.net_of(device.drain), "gate_net": cell.net_of(device.gate),
            "source_net": cell.net_of(device.source),
            "stress_fraction": stressed / span,
            "gate_high_fraction": 1 - low / span,
            "mean_vgs_stressed": integral / stressed if stressed > 0 else np.nan,
        })
    return pd.DataFrame(rows, columns=COLUMNS)


def run(scenario, cell_name, netlist_path, out_csv, folder, keep_waveform=False):
    """Run the stress session of one cell and write its stress table. The waveform, the run folder's stress.raw,
    is deleted afterwards unless keep_waveform is set."""
    kit_cell = kitcell.read(cell_name, "tt")
    cell, outputs = kit_cell.netlist, kit_cell.outputs
    inputs = cell.inputs(outputs)
    stim = stimulus(scenario, inputs, kit_cell.state)
    folder = Path(folder)
    raw = folder / "stress.raw"
    try:
        try:
            ngspice.run(deck(scenario, cell, netlist_path, outputs, stim), folder)
        except ngspice.LimitError as error:
            raise StressError(f"the stress session of {cell_name} reached the limit of {error.limit} time points "
                              f"(see {folder})") from None
        columns, time = ngspice.read_raw(raw)
        table = fractions(cell, columns, time, stim.start, stim.stop, scenario.stress_vdd)
    finally:
        if not keep_waveform:
            raw.unlink(missing_ok=True)
    netlist.write(out_csv, table.to_csv(index=False, float_format="%.6g"))
    return table
