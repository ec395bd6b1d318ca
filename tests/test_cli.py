import pytest

from nadir_load import cli
from nadir_load.config import ROOT
from nadir_load.liberty.reader import read_cell

from conftest import TYPICAL

CELL = "sg13g2_IOPadOut16mA"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    return tmp_path


@pytest.mark.parametrize("command", ["cell", "liberty"])
def test_missing_cell_option(command, capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main([command, "--corner", TYPICAL])
    assert caught.value.code == 2
    assert "--cell" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["merge"], ["merge", "--from", "lib"]])
def test_merge_without_corner(build, capsys, argv):
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    assert caught.value.code == 2
    err = capsys.readouterr().err
    assert "the following arguments are required: --corner" in err and "Traceback" not in err
    assert not any(build.iterdir())


def test_unknown_cell(build, capsys):
    assert cli.main(["liberty", "--corner", TYPICAL, "--cell", "sg13g2_IOPadOut99mA", "--from-lib", "lib"]) == 2
    assert "unknown cell 'sg13g2_IOPadOut99mA'" in capsys.readouterr().err
    assert not any(build.iterdir())


def test_merge_committed_library(build, capsys):
    assert cli.main(["merge", "--corner", TYPICAL, "--from", "lib"]) == 0
    out = build / "lib" / TYPICAL / f"nadir_io_{TYPICAL}.lib"
    assert capsys.readouterr().out.splitlines() == [str(out)]
    text = out.read_text()
    count = len(list((ROOT / "lib" / TYPICAL).glob("sg13g2_*.lib")))
    assert f"merge --corner {TYPICAL} --from lib from {count} cell files" in text
    assert f"cell ({CELL})" in text


def test_liberty_from_committed_library(build, capsys):
    assert cli.main(["liberty", "--corner", TYPICAL, "--cell", CELL, "--from-lib", "lib"]) == 0
    path = build / "lib" / TYPICAL / f"{CELL}.lib"
    assert capsys.readouterr().out.splitlines() == [str(path)]
    committed = ROOT / "lib" / TYPICAL / f"{CELL}.lib"
    ours = read_cell(path.read_text(), CELL, path)
    assert ours["arcs"] == read_cell(committed.read_text(), CELL, committed)["arcs"]


# BUILD

@pytest.mark.parametrize("argv, said", [
    (["build", f"{TYPICAL}/{CELL}", f"{TYPICAL}/{CELL}"], f"{TYPICAL}/{CELL} is named twice"),
    (["build", CELL], f"'{CELL}' is not CORNER/CELL"),
    (["build", f"{TYPICAL}/{CELL}/pad"], f"'{TYPICAL}/{CELL}/pad' is not CORNER/CELL"),
    (["build", "nokit_typ/" + CELL], "unknown corner 'nokit_typ'"),
])
def test_build_refuses_bad_names(build, capsys, argv, said):
    assert cli.main(argv) == 2
    assert said in capsys.readouterr().err
    assert not any(build.iterdir())


def test_build_list_missing(build, tmp_path, capsys):
    assert cli.main(["build", "--from-list", str(tmp_path / "requests")]) == 2
    assert "no such list of cells" in capsys.readouterr().err


def test_build_of_an_empty_list_runs_nothing(build, tmp_path, capsys):
    listed = tmp_path / "requests"
    listed.write_text("")
    assert cli.main(["build", "--from-list", str(listed)]) == 0
    assert capsys.readouterr().err == ""
    assert [path.name for path in build.iterdir()] == ["requests"]
