"""The toage command: stress, shifts, aged netlists, benches and per-cell Liberty for one scenario."""

import argparse
import concurrent.futures
import datetime
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import bench, cost, kit, liberty, netlist, ngspice, scenario, shift, stress

ERRORS = (scenario.ScenarioError, kit.KitError, netlist.NetlistError, stress.StressError, shift.ShiftError,
          bench.BenchError, cost.CostError, ngspice.SimulationError, ValueError, FileNotFoundError)


def run_label():
    """The run that made a file: the commit and the date."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=Path(__file__).parent).stdout.strip()
    except FileNotFoundError:
        commit = ""
    return f"commit {commit or 'unknown'}, {datetime.date.today().isoformat()}"


def _say(message):
    print(f"toage: {message}", flush=True)


def fresh_netlists(sc, build):
    texts = {cell: netlist.extract(cell).text for cell in sc.cells}
    for process in sc.processes:
        for cell, text in texts.items():
            netlist.write(Path(build) / "netlists" / f"{process}_fresh" / f"{cell}.sp", text)


def stress_tables(sc, build):
    """Stress runs at the tt models on the fresh netlist, whatever corners the scenario writes; one cell a worker."""

    def one(cell):
        started = time.monotonic()
        fresh = Path(build) / "netlists" / "tt_fresh" / f"{cell}.sp"
        netlist.write(fresh, netlist.extract(cell).text)
        table = stress.run(sc, cell, fresh, Path(build) / "stress" / f"{cell}.csv", Path(build) / "runs" / "stress" / cell)
        _say(f"stress {cell}: {time.monotonic() - started:.0f} s")
        return table

    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.workers()) as pool:
        return dict(zip(sc.cells, pool.map(one, sc.cells)))


def aged_netlists(sc, build, tables):
    for cell, table in tables.items():
        parsed = netlist.extract(cell)
        by_lifetime = {label: shift.shifts(table, sc.model, sc.stress_temp, scenario.lifetime_seconds(label))
                       for label in sc.lifetimes}
        netlist.write(Path(build) / "stress" / f"{cell}.shifts.csv",
                      shift.as_table(by_lifetime, table).to_csv(index=False, float_format="%.6g"))
        for label, shifts in by_lifetime.items():
            text = netlist.aged_text(parsed, shifts)
            for process in sc.processes:
                netlist.write(Path(build) / "netlists" / f"{process}_{label}" / f"{cell}.sp", text)


def characterise(sc, build):
    """Benches of every cell at every corner, then one Liberty file per cell and corner."""
    label = run_label()
    plan = []
    for corner in sc.corners():
        process_name, _ = scenario.split_corner(corner)
        for cell in sc.cells:
            path = Path(build) / "netlists" / corner / f"{cell}.sp"
            kit_lib = kit.liberty_file(cell, process_name)
            arcs = [arc for arc in liberty.kit_arcs(kit_lib, cell) if arc["key"][2] == "rising_edge"]
            inputs = [pin for pin, direction in liberty.pin_directions(kit_lib, cell).items() if direction == "input"]
            delay_jobs = [(arc["key"], bench.clock_to_q_rows(cell, corner, path, arc["key"][0])) for arc in arcs]
            cap_jobs = {pin: bench.capacitance_job(cell, corner, path, pin) for pin in inputs}
            plan.append((corner, cell, kit_lib, delay_jobs, cap_jobs))
    jobs = [job for *_, delay_jobs, cap_jobs in plan for _, rows in delay_jobs for job, _ in rows] + \
           [job for *_, cap_jobs in plan for job in cap_jobs.values()]
    started = time.monotonic()
    results = bench.run_jobs(jobs, build, report=_say)
    _say(f"benches: {len(jobs)} sessions in {time.monotonic() - started:.0f} s")
    for corner, cell, kit_lib, delay_jobs, cap_jobs in plan:
        timing, indices = {}, None
        for key, rows in delay_jobs:
            timing[key] = bench.join_rows([bench.clock_to_q_tables(results[job.name], meta) for job, meta in rows])
            indices = ([slew for _, meta in rows for slew in meta["slews"]], rows[0][1]["loads"])
        capacitance = {pin: bench.capacitance_values(results[job.name]) for pin, job in cap_jobs.items()}
        aged = "" if corner.endswith("_fresh") else " with aged gate sources"
        comment = (f"Written by toage lib from scenario {sc.name}, corner {corner}; run {label}. "
                   f"ngspice {kit.ngspice_version()} on the kit netlist{aged}. Inputs are straight ramps whose "
                   f"10 to 90 % time is the slew. {bench.SETTLING_TRANSITIONS} expected output transitions "
                   f"separate each measured edge from the last preparing edge. Breakpoints divide each measured "
                   f"edge's window into {bench.WINDOW_POINTS} steps; elsewhere the step is at most a "
                   f"{bench.STEPS_PER_TRANSITION}th of the expected transition and {bench.MAX_STEP_PS:g} ps. The "
                   f"clock-to-Q deck sets {ngspice.options('clock_to_q.sp')}.")
        liberty.write_cell_library(kit_lib, cell, f"toage_{cell}_{corner}", {
            "index_1": indices[0], "index_2": indices[1], "timing": timing, "capacitance": capacitance,
        }, Path(build) / "cells" / corner / f"{cell}.lib", comment, date=datetime.date.today().isoformat())
        _say(f"wrote {build}/cells/{corner}/{cell}.lib")


def calibrate(path, build):
    sc = scenario.load(path, require_model=False)
    fresh_netlists(sc, build)
    tables = stress_tables(sc, build)
    data = tomllib.loads(Path(path).read_text()).get("model", {})
    temp, seconds = sc.stress_temp, scenario.lifetime_seconds(shift.CALIBRATION_LIFETIME)
    energy = data.get("activation_energy_ev")
    if energy is None:
        raise scenario.ScenarioError(f"{path}: [model] needs activation_energy_ev before calibration")
    lines = ["[model.prefactor]"]
    device = None
    for law in shift.EXPONENTS:
        value, device = shift.calibrate(tables, law, energy, temp, seconds)
        lines.append(f"{law} = {value:.6e}")
    lines += ["", "[model.calibration]", f'run = "{run_label()}"', f'device = "{device[0]}:{device[1]}"',
              f"stress_fraction = {device[2]:.6f}", f"target_mV = {shift.CALIBRATION_TARGET_V * 1e3:g}",
              f'lifetime = "{shift.CALIBRATION_LIFETIME}"']
    print("\n".join(lines))


def table_at(path, cell, slew, load):
    """Each delay and transition table of a written cell at one grid point: {(pin, related, type, table): ps}."""
    library = liberty.read(path)
    found = {}
    for group in library.get_groups("cell", cell):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    index_1, index_2 = (table.get_array(name).ravel() for name in ("index_1", "index_2"))
                    rows, columns = np.flatnonzero(np.isclose(index_1, slew)), np.flatnonzero(np.isclose(index_2, load))
                    if len(rows) != 1 or len(columns) != 1:
                        raise ValueError(f"{path}: {slew} ps, {load} fF is not a grid point of {cell}")
                    key = (str(pin.args[0]), str(timing["related_pin"]).strip('"'), str(timing["timing_type"]),
                           table.group_name)
                    found[key] = float(table.get_array("values")[rows[0], columns[0]])
    if not found:
        raise ValueError(f"{path} holds no timing table of {cell}")
    return found


def ratios(sc, build, slew, load):
    """Aged-to-fresh ratio of every delay and transition at one grid point, per cell and aged corner."""
    lines = ["| cell | corner | arc | table | fresh ps | aged ps | aged / fresh |", "|---|---|---|---|---|---|---|"]
    for process in sc.processes:
        for cell in sc.cells:
            fresh = table_at(Path(build) / "cells" / f"{process}_fresh" / f"{cell}.lib", cell, slew, load)
            for label in sc.lifetimes:
                aged = table_at(Path(build) / "cells" / f"{process}_{label}" / f"{cell}.lib", cell, slew, load)
                for key, value in fresh.items():
                    lines.append(f"| {cell} | {process}_{label} | {key[1]} to {key[0]} {key[2]} | {key[3]} | "
                                 f"{value:.2f} | {aged[key]:.2f} | {aged[key] / value:.3f} |")
    print("\n".join(lines))


def point(text):
    """SLEW:LOAD in ps and fF."""
    try:
        slew, load = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW:LOAD, e.g. 320:46.08") from None
    return slew, load


def benchmark(sc, build, points, uniform_mv, repeat):
    """The cost benchmark, after the stress and ageing steps where their outputs are missing."""
    label = run_label()
    if any(not (Path(build) / "stress" / f"{cell}.shifts.csv").is_file() for cell in sc.cells):
        fresh_netlists(sc, build)
        aged_netlists(sc, build, stress_tables(sc, build))
    runs = cost.plan(sc, build, points, uniform_mv)
    _say(f"cost: {len(runs)} sessions, {repeat} run each")
    table = cost.measure(runs, build, repeat, report=_say)
    netlist.write(Path(build) / "cost" / "cost.csv", table.to_csv(index=False, float_format="%.4g"))
    print(f"Cost benchmark of scenario {sc.name}, run {label}, {bench.workers()} workers; CPU seconds of "
          f"one ngspice session per point, the least of {repeat}.\n")
    print(cost.summary(table))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="toage")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "netlists", "stress", "age", "lib", "calibrate", "corners", "cells"):
        commands.add_parser(name).add_argument("scenario")
    ratio = commands.add_parser("ratios")
    ratio.add_argument("scenario")
    ratio.add_argument("--slew", type=float, default=20.0, help="input slew, ps (a grid point)")
    ratio.add_argument("--load", type=float, default=2.88, help="output load, fF (a grid point)")
    costs = commands.add_parser("cost")
    costs.add_argument("scenario")
    costs.add_argument("--point", type=point, action="append", help="SLEW:LOAD in ps and fF; the kit grid if none")
    costs.add_argument("--uniform-mv", type=float, default=80.0, help="shift of every device in the uniform netlist")
    costs.add_argument("--repeat", type=int, default=1, help="runs of each session; the least CPU time counts")
    args = parser.parse_args(argv)
    try:
        if args.command == "calibrate":
            calibrate(args.scenario, args.build)
            return 0
        sc = scenario.load(args.scenario)
        if args.command == "corners":
            print(" ".join(sc.corners()))
            return 0
        if args.command == "cells":
            print(" ".join(sc.cells))
            return 0
        if args.command == "ratios":
            ratios(sc, args.build, args.slew, args.load)
            return 0
        if args.command == "cost":
            benchmark(sc, args.build, args.point, args.uniform_mv, args.repeat)
            return 0
        if args.command in ("run", "netlists"):
            fresh_netlists(sc, args.build)
        if args.command in ("run", "stress", "age"):
            tables = stress_tables(sc, args.build) if args.command != "age" else {
                cell: shift.read_stress(Path(args.build) / "stress" / f"{cell}.csv") for cell in sc.cells}
            if args.command != "stress":
                aged_netlists(sc, args.build, tables)
        if args.command in ("run", "lib"):
            characterise(sc, args.build)
    except ERRORS as error:
        print(f"toage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
