# Tests that the sign-off configuration judges what CI and the faults build

import fnmatch
import shlex
import subprocess
import tomllib

from ifsense import kit
from ifsense import sample
from ifsense.liberty import writer

CONFIG = kit.ROOT / "signoff" / "ifsense.toml"
FAULT_TARGETS = ("fault-build", "fault-constraints", "fault-liberty")


def config(criterion):
    data = tomllib.loads(CONFIG.read_text())
    merged = {"corner": data.get("corner", []), "rebuilt": data.get("rebuilt", []), "fault": []}
    for include in data["include"]:
        path = kit.ROOT / include.replace("$criterion", criterion)
        merged["fault"] += tomllib.loads(path.read_text()).get("fault", [])
    return merged


def libs(criterion, corner):
    entries = [entry for entry in config(criterion)["corner"] if entry["name"] == corner]
    assert len(entries) == 1, f"corner {corner} has {len(entries)} entries with a lib"
    return [pattern.replace("$criterion", criterion) for pattern in entries[0]["lib"]]


def fault_commands(fault, name):
    """The options of each ifsense command of that name in make's dry run of a fault's build."""
    words = shlex.split(fault["build"])
    assert words[:2] in (["make", target] for target in FAULT_TARGETS), f"unexpected fault build {fault['build']!r}"
    done = subprocess.run(["make", "-n", *words[1:]], cwd=kit.ROOT, capture_output=True, text=True, check=True)
    commands = [shlex.split(line) for line in done.stdout.splitlines()]
    return [command[command.index(name) + 1:] for command in commands if name in command]


def fault_outputs(fault):
    """The Liberty files that a fault's build writes."""
    outputs = []
    for options in fault_commands(fault, "liberty"):
        cells = [word for word in options if not word.startswith("-") and word in kit.CELLS]
        corner = options[options.index("--corner") + 1]
        criteria = [options[options.index("--criterion") + 1]] if "--criterion" in options else writer.CRITERIA
        outputs += [(criterion, corner, cell, writer.output(kit.ROOT / "build", criterion, corner, cell))
                    for cell in cells for criterion in criteria]
    return outputs


def test_each_fault_build_writes_a_file_that_the_pushout_run_judges():
    faults = config("pushout")["fault"]
    assert faults, "the pushout run plants no fault"
    sampled = set(sample.read().cells)
    for fault in faults:
        outputs = fault_outputs(fault)
        assert outputs, f"the build of {fault.get('patch')} writes no Liberty file"
        assert any(criterion == "pushout" for criterion, *_ in outputs), f"{fault['name']} writes no pushout file"
        for criterion, corner, cell, path in outputs:
            relative = str(path.relative_to(kit.ROOT))
            assert any(fnmatch.fnmatch(relative, pattern) for pattern in libs(criterion, corner)), relative
            assert (cell, corner) in sampled, f"{cell} at {corner} is not in the rebuilt sample"


def test_each_table_that_a_fault_searches_again_is_a_sampled_table():
    sampled = {(table.cell, table.corner, table.timing_type, table.edge) for table in sample.read().tables}
    searching = [fault for fault in config("pushout")["fault"] if "fault-constraints" in fault["build"]]
    assert searching, "no fault searches a table again"
    for fault in searching:
        found = fault_commands(fault, "constraints")
        assert found, f"the build of {fault['name']} searches nothing"
        for options in found:
            assert "--only" in options and "--edge" in options, f"{fault['name']} searches more than one table"
            assert "--sampled" in options, f"{fault['name']} searches more than the points of the sample"
            corner = options[options.index("--corner") + 1]
            timing_type, edge = options[options.index("--only") + 1], options[options.index("--edge") + 1]
            for cell in [word for word in options if word in kit.CELLS]:
                print(f"{fault['name']}: {cell} {corner} {timing_type} {edge}")
                assert (cell, corner, timing_type, edge) in sampled, \
                    f"{fault['name']} searches {cell} {timing_type} {edge} at {corner}, which the sample does not list"


def test_the_pass_fail_run_plants_no_fault():
    assert config("pass-fail")["fault"] == []


def test_each_sampled_file_is_compared_with_its_committed_copy_in_both_runs():
    for criterion in writer.CRITERIA:
        pairs = {(entry["committed"].replace("$criterion", criterion), entry["built"].replace("$criterion", criterion))
                 for entry in config(criterion)["rebuilt"]}
        expected = {(f"liberty/{criterion}/{corner}/{cell}.lib", f"build/lib/{criterion}/{corner}/{cell}.lib")
                    for cell, corner in sample.read().cells}
        assert pairs == expected


def test_every_corner_reads_the_five_cells_of_its_criterion():
    for criterion in writer.CRITERIA:
        for corner in kit.corners():
            assert libs(criterion, corner) == [f"build/lib/{criterion}/{corner}/*.lib"]


def test_a_garbled_sample_list_fails(tmp_path):
    path = tmp_path / "sample"
    path.write_text("sg13g2_dfrbpq_1 nokit\n")
    try:
        sample.read(path)
    except sample.SampleError as error:
        assert "nokit" in str(error)
    else:
        raise AssertionError("a sample line with an unknown corner was read")
