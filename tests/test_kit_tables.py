import pytest
from liberty.parser import parse_liberty

from nadir_load.compare import kit_tables as compare_module
from nadir_load.compare.kit_tables import BOUND, CompareError, errors, histogram, kit_tables, median_abs, report
from nadir_load.kit import io_liberty
from nadir_load.pads import decks
from nadir_load.pads.arcs import TABLES

CELL = "sg13g2_IOPadOut16mA"


@pytest.fixture(scope="module")
def library():
    return parse_liberty(io_liberty().read_text())


# KIT TABLES

def test_kit_arc(library):
    slews, loads, values = kit_tables(library, CELL, "c2p", "pad")
    assert slews == sorted(slews) and loads == sorted(loads)
    for name in TABLES:
        assert len(values[name]) == len(slews) and all(len(row) == len(loads) for row in values[name])


def test_kit_unknown_cell(library):
    with pytest.raises(CompareError, match="no cell sg13g2_nocell"):
        kit_tables(library, "sg13g2_nocell", "c2p", "pad")


def test_kit_unknown_pin(library):
    with pytest.raises(CompareError, match="no pin nopin"):
        kit_tables(library, CELL, "c2p", "nopin")


def test_kit_unknown_arc(library):
    with pytest.raises(CompareError, match="no arc nopin->pad"):
        kit_tables(library, CELL, "nopin", "pad")


# FIGURES

def test_errors():
    assert errors(1.1, 1.0) == pytest.approx(0.1)
    assert errors(0.9, 1.0) == pytest.approx(-0.1)


def test_zero_kit_entry():
    with pytest.raises(CompareError, match="zero"):
        errors(1.0, 0)


def test_median_abs():
    assert median_abs([-0.3, 0.1, 0.2]) == pytest.approx(0.2)


def test_median_of_nothing():
    with pytest.raises(CompareError, match="no entry"):
        median_abs([])


@pytest.mark.parametrize("value, label", [
    (0.0499, "+0% to +5%"), (0.05, "+5% to +10%"), (-0.0501, "-10% to -5%"), (-0.05, "-5% to +0%"),
    (-0.5001, "< -50%"), (0.5, ">= +50%"),
])
def test_histogram_edges(value, label):
    assert dict(histogram([value]))[label] == 1


def entry(error, table="cell_rise"):
    return {"cell": CELL, "table": table, "error": error}


@pytest.mark.parametrize("order", [[-0.3, 0.2], [0.2, -0.3]])
def test_report_worst(tmp_path, order):
    entries = [entry(error, table) for table in TABLES for error in order]
    report(entries, tmp_path / "report.md")
    assert f"| {CELL} | cell_rise | -5.0% | 25.0% | -30.0% |" in (tmp_path / "report.md").read_text()


# COMPARE

def test_compare_places_entries(library, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "netlist_path", lambda name, folder=None: tmp_path / f"{name}.sp")
    slews, loads, values = kit_tables(library, CELL, "c2p", "pad")

    def run(jobs):
        figures = []
        for point in jobs[0].points:
            slew, load, edge = point.label
            row, column = slews.index(slew), loads.index(load)
            names = TABLES[:2] if edge == "rise" else TABLES[2:]
            figures.append({name: values[name][row][column] * (1 + 0.01 * row + 0.001 * column) for name in names})
        return [figures]

    entries = compare_module.compare([CELL], run)
    assert len(entries) == 4 * len(slews) * len(loads)
    for item in entries:
        row, column = slews.index(item["slew_ns"]), loads.index(item["load_pf"])
        assert item["error"] == pytest.approx(0.01 * row + 0.001 * column)


# VERDICT

@pytest.mark.parametrize("error, status", [(BOUND, 0), (BOUND + 0.0001, 1)])
def test_verdict_bound(tmp_path, monkeypatch, error, status):
    monkeypatch.setattr(compare_module, "compare", lambda cells, run: [entry(error, table) for table in TABLES])
    argv = [CELL, "--out", str(tmp_path / "report.md"), "--data", str(tmp_path / "data.json")]
    assert compare_module.main(argv) == status
