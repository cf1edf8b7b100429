"""A scenario names the cells, corners, lifetimes, stress condition, workload and shift model of one run."""

import dataclasses
import re
import tomllib
from pathlib import Path

from . import kit

SECONDS_PER_YEAR = 365.25 * 86400
LAWS = ("rd_h2", "rd_h", "jedec")
# The Verilog views' point unless a scenario gives its own, as the design's Views section states it.
VIEW_SLEW_PS = 20.0
VIEW_LOAD_FF = 2.88


class ScenarioError(Exception):
    """A scenario that can't be used as written."""


@dataclasses.dataclass(frozen=True)
class Workload:
    clock_period_ns: float
    clock_duty: float
    data_toggle: float
    cycles: int
    seed: int
    inputs: dict  # pin: {"level": 0 or 1}, {"toggle": probability} or {"pulse": probability}


@dataclasses.dataclass(frozen=True)
class Jedec:
    time_exponent: float  # n
    voltage_exponent: float  # m


@dataclasses.dataclass(frozen=True)
class Model:
    nbti: str
    pbti: str
    prefactor: dict  # law: NBTI prefactor at infinite temperature, V / s^n, for jedec V / (V^m s^n)
    pbti_fraction: float
    activation_energy_ev: float
    calibration: dict
    jedec: Jedec = None  # parameters of the jedec law, where the scenario gives them


@dataclasses.dataclass(frozen=True)
class Scenario:
    name: str
    path: Path
    cells: tuple
    processes: tuple
    lifetimes: tuple
    stress_temp: float
    stress_vdd: float
    stress_load_ff: float
    max_step_ps: float
    settling_cycles: int
    workload: Workload
    model: Model
    constraint_slews: tuple  # ps, a sub-grid of the kit's constraint index values on both axes; empty for the kit's
    constraint_related_slews: tuple  # ps, the related pin's own sub-grid (index_2); empty for constraint_slews
    refine: bool  # midpoint refinement of constraint tables (R5)
    view_slew_ps: float  # the point of the Verilog views' specify values
    view_load_ff: float

    def corners(self):
        """Corner names in order: each process fresh, then at each lifetime."""
        return [f"{process}_{age}" for process in self.processes for age in ("fresh", *self.lifetimes)]


def lifetime_seconds(label):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)y", label)
    if not match:
        raise ScenarioError(f"lifetime {label!r} is not a number of years such as '10y'")
    years = float(match.group(1))
    if years <= 0:
        raise ScenarioError(f"lifetime {label!r} must be positive")
    return years * SECONDS_PER_YEAR


def split_corner(corner):
    """'tt_10y' gives ('tt', '10y'); 'tt_fresh' gives ('tt', None)."""
    process, _, age = corner.partition("_")
    kit.process(process)
    if age == "fresh":
        return process, None
    lifetime_seconds(age)
    return process, age


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise ScenarioError(f"{where}: missing table [{key}]")
    return value


def _number(data, key, where, low=None, high=None, integer=False, default=None):
    if key not in data and default is None:
        raise ScenarioError(f"{where}: missing {key}")
    value = data.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        raise ScenarioError(f"{where}: {key} = {value!r} is not a {'whole ' if integer else ''}number")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ScenarioError(f"{where}: {key} = {value} lies outside [{low}, {high}]")
    return value


def _probability(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and 0 <= value <= 1


def _known(data, keys, where):
    if unknown := set(data) - set(keys):
        raise ScenarioError(f"{where}: unknown key {', '.join(sorted(unknown))}")


def _slews(data, key, where):
    slews = data.get(key, [])
    if not isinstance(slews, list) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                          for value in slews) or sorted(set(slews)) != slews or len(slews) == 1:
        raise ScenarioError(f"{where}: {key} must be two or more increasing numbers, not {slews!r}")
    return tuple(float(value) for value in slews)


def jedec_parameters(data, where):
    """The [model.jedec] table: the time exponent n and the overdrive exponent m."""
    if not isinstance(data, dict):
        raise ScenarioError(f"{where} must be a table")
    _known(data, {"time_exponent", "voltage_exponent"}, where)
    return Jedec(_number(data, "time_exponent", where, 0, 1), _number(data, "voltage_exponent", where, 0))


def _model(data, path):
    where = f"{path} [model]"
    _known(data, {"nbti", "pbti", "prefactor", "pbti_fraction", "activation_energy_ev", "calibration", "calibrated_in",
                  "jedec"}, where)
    for key in ("nbti", "pbti"):
        if data.get(key) not in LAWS:
            raise ScenarioError(f"{where}: {key} = {data.get(key)!r} is not one of {', '.join(LAWS)}")
    uses_jedec = "jedec" in (data["nbti"], data["pbti"])
    if uses_jedec and "jedec" not in data:
        raise ScenarioError(f"{where}: the jedec law needs a [model.jedec] table")
    jedec = jedec_parameters(data["jedec"], f"{path} [model.jedec]") if "jedec" in data else None
    if "calibrated_in" in data:
        if "prefactor" in data or "calibration" in data:
            raise ScenarioError(f"{where}: give either calibrated_in or a prefactor with its calibration, not both")
        source = path.parent / data["calibrated_in"]
        if not source.is_file():
            raise ScenarioError(f"{where}: calibrated_in names {source}, which is missing")
        stored = tomllib.loads(source.read_text()).get("model", {})
        prefactor, calibration = stored.get("prefactor"), stored.get("calibration")
        if not isinstance(prefactor, dict) or not isinstance(calibration, dict):
            raise ScenarioError(f"{where}: {source} holds no calibrated prefactor")
    else:
        prefactor, calibration = data.get("prefactor", {}), data.get("calibration", {})
    for law in {data["nbti"], data["pbti"]}:
        value = prefactor.get(law)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ScenarioError(f"{where}: no calibrated prefactor for {law}; run 'toage calibrate' on the sample scenario")
    # A prefactor holds only for the activation energy it was calibrated with, and the jedec one only for its
    # exponents.
    if "calibrated_in" in data and stored.get("activation_energy_ev") != data.get("activation_energy_ev"):
        raise ScenarioError(f"{where}: activation_energy_ev differs from that of {source}, whose prefactor was "
                            f"calibrated with {stored.get('activation_energy_ev')}")
    if uses_jedec and "calibrated_in" in data and stored.get("jedec") != data["jedec"]:
        raise ScenarioError(f"{where}: [model.jedec] differs from that of {source}, whose jedec prefactor was "
                            f"calibrated with {stored.get('jedec')}")
    return Model(data["nbti"], data["pbti"], dict(prefactor),
                 _number(data, "pbti_fraction", where, 0, 10),
                 _number(data, "activation_energy_ev", where, 0, 2), dict(calibration), jedec)


def load(path, require_model=True):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ScenarioError(f"scenario {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ScenarioError(f"scenario {path} is not valid TOML: {error}") from None
    where = str(path)
    _known(data, {"name", "cells", "processes", "lifetimes", "stress", "workload", "model", "constraints", "views"},
           where)
    cells = data.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ScenarioError(f"{where}: cells must be a list of kit cell names")
    for cell in cells:
        kit.flavour(cell)
    processes = data.get("processes", ["tt"])
    for name in processes:
        kit.process(name)
    lifetimes = data.get("lifetimes", [])
    for label in lifetimes:
        lifetime_seconds(label)

    stress = _table(data, "stress", where)
    _known(stress, {"temp", "vdd", "load_ff", "max_step_ps", "settling_cycles"}, f"{where} [stress]")
    workload = _table(data, "workload", where)
    _known(workload, {"clock_period_ns", "clock_duty", "data_toggle", "cycles", "seed", "inputs"}, f"{where} [workload]")
    inputs = workload.get("inputs", {})
    for pin, setting in inputs.items():
        if not isinstance(setting, dict) or len(setting) != 1 or not (
                setting.get("level") in (0, 1) or _probability(setting.get("toggle"))
                or _probability(setting.get("pulse"))):
            raise ScenarioError(f"{where} [workload.inputs]: {pin} needs level = 0 or 1, toggle = a probability, "
                                f"or pulse = a probability")
    load_workload = Workload(
        _number(workload, "clock_period_ns", f"{where} [workload]", 0.01, 1000),
        _number(workload, "clock_duty", f"{where} [workload]", 0.05, 0.95),
        _number(workload, "data_toggle", f"{where} [workload]", 0, 1),
        _number(workload, "cycles", f"{where} [workload]", 1, 100000, integer=True),
        _number(workload, "seed", f"{where} [workload]", 0, 2**32 - 1, integer=True),
        dict(inputs))
    model = _model(_table(data, "model", where), path) if require_model else None
    constraints = data.get("constraints", {})
    if not isinstance(constraints, dict):
        raise ScenarioError(f"{where}: constraints must be a table")
    _known(constraints, {"slews_ps", "related_pin_slews_ps", "refine"}, f"{where} [constraints]")
    slews, related_slews = (_slews(constraints, key, f"{where} [constraints]")
                            for key in ("slews_ps", "related_pin_slews_ps"))
    refine = constraints.get("refine", True)
    if not isinstance(refine, bool):
        raise ScenarioError(f"{where} [constraints]: refine must be true or false, not {refine!r}")
    views = data.get("views", {})
    if not isinstance(views, dict):
        raise ScenarioError(f"{where}: views must be a table")
    _known(views, {"slew_ps", "load_ff"}, f"{where} [views]")
    return Scenario(
        name=data.get("name", path.stem), path=path, cells=tuple(cells), processes=tuple(processes),
        lifetimes=tuple(lifetimes),
        stress_temp=_number(stress, "temp", f"{where} [stress]", -55, 200),
        stress_vdd=_number(stress, "vdd", f"{where} [stress]", 0.3, 1.2),
        stress_load_ff=_number(stress, "load_ff", f"{where} [stress]", 0.01, 1000, default=2.88),
        max_step_ps=_number(stress, "max_step_ps", f"{where} [stress]", 0.1, 100, default=10),
        settling_cycles=_number(stress, "settling_cycles", f"{where} [stress]", 1, 10000, integer=True, default=8),
        workload=load_workload, model=model, constraint_slews=slews, constraint_related_slews=related_slews,
        refine=refine,
        view_slew_ps=float(_number(views, "slew_ps", f"{where} [views]", 0.1, 10000, default=VIEW_SLEW_PS)),
        view_load_ff=float(_number(views, "load_ff", f"{where} [views]", 0.001, 10000, default=VIEW_LOAD_FF)))
