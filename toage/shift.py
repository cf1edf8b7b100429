"""Threshold-voltage shift laws and the calibration of the NBTI prefactor.

The reaction-diffusion laws follow the gate-level comparison paper, Section II-A, eq. (1): the number of interface
traps, and with it the shift, grows as (D t)^n with n = 1/6 for molecular and 1/4 for atomic hydrogen. The
prefactor A holds the time-independent terms of eq. (1) and an Arrhenius factor on the stress temperature. Under
a periodic signal the stress phases add up to the effective stress time s t, and we take the envelope at the end
of a stress phase.

The jedec law is eq. (1) of the NBTI extrapolation paper, Section III-C: g0 exp(-Ea'/(kB T)) Vov^m (s t)^n, with
AC stress as the effective stress time s t. The paper prints exp(+Ea'/kB T), which with Ea' = 0.14 eV would make
the shift fall with temperature against its own Arrhenius data (Section III-A), so we use the negative sign.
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


def jedec(prefactor, stress_fraction, seconds, overdrive, parameters):
    """Shift magnitude in volts: g0 Vov^m (s t)^n. A device never stressed does not shift, whatever its overdrive."""
    if not 0 <= stress_fraction <= 1:
        raise ShiftError(f"stress fraction {stress_fraction} lies outside [0, 1]")
    if seconds < 0 or prefactor < 0:
        raise ShiftError("stress time and prefactor must not be negative")
    if stress_fraction == 0:
        return 0.0
    if not overdrive > 0:
        raise ShiftError(f"overdrive {overdrive} V is not positive")
    return (prefactor * overdrive ** parameters.voltage_exponent
            * (stress_fraction * seconds) ** parameters.time_exponent)


def device_overdrive(row, thresholds):
    """Mean |V(gate) - V(source)| while stressed less |Vth| of the device's flavour; NaN for a device never stressed.

    row is a stress-table row; thresholds maps each flavour to its |Vth|.
    """
    if row.stress_fraction == 0:
        return math.nan
    if thresholds is None or row.model not in thresholds:
        raise ShiftError(f"device {row.device} needs |Vth| of {row.model}, which was not measured")
    sign = -1 if row.polarity == "pmos" else 1
    if not sign * row.mean_vgs_stressed > 0:
        raise ShiftError(f"device {row.device} ({row.polarity}) has mean V(gate) - V(source) "
                         f"{row.mean_vgs_stressed} V while stressed")
    value = abs(row.mean_vgs_stressed) - thresholds[row.model]
    if not value > 0:
        raise ShiftError(f"device {row.device}: mean |V(gate) - V(source)| while stressed, "
                         f"{abs(row.mean_vgs_stressed):.4f} V, does not exceed |Vth| of {row.model}, "
                         f"{thresholds[row.model]:.4f} V, so its overdrive is not positive")
    return value


def jedec_flavours(stress_table, model):
    """The flavours whose |Vth| the shifts of a stress table need: those of devices under the jedec law."""
    laws = {"pmos": model.nbti, "nmos": model.pbti}
    return sorted({row.model for row in stress_table.itertuples() if laws.get(row.polarity) == "jedec"})


def prefactors(model, temp_c):
    """The NBTI and PBTI prefactors at the stress temperature."""
    factor = arrhenius(model.activation_energy_ev, temp_c)
    nbti = model.prefactor[model.nbti] * factor
    pbti = model.prefactor[model.pbti] * factor * model.pbti_fraction
    return nbti, pbti


def shifts(stress_table, model, temp_c, seconds, thresholds=None):
    """Each device's shift in volts after the given stress time: NBTI on PMOS, PBTI on NMOS.

    thresholds maps each flavour to its |Vth| in volts, and is needed only where a law is jedec.
    """
    nbti, pbti = prefactors(model, temp_c)
    if "jedec" in (model.nbti, model.pbti):
        if model.jedec is None:
            raise ShiftError("the jedec law needs its parameters, [model.jedec]")
        if missing := {"model", "mean_vgs_stressed"} - set(stress_table.columns):
            raise ShiftError(f"the jedec law needs the stress table's {', '.join(sorted(missing))}")
    out = {}
    for row in stress_table.itertuples():
        if row.polarity == "pmos":
            law, prefactor = model.nbti, nbti
        elif row.polarity == "nmos":
            law, prefactor = model.pbti, pbti
        else:
            raise ShiftError(f"device {row.device} has polarity {row.polarity!r}")
        if law == "jedec":
            overdrive = device_overdrive(row, thresholds)
            out[row.device] = jedec(prefactor, row.stress_fraction, seconds, overdrive, model.jedec)
        else:
            out[row.device] = reaction_diffusion(law, prefactor, row.stress_fraction, seconds)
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


def most_stressed_pmos(stress_tables):
    """The cell and stress-table row of the PMOS with the largest stress fraction; the first of equals."""
    best = None
    for cell, table in stress_tables.items():
        pmos = table[table["polarity"] == "pmos"]
        for row in pmos.itertuples():
            if best is None or row.stress_fraction > best[1].stress_fraction:
                best = (cell, row)
    if best is None or best[1].stress_fraction <= 0:
        raise ShiftError("no PMOS is stressed, so the NBTI prefactor can't be calibrated")
    return best


def calibrate(stress_tables, law, activation_energy_ev, temp_c, seconds, target=CALIBRATION_TARGET_V,
              parameters=None, thresholds=None):
    """The prefactor at infinite temperature that shifts the most-stressed PMOS by the target.

    stress_tables maps each cell to its stress table. The jedec law also needs its parameters and the |Vth| of the
    device's flavour. Returns the prefactor and the device that set it as (cell, device, stress fraction).
    """
    cell, row = most_stressed_pmos(stress_tables)
    if law == "jedec":
        if parameters is None:
            raise ShiftError("the jedec prefactor can't be calibrated without the law's parameters")
        per_unit = jedec(1.0, row.stress_fraction, seconds, device_overdrive(row, thresholds), parameters)
    else:
        per_unit = reaction_diffusion(law, 1.0, row.stress_fraction, seconds)
    per_unit *= arrhenius(activation_energy_ev, temp_c)
    return target / per_unit, (cell, row.device, row.stress_fraction)


def as_table(shift_by_lifetime, stress_table):
    """One row per device with its stress fraction and its shift in mV at each lifetime."""
    table = stress_table[["device", "polarity", "stress_fraction"]].copy()
    for label, values in shift_by_lifetime.items():
        table[f"dvth_mV_{label}"] = np.array([values[device] * 1e3 for device in table["device"]])
    return table
