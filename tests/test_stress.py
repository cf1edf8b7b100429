import concurrent.futures
import dataclasses
import math

import numpy as np
import pytest

from conftest import CELL, case, fresh_netlist, high_share, with_workload
from toage import netlist, ngspice, stress

INPUTS = ["CLK", "D"]


def run_session(sc, build, path, label):
    return stress.run(sc, CELL, path, build / "stress" / f"{label}.csv", build / "runs" / label)


def test_clock_pmos_stress_is_one_minus_duty(build):
    table = run_session(case("flop.toml"), build, fresh_netlist(build), "duty")
    clock_pmos = table[(table.polarity == "pmos") & (table.gate_net == "CLK")
                       & ((table.source_net == "VDD") | (table.drain_net == "VDD"))]
    assert len(clock_pmos) == 1
    assert clock_pmos.stress_fraction.iloc[0] == pytest.approx(1 - 0.3, abs=0.01)


def test_step_of_10ps_matches_1ps(build):
    """R10: over the 16 counted cycles of the case, each stress fraction at 10 ps is within 0.01 of 1 ps."""
    path = fresh_netlist(build)

    def session(step):
        return run_session(case("flop.toml", max_step_ps=step), build, path, f"step{step}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(session, [10, 1])
    assert list(coarse.device) == list(fine.device)
    assert np.max(np.abs(coarse.stress_fraction - fine.stress_fraction)) <= 0.01


def test_clock_high_share_is_the_duty():
    sc = case("flop.toml")
    stim = stress.stimulus(sc, INPUTS)
    period = sc.workload.clock_period_ns * 1e-9
    assert stim.stop - stim.start == pytest.approx(2 * sc.workload.cycles * period)
    assert high_share(stim.sources["CLK"], sc.stress_vdd / 2, stim.start, stim.stop) == pytest.approx(0.3, abs=1e-9)


def test_random_input_holds_its_sequence_then_the_complement():
    sc = case("flop.toml")
    stim = stress.stimulus(sc, INPUTS)
    settle, drawn = sc.settling_cycles, sc.workload.cycles
    levels = stim.levels["D"]
    counted = levels[settle:]
    assert len(counted) == 2 * drawn
    assert list(counted[drawn:]) == list(1 - counted[:drawn])
    assert counted.mean() == 0.5

    # D changes in the low phase, so each rising clock edge sees the level of the cycle before.
    period = sc.workload.clock_period_ns * 1e-9
    times, volts = np.array(stim.sources["D"]).T
    edges = (np.arange(1, len(levels)) + 0.01) * period
    assert list(np.interp(edges, times, volts) / sc.stress_vdd) == list(levels[:-1])
    share = high_share(stim.sources["D"], sc.stress_vdd / 2, stim.start, stim.stop)
    assert abs(share - 0.5) <= period / (stim.stop - stim.start)


def test_seed_decides_the_sequence():
    sc = with_workload(case("flop.toml"), cycles=64, data_toggle=0.5)
    first = stress.stimulus(sc, INPUTS).levels["D"]
    again = stress.stimulus(sc, INPUTS).levels["D"]
    other = stress.stimulus(with_workload(sc, seed=2), INPUTS).levels["D"]
    assert list(first) == list(again)
    assert list(first) != list(other)


def test_stimulus_rejects_an_input_without_a_setting():
    with pytest.raises(stress.StressError, match="SE"):
        stress.stimulus(case("flop.toml"), ["CLK", "D", "SE"])


def test_below_on_a_triangle():
    # 0 V to 1 V and back over 2 s, threshold 0.5 V: below for the first and last half second, where the signal
    # integrates to 0.5 * 0.5 * 0.5 = 0.125 V s each.
    time, integral = stress._below(np.array([0.0, 1.0, 0.0]), np.array([0.0, 1.0, 2.0]), 0.5)
    assert time == pytest.approx(1.0)
    assert integral == pytest.approx(0.25)


def test_below_on_a_ramp_crossing_mid_interval():
    # v = 1 - t over [0, 2] s crosses 0.5 V at t = 0.5 s; the integral of 1 - t from 0.5 to 2 is -0.375 V s.
    time, integral = stress._below(np.array([1.0, -1.0]), np.array([0.0, 2.0]), 0.5)
    assert time == pytest.approx(1.5)
    assert integral == pytest.approx(-0.375)


def small_cell():
    """A PMOS with its drain on VDD, an NMOS and a PMOS whose gate stays high."""
    devices = [
        netlist.Device("M0", "VDD", "N_M0_g", "Y", "VDD", "pmos_rvt", 1),
        netlist.Device("M1", "Y", "N_M1_g", "VSS", "VSS", "nmos_rvt", 1),
        netlist.Device("M2", "VDD", "N_M2_g", "Y", "VDD", "pmos_rvt", 1),
    ]
    nets = {"N_M0_g": "A", "N_M1_g": "A", "N_M2_g": "VDD"}
    return netlist.Cell("SMALL", ["VSS", "VDD", "A", "Y"], devices, nets, "")


def small_waveform():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    gate = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    return {"v(vdd)": np.ones(5), "v(vss)": np.zeros(5), "v(y)": 1 - gate, "v(x1.n_m0_g)": gate,
            "v(x1.n_m1_g)": gate, "v(x1.n_m2_g)": np.ones(5)}, time


def test_fractions_by_hand():
    # vdd = 1 V, so both devices are stressed past 0.5 V of gate bias. The gate falls from 1 V to 0 V over
    # [2, 3] s and crosses 0.5 V at 2.5 s.
    # PMOS M0: its source is VDD, the higher terminal, so Vgs = gate - 1 V lies below -0.5 V from 2.5 s to 4 s:
    # s = 1.5 / 4, and Vgs integrates to -0.75 * 0.5 - 1 = -1.375 V s, a mean of -1.375 / 1.5 V.
    # NMOS M1: Vgs = gate lies above 0.5 V from 0 s to 2.5 s: s = 2.5 / 4, and Vgs integrates to 2 + 0.75 * 0.5
    # = 2.375 V s, a mean of 2.375 / 2.5 V. Both gates are high for 2.5 s of 4.
    columns, time = small_waveform()
    table = stress.fractions(small_cell(), columns, time, 0.0, 4.0, 1.0).set_index("device")
    assert table.loc["M0", "stress_fraction"] == pytest.approx(0.375)
    assert table.loc["M0", "mean_vgs_stressed"] == pytest.approx(-1.375 / 1.5)
    assert table.loc["M1", "stress_fraction"] == pytest.approx(0.625)
    assert table.loc["M1", "mean_vgs_stressed"] == pytest.approx(2.375 / 2.5)
    assert table.loc[["M0", "M1"], "gate_high_fraction"].tolist() == pytest.approx([0.625, 0.625])
    assert list(table.loc["M0", ["drain_net", "gate_net", "source_net"]]) == ["VDD", "A", "Y"]
    assert table.loc["M2", "stress_fraction"] == 0
    assert math.isnan(table.loc["M2", "mean_vgs_stressed"])
    assert table.loc["M2", "gate_high_fraction"] == 1


def test_fractions_in_part_of_the_waveform():
    # Over [2, 4] s the PMOS is stressed from 2.5 s on.
    columns, time = small_waveform()
    table = stress.fractions(small_cell(), columns, time, 2.0, 4.0, 1.0).set_index("device")
    assert table.loc["M0", "stress_fraction"] == pytest.approx(0.75)


@pytest.mark.parametrize("start, stop", [(0.0, 5.0), (-1.0, 4.0)])
def test_fractions_outside_the_waveform(start, stop):
    columns, time = small_waveform()
    with pytest.raises(stress.StressError, match="does not cover"):
        stress.fractions(small_cell(), columns, time, start, stop, 1.0)


def test_failed_stress_run_writes_no_table(build):
    garbled = build / "garbled.sp"
    text = netlist.extract(CELL).text
    netlist.write(garbled, text[:text.rindex(".ends")])
    table = build / "stress" / "garbled.csv"
    with pytest.raises(ngspice.SimulationError):
        stress.run(case("flop.toml"), CELL, garbled, table, build / "runs" / "garbled")
    assert not table.parent.exists() or not any(table.parent.iterdir())
    assert not (build / "runs" / "garbled" / "stress.raw").exists()


def test_stress_transient_just_past_its_limit_fails(build, monkeypatch):
    """The session needs N time points: a limit of N halts it at its last point, and N + 1 lets it through."""
    sc, path = case("flop.toml"), fresh_netlist(build)
    first = run_session(sc, build, path, "first")
    needed = int(ngspice.results((build / "runs" / "first" / "ngspice.log").read_text())["points:0"])
    steps = stress.stimulus(sc, INPUTS).stop / (sc.max_step_ps * 1e-12)
    monkeypatch.setattr(stress, "POINTS_PER_MAX_STEP", (needed - 0.5) / steps)
    with pytest.raises(stress.StressError, match=f"stress session of {CELL} reached the limit of {needed} time"):
        run_session(sc, build, path, "halted")
    assert not (build / "stress" / "halted.csv").exists()
    monkeypatch.setattr(stress, "POINTS_PER_MAX_STEP", (needed + 0.5) / steps)
    assert run_session(sc, build, path, "inside").equals(first)


SCAN = "SDFHx1_ASAP7_75t_R"


def scan_case(inputs):
    return with_workload(dataclasses.replace(case("flop.toml"), cells=(CELL, SCAN)), inputs=inputs)


@pytest.mark.parametrize("inputs, message", [
    ({"SE": {"level": 0}}, f"{SCAN}: the workload gives no level or toggle probability for SI"),
    ({"SI": {"toggle": 0.5}}, f"{SCAN}: the workload gives no level or toggle probability for SE"),
    ({"SE": {"level": 0}, "SI": {"toggle": 0.5}, "RESET": {"level": 1}}, "sets RESET, which no cell"),
    ({"SE": {"level": 0}, "SI": {"toggle": 0.5}, "CLK": {"level": 1}}, "sets CLK, which follows"),
])
def test_a_workload_that_misses_or_names_a_wrong_input_fails(inputs, message):
    with pytest.raises(stress.StressError, match=message):
        stress.check_workload(scan_case(inputs))


def test_the_scan_inputs_follow_their_own_settings():
    sc = scan_case({"SE": {"level": 0}, "SI": {"toggle": 0.5}})
    stress.check_workload(sc)
    stim = stress.stimulus(sc, ["CLK", "D", "SE", "SI"])
    assert set(stim.levels) == {"D", "SI"}
    assert all(volts == 0.0 for _, volts in stim.sources["SE"])
    # The base flop ignores the scan flop's settings.
    assert set(stress.stimulus(sc, INPUTS).sources) == set(INPUTS)
