import pytest
from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.liberty.writer import WriterError, cell_lines, write_library

from conftest import HEADER, arc_record


def lines_for(cell, corner, arc, capacitances=None, max_capacitance=None, max_transition=None):
    limits = {"max_capacitance": {} if max_capacitance is None else {"pad": max_capacitance},
              "max_transition": {} if max_transition is None else {"c2p": max_transition}}
    return cell_lines(cell, corner, [arc], capacitances or {"c2p": (2.0, 2.2)}, 14400, limits)


# CHECKS

def test_axis_at_bound(pad16, typical):
    arc = arc_record(pad16.name, loads=(0.1, 2.0, 20.0))
    assert lines_for(pad16, typical, arc, max_capacitance=16.0)


def test_axis_just_below_bound(pad16, typical):
    arc = arc_record(pad16.name, loads=(0.1, 2.0, 19.99))
    with pytest.raises(WriterError, match="below 1.25 times max_capacitance 16"):
        lines_for(pad16, typical, arc, max_capacitance=16.0)


def test_table_short_of_a_row(pad16, typical):
    arc = arc_record(pad16.name)
    arc["tables"]["cell_fall"] = arc["tables"]["cell_fall"][:-1]
    with pytest.raises(WriterError, match="cell_fall does not match its axes"):
        lines_for(pad16, typical, arc)


def test_table_short_of_a_column(pad16, typical):
    arc = arc_record(pad16.name)
    arc["tables"]["rise_transition"][1] = arc["tables"]["rise_transition"][1][:-1]
    with pytest.raises(WriterError, match="rise_transition does not match its axes"):
        lines_for(pad16, typical, arc)


def test_missing_table(pad16, typical):
    arc = arc_record(pad16.name)
    del arc["tables"]["fall_transition"]
    with pytest.raises(WriterError, match="no fall_transition table"):
        lines_for(pad16, typical, arc)


def test_missing_input_capacitance(pad16, typical):
    with pytest.raises(WriterError, match="no capacitance measured for c2p"):
        lines_for(pad16, typical, arc_record(pad16.name), capacitances={"pad": (1.0, 1.0)})


# LIBRARY

@pytest.fixture
def library(tmp_path, pad16):
    corner = config.corner("typ_1p2V_1p8V_25C")
    group = lines_for(pad16, corner, arc_record(pad16.name))
    path = write_library(tmp_path / "lib" / f"{pad16.name}.lib", corner, HEADER, "written by the tests", [group])
    return parse_liberty(path.read_text())


def test_library_parses(library, pad16):
    assert library.args == ["nadir_io_typ_1p2V_1p8V_25C"]
    assert [cell.args for cell in library.get_groups("cell")] == [[pad16.name]]


def test_voltage_map_from_corner(library):
    assert ["iovdd", 1.8] in library.get_attributes("voltage_map")
    assert ["vdd", 1.2] in library.get_attributes("voltage_map")


def test_header_attributes(library):
    assert str(library["time_unit"]).strip('"') == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["slew_upper_threshold_pct_rise"] == 90


def test_pg_pins(library, pad16):
    cell = library.get_group("cell", pad16.name)
    pg_pins = {group.args[0]: group["pg_type"] for group in cell.get_groups("pg_pin")}
    assert pg_pins == {"vdd": "primary_power", "vss": "primary_ground",
                       "iovdd": "primary_power", "iovss": "primary_ground"}


def test_related_rails(library, pad16):
    cell = library.get_group("cell", pad16.name)
    rails = {pin.args[0]: (pin["related_power_pin"], pin["related_ground_pin"]) for pin in cell.get_groups("pin")}
    assert rails == {"c2p": ("vdd", "vss"), "pad": ("iovdd", "iovss")}


def test_pad_pin(library, pad16):
    cell = library.get_group("cell", pad16.name)
    assert cell.get_group("pin", "pad")["is_pad"] == "true"
    assert cell.get_group("pin", "c2p").get("is_pad") is None


def test_input_capacitance(library, pad16):
    pin = library.get_group("cell", pad16.name).get_group("pin", "c2p")
    assert (pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((2.1, 2.0, 2.2))


def test_timing_tables(library, pad16):
    timing = library.get_group("cell", pad16.name).get_group("pin", "pad").get_groups("timing")[0]
    assert str(timing["related_pin"]).strip('"') == "c2p"
    table = timing.get_group("cell_rise").get_array("values")
    assert table.shape == (2, 3) and table[1][2] == pytest.approx(2.5)
    assert list(timing.get_group("cell_rise").get_array("index_2")[0]) == [0.1, 2.0, 20.0]


# LIMITS

def test_limits_on_their_pins(pad16, typical):
    lines = lines_for(pad16, typical, arc_record(pad16.name), max_capacitance=4.2137, max_transition=2.5)
    text = "\n".join(lines)
    pad = text[text.index("pin (pad)"):]
    c2p = text[text.index("pin (c2p)"):text.index("pin (pad)")]
    assert "max_capacitance : 4.2137;" in pad and "max_capacitance" not in c2p
    assert "max_transition : 2.5;" in c2p and "max_transition" not in pad


def test_limit_on_the_wrong_pin(pad16, typical):
    with pytest.raises(WriterError, match="max_capacitance on c2p, which is not an output"):
        cell_lines(pad16, typical, [arc_record(pad16.name)], {"c2p": (2.0, 2.2)}, 14400,
                   {"max_capacitance": {"c2p": 1.0}})
    with pytest.raises(WriterError, match="max_transition on pad, which is not an input"):
        cell_lines(pad16, typical, [arc_record(pad16.name)], {"c2p": (2.0, 2.2)}, 14400,
                   {"max_transition": {"pad": 1.0}})


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "4.2", True])
def test_limit_not_a_positive_number(pad16, typical, value):
    with pytest.raises(WriterError, match="max_capacitance .* is not a positive number of pF"):
        lines_for(pad16, typical, arc_record(pad16.name), max_capacitance=value)


def test_limits_read_back(pad16, typical, tmp_path):
    from nadir_load.liberty.reader import read_cell
    group = lines_for(pad16, typical, arc_record(pad16.name), max_capacitance=4.2137, max_transition=2.5)
    path = write_library(tmp_path / "cell.lib", typical, HEADER, "written by the tests", [group])
    record = read_cell(path.read_text(), pad16.name, path)
    assert record["limits"] == {"max_capacitance": {"pad": 4.2137}, "max_transition": {"c2p": 2.5}}


# DESIGN-RULE DEFAULTS

def test_default_max_transition_in_the_header(pad16, typical, tmp_path):
    group = lines_for(pad16, typical, arc_record(pad16.name), max_capacitance=4.2)
    path = write_library(tmp_path / "cell.lib", typical, HEADER, "written by the tests", [group],
                         {"default_max_transition": 1.2})
    header = path.read_text().split("  cell (")[0]
    assert "  default_max_transition : 1.2;" in header.splitlines()


@pytest.mark.parametrize("defaults, message", [({"default_max_capacitance": 0.3}, "not a design-rule default"),
                                               ({"default_max_transition": 0.0}, "not a positive number"),
                                               ({"default_max_transition": "1.2"}, "not a positive number")])
def test_default_refused(pad16, typical, tmp_path, defaults, message):
    group = lines_for(pad16, typical, arc_record(pad16.name))
    with pytest.raises(WriterError, match=message):
        write_library(tmp_path / "cell.lib", typical, HEADER, "written by the tests", [group], defaults)
