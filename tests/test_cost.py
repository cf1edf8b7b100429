import argparse
import time

import pandas as pd
import pytest

from conftest import CELL, case, fresh_netlist
from toage import bench, cli, cost


def made_up_table(aged_first, uniform_first):
    """Two points of one bench; the aged netlist is slowest at the first and the uniform one at the second."""
    rows = []
    for point, seconds in (("5 ps, 0.72 fF", {"fresh": 1.0, "zero": 1.1, "aged": aged_first, "uniform": 1.2}),
                           ("320 ps, 46.08 fF", {"fresh": 2.0, "zero": 2.2, "aged": 2.4, "uniform": uniform_first})):
        for name, value in seconds.items():
            rows.append({"cell": CELL, "kind": "clock_to_q", "bench": "QN_CLK_rising_edge", "point": point,
                         "netlist": name, "cpu_s": value, "points": 3000 if name == "aged" else 2900})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("aged_first, uniform_first, expected", [
    (1.4, 3.0, (1.5, "uniform", "320 ps, 46.08 fF")),
    (1.6, 2.5, (1.6, "aged", "5 ps, 0.72 fF")),
], ids=["uniform worse", "aged worse"])
def test_worst_ratio_in_both_orders(aged_first, uniform_first, expected):
    ratio, name, record = cost.worst_ratio(cost.ratios(made_up_table(aged_first, uniform_first)))
    assert (round(ratio, 6), name, record["point"]) == expected


def test_summary_sums_each_session():
    text = cost.summary(made_up_table(1.4, 3.0))
    # fresh 1.0 + 2.0 s, aged 1.4 + 2.4 s
    assert f"| {CELL} | QN_CLK_rising_edge | fresh | 2 | 3.0 |" in text
    assert f"| {CELL} | QN_CLK_rising_edge | aged | 2 | 3.8 |" in text
    assert "Worst aged-to-fresh ratio: 1.50, uniform netlist" in text
    assert "Most time points of one clock_to_q transient: 3000." in text


def test_a_missing_run_fails():
    table = made_up_table(1.4, 3.0)
    with pytest.raises(cost.CostError, match="lacks"):
        cost.ratios(table.drop(index=3))
    with pytest.raises(cost.CostError, match="lacks"):
        cost.ratios(table[table.netlist != "zero"])


def test_missing_aged_netlist_fails(build):
    fresh_netlist(build)
    with pytest.raises(cost.CostError, match="tt_10y"):
        cost.netlists(case("flop.toml", lifetimes=("10y",)), build, CELL, 80.0)


def test_no_repeat_fails(build):
    with pytest.raises(cost.CostError, match="at least once"):
        cost.measure([], build, repeat=0)


def test_failed_session_fails_the_benchmark(build):
    broken = bench.Job("broken", "* no circuit\n.control\nop\n.endc\n.end\n", ["points:0"])
    with pytest.raises(cost.CostError, match="5 ps, 0.72 fF fresh: the session printed no points:0"):
        cost.measure([cost.Run(CELL, "clock_to_q", "QN_CLK_rising_edge", "5 ps, 0.72 fF", "fresh", broken)], build)


@pytest.mark.parametrize("text", ["320", "320:46.08:1", "slow:46.08", ""])
def test_garbled_point(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.point(text)


def test_point():
    assert cli.point("320:46.08") == (320.0, 46.08)


class Sleeper:
    """A made-up job of known length: a session of one part, or a search that gives its parts."""

    def __init__(self, name, seconds, part="", parts=None):
        self.name, self.cost, self.part = name, seconds, part
        self.seconds, self.parts = seconds, parts

    def execute(self, build, version):
        time.sleep(self.seconds)
        results = {"spent": self.parts} if self.parts else {}
        return results, self.seconds


# Length of a made-up job's step, long enough that a loaded machine's thread wake-ups stay within the tolerance.
UNIT = 0.3


def test_the_ledger_adds_up_a_pool_of_two(build, monkeypatch):
    """Longest first on two workers: A (3 units) on one, B (2) then C (1) on the other. The pool stands 3 units
    on two cores, 6 core-units, and the jobs are busy for 6, so nothing is idle. A second pool runs D (2
    units) alone on two workers: 4 core-units, 2 of them idle."""
    monkeypatch.setattr(bench.kit, "ngspice_version", lambda: "made up")
    ledger = cost.Ledger()
    bench.run_jobs([Sleeper("cellA/tt_fresh/a", 3 * UNIT, parts={"grid trials": 2.5 * UNIT,
                                                                 "reference runs": 0.5 * UNIT}),
                    Sleeper("cellB/tt_fresh/b", 2 * UNIT, "capacitance"),
                    Sleeper("cellA/tt_fresh/c", UNIT, "delay and transition")], build, pool_size=2, ledger=ledger)
    assert ledger.pools == pytest.approx(6 * UNIT, abs=0.15)
    assert ledger.idle() == pytest.approx(0.0, abs=0.15)
    bench.run_jobs([Sleeper("cellB/tt_10y/d", 2 * UNIT, "refinement checks")], build, pool_size=2, ledger=ledger)
    assert ledger.pools == pytest.approx(10 * UNIT, abs=0.2)
    assert ledger.idle() == pytest.approx(2 * UNIT, abs=0.2)
    table = ledger.table().set_index("cell")
    assert table.loc["cellA", "grid trials"] == pytest.approx(2.5 * UNIT)
    assert table.loc["cellA", "delay and transition"] == pytest.approx(UNIT)
    assert table.loc["cellB", "refinement checks"] == pytest.approx(2 * UNIT)
    assert table.loc["all cells", "all parts"] == pytest.approx(8 * UNIT)
    corners = ledger.table("corner").set_index("corner")
    assert corners.loc["tt_fresh", "all parts"] == pytest.approx(6 * UNIT)
    assert corners.loc["tt_10y", "refinement checks"] == pytest.approx(2 * UNIT)
    assert "| all cells | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 2 |" in ledger.text()
    assert "| tt_10y | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |" in ledger.text()


def test_a_cached_job_costs_nothing_and_an_unknown_part_fails():
    ledger = cost.Ledger()
    ledger.add(Sleeper("cellA/tt_fresh/a", 0.1, "grid trials"), {}, None)
    assert ledger.busy == {}
    with pytest.raises(cost.CostError, match="no part 'trial'"):
        ledger.add(Sleeper("cellA/tt_fresh/a", 0.1, "trial"), {}, 0.1)


class Failing(Sleeper):
    def execute(self, build, version):
        raise bench.BenchError("no bracket")


def test_a_pool_goes_on_with_each_chain_as_its_own_jobs_end(build, monkeypatch):
    """Chain A is a1 (2 units) and then a2 (2 units), and chain B is b (5 units), on two workers. a2 starts as a1
    ends, so the pool stands 5 units, 10 core-units of which 9 are busy, where two phases would take 7 units."""
    monkeypatch.setattr(bench.kit, "ngspice_version", lambda: "made up")
    ledger, ended = cost.Ledger(), []
    pool = bench.Pool(build, pool_size=2, ledger=ledger)
    second = Sleeper("cellA/tt_10y/a2", 2 * UNIT, "grid trials")
    pool.submit([Sleeper("cellA/tt_fresh/a1", 2 * UNIT, "grid trials")],
                lambda found, seconds: pool.submit([second], lambda found, seconds: ended.append("a")), priority=1)
    pool.submit([Sleeper("cellB/tt_fresh/b", 5 * UNIT, "delay and transition")],
                lambda found, seconds: ended.append("b"))
    pool.run()
    assert sorted(ended) == ["a", "b"]
    assert ledger.pools == pytest.approx(10 * UNIT, abs=0.2)
    assert ledger.idle() == pytest.approx(UNIT, abs=0.2)


def test_a_failed_job_ends_its_own_chain_and_fails_the_pool(build, monkeypatch):
    monkeypatch.setattr(bench.kit, "ngspice_version", lambda: "made up")
    ended = []
    pool = bench.Pool(build, pool_size=2)
    pool.submit([Failing("cellA/tt_fresh/a", 0.1, "grid trials"), Sleeper("cellA/tt_fresh/c", 0.1, "grid trials")],
                lambda found, seconds: ended.append("a"))
    pool.submit([Sleeper("cellB/tt_fresh/b", 0.1, "capacitance")], lambda found, seconds: ended.append("b"))
    with pytest.raises(bench.BenchError, match="cellA/tt_fresh/a: no bracket"):
        pool.run()
    assert ended == ["b"]
