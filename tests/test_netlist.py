import re

import pytest

from conftest import CASES, CELL
from toage import kit, netlist

INVERTER = CASES / "inverter.sp"


@pytest.fixture(scope="module")
def flop():
    return netlist.extract(CELL)


def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"^N?M\d+\s", line)]


def test_extract_kit_flop(flop):
    assert len(flop.devices) == 24
    lines = device_lines(flop.text)
    assert len(lines) == 24
    assert all(line.startswith("N") for line in lines)
    assert not re.search(r"(^|\s)W=", flop.text, re.IGNORECASE | re.MULTILINE)
    assert flop.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert f".subckt PM_{CELL}%CLK " in flop.text
    assert len(re.findall(rf"^\.subckt PM_{CELL}%", flop.text, re.MULTILINE)) > 10


def test_extract_joins_continuations_and_reads_nets():
    cell = netlist.extract("INVtest", INVERTER)
    assert [(device.name, device.polarity, device.nfin) for device in cell.devices] == [
        ("M0", "nmos", 1), ("M1", "pmos", 1)]
    assert cell.net_of("N_M1_g") == "A"
    assert "NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=1 $X=0.071 $Y=0.189" in cell.text


def test_aged_text(flop):
    shifts = {device.name: 0.001 * (index + 1) for index, device in enumerate(flop.devices)}
    text = netlist.aged_text(flop, shifts)
    sources = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("VAGE")}
    assert len(sources) == 24
    lines = {line.split()[0]: line.split() for line in device_lines(text)}
    for device in flop.devices:
        number = device.name[1:]
        _, aged, gate, dc, value = sources[f"VAGE{number}"]
        sign = 1 if device.polarity == "pmos" else -1
        assert (aged, gate, dc) == (f"{device.gate}_aged", device.gate, "DC")
        assert float(value) == pytest.approx(sign * shifts[device.name])
        assert lines[f"N{device.name}"][2] == aged


@pytest.mark.parametrize("change, message", [
    ({"drop": "M3"}, "no shift for M3"),
    ({"add": "M99"}, "unknown device M99"),
    ({"negative": "M3"}, "not a magnitude"),
])
def test_aged_text_rejects_bad_shifts(flop, change, message):
    shifts = {device.name: 0.0 for device in flop.devices}
    if "drop" in change:
        del shifts[change["drop"]]
    if "add" in change:
        shifts[change["add"]] = 0.0
    if "negative" in change:
        shifts[change["negative"]] = -0.001
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.aged_text(flop, shifts)


def test_missing_netlist(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.extract("INVtest", tmp_path / "none.sp")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.rindex(".ends")], "has no .ends"),
    (lambda text: text.replace("nmos_rvt", "nmos_fast"), "unknown model 'nmos_fast'"),
])
def test_garbled_netlist(tmp_path, edit, message):
    path = tmp_path / "garbled.sp"
    path.write_text(edit(INVERTER.read_text()))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.extract("INVtest", path)


def test_netlist_that_is_not_text(tmp_path):
    path = tmp_path / "binary.sp"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(netlist.NetlistError, match="not text"):
        netlist.extract("INVtest", path)


def test_unknown_cell():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.extract("NOSUCHx1_ASAP7_75t_R")


def test_cell_of_another_kit():
    with pytest.raises(kit.KitError, match="not an ASAP7"):
        netlist.extract("DFFHQNx1_nokit")
