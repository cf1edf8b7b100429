import re
import resource

import numpy as np
import pytest

from toage import ngspice

HEADER = """Title: made-up raw file
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
Binary:
"""
TIME = [0.0, 1e-12, 2e-12]
VOLTS = [0.0, 0.35, 0.7]


def raw_bytes(header=HEADER):
    return header.encode() + np.array([TIME, VOLTS]).T.astype("<f8").tobytes()


def test_results():
    log = "Circuit: deck\nresult delay:0:0 = 4.8e-11\nresult gap:0:0 = 1.396e-10\nother = 3\n"
    assert ngspice.results(log) == {"delay:0:0": 4.8e-11, "gap:0:0": 1.396e-10}


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_result_that_is_not_a_number(value):
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.results(f"result delay:0:0 = {value}\n")


def test_result_printed_twice():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.results("result gap:0:0 = 1e-10\nresult gap:0:0 = 1e-10\n")


def test_read_raw(tmp_path):
    path = tmp_path / "good.raw"
    path.write_bytes(raw_bytes())
    columns, time = ngspice.read_raw(path)
    assert list(time) == TIME
    assert list(columns["v(a)"]) == VOLTS


@pytest.mark.parametrize("data", [
    raw_bytes()[:-8],
    raw_bytes()[:-3],
    raw_bytes().replace(b"Binary:\n", b"Values:\n"),
    raw_bytes(HEADER.replace("No. Variables: 2", "No. Variables: 3")),
    raw_bytes(HEADER.replace("No. Points: 3", "No. Points: three")),
    bytes(range(256)),
], ids=["one value short", "part of a value short", "no binary marker", "variable count", "point count",
        "not a raw file"])
def test_read_raw_rejects_bad_file(tmp_path, data):
    path = tmp_path / "bad.raw"
    path.write_bytes(data)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_raw(tmp_path / "none.raw")


def capacitance_fields():
    return sorted(set(re.findall(r"@([A-Z0-9_]+)@", (ngspice.DECKS / "capacitance.sp").read_text())))


def test_render_fills_every_field():
    text = ngspice.render("capacitance.sp", {name: f"value_{name}" for name in capacitance_fields()})
    assert "@" not in text
    assert "value_PIN" in text


def test_render_rejects_a_missing_field():
    values = {name: "1" for name in capacitance_fields() if name != "SIDES"}
    with pytest.raises(KeyError, match="no value for SIDES"):
        ngspice.render("capacitance.sp", values)


def test_render_rejects_an_extra_field():
    values = {name: "1" for name in capacitance_fields()} | {"COLOUR": "1"}
    with pytest.raises(KeyError, match="no field COLOUR"):
        ngspice.render("capacitance.sp", values)


LADDER = """* an RC ladder stepped finely, about a second of one core
V1 a 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 1f
R2 b c 1k
C2 c 0 1f
.control
tran 0.05p 16n 0 0.05p
let points = length(time)
echo "result points:0 = $&points"
.endc
.end
"""


def test_cpu_time_and_points_agree_with_a_second_count(tmp_path):
    """The session's CPU time against the kernel's count for all reaped children, its points against ngspice's."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = ngspice.run(LADDER, tmp_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert session.cpu_seconds > 0.3
    assert session.cpu_seconds == pytest.approx(children, rel=0.02, abs=0.02)
    rows = int(re.search(r"No. of Data Rows : (\d+)", session.log).group(1))
    assert ngspice.results(session.log)["points:0"] == rows


def test_halted_transient_is_an_error(tmp_path):
    deck = LADDER.replace("tran 0.05p", "stop after 1000\ntran 0.05p")
    with pytest.raises(ngspice.LimitError) as failure:
        ngspice.run(deck, tmp_path)
    assert failure.value.limit == 1000
    assert failure.value.points == {"0": 1000.0}


def test_options_of_a_deck(tmp_path, monkeypatch):
    assert ngspice.options("clock_to_q.sp") == "chgtol=1e-18 rshunt=1e12 abstol=1e-10"
    (tmp_path / "none.sp").write_text("* a deck without options\n.end\n")
    (tmp_path / "two.sp").write_text("* two option lines\n.options abstol=1e-10\n.options chgtol=1e-18\n.end\n")
    monkeypatch.setattr(ngspice, "DECKS", tmp_path)
    for name in ("none.sp", "two.sp"):
        with pytest.raises(KeyError, match=name):
            ngspice.options(name)
