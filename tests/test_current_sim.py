import json

import pytest

from nadir_load import config
from nadir_load.compare.meas_batch import CheckError
from nadir_load.engine import pool
from nadir_load.limits import branch_batch, currents

CELL = "sg13g2_IOPadOut4mA"
NOMINAL = "typ_1p2V_3p3V_25C"
RATE = 50e6


@pytest.fixture
def views(tmp_path):
    from nadir_load.kit.netlist_view import write_view
    write_view(CELL, tmp_path / "netlist")
    return tmp_path / "netlist"


def run_here(build):
    def run(jobs):
        return [pool.run_job(job, build) for job in jobs]
    return run


@pytest.mark.sim
def test_average_current_against_c_v_f(tmp_path, fresh_worker, views):
    # one more pF at 3.3 V and 50 MHz adds 1 pF x 3.3 V x 50 MHz = 0.165 mA to each branch's average,
    # and the pad terminal takes C V on each rising edge
    cell, corner = config.cell(CELL), config.corner(NOMINAL)
    run = run_here(tmp_path / "build")
    averages = []
    for load in (0.5, 1.5):
        toggle = run([currents.toggle_job(cell, corner, load, RATE, views)])[0][0]
        averages.append((toggle["pull_up_average_ma"], toggle["pull_down_average_ma"]))
    for branch in (0, 1):
        assert averages[1][branch] - averages[0][branch] == pytest.approx(0.165, rel=0.03)
    rise = run([currents.charge_job(cell, corner, [1.0], views)])[0][0]
    assert rise["pad_pc"] == pytest.approx(3.3, rel=0.01)


@pytest.mark.sim
def test_statistics_against_batch_deck(tmp_path, fresh_worker, views):
    cell, corner = config.cell(CELL), config.corner(NOMINAL)
    engine = run_here(tmp_path / "build")([currents.toggle_job(cell, corner, 1.0, RATE, views)])[0][0]
    rows = branch_batch.statistics_check(cell, corner, 1.0, RATE, engine, views)
    assert len(rows) == 9
    assert [row for row in rows if not row["agrees"]] == []


def test_batch_output_without_a_figure():
    with pytest.raises(CheckError, match="printed 0 pull_up_pc lines"):
        branch_batch.parse("pull_down_pc = 1.0\n", ["pull_up_pc"])
    with pytest.raises(CheckError, match="is not a number"):
        branch_batch.parse("pull_up_pc = nan-ish\n", ["pull_up_pc"])


def engine_figures():
    return {f"{name}_{kind}_ma": value for name, peak in (("pull_up", 4.0), ("pull_down", 4.0), ("pad", 3.5))
            for kind, value in (("peak", peak), ("average", 0.2 if name != "pad" else 0.0), ("rms", 0.8))}


@pytest.mark.parametrize("share, agrees", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_statistics_bound_just_inside_and_past(monkeypatch, share, agrees):
    engine = engine_figures()
    found = dict(engine, pull_up_rms_ma=0.8 * (1 + share))
    monkeypatch.setattr(branch_batch, "toggle_deck", lambda *args: "")
    monkeypatch.setattr(branch_batch, "batch", lambda deck, names: found)
    rows = branch_batch.statistics_check(None, None, 1.0, RATE, engine)
    assert {row["figure"]: row["agrees"] for row in rows}["pull_up_rms_ma"] is agrees


@pytest.mark.parametrize("noise, agrees", [(0.0034, True), (0.0036, False)])
def test_pad_average_held_to_its_peak(monkeypatch, noise, agrees):
    # the floor is 0.1% of the pad's 3.5 mA peak, 0.0035 mA
    found = dict(engine_figures(), pad_average_ma=noise)
    monkeypatch.setattr(branch_batch, "toggle_deck", lambda *args: "")
    monkeypatch.setattr(branch_batch, "batch", lambda deck, names: found)
    rows = branch_batch.statistics_check(None, None, 1.0, RATE, engine_figures())
    assert {row["figure"]: row["agrees"] for row in rows}["pad_average_ma"] is agrees


@pytest.mark.parametrize("batch_ma, agrees", [(1.44 * 1.0499, True), (1.44 * 1.0501, False), (1.44 * 0.9501, True),
                                              (1.44 * 0.9499, False)])
def test_limiting_current_bound(monkeypatch, batch_ma, agrees):
    # a rise and a fall run each carrying half of the period's charge
    half = batch_ma * 1e-3 / RATE * 1e12 / 2
    monkeypatch.setattr(branch_batch, "edge_charge_deck", lambda *args: "")
    monkeypatch.setattr(branch_batch, "batch", lambda deck, names: {names[0]: half})
    [row] = branch_batch.limiting_current(None, None, {"pull_down": {"load_pf": 8.0, "limit_ma": 1.44}}, RATE)
    assert row["agrees"] is agrees and row["batch_ma"] == pytest.approx(batch_ma)


# TABLES FILE OF THE CHECK

def current_figures():
    return {"rate_hz": RATE, "limit_pf": 1.1, "binding": "transition", "toggle": engine_figures(),
            "branches": {branch: {"load_pf": 8.0, "limit_ma": 1.44} for branch in currents.BRANCHES}}


@pytest.fixture
def tables(tmp_path):
    path = tmp_path / NOMINAL / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"cell": CELL, "corner": NOMINAL, "limits": {"current": current_figures()}}))
    return path


def run_check(tables):
    return branch_batch.main(["--corner", NOMINAL, "--cell", CELL, "--tables", str(tables.parent.parent)])


def test_whole_tables_file_reaches_the_checks(tables, monkeypatch, capsys):
    asked = []
    monkeypatch.setattr(branch_batch, "limiting_current", lambda *args: asked.append("current") or [])
    monkeypatch.setattr(branch_batch, "statistics_check", lambda *args: asked.append("statistics") or [])
    assert run_check(tables) == 0 and asked == ["current", "statistics"]


@pytest.mark.parametrize("text", ['{"cell": "sg13g2_IOPadOut4mA", "limits": {"curr', "", "[]"])
def test_garbled_tables_file(tables, capsys, text):
    tables.write_text(text)
    assert run_check(tables) == 2
    err = capsys.readouterr().err
    assert f"{tables}: garbled" in err and "no current figures" not in err and "Traceback" not in err


def test_missing_tables_file(tables, capsys):
    tables.unlink()
    assert run_check(tables) == 2
    assert f"{tables}: missing" in capsys.readouterr().err


@pytest.mark.parametrize("where, named", [
    (("limits", "current"), "limits.current"),
    (("limits", "current", "rate_hz"), "limits.current.rate_hz"),
    (("limits", "current", "branches", "pull_up", "limit_ma"), "limits.current.branches.pull_up.limit_ma"),
    (("limits", "current", "toggle", "pad_average_ma"), "limits.current.toggle.pad_average_ma"),
])
def test_tables_file_short_of_a_current_figure(tables, capsys, where, named):
    found = json.loads(tables.read_text())
    record = found
    for key in where[:-1]:
        record = record[key]
    del record[where[-1]]
    tables.write_text(json.dumps(found))
    assert run_check(tables) == 2
    assert f"{tables}: lacks {named}, so there are no current figures to check" in capsys.readouterr().err
