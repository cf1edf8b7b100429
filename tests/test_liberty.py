import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from toage import kitcell, liberty
from toage.liberty import DELAY_TABLES, merge_libraries, write_cell_library

KIT_DIRECTORY = Path("/opt/orfs/flow/platforms/asap7/lib/NLDM")
KIT = KIT_DIRECTORY / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
SLOW_KIT = KIT_DIRECTORY / "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
OTHER_CELL = "DFFHQNx2_ASAP7_75t_R"
ARC = ("QN", "CLK", "rising_edge", "")
REPOSITORY = Path(__file__).resolve().parents[1]


def made_up_tables(loads=7):
    """Tables whose corners all differ, each kind offset from the others."""
    index_2 = [0.72 * 2**step for step in range(loads)]
    grid = 10.0 + np.add.outer(np.arange(7) * 3.1, np.arange(loads) * 0.7)
    return {
        "index_1": [5, 10, 20, 40, 80, 160, 320],
        "index_2": index_2,
        "timing": {ARC: {kind: grid + 0.25 * offset for offset, kind in enumerate(DELAY_TABLES)}},
        "capacitance": {"CLK": {"rise": 0.41, "fall": 0.43}, "D": {"rise": 0.52, "fall": 0.5}},
    }


def write(path, cell=CELL, tables=None, kit=KIT, process="tt"):
    write_cell_library(kitcell.load(cell, process, kit), "toage_test", tables or made_up_tables(), path,
                       "made-up tables", date="test")


def cell_of(path, cell=CELL):
    return parse_liberty(Path(path).read_text()).get_group("cell", cell)


def names(group):
    """Names of the attributes, groups and group arguments under a group."""
    found = {attribute.name for attribute in group.attributes}
    for child in group.groups:
        found |= {child.group_name, *map(str, child.args)} | names(child)
    return found


def run_sta(tmp_path, library, cells):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n" + "".join(f"report_lib_cell {cell}\n" for cell in cells))
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output
    for cell in cells:
        assert f"Cell {cell}" in output


def run_yosys(library, count):
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "warning" not in output.lower(), output
    assert f"Imported {count} cell types" in output


def test_written_cell_keeps_kit_structure_only(tmp_path):
    path = tmp_path / "cell.lib"
    tables = made_up_tables()
    write(path, tables=tables)
    text = path.read_text()
    cell = cell_of(path)
    kit_cell = cell_of(KIT)

    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    kit_pins = {pin.args[0]: pin for pin in kit_cell.get_groups("pin")}
    assert pins.keys() == kit_pins.keys()
    for name, pin in pins.items():
        for attribute in ("direction", "function", "clock"):
            assert pin.get(attribute) == kit_pins[name].get(attribute)
    assert str(cell.get_group("ff")) == str(kit_cell.get_group("ff"))

    (timing,) = pins["QN"].get_groups("timing")
    kit_timing = kit_pins["QN"].get_groups("timing")[0]
    for attribute in ("related_pin", "timing_type", "timing_sense"):
        assert timing.get(attribute) == kit_timing.get(attribute)
    for kind in DELAY_TABLES:
        values = timing.get_group(kind).get_array("values")
        assert np.allclose(values, tables["timing"][ARC][kind], rtol=1e-6)
        assert not np.allclose(values, kit_timing.get_group(kind).get_array("values"))

    for name, expected in tables["capacitance"].items():
        assert pins[name]["rise_capacitance"] == expected["rise"]
        assert pins[name]["fall_capacitance"] == expected["fall"]
        assert pins[name]["capacitance"] == max(expected.values())
        assert pins[name]["capacitance"] != kit_pins[name]["capacitance"]
    kit_only = {
        "leakage_power",
        "internal_power",
        "rise_capacitance_range",
        "fall_capacitance_range",
        "driver_waveform_rise",
        "driver_waveform_fall",
        "normalized_driver_waveform",
        "waveform_template_name",
    }
    assert not kit_only & names(parse_liberty(text))
    assert 'comment : "made-up tables";' in text and 'date : "test";' in text


def test_tools_read_written_and_merged(tmp_path):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    merged = tmp_path / "merged.lib"
    write(first)
    write(second, cell=OTHER_CELL, tables=made_up_tables(loads=9))
    subprocess.run(
        [sys.executable, "-m", "toage.liberty", "merge", str(merged), "toage_merged", str(first), str(second)],
        cwd=REPOSITORY,
        check=True,
    )
    text = merged.read_text()
    assert "lu_table_template (delay_template_7x7)" in text
    assert "lu_table_template (delay_template_7x9)" in text
    assert "cell_rise (delay_template_7x9)" in second.read_text()

    run_sta(tmp_path, first, [CELL])
    run_yosys(first, 1)
    run_sta(tmp_path, merged, [CELL, OTHER_CELL])
    run_yosys(merged, 2)


def unknown_arc(tables):
    tables["timing"][("QN", "D", "rising_edge", "")] = tables["timing"][ARC]


def nan_value(tables):
    tables["timing"][ARC]["cell_fall"][3, 4] = np.nan


def negative_delay(tables):
    tables["timing"][ARC]["cell_rise"][0, 0] = -1.0


def wrong_shape(tables):
    tables["timing"][ARC]["rise_transition"] = tables["timing"][ARC]["rise_transition"][:, :6]


def missing_capacitance(tables):
    del tables["capacitance"]["D"]


@pytest.mark.parametrize("spoil", [unknown_arc, nan_value, negative_delay, wrong_shape, missing_capacitance])
def test_bad_tables_raise(tmp_path, spoil):
    tables = made_up_tables()
    spoil(tables)
    with pytest.raises(ValueError):
        write(tmp_path / "cell.lib", tables=tables)
    assert list(tmp_path.iterdir()) == []


def test_bad_kit_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        write(tmp_path / "cell.lib", kit=tmp_path / "nokit.lib")
    garbled = tmp_path / "nokit.lib"
    garbled.write_text(KIT.read_text()[:20000])
    with pytest.raises(ValueError):
        write(tmp_path / "cell.lib", kit=garbled)
    assert list(tmp_path.iterdir()) == [garbled]


@pytest.mark.parametrize("second_cell, second_kit, process", [(CELL, KIT, "tt"), (OTHER_CELL, SLOW_KIT, "ss")])
def test_bad_merge_raises(tmp_path, second_cell, second_kit, process):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write(first)
    write(second, cell=second_cell, kit=second_kit, process=process)
    with pytest.raises(ValueError):
        merge_libraries([first, second], "toage_merged", tmp_path / "merged.lib")
    assert sorted(tmp_path.iterdir()) == [first, second]


def with_constraints(tables, rows=(5.0, 40.0, 160.0, 320.0), columns=(5.0, 40.0, 160.0, 320.0)):
    """Setup and hold tables whose corners all differ, with negative entries, on their own axes."""
    grid = np.add.outer(np.arange(len(rows)) * 4.3, np.arange(len(columns)) * -2.9) - 3.0
    for offset, check in enumerate(("setup_rising", "hold_rising")):
        tables["timing"][("D", "CLK", check, "")] = {
            kind: {"index_1": list(rows), "index_2": list(columns), "values": grid + 0.5 * offset + 0.25 * number}
            for number, kind in enumerate(("rise_constraint", "fall_constraint"))}
    return tables


def test_constraint_tables_take_their_own_axes_and_template(tmp_path):
    path = tmp_path / "cell.lib"
    tables = with_constraints(made_up_tables())
    tables["timing"][("D", "CLK", "hold_rising", "")]["fall_constraint"]["index_1"] = [5.0, 22.5, 40.0, 320.0]
    write(path, tables=tables)
    library = parse_liberty(path.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert templates["constraint_template_4x4"]["variable_1"] == "constrained_pin_transition"
    assert templates["constraint_template_4x4"]["variable_2"] == "related_pin_transition"
    (pin,) = [pin for pin in cell_of(path).get_groups("pin") if pin.args[0] == "D"]
    groups = {timing["timing_type"]: timing for timing in pin.get_groups("timing")}
    assert set(groups) == {"setup_rising", "hold_rising"}
    for check, timing in groups.items():
        for kind in ("rise_constraint", "fall_constraint"):
            table = timing.get_group(kind)
            given = tables["timing"][("D", "CLK", check, "")][kind]
            assert str(table.args[0]) == "constraint_template_4x4"
            assert np.allclose(table.get_array("index_1").ravel(), given["index_1"])
            assert np.allclose(table.get_array("values"), given["values"], rtol=1e-6)
    assert np.any(groups["hold_rising"].get_group("rise_constraint").get_array("values") < 0)
    run_sta(tmp_path, path, [CELL])


@pytest.mark.parametrize("change, message", [
    (lambda table: table.update(values=np.zeros((3, 4))), r"has shape \(3, 4\), not \(4, 4\)"),
    (lambda table: table.pop("index_2"), "needs index_1, index_2 and values"),
    (lambda table: table.update(index_1=[5.0, 40.0, 40.0, 320.0]), "increasing"),
    (lambda table: table["values"].__setitem__((1, 1), np.nan), "NaN"),
])
def test_bad_constraint_table_fails(tmp_path, change, message):
    tables = with_constraints(made_up_tables())
    change(tables["timing"][("D", "CLK", "setup_rising", "")]["rise_constraint"])
    with pytest.raises(ValueError, match=message):
        write(tmp_path / "cell.lib", tables=tables)


def test_constraint_arc_needs_both_data_edges(tmp_path):
    tables = with_constraints(made_up_tables())
    del tables["timing"][("D", "CLK", "hold_rising", "")]["fall_constraint"]
    with pytest.raises(ValueError, match="needs tables"):
        write(tmp_path / "cell.lib", tables=tables)


SCAN = "SDFHx1_ASAP7_75t_R"


def scan_tables():
    """Every setup and hold group of the scan flop, each table with values of its own."""
    tables = made_up_tables()
    tables["capacitance"] |= {"SE": {"rise": 1.0, "fall": 1.1}, "SI": {"rise": 0.55, "fall": 0.56}}
    groups = [arc for arc in kitcell.read(SCAN, "tt").arcs if arc.key[2] in ("setup_rising", "hold_rising")]
    for number, arc in enumerate(groups):
        tables["timing"][arc.group] = constraint_tables(("rise_constraint", "fall_constraint"), number, 0.5)
    return tables


def constraint_tables(kinds, offset, step):
    """4 x 4 constraint tables whose corners all differ, each kind step above the one before."""
    slews = [5.0, 40.0, 160.0, 320.0]
    return {kind: {"index_1": slews, "index_2": slews,
                   "values": np.add.outer(np.arange(4) * 1.3, np.arange(4) * 0.4) + offset + step * side}
            for side, kind in enumerate(kinds)}


def read_back(path, cell, tables):
    """The written cell's tables, each of which must hold the values given."""
    read = liberty.cell_tables(path, cell)
    for group, kinds in tables["timing"].items():
        for kind, given in kinds.items():
            values = given if kind in DELAY_TABLES else given["values"]
            assert np.allclose(read[group + (kind,)][2], values, rtol=1e-6)
    return read


def test_each_when_group_is_written_with_its_own_tables(tmp_path):
    path = tmp_path / "scan.lib"
    tables = scan_tables()
    write(path, cell=SCAN, tables=tables)
    read = read_back(path, SCAN, tables)
    whens = {key[3] for key in read if key[:3] == ("SE", "CLK", "setup_rising")}
    assert whens == {"(D * !SI)", "(!D * SI)", ""}
    run_sta(tmp_path, path, [SCAN])


def test_a_group_whose_when_the_kit_lacks_fails(tmp_path):
    tables = scan_tables()
    tables["timing"][("D", "CLK", "setup_rising", "(SE * SI)")] = tables["timing"][("D", "CLK", "setup_rising", "")]
    with pytest.raises(ValueError, match=r"no timing group \('D', 'CLK', 'setup_rising', '\(SE \* SI\)'\)"):
        write(tmp_path / "scan.lib", cell=SCAN, tables=tables)


def test_table_names_spell_out_the_when():
    assert liberty.table_name(("SE", "CLK", "hold_rising", "(!D * SI)", "fall_constraint")) == \
        "SE_hold_rising_fall_constraint_when_not_D_and_SI"
    assert liberty.table_name(("QN", "CLK", "rising_edge", "", "cell_rise")) == "CLK_QN_cell_rise"


SET_RESET = "DFFASRHQNx1_ASAP7_75t_R"


def set_reset_tables():
    """Every delay, preset, clear, setup, hold, recovery and removal group of the set/reset flop that the benches
    build, each table with values of its own; the pulse-width and non_seq groups stay out."""
    tables = made_up_tables()
    tables["capacitance"] |= {"RESETN": {"rise": 0.7, "fall": 0.71}, "SETN": {"rise": 1.0, "fall": 1.01}}
    tables["timing"] = {}
    for number, arc in enumerate(kitcell.read(SET_RESET, "tt").arcs):
        grid = np.add.outer(np.arange(7) * 3.1, np.arange(7) * 0.7) + 10.0 + number
        if arc.key[2] in ("rising_edge", "preset", "clear"):
            tables["timing"][arc.group] = {kind: grid + 0.25 * side for side, kind in enumerate(arc.tables)}
        elif arc.key[2] in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising"):
            tables["timing"][arc.group] = constraint_tables(arc.tables, number - 20.0, 1.0)
    return tables


def test_the_set_reset_flop_keeps_its_preset_clear_recovery_and_removal_groups(tmp_path):
    path = tmp_path / "set_reset.lib"
    tables = set_reset_tables()
    write(path, cell=SET_RESET, tables=tables)
    read = read_back(path, SET_RESET, tables)
    assert {key[:4] for key in read} == set(tables["timing"])
    # SETN's fall clears QN and its rise with RESETN low presets it, each group with the kit's sense.
    written = {(arc.key, arc.when): arc for arc in liberty.kit_arcs(path, SET_RESET)}
    kit_arcs = {(arc.key, arc.when): arc for arc in kitcell.read(SET_RESET, "tt").arcs}
    for key, arc in written.items():
        assert arc.timing_sense == kit_arcs[key].timing_sense and list(arc.tables) == list(kit_arcs[key].tables)
    assert ("QN", "SETN", "clear") in {key for key, _ in written} and ("QN", "SETN", "preset") in {
        key for key, _ in written}
    run_sta(tmp_path, path, [SET_RESET])
    run_yosys(path, 1)
