"""Threshold-voltage shift laws and the calibration of the NBTI prefactor.

The reaction-diffusion laws follow the gate-level comparison paper, Section II-A, eq. (1): the number of interface
traps, and with it the shift, grows as (D t)^n with n = 1/6 for molecular and 1/4 for atomic hydrogen. The
prefactor A holds the time-independent terms of eq. (1) and an Arrhenius factor on the stress temperature. Under
a periodic signal the stress phases add up to the effective stress time s t, and we take the envelope at the end
of a stress phase.
"""

import math

import numpy as np
import pandas as pd

BOLTZMANN_EV = 8.617333262e-5
EXPONENTS = {"rd_h2": 1 / 6, "rd_h": 1 / 4}
CALIBRATION_TARGET_V = 0.050
CALIBRATION_LIFETIME = "10y"


class ShiftError(Exception):
    """A law, parameter or stress table that can't give a shift."""


def exponent(law):
    try:
        return EXPONENTS[law]
    except KeyError:
        raise ShiftError(f"unknown shift law {law!r}; known are {', '.join(EXPONENTS)}") from None


def arrhenius(activation_energy_ev, temp_c):
    return math.exp(-activation_energy_ev / (BOLTZMANN_EV * (temp_c + 273.15)))


def reaction_diffusion(law, prefactor, stress_fraction, seconds):
    """Shift magnitude in volts: A (s t)^n. A device never stressed does not shift."""
    if not 0 <= stress_fraction <= 1:
        raise ShiftError(f"stress fraction {stress_fraction} lies outside [0, 1]")
    if seconds < 0 or prefactor < 0:
        raise ShiftError("stress time and prefactor must not be negative")
    return prefactor * (stress_fraction * seconds) ** exponent(law)


def prefactors(model, temp_c):
    """The NBTI and PBTI prefactors at the stress temperature."""
    factor = arrhenius(model.activation_energy_ev, temp_c)
    nbti = model.prefactor[model.nbti] * factor
    pbti = model.prefactor[model.pbti] * factor * model.pbti_fraction
    return nbti, pbti


def shifts(stress_table, model, temp_c, seconds):
    """Each device's shift in volts after the given stress time: NBTI on PMOS, PBTI on NMOS."""
    nbti, pbti = prefactors(model, temp_c)
    out = {}
    for row in stress_table.itertuples():
        if row.polarity == "pmos":
            out[row.device] = reaction_diffusion(model.nbti, nbti, row.stress_fraction, seconds)
        elif row.polarity == "nmos":
            out[row.device] = reaction_diffusion(model.pbti, pbti, row.stress_fraction, seconds)
        else:
            raise ShiftError(f"device {row.device} has polarity {row.polarity!r}")
    return out


def read_stress(path):
    try:
        table = pd.read_csv(path)
    except FileNotFoundError:
        raise ShiftError(f"stress table {path} is missing") from None
    needed = {"device", "polarity", "stress_fraction"}
    if missing := needed - set(table.columns):
        raise ShiftError(f"stress table {path} lacks {', '.join(sorted(missing))}")
    fractions = table["stress_fraction"]
    if fractions.isna().any() or ((fractions < 0) | (fractions > 1)).any():
        raise ShiftError(f"stress table {path} holds a stress fraction outside [0, 1]")
    return table


def calibrate(stress_tables, law, activation_energy_ev, temp_c, seconds, target=CALIBRATION_TARGET_V):
    """The prefactor at infinite temperature that shifts the most-stressed PMOS by the target.

    stress_tables maps each cell to its stress table. Returns the prefactor and the device that set it.
    """
    best = None
    for cell, table in stress_tables.items():
        pmos = table[table["polarity"] == "pmos"]
        for row in pmos.itertuples():
            if best is None or row.stress_fraction > best[2]:
                best = (cell, row.device, row.stress_fraction)
    if best is None or best[2] <= 0:
        raise ShiftError("no PMOS is stressed, so the NBTI prefactor can't be calibrated")
    per_unit = (best[2] * seconds) ** exponent(law) * arrhenius(activation_energy_ev, temp_c)
    return target / per_unit, best


def as_table(shift_by_lifetime, stress_table):
    """One row per device with its stress fraction and its shift in mV at each lifetime."""
    table = stress_table[["device", "polarity", "stress_fraction"]].copy()
    for label, values in shift_by_lifetime.items():
        table[f"dvth_mV_{label}"] = np.array([values[device] * 1e3 for device in table["device"]])
    return table
