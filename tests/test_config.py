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


# CORNER NAMES

@pytest.mark.parametrize("old, new, message", [
    ("vddio = 3.3\n", "vddio = 1.8\n", r"vddio = 1.8 disagrees with the name, which gives 3.3"),
    ("vdd = 1.2\n", "vdd = 1.32\n", r"vdd = 1.32 disagrees with the name, which gives 1.2"),
    ("temp = 25\n", "temp = 27\n", r"temp = 27 disagrees with the name, which gives 25"),
    ('mos = "mos_tt"', 'mos = "mos_ss"', r"mos = 'mos_ss' disagrees with the name, which gives 'mos_tt'"),
])
def test_corner_disagrees_with_its_name(tmp_path, old, new, message):
    path = edited(tmp_path, "corners.toml", old, new)
    with pytest.raises(ConfigError, match=rf"\[typ_1p2V_3p3V_25C\]: {message}"):
        config.load_corners(path)


def test_reduced_supply_corner_given_nominal_vddio(tmp_path):
    text = (CONFIG / "corners.toml").read_text()
    block = text[text.index("[typ_1p2V_1p8V_25C]"):text.index("[slow_1p08V_1p62V_125C]")]
    path = tmp_path / "corners.toml"
    path.write_text(text.replace(block, block.replace("vddio = 1.8", "vddio = 3.3")))
    with pytest.raises(ConfigError, match=r"\[typ_1p2V_1p8V_25C\]: vddio = 3.3 disagrees"):
        config.load_corners(path)


def test_minus_temperature_read_from_name(tmp_path):
    text = (CONFIG / "corners.toml").read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace("temp = -40", "temp = 40"))
    with pytest.raises(ConfigError, match=r"temp = 40 disagrees with the name, which gives -40"):
        config.load_corners(path)


def test_corner_name_off_pattern(tmp_path):
    path = edited(tmp_path, "corners.toml", "[typ_1p2V_3p3V_25C]", "[nominal]")
    with pytest.raises(ConfigError, match=r"\[nominal\]: the name does not follow the kit's pattern"):
        config.load_corners(path)


def test_corner_supply_just_inside_its_name(tmp_path):
    path = edited(tmp_path, "corners.toml", "vddio = 3.3\n", "vddio = 3.3000000000001\n")
    assert config.load_corners(path)["typ_1p2V_3p3V_25C"].vddio == pytest.approx(3.3)


# AXIS UNITS

BOARD = "[0.1, 0.3, 0.9, 2.7, 8.0, 20.0]"
CORE = "[0.001, 0.004, 0.01, 0.02, 0.04, 0.07, 0.15, 0.3, 0.6, 1.2, 3.0]"
OUT16 = ("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p")
INPUT_PAD = ("sg13g2_IOPadIn", "typ_1p2V_3p3V_25C", "pad")


def test_load_axis_typed_in_femtofarad(tmp_path):
    path = edited(tmp_path, "grids.toml", BOARD, "[100, 300, 900, 2700, 8000, 20000]")
    with pytest.raises(ConfigError, match=r"load: 20000 pF is above 100 pF, past any real axis \(the kit's "
                                          r"largest load index is 30 pF .*\); the axis is read in pF"):
        config.load_grid(*OUT16, path)


def test_femtofarad_loads_below_the_old_bound(tmp_path):
    # the loads of the report that found the bound too loose: 10, 100 and 500 fF typed as pF
    path = edited(tmp_path, "grids.toml", BOARD, "[10, 100, 500]")
    with pytest.raises(ConfigError, match="500 pF is above 100 pF"):
        config.load_grid(*OUT16, path)


@pytest.mark.parametrize("old, cell, end", [(BOARD, OUT16, 100.0), (CORE, INPUT_PAD, 10.0)])
def test_load_axis_end_just_inside(tmp_path, old, cell, end):
    path = edited(tmp_path, "grids.toml", old, f"[0.1, 0.3, {end!r}]")
    assert config.load_grid(*cell, path).load_pf[-1] == end


@pytest.mark.parametrize("old, cell, end, message", [
    (BOARD, OUT16, 100.1, r"100.1 pF is above 100 pF, past any real axis \(the kit's largest load index"),
    (CORE, INPUT_PAD, 10.01, r"10.01 pF is above 10 pF, past any real axis \(the max_capacitance of p2c"),
])
def test_load_axis_end_just_past(tmp_path, old, cell, end, message):
    path = edited(tmp_path, "grids.toml", old, f"[0.1, 0.3, {end!r}]")
    with pytest.raises(ConfigError, match=message):
        config.load_grid(*cell, path)


def test_core_bound_on_a_board_figure(tmp_path):
    # 20 pF, a fair board load, is past the bound of a core load
    path = edited(tmp_path, "grids.toml", CORE, BOARD)
    with pytest.raises(ConfigError, match="20 pF is above 10 pF"):
        config.load_grid(*INPUT_PAD, path)


@pytest.mark.parametrize("name", ["pad_load", "load", "boardload"])
def test_load_axis_of_no_kind(tmp_path, name):
    path = edited(tmp_path, "grids.toml", "[axes.board_load]", f"[axes.{name}]")
    path.write_text(path.read_text().replace('load = "board_load"', f'load = "{name}"'))
    with pytest.raises(ConfigError, match=rf"load axis '{name}' must be named for its kind, board_... or core_..."):
        config.load_grid(*OUT16, path)


def test_slew_axis_typed_in_picoseconds(tmp_path):
    path = edited(tmp_path, "grids.toml", "[0.02, 0.08, 0.2, 0.45, 0.9, 1.6, 2.5]",
                  "[20, 80, 200, 450, 900, 1600, 2500]")
    with pytest.raises(ConfigError, match=r"slew: 2500 ns is above 100 ns, past any real axis \(the slowest pad "
                                          r"slew index is 10 ns\); the axis is read in ns"):
        config.load_grid("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p", path)


def test_slew_axis_end_just_inside_and_past(tmp_path):
    inside = edited(tmp_path, "grids.toml", "[0.02, 0.08, 0.2, 0.45, 0.9, 1.6, 2.5]", "[0.02, 0.08, 100.0]")
    assert config.load_grid("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p", inside).slew_ns[-1] == 100.0
    past = edited(tmp_path, "grids.toml", "[0.02, 0.08, 0.2, 0.45, 0.9, 1.6, 2.5]", "[0.02, 0.08, 100.1]")
    with pytest.raises(ConfigError, match="above 100 ns"):
        config.load_grid("sg13g2_IOPadOut16mA", "typ_1p2V_3p3V_25C", "c2p", past)


# REFINEMENT BOUNDS

@pytest.mark.parametrize("value", ["0", "1", "-3", "2.5", "true", '"12"'])
def test_refine_max_points_refused(tmp_path, value):
    path = edited(tmp_path, "grids.toml", "max_points = 12 ", f"max_points = {value} ")
    with pytest.raises(ConfigError, match=r"\[refine\]: max_points = .* must be a whole number, at least 2"):
        config.load_refine(path)


def test_refine_max_points_just_inside(tmp_path):
    path = edited(tmp_path, "grids.toml", "max_points = 12 ", "max_points = 2 ")
    assert config.load_refine(path).max_points == 2


@pytest.mark.parametrize("key, old", [("relative", "relative = 0.02 "), ("absolute_ns", "absolute_ns = 0.001")])
def test_refine_bound_zero(tmp_path, key, old):
    path = edited(tmp_path, "grids.toml", old, f"{key} = 0.0 ")
    with pytest.raises(ConfigError, match=rf"\[refine\]: {key} = 0 must be above 0"):
        config.load_refine(path)


# THE INPUT PAD

def test_input_pad_cell():
    cell = config.cell("sg13g2_IOPadIn")
    [arc] = cell.arcs
    assert (arc.related, arc.pin, arc.timing_type, arc.timing_sense) == ("pad", "p2c", "combinational",
                                                                         "positive_unate")
    assert cell.capacitance_pins() == ["pad"] and cell.held == {"pad": {}}
    assert cell.direction("pad") == "input" and cell.direction("p2c") == "output"


@pytest.mark.parametrize("corner", ["typ_1p2V_3p3V_25C", "typ_1p2V_1p8V_25C"])
def test_input_pad_axes(corner):
    grid = config.load_grid("sg13g2_IOPadIn", corner, "pad")
    assert (grid.slew_ns[0], grid.slew_ns[-1]) == (0.02, 10.0)
    assert grid.load_pf[0] == 0.001 and grid.load_pf[-1] >= 3.0


@pytest.mark.parametrize("axis", ["[0.02, 0.06, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.4, 2.2, 3.5, 10.0, 6.0]",
                                  "[0.02, 0.06, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.4, 2.2, 3.5, 3.5, 10.0]"])
def test_input_pad_slew_axis_not_rising(tmp_path, axis):
    path = edited(tmp_path, "grids.toml", "[0.02, 0.06, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.4, 2.2, 3.5, 6.0, 10.0]", axis)
    with pytest.raises(ConfigError, match=r"sg13g2_IOPadIn.typ_1p2V_3p3V_25C.pad slew: index values must rise"):
        config.load_grid("sg13g2_IOPadIn", "typ_1p2V_3p3V_25C", "pad", path)


def test_input_pad_arc_to_unknown_pin(tmp_path):
    path = edited(tmp_path, "cells.toml", '{ from = "pad", to = "p2c", timing_type = "combinational", '
                  'timing_sense = "positive_unate", drive_ohm = 700 }',
                  '{ from = "pad", to = "p2c_core", timing_type = "combinational", '
                  'timing_sense = "positive_unate", drive_ohm = 700 }')
    with pytest.raises(ConfigError, match=r"\[sg13g2_IOPadIn\]: arc to p2c_core, which is not an output"):
        config.load_cells(path)
