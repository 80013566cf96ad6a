# Kit cell and corner tests

import pytest

from ifsense import kit
from ifsense.netlist import spice


@pytest.fixture(scope="module")
def kit_cells():
    return list(spice.read(kit.cell_netlist()))


@pytest.mark.parametrize("reverse", [False, True])
def test_made_up_drive_resolves_to_nearest_sibling(kit_cells, reverse):
    cells = kit_cells[::-1] if reverse else kit_cells
    cell, note = kit.resolve_cell("sg13g2_dfrbp_7", cells)
    assert cell == "sg13g2_dfrbp_2"
    assert "sg13g2_dfrbp_7" in note and "sg13g2_dfrbp_2" in note


def test_kit_cell_resolves_to_itself(kit_cells):
    assert kit.resolve_cell("sg13g2_dfrbp_1", kit_cells) == ("sg13g2_dfrbp_1", None)


@pytest.mark.parametrize("cells", [
    ["sg13g2_buf_2", "sg13g2_buf_4"],
    ["sg13g2_buf_4", "sg13g2_buf_2"],
])
def test_tie_between_drives_ignores_kit_order(cells):
    # drive 3 sits one step from both; the weaker drive is taken
    cell, note = kit.resolve_cell("sg13g2_buf_3", cells)
    assert cell == "sg13g2_buf_2"
    assert "sg13g2_buf_3" in note


def test_made_up_kit_raises(kit_cells):
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.resolve_cell("nokit_dfrbp_1", kit_cells)


def test_unknown_family_raises(kit_cells):
    with pytest.raises(kit.KitError, match="no cell of family sg13g2_nofamily"):
        kit.resolve_cell("sg13g2_nofamily_1", kit_cells)


def test_corners_from_limits():
    corners = kit.corners(kit.LIMITS)
    print("corners:", ", ".join(f"{c.name} {c.vdd} V {c.temp} C" for c in corners.values()))
    assert list(corners) == ["tt", "ss", "ff"]
    assert corners["tt"] == kit.Corner("tt", "tt", 1.2, 25.0)
    assert corners["tt"].section == "mos_tt"


def test_missing_limits_raises(tmp_path):
    missing = tmp_path / "ifsense.limits.toml"
    with pytest.raises(kit.KitError, match="limits are missing"):
        kit.corners(missing)

    # a limits file written later is read, because a failure is not cached
    missing.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    assert list(kit.corners(missing)) == ["tt"]


def test_repeated_corner_raises(tmp_path):
    path = tmp_path / "ifsense.limits.toml"
    entry = '[[corner]]\nname = "tt"\nprocess = "{}"\nvdd = {}\ntemp = 25\n'
    path.write_text(entry.format("tt", 1.2) + entry.format("ss", 1.08))
    with pytest.raises(kit.KitError, match="tt"):
        kit.corners(path)
