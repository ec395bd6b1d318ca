import json
import os
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.compare.kit_tables import CompareError
from nadir_load.config import ROOT
from nadir_load.kit import io_liberty
from nadir_load.limits import report


COMBINATIONAL = "c2p->pad combinational"


def edge(name, limit, own=0.3, change=12.0, arc=COMBINATIONAL):
    return {"arc": arc, "edge": name, "limit_pf": limit, "own_transition_ns": own, "change_ps": change,
            "own_edge": change < 1.0, "rule_ns": 1.2, "slew_ns": 2.5}


def record(edges, cell="sg13g2_IOPadOut16mA", corner="typ_1p2V_1p8V_25C"):
    return {"cell": cell, "corner": corner, "arcs": [],
            "limits": {"capacitance_edges": {"pad": edges}, "max_capacitance": {"pad": 4.1}, "own_pf": {},
                       "external_pf": {"pad": 4.1}, "bound": {"pad": "runs"}, "read_pf": {},
                       "transition_edges": {"c2p": [
                           {"edge": "rise", "limit_ns": 2.5, "capped": True, "load_pf": 0.1, "arc": "c2p->pad"},
                           {"edge": "fall", "limit_ns": 1.9, "capped": False, "load_pf": 0.1, "arc": "c2p->pad"}]}}}


@pytest.mark.parametrize("edges", [[edge("rise", 4.4, change=30.0), edge("fall", 4.1, change=0.5)],
                                   [edge("fall", 4.1, change=0.5), edge("rise", 4.4, change=30.0)]])
def test_limiting_edge_in_both_orders(edges):
    [row], [slew] = report.rows([record(edges)])
    assert row["edge"] == "fall" and row["change_ps"] == 0.5 and row["own_edge"] is True
    assert row["loads"] == {"rise": 4.4, "fall": 4.1}
    assert slew["limit_ns"] == 1.9 and slew["capped"] is False


def test_pin_with_no_passing_load():
    [row], _ = report.rows([record([edge("rise", 4.4), edge("fall", None, own=1.25)])])
    assert row["edge"] is None and row["arcs"][COMBINATIONAL]["fall"]["own_transition_ns"] == 1.25


def test_record_without_limits():
    with pytest.raises(CompareError, match="no limits in its tables record"):
        report.rows([{"cell": "sg13g2_IOPadOut16mA", "corner": "typ_1p2V_1p8V_25C", "arcs": []}])


def test_written_report(tmp_path):
    capacitance, transition = report.rows([record([edge("rise", 4.4), edge("fall", 4.1, change=0.5)])])
    report.write(capacitance, transition, tmp_path / "limits.md", "made by the tests")
    text = (tmp_path / "limits.md").read_text()
    assert ("| sg13g2_IOPadOut16mA | typ_1p2V_1p8V_25C | pad | 4.1 | runs | 4.1 | - | - | fall of "
            "c2p->pad combinational | 0.3000 / 0.3000 | 0.5 | yes |") in text
    assert "| sg13g2_IOPadOut16mA | typ_1p2V_1p8V_25C | pad | c2p->pad combinational | 4.4 | 4.1 |" in text
    assert "| sg13g2_IOPadOut16mA | typ_1p2V_1p8V_25C | c2p | 1.9 | no | c2p->pad |" in text


def test_main_without_tables(tmp_path):
    assert report.main(["--tables", str(tmp_path), "--out", str(tmp_path / "limits.md")]) == 2


def test_kit_transition_ratio_interpolated_in_load():
    # our 0.5 to 1.5 ns over 1 to 3 pF against the kit's 1.0 to 2.0 ns: at 2 pF, 1.0 over 1.5
    ours = report.transition_at([0.1, 2.5], [1.0, 3.0], [[0.2, 0.4], [0.5, 1.5]], 2.0)
    kit = report.transition_at([0.1, 2.5], [1.0, 3.0], [[0.3, 0.9], [1.0, 2.0]], 2.0)
    assert (ours, kit) == (pytest.approx(1.0), pytest.approx(1.5))


# AGAINST THE KIT AT THE NOMINAL CORNER

KIT_WITHOUT_LIMIT = """library (kit) {
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) { direction : output; }
  }
}
"""


@pytest.fixture(scope="module")
def kit():
    return parse_liberty(io_liberty(report.NOMINAL).read_text())


def ours_arc(related="c2p", pin="pad"):
    # our transition at 2.5 ns input slew runs from 0.5 to 1.3 ns (rise) and 0.6 to 1.4 ns (fall) over 1 to 5 pF
    return {"related": related, "pin": pin, "timing_type": "combinational", "input_slew_ns": [0.1, 2.5],
            "load_pf": [1.0, 5.0], "tables": {"rise_transition": [[0.2, 0.6], [0.5, 1.3]],
                                               "fall_transition": [[0.3, 0.7], [0.6, 1.4]]}}


def nominal(edges, cell="sg13g2_IOPadOut16mA", pin="pad", related="c2p"):
    found = record(edges, cell=cell, corner=report.NOMINAL)
    found["arcs"] = [ours_arc(related, pin)]
    found["limits"]["capacitance_edges"] = {pin: edges}
    found["limits"]["max_capacitance"] = {pin: 4.1}
    found["limits"]["external_pf"] = {pin: 4.4 if pin == "pad" else 0.7995}
    found["limits"]["bound"] = {pin: "runs"}
    return found


# The kit's sg13g2_IOPadOut16mA pad has max_capacitance 4.21305 pF. Its rows at 2.5 ns input slew
# give rise_transition 0.943375 ns at 3 pF and 1.79287 ns at 7 pF, fall_transition 0.937196 ns and
# 1.67678 ns; at 4.21305 pF each is read a share (4.21305 - 3) / 4 along its interval, as is ours
# (4.21305 - 1) / 4 along 1 to 5 pF.
KIT_SHARE, OUR_SHARE = (4.21305 - 3) / 4, (4.21305 - 1) / 4
BY_HAND = {"rise": (0.5 + OUR_SHARE * 0.8) / (0.943375 + KIT_SHARE * (1.79287 - 0.943375)),
           "fall": (0.6 + OUR_SHARE * 0.8) / (0.937196 + KIT_SHARE * (1.67678 - 0.937196))}


@pytest.mark.parametrize("edges, binding", [([edge("rise", 4.4), edge("fall", 4.7)], "rise"),
                                            ([edge("rise", 4.7), edge("fall", 4.4)], "fall"),
                                            ([edge("fall", 4.4), edge("rise", 4.7)], "fall")])
def test_ratio_against_the_kit_by_hand(kit, edges, binding):
    [row], _ = report.rows([nominal(edges)], kit)
    assert row["edge"] == binding and row["kit_pf"] == pytest.approx(4.21305)
    assert row["ratio_at_kit"] == pytest.approx(BY_HAND[binding], rel=1e-9)
    # 1.14261 / 1.20099 and 1.24261 / 1.16148
    assert BY_HAND["rise"] == pytest.approx(0.95139, abs=1e-5) and BY_HAND["fall"] == pytest.approx(1.06985, abs=1e-5)


def test_kit_section_written(kit, tmp_path):
    records = [nominal([edge("rise", 4.4), edge("fall", 4.7)]),
               nominal([edge("rise", 0.7995), edge("fall", 1.1)], cell="sg13g2_IOPadIn", pin="p2c", related="pad"),
               record([edge("rise", 4.4), edge("fall", 4.7)])]
    records[1]["limits"]["max_capacitance"] = {"p2c": 0.7995}
    records[1]["limits"]["external_pf"] = {"p2c": 0.7995}
    capacitance, transition = report.rows(records, kit)
    report.write(capacitance, transition, tmp_path / "limits.md", "made by the tests")
    text = (tmp_path / "limits.md").read_text()
    section = text.split("## Against the kit at the nominal corner")[1].split("\n## ")[0]
    assert f"| sg13g2_IOPadOut16mA | pad | 4.1 | 4.4 | 4.213 | {4.1 / 4.21305:.4g} | {BY_HAND['rise']:.4g} |" in section
    # p2c: the kit's figure and the written ratio, but no transition ratio
    assert f"| sg13g2_IOPadIn | p2c | 0.7995 | 0.7995 | 0.8135 | {0.7995 / 0.813522:.4g} | - |" in section
    assert "typ_1p2V_1p8V_25C" not in section and "kit_pf" not in capacitance[2]


def test_kit_pin_without_max_capacitance(tmp_path):
    kit = parse_liberty(KIT_WITHOUT_LIMIT)
    [row], transition = report.rows([nominal([edge("rise", 4.4), edge("fall", 4.7)])], kit)
    assert row["kit_pf"] is None and "ratio_at_kit" not in row
    report.write([row], transition, tmp_path / "limits.md", "made by the tests")
    assert "| sg13g2_IOPadOut16mA | pad | 4.1 | 4.4 | - | - | - |" in (tmp_path / "limits.md").read_text()


def test_kit_max_capacitance(kit):
    assert report.kit_max_capacitance(kit, "sg13g2_IOPadOut16mA", "pad") == pytest.approx(4.21305)
    assert report.kit_max_capacitance(kit, "sg13g2_IOPadOut16mA", "c2p") is None


@pytest.mark.parametrize("cell, pin, message", [("sg13g2_IOPadOut99mA", "pad", "no cell sg13g2_IOPadOut99mA"),
                                                ("sg13g2_IOPadOut16mA", "p2c", "no pin p2c")])
def test_kit_without_the_cell_or_pin(kit, cell, pin, message):
    with pytest.raises(CompareError, match=message):
        report.kit_max_capacitance(kit, cell, pin)


# A WHOLE BUILD

CELLS = list(config.load_cells())
SPARE = "sg13g2_IOPadOut16mA"
TOGGLE = {f"{name}_{kind}_ma": 1.0 for name in ("pull_up", "pull_down", "pad") for kind in ("peak", "average", "rms")}
CURRENT = {"rate_hz": 5e7, "limit_pf": 0.5, "binding": "transition", "toggle": TOGGLE,
           "branches": {branch: {"limit_ma": 1.2, "limiting_element": "source strap, Metal2 0.2 um, share 0.5",
                                 "q0_pc": 0.3, "k_pc_per_pf": 1.8, "load_pf": 13.2} for branch in ("pull_up", "pull_down")},
           "per_mhz": {"pull_up_average_ma_per_mhz": 0.01, "pull_down_average_ma_per_mhz": 0.01}}


def whole(cell_name, corner):
    """A tables record with every field the report reads, for one configured cell."""
    cell = config.cell(cell_name)
    arcs = [dict(ours_arc(arc.related, arc.pin), timing_type=arc.timing_type) for arc in cell.arcs]
    slews = {pin: [{"edge": name, "limit_ns": 2.5, "capped": True, "load_pf": 0.1, "arc": f"{pin}->pad"}
                   for name in ("rise", "fall")] for pin in cell.inputs}
    limits = {"capacitance_edges": {pin: [edge("rise", 0.5), edge("fall", 0.6)] for pin in cell.outputs},
              "max_capacitance": {pin: 0.5 for pin in cell.outputs}, "own_pf": {},
              "external_pf": {pin: 0.5 for pin in cell.outputs}, "bound": {pin: "runs" for pin in cell.outputs},
              "read_pf": {pin: {"load_pf": 0.52, "table": "rise of c2p->pad combinational"} for pin in cell.outputs},
              "transition_edges": slews}
    if cell.pad_pin in cell.outputs:
        limits["current"] = json.loads(json.dumps(CURRENT))
    return {"cell": cell_name, "corner": corner, "arcs": arcs, "limits": limits}


def write_build(folder, corners=report.CORNERS, cells=CELLS):
    for corner in corners:
        for cell in cells:
            path = folder / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(whole(cell, corner)))


@pytest.fixture
def build(tmp_path):
    write_build(tmp_path / "tables")
    committed = tmp_path / "load_limits.md"
    committed.write_text("the committed report\n")
    return tmp_path


def run_report(build, *extra):
    return report.main(["--tables", str(build / "tables"), "--out", str(build / "load_limits.md"), *extra])


def refused(build, capsys):
    """The report's stderr, after checking that it refused and left the committed report alone."""
    err = capsys.readouterr().err
    assert "refused" in err and "Traceback" not in err
    assert (build / "load_limits.md").read_text() == "the committed report\n"
    return err


def test_whole_build_written(build, capsys):
    assert run_report(build) == 0
    text = (build / "load_limits.md").read_text()
    for corner in report.CORNERS:
        for cell in CELLS:
            assert f"| {cell} | {corner} |" in text
    assert "## Against the kit at the nominal corner" in text and "## Current criterion" in text


def test_one_cell_alone_refused(tmp_path, capsys):
    write_build(tmp_path / "tables", corners=[report.NOMINAL], cells=[SPARE])
    (tmp_path / "load_limits.md").write_text("the committed report\n")
    assert run_report(tmp_path) == 2
    err = refused(tmp_path, capsys)
    assert err.count(": missing") == 2 * len(CELLS) - 1
    for corner in report.CORNERS:
        for cell in CELLS:
            path = tmp_path / "tables" / corner / f"{cell}.json"
            assert (f"{path}: missing" in err) is not (corner == report.NOMINAL and cell == SPARE)


@pytest.mark.parametrize("corner", report.CORNERS)
def test_one_file_short_refused(build, capsys, corner):
    path = build / "tables" / corner / f"{SPARE}.json"
    path.unlink()
    assert run_report(build) == 2
    err = refused(build, capsys)
    assert f"{path}: missing" in err and err.count(": missing") == 1


@pytest.mark.parametrize("corner, cell", [(report.NOMINAL, "sg13g2_IOPadOut99mA"),
                                          ("slow_1p08V_1p62V_125C", SPARE)])
def test_file_outside_the_configured_set_refused(build, capsys, corner, cell):
    path = build / "tables" / corner / f"{cell}.json"
    path.parent.mkdir(exist_ok=True)
    path.write_text(json.dumps(whole(SPARE, corner)))
    assert run_report(build) == 2
    assert f"{path}: not a configured cell at a configured corner" in refused(build, capsys)


def test_corners_from_the_command_line(build, capsys):
    # the nominal corner alone makes the other corner's files strays
    assert run_report(build, "--corners", report.NOMINAL) == 2
    stray = build / "tables" / "typ_1p2V_1p8V_25C" / f"{SPARE}.json"
    assert f"{stray}: not a configured cell at a configured corner" in refused(build, capsys)
    for path in (build / "tables" / "typ_1p2V_1p8V_25C").iterdir():
        path.unlink()
    assert run_report(build, "--corners", report.NOMINAL) == 0
    assert "typ_1p2V_1p8V_25C" not in (build / "load_limits.md").read_text()


def test_unknown_corner_on_the_command_line(build, capsys):
    assert run_report(build, "--corners", "typ_1p2V_9p9V_25C") == 2
    err = capsys.readouterr().err
    assert "unknown corner 'typ_1p2V_9p9V_25C'" in err
    assert (build / "load_limits.md").read_text() == "the committed report\n"


def test_makefile_passes_its_corners():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("CORNERS", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    made = subprocess.run(["make", "-n", "--no-print-directory", "limitsreport"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=True)
    [line] = [line for line in made.stdout.splitlines() if "nadir_load.limits.report" in line]
    assert line.split("--corners")[1].split() == list(report.CORNERS)


def test_record_of_another_cell_refused(build, capsys):
    path = build / "tables" / report.NOMINAL / f"{SPARE}.json"
    path.write_text(json.dumps(whole("sg13g2_IOPadOut4mA", report.NOMINAL)))
    assert run_report(build) == 2
    assert f"{path}: holds sg13g2_IOPadOut4mA at {report.NOMINAL}" in refused(build, capsys)


# GARBLED AND SHORT TABLES FILES

@pytest.mark.parametrize("text", ["", '{"cell": "sg13g2_IOPadOut16mA", "corner": "typ_1p', "[1, 2]", "\xff\xfe"])
def test_garbled_file_refused(build, capsys, text):
    path = build / "tables" / report.NOMINAL / f"{SPARE}.json"
    path.write_bytes(text.encode("latin-1"))
    assert run_report(build) == 2
    assert f"{path}: garbled" in refused(build, capsys)


def test_truncated_file_from_the_command_line(build):
    path = build / "tables" / report.NOMINAL / f"{SPARE}.json"
    path.write_text(path.read_text()[:300])
    made = subprocess.run([sys.executable, "-m", "nadir_load.limits.report", "--tables", str(build / "tables"),
                           "--out", str(build / "load_limits.md")], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 2 and "Traceback" not in made.stderr
    assert f"{path}: garbled, not whole JSON" in made.stderr
    assert (build / "load_limits.md").read_text() == "the committed report\n"


def drop(found, where):
    *parents, last = where
    for key in parents:
        found = found[key]
    del found[last]


@pytest.mark.parametrize("where, named", [
    (("limits",), "limits"),
    (("limits", "transition_edges"), "limits.transition_edges"),
    (("limits", "capacitance_edges", "pad", 0, "limit_pf"), "limits.capacitance_edges.pad[0].limit_pf"),
    (("limits", "capacitance_edges", "pad", 1, "change_ps"), "limits.capacitance_edges.pad[1].change_ps"),
    (("limits", "capacitance_edges", "pad", 1),
     "limits.capacitance_edges.pad (one rise and one fall edge of c2p->pad combinational)"),
    (("limits", "bound", "pad"), "limits.bound.pad"),
    (("limits", "max_capacitance", "pad"), "limits.max_capacitance.pad"),
    (("limits", "transition_edges", "c2p", 0, "capped"), "limits.transition_edges.c2p[0].capped"),
    (("limits", "current", "toggle", "pad_rms_ma"), "limits.current.toggle.pad_rms_ma"),
    (("limits", "current", "branches", "pull_down"), "limits.current.branches.pull_down"),
    (("arcs", 0, "tables", "fall_transition"), "arcs[0].tables.fall_transition"),
    (("arcs", 0), "arcs (empty, or not a list)"),
])
def test_record_short_of_a_field_refused(build, capsys, where, named):
    path = build / "tables" / report.NOMINAL / f"{SPARE}.json"
    found = json.loads(path.read_text())
    drop(found, where)
    path.write_text(json.dumps(found))
    assert run_report(build) == 2
    assert f"{path}: lacks {named}" in refused(build, capsys)


def test_field_of_the_wrong_kind_refused(build, capsys):
    path = build / "tables" / report.NOMINAL / f"{SPARE}.json"
    found = json.loads(path.read_text())
    found["limits"]["capacitance_edges"]["pad"][0]["own_transition_ns"] = "0.3"
    path.write_text(json.dumps(found))
    assert run_report(build) == 2
    assert f"{path}: lacks limits.capacitance_edges.pad[0].own_transition_ns (holds str, wanted int or float)" \
        in refused(build, capsys)


def test_edge_without_a_limit_needs_no_change():
    found = whole(SPARE, report.NOMINAL)
    edges = found["limits"]["capacitance_edges"]["pad"]
    edges[1] = {key: value for key, value in edges[1].items() if key not in ("change_ps", "own_edge")}
    edges[1]["limit_pf"] = None
    del found["limits"]["max_capacitance"]["pad"]
    assert report.lacking_fields(found) == []


# LOAD AT THE RULE ON EACH INPUT-SLEW ROW

def slew_record(rise_rows, fall_rows, loads=(0.1, 0.3, 0.9)):
    arc = {"related": "c2p", "pin": "pad", "timing_type": "combinational", "input_slew_ns": [0.08, 2.5],
           "load_pf": list(loads), "tables": {"rise_transition": rise_rows, "fall_transition": fall_rows}}
    return {"cell": SPARE, "corner": report.NOMINAL, "arcs": [arc, dict(arc, timing_type="three_state_disable")]}


@pytest.mark.parametrize("swap", [False, True])
def test_slew_loads_least_edge_on_each_row(swap):
    # 0.08 ns row, in the last interval: rise reaches 1.2 ns at 0.75 pF, fall at 0.72 pF; 2.5 ns row,
    # in the first interval: rise at 0.2 pF, fall at 0.15 pF
    rise = [[0.3, 0.6, 1.4], [1.0, 1.4, 1.6]]
    fall = [[0.3, 0.5, 1.5], [1.1, 1.5, 1.6]]
    found = report.slew_loads(slew_record(*((fall, rise) if swap else (rise, fall))), "pad", 1.2)
    assert [entry["arc"] for entry in found] == ["c2p->pad combinational"] * 2
    fast, slow = found
    assert fast["load_pf"] == pytest.approx(0.3 + 0.7 / 1.0 * 0.6) and fast["edge"] == ("rise" if swap else "fall")
    assert fast["fF_per_ps"] == pytest.approx(0.6 / 1.0)
    assert slow["load_pf"] == pytest.approx(0.1 + 0.1 / 0.4 * 0.2) and slow["edge"] == ("rise" if swap else "fall")
    assert slow["fF_per_ps"] == pytest.approx(0.2 / 0.4)


def test_slew_row_that_never_reaches_the_rule(tmp_path):
    rows = [[0.3, 0.6, 0.9], [1.0, 1.4, 1.6]]
    found = report.slew_loads(slew_record(rows, rows), "pad", 1.2)
    assert found[0]["load_pf"] is None and found[1]["load_pf"] == pytest.approx(0.2)
    row = {"cell": SPARE, "corner": report.NOMINAL, "pin": "pad", "slew_loads": found}
    lines = [line for line in report_lines(tmp_path, row) if "| c2p->pad combinational | 0.08: -;" in line]
    assert lines == [f"| {SPARE} | typ_1p2V_1p8V_25C | pad | c2p->pad combinational | 0.08: -; 2.5: 0.2, fall, 0.5 |"]


def report_lines(tmp_path, slew_row):
    capacitance, transition = report.rows([record([edge("rise", 4.4), edge("fall", 4.1)])])
    capacitance[0]["slew_loads"] = slew_row["slew_loads"]
    report.write(capacitance, transition, tmp_path / "limits.md", "made by the tests")
    return (tmp_path / "limits.md").read_text().splitlines()
