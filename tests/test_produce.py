import pytest

from nadir_load import cli, config, produce
from nadir_load.config import CONFIG
from nadir_load.engine import pool
from nadir_load.limits import check, currents, rules, transition
from nadir_load.pads import capacitance, decks, tables

from conftest import TYPICAL

CELL = "sg13g2_IOPadOut16mA"
IMAXM2 = 'name = "IMAXM2"\nvalue = 0.6\nunit = "mA"\n'


class Started(Exception):
    pass


@pytest.fixture
def no_runs(tmp_path, monkeypatch, view_folder):
    """The cell command with every way into a simulation refused."""
    def refuse(*args, **kwargs):
        raise Started("a simulation started")

    for module, name in ((pool, "run_all"), (pool, "run_calls"), (pool, "run_job"), (tables, "characterise"),
                         (capacitance, "pin_capacitances"), (transition, "cell_limits"), (currents, "cell_currents")):
        monkeypatch.setattr(module, name, refuse)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(decks, "NETLISTS", view_folder)
    return tmp_path


def cell_command(capsys, cell=CELL):
    status = cli.main(["cell", "--corner", TYPICAL, "--cell", cell])
    return status, capsys.readouterr().err


def copy_of(monkeypatch, folder, name, text):
    path = folder / name
    path.write_text(text)
    monkeypatch.setattr(produce, {"limits.toml": "LIMITS", "conductors.toml": "CONDUCTORS",
                                  "process_spec_2_15.csv": "TYPED"}[name], path)
    return path


def test_checked_files_reach_the_first_run(no_runs, capsys):
    status, said = cell_command(capsys)
    assert status == 2 and "Started: a simulation started" in said


@pytest.mark.parametrize("name", ["limits.toml", "conductors.toml", "process_spec_2_15.csv"])
def test_missing_file_stops_before_any_run(no_runs, monkeypatch, capsys, name):
    path = copy_of(monkeypatch, no_runs, name, "")
    path.unlink()
    assert cell_command(capsys) == (2, f"nadir_load: {path}: missing\n")
    assert not (no_runs / "build").exists()


@pytest.mark.parametrize("name, text", [
    ("limits.toml", "[[current]\nlayer = 1\n"),
    ("conductors.toml", "[sg13g2_IOPadOut16mA.pull_down\n"),
    ("process_spec_2_15.csv", "layer;name\nMetal1;IMAXM1\n"),
])
def test_garbled_file_stops_before_any_run(no_runs, monkeypatch, capsys, name, text):
    path = copy_of(monkeypatch, no_runs, name, text)
    status, said = cell_command(capsys)
    assert status == 2 and said.startswith(f"nadir_load: {path}: ")
    assert not (no_runs / "build").exists()


def test_row_in_ampere_stops_before_any_run(no_runs, monkeypatch, capsys):
    text = (CONFIG / "limits.toml").read_text()
    assert IMAXM2 in text
    path = copy_of(monkeypatch, no_runs, "limits.toml", text.replace(IMAXM2, IMAXM2.replace('"mA"', '"A"')))
    status, said = cell_command(capsys)
    assert status == 2
    assert (f"nadir_load: {path}: 1 current rows disagree with the typed rows of {produce.TYPED}: "
            "Metal2 IMAXM2: is written 0.6 A, the specification gives 0.6 mA") in said


def test_milliampere_read_as_ampere_stops_before_any_run(no_runs, monkeypatch, capsys):
    # the planted fault current_unit, in the loader
    monkeypatch.setitem(rules.UNITS, "mA", ("current", 1e3))
    status, said = cell_command(capsys)
    assert status == 2 and f"{produce.LIMITS}: " in said
    assert "Metal1 IMAXM1: loads as 360, which differs from the typed row's 0.36 in mA" in said


def test_typed_row_missing_from_the_limits(no_runs, monkeypatch, capsys):
    text = (CONFIG / "limits.toml").read_text()
    row = text.index("[[current]]\nlayer = \"Metal2\"\nname = \"IMAXM2\"")
    end = text.index("[[current]]", row + 1)
    copy_of(monkeypatch, no_runs, "limits.toml", text[:row] + text[end:])
    status, said = cell_command(capsys)
    assert status == 2 and "Metal2 IMAXM2: is not in config/limits.toml" in said


def test_limits_without_the_pad_rule(no_runs, monkeypatch, capsys):
    text = (CONFIG / "limits.toml").read_text()
    row = text.index('[[transition]]\nlibrary = "sg13g2_io"\npin = "pad"')
    end = text.index("[[transition]]", row + 1)
    copy_of(monkeypatch, no_runs, "limits.toml", text[:row] + text[end:])
    assert cell_command(capsys) == (2, "nadir_load: config/limits.toml has no transition row for pin pad of sg13g2_io\n")


def test_conductor_on_a_layer_without_a_row(no_runs, monkeypatch, capsys):
    text = (CONFIG / "conductors.toml").read_text()
    start = text.index("[sg13g2_IOPadOut16mA.pull_down]")
    where = text.index('layer = "Metal2"', start)
    copy_of(monkeypatch, no_runs, "conductors.toml", text[:where] + 'layer = "Metal9"' + text[where + 16:])
    status, said = cell_command(capsys)
    assert status == 2 and "no line current row for Metal9" in said


def test_cell_missing_from_the_conductors(no_runs, monkeypatch, capsys):
    text = (CONFIG / "conductors.toml").read_text().replace("sg13g2_IOPadOut16mA.", "sg13g2_IOPadOut17mA.")
    copy_of(monkeypatch, no_runs, "conductors.toml", text)
    assert cell_command(capsys) == (2, "nadir_load: config/conductors.toml has no cell sg13g2_IOPadOut16mA\n")


def test_input_pad_needs_no_branch(no_runs, monkeypatch, capsys):
    # sg13g2_IOPadIn drives no pad, so its build reads no branch of its own
    text = (CONFIG / "conductors.toml").read_text().replace("sg13g2_IOPadOut16mA.", "sg13g2_IOPadOut17mA.")
    copy_of(monkeypatch, no_runs, "conductors.toml", text)
    assert produce.checked_limits(produce.config.cell("sg13g2_IOPadIn"))[1]


def test_typed_rows_in_config():
    assert check.TYPED == CONFIG / "process_spec_2_15.csv" and produce.TYPED == check.TYPED


def test_longest_chains_start_first():
    names = [(corner, cell) for corner in (TYPICAL, "typ_1p2V_1p8V_25C")
             for cell in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadInOut4mA")]
    keys = {name: produce.start_order(config.cell(name[1]), config.corner(name[0])) for name in names}
    # a disable arc's two runs on 12 x 12, one run on 12 x 12, 22 and 20 points an axis on the input pad
    assert keys[(TYPICAL, "sg13g2_IOPadInOut4mA")] == (False, -2 * 12 * 12)
    assert keys[(TYPICAL, "sg13g2_IOPadOut4mA")] == (False, -12 * 12)
    assert keys[("typ_1p2V_1p8V_25C", "sg13g2_IOPadIn")] == (True, -22 * 22)
    assert keys[(TYPICAL, "sg13g2_IOPadIn")] == (True, -20 * 20)
    assert [cell for _, cell in sorted(names, key=keys.get)] == ["sg13g2_IOPadInOut4mA"] * 2 + \
        ["sg13g2_IOPadOut4mA"] * 2 + ["sg13g2_IOPadIn"] * 2
