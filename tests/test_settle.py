import dataclasses
import math
from pathlib import Path

import pytest

from toage import bench, cli, constraint, kit, kitcell, netlist, scenario

REPOSITORY = Path(__file__).resolve().parents[1]
GATE = "ICGx1_ASAP7_75t_R"
# G7: the aged clock gate's disable setup at 20 ps of ENA and 160 ps of CLK, whose value moved from 34.0 to 34.5 ps
# after 0.33 ns of idle to 35.3 to 35.6 ps after 10 ns.
G7 = (20.0, 160.0)
# The idle of the one-deck trial that the settled start must match, ns, at which the one deck still steps at the
# bench's bound throughout.
LONG_IDLE_PS = 30000.0
SHORT_IDLE_PS = 330.0

SMALL = """* a cell of two extracted nets
.subckt PM_CELL%A vss 3 4
c1 3 vss 0.01f
r1 3 5 1
r2 5 4 1
.ends
.subckt CELL VSS VDD A Y
x_PM_CELL%A vss A N_M0_g PM_CELL%A
NM0 Y N_M0_g_aged VSS VSS nmos_rvt L=2e-08 nfin=2
VAGE0 N_M0_g_aged N_M0_g DC -0.01
cc_1 N_M0_g Y 0.001f
.ends
"""


def test_the_nodes_are_named_as_ngspice_flattens_them():
    """Ports are the instance's outside nodes; an extracted net's own nodes sit one level deeper."""
    assert netlist.internal_nodes(SMALL, "CELL") == ["x1.x_pm_cell%a.5", "x1.n_m0_g", "x1.n_m0_g_aged"]


def test_an_element_without_a_node_rule_fails():
    with pytest.raises(netlist.NetlistError, match="no node rule for the element L1"):
        netlist.internal_nodes(SMALL.replace("cc_1 N_M0_g Y 0.001f", "L1 N_M0_g Y 1n"), "CELL")


def gate_arc(path, corner="tt_fresh", table="fall_constraint"):
    kit_cell = kitcell.read(GATE, "tt")
    group = next(arc for arc in kit_cell.arcs if arc.key == ("ENA", "CLK", "setup_rising") and arc.when is None)
    state = constraint.group_states(kit_cell, group)[0]
    return constraint.arc(kit_cell, corner, path, "setup_rising", table, state)


@pytest.fixture
def fresh_gate(build):
    path = Path(build) / "netlists" / "tt_fresh" / f"{GATE}.sp"
    netlist.write(path, netlist.extract(GATE).text)
    return gate_arc(path)


def test_the_settling_deck_prints_every_node_that_a_trial_sets(fresh_gate):
    job = constraint.settling_job(fresh_gate)
    nodes = constraint.start_nodes(fresh_gate)
    assert job.deck.startswith("* toage settling run: ICGx1_ASAP7_75t_R ENA to CLK setup_rising fall")
    assert nodes[0] == "gclk" and len(nodes) == len(set(nodes)) > 300
    assert job.expect == ["points:settle"] + [f"node:{node}" for node in nodes]
    assert all(f'echo "result node:{node} = $&final"' in job.deck for node in nodes)


def settled_flat(arc_):
    return {node: 0.35 for node in constraint.start_nodes(arc_)}


@pytest.mark.parametrize("value, problem", [(None, "no voltage for x1.n_m0_d"), (math.nan, "no number for x1.n_m0_d"),
                                            ("0.3", "no number for x1.n_m0_d")])
def test_a_missing_or_garbled_settled_node_fails_the_trial(fresh_gate, value, problem):
    settled = settled_flat(fresh_gate)
    if value is None:
        del settled["x1.n_m0_d"]
    else:
        settled["x1.n_m0_d"] = value
    with pytest.raises(bench.BenchError, match=f"the settling run gave {problem}"):
        constraint.trial_job(fresh_gate, *G7, 30.0, 0.0, settled=settled)


def test_a_settling_result_without_a_node_fails(fresh_gate):
    results = {f"node:{node}": 0.35 for node in constraint.start_nodes(fresh_gate)[1:]} | {"points:settle": 9.0}
    with pytest.raises(bench.BenchError, match="the settling run gave no voltage for gclk"):
        constraint.settled_levels(fresh_gate, results)


def test_a_trial_starts_from_the_settled_state_or_an_idle(fresh_gate):
    for settled, idle in ((None, None), (settled_flat(fresh_gate), 330.0)):
        with pytest.raises(bench.BenchError, match="starts either from its arc's settled state or after an idle"):
            constraint.trial_job(fresh_gate, *G7, 30.0, 0.0, settled=settled, idle=idle)
    job, _ = constraint.trial_job(fresh_gate, *G7, 30.0, 0.0, settled=settled_flat(fresh_gate))
    assert ".ic v(x1.n_m0_d)=0.35\n" in job.deck and "VVDD VDD 0 {vdd}" in job.deck
    assert " uic" not in job.deck


@pytest.fixture(scope="module")
def aged_gate(tmp_path_factory):
    """The clock gate's ten-year netlist of the sample scenario, from its own stress run."""
    build = tmp_path_factory.mktemp("aged_gate")
    sample = scenario.load(REPOSITORY / "scenarios" / "sample.toml")
    inputs = {pin: setting for pin, setting in sample.workload.inputs.items() if pin in ("ENA", "SE")}
    sample = dataclasses.replace(sample, cells=[GATE], workload=dataclasses.replace(sample.workload, inputs=inputs))
    cli.aged_netlists(sample, build, cli.stress_tables(sample, build))
    return build, gate_arc(build / "netlists" / "tt_10y" / f"{GATE}.sp", "tt_10y")


def margin(build, arc_, offset, **start):
    job, times = constraint.trial_job(arc_, *G7, offset, 0.0, **start)
    results, _ = bench.run_session(job, build, kit.ngspice_version())
    return constraint.outcome(arc_, results, times)[1]


@pytest.mark.parametrize("offset", [35.5, 36.0])
def test_a_settled_trial_gives_the_margin_of_the_same_trial_after_the_idle(aged_gate, monkeypatch, offset):
    """G7, with the settling run's idle as long as the one deck's: the margin from the saved node voltages lies
    within the change that halving every time step makes at the short idle, and at 35.5 ps the short idle
    passes where the long one fails."""
    build, arc_ = aged_gate
    monkeypatch.setattr(constraint, "SETTLED_IDLE_PS", LONG_IDLE_PS)
    settled, _ = constraint.settle(arc_, build, kit.ngspice_version())
    short = margin(build, arc_, offset, idle=SHORT_IDLE_PS)
    for name, value in (("MAX_STEP_PS", bench.MAX_STEP_PS / 2), ("STEPS_PER_TRANSITION", 40)):
        monkeypatch.setattr(bench, name, value)
    for name in ("WINDOW_STEP_PS", "RAMP_STEP_PS"):
        monkeypatch.setattr(constraint, name, getattr(constraint, name) / 2)
    half_step = abs(margin(build, arc_, offset, idle=SHORT_IDLE_PS) - short)
    monkeypatch.undo()
    monkeypatch.setattr(constraint, "SETTLED_IDLE_PS", LONG_IDLE_PS)
    long = margin(build, arc_, offset, idle=LONG_IDLE_PS)
    assert abs(margin(build, arc_, offset, settled=settled) - long) <= half_step
    if offset == 35.5:
        assert long < 0 < short


class TwoStarts(constraint.Sessions):
    """Sessions whose trials from each start have a margin beyond the guard band rising 50 mV a picosecond
    through that start's value, and which keep the start and offset of every trial they run."""

    def __init__(self, values):
        super().__init__(None, None)
        self.values, self.ran_trials = values, []

    def reference(self, arc_, clock_slew, data_slew=constraint.REFERENCE_DATA_SLEW_PS, own=False, start=None):
        return 50.0

    def _trial(self, arc_, data_slew, clock_slew, offset, reference, width, start):
        self.ran_trials.append((start, offset))
        margin = max(min(0.05 * (offset - self.values[start]), 0.35), -0.35)
        return constraint.Trial(offset, margin > 0, margin)


def setup_and_hold(tmp_path):
    path = Path(tmp_path) / "netlists" / "tt_fresh" / "DFFHQNx1_ASAP7_75t_R.sp"
    netlist.write(path, netlist.extract("DFFHQNx1_ASAP7_75t_R").text)
    kit_cell = kitcell.read("DFFHQNx1_ASAP7_75t_R", "tt")
    return [constraint.arc(kit_cell, "tt_fresh", path, check, "rise_constraint") for check in ("setup_rising",
                                                                                                "hold_rising")]


def test_hold_and_removal_run_from_the_short_idle_first_and_setup_from_the_settled_state(tmp_path):
    setup, hold = setup_and_hold(tmp_path)
    assert constraint.starts(setup) == (constraint.SETTLED, constraint.SHORT)
    assert constraint.starts(hold) == (constraint.SHORT, constraint.SETTLED)
    assert constraint.starts(dataclasses.replace(hold, check="removal_rising"))[0] == constraint.SHORT


@pytest.mark.parametrize("larger", [constraint.SETTLED, constraint.SHORT])
@pytest.mark.parametrize("check", [0, 1], ids=["setup", "hold"])
def test_a_point_takes_the_larger_value_of_its_two_starts(tmp_path, larger, check):
    """Values of 10 and 12.5 ps from the two starts, each way round, for an arc whose first start is either."""
    arc_ = setup_and_hold(tmp_path)[check]
    values = {constraint.SETTLED: 10.0, constraint.SHORT: 10.0}
    values[larger] = 12.5
    sessions = TwoStarts(values)
    found = constraint.search(sessions.judge(arc_, 40.0, 40.0, 50.0), 0.0, 2.0, 0.35)
    assert found.value == pytest.approx(12.5, abs=constraint.RESOLUTION_PS)


def test_the_second_start_runs_only_where_the_first_passes_below_its_clearance(tmp_path):
    """The settled state's value is 10 ps and the short idle's 8 ps. A failing first trial runs alone; a passing
    one runs the second too, whose margin at 10 ps is beyond the detection band, so no trial above 10 ps runs it."""
    setup, _ = setup_and_hold(tmp_path)
    sessions = TwoStarts({constraint.SETTLED: 10.0, constraint.SHORT: 8.0})
    judge = sessions.judge(setup, 40.0, 40.0, 50.0)
    assert not judge(9.0).passed and sessions.ran_trials == [(constraint.SETTLED, 9.0)]
    both = judge(10.5)
    assert both.passed and both.margin == pytest.approx(0.025)
    assert sessions.ran_trials[1:] == [(constraint.SETTLED, 10.5), (constraint.SHORT, 10.5)]
    judge(12.0)
    assert sessions.ran_trials[3:] == [(constraint.SETTLED, 12.0)]
    judge(10.4)
    assert sessions.ran_trials[4:] == [(constraint.SETTLED, 10.4), (constraint.SHORT, 10.4)]


def test_a_failing_second_start_fails_the_trial_with_its_margin(tmp_path):
    setup, _ = setup_and_hold(tmp_path)
    sessions = TwoStarts({constraint.SETTLED: 10.0, constraint.SHORT: 11.0})
    trial = sessions.judge(setup, 40.0, 40.0, 50.0)(10.5)
    assert not trial.passed and trial.margin == pytest.approx(-0.025)
