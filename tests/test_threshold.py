import os
import subprocess

import numpy as np
import pytest

from conftest import CELL
from toage import bench, kit, ngspice, threshold

TEMP_C, VDD = 125, 0.7
# 500 nA times W/L, with the kit netlist's width per fin (W = 8.1e-08 at nfin = 3) and length: 27 nm and 20 nm.
CRITERION_A = 500e-9 * 27e-9 / 20e-9
# Both readings interpolate within a sweep step of at most 1 mV, far finer than this.
TOLERANCE_V = 0.001


def kit_netlist():
    return kit.netlist_file(CELL)


def swept_threshold(folder, model):
    """|Vth| read from a plain Id-Vg sweep of one fin: where |Id| first reaches the criterion, log-interpolated."""
    sign = -1 if model.startswith("pmos") else 1
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi()}\n")
    (folder / "sweep.sp").write_text(f"""* Id-Vg sweep of {model}
.include {kit.model_card("tt")}
.temp {TEMP_C}
Vdrain drain 0 {sign * 0.1}
Vgate gate 0 0
Ndevice drain gate 0 0 {model} L=20n nfin=1
.control
set num_threads=1
dc Vgate 0 {sign * VDD} {sign * 0.0005}
wrdata curve.txt abs(i(Vdrain))
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, check=True,
                   env={"PATH": os.environ["PATH"], "HOME": str(folder), "OMP_NUM_THREADS": "1"})
    gate, current = np.loadtxt(folder / "curve.txt", unpack=True)
    assert len(gate) == 1401
    above = int(np.argmax(current >= CRITERION_A))
    assert above > 0 and current[above] >= CRITERION_A
    low, high = np.log(current[above - 1]), np.log(current[above])
    share = (np.log(CRITERION_A) - low) / (high - low)
    return abs(gate[above - 1] + share * (gate[above] - gate[above - 1]))


def test_geometry_of_the_kit_flavours():
    assert threshold.geometry("nmos_rvt", kit_netlist()) == (27e-9, 20e-9)
    assert threshold.geometry("pmos_rvt", kit_netlist()) == (27e-9, 20e-9)


@pytest.mark.parametrize("model", ["nmos_rvt", "pmos_rvt"])
def test_threshold_against_an_id_vg_sweep(build, tmp_path, model):
    measured = threshold.measure({model: kit_netlist()}, TEMP_C, VDD, build)[model]
    swept = swept_threshold(tmp_path / "sweep", model)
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
