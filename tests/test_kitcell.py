import pytest
from conftest import CELL, REPOSITORY, fresh_netlist

from toage import bench, cost, kit, kitcell, liberty, netlist, scenario


def test_the_flop_as_the_kit_states_it():
    cell = kitcell.read(CELL, "tt")
    assert cell is kitcell.read(CELL, "tt")
    assert cell.inputs == ["CLK", "D"] and cell.outputs == ["QN"]
    assert cell.state == {"kind": "ff", "variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D",
                          "power_down_function": "(!VDD) + (VSS)"}
    assert [arc.key for arc in cell.arcs if arc.key[2] in ("setup_rising", "hold_rising")] == [
        ("D", "CLK", "hold_rising"), ("D", "CLK", "setup_rising")]
    assert cell.arc(("QN", "CLK", "rising_edge")).indices[1][0] == cell.first_load() == 0.72
    assert cell.thresholds["slew_upper_threshold_pct_rise"] == 0.9
    assert cell.netlist.ports == ["VSS", "VDD", "CLK", "D", "QN"]


@pytest.mark.parametrize("cell, kind, first", [
    ("DHLx2_ASAP7_75t_R", "latch", ("data_in", "D")),
    ("ICGx1_ASAP7_75t_R", "statetable", ("variables", ["CLK ENA SE", "IQ"])),
])
def test_the_latch_and_statetable_groups(cell, kind, first):
    state = kitcell.read(cell, "tt").state
    assert state["kind"] == kind and state[first[0]] == first[1]


def test_conditional_arcs_keep_their_when():
    arcs = [arc for arc in kitcell.read("SDFHx1_ASAP7_75t_R", "tt").arcs if arc.key == ("D", "CLK", "setup_rising")]
    assert [arc.when for arc in arcs] == ["(!SE * SI)", "(!SE * !SI)", None]


def test_an_unknown_arc_or_process_fails():
    with pytest.raises(kit.KitError, match="no arc"):
        kitcell.read(CELL, "tt").arc(("QN", "CLK", "falling_edge"))
    with pytest.raises(kit.KitError, match="NOKIT_nldm_220123.lib is missing"):
        kitcell.read(CELL, "nokit")


def test_a_bench_at_another_process_fails(build):
    with pytest.raises(bench.BenchError, match="not at the process of its kit structure"):
        bench.capacitance_job(kitcell.read(CELL, "tt"), "ss_fresh", fresh_netlist(build), "D")


def test_planning_a_cell_reads_the_kit_once(build, monkeypatch):
    """The cost benchmark's 49 clock-to-Q points and 2 pins on four netlists parse the kit Liberty and netlist
    once."""
    fresh = fresh_netlist(build)
    netlist.write(build / "netlists" / "tt_10y" / f"{CELL}.sp", fresh.read_text())
    calls = {"netlist": 0, "liberty": 0}
    extract, structure = netlist.extract, liberty.kit_structure

    def counted(name, function):
        def wrapper(*args, **kwargs):
            calls[name] += 1
            return function(*args, **kwargs)
        return wrapper

    monkeypatch.setattr(netlist, "extract", counted("netlist", extract))
    monkeypatch.setattr(liberty, "kit_structure", counted("liberty", structure))
    kitcell.read.cache_clear()
    runs = cost.plan(scenario.load(REPOSITORY / "scenarios" / "ci.toml"), build)
    kitcell.read.cache_clear()
    assert len(runs) == (49 + 2) * 4
    # One extraction for the kit structure, one for the zero and uniform netlists.
    assert calls == {"netlist": 2, "liberty": 1}
