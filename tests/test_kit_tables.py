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
    with pytest.raises(CompareError, match="no combinational arc nopin->pad"):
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
    return {"cell": CELL, "kind": "combinational c2p->pad", "table": table, "error": error}


@pytest.mark.parametrize("order", [[-0.3, 0.2], [0.2, -0.3]])
def test_report_worst(tmp_path, order):
    entries = [entry(error, table) for table in TABLES for error in order]
    report(entries, tmp_path / "report.md")
    assert f"| {CELL} | combinational c2p->pad | cell_rise | -5.0% | 25.0% | -30.0% |" in (tmp_path / "report.md").read_text()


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
    monkeypatch.setattr(compare_module, "compare", lambda cells, run, committed: [entry(error, table) for table in TABLES])
    monkeypatch.setattr(compare_module, "capacitances", lambda cells, committed, measure: [])
    argv = [CELL, "--out", str(tmp_path / "report.md"), "--data", str(tmp_path / "data.json")]
    assert compare_module.main(argv) == status


# THREE-STATE AND PAD-TO-CORE ARCS

@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_kit_three_state_arcs_apart(library, timing_type):
    enable = kit_tables(library, "sg13g2_IOPadTriOut16mA", "c2p_en", "pad", "three_state_enable")[2]
    disable = kit_tables(library, "sg13g2_IOPadTriOut16mA", "c2p_en", "pad", "three_state_disable")[2]
    assert enable["cell_rise"] != disable["cell_rise"]
    chosen = enable if timing_type == "three_state_enable" else disable
    assert chosen == kit_tables(library, "sg13g2_IOPadTriOut16mA", "c2p_en", "pad", timing_type)[2]


def test_kit_pad_to_core_arc(library):
    slews, loads, values = kit_tables(library, "sg13g2_IOPadInOut4mA", "pad", "p2c")
    assert loads[-1] == pytest.approx(0.24) and slews[0] == pytest.approx(0.12)


def test_kit_arc_of_a_type_it_lacks(library):
    with pytest.raises(CompareError, match="no three_state_enable arc c2p->pad"):
        kit_tables(library, CELL, "c2p", "pad", "three_state_enable")


# COMMITTED TABLES, INTERPOLATED

@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 0.1, True), (1.0, 20.0, True), (0.0999, 1.0, False), (1.0001, 1.0, False),
    (0.5, 0.0999, False), (0.5, 20.001, False),
])
def test_inside_axes(slew, load, expected):
    assert compare_module.inside([0.1, 1.0], [0.1, 2.0, 20.0], slew, load) is expected


def test_compare_reads_committed_tables(library, tmp_path, monkeypatch, write_cell):
    # our table has slews 0.1 and 1.0 and loads 0.1, 2 and 20, with entry 1 + row + 0.25 column
    write_cell(tmp_path / f"{CELL}.lib", CELL)
    monkeypatch.setattr(decks, "netlist_path", lambda name, folder=None: tmp_path / f"{name}.sp")
    slews, loads, values = kit_tables(library, CELL, "c2p", "pad")
    asked = []

    def run(jobs):
        asked.extend(point.label[:2] for point in jobs[0].points)
        names = {"rise": TABLES[:2], "fall": TABLES[2:]}
        return [[{name: 50.0 for name in names[point.label[2]]} for point in jobs[0].points]]

    entries = compare_module.compare([CELL], run, committed=tmp_path)
    outside = {(s, l) for s in slews for l in loads if not (0.1 <= s <= 1.0)}
    assert set(asked) == outside and outside
    for item in entries:
        point = (item["slew_ns"], item["load_pf"])
        if point in outside:
            assert item["source"] == "simulated" and item["ours"] == 50.0
        else:
            # off the grid in both axes: u along slew, v along load, in the load interval that holds it
            u = (item["slew_ns"] - 0.1) / 0.9
            low, high = (0.1, 2.0) if item["load_pf"] <= 2.0 else (2.0, 20.0)
            column = 0 if high == 2.0 else 1
            v = (item["load_pf"] - low) / (high - low)
            corner = lambda row, col: 1.0 + row + 0.25 * col
            expected = ((1 - u) * (1 - v) * corner(0, column) + u * (1 - v) * corner(1, column)
                        + (1 - u) * v * corner(0, column + 1) + u * v * corner(1, column + 1))
            assert item["source"] == "interpolated" and item["ours"] == pytest.approx(expected)


# PIN CAPACITANCE BESIDE THE KIT'S

def test_kit_pin_capacitance(library):
    assert compare_module.pin_capacitance(library, "sg13g2_IOPadIn", "pad") == pytest.approx(0.220657)


def test_pin_without_capacitance(library):
    with pytest.raises(CompareError, match="no capacitance on pin pad"):
        compare_module.pin_capacitance(library, CELL, "pad")


def test_capacitance_from_committed_file(library, tmp_path, write_cell):
    # the written cell carries c2p rise 2.0 and fall 2.2 pF, so capacitance 2.1 pF
    write_cell(tmp_path / f"{CELL}.lib", CELL)
    kit = compare_module.pin_capacitance(library, CELL, "c2p")
    [pin] = compare_module.capacitances([CELL], committed=tmp_path)
    assert (pin["pin"], pin["source"]) == ("c2p", "committed")
    assert pin["ours_pf"] == pytest.approx(2.1) and pin["kit_pf"] == pytest.approx(kit)
    assert pin["error"] == pytest.approx(2.1 / kit - 1)


def test_capacitance_measured_afresh(library):
    measured = lambda cell, corner: ({"c2p": (0.030, 0.034)}, [], [])  # noqa: E731
    [pin] = compare_module.capacitances([CELL], measure=measured)
    assert pin["source"] == "simulated" and pin["ours_pf"] == pytest.approx(0.032)


def test_report_lists_pin_capacitance(tmp_path):
    pins = [{"cell": CELL, "pin": "c2p", "ours_pf": 0.032, "kit_pf": 0.0276, "source": "committed",
             "error": 0.032 / 0.0276 - 1}]
    report([entry(0.1, table) for table in TABLES], tmp_path / "report.md", pins=pins)
    text = (tmp_path / "report.md").read_text()
    assert f"| {CELL} | c2p | 0.0320 | 0.0276 | +15.9% |" in text
    assert "read from our committed cell files" in text


def section(text, heading):
    return dict(line.strip("| ").split(" | ") for line in text.split(f"## {heading}\n")[1].split("\n## ")[0].splitlines()
                if line.startswith("| ") and not line.startswith("| Error"))


def test_histograms_keep_delay_and_transition_apart(tmp_path):
    # delays 1% off and transitions 30% off, so a swap moves every entry to the other bucket
    entries = [entry(0.30 if "transition" in table else 0.01, table) for table in TABLES for _ in range(3)]
    report(entries, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    delay = section(text, "Histogram of delay errors, combinational c2p->pad")
    transition = section(text, "Histogram of transition errors, combinational c2p->pad")
    assert delay["+0% to +5%"] == "6" and sum(map(int, delay.values())) == 6
    assert transition["+25% to +50%"] == "6" and sum(map(int, transition.values())) == 6
