import math

import numpy as np
import pandas as pd
import pytest

from conftest import CASES, CELL, REPOSITORY, case
from toage import cli, kit, netlist, scenario, shift, threshold

TEN_YEARS = 10 * 365.25 * 86400
# An activation energy of kB times 400 K at 126.85 °C gives an Arrhenius factor of exactly exp(-1).
ENERGY_EV = shift.BOLTZMANN_EV * 400
TEMP_C = 400 - 273.15
SQUARE_FIFTH_ROOT = scenario.Jedec(time_exponent=0.2, voltage_exponent=2)
THRESHOLDS = {"pmos_rvt": 0.30, "nmos_rvt": 0.35}


def stress_table(rows):
    return pd.DataFrame(rows, columns=["device", "polarity", "stress_fraction"])


def bias_table(rows):
    return pd.DataFrame(rows, columns=["device", "polarity", "model", "stress_fraction", "mean_vgs_stressed"])


def jedec_model(nbti="jedec", pbti="jedec"):
    return scenario.Model(nbti=nbti, pbti=pbti, prefactor={"jedec": 0.002, "rd_h2": 0.01}, pbti_fraction=0.5,
                          activation_energy_ev=ENERGY_EV, calibration={}, jedec=SQUARE_FIFTH_ROOT)


def test_laws_at_one_point():
    # s t = 0.5 * 128e6 s = 64e6 s, whose sixth root is 20; 0.25 * 4e8 s = 1e8 s, whose fourth root is 100.
    assert shift.reaction_diffusion("rd_h2", 0.01, 0.5, 128e6) == pytest.approx(0.2)
    assert shift.reaction_diffusion("rd_h", 0.003, 0.25, 4e8) == pytest.approx(0.3)


@pytest.mark.parametrize("law", ["rd_h2", "rd_h"])
def test_laws_never_fall_with_time(law):
    rng = np.random.default_rng(7)
    for fraction, first, second in zip(rng.random(200), rng.uniform(0, 1e9, 200), rng.uniform(0, 1e9, 200)):
        early, late = sorted([first, second])
        assert shift.reaction_diffusion(law, 0.1, fraction, early) <= shift.reaction_diffusion(law, 0.1, fraction, late)


@pytest.mark.parametrize("law", ["rd_h2", "rd_h"])
def test_unstressed_device_does_not_shift(law):
    assert shift.reaction_diffusion(law, 0.1, 0.0, TEN_YEARS) == 0


@pytest.mark.parametrize("fraction", [-0.01, 1.01, math.nan])
def test_stress_fraction_outside_0_1(fraction):
    with pytest.raises(shift.ShiftError):
        shift.reaction_diffusion("rd_h2", 0.1, fraction, TEN_YEARS)


def test_unknown_law():
    with pytest.raises(shift.ShiftError, match="rd_x"):
        shift.reaction_diffusion("rd_x", 0.1, 0.5, TEN_YEARS)


def test_nbti_on_pmos_and_pbti_on_nmos():
    model = scenario.Model(nbti="rd_h2", pbti="rd_h", prefactor={"rd_h2": 0.01, "rd_h": 0.003}, pbti_fraction=0.5,
                           activation_energy_ev=ENERGY_EV, calibration={})
    table = stress_table([("M0", "pmos", 0.5), ("M1", "nmos", 0.78125)])
    shifts = shift.shifts(table, model, TEMP_C, 128e6)
    # PMOS: 0.01 V exp(-1) (0.5 * 128e6)^(1/6) = 0.2 / e V.
    # NMOS: 0.003 V * 0.5 * exp(-1) (0.78125 * 128e6)^(1/4) = 0.15 / e V.
    assert shifts["M0"] == pytest.approx(0.2 / math.e)
    assert shifts["M1"] == pytest.approx(0.15 / math.e)


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_calibrate_takes_the_most_stressed_pmos(order):
    tables = {
        "A": stress_table([("M0", "pmos", 0.6), ("M1", "nmos", 0.9), ("M2", "pmos", 0.7)]),
        "B": stress_table([("M5", "pmos", 0.75), ("M6", "pmos", 0.2)]),
    }
    prefactor, device = shift.calibrate({cell: tables[cell] for cell in order}, "rd_h2", ENERGY_EV, TEMP_C,
                                        TEN_YEARS)
    assert device == ("B", "M5", 0.75)
    assert prefactor * math.exp(-1) * (0.75 * 315576000) ** (1 / 6) == pytest.approx(0.050, rel=1e-12)


@pytest.mark.parametrize("rows", [[("M0", "pmos", 0.0), ("M1", "nmos", 0.5)], [("M1", "nmos", 0.5)]])
def test_calibrate_without_a_stressed_pmos(rows):
    with pytest.raises(shift.ShiftError, match="no PMOS"):
        shift.calibrate({"A": stress_table(rows)}, "rd_h2", ENERGY_EV, TEMP_C, TEN_YEARS)


def test_jedec_at_one_point():
    # Vov^2 = 0.25^2 = 0.0625 and (0.5 * 2e10 s)^0.2 = 100, so 0.002 * 0.0625 * 100 = 0.0125 V.
    assert shift.jedec(0.002, 0.5, 2e10, 0.25, SQUARE_FIFTH_ROOT) == pytest.approx(0.0125, rel=1e-12)


def test_jedec_on_pmos_and_nmos():
    table = bias_table([("M0", "pmos", "pmos_rvt", 0.5, -0.55), ("M1", "nmos", "nmos_rvt", 0.00016, 0.85),
                        ("M2", "pmos", "pmos_rvt", 0.0, math.nan)])
    shifts = shift.shifts(table, jedec_model(), TEMP_C, 2e10, thresholds=THRESHOLDS)
    # PMOS: 0.002 V exp(-1) (0.55 - 0.30)^2 (0.5 * 2e10)^0.2 = 0.002 * 0.0625 * 100 / e = 0.0125 / e V.
    # NMOS: 0.002 V * 0.5 * exp(-1) (0.85 - 0.35)^2 (0.00016 * 2e10)^0.2 = 0.001 * 0.25 * 20 / e = 0.005 / e V.
    assert shifts["M0"] == pytest.approx(0.0125 / math.e, rel=1e-12)
    assert shifts["M1"] == pytest.approx(0.005 / math.e, rel=1e-12)
    assert shifts["M2"] == 0


def test_jedec_on_one_polarity_needs_only_its_thresholds():
    table = bias_table([("M0", "pmos", "pmos_rvt", 0.5, -0.55), ("M1", "nmos", "nmos_rvt", 0.5, 0.85)])
    model = jedec_model(pbti="rd_h2")
    assert shift.jedec_flavours(table, model) == ["pmos_rvt"]
    shifts = shift.shifts(table, model, TEMP_C, 2e10, thresholds={"pmos_rvt": 0.30})
    assert shifts["M0"] == pytest.approx(0.0125 / math.e, rel=1e-12)
    # NMOS: 0.01 V * 0.5 * exp(-1) (0.5 * 2e10)^(1/6).
    assert shifts["M1"] == pytest.approx(0.005 * 1e10 ** (1 / 6) / math.e, rel=1e-12)


def test_unstressed_device_does_not_shift_under_jedec():
    table = bias_table([("M7", "pmos", "pmos_rvt", 0.0, math.nan), ("M8", "nmos", "nmos_rvt", 0.0, math.nan)])
    assert shift.shifts(table, jedec_model(), TEMP_C, TEN_YEARS, thresholds=THRESHOLDS) == {"M7": 0, "M8": 0}
    assert shift.jedec(0.002, 0.0, TEN_YEARS, math.nan, SQUARE_FIFTH_ROOT) == 0


@pytest.mark.parametrize("mean, polarity, model", [(-0.30, "pmos", "pmos_rvt"), (-0.29, "pmos", "pmos_rvt"),
                                                   (0.35, "nmos", "nmos_rvt"), (0.30, "nmos", "nmos_rvt")])
def test_overdrive_not_above_zero_is_an_error(mean, polarity, model):
    table = bias_table([("M3", polarity, model, 0.4, mean)])
    with pytest.raises(shift.ShiftError, match="M3.*overdrive is not positive"):
        shift.shifts(table, jedec_model(), TEMP_C, TEN_YEARS, thresholds=THRESHOLDS)


def test_overdrive_just_above_zero_shifts():
    table = bias_table([("M3", "pmos", "pmos_rvt", 0.4, -0.301)])
    assert shift.shifts(table, jedec_model(), TEMP_C, TEN_YEARS, thresholds=THRESHOLDS)["M3"] > 0


@pytest.mark.parametrize("mean", [0.55, math.nan])
def test_stressed_pmos_needs_a_negative_mean_bias(mean):
    table = bias_table([("M4", "pmos", "pmos_rvt", 0.4, mean)])
    with pytest.raises(shift.ShiftError, match="M4"):
        shift.shifts(table, jedec_model(), TEMP_C, TEN_YEARS, thresholds=THRESHOLDS)


@pytest.mark.parametrize("thresholds", [None, {"nmos_rvt": 0.35}])
def test_jedec_without_the_flavour_threshold(thresholds):
    table = bias_table([("M5", "pmos", "pmos_rvt", 0.4, -0.6)])
    with pytest.raises(shift.ShiftError, match="M5 needs .Vth. of pmos_rvt"):
        shift.shifts(table, jedec_model(), TEMP_C, TEN_YEARS, thresholds=thresholds)


def test_jedec_needs_the_bias_columns():
    with pytest.raises(shift.ShiftError, match="mean_vgs_stressed, model"):
        shift.shifts(stress_table([("M0", "pmos", 0.5)]), jedec_model(), TEMP_C, TEN_YEARS, thresholds=THRESHOLDS)


def test_every_law_never_falls_with_time():
    rng = np.random.default_rng(11)
    for _ in range(300):
        fraction, prefactor = rng.random(), rng.uniform(0, 1)
        early, late = sorted(rng.uniform(0, 1e9, 2))
        parameters = scenario.Jedec(time_exponent=rng.uniform(0, 1), voltage_exponent=rng.uniform(0, 5))
        overdrive = rng.uniform(0.01, 1)
        for law in ("rd_h2", "rd_h"):
            assert (shift.reaction_diffusion(law, prefactor, fraction, early)
                    <= shift.reaction_diffusion(law, prefactor, fraction, late))
        assert (shift.jedec(prefactor, fraction, early, overdrive, parameters)
                <= shift.jedec(prefactor, fraction, late, overdrive, parameters))


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_calibrate_jedec_on_the_most_stressed_pmos(order):
    tables = {
        "A": bias_table([("M0", "pmos", "pmos_rvt", 0.6, -0.6), ("M1", "nmos", "nmos_rvt", 0.9, 0.7)]),
        "B": bias_table([("M5", "pmos", "pmos_lvt", 0.5, -0.55), ("M6", "pmos", "pmos_rvt", 0.2, -0.7)]),
    }
    thresholds = {"pmos_rvt": 0.30, "pmos_lvt": 0.20}
    prefactor, device = shift.calibrate({cell: tables[cell] for cell in order}, "jedec", ENERGY_EV, TEMP_C, 2e10,
                                        parameters=SQUARE_FIFTH_ROOT, thresholds=thresholds)
    assert device == ("A", "M0", 0.6)
    # (0.6 - 0.30)^2 = 0.09 and (0.6 * 2e10)^0.2 = 1.2e10^0.2.
    assert prefactor * math.exp(-1) * 0.09 * 1.2e10 ** 0.2 == pytest.approx(0.050, rel=1e-12)


def test_calibrate_jedec_needs_the_overdrive():
    tables = {"A": bias_table([("M0", "pmos", "pmos_rvt", 0.6, -0.25)])}
    with pytest.raises(shift.ShiftError, match="M0.*overdrive is not positive"):
        shift.calibrate(tables, "jedec", ENERGY_EV, TEMP_C, TEN_YEARS, parameters=SQUARE_FIFTH_ROOT,
                        thresholds={"pmos_rvt": 0.30})


def test_jedec_scenario_loads():
    model = case("jedec.toml", require_model=True).model
    assert (model.nbti, model.pbti) == ("jedec", "jedec")
    assert model.jedec == scenario.Jedec(time_exponent=0.2, voltage_exponent=2)
    assert model.prefactor == {"jedec": 3.392687e-01}
    assert scenario.load(REPOSITORY / "scenarios" / "calibration.toml").model.jedec == model.jedec


@pytest.mark.parametrize("old, new, message", [
    ("[model.jedec]\n", "[model.unused]\n", "unknown key unused"),
    ("voltage_exponent = 2\n", "voltage_exponent = 2\ncolour = 1\n", "unknown key colour"),
    ("voltage_exponent = 2\n", "", "missing voltage_exponent"),
    ("time_exponent = 0.2\n", "time_exponent = 1.01\n", "time_exponent = 1.01 lies outside"),
    ("voltage_exponent = 2\n", "voltage_exponent = -0.01\n", "voltage_exponent = -0.01 lies outside"),
    ("time_exponent = 0.2\n", 'time_exponent = "0.2"\n', "time_exponent = '0.2' is not a number"),
])
def test_bad_jedec_table(tmp_path, old, new, message):
    text = (CASES / "jedec.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(scenario.ScenarioError, match=message):
        scenario.load(path)


def test_jedec_law_without_its_table(tmp_path):
    text = (CASES / "jedec.toml").read_text()
    path = tmp_path / "bad.toml"
    path.write_text(text[:text.index("[model.jedec]")] + text[text.index("# Printed by"):])
    with pytest.raises(scenario.ScenarioError, match=r"the jedec law needs a \[model.jedec\] table"):
        scenario.load(path)


@pytest.mark.parametrize("exponent, loads", [("2", True), ("3", False)])
def test_calibrated_in_needs_the_same_jedec_table(tmp_path, exponent, loads):
    text = (CASES / "jedec.toml").read_text()
    (tmp_path / "source.toml").write_text(text)
    reuse = text[:text.index("# Printed by")].replace(
        "activation_energy_ev = 0.14\n", 'activation_energy_ev = 0.14\ncalibrated_in = "source.toml"\n')
    path = tmp_path / "reuse.toml"
    path.write_text(reuse.replace("voltage_exponent = 2", f"voltage_exponent = {exponent}"))
    if loads:
        assert scenario.load(path).model.prefactor == {"jedec": 3.392687e-01}
    else:
        with pytest.raises(scenario.ScenarioError, match="differs from that of"):
            scenario.load(path)


def flop_bias_table():
    """Every device of the flop stressed half the time at 0.65 V, except the first PMOS, never stressed."""
    devices = netlist.extract(CELL).devices
    idle = next(device.name for device in devices if device.polarity == "pmos")
    rows = []
    for device in devices:
        sign = -1 if device.polarity == "pmos" else 1
        stressed = device.name != idle
        rows.append((device.name, device.polarity, device.model, 0.5 if stressed else 0.0,
                     sign * 0.65 if stressed else math.nan))
    return bias_table(rows), idle


def test_aged_netlists_measure_the_jedec_flavours(build):
    sc = case("jedec.toml", require_model=True)
    table, idle = flop_bias_table()
    cli.aged_netlists(sc, build, {CELL: table})
    written = pd.read_csv(build / "stress" / f"{CELL}.shifts.csv").set_index("device")["dvth_mV_10y"]
    path = kit.netlist_file(CELL)
    vth = threshold.measure({"nmos_rvt": path, "pmos_rvt": path}, 125, 0.7, build)
    per_unit = math.exp(-0.14 / (shift.BOLTZMANN_EV * 398.15)) * (0.5 * TEN_YEARS) ** 0.2
    pmos = next(row.device for row in table.itertuples() if row.polarity == "pmos" and row.device != idle)
    nmos = next(row.device for row in table.itertuples() if row.polarity == "nmos")
    assert written[pmos] == pytest.approx(1e3 * 0.3392687 * per_unit * (0.65 - vth["pmos_rvt"]) ** 2, rel=1e-5)
    assert written[nmos] == pytest.approx(1e3 * 0.5 * 0.3392687 * per_unit * (0.65 - vth["nmos_rvt"]) ** 2, rel=1e-5)
    assert written[idle] == 0
    assert (build / "netlists" / "tt_10y" / f"{CELL}.sp").is_file()


def test_aged_netlists_under_rd_measure_nothing(build, monkeypatch):
    def no_measure(*arguments, **keywords):
        raise AssertionError("a threshold was measured for a reaction-diffusion law")

    monkeypatch.setattr(threshold, "measure", no_measure)
    sc = scenario.load(REPOSITORY / "scenarios" / "ci.toml")
    table, _ = flop_bias_table()
    cli.aged_netlists(sc, build, {CELL: table})
    assert (build / "stress" / f"{CELL}.shifts.csv").is_file()
