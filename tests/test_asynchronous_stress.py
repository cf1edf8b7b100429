import dataclasses

import numpy as np
import pytest

from conftest import CASES, case, high_share, with_workload
from toage import cli, kitcell, netlist, scenario, stress

CELL = "DFFASRHQNx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
ASYNCHRONOUS = ("RESETN", "SETN")


def cell_inputs():
    kit_cell = kitcell.read(CELL, "tt")
    return kit_cell.netlist.inputs(kit_cell.outputs), kit_cell.state


def pulsed(probability, **changes):
    sc = case("asynchronous_flop.toml", require_model=True)
    return with_workload(sc, inputs={pin: {"pulse": probability} for pin in ASYNCHRONOUS}, **changes)


def stimulus(sc):
    return stress.stimulus(sc, *cell_inputs())


def gated_pmos(pins):
    """The PMOS devices whose gate node reaches one of the pins through the kit netlist's extracted resistors."""
    cell = netlist.extract(CELL)
    return [device for device in cell.devices if device.polarity == "pmos" and cell.net_of(device.gate) in pins]


def session(sc, build, label):
    path = build / "netlists" / "tt_fresh" / f"{CELL}.sp"
    netlist.write(path, netlist.extract(CELL).text)
    return stress.run(sc, CELL, path, build / "stress" / f"{label}.csv", build / "runs" / label)


def active_share(sc, levels, inactive):
    """Share of the counted window during which a pin lies past vdd/2 at its active level, from its per-cycle
    levels. A cycle's level holds from its change, in the middle of the clock's low phase, to the next cycle's,
    and each 20 ps edge crosses vdd/2 halfway, so the window's first part holds the last settling cycle's level
    and its last cycle is cut short by as much."""
    period = sc.workload.clock_period_ns * 1e-9
    high = sc.workload.clock_duty * period
    crossing = high + (period - high) / 2 + stress.EDGE_PS * 1e-12 / 2
    active = levels != inactive
    settle = sc.settling_cycles
    time = crossing * active[settle - 1] + period * active[settle:-1].sum() + (period - crossing) * active[-1]
    return time / ((len(levels) - settle) * period)


def test_set_and_reset_rest_high():
    assert stress.inactive_levels(cell_inputs()[1]) == {"RESETN": 1, "SETN": 1}


@pytest.mark.parametrize("state, levels", [
    ({"clear": "CLR"}, {"CLR": 0}),
    ({"preset": "!PRE"}, {"PRE": 1}),
    ({"clear": "!CLRN", "preset": "PRE"}, {"CLRN": 1, "PRE": 0}),
    ({"clear": "PRE", "preset": "!CLRN"}, {"CLRN": 1, "PRE": 0}),
    ({"next_state": "D"}, {}),
    (None, {}),
])
def test_inactive_level_from_clear_and_preset(state, levels):
    assert stress.inactive_levels(state) == levels


@pytest.mark.parametrize("state, message", [
    ({"clear": "!R", "preset": "R"}, "R has no single inactive level"),
    ({"clear": "R + !R"}, "R has no single inactive level"),
    ({"clear": "!R * D"}, "inactive level of D can't be read"),
    ({"clear": "!R +"}, "inactive level of R can't be read"),
])
def test_an_unreadable_clear_or_preset_fails(state, message):
    with pytest.raises(stress.StressError, match=message):
        stress.inactive_levels(state)


@pytest.mark.parametrize("probability, level", [(0, 1), (1, 0)])
def test_pulse_probabilities_at_the_limits(probability, level):
    """Never drawn, the pins rest high through the whole session; always drawn, they stay low, the complement's
    half included."""
    sc = pulsed(probability)
    stim = stimulus(sc)
    for pin in ASYNCHRONOUS:
        assert len(stim.levels[pin]) == sc.settling_cycles + 2 * sc.workload.cycles
        assert set(stim.levels[pin]) == {level}
        assert {volts for _, volts in stim.sources[pin]} == {level * sc.stress_vdd}


def test_pulse_cycles_merge_and_are_not_complemented():
    sc = pulsed(0.5, cycles=64)
    stim = stimulus(sc)
    period = sc.workload.clock_period_ns * 1e-9
    for pin in ASYNCHRONOUS:
        levels = stim.levels[pin]
        counted = levels[sc.settling_cycles:]
        assert list(counted[64:]) != list(1 - counted[:64])
        # The pin changes only where its level does, in the low phase as D does, so drawn cycles in a row make
        # one pulse.
        times, volts = np.array(stim.sources[pin]).T
        edges = (np.arange(1, len(levels)) + 0.01) * period
        assert list(np.interp(edges, times, volts) / sc.stress_vdd) == list(levels[:-1])
        falls = np.count_nonzero(np.diff(levels) == -1)
        assert np.count_nonzero(np.diff(volts) < 0) == falls
        assert falls + (levels[0] == 0) < np.count_nonzero(levels == 0)
        assert high_share(stim.sources[pin], sc.stress_vdd / 2, stim.start, stim.stop) == pytest.approx(
            1 - active_share(sc, levels, 1), abs=1e-9)


def test_a_low_pulse_probability_keeps_the_pins_inactive_most_of_the_time():
    """The complement would hold each pin active in half the counted cycles."""
    sc = pulsed(0.02, cycles=256)
    stim = stimulus(sc)
    for pin in ASYNCHRONOUS:
        assert 0 < np.count_nonzero(stim.levels[pin][sc.settling_cycles:] == 0) <= 0.05 * 512


def test_pulse_inputs_leave_the_data_sequence_alone():
    """Each input draws from its own child of the seed, so D's levels do not depend on how SETN and RESETN are
    set."""
    held = with_workload(pulsed(0), inputs={pin: {"level": 1} for pin in ASYNCHRONOUS})
    assert list(stimulus(pulsed(0.5)).levels["D"]) == list(stimulus(held).levels["D"])
    assert set(stimulus(held).levels) == {"D"}


def test_the_window_is_not_doubled_without_a_toggling_input():
    sc = pulsed(0.5)
    stim = stress.stimulus(sc, ["CLK", *ASYNCHRONOUS], cell_inputs()[1])
    period = sc.workload.clock_period_ns * 1e-9
    assert stim.stop == pytest.approx((sc.settling_cycles + sc.workload.cycles) * period)
    assert all(len(levels) == sc.settling_cycles + sc.workload.cycles for levels in stim.levels.values())


def test_a_device_never_stressed_does_not_shift(build):
    """R6: with SETN and RESETN never drawn active, every PMOS that they gate sees no stress and gets a 0 V gate
    source in the aged netlist, while the other PMOS devices shift."""
    sc = pulsed(0)
    table = session(sc, build, "quiet").set_index("device")
    quiet = gated_pmos(ASYNCHRONOUS)
    assert {netlist.extract(CELL).net_of(device.gate) for device in quiet} == set(ASYNCHRONOUS)
    assert all(table.loc[device.name, "stress_fraction"] == 0 for device in quiet)

    cli.aged_netlists(sc, build, {CELL: table.reset_index()})
    aged = (build / "netlists" / "tt_10y" / f"{CELL}.sp").read_text()
    # VAGEn GATE_aged GATE DC shift
    sources = {words[2]: float(words[4]) for words in map(str.split, aged.splitlines())
               if words and words[0].startswith("VAGE")}
    assert all(sources[device.gate] == 0 for device in quiet)
    others = [device for device in netlist.extract(CELL).devices if device.polarity == "pmos" and device not in quiet]
    assert max(sources[device.gate] for device in others) > 0


def test_pulsed_pmos_stress_is_the_active_share(build):
    """Each PMOS gated by SETN or RESETN has one channel terminal on VDD, so it is stressed while its pin lies below
    vdd/2. The gate lags the pin through the extracted net's resistors, and we allow each edge one 20 ps ramp of
    that lag: two edges a pulse over the counted window."""
    sc = pulsed(0.1)
    stim = stimulus(sc)
    table = session(sc, build, "pulsed").set_index("device")
    window = stim.stop - stim.start
    for pin in ASYNCHRONOUS:
        levels = stim.levels[pin]
        counted = levels[sc.settling_cycles:]
        assert 0 < np.count_nonzero(counted == 0) < len(counted) / 4
        expected = active_share(sc, levels, 1)
        pulses = np.count_nonzero(np.diff(levels) == -1) + (levels[0] == 0)
        tolerance = 2 * pulses * stress.EDGE_PS * 1e-12 / window
        devices = gated_pmos([pin])
        assert devices and all("VDD" in (device.drain, device.source) for device in devices)
        for device in devices:
            assert table.loc[device.name, "stress_fraction"] == pytest.approx(expected, abs=tolerance)


def test_the_set_reset_flop_beside_the_scan_flop_passes_the_check():
    sc = with_workload(dataclasses.replace(pulsed(0.02), cells=(CELL, SCAN)),
                       inputs={"SE": {"level": 0}, "SI": {"toggle": 0.5}, "SETN": {"pulse": 0.02},
                               "RESETN": {"pulse": 0.02}})
    stress.check_workload(sc)


@pytest.mark.parametrize("inputs, message", [
    ({"D": {"pulse": 0.02}}, f"{CELL}: the workload gives D a pulse probability, but the kit names it in no clear"),
    ({"SE": {"pulse": 0.02}}, f"{SCAN}: the workload gives SE a pulse probability"),
])
def test_a_pulse_on_a_pin_that_is_no_asynchronous_input_fails(inputs, message):
    sc = with_workload(dataclasses.replace(pulsed(0), cells=(CELL, SCAN)),
                       inputs={"SE": {"level": 0}, "SI": {"toggle": 0.5}} | {pin: {"pulse": 0} for pin in ASYNCHRONOUS}
                       | inputs)
    with pytest.raises(stress.StressError, match=message):
        stress.check_workload(sc)


def test_a_pulse_without_the_kit_group_fails():
    inputs, _ = cell_inputs()
    with pytest.raises(stress.StressError, match="RESETN has a pulse probability but is no asynchronous input"):
        stress.stimulus(pulsed(0.02), inputs)


@pytest.mark.parametrize("setting", [
    "{pulse = 0.02, level = 1}",
    "{pulse = 1.001}",
    "{pulse = -0.001}",
    "{pulse = true}",
    '{pulse = "often"}',
    "{pulses = 0.02}",
    '"pulse"',
])
def test_a_bad_pulse_setting_fails(tmp_path, setting):
    text = (CASES / "asynchronous_flop.toml").read_text()
    old = "RESETN = {pulse = 0}"
    assert text.count(old) == 1
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, f"RESETN = {setting}"))
    with pytest.raises(scenario.ScenarioError, match="RESETN needs level = 0 or 1, toggle = a probability, or "
                                                      "pulse = a probability"):
        scenario.load(path, require_model=False)


@pytest.mark.parametrize("probability", [0, 1, 0.5])
def test_a_pulse_probability_at_or_inside_its_limits_loads(tmp_path, probability):
    path = tmp_path / "good.toml"
    path.write_text((CASES / "asynchronous_flop.toml").read_text().replace("RESETN = {pulse = 0}",
                                                                           f"RESETN = {{pulse = {probability}}}"))
    assert scenario.load(path, require_model=False).workload.inputs["RESETN"] == {"pulse": probability}
