import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import REPOSITORY
from toage import kitcell, liberty, netlist, verilog

CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLES = REPOSITORY / "liberty"


def write(tmp_path, corner="tt_fresh", text=None, slew=20.0, load=2.88):
    """The view of the base flop from the committed Liberty sample of a corner, or from the Liberty text given."""
    source = SAMPLES / f"toage_{corner}.lib"
    if text is not None:
        source = tmp_path / f"toage_{corner}.lib"
        source.write_text(text)
    out = tmp_path / "verilog" / corner / f"{CELL}.v"
    verilog.write_view(source, CELL, corner, out, slew, load)
    return source, out


def faults(tmp_path, view, source, corner="tt_fresh"):
    return verilog.check_view(view, source, CELL, corner, 20.0, 2.88)


def simulate(tmp_path, *sources):
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return compiled.stdout + compiled.stderr + run.stdout + run.stderr


def specify_values(view):
    return {str(form.text() if isinstance(form, verilog.ModulePath) else form.task + ":" + form.data.edge): values
            for form, values in verilog.read_view(view.read_text())[3]}


# Expressions

@pytest.mark.parametrize("text, expected", [
    ("!D", "~D"),
    ("(!CLK * D * SETN)", "(~CLK & D & SETN)"),
    ("(ENA) + (!ENA * SE)", "(ENA) | (~ENA & SE)"),
    ("CLK & IQ", "CLK & IQ"),
    ("A B'", "A & ~B"),
    ("(!D * !SE) + (SE * !SI)", "(~D & ~SE) | (SE & ~SI)"),
    ("A ^ 1", "A ^ 1'b1"),
])
def test_liberty_expressions_in_verilog(text, expected):
    assert verilog.expression(text) == expected


@pytest.mark.parametrize("text", ["(A * B", "A * ", "A $ B", "A)"])
def test_a_garbled_liberty_expression_fails(text):
    with pytest.raises(verilog.ViewError):
        verilog.expression(text)


# Writer

def test_every_arc_of_the_base_flop_has_its_statement(tmp_path):
    _, view = write(tmp_path)
    text = view.read_text()
    assert "// corner tt_fresh, slew 20 ps, load 2.88 fF" in text
    assert "module DFFHQNx1_ASAP7_75t_R (CLK, D, QN);" in text
    assert re.search(r"\(posedge CLK => \(QN \+: ~D\)\) = \([-\d.]+, [-\d.]+\);", text)
    assert len(re.findall(r"\$setuphold\(posedge CLK, (posedge|negedge) D, ", text)) == 2


def test_a_liberty_arc_with_no_specify_form_fails_the_writer(tmp_path):
    text = (SAMPLES / "toage_tt_fresh.lib").read_text().replace("timing_type : setup_rising;",
                                                                "timing_type : non_seq_setup_rising;")
    with pytest.raises(verilog.ViewError, match="no specify form for the non_seq_setup_rising group of D from CLK"):
        write(tmp_path, text=text)


def without_group(text, timing_type):
    start = text.rindex("timing () {", 0, text.index(f"timing_type : {timing_type};"))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:start] + text[end:]


SAMPLE_TEXT = (SAMPLES / "toage_tt_fresh.lib").read_text()


@pytest.mark.parametrize("text, expected", [
    # A library that leaves a setup table out (a listed miss) keeps its hold alone, with no made-up setup.
    (without_group(SAMPLE_TEXT, "setup_rising"), ["$hold(posedge CLK, posedge D", "$hold(posedge CLK, negedge D"]),
    (without_group(SAMPLE_TEXT, "hold_rising"), ["$setup(posedge D, posedge CLK", "$setup(negedge D, posedge CLK"]),
    # Recovery and removal name the asynchronous pin's edge first, as IEEE 1364 orders them.
    (SAMPLE_TEXT.replace("setup_rising", "recovery_rising").replace("hold_rising", "removal_rising"),
     ["$recrem(posedge D, posedge CLK", "$recrem(negedge D, posedge CLK"]),
    (without_group(SAMPLE_TEXT, "hold_rising").replace("setup_rising", "recovery_rising"),
     ["$recovery(posedge D, posedge CLK", "$recovery(negedge D, posedge CLK"]),
    (without_group(SAMPLE_TEXT, "setup_rising").replace("hold_rising", "removal_rising"),
     ["$removal(posedge D, posedge CLK", "$removal(negedge D, posedge CLK"]),
    # A pulse width's rise_constraint bounds the high pulse and its fall_constraint the low one.
    (SAMPLE_TEXT.replace("hold_rising", "min_pulse_width"),
     ["$width(posedge D", "$width(negedge D", "$setup(posedge D, posedge CLK", "$setup(negedge D, posedge CLK"]),
])
def test_a_check_names_its_events_in_the_order_of_its_task(tmp_path, text, expected):
    source, view = write(tmp_path, text=text)
    checks = [line.strip().rsplit(",", 1)[0] for line in view.read_text().splitlines() if line.strip().startswith("$")]
    checks = [check.rsplit(",", 1)[0] if check.startswith(("$recrem", "$setuphold")) else check for check in checks]
    assert checks == expected
    assert faults(tmp_path, view, source) == []


# Interpolation

TEMPLATES = """
library (toage_tt_fresh) {
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
  }
}
"""


def table(text):
    library = parse_liberty(TEMPLATES.replace("}\n}\n", "}\n  cell (x) { pin (y) { timing () {\n" + text
                                              + "\n  } } }\n}\n"))
    return library, library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].groups[0]


def test_a_table_is_interpolated_off_the_grid_in_both_axes_and_in_the_last_interval():
    # Corners all differ: value = 1 + 2 * row + 5 * column + row * column.
    library, constraint = table('rise_constraint (constraint_3x3) { index_1 ("5, 40, 160"); '
                                'index_2 ("5, 40, 160"); values ("1, 6, 11", "3, 10, 17", "5, 14, 23"); }')
    # 100 ps lies in the last interval of both axes, 0.5 of the way from 40 to 160.
    hand = 0.25 * (10 + 17 + 14 + 23)
    assert verilog.point_value(library, constraint, 100.0, 2.88) == pytest.approx(hand, abs=1e-9)
    # 20 ps lies 15/35 of the way from 5 to 40 on both axes.
    share = 15 / 35
    hand = (1 - share) ** 2 * 1 + share * (1 - share) * (3 + 6) + share ** 2 * 10
    assert verilog.point_value(library, constraint, 20.0, 2.88) == pytest.approx(hand, abs=1e-9)


def test_a_delay_table_takes_the_slew_and_the_load_by_its_template_variables():
    library, delay = table('cell_rise (delay_swapped) { index_1 ("1, 3"); index_2 ("10, 30"); '
                           'values ("100, 110", "120, 150"); }')
    # index_1 is the load: 2 fF lies halfway, and the slew of 15 ps lies a quarter of the way.
    hand = 0.75 * 0.5 * (100 + 120) + 0.25 * 0.5 * (110 + 150)
    assert verilog.point_value(library, delay, 15.0, 2.0) == pytest.approx(hand, abs=1e-9)


def test_a_table_of_one_axis_is_interpolated_along_it():
    library, width = table('rise_constraint (width_3) { index_1 ("5, 40, 160"); values ("30, 37, 61"); }')
    assert verilog.point_value(library, width, 100.0, 2.88) == pytest.approx(49.0, abs=1e-9)
    assert verilog.point_value(library, width, 200.0, 2.88) == pytest.approx(69.0, abs=1e-9)


def test_the_view_value_equals_the_table_worked_by_hand(tmp_path):
    source, view = write(tmp_path)
    text = source.read_text()
    values = specify_values(view)
    # Clock-to-QN rise at 20 ps and 2.88 fF is the table's entry at the third slew and the third load.
    rows = re.search(r'cell_rise \(delay_template_7x7\) \{.*?values \((.*?)\);', text, re.DOTALL).group(1)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', rows)]
    assert values["(posedge CLK => (QN +: ~D))"][0] == pytest.approx(rows[2][2], abs=0.0005)
    # Setup of a rising D at 20 ps on both pins lies 15/35 of the way from 5 to 40 ps on both axes.
    setup = re.search(r'timing_type : setup_rising;\s*rise_constraint \(\w+\) \{.*?values \((.*?)\);', text, re.DOTALL)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', setup.group(1))]
    share = 15 / 35
    hand = ((1 - share) ** 2 * rows[0][0] + share * (1 - share) * (rows[1][0] + rows[0][1])
            + share ** 2 * rows[1][1])
    assert values["setuphold:posedge"][0] == pytest.approx(hand, abs=0.0005)


# Views check

def test_the_written_view_passes_its_check(tmp_path):
    source, view = write(tmp_path)
    assert faults(tmp_path, view, source) == []


def test_a_view_with_an_arc_removed_fails(tmp_path):
    source, view = write(tmp_path)
    lines = view.read_text().splitlines()
    view.write_text("\n".join(line for line in lines if "negedge D" not in line) + "\n")
    found = faults(tmp_path, view, source)
    assert len(found) == 1 and "no specify statement for fall_constraint of D setup_rising from CLK, " \
        "fall_constraint of D hold_rising from CLK" in found[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_a_value_moved_by_one_ps_fails(tmp_path, sign):
    source, view = write(tmp_path)
    text = view.read_text()
    value = re.search(r"\(posedge CLK => \(QN \+: ~D\)\) = \(([-\d.]+),", text).group(1)
    view.write_text(text.replace(f"= ({value},", f"= ({float(value) + sign:.3f},"))
    found = faults(tmp_path, view, source)
    assert len(found) == 1 and "cell_rise of QN rising_edge from CLK" in found[0]


def test_a_value_just_within_the_tolerance_passes_and_one_just_past_it_fails(tmp_path):
    source, view = write(tmp_path)
    text = view.read_text()
    value = re.search(r"\(posedge CLK => \(QN \+: ~D\)\) = \(([-\d.]+),", text).group(1)
    table = verilog.point_value(liberty.read(source), _cell_rise(source), 20.0, 2.88)
    for moved, passes in ((table + 0.0095, True), (table + 0.0105, False), (table - 0.0105, False)):
        view.write_text(text.replace(f"= ({value},", f"= ({moved:.4f},"))
        assert (faults(tmp_path, view, source) == []) == passes, moved


def _cell_rise(source):
    library = liberty.read(source)
    timing = library.get_groups("cell", CELL)[0].get_groups("pin", "QN")[0].get_groups("timing")[0]
    return timing.get_groups("cell_rise")[0]


@pytest.mark.parametrize("old, new, message", [
    ("// corner tt_fresh,", "// corner tt_10y,", "names corner tt_10y, but the Liberty is of tt_fresh"),
    ("  endspecify", "    (D => QN) = (1.000, 2.000);\n  endspecify", "(D => QN) stands for no Liberty group"),
])
def test_a_view_with_another_corner_or_a_stray_statement_fails(tmp_path, old, new, message):
    source, view = write(tmp_path)
    view.write_text(view.read_text().replace(old, new))
    found = faults(tmp_path, view, source)
    assert len(found) == 1 and message in found[0]


def test_a_view_checked_against_another_corners_liberty_fails(tmp_path):
    _, view = write(tmp_path)
    found = verilog.check_view(view, SAMPLES / "toage_tt_10y.lib", CELL, "tt_fresh", 20.0, 2.88)
    assert any("is not that of DFFHQNx1_ASAP7_75t_R at tt_fresh" in fault for fault in found)


def test_a_view_at_another_point_than_the_scenarios_fails(tmp_path):
    source, view = write(tmp_path, slew=40.0)
    found = faults(tmp_path, view, source)
    assert len(found) == 1 and "not the scenario's 20 ps and 2.88 fF" in found[0]




def test_a_missing_view_fails(tmp_path):
    assert "the view is missing" in faults(tmp_path, tmp_path / "none.v", SAMPLES / "toage_tt_fresh.lib")[0]


@pytest.mark.parametrize("change", [
    ("// corner tt_fresh, slew 20 ps, load 2.88 fF\n", ""),
    ("$setuphold(posedge CLK, posedge D,", "$setuphold(posedge CLK posedge D"),
    ("(posedge CLK => (QN +: ~D))", "(posedge CLK => QN +: ~D"),
    ("  endspecify", ""),
])
def test_a_garbled_view_fails(tmp_path, change):
    source, view = write(tmp_path)
    view.write_text(view.read_text().replace(*change))
    with pytest.raises(verilog.ViewError):
        faults(tmp_path, view, source)


def test_icarus_compiles_the_views_and_a_garbled_one_fails(tmp_path):
    _, fresh = write(tmp_path)
    _, aged = write(tmp_path, "tt_10y")
    assert verilog.compile_views([fresh, aged], tmp_path) == []
    fresh.write_text(fresh.read_text().replace("endmodule", ""))
    assert len(verilog.compile_views([fresh], tmp_path)) == 1


# Simulation

BENCH = """`timescale 1ps/1fs
module bench;
  reg CLK = 0, D = 0;
  wire QN;
  realtime launched;
  DFFHQNx1_ASAP7_75t_R under_test (.CLK(CLK), .D(D), .QN(QN));
  initial begin
    #500 CLK = 1; #500 CLK = 0;
    #500 D = 1; #500 CLK = 1; launched = $realtime;
    @(QN) $display("fall %.4f", $realtime - launched);
    #500 CLK = 0; #500 D = 0; #500 CLK = 1; launched = $realtime;
    @(QN) $display("rise %.4f", $realtime - launched);
    #500 $finish;
  end
endmodule
"""


@pytest.mark.parametrize("corner", ["tt_fresh", "tt_10y"])
def test_icarus_clock_to_qn_equals_the_specify_value(tmp_path, corner):
    _, view = write(tmp_path, corner)
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    output = simulate(tmp_path, view, bench)
    measured = dict(re.findall(r"^(rise|fall) ([\d.]+)$", output, re.MULTILINE))
    rise, fall = specify_values(view)["(posedge CLK => (QN +: ~D))"]
    assert float(measured["rise"]) == pytest.approx(rise, abs=1e-4)
    assert float(measured["fall"]) == pytest.approx(fall, abs=1e-4)
    assert rise != fall


def setup_bench(offset):
    """D rises offset ps before the rising clock edge."""
    return f"""`timescale 1ps/1fs
module bench;
  reg CLK = 0, D = 0;
  wire QN;
  DFFHQNx1_ASAP7_75t_R under_test (.CLK(CLK), .D(D), .QN(QN));
  initial begin
    #500 CLK = 1; #500 CLK = 0;
    #{1000 - offset:.3f} D = 1; #{offset:.3f} CLK = 1;
    #500 $finish;
  end
endmodule
"""


# Icarus Verilog 13 compiles the timing checks but does not run them.
@pytest.mark.xfail(strict=True, reason="a listed miss, plan:tool:icarus_timing_checks")
def test_a_data_edge_inside_the_setup_window_raises_the_simulators_violation(tmp_path):
    _, view = write(tmp_path, "tt_10y")
    setup = specify_values(view)["setuphold:posedge"][0]
    assert setup > 2
    outputs = {}
    for name, offset in (("inside", setup / 2), ("outside", setup + 10)):
        bench = tmp_path / f"{name}.v"
        bench.write_text(setup_bench(offset))
        outputs[name] = simulate(tmp_path, view, bench).lower()
    assert "setuphold" not in outputs["outside"] and "violation" not in outputs["outside"]
    assert "setuphold" in outputs["inside"] and "violation" in outputs["inside"]


# Function

def function_module(cell):
    """A module of the cell's ports and the function that the writer takes from the kit's structure, with no
    specify block."""
    kit = kitcell.read(cell, "tt")
    ports = [port for port in netlist.extract(cell).ports if port not in netlist.SUPPLIES]
    pins = {port: kit.pins[port] for port in ports}
    lines = [f"module {cell} ({', '.join(ports)});"]
    lines += [f"  {pins[port]} {port};" for port in ports]
    lines += verilog.function_lines(kit.state, pins, kit.functions) + ["endmodule"]
    return "\n".join(lines) + "\n"


def run_steps(tmp_path, cell, connections, steps, output):
    """Apply each step's input levels 100 ps apart and print the output after each."""
    lines = ["`timescale 1ps/1fs", "module bench;"]
    lines += [f"  reg {pin} = 1'b{level};" for pin, level in steps[0].items()]
    lines += [f"  wire {output};", f"  {cell} under_test ({connections});", "  initial begin"]
    for step in steps:
        lines.append("    " + " ".join(f"{pin} = 1'b{level};" for pin, level in step.items()) + " #100;")
        lines.append(f'    $display("%b", {output});')
    lines += ["  end", "endmodule"]
    (tmp_path / "cell.v").write_text(function_module(cell))
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    return re.findall(r"^([01xz])$", simulate(tmp_path, tmp_path / "cell.v", tmp_path / "bench.v"), re.MULTILINE)


def test_the_set_reset_flop_clears_presets_and_resolves_both_as_its_liberty_says(tmp_path):
    # SETN low clears IQN (QN low), RESETN low presets it, and both low give clear_preset_var1, L.
    steps = [dict(CLK=0, D=1, SETN=0, RESETN=1), dict(CLK=0, D=1, SETN=1, RESETN=0),
             dict(CLK=0, D=1, SETN=0, RESETN=0), dict(CLK=0, D=1, SETN=1, RESETN=0),
             dict(CLK=0, D=1, SETN=1, RESETN=1), dict(CLK=1, D=1, SETN=1, RESETN=1),
             dict(CLK=0, D=0, SETN=0, RESETN=1), dict(CLK=1, D=0, SETN=0, RESETN=1)]
    seen = run_steps(tmp_path, "DFFASRHQNx1_ASAP7_75t_R", ".CLK(CLK), .D(D), .RESETN(RESETN), .SETN(SETN), .QN(QN)",
                     steps, "QN")
    assert seen == ["0", "1", "0", "1", "1", "0", "0", "0"]


def test_the_latch_is_transparent_while_its_clock_is_high(tmp_path):
    steps = [dict(CLK=1, D=1), dict(CLK=1, D=0), dict(CLK=0, D=0), dict(CLK=0, D=1), dict(CLK=1, D=1)]
    seen = run_steps(tmp_path, "DHLx2_ASAP7_75t_R", ".CLK(CLK), .D(D), .Q(Q)", steps, "Q")
    assert seen == ["1", "0", "0", "0", "1"]


def test_the_clock_gate_passes_the_clock_only_when_enabled_before_it_rises(tmp_path):
    steps = [dict(CLK=0, ENA=0, SE=0), dict(CLK=1, ENA=0, SE=0), dict(CLK=0, ENA=1, SE=0),
             dict(CLK=1, ENA=1, SE=0), dict(CLK=1, ENA=0, SE=0), dict(CLK=0, ENA=0, SE=0),
             dict(CLK=0, ENA=0, SE=1), dict(CLK=1, ENA=0, SE=1)]
    seen = run_steps(tmp_path, "ICGx1_ASAP7_75t_R", ".CLK(CLK), .ENA(ENA), .SE(SE), .GCLK(GCLK)", steps, "GCLK")
    assert seen == ["0", "0", "0", "1", "1", "0", "0", "1"]


def test_a_statetable_symbol_with_no_verilog_form_fails():
    state = {"kind": "statetable", "variables": ["CLK ENA", "IQ"], "table": "R L : - : L, F H : - : H"}
    with pytest.raises(verilog.ViewError, match="statetable symbol 'R'"):
        verilog.function_lines(state, {}, {})


def test_a_master_slave_flop_fails():
    state = {"kind": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "clocked_on_also": "!CLK",
             "next_state": "D"}
    with pytest.raises(verilog.ViewError, match="clocked_on_also"):
        verilog.function_lines(state, {}, {})

