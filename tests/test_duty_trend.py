import concurrent.futures
import dataclasses

import shiftcalc
from conftest import CASES, CELL
from toage import cli, scenario, stress


def chain(base, duty, build):
    """The product from workload to aged netlists at one clock duty: each lifetime's gate sources, by device."""
    sc = dataclasses.replace(base, workload=dataclasses.replace(base.workload, clock_duty=duty))
    cli.fresh_netlists(sc, build)
    run = build / "runs" / "stress" / CELL
    table = stress.run(sc, CELL, build / "netlists" / "tt_fresh" / f"{CELL}.sp", build / "stress" / f"{CELL}.csv",
                       run)
    assert not (run / "stress.raw").exists()
    cli.aged_netlists(sc, build, {CELL: table})
    _, devices = shiftcalc.kit_cell(CELL)
    sources = {label: shiftcalc.aged_gate_sources(build / "netlists" / f"tt_{label}" / f"{CELL}.sp", devices)
               for label in sc.lifetimes}
    return table, sources


def test_clock_gated_shifts_follow_the_duty(tmp_path):
    """R8: a longer CLK-high phase stresses a CLK-gated PMOS less and a CLK-gated NMOS more."""
    base = scenario.load(CASES / "reference.toml")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        (table, short), (_, long) = pool.map(lambda duty: chain(base, duty, tmp_path / f"duty_{duty}"), [0.3, 0.7])
    clocked = table[table.gate_net == "CLK"]
    assert set(clocked.polarity) == {"nmos", "pmos"}
    failures = []
    for row in clocked.itertuples():
        for label in base.lifetimes:
            at_short, at_long = abs(short[label][row.device]), abs(long[label][row.device])
            falls = row.polarity == "pmos"
            if not (at_long < at_short if falls else at_long > at_short):
                failures.append(f"{row.polarity.upper()} {row.device} on CLK at {label}: {at_short * 1e3:.4f} mV at "
                                f"clock duty 0.3 and {at_long * 1e3:.4f} mV at 0.7, where it should "
                                f"{'fall' if falls else 'rise'}")
    assert not failures, "\n".join(failures)
