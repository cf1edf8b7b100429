import pytest

from conftest import REPOSITORY
from toage import scenario

SAMPLE = REPOSITORY / "scenarios" / "sample.toml"
CI = REPOSITORY / "scenarios" / "ci.toml"


def test_sample_and_ci_load():
    sample = scenario.load(SAMPLE)
    ci = scenario.load(CI)
    assert sample.cells == ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R")
    assert ci.cells == ("DFFHQNx1_ASAP7_75t_R",)
    assert ci.corners() == ["tt_fresh", "tt_10y"]
    assert ci.workload.clock_duty == 0.3
    assert ci.model.prefactor == sample.model.prefactor
    assert ci.model.calibration == sample.model.calibration
    assert set(sample.model.prefactor) == {"rd_h2", "rd_h"}


@pytest.mark.parametrize("old, new, message", [
    ("seed = 1\n", "", "missing seed"),
    ("seed = 1\n", "seed = 1\ncolour = 1\n", "unknown key colour"),
    ('nbti = "rd_h2"', 'nbti = "rd_x"', "nbti"),
    ('lifetimes = ["10y"]', 'lifetimes = ["10 years"]', "10 years"),
    ("data_toggle = 0.1", "data_toggle = 1.5", "data_toggle"),
    ("seed = 1\n", "seed = 1.5\n", "seed"),
    ("[model]\n", "[workload.inputs]\nSE = { probability = 0.5 }\n\n[model]\n", "SE needs level"),
])
def test_bad_scenario(tmp_path, old, new, message):
    text = SAMPLE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(scenario.ScenarioError, match=message):
        scenario.load(path)
