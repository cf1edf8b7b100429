import dataclasses
import math
import os
import re
import subprocess

import numpy as np
import pytest

import shiftcalc
from conftest import CASES, CELL
from toage import cli, netlist, scenario, stress

REFERENCE = CASES / "reference.toml"
# Laws of NBTI and PBTI compared on the one stress session of the reference case, each with the prefactor that
# the sample scenario calibrated for it.
VARIANTS = [("rd_h2", "rd_h2", None), ("rd_h2", "rd_h", None), ("rd_h", "rd_h2", None), ("jedec", "jedec", None)]


@dataclasses.dataclass
class Session:
    table: object  # the product's stress table
    columns: dict  # the waveform as the calculator reads it
    devices: list
    stress: dict  # the calculator's stress of each device
    thresholds: dict  # the calculator's |Vth| of each device flavour


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """The product's stress session of the reference case, with its waveform kept, and the calculator's reading."""
    folder = tmp_path_factory.mktemp("reference")
    build = folder / "build"
    sc = scenario.load(REFERENCE)
    cli.fresh_netlists(sc, build)
    run = build / "runs" / "stress" / CELL
    table = stress.run(sc, CELL, build / "netlists" / "tt_fresh" / f"{CELL}.sp", build / "stress" / f"{CELL}.csv",
                       run, keep_waveform=True)
    columns = shiftcalc.read_raw(run / "stress.raw")
    calculation = shiftcalc.read_scenario(REFERENCE)
    ports, devices = shiftcalc.kit_cell(CELL)
    return Session(table, columns, devices, shiftcalc.stress(calculation, columns, ports, devices),
                   shiftcalc.thresholds(calculation, devices, folder / "threshold"))


def variant(folder, nbti, pbti, calibration):
    """The reference case with other laws, written where both the product and the calculator read it.

    calibration is the scenario whose prefactors it takes, the reference case's own where None. Its [model.jedec]
    table comes along, since a jedec prefactor holds only for the exponents it was calibrated with.
    """
    text = REFERENCE.read_text()
    if calibration is None:
        calibration = REFERENCE.parent / shiftcalc.read_scenario(REFERENCE)["model"]["calibrated_in"]
    text = re.sub(r"^nbti = .*$", f'nbti = "{nbti}"', text, flags=re.MULTILINE)
    text = re.sub(r"^pbti = .*$", f'pbti = "{pbti}"', text, flags=re.MULTILINE)
    text = re.sub(r"^calibrated_in = .*$", f'calibrated_in = "{calibration.resolve()}"', text, flags=re.MULTILINE)
    jedec = shiftcalc.read_scenario(calibration)["model"].get("jedec", {})
    if jedec:
        text += "\n[model.jedec]\n" + "".join(f"{key} = {value!r}\n" for key, value in jedec.items())
    path = folder / f"{nbti}_{pbti}.toml"
    path.write_text(text)
    return path


def tolerance(calculation, device, stress_of_device, vth, label, window):
    """How far the product's gate source may lie from the calculator's, from the two methods' resolution.

    The product integrates the piecewise-linear waveform exactly. The calculator samples it at the middle of each
    1 ps step, so each start or end of a stress interval may be misplaced by half a step, and one interval shorter
    than a step may be missed. That bounds the error of the stress fraction, and that of the mean |Vgs| while
    stressed, since the misplaced time lies at vdd/2, at most vdd/2 from the mean. The two |Vth| are read from
    sweeps of 1 mV steps, so they may differ by one step. The tolerance is the largest change of the law within
    those bounds, plus 1 nV for the digits that the netlist prints.
    """
    edges = (stress_of_device["changes"] + 2) * shiftcalc.GRID_S / 2
    fraction = edges / window
    vgs = edges * calculation["stress"]["vdd"] / 2 / max(stress_of_device["fraction"] * window, edges)
    nominal = shiftcalc.gate_sources(calculation, [device], {device["name"]: stress_of_device}, label, vth)
    moved = []
    for sign in (-1, 1):
        bounded = {"fraction": min(max(stress_of_device["fraction"] + sign * fraction, 0.0), 1.0),
                   "mean_vgs": stress_of_device["mean_vgs"] + sign * vgs, "changes": 0}
        shifted_vth = {model: value - sign * shiftcalc.SWEEP_STEP_V for model, value in vth.items()}
        moved.append(shiftcalc.gate_sources(calculation, [device], {device["name"]: bounded}, label, shifted_vth))
    name = device["name"]
    return max(abs(values[name] - nominal[name]) for values in moved) + 1e-9


@pytest.mark.parametrize("nbti, pbti, calibration", VARIANTS)
def test_gate_sources_match_the_calculator(session, build, tmp_path, nbti, pbti, calibration):
    path = variant(tmp_path, nbti, pbti, calibration)
    cli.aged_netlists(scenario.load(path), build, {CELL: session.table})
    calculation = shiftcalc.read_scenario(path)
    start, stop = shiftcalc.counted_window(calculation)
    failures = []
    for label in calculation["lifetimes"]:
        written = shiftcalc.aged_gate_sources(build / "netlists" / f"tt_{label}" / f"{CELL}.sp", session.devices)
        expected = shiftcalc.gate_sources(calculation, session.devices, session.stress, label, session.thresholds)
        for device in session.devices:
            name = device["name"]
            bound = tolerance(calculation, device, session.stress[name], session.thresholds, label, stop - start)
            if not abs(written[name] - expected[name]) <= bound:
                failures.append(f"{name} at {label}: aged netlist {written[name] * 1e3:+.4f} mV, calculator "
                                f"{expected[name] * 1e3:+.4f} mV, out of tolerance (±{bound * 1e3:.4f} mV)")
    assert not failures, f"NBTI {nbti}, PBTI {pbti}:\n" + "\n".join(failures)


def test_waveform_matches_the_workload(session):
    shiftcalc.check_workload(shiftcalc.read_scenario(REFERENCE), session.columns)


def test_stack_of_m16_and_m17_is_unevenly_stressed(session):
    """The stack fault swaps the shifts of series devices, which the comparison sees only if their stress differs."""
    cell = netlist.extract(CELL)
    upper, lower = (next(device for device in cell.devices if device.name == name) for name in ("M17", "M16"))
    middle = cell.net_of(upper.source)
    assert middle == cell.net_of(lower.drain)
    assert [device.name for device in cell.devices
            if middle in (cell.net_of(device.drain), cell.net_of(device.source))] == ["M16", "M17"]
    fractions = {name: session.stress[name]["fraction"] for name in ("M16", "M17")}
    assert fractions["M17"] - fractions["M16"] >= 0.2, f"stress fractions {fractions} lie less than 0.2 apart"


# The calculator's own checks, on small waveforms written here.

PERIOD = 1e-9
SMALL = {"stress": {"vdd": 1.0, "temp": 125, "settling_cycles": 1},
         "workload": {"clock_period_ns": 1.0, "clock_duty": 0.3, "data_toggle": 0.5, "cycles": 4},
         "model": {"prefactor": {"rd_h2": 0.01, "rd_h": 0.003}, "pbti_fraction": 0.5,
                   "activation_energy_ev": shiftcalc.BOLTZMANN_EV * 400,
                   "jedec": {"time_exponent": 0.25, "voltage_exponent": 2.0}}}


def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


def pwl(points, times):
    return np.interp(times, *zip(*points))


def small_clock(high, cycles=9, edge=20e-12):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        begin = cycle * PERIOD
        points += [(begin, 0.0), (begin + edge, 1.0), (begin + high, 1.0), (begin + high + edge, 0.0)]
    return points + [(cycles * PERIOD, 0.0)]


def small_data(levels, edge=20e-12):
    """Levels per cycle, settling cycle first, each change in the middle of the low phase at duty 0.3."""
    points = [(0.0, float(levels[0]))]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = cycle * PERIOD + 0.65e-9
            points += [(at, float(levels[cycle - 1])), (at + edge, float(levels[cycle]))]
    return points + [(len(levels) * PERIOD, float(levels[-1]))]


def small_waveform(high=0.3e-9, levels=(0, 1, 1, 0, 0, 0, 0, 1, 1)):
    times = np.unique(np.concatenate([np.linspace(0, 9e-9, 901), [point[0] for point in small_clock(high)],
                                      [point[0] for point in small_data(levels)]]))
    return {"time": times, "v(clk)": pwl(small_clock(high), times), "v(d)": pwl(small_data(levels), times)}


def test_raw_file_read_back(tmp_path):
    columns = small_waveform()
    read = shiftcalc.read_raw(write_raw(tmp_path / "small.raw", columns))
    assert list(read) == list(columns)
    assert all(np.array_equal(read[name], columns[name]) for name in columns)


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "small.raw", small_waveform())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(shiftcalc.CalculationError, match="values where"):
        shiftcalc.read_raw(path)


def test_text_raw_file_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0\n")
    with pytest.raises(shiftcalc.CalculationError, match="not a binary raw file"):
        shiftcalc.read_raw(path)


def test_workload_of_a_right_waveform():
    # The drawn cycles 1 to 4 hold 1, 0, 0, 0 after the settling cycle's 1: one toggle, and the complement follows.
    found = shiftcalc.check_workload(SMALL, small_waveform(levels=(1, 1, 0, 0, 0, 0, 1, 1, 1)))
    assert found["clock_high"] == pytest.approx(0.3, abs=1e-12)
    assert found["toggles"] == 1


@pytest.mark.parametrize("high, passes", [(0.3014e-9, True), (0.2986e-9, True), (0.3026e-9, False),
                                          (0.2974e-9, False), (0.7e-9, False)])
def test_clock_duty_just_past_its_tolerance(high, passes):
    # The tolerance is two grid steps in a 1 ns period, 0.002. The samples lie in the middle of each step, so the
    # share of samples moves in steps of 0.001.
    if passes:
        shiftcalc.check_workload(SMALL, small_waveform(high=high))
    else:
        with pytest.raises(shiftcalc.CalculationError, match="CLK is high .* out of tolerance"):
            shiftcalc.check_workload(SMALL, small_waveform(high=high))


def test_toggle_bounds_by_hand():
    # Binomial(4, 0.5): P(0) = P(4) = 1/16, so a tail of 1/16 leaves out 0 and 4, and a smaller one keeps them.
    assert shiftcalc.toggle_bounds(4, 0.5, tail=1 / 16) == (1, 3)
    assert shiftcalc.toggle_bounds(4, 0.5, tail=1 / 16 - 1e-9) == (0, 4)
    assert shiftcalc.toggle_bounds(64, 0.0) == (0, 0)
    assert shiftcalc.toggle_bounds(64, 1.0) == (64, 64)


@pytest.mark.parametrize("toggle, passes", [(3e-7, True), (2e-7, False), (0.99, True), (0.995, False)])
def test_toggle_count_just_past_its_bounds(toggle, passes):
    # One toggle in four drawn cycles. Below 2.5e-7 the chance of no toggle leaves less than 1e-6 for any, and
    # above 0.9937 the chance of one toggle or none is less than 1e-6.
    sc = SMALL | {"workload": SMALL["workload"] | {"data_toggle": toggle}}
    waveform = small_waveform(levels=(1, 1, 0, 0, 0, 0, 1, 1, 1))
    if passes:
        shiftcalc.check_workload(sc, waveform)
    else:
        with pytest.raises(shiftcalc.CalculationError, match="D toggles 1 times .* out of tolerance"):
            shiftcalc.check_workload(sc, waveform)


def test_data_without_its_complement_fails():
    with pytest.raises(shiftcalc.CalculationError, match="not the complement .* out of tolerance"):
        shiftcalc.check_workload(SMALL, small_waveform(levels=(1, 1, 0, 0, 0, 1, 0, 1, 1)))


def test_waveform_short_of_the_window_fails():
    waveform = {name: column[:-100] for name, column in small_waveform().items()}
    with pytest.raises(shiftcalc.CalculationError, match="does not cover"):
        shiftcalc.check_workload(SMALL, waveform)


def test_waveform_without_the_clock_fails():
    waveform = small_waveform()
    del waveform["v(clk)"]
    with pytest.raises(shiftcalc.CalculationError, match="lacks v\\(clk\\)"):
        shiftcalc.check_workload(SMALL, waveform)


def test_stress_by_hand():
    # vdd = 1 V. A PMOS with its source on VDD and its gate on CLK is stressed while CLK lies below 0.5 V, 0.7 of
    # each cycle. An NMOS with its drain on CLK and its source on VSS, gated by VDD, is stressed while its lower
    # channel terminal, VSS, lies 0.5 V below the gate: always, at |Vgs| = 1 V.
    waveform = small_waveform()
    waveform |= {"v(vdd)": np.ones_like(waveform["time"]), "v(vss)": np.zeros_like(waveform["time"])}
    devices = [{"name": "M0", "drain": "OUT", "gate": "CLK", "source": "VDD", "model": "pmos_rvt"},
               {"name": "M1", "drain": "CLK", "gate": "VDD", "source": "VSS", "model": "nmos_rvt"}]
    waveform["v(x1.out)"] = np.zeros_like(waveform["time"])
    found = shiftcalc.stress(SMALL, waveform, ["VSS", "VDD", "CLK"], devices)
    assert found["M0"]["fraction"] == pytest.approx(0.7, abs=1e-12)
    assert found["M0"]["changes"] == 16
    assert found["M1"]["fraction"] == 1
    assert found["M1"]["mean_vgs"] == 1


def test_laws_by_hand():
    # The activation energy is kB times 400 K, so at 126.85 °C the Arrhenius factor is exactly 1/e.
    # rd_h2 on a PMOS: 0.01 V / e * (0.5 * 128e6 s)^(1/6) = 0.2 V / e. rd_h on an NMOS: 0.003 V * 0.5 / e *
    # (0.78125 * 128e6 s)^(1/4) = 0.15 V / e. jedec on a PMOS with |Vth| 0.25 V and mean |Vgs| 0.45 V:
    # 0.02 V / e * 0.2^2 * (0.625 * 1.6e8 s)^(1/4) = 0.08 V / e.
    sc = SMALL | {"stress": SMALL["stress"] | {"temp": 400 - 273.15},
                  "model": SMALL["model"] | {"prefactor": {"rd_h2": 0.01, "rd_h": 0.003, "jedec": 0.02}}}
    years = 128e6 / shiftcalc.SECONDS_PER_YEAR
    assert shiftcalc.shift(sc, "rd_h2", "pmos", {"fraction": 0.5}, 128e6) == pytest.approx(0.2 / math.e)
    assert shiftcalc.shift(sc, "rd_h", "nmos", {"fraction": 0.78125}, 128e6) == pytest.approx(0.15 / math.e)
    assert shiftcalc.shift(sc, "jedec", "pmos", {"fraction": 0.625, "mean_vgs": 0.45}, 1.6e8,
                           vth=0.25) == pytest.approx(0.08 / math.e)
    assert shiftcalc.shift(sc, "rd_h2", "pmos", {"fraction": 0.0}, 128e6) == 0
    devices = [{"name": "M0", "model": "pmos_rvt"}, {"name": "M1", "model": "nmos_rvt"}]
    sc["model"] |= {"nbti": "rd_h2", "pbti": "rd_h2"}
    sources = shiftcalc.gate_sources(sc, devices, {"M0": {"fraction": 0.5}, "M1": {"fraction": 0.5}},
                                     f"{years!r}y", {})
    assert sources["M0"] == pytest.approx(0.2 / math.e)
    assert sources["M1"] == pytest.approx(-0.1 / math.e)


def test_jedec_overdrive_must_be_positive():
    with pytest.raises(shiftcalc.CalculationError, match="overdrive"):
        shiftcalc.shift(SMALL | {"model": SMALL["model"] | {"prefactor": {"jedec": 0.02}}}, "jedec", "pmos",
                        {"fraction": 0.5, "mean_vgs": 0.25}, 1e8, vth=0.25)


@pytest.mark.parametrize("model", ["nmos_rvt", "pmos_rvt"])
def test_threshold_against_an_operating_point(tmp_path, model):
    """At the measured |Vth| a second ngspice run, one operating point, draws the criterion's current."""
    vdd, temp, width, length = 0.7, 125, 27e-9, 20e-9
    vth = shiftcalc.threshold(model, width, length, temp, vdd, tmp_path / "sweep")
    pmos = model.startswith("pmos")
    source = vdd if pmos else 0.0
    gate = source - vth if pmos else vth
    drain = source - 0.1 if pmos else 0.1
    folder = tmp_path / "point"
    folder.mkdir()
    (folder / ".spiceinit").write_text((tmp_path / "sweep" / ".spiceinit").read_text())
    card = shiftcalc.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    (folder / "op.sp").write_text(f"* operating point\n.include {card}\n.temp {temp}\n"
                                  f"NDUT d g s s {model} L={length} nfin=1\nVS s 0 {source}\nVD d 0 {drain}\n"
                                  f"VG g 0 {gate:.9f}\n.control\nop\nprint i(VD)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": os.environ["PATH"], "HOME": str(folder)}).stdout
    current = abs(float(re.search(r"i\(vd\)\s*=\s*(\S+)", out, re.IGNORECASE).group(1)))
    assert 0.2 < vth < 0.4
    assert current == pytest.approx(500e-9 * width / length, rel=0.01)


def test_gate_sources_read_by_connection(tmp_path):
    devices = [{"name": "M0", "gate": "N_M0_g"}, {"name": "M1", "gate": "N_M1_g"}]
    path = tmp_path / "aged.sp"
    path.write_text("NM0 d N_M0_g_aged s b pmos_rvt\nVAGE0 N_M0_g_aged N_M0_g DC 0.01\n"
                    "NM1 d N_M1_g_aged s b nmos_rvt\nVAGE1 N_M1_g_aged N_M1_g DC -0.02\n")
    assert shiftcalc.aged_gate_sources(path, devices) == {"M0": 0.01, "M1": -0.02}
    # M1's source now hangs from M0's gate node.
    path.write_text(path.read_text().replace("N_M1_g_aged N_M1_g", "N_M1_g_aged N_M0_g"))
    with pytest.raises(shiftcalc.CalculationError, match="M1 has no single source from N_M1_g"):
        shiftcalc.aged_gate_sources(path, devices)


def test_missing_kit_cell_fails():
    with pytest.raises(shiftcalc.CalculationError, match="0 subcircuits named"):
        shiftcalc.kit_cell("NOCELLx1_ASAP7_75t_R")
