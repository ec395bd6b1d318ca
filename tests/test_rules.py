import pytest

from nadir_load.config import CONFIG, ConfigError
from nadir_load.limits.rules import load_rules, transition_ns

ROW = '''[[transition]]
library = "sg13g2_io"
pin = "pad"
value = 1.2
unit = "ns"
source = "sg13g2_io Liberty library of the IHP SG13G2 kit, library header, default_max_transition"
'''


def written(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_committed_rules():
    rules = load_rules()
    assert transition_ns("pad", rules) == 1.2 and transition_ns("p2c", rules) == 1.2
    transition = [rule for rule in rules if rule.kind == "transition"]
    assert all(rule.unit == "ns" and "default_max_transition" in rule.source for rule in transition)


def test_toggle_rate():
    from nadir_load.limits.rules import toggle_rate_hz
    assert toggle_rate_hz(load_rules()) == 50e6


@pytest.mark.parametrize("table, message", [
    ('[toggle]\nvalue = 50\nunit = "MHz"\n', "toggle.. row 1: no source"),
    ('[toggle]\nvalue = 50\nunit = "Mbit"\nsource = "x"\n', "unknown unit 'Mbit'"),
    ('[toggle]\nvalue = 50\nunit = "ns"\nsource = "x"\n', "unit ns is a time, not a rate"),
    ('[[toggle]]\nvalue = 50\nunit = "MHz"\nsource = "x"\n', "toggle must be one"),
])
def test_bad_toggle_rate(tmp_path, table, message):
    with pytest.raises(ConfigError, match=message):
        load_rules(written(tmp_path, table))


def test_no_toggle_rate(tmp_path):
    from nadir_load.limits.rules import toggle_rate_hz
    with pytest.raises(ConfigError, match="no .toggle. rate"):
        toggle_rate_hz(load_rules(written(tmp_path, ROW)))


def test_picoseconds_converted(tmp_path):
    rules = load_rules(written(tmp_path, ROW.replace("value = 1.2", "value = 1200").replace('"ns"', '"ps"')))
    assert transition_ns("pad", rules) == pytest.approx(1.2)
    assert (rules[0].written, rules[0].unit) == (1200.0, "ps")


@pytest.mark.parametrize("line, message", [
    ('unit = "ns"\n', r"row 1: no unit"),
    ('source = "sg13g2_io Liberty library of the IHP SG13G2 kit, library header, default_max_transition"\n',
     r"row 1: no source"),
    ("value = 1.2\n", r"row 1: no value"),
    ('pin = "pad"\n', r"row 1: no pin"),
    ('library = "sg13g2_io"\n', r"row 1: no library"),
])
def test_row_missing_a_key(tmp_path, line, message):
    with pytest.raises(ConfigError, match=rf"limits.toml: \[\[transition\]\] {message}"):
        load_rules(written(tmp_path, ROW.replace(line, "")))


@pytest.mark.parametrize("unit, message", [("nsec", "unknown unit 'nsec'"), ("NS", "unknown unit 'NS'"),
                                           ("", "unknown unit ''")])
def test_unknown_unit(tmp_path, unit, message):
    with pytest.raises(ConfigError, match=message):
        load_rules(written(tmp_path, ROW.replace('unit = "ns"', f'unit = "{unit}"')))


@pytest.mark.parametrize("source", ['""', '"   "', "3"])
def test_empty_source(tmp_path, source):
    text = ROW.replace('"sg13g2_io Liberty library of the IHP SG13G2 kit, library header, default_max_transition"',
                       source)
    with pytest.raises(ConfigError, match="source must name the document"):
        load_rules(written(tmp_path, text))


@pytest.mark.parametrize("value", ["0", "-1.2", '"1.2"', "true"])
def test_value_not_positive(tmp_path, value):
    with pytest.raises(ConfigError, match="is not a positive number"):
        load_rules(written(tmp_path, ROW.replace("value = 1.2", f"value = {value}")))


def test_second_row_for_a_pin(tmp_path):
    with pytest.raises(ConfigError, match="more than one row for transition pad of sg13g2_io"):
        load_rules(written(tmp_path, ROW + "\n" + ROW))


def test_one_pin_name_in_two_libraries(tmp_path):
    core = ROW.replace("sg13g2_io", "sg13g2_stdcell").replace("value = 1.2", "value = 2.5")
    rules = load_rules(written(tmp_path, ROW + "\n" + core))
    assert transition_ns("pad", rules) == 1.2 and transition_ns("pad", rules, "sg13g2_stdcell") == 2.5


def test_committed_route_row():
    from nadir_load.limits.rules import CORE, transition_rule
    rule = transition_rule("route", load_rules(), CORE)
    assert (rule.value, rule.unit, rule.slew_pct) == (2.5074, "ns", (20.0, 80.0))
    assert "sg13g2_stdcell" in rule.source and "default_max_transition" in rule.source
    with pytest.raises(ConfigError, match="no transition row for pin route of sg13g2_io"):
        transition_ns("route", load_rules())


@pytest.mark.parametrize("span", ["[80, 20]", "[20]", "[0, 80]", "[20, 100]", '["20", "80"]', "[true, 80]", "20"])
def test_bad_slew_thresholds(tmp_path, span):
    with pytest.raises(ConfigError, match="slew_pct .* is not .lower, upper."):
        load_rules(written(tmp_path, ROW + f"slew_pct = {span}\n"))


@pytest.mark.parametrize("library", ['""', "3", '"  "'])
def test_bad_library(tmp_path, library):
    with pytest.raises(ConfigError, match="library .* is not a name"):
        load_rules(written(tmp_path, ROW.replace('"sg13g2_io"', library)))


def test_second_row_named_by_number(tmp_path):
    with pytest.raises(ConfigError, match=r"row 2: no unit"):
        load_rules(written(tmp_path, ROW + "\n" + ROW.replace('pin = "pad"', 'pin = "p2c"').replace('unit = "ns"\n', "")))


def test_garbled_and_missing(tmp_path):
    with pytest.raises(ConfigError, match="limits.toml"):
        load_rules(written(tmp_path, "[[transition]\npin = \n"))
    with pytest.raises(ConfigError, match="missing"):
        load_rules(tmp_path / "none.toml")


def test_unknown_table(tmp_path):
    with pytest.raises(ConfigError, match="unknown tables currents"):
        load_rules(written(tmp_path, ROW + "[[currents]]\npin = 'pad'\n"))


def test_pin_without_rule():
    with pytest.raises(ConfigError, match="no transition row for pin c2p"):
        transition_ns("c2p", load_rules(CONFIG / "limits.toml"))


# LIBRARY DEFAULTS

def test_committed_default_max_transition():
    from nadir_load.limits.rules import library_defaults
    assert library_defaults(load_rules()) == {"default_max_transition": pytest.approx(1.2)}
    assert library_defaults(load_rules(), "sg13g2_stdcell") == {"default_max_transition": pytest.approx(2.5074)}


@pytest.mark.parametrize("pad, p2c", [(1.2, 1.0), (1.0, 1.2)])
def test_defaults_refused_when_output_rules_differ(tmp_path, pad, p2c):
    from nadir_load.limits.rules import library_defaults
    text = ROW.replace("value = 1.2", f"value = {pad}") + ROW.replace('"pad"', '"p2c"').replace(
        "value = 1.2", f"value = {p2c}")
    with pytest.raises(ConfigError, match="different transition limits .*one default_max_transition"):
        library_defaults(load_rules(written(tmp_path, text)))


def test_defaults_in_picoseconds_agree(tmp_path):
    from nadir_load.limits.rules import library_defaults
    text = ROW + ROW.replace('"pad"', '"p2c"').replace("value = 1.2", "value = 1200").replace('"ns"', '"ps"')
    assert library_defaults(load_rules(written(tmp_path, text))) == {"default_max_transition": pytest.approx(1.2)}


def test_defaults_without_a_transition_row(tmp_path):
    from nadir_load.limits.rules import library_defaults
    with pytest.raises(ConfigError, match="no transition row"):
        library_defaults(load_rules(written(tmp_path, "")))
