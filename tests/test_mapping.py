# Tests of the Yosys mapping check

import os
import shutil
from pathlib import Path

import pytest

from ifsense import kit
from ifsense.checks import mapping
from ifsense.liberty import cell

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = Path(__file__).resolve().parent / "fixtures" / "sg13g2_cells.spice"

ASYNC_LOAD = """\
module load(input clk, input load_n, input v, input d, output reg q);
  always @(posedge clk or negedge load_n)
    if (!load_n) q <= v;
    else q <= d;
endmodule
"""

NEGEDGE_AND_SYNC_RESET = """\
module folded(input clk, input rst, input d, output reg qn, output reg qr);
  always @(negedge clk) qn <= d;
  always @(posedge clk) if (rst) qr <= 1'b0; else qr <= d;
endmodule
"""

BROKEN_DESIGN = "module broken(input a, output b);\n  assign b = a\nendmodule\n"

NO_REGISTER = """\
module and2(input a, input b, output y);
  assign y = a & b;
endmodule
"""


@pytest.fixture(scope="module")
def arcs_folder(tmp_path_factory):
    from ifsense.arcs import compare, discover
    from ifsense.netlist import spice

    # write the five cells as ifsense discover writes build/arcs/CELL.lib, without the ngspice confirmations
    folder = tmp_path_factory.mktemp("arcs")
    subckts = spice.read(FIXTURE)
    header = cell.minimal_header(kit.corner("tt").vdd, kit.corner("tt").temp)
    for name in kit.CELLS:
        found, _, facts = discover.analyse(subckts[name], FIXTURE)
        description, arcs, _ = discover.timing(found, facts)
        entry = discover.record(found, facts, [], None, FIXTURE, description, arcs, [])
        text = cell.library_text(f"ifsense_arcs_{name}", [cell.cell_text(compare.identity(entry))], header)
        (folder / f"{name}.lib").write_text(f"/* Arc identities of {name} without values, written by ifsense discover */\n{text}")
    print(f"wrote {', '.join(kit.CELLS)} to {folder}")
    return folder


def without(folder, tmp_path, name):
    """A copy of the library folder with one cell left out."""
    copy = tmp_path / f"without_{name}"
    copy.mkdir()
    for path in folder.glob("*.lib"):
        if path.stem != name:
            shutil.copy(path, copy / path.name)
    return copy


def report(result):
    for line in result.lines():
        print(line)
    print(result.verdict())


# the design and the five cells

def test_design_maps_onto_the_five_cells(arcs_folder):
    result = mapping.run([arcs_folder])
    report(result)
    assert result.passed
    assert result.verdict() == "mapping: pass"
    assert result.cells == sorted(kit.CELLS)
    assert result.unmapped == [] and result.ungated == [] and result.unknown == []
    assert result.registers == 8 and result.placed == 10

    # four enabled registers behind one clock gate, the rest on the reset flip-flop and the latch
    assert result.clock_gates == {"sg13g2_slgcp_1": 1}
    assert result.gated == 4
    assert result.mapped["sg13g2_slgcp_1"] == 1
    assert result.sources["sg13g2_dfrbpq_1"] == {"$_DFF_PN0_": result.mapped["sg13g2_dfrbpq_1"]}
    assert result.sources["sg13g2_dlhrq_1"] == {"$_DLATCH_PN0_": result.mapped["sg13g2_dlhrq_1"]}

    # dfflibmap takes no scan flip-flop, so the set-and-reset register is built from several cells
    assert len(result.emulated) == 1 and "(qs;" in result.emulated[0]
    assert "does not contain ff output 'IQ'" in " ".join(result.unused["sg13g2_sdfbbp_1"])
    assert set(result.unused) == {"sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"}


def test_command_line_on_a_folder(arcs_folder, capsys):
    code = mapping.main([str(arcs_folder)])
    output = capsys.readouterr().out
    print(output)
    lines = output.splitlines()
    assert code == 0
    assert lines[-1] == "mapping: pass"
    assert "mapped sg13g2_slgcp_1: 1 (clock gate of 4 registers)" in lines
    assert any(line.startswith("mapped sg13g2_dfrbpq_1: ") for line in lines)
    assert lines[0].startswith("mapping: 5 Liberty files: ")


def test_command_line_on_a_written_library(arcs_folder, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "lib" / "pushout" / "tt"
    folder.mkdir(parents=True)
    for path in arcs_folder.glob("*.lib"):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(mapping, "WRITTEN", tmp_path / "lib")
    code = mapping.main(["--criterion", "pushout", "--corner", "tt"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0 and output.splitlines()[-1] == "mapping: pass"

    # a written library must hold all five cells
    (folder / "sg13g2_dlhrq_1.lib").unlink()
    code = mapping.main(["--criterion", "pushout", "--corner", "tt"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert output.splitlines()[-1].startswith("mapping: FAIL ")
    assert "lacks sg13g2_dlhrq_1.lib" in output
    code = mapping.main(["--criterion", "pass-fail", "--corner", "tt"])
    assert code == 1 and "lacks sg13g2_dfrbp_2.lib" in capsys.readouterr().out


# registers that must be placed

def test_design_without_a_register_is_refused(arcs_folder, tmp_path, capsys):
    design = tmp_path / "and2.v"
    design.write_text(NO_REGISTER)
    with pytest.raises(mapping.MappingError, match="and2.v: module and2 holds no register after synth"):
        mapping.run([arcs_folder], design=design, top="and2")

    # one line of refusal and no verdict of pass
    code = mapping.main([str(arcs_folder), "--design", str(design), "--top", "and2"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 1
    assert [line for line in lines if "FAIL" in line or "pass" in line] == [lines[-1]]
    assert lines[-1] == "mapping: FAIL and2.v: module and2 holds no register after synth, so there is nothing to map"


def test_result_without_a_placed_register_fails():
    empty = mapping.Result(libraries=[], design=Path("and2.v"), top="and2")
    print(empty.verdict())
    assert not empty.passed
    assert empty.verdict() == "mapping: FAIL no register of the design was mapped onto a library cell"

    # a clock gate alone serves no register
    gate_only = mapping.Result(libraries=[], design=Path("mapping.v"), top="mapping", registers=4,
                               mapped={"sg13g2_slgcp_1": 1}, clock_gates={"sg13g2_slgcp_1": 1}, gated=4)
    print(gate_only.verdict())
    assert gate_only.placed == 0 and not gate_only.passed

    # one register on a flip-flop is enough
    placed = mapping.Result(libraries=[], design=Path("mapping.v"), top="mapping", registers=1,
                            mapped={"sg13g2_dfrbpq_1": 1})
    assert placed.passed and placed.verdict() == "mapping: pass"


def test_second_run_places_the_two_output_flip_flop(arcs_folder, tmp_path, capsys):
    # the second run of make test leaves out sg13g2_dfrbpq_1, which dfflibmap prefers
    folder = without(arcs_folder, tmp_path, "sg13g2_dfrbpq_1")
    result = mapping.run([folder], must_place=["sg13g2_dfrbp_2"])
    report(result)
    assert result.passed and result.unplaced == []
    assert result.mapped["sg13g2_dfrbp_2"] >= 1

    code = mapping.main(["--must-place", "sg13g2_dfrbp_2", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0 and lines[-1] == "mapping: pass"
    assert "mapping: the run must place sg13g2_dfrbp_2" in lines


def test_make_test_requires_the_two_output_flip_flop_in_its_second_run():
    # join the continued lines of the recipe, then take the mapping run that leaves sg13g2_dfrbpq_1 out
    text = (kit.ROOT / "Makefile").read_text().replace("\\\n", " ")
    runs = [line for line in text.splitlines() if "ifsense check mapping" in line]
    second = [line for line in runs if "grep -v sg13g2_dfrbpq_1" in line]
    print("\n".join(second))
    assert len(second) == 1
    assert "--must-place sg13g2_dfrbp_2 " in second[0].split("ifsense check mapping", 1)[1]


def test_cell_the_run_must_place_fails_when_left_unplaced(arcs_folder, capsys):
    # with all five cells dfflibmap takes sg13g2_dfrbpq_1 for every flip-flop
    result = mapping.run([arcs_folder], must_place=["sg13g2_dfrbp_2"])
    report(result)
    assert not result.passed
    assert result.unplaced == ["sg13g2_dfrbp_2"]
    assert result.unmapped == [] and result.ungated == [] and result.unknown == []
    assert result.verdict() == "mapping: FAIL 1 cell that the run must place left unplaced (sg13g2_dfrbp_2)"

    code = mapping.main([str(arcs_folder), "--must-place", "sg13g2_dfrbp_2"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 1
    assert "not placed: sg13g2_dfrbp_2, which the run must place" in lines
    assert lines[-1].startswith("mapping: FAIL 1 cell that the run must place left unplaced")


def test_cell_to_place_that_no_library_holds_fails(arcs_folder, capsys):
    with pytest.raises(mapping.MappingError, match="the run must place nokit_dfrbp_2, which no given library holds"):
        mapping.run([arcs_folder], must_place=["sg13g2_dfrbp_2", "nokit_dfrbp_2"])
    code = mapping.main([str(arcs_folder), "--must-place", "nokit_dfrbp_2"])
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert code == 1 and last == "mapping: FAIL the run must place nokit_dfrbp_2, which no given library holds"


# cells left unmapped

def test_async_load_flip_flop_is_left_unmapped(arcs_folder, tmp_path, capsys):
    design = tmp_path / "load.v"
    design.write_text(ASYNC_LOAD)
    result = mapping.run([arcs_folder], design=design, top="load")
    report(result)
    assert not result.passed
    assert len(result.unmapped) == 1
    assert result.unmapped[0].startswith("$_ALDFF_PN_ ") and "(q; load.v:" in result.unmapped[0]

    code = mapping.main([str(arcs_folder), "--design", str(design), "--top", "load"])
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert code == 1
    assert last.startswith("mapping: FAIL 1 cell left unmapped ($_ALDFF_PN_ ")


def test_negative_edge_and_sync_reset_flip_flops_map(arcs_folder, tmp_path):
    # dfflibmap inverts the clock and dfflegalize puts the synchronous reset into the data path
    design = tmp_path / "folded.v"
    design.write_text(NEGEDGE_AND_SYNC_RESET)
    result = mapping.run([arcs_folder], design=design, top="folded")
    report(result)
    assert result.passed
    assert result.mapped == {"sg13g2_dfrbpq_1": 2}


def test_latch_is_unmapped_without_the_latch_cell(arcs_folder, tmp_path, capsys):
    # dfflegalize stops on the first latch that no cell serves, so Yosys fails and the check names that latch
    folder = without(arcs_folder, tmp_path, "sg13g2_dlhrq_1")
    with pytest.raises(mapping.MappingError) as caught:
        mapping.run([folder])
    message = str(caught.value)
    print(message)
    assert message.startswith("yosys exited with 1: dfflibmap left $_DLATCH_PN0_ ")
    assert "(ql; mapping.v:" in message and "cannot be legalized" not in message
    assert message.endswith("unmapped: D latches with async set or reset are not supported")

    code = mapping.main([str(folder)])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == 1 and last == f"mapping: FAIL {message}"


def test_enable_is_not_gated_without_the_clock_gate(arcs_folder, tmp_path):
    result = mapping.run([without(arcs_folder, tmp_path, "sg13g2_slgcp_1")])
    report(result)
    assert not result.passed
    assert result.gated == 0 and result.clock_gates == {}
    assert sorted(text.split(" (")[1].split(";")[0] for text in result.ungated) == [f"r[{bit}]" for bit in range(4)]
    assert all(text.startswith("$_DFFE_PP_ ") for text in result.ungated)
    assert result.verdict().startswith("mapping: FAIL 4 registers whose enable was not gated ($_DFFE_PP_ ")


# bad Liberty files and designs

def test_missing_liberty_file_fails(arcs_folder, tmp_path, capsys):
    missing = tmp_path / "sg13g2_nothing.lib"
    with pytest.raises(mapping.MappingError, match=r"sg13g2_nothing.lib: no such Liberty file or folder"):
        mapping.run([arcs_folder / "sg13g2_dfrbpq_1.lib", missing])
    code = mapping.main([str(arcs_folder / "sg13g2_dfrbpq_1.lib"), str(missing)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert output.splitlines() == [f"mapping: FAIL {missing}: no such Liberty file or folder"]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="the folder holds no .lib file"):
        mapping.run([tmp_path])


def test_garbled_liberty_file_fails(arcs_folder, tmp_path, capsys):
    folder = tmp_path / "garbled"
    shutil.copytree(arcs_folder, folder)
    path = folder / "sg13g2_dlhrq_1.lib"
    text = path.read_text()
    path.write_text(text[:text.index("pin (Q)")])
    with pytest.raises(mapping.MappingError) as caught:
        mapping.run([folder])
    message = str(caught.value)
    print(message)
    assert "yosys exited with 1" in message
    assert f"while reading \"{path}\"" in message or f"while reading {path}" in message
    assert "Syntax error in liberty file" in message

    code = mapping.main([str(folder)])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == 1 and last.startswith("mapping: FAIL yosys exited with 1 while reading ")


def test_empty_liberty_file_fails(arcs_folder, tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(mapping.MappingError, match="No entries found in liberty file"):
        mapping.run([arcs_folder, empty])


def test_design_error_fails(arcs_folder, tmp_path):
    design = tmp_path / "broken.v"
    design.write_text(BROKEN_DESIGN)
    with pytest.raises(mapping.MappingError, match=r"yosys exited with 1: .*broken.v:3: ERROR: syntax error"):
        mapping.run([arcs_folder], design=design, top="broken")
    with pytest.raises(mapping.MappingError, match="no such design file"):
        mapping.run([arcs_folder], design=tmp_path / "none.v", top="broken")


# Yosys missing, failing or logging something else

def fake_yosys(folder, body):
    folder.mkdir(exist_ok=True)
    path = folder / "yosys"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return folder


def test_missing_yosys_fails(arcs_folder, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.run([arcs_folder])
    code = mapping.main([str(arcs_folder)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and output.splitlines()[-1] == "mapping: FAIL yosys is not on PATH"


def test_yosys_exit_status_fails(arcs_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", "echo 'out of luck' >&2\nexit 3\n")))
    with pytest.raises(mapping.MappingError, match="yosys exited with 3: out of luck"):
        mapping.run([arcs_folder])


def test_yosys_error_line_fails_despite_exit_zero(arcs_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", "echo 'ERROR: something broke'\nexit 0\n")))
    with pytest.raises(mapping.MappingError, match="yosys exited with 0: ERROR: something broke"):
        mapping.run([arcs_folder])


def test_log_without_counts_fails(arcs_folder, tmp_path, monkeypatch):
    real = shutil.which("yosys")
    assert real, "yosys is not on PATH"

    # the wrapper runs the real Yosys and then drops clockgate's count from the log given after -l
    body = f'"{real}" "$@" || exit $?\nsed -i "/^Converted [0-9]* FFs/d" "$3"\n'
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(mapping.MappingError, match="'Converted N FFs.' lines of clockgate, not one"):
        mapping.run([arcs_folder])


def test_log_that_disagrees_with_the_netlist_fails(arcs_folder, tmp_path, monkeypatch):
    real = shutil.which("yosys")
    assert real, "yosys is not on PATH"
    body = f'"{real}" "$@" || exit $?\nsed -i \'s/mapped \\([0-9]*\\) \\$_DLATCH/mapped 9\\1 $_DLATCH/\' "$3"\n'
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(mapping.MappingError, match="the Yosys log maps 92 cells to sg13g2_dlhrq_1 but the netlist holds 2"):
        mapping.run([arcs_folder])


def test_yosys_that_writes_no_netlist_fails(arcs_folder, tmp_path, monkeypatch):
    real = shutil.which("yosys")
    assert real, "yosys is not on PATH"

    # keep the real log but drop the netlists, as a Yosys without the JSON backend would
    body = f'"{real}" "$@" || exit $?\nrm -f gated.json mapped.json\n'
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(mapping.MappingError, match="the gated netlist written by Yosys can't be read"):
        mapping.run([arcs_folder])


def test_script_reads_every_file_and_maps_over_all(arcs_folder):
    files = mapping.liberty_files([arcs_folder])
    text = mapping.script(files, CASES / "mapping.v", "mapping", Path("gated.json"), Path("mapped.json"))
    print(text)
    lines = text.splitlines()
    assert lines[:5] == [f'read_liberty -lib "{path}"' for path in files]
    options = " ".join(f'-liberty "{path}"' for path in files)
    assert f"clockgate {options}" in lines
    assert f"debug dfflibmap {options}" in lines
    assert lines.index(f"clockgate {options}") < lines.index('write_json "gated.json"') < lines.index(f"debug dfflibmap {options}")
