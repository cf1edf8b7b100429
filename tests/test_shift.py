import math

import numpy as np
import pandas as pd
import pytest

from toage import scenario, shift

TEN_YEARS = 10 * 365.25 * 86400
# An activation energy of kB times 400 K at 126.85 °C gives an Arrhenius factor of exactly exp(-1).
ENERGY_EV = shift.BOLTZMANN_EV * 400
TEMP_C = 400 - 273.15


def stress_table(rows):
    return pd.DataFrame(rows, columns=["device", "polarity", "stress_fraction"])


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
