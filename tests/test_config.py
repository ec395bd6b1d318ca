import re

import pytest

from nadir_load import config
from nadir_load.config import CONFIG, ConfigError

CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")


def edited(tmp_path, name, old, new):
    text = (CONFIG / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# REAL FILES

def test_real_corners_load():
    corners = config.load_corners()
    assert corners["typ_1p2V_3p3V_25C"].vddio == 3.3
    assert corners["typ_1p2V_1p8V_25C"].vddio == 1.8
    assert corners["fast_1p32V_1p98V_m40C"].temp == -40


def test_real_cells_load():
    cells = config.load_cells()
    assert set(CELLS) <= set(cells)
    arc = cells["sg13g2_IOPadOut16mA"].arcs[0]
    assert (arc.related, arc.pin, arc.timing_sense) == ("c2p", "pad", "positive_unate")


@pytest.mark.parametrize("name", CELLS)
def test_real_grids_load(name):
    grid = config.load_grid(name, "typ_1p2V_3p3V_25C", "c2p")
    assert grid.slew_ns[0] == 0.02 and grid.load_pf[-1] == 20.0


def test_real_refine_loads():
    refine = config.load_refine()
    assert (refine.relative, refine.absolute_ns, refine.max_points) == (0.02, 0.001, 12)


# BAD INPUT

def test_garbled_toml(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("[typ_1p2V_3p3V_25C\nvdd = \n")
    with pytest.raises(ConfigError, match="corners.toml"):
        config.load_corners(path)


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError, match="missing"):
        config.load_corners(tmp_path / "corners.toml")


def test_unknown_corner():
    with pytest.raises(ConfigError, match="unknown corner 'nocorner'"):
        config.corner("nocorner")


def test_unknown_cell():
    with pytest.raises(ConfigError, match="unknown cell 'sg13g2_nocell'"):
        config.cell("sg13g2_nocell")


def test_unknown_pin(pad16):
    with pytest.raises(ConfigError, match="no pin nopin"):
        pad16.rail_of("nopin")


def test_corner_missing_supply(tmp_path):
    path = edited(tmp_path, "corners.toml", "vddio = 3.3\n", "")
    with pytest.raises(ConfigError, match="missing vddio"):
        config.load_corners(path)


def test_arc_from_output(tmp_path):
    path = edited(tmp_path, "cells.toml", 'from = "c2p"', 'from = "pad"')
    with pytest.raises(ConfigError, match="not an input"):
        config.load_cells(path)


def test_arc_to_input(tmp_path):
    path = edited(tmp_path, "cells.toml", 'to = "pad"', 'to = "c2p"')
    with pytest.raises(ConfigError, match="not an output"):
        config.load_cells(path)


def test_unknown_timing_type(tmp_path):
    path = edited(tmp_path, "cells.toml", '"combinational"', '"rising_edge"')
    with pytest.raises(ConfigError, match="timing_type 'rising_edge'"):
        config.load_cells(path)


def test_unknown_timing_sense(tmp_path):
    path = edited(tmp_path, "cells.toml", '"positive_unate"', '"non_unate"')
    with pytest.raises(ConfigError, match="timing_sense 'non_unate'"):
        config.load_cells(path)


def test_unknown_rail(tmp_path):
    path = edited(tmp_path, "cells.toml", 'c2p = "core"', 'c2p = "analog"')
    with pytest.raises(ConfigError, match="rail 'analog'"):
        config.load_cells(path)


@pytest.mark.parametrize("axis", ["[0.1, 0.3, 0.3, 2.7, 8.0, 20.0]", "[0.1, 0.3, 0.9, 2.7, 20.0, 8.0]"])
def test_axis_not_rising(tmp_path, axis):
    path = edited(tmp_path, "grids.toml", "[0.1, 0.3, 0.9, 2.7, 8.0, 20.0]", axis)
    with pytest.raises(ConfigError, match="must rise"):
        config.load_grid("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p", path)


def test_axis_with_zero(tmp_path):
    path = edited(tmp_path, "grids.toml", "[0.02, 0.08,", "[0.0, 0.08,")
    with pytest.raises(ConfigError, match="positive"):
        config.load_grid("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p", path)


def test_unknown_axis(tmp_path):
    path = edited(tmp_path, "grids.toml", 'load = "board_load" }', 'load = "no_axis" }')
    with pytest.raises(ConfigError, match="unknown axis 'no_axis'"):
        config.load_grid("sg13g2_IOPadOut4mA", "typ_1p2V_3p3V_25C", "c2p", path)


def test_no_grid_for_corner():
    with pytest.raises(ConfigError, match="no grid"):
        config.load_grid("sg13g2_IOPadOut16mA", "slow_1p08V_1p62V_125C", "c2p")


@pytest.mark.parametrize("key", ["relative", "absolute_ns", "max_points"])
def test_refine_missing_key(tmp_path, key):
    text = re.sub(rf"^{key} = .*\n", "", (CONFIG / "grids.toml").read_text(), flags=re.MULTILINE)
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match=f"missing {key}"):
        config.load_refine(path)


# A TABLE'S OWN CAP ON POINTS

def test_real_grid_cap():
    assert config.load_grid("sg13g2_IOPadInOut4mA", "typ_1p2V_3p3V_25C", "pad").max_points == 14
    assert config.load_grid("sg13g2_IOPadInOut4mA", "typ_1p2V_3p3V_25C", "c2p").max_points == 0


@pytest.mark.parametrize("cap, message", [("10", "below the points its axes already have"),
                                          ("14.5", "is not a whole number"),
                                          ("true", "is not a whole number")])
def test_grid_cap_refused(tmp_path, cap, message):
    path = edited(tmp_path, "grids.toml", "max_points = 14 }", f"max_points = {cap} }}")
    with pytest.raises(ConfigError, match=message):
        config.load_grid("sg13g2_IOPadInOut4mA", "typ_1p2V_3p3V_25C", "pad", path)


def test_grid_cap_just_at_the_axis(tmp_path):
    # both axes hold 11 points, so 11 is the least cap
    path = edited(tmp_path, "grids.toml", "max_points = 14 }", "max_points = 11 }")
    assert config.load_grid("sg13g2_IOPadInOut4mA", "typ_1p2V_3p3V_25C", "pad", path).max_points == 11
