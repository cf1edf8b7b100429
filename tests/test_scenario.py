import dataclasses

import pytest

from conftest import REPOSITORY
from toage import scenario

SAMPLE = REPOSITORY / "scenarios" / "sample.toml"
CALIBRATION = REPOSITORY / "scenarios" / "calibration.toml"
CI = REPOSITORY / "scenarios" / "ci.toml"


def test_sample_and_ci_load():
    sample = scenario.load(SAMPLE)
    ci = scenario.load(CI)
    calibration = scenario.load(CALIBRATION)
    assert sample.cells == ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R",
                            "DFFHQNx1_ASAP7_75t_SL", "DHLx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R",
                            "DFFASRHQNx1_ASAP7_75t_R")
    assert calibration.cells == sample.cells[:2]
    assert ci.cells == ("DFFHQNx1_ASAP7_75t_R",)
    assert ci.corners() == ["tt_fresh", "tt_10y"]
    assert sample.workload.inputs == {"SE": {"level": 0}, "SI": {"toggle": 0.5}, "ENA": {"toggle": 0.5},
                                      "RESETN": {"pulse": 0.02}, "SETN": {"pulse": 0}}
    for other in (ci, calibration):
        assert dataclasses.replace(other.workload, inputs=sample.workload.inputs) == sample.workload
        assert other.model.prefactor == sample.model.prefactor
        assert other.model.calibration == sample.model.calibration
    assert ci.workload.clock_duty == 0.5
    assert ci.model.pbti_fraction == sample.model.pbti_fraction == 1.0
    assert set(sample.model.prefactor) == {"rd_h2", "rd_h", "jedec"}
    assert sample.constraint_slews == () and sample.refine
    assert ci.constraint_slews == (5.0, 40.0, 160.0, 320.0) and not ci.refine
    assert sample.constraint_related_slews == ()
    assert ci.constraint_related_slews == (5.0, 40.0, 80.0, 160.0, 320.0)
    assert (sample.view_slew_ps, sample.view_load_ff) == (ci.view_slew_ps, ci.view_load_ff) == (20.0, 2.88)


def test_a_scenario_may_name_the_views_point(tmp_path):
    (tmp_path / "calibration.toml").write_text(CALIBRATION.read_text())
    path = tmp_path / "views.toml"
    path.write_text(SAMPLE.read_text().replace("[model]\n", "[views]\nslew_ps = 40\nload_ff = 5.76\n\n[model]\n"))
    loaded = scenario.load(path)
    assert (loaded.view_slew_ps, loaded.view_load_ff) == (40.0, 5.76)


@pytest.mark.parametrize("old, new, message", [
    ("seed = 1\n", "", "missing seed"),
    ("seed = 1\n", "seed = 1\ncolour = 1\n", "unknown key colour"),
    ('nbti = "rd_h2"', 'nbti = "rd_x"', "nbti"),
    ('lifetimes = ["10y"]', 'lifetimes = ["10 years"]', "10 years"),
    ("data_toggle = 0.5", "data_toggle = 1.5", "data_toggle"),
    ("seed = 1\n", "seed = 1.5\n", "seed"),
    ("SE = {level = 0}", "SE = { probability = 0.5 }", "SE needs level"),
    ("[model]\n", "[constraints]\nslews_ps = [40, 5]\n\n[model]\n", "slews_ps must be two or more increasing"),
    ("[model]\n", "[constraints]\nslews_ps = [40]\n\n[model]\n", "slews_ps must be two or more increasing"),
    ("[model]\n", "[constraints]\nslews_ps = [5, \"40\"]\n\n[model]\n", "slews_ps must be two or more"),
    ("[model]\n", "[constraints]\nrelated_pin_slews_ps = [40, 40, 80]\n\n[model]\n",
     "related_pin_slews_ps must be two or more increasing"),
    ("[model]\n", "[constraints]\nrelated_pin_slews_ps = [80]\n\n[model]\n", "related_pin_slews_ps must be two"),
    ("[model]\n", "[constraints]\nrelated_pin_slews_ps = [5, true]\n\n[model]\n", "related_pin_slews_ps must be"),
    ("[model]\n", "[constraints]\nrelated_pin_slews_ps = \"80\"\n\n[model]\n", "related_pin_slews_ps must be"),
    ("[model]\n", "[constraints]\nrefine = 1\n\n[model]\n", "refine must be true or false"),
    ("[model]\n", "[constraints]\ngrid = 1\n\n[model]\n", "unknown key grid"),
    ("activation_energy_ev = 0.14", "activation_energy_ev = 0.15", "activation_energy_ev differs from that of"),
    ("[model]\n", "[views]\nslew_ps = 0\n\n[model]\n", "slew_ps = 0 lies outside"),
    ("[model]\n", "[views]\nload_ff = \"2.88\"\n\n[model]\n", "load_ff = '2.88' is not a number"),
    ("[model]\n", "[views]\nload = 2.88\n\n[model]\n", "unknown key load"),
])
def test_bad_scenario(tmp_path, old, new, message):
    text = SAMPLE.read_text()
    (tmp_path / "calibration.toml").write_text(CALIBRATION.read_text())
    assert text.count(old) == 1
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(scenario.ScenarioError, match=message):
        scenario.load(path)
