import pytest
from liberty.parser import parse_liberty

from nadir_load.compare.kit_tables import CompareError
from nadir_load.kit import io_liberty
from nadir_load.limits import report


def edge(name, limit, own=0.3, change=12.0):
    return {"edge": name, "limit_pf": limit, "own_transition_ns": own, "change_ps": change,
            "own_edge": change < 1.0, "rule_ns": 1.2, "slew_ns": 2.5}


def record(edges, cell="sg13g2_IOPadOut16mA", corner="typ_1p2V_1p8V_25C"):
    return {"cell": cell, "corner": corner, "arcs": [],
            "limits": {"capacitance_edges": {"pad": edges}, "max_capacitance": {"pad": 4.1}, "own_pf": {},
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
    assert row["edge"] is None and row["own_transition"]["fall"] == 1.25


def test_record_without_limits():
    with pytest.raises(CompareError, match="no limits in its tables record"):
        report.rows([{"cell": "sg13g2_IOPadOut16mA", "corner": "typ_1p2V_1p8V_25C", "arcs": []}])


def test_written_report(tmp_path):
    capacitance, transition = report.rows([record([edge("rise", 4.4), edge("fall", 4.1, change=0.5)])])
    report.write(capacitance, transition, tmp_path / "limits.md", "made by the tests")
    text = (tmp_path / "limits.md").read_text()
    assert "| sg13g2_IOPadOut16mA | typ_1p2V_1p8V_25C | pad | 4.1 | - | 4.4 | 4.1 | fall | 0.3000 / 0.3000 | 0.5 | yes |" in text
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
