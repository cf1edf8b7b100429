import dataclasses

import numpy as np
import pytest

from conftest import CELL, REPOSITORY, fresh_netlist, kit_liberty
from toage import bench, liberty, netlist


def test_captured_edge_of_qn():
    assert liberty.ff_group(kit_liberty(), CELL)["next_state"] == "!D"
    assert liberty.pin_functions(kit_liberty(), CELL)["QN"] == "IQN"
    assert bench.captured_edge(kit_liberty(), CELL, "QN") == "fall"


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


def cache_entries(build):
    folder = bench.cache_folder(build)
    return list(folder.iterdir()) if folder.exists() else []


def test_missing_include_writes_no_cache(build):
    path = fresh_netlist(build)
    job, _ = bench.clock_to_q_job(CELL, "tt_fresh", path, "QN", slews=[5], loads=[0.72])
    path.unlink()
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_jobs([job], build)
    assert cache_entries(build) == []


def test_failed_sessions_write_no_cache(build):
    garbled = build / "garbled.sp"
    text = netlist.extract(CELL).text
    netlist.write(garbled, text[:text.rindex(".ends")])
    broken, _ = bench.clock_to_q_job(CELL, "tt_fresh", garbled, "QN", slews=[5], loads=[0.72])
    quiet = bench.Job("quiet", "* prints no result\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", ["gap:0:0"])
    with pytest.raises(bench.BenchError) as error:
        bench.run_jobs([broken, quiet], build)
    assert "ngspice exited 1" in str(error.value)
    assert "printed no gap:0:0" in str(error.value)
    assert cache_entries(build) == []


def test_zero_shift_reproduces_fresh_tables(tmp_path, monkeypatch):
    # The fresh session lands in the repository's cache, where the CI sample's build finds it.
    monkeypatch.setenv("TOAGE_CACHE", str(REPOSITORY / "build" / "cache"))
    parsed = netlist.extract(CELL)
    aged = tmp_path / "netlists" / "tt_10y" / f"{CELL}.sp"
    netlist.write(aged, netlist.aged_text(parsed, {device.name: 0.0 for device in parsed.devices}))
    fresh_job, fresh_meta = bench.clock_to_q_job(CELL, "tt_fresh", fresh_netlist(tmp_path), "QN")
    aged_job, aged_meta = bench.clock_to_q_job(CELL, "tt_10y", aged, "QN")
    results = bench.run_jobs([fresh_job, aged_job], tmp_path)
    fresh = bench.clock_to_q_tables(results[fresh_job.name], fresh_meta)
    zero = bench.clock_to_q_tables(results[aged_job.name], aged_meta)
    assert sorted(zero) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for kind, table in fresh.items():
        assert table.shape == (7, 7)
        assert np.all(np.abs(zero[kind] - table) <= np.maximum(0.001 * np.abs(table), 0.05)), kind


def test_settling_rule_at_the_largest_corner(build):
    """R15 at 320 ps and 46.08 fF: the rule's delay against three times its settling, and about 300 ps of settling."""
    path = fresh_netlist(build)

    def session(settling):
        job, meta = bench.clock_to_q_job(CELL, "tt_fresh", path, "QN", slews=[320], loads=[46.08], settling=settling)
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
