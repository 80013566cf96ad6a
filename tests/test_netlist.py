# Netlist reader and device size tests

from pathlib import Path

import pytest

from ifsense import kit
from ifsense.devices.sizes import SizeError, read_sizes
from ifsense.netlist.spice import NetlistError, parse_value, read

SMALL = Path(__file__).resolve().parent / "cases" / "small_cells.spice"
HEADER = "* garbled cell\n.subckt small_inv Y A VDD VSS\n"


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_small_netlist_reads():
    cells = read(SMALL)
    assert list(cells) == ["small_inv", "small_load"]
    inverter = cells["small_inv"]
    assert inverter.ports == ("Y", "A", "VDD", "VSS")
    nmos, pmos = inverter.devices
    assert (nmos.model, nmos.params["w"], nmos.params["l"]) == ("sg13_lv_nmos", pytest.approx(420e-9), pytest.approx(130e-9))

    # join the continued pMOS line
    assert (pmos.nets, pmos.line) == (("Y", "A", "VDD", "VDD"), 6)
    assert pmos.params == {"w": pytest.approx(1.48e-6), "l": pytest.approx(130e-9), "ng": 2, "m": 1}
    assert cells["small_load"].devices[1].params["r"] == pytest.approx(1e6)


def test_unit_suffixes():
    assert parse_value("1.48u") == pytest.approx(1.48e-6)
    assert parse_value("420.00n") == pytest.approx(4.2e-7)
    assert parse_value("1meg") == pytest.approx(1e6)
    assert parse_value("1m") == pytest.approx(1e-3)


@pytest.mark.parametrize("line", [
    "XN0 Y A VSS VSS sg13_lv_nmos w=",
    "XN0 Y A VSS VSS sg13_lv_nmos w=4x2n",
    "XN0 Y A VSS VSS sg13_lv_nmos w=420n VSS",
    "XN0",
])
def test_garbled_device_line_raises(tmp_path, line):
    path = write(tmp_path, HEADER + line + "\n.ends\n")
    with pytest.raises(NetlistError, match=f"{path}:3"):
        read(path)


def test_subckt_without_ends_raises(tmp_path):
    path = write(tmp_path, HEADER + "XN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\n")
    with pytest.raises(NetlistError, match=f"{path}.*small_inv has no .ends"):
        read(path)


def test_subckt_without_ends_names_its_line(tmp_path):
    path = write(tmp_path, HEADER + "XN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\n")
    with pytest.raises(NetlistError, match=f"{path}:2"):
        read(path)


def test_kit_cells_give_eleven_sizes():
    sizes = read_sizes(kit.CELLS)
    devices = sum(sum(cells.values()) for cells in sizes.values())
    print(f"{len(sizes)} sizes, {devices} devices in {len(kit.CELLS)} cells")
    assert (len(sizes), devices) == (11, 156)
    nmos = [f"n_w{w}_l130_ng1" for w in (420, 550, 640, 740)] + ["n_w1480_l130_ng2"]
    pmos = [f"p_w{w}_l130_ng1" for w in (420, 640, 840, 1000, 1120)] + ["p_w2240_l130_ng2"]
    assert sorted(size.key for size in sizes) == sorted(nmos + pmos)


def test_small_cell_sizes():
    sizes = read_sizes(["small_inv"], path=SMALL)
    assert {size.key: dict(cells) for size, cells in sizes.items()} == {
        "n_w420_l130_ng1": {"small_inv": 1},
        "p_w1480_l130_ng2": {"small_inv": 1},
    }


def test_missing_cell_raises():
    with pytest.raises(SizeError, match="no subcircuit sg13g2_nocell_1"):
        read_sizes(["small_inv", "sg13g2_nocell_1"], path=SMALL)


def test_unknown_model_raises():
    with pytest.raises(SizeError, match=f"{SMALL}:13: small_load device XR0 has unknown model rload"):
        read_sizes(["small_load"], path=SMALL)
