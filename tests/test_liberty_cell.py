# Tests of the Liberty cell writer

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ifsense.liberty import cell

LIBRARY = "ifsense_test"


def arc(pin, related_pin, timing_type, timing_sense=None, when=None):
    return {"pin": pin, "related_pin": related_pin, "timing_type": timing_type,
            "timing_sense": timing_sense, "when": when}


def pin(direction, function=None, clock=False, clock_gate=None):
    return {"direction": direction, "function": function, "clock": clock, "clock_gate": clock_gate}


# identities given in the test

FLIP_FLOP = {
    "cell": "dfrbp_x",
    "area": 48.9888,
    "clock_gating_integrated_cell": None,
    "group": {"kind": "ff", "variables": ["IQ", "IQN"],
              "functions": {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B", "preset": "!SET_B",
                            "clear_preset_var1": "L", "clear_preset_var2": "H"}},
    "pins": {
        "Q": pin("output", "IQ"),
        "Q_N": pin("output", "IQN"),
        "CLK": pin("input", clock=True),
        "D": pin("input"),
        "RESET_B": pin("input"),
        "SET_B": pin("input"),
    },
    "arcs": [
        arc("Q", "CLK", "rising_edge", "non_unate"),
        arc("Q_N", "CLK", "rising_edge", "non_unate"),
        arc("Q", "RESET_B", "clear", "positive_unate"),
        arc("Q_N", "RESET_B", "preset", "negative_unate"),
        arc("Q", "SET_B", "preset", "negative_unate"),
        arc("Q_N", "SET_B", "clear", "positive_unate"),
        arc("D", "CLK", "setup_rising"),
        arc("D", "CLK", "hold_rising"),
    ],
}

SCAN_FLIP_FLOP = {
    "cell": "sdfrbp_x",
    "area": None,
    "clock_gating_integrated_cell": None,
    "group": {"kind": "ff", "variables": ["IQ", "IQN"],
              "functions": {"next_state": "SCE&SCD | !SCE&D", "clocked_on": "CLK", "clear": "!RESET_B"}},
    "pins": {
        "Q": pin("output", "IQ"),
        "CLK": pin("input", clock=True),
        "D": pin("input"),
        "SCD": pin("input"),
        "SCE": pin("input"),
        "RESET_B": pin("input"),
    },
    "arcs": [
        arc("Q", "CLK", "rising_edge", "non_unate"),
        arc("Q", "RESET_B", "clear", "positive_unate"),
        arc("D", "CLK", "setup_rising", when="!SCE"),
        arc("D", "CLK", "hold_rising", when="!SCE"),
        arc("SCD", "CLK", "setup_rising", when="SCE"),
        arc("SCE", "CLK", "setup_rising"),
    ],
}

LATCH = {
    "cell": "dlhrq_x",
    "area": 0.0,
    "clock_gating_integrated_cell": None,
    "group": {"kind": "latch", "variables": ["IQ", "IQN"],
              "functions": {"data_in": "D", "enable": "GATE", "clear": "!RESET_B"}},
    "pins": {
        "Q": pin("output", "IQ"),
        "D": pin("input"),
        "GATE": pin("input", clock=True),
        "RESET_B": pin("input"),
    },
    "arcs": [
        arc("Q", "D", "combinational", "positive_unate"),
        arc("Q", "GATE", "rising_edge", "non_unate"),
        arc("Q", "RESET_B", "clear", "positive_unate"),
        arc("D", "GATE", "setup_falling"),
        arc("D", "GATE", "hold_falling"),
    ],
}

CLOCK_GATE = {
    "cell": "lgcp_x",
    "area": 27.216,
    "clock_gating_integrated_cell": "latch_posedge_precontrol",
    "group": {"kind": "latch", "variables": ["IQ", "IQN"],
              "functions": {"enable": "!CLK", "data_in": "GATE | SCE"}},
    "pins": {
        "CLK": pin("input", clock=True, clock_gate="clock"),
        "GATE": pin("input", clock_gate="enable"),
        "SCE": pin("input", clock_gate="test"),
        "GCLK": pin("output", "CLK & IQ", clock_gate="out"),
    },
    "arcs": [
        arc("GATE", "CLK", "setup_rising"),
        arc("GATE", "CLK", "hold_rising"),
        arc("SCE", "CLK", "setup_rising"),
        arc("SCE", "CLK", "hold_rising"),
        arc("GCLK", "CLK", "combinational", "positive_unate"),
    ],
}

IDENTITIES = [FLIP_FLOP, SCAN_FLIP_FLOP, LATCH, CLOCK_GATE]

LATCH_TEXT = """\
cell (dlhrq_x) {
  area : 0;
  latch (IQ, IQN) {
    data_in : "D";
    enable : "GATE";
    clear : "!RESET_B";
  }
  pin (Q) {
    direction : output;
    function : "IQ";
    timing () {
      related_pin : "D";
      timing_type : combinational;
      timing_sense : positive_unate;
    }
    timing () {
      related_pin : "GATE";
      timing_type : rising_edge;
      timing_sense : non_unate;
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : clear;
      timing_sense : positive_unate;
    }
  }
  pin (D) {
    direction : input;
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
    }
    timing () {
      related_pin : "GATE";
      timing_type : hold_falling;
    }
  }
  pin (GATE) {
    direction : input;
    clock : true;
  }
  pin (RESET_B) {
    direction : input;
  }
}
"""

# Arcs as OpenSTA's report_lib_cell names them, once the timing groups carry tables
STA_ARCS = {
    "dfrbp_x": ["CLK -> Q Reg Clk to Q", "CLK -> Q_N Reg Clk to Q",
                "RESET_B -> Q Reg Set/Clr v -> v", "RESET_B -> Q_N Reg Set/Clr v -> ^",
                "SET_B -> Q Reg Set/Clr v -> ^", "SET_B -> Q_N Reg Set/Clr v -> v",
                "CLK -> D setup", "CLK -> D hold"],
    "sdfrbp_x": ["CLK -> Q Reg Clk to Q", "RESET_B -> Q Reg Set/Clr v -> v",
                 "CLK -> D setup when !SCE", "CLK -> D hold when !SCE", "CLK -> SCD setup when SCE",
                 "CLK -> SCE setup"],
    "dlhrq_x": ["D -> Q Latch D to Q", "GATE -> Q Latch En to Q", "RESET_B -> Q Reg Set/Clr v -> v",
                "GATE -> D setup", "GATE -> D hold"],
    "lgcp_x": ["CLK -> GATE setup", "CLK -> GATE hold", "CLK -> SCE setup", "CLK -> SCE hold",
               "CLK -> GCLK combinational"],
}

TOP_GATED = """\
module top(input clk, input en, input [3:0] d, output reg [3:0] q);
  always @(posedge clk) if (en) q <= d;
endmodule
"""

TOP_RESET = """\
module top2(input clk, input rst_n, input d, output reg q);
  always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else q <= d;
endmodule
"""


def run_tool(tool, arguments, folder):
    assert shutil.which(tool), f"{tool} is not on PATH"
    environment = dict(os.environ, TMPDIR="/tmp")
    print(f"running {tool} {' '.join(arguments)}")
    done = subprocess.run([tool, *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, output


def complaints(output):
    return [line for line in output.splitlines() if re.search(r"\b(Warning|Error|ERROR)\b", line)]


def scalar_tables(timing):
    if timing["timing_type"].startswith(("setup", "hold")):
        names = ["rise_constraint", "fall_constraint"]
    else:
        names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    lines = []
    for name in names:
        lines += [f"{name} (scalar) {{", '  values ("0.1");', "}"]
    return lines


def sta_arcs(output, name):
    report = output.split(f"Cell {name}\n", 1)[1].split("\nCell ", 1)[0]
    report = report.split("Timing arcs\n", 1)[1]

    # join each arc's pins, role and condition, with the edges of set and clear arcs only
    arcs = []
    for line in report.splitlines():
        text = line.strip()
        if not line.startswith("  "):
            if text:
                arcs.append(text)
        elif "->" not in text or "Set/Clr" in arcs[-1]:
            arcs[-1] += " " + text
    return arcs


def read_with_sta(path):
    script = path.with_suffix(".tcl")
    lines = [f"read_liberty {path.name}"]
    lines += [f"report_lib_cell {LIBRARY}/{identity['cell']}" for identity in IDENTITIES]
    script.write_text("\n".join(lines) + "\n")
    return run_tool("sta", ["-no_init", "-exit", script.name], path.parent)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("liberty")


@pytest.fixture(scope="module")
def library_path(folder):
    path = folder / f"{LIBRARY}.lib"
    text = cell.library_text(LIBRARY, [cell.cell_text(identity) for identity in IDENTITIES],
                             cell.minimal_header(1.2, 25))
    path.write_text(text)
    print(f"wrote {len(IDENTITIES)} cells without tables to {path}")
    return path


@pytest.fixture(scope="module")
def tabled_path(folder):
    path = folder / f"{LIBRARY}_tabled.lib"
    cells = [cell.cell_text(identity, timing_body=scalar_tables) for identity in IDENTITIES]
    path.write_text(cell.library_text(LIBRARY, cells, cell.minimal_header(1.2, 25, "table_lookup")))
    print(f"wrote {len(IDENTITIES)} cells with scalar tables to {path}")
    return path


# text of single cells

def test_latch_text_is_pinned():
    text = cell.cell_text(LATCH)
    print(text)
    assert text == LATCH_TEXT


def test_flip_flop_group_and_pins():
    text = cell.cell_text(FLIP_FLOP)
    print(text)
    assert "  area : 48.9888;\n" in text
    assert ("  ff (IQ, IQN) {\n"
            '    next_state : "D";\n'
            '    clocked_on : "CLK";\n'
            '    clear : "!RESET_B";\n'
            '    preset : "!SET_B";\n'
            "    clear_preset_var1 : L;\n"
            "    clear_preset_var2 : H;\n"
            "  }\n") in text
    assert '  pin (Q_N) {\n    direction : output;\n    function : "IQN";\n' in text
    assert text.count("timing () {") == 8
    assert text.index("pin (Q)") < text.index("pin (Q_N)") < text.index("pin (CLK)") < text.index("pin (D)")


def test_scan_flip_flop_quotes_next_state_and_when():
    text = cell.cell_text(SCAN_FLIP_FLOP)
    print(text)
    assert "  area : 0;\n" in text
    assert '    next_state : "SCE&SCD | !SCE&D";\n' in text
    assert ('      related_pin : "CLK";\n'
            "      timing_type : setup_rising;\n"
            '      when : "!SCE";\n'
            '      sdf_cond : "SCE == 1\'b0";\n'
            "    }\n") in text


def test_clock_gate_attributes():
    text = cell.cell_text(CLOCK_GATE)
    print(text)
    assert '  clock_gating_integrated_cell : "latch_posedge_precontrol";\n  latch (IQ, IQN) {\n' in text
    assert "  pin (CLK) {\n    direction : input;\n    clock : true;\n    clock_gate_clock_pin : true;\n" in text
    assert "    clock_gate_enable_pin : true;\n" in text
    assert "    clock_gate_test_pin : true;\n" in text
    assert '    clock_gate_out_pin : true;\n    function : "CLK & IQ";\n' in text
    assert "dont_use" not in text
    assert "statetable" not in text


def test_extra_pin_lines_and_timing_body():
    def body(arc):
        return ["cell_rise (scalar) {", '  values ("0.1");', "}"] if arc["timing_type"] == "rising_edge" else []

    text = cell.cell_text(LATCH, pin_lines={"D": ["capacitance : 0.002;"]}, timing_body=body)
    print(text)
    assert "  pin (D) {\n    direction : input;\n    capacitance : 0.002;\n    timing () {\n" in text
    assert ("      timing_sense : non_unate;\n"
            "      cell_rise (scalar) {\n"
            '        values ("0.1");\n'
            "      }\n"
            "    }\n") in text


def test_timing_group_alone_takes_a_body():
    lines = cell.timing_group(arc("Q", "CLK", "rising_edge", "non_unate", "D"), body=["cell_fall (scalar) {}"])
    print("\n".join(lines))
    assert lines == ["timing () {", '  related_pin : "CLK";', "  timing_type : rising_edge;",
                     "  timing_sense : non_unate;", '  when : "D";', '  sdf_cond : "D == 1\'b1";', "  cell_fall (scalar) {}",
                     "}"]


def test_arc_to_an_unknown_pin_is_refused():
    identity = dict(LATCH, arcs=[arc("Q", "CLK", "rising_edge", "non_unate")])
    with pytest.raises(ValueError, match="names no pin CLK of dlhrq_x"):
        cell.cell_text(identity)


def test_minimal_header_lines():
    header = cell.minimal_header(1.2, 25)
    print("\n".join(header))
    assert header[0] == "delay_model : generic_cmos;"
    assert cell.minimal_header(1.2, 25, "table_lookup")[0] == "delay_model : table_lookup;"
    assert "capacitive_load_unit (1, pf);" in header
    assert "nom_voltage : 1.2;" in header and "nom_temperature : 25;" in header
    for edge in ("rise", "fall"):
        assert f"input_threshold_pct_{edge} : 50;" in header
        assert f"output_threshold_pct_{edge} : 50;" in header
        assert f"slew_lower_threshold_pct_{edge} : 20;" in header
        assert f"slew_upper_threshold_pct_{edge} : 80;" in header
    assert header[-6:] == ["operating_conditions (nominal) {", "  process : 1;", "  voltage : 1.2;",
                           "  temperature : 25;", "}", "default_operating_conditions : nominal;"]


def test_library_wraps_header_and_cells():
    header = cell.minimal_header(1.2, 25)
    text = cell.library_text(LIBRARY, [cell.cell_text(LATCH)], header)
    print(text[:700])
    assert text.startswith(f"library ({LIBRARY}) {{\n  delay_model : generic_cmos;\n")
    assert "  operating_conditions (nominal) {\n    process : 1;\n    voltage : 1.2;\n    temperature : 25;\n  }\n" in text
    assert "  default_operating_conditions : nominal;\n\n  cell (dlhrq_x) {\n    area : 0;\n" in text
    assert text.endswith("  }\n}\n")


# OpenSTA

def test_opensta_reads_the_library_without_warnings(library_path):
    code, output = read_with_sta(library_path)
    assert code == 0
    assert complaints(output) == []

    # OpenSTA builds no clear or preset arc until the group holds a table
    for identity in IDENTITIES:
        name = identity["cell"]
        found = sta_arcs(output, name)
        expected = [text for text in STA_ARCS[name] if "Set/Clr" not in text]
        print(f"{name}: {found}")
        assert sorted(found) == sorted(expected)


def test_opensta_reads_every_arc_once_tables_are_added(tabled_path):
    code, output = read_with_sta(tabled_path)
    assert code == 0
    assert complaints(output) == []

    for identity in IDENTITIES:
        name = identity["cell"]
        found = sta_arcs(output, name)
        print(f"{name}: {found}")
        assert sorted(found) == sorted(STA_ARCS[name])


# Yosys

@pytest.mark.parametrize("option", ["", "-lib "])
@pytest.mark.parametrize("tabled", [False, True], ids=["bare", "tabled"])
def test_yosys_reads_the_library_without_warnings(library_path, tabled_path, option, tabled):
    path = tabled_path if tabled else library_path
    code, output = run_tool("yosys", ["-p", f"read_liberty {option}{path.name}"], path.parent)
    assert code == 0
    assert complaints(output) == []


def test_yosys_clockgate_picks_the_clock_gate(library_path):
    folder = library_path.parent
    (folder / "top.v").write_text(TOP_GATED)
    commands = (f"read_liberty -lib {library_path.name}; read_verilog top.v; proc; opt; "
                f"clockgate -liberty {library_path.name}; stat")
    code, output = run_tool("yosys", ["-p", commands], folder)
    assert code == 0
    assert complaints(output) == []
    assert "Selected rising edge ICG \\lgcp_x from Liberty file" in output
    assert "Converted 1 FFs." in output


def test_yosys_dfflibmap_maps_a_reset_flip_flop(library_path):
    folder = library_path.parent
    (folder / "top2.v").write_text(TOP_RESET)
    commands = f"read_verilog top2.v; synth -top top2; dfflibmap -liberty {library_path.name}; stat"
    code, output = run_tool("yosys", ["-p", commands], folder)
    assert code == 0
    assert complaints(output) == []

    # the $_DFF_PN0_ register is legalised to $_DFFSR_PNN_, with the preset tied off, to fit dfrbp_x
    assert re.search(r"mapped 1 \$_DFF\w*_ cells to \\dfrbp_x cells", output)


# the five kit cells as discovery describes them at switch level

KIT_CELLS = ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dlhrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"]


@pytest.fixture(scope="module")
def kit_library(folder):
    from ifsense.arcs import compare, discover
    from ifsense.netlist import spice

    fixture = Path(__file__).resolve().parent / "fixtures" / "sg13g2_cells.spice"
    subckts = spice.read(fixture)
    texts = []
    for name in KIT_CELLS:
        found, _, facts = discover.analyse(subckts[name], fixture)
        description, arcs, _ = discover.timing(found, facts)
        entry = discover.record(found, facts, [], None, fixture, description, arcs, [])
        texts.append(cell.cell_text(compare.identity(entry)))
    path = folder / "kit_cells.lib"
    path.write_text(cell.library_text("ifsense_kit_cells", texts, cell.minimal_header(1.2, 25)))
    print(f"wrote the discovered {', '.join(KIT_CELLS)} to {path}")
    return path


def test_tools_read_the_discovered_kit_cells(kit_library):
    script = kit_library.with_suffix(".tcl")
    script.write_text(f"read_liberty {kit_library.name}\n"
                      + "".join(f"report_lib_cell ifsense_kit_cells/{name}\n" for name in KIT_CELLS))
    code, output = run_tool("sta", ["-no_init", "-exit", script.name], kit_library.parent)
    assert code == 0 and complaints(output) == []
    arcs = sta_arcs(output, "sg13g2_sdfbbp_1")
    print(arcs)
    assert "CLK -> D setup" in arcs and not [arc for arc in arcs if "setup when" in arc or "hold when" in arc]
    assert [arc for arc in arcs if arc.startswith("CLK -> Q ") and "when SCE" in arc]
    for option in ("", "-lib "):
        code, output = run_tool("yosys", ["-p", f"read_liberty {option}{kit_library.name}"], kit_library.parent)
        assert code == 0 and complaints(output) == []


def test_yosys_maps_to_the_discovered_kit_cells(kit_library):
    folder = kit_library.parent
    (folder / "top.v").write_text(TOP_GATED)
    (folder / "top2.v").write_text(TOP_RESET)
    commands = (f"read_liberty -lib {kit_library.name}; read_verilog top.v; proc; opt; "
                f"clockgate -liberty {kit_library.name}; stat")
    code, output = run_tool("yosys", ["-p", commands], folder)
    assert code == 0 and complaints(output) == []
    assert "Selected rising edge ICG \\sg13g2_slgcp_1 from Liberty file" in output
    assert "Converted 1 FFs." in output
    commands = f"read_verilog top2.v; synth -top top2; dfflibmap -liberty {kit_library.name}; stat"
    code, output = run_tool("yosys", ["-p", commands], folder)
    assert code == 0 and complaints(output) == []
    assert re.search(r"mapped 1 \$_DFF\w*_ cells to \\sg13g2_dfrbpq_1 cells", output)


def test_yosys_stops_on_the_shipped_statetable_form(folder):
    from ifsense import kit

    # the reason of the miss:discovery:sg13g2_slgcp_1 row, shown by a run
    shipped = kit.shipped_liberty(kit.corner("tt"))
    code, output = run_tool("yosys", ["-p", f"read_liberty {shipped}"], folder)
    assert code != 0
    assert "Missing function on output int_GATE" in output
