import dataclasses
from pathlib import Path

import numpy as np
import pytest

from conftest import CELL, D_STATE, REPOSITORY, fresh_netlist, kit_cell
from toage import bench, kit, kitcell, netlist


def test_captured_edge_of_qn():
    assert kit_cell().state["next_state"] == "!D"
    assert kit_cell().functions["QN"] == "IQN"
    assert bench.captured_edge(kit_cell(), "QN", D_STATE) == "fall"


def test_capacitance_takes_the_larger_side_state():
    values = bench.capacitance_values({"rise:0": 0.5e-15, "rise:1": 0.6e-15, "fall:0": 0.45e-15, "fall:1": 0.4e-15})
    assert values == pytest.approx({"rise": 0.6, "fall": 0.45})


@pytest.mark.parametrize("bad", [{"fall:0": 0.0, "fall:1": -0.1e-15}, {"fall:1": -0.1e-15}, {"rise:0": -0.1e-15}])
def test_capacitance_that_is_not_positive(bad):
    """One side state that reads non-positive is an error, even where the other side is positive."""
    values = {"rise:0": 0.5e-15, "rise:1": 0.6e-15, "fall:0": 0.45e-15, "fall:1": 0.4e-15} | bad
    with pytest.raises(bench.BenchError, match="capacitance"):
        bench.capacitance_values(values)


def clock_to_q_results(slew):
    """A session on a 1 x 2 grid whose values all differ, with the given first transition in s."""
    results = {}
    for load, offset in enumerate([0.0, 1e-12]):
        results |= {f"delay1:0:{load}": 50e-12 + offset, f"slew1:0:{load}": slew + offset,
                    f"delay2:0:{load}": 60e-12 + offset, f"slew2:0:{load}": 15e-12 + offset,
                    f"gap:0:{load}": 100e-12 + 5 * offset}
    return results


META = {"slews": [5.0], "loads": [0.72, 1.44], "first": "fall", "second": "rise", "settling": 5}


def test_clock_to_q_tables_map_the_edges():
    tables = bench.clock_to_q_tables(clock_to_q_results(19.9e-12), META)
    assert tables["cell_fall"] == pytest.approx(np.array([[50.0, 51.0]]))
    assert tables["fall_transition"] == pytest.approx(np.array([[19.9, 20.9]]))
    assert tables["cell_rise"] == pytest.approx(np.array([[60.0, 61.0]]))
    assert tables["rise_transition"] == pytest.approx(np.array([[15.0, 16.0]]))


def test_clock_to_q_tables_enforce_settling():
    # Five transitions of 20.1 ps exceed the 100 ps gap by 0.5 ps.
    with pytest.raises(bench.BenchError, match="exceed the gap by 0.5 ps"):
        bench.clock_to_q_tables(clock_to_q_results(20.1e-12), META)


@pytest.mark.parametrize("load, worse", [(0, 0.72), (1, 1.44)])
def test_settling_miss_names_the_worse_point(load, worse):
    results = clock_to_q_results(19.9e-12)
    results[f"slew2:0:{load}"] = 22e-12
    with pytest.raises(bench.BenchError, match=f"missed at 5 ps, {worse:g} fF: 5 measured transitions"):
        bench.clock_to_q_tables(results, META)


def cache_entries(build):
    folder = bench.cache_folder(build)
    return list(folder.iterdir()) if folder.exists() else []


def test_missing_include_writes_no_cache(build):
    path = fresh_netlist(build)
    job, _ = bench.clock_to_q_job(kit_cell(), "tt_fresh", path, "QN", D_STATE, slews=[5], loads=[0.72])
    path.unlink()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_jobs([job], build)
    assert cache_entries(build) == []


def test_failed_sessions_write_no_cache(build):
    garbled = build / "garbled.sp"
    text = netlist.extract(CELL).text
    netlist.write(garbled, text[:text.rindex(".ends")])
    broken, _ = bench.clock_to_q_job(kit_cell(), "tt_fresh", garbled, "QN", D_STATE, slews=[5], loads=[0.72])
    quiet = bench.Job("quiet", "* prints no result\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", ["gap:0:0"])
    with pytest.raises(bench.BenchError) as error:
        bench.run_jobs([broken, quiet], build)
    assert "ngspice exited 1" in str(error.value)
    assert "printed no gap:0:0" in str(error.value)
    assert cache_entries(build) == []


def test_zero_shift_reproduces_fresh_tables(tmp_path, monkeypatch):
    # The fresh sessions land in the repository's cache, where the CI sample's build finds them.
    monkeypatch.setenv("TOAGE_CACHE", str(REPOSITORY / "build" / "cache"))
    parsed = netlist.extract(CELL)
    aged = tmp_path / "netlists" / "tt_10y" / f"{CELL}.sp"
    netlist.write(aged, netlist.aged_text(parsed, {device.name: 0.0 for device in parsed.devices}))
    (fresh_rows,) = bench.clock_to_q_rows(kit_cell(), "tt_fresh", fresh_netlist(tmp_path), "QN")
    (aged_rows,) = bench.clock_to_q_rows(kit_cell(), "tt_10y", aged, "QN")
    results = bench.run_jobs([job for job, _ in fresh_rows + aged_rows], tmp_path)

    def tables(rows):
        return bench.join_rows([bench.clock_to_q_tables(results[job.name], meta) for job, meta in rows])

    fresh, zero = tables(fresh_rows), tables(aged_rows)
    assert sorted(zero) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for kind, table in fresh.items():
        assert table.shape == (7, 7)
        assert np.all(np.abs(zero[kind] - table) <= np.maximum(0.001 * np.abs(table), 0.05)), kind


def test_settling_rule_at_the_largest_corner(build):
    """R15 at 320 ps and 46.08 fF: the rule's delay against three times its settling, and about 300 ps of settling."""
    path = fresh_netlist(build)

    def session(settling):
        job, meta = bench.clock_to_q_job(kit_cell(), "tt_fresh", path, "QN", D_STATE, slews=[320], loads=[46.08],
                                         settling=settling)
        return dataclasses.replace(job, name=f"{job.name} settling {settling:g}"), meta

    transition = bench.TRANSITION_BASE + bench.TRANSITION_PER_FARAD * 46.08e-15
    (rule, rule_meta), (longer, longer_meta), (short, _) = map(session, [
        bench.SETTLING_TRANSITIONS, 3 * bench.SETTLING_TRANSITIONS, round(300e-12 / transition, 3)])

    # With 300 ps between edges the transient ends before the second output transition does. The other two
    # sessions run beside it and are cached, so the second call only reads them back.
    with pytest.raises(bench.BenchError, match="out of interval") as failure:
        bench.run_jobs([rule, longer, short], build)
    assert str(failure.value).startswith(f"{short.name}:")
    results = bench.run_jobs([rule, longer], build)
    delay = bench.clock_to_q_tables(results[rule.name], rule_meta)["cell_fall"][0, 0]
    reference = bench.clock_to_q_tables(results[longer.name], longer_meta)["cell_fall"][0, 0]
    assert delay == pytest.approx(reference, rel=0.001)


def test_join_rows_keeps_row_order():
    first = {"cell_rise": np.array([[1.0, 2.0]]), "cell_fall": np.array([[5.0, 6.0]])}
    second = {"cell_rise": np.array([[3.0, 4.0]]), "cell_fall": np.array([[7.0, 8.0]])}
    joined = bench.join_rows([first, second])
    assert joined["cell_rise"].tolist() == [[1.0, 2.0], [3.0, 4.0]]
    assert joined["cell_fall"].tolist() == [[5.0, 6.0], [7.0, 8.0]]


def test_rows_cover_the_kit_grid_and_cost_more_at_larger_slews(build):
    (rows,) = bench.clock_to_q_rows(kit_cell(), "tt_fresh", fresh_netlist(build), "QN")
    assert [meta["slews"] for _, meta in rows] == [[5.0], [10.0], [20.0], [40.0], [80.0], [160.0], [320.0]]
    assert all(meta["loads"] == rows[0][1]["loads"] for _, meta in rows)
    assert len({job.name for job, _ in rows}) == 7
    costs = [job.cost for job, _ in rows]
    assert costs == sorted(costs) and costs[0] < costs[-1]


def test_key_follows_includes_and_options(build, monkeypatch):
    path = fresh_netlist(build)
    version = kit.ngspice_version()

    def key(netlist_path=path):
        job, _ = bench.clock_to_q_job(kit_cell(), "tt_fresh", netlist_path, "QN", D_STATE, slews=[5], loads=[0.72])
        return bench.job_key(job, version)

    original = key()
    moved = build / "elsewhere" / path.name
    netlist.write(moved, path.read_text())
    assert key(moved) == original
    netlist.write(moved, path.read_text() + "* one more line\n")
    assert key(moved) != original
    monkeypatch.setattr(bench, "CLOCK_TO_Q_POINT_LIMIT", bench.CLOCK_TO_Q_POINT_LIMIT + 1)
    assert key() != original
    monkeypatch.undo()
    job, _ = bench.clock_to_q_job(kit_cell(), "tt_fresh", path, "QN", D_STATE, slews=[5], loads=[0.72])
    changed = dataclasses.replace(job, deck=job.deck.replace("abstol=1e-10", "abstol=1e-11"))
    assert changed.deck != job.deck
    assert bench.job_key(changed, version) != original


def printing_job(name, cost):
    deck = f"* {name}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"result points:0 = 1\"\n.endc\n.end\n"
    return bench.Job(name, deck, ["points:0"], cost=cost)


@pytest.mark.parametrize("costs", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]], ids=["rising", "falling"])
def test_longest_session_starts_first_and_each_end_is_reported(build, costs):
    jobs = [printing_job(f"job{cost:g}", cost) for cost in costs]
    lines = []
    bench.run_jobs(jobs, build, pool_size=1, report=lines.append)
    assert [line.split()[1] for line in lines] == ["job3:", "job2:", "job1:"]
    assert [line.split()[0] for line in lines] == ["[1/3]", "[2/3]", "[3/3]"]
    assert all(line.endswith(" s") for line in lines)
    again = []
    bench.run_jobs(jobs, build, pool_size=1, report=again.append)
    assert all(line.endswith(": cached") for line in again)


def test_transient_just_past_its_limit_fails(build, monkeypatch):
    """The session needs N time points: a limit of N halts it at its last point, and N + 1 lets it through."""
    path = fresh_netlist(build)

    def session():
        return bench.clock_to_q_job(kit_cell(), "tt_fresh", path, "QN", D_STATE, slews=[5], loads=[0.72])

    job, meta = session()
    first = bench.run_jobs([job], build)[job.name]
    needed = int(first["points:0:0"])
    monkeypatch.setattr(bench, "CLOCK_TO_Q_POINT_LIMIT", needed)
    job, _ = session()
    with pytest.raises(bench.BenchError) as failure:
        bench.run_jobs([job], build)
    assert str(failure.value).startswith(f"{CELL}/tt_fresh/QN_CLK_rising_edge/5ps: at point 5 ps, 0.72 fF the "
                                         f"transient reached the limit of {needed} time points")
    monkeypatch.setattr(bench, "CLOCK_TO_Q_POINT_LIMIT", needed + 1)
    job, _ = session()
    inside = bench.run_jobs([job], build)[job.name]
    assert inside == first


def test_capacitance_transient_past_its_limit_fails(build, monkeypatch):
    monkeypatch.setattr(bench, "CAPACITANCE_POINT_LIMIT", 50)
    job = bench.capacitance_job(kit_cell(), "tt_fresh", fresh_netlist(build), "D")
    with pytest.raises(bench.BenchError, match=f"{CELL}/tt_fresh/D_capacitance: at point CLK low the transient "
                                               "reached the limit of 50 time points"):
        bench.run_jobs([job], build)


def test_the_scan_flops_capacitance_runs_every_level_of_the_other_inputs(build):
    cell = kitcell.read("SDFHx1_ASAP7_75t_R", "tt")
    path = build / "netlists" / "tt_fresh" / f"{cell.name}.sp"
    netlist.write(path, netlist.extract(cell.name).text)
    job = bench.capacitance_job(cell, "tt_fresh", path, "SE")
    assert "compose levels_CLK values 0 0 0 0 1 1 1 1" in job.deck
    assert "compose levels_SI values 0 1 0 1 0 1 0 1" in job.deck
    assert "foreach state 0 1 2 3 4 5 6 7" in job.deck
    assert job.labels["5"] == "CLK high, D low, SI high"
    assert len(job.expect) == 24
    assert bench.capacitance_values({f"{edge}:{state}": (1.0 + 0.01 * state + 0.1 * (edge == "fall")) * 1e-15
                                     for edge in ("rise", "fall") for state in range(8)}) == pytest.approx(
        {"rise": 1.07, "fall": 1.17})


@pytest.mark.parametrize("setting, folder", [(None, "build/cache"), ("", "build/cache"), ("/shared", "/shared")])
def test_the_cache_folder_ignores_an_empty_setting(monkeypatch, setting, folder):
    if setting is None:
        monkeypatch.delenv("TOAGE_CACHE", raising=False)
    else:
        monkeypatch.setenv("TOAGE_CACHE", setting)
    assert bench.cache_folder(Path("build")) == Path(folder)


def test_two_jobs_of_one_session_run_it_once(build, monkeypatch):
    """Two jobs with the same deck, as two timing groups that share a side state give, start together; the
    session runs once, in one folder, and the other job takes the cached results."""
    runs, real_run = [], bench.ngspice.run

    def counted(deck, folder, name="deck.sp"):
        runs.append(Path(folder))
        return real_run(deck, folder, name)

    monkeypatch.setattr(bench.ngspice, "run", counted)
    first = printing_job("first", 1.0)
    second = dataclasses.replace(first, name="second")
    seconds = {}
    found = bench.run_jobs([first, second], build, pool_size=2, seconds=seconds)
    assert found["first"] == found["second"]
    assert len(runs) == 1
    assert sorted(spent is None for spent in seconds.values()) == [False, True]
