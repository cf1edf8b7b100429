import pytest

import shiftcalc
from conftest import CELL
from toage import bench, kit, ngspice, threshold

TEMP_C, VDD = 125, 0.7
# Both readings interpolate within a sweep step of at most 1 mV, far finer than this.
TOLERANCE_V = 0.001


def kit_netlist():
    return kit.netlist_file(CELL)


def test_geometry_of_the_kit_flavours():
    assert threshold.geometry("nmos_rvt", kit_netlist()) == (27e-9, 20e-9)
    assert threshold.geometry("pmos_rvt", kit_netlist()) == (27e-9, 20e-9)


@pytest.mark.parametrize("model", ["nmos_rvt", "pmos_rvt"])
def test_threshold_against_an_id_vg_sweep(build, tmp_path, model):
    """The shift calculator's own Id-Vg sweep, which shares no code with toage, reads |Vth| a second time."""
    measured = threshold.measure({model: kit_netlist()}, TEMP_C, VDD, build)[model]
    swept = shiftcalc.threshold(model, 27e-9, 20e-9, TEMP_C, VDD, tmp_path / "sweep")
    print(f"{model}: product {measured * 1e3:.3f} mV, sweep {swept * 1e3:.3f} mV, "
          f"difference {(measured - swept) * 1e3:+.4f} mV")
    assert measured == pytest.approx(swept, abs=TOLERANCE_V)


def test_threshold_falls_with_temperature(build):
    cold = threshold.measure({"nmos_rvt": kit_netlist()}, 25, VDD, build)["nmos_rvt"]
    hot = threshold.measure({"nmos_rvt": kit_netlist()}, TEMP_C, VDD, build)["nmos_rvt"]
    assert cold > hot


def test_supply_just_below_the_threshold_fails(build):
    measured = threshold.measure({"pmos_rvt": kit_netlist()}, TEMP_C, VDD, build)["pmos_rvt"]
    above = threshold.measure({"pmos_rvt": kit_netlist()}, TEMP_C, round(measured + 0.002, 3), build)["pmos_rvt"]
    assert above == pytest.approx(measured, abs=1e-6)
    with pytest.raises(bench.BenchError, match="measure"):
        threshold.measure({"pmos_rvt": kit_netlist()}, TEMP_C, round(measured - 0.002, 3), build)


def test_same_deck_never_runs_twice(build, monkeypatch):
    first = threshold.measure({"nmos_rvt": kit_netlist(), "pmos_rvt": kit_netlist()}, TEMP_C, VDD, build)

    def no_run(*arguments, **keywords):
        raise AssertionError("ngspice ran a cached deck")

    monkeypatch.setattr(ngspice, "run", no_run)
    assert threshold.measure({"pmos_rvt": kit_netlist(), "nmos_rvt": kit_netlist()}, TEMP_C, VDD, build) == first


def test_flavour_missing_from_the_kit_netlist(build):
    with pytest.raises(threshold.ThresholdError, match="no device of model nmos_sram"):
        threshold.measure({"nmos_sram": kit_netlist()}, TEMP_C, VDD, build)


def test_flavour_missing_from_the_model_card(build, tmp_path):
    path = tmp_path / "nokit.sp"
    path.write_text("M0 D G S B nmos_nokit L=2e-08 W=2.7e-08 nfin=1\n")
    with pytest.raises(bench.BenchError, match="nmos_nokit"):
        threshold.measure({"nmos_nokit": path}, TEMP_C, VDD, build)


@pytest.mark.parametrize("lines, message", [
    (["M0 D G S B nmos_rvt L=2e-08 W=8.1e-08 nfin=3", "M1 D G S B nmos_rvt L=2e-08 W=8.1e-08 nfin=2"], "differ"),
    (["M0 D G S B nmos_rvt L=2e-08 W=8.1e-08 nfin=3", "M1 D G S B nmos_rvt L=3e-08 W=8.1e-08 nfin=3"], "differ"),
    (["M0 D G S B nmos_rvt L=2e-08 nfin=3"], "lacks a numeric W, L or nfin"),
    (["M0 D G S B nmos_rvt L=2e-08 W=8.1e-08 nfin=three"], "lacks a numeric W, L or nfin"),
])
def test_garbled_geometry(tmp_path, lines, message):
    path = tmp_path / "garbled.sp"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(threshold.ThresholdError, match=message):
        threshold.geometry("nmos_rvt", path)


def test_missing_kit_netlist(tmp_path):
    with pytest.raises(threshold.ThresholdError, match="missing"):
        threshold.geometry("nmos_rvt", tmp_path / "absent.sp")
