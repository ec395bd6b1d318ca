import pytest

from nadir_load import config
from nadir_load.compare.sta_limits import (
    FACTORS, InputError, LimitError, design_instances, judge, limited_pins, main, parse_report, plan, run_sta,
    write_variables)
from nadir_load.liberty.writer import cell_lines, write_library

from conftest import HEADER, TYPICAL, arc_record

LIMITS = {"max_capacitance": {"pad": 3.0, "p2c": 0.8}, "max_transition": {"c2p": 1.5, "c2p_en": 1.2, "pad": 2.0}}
PAD_CAPACITANCE = (0.14, 0.12)      # rise above fall, to show which one OpenSTA adds


def cell_arcs(cell):
    """Arcs whose transitions stay below every limit of LIMITS up to their axis ends."""
    arcs = []
    for arc in cell.arcs:
        record = arc_record(cell.name)
        record["tables"] = {name: [[0.2 + 0.1 * row + 0.02 * column for column in range(3)] for row in range(2)]
                            for name in record["tables"]}
        record.update(related=arc.related, pin=arc.pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense)
        arcs.append(record)
    return arcs


@pytest.fixture
def library(tmp_path):
    """A library of every pad cell with synthetic arcs; changes: (cell, kind, pin) -> limit, None for none."""

    def build(changes=None, corner_name=TYPICAL, defaults=None, tables=None):
        corner = config.corner(corner_name)
        groups = []
        for cell in config.load_cells().values():
            limits = {"max_capacitance": {}, "max_transition": {}}
            for kind, pin in limited_pins(cell):
                value = (changes or {}).get((cell.name, kind, pin), LIMITS[kind][pin])
                if value is not None:
                    limits[kind][pin] = value
            capacitances = {pin: PAD_CAPACITANCE if pin == "pad" else (0.03, 0.03) for pin in cell.capacitance_pins()}
            arcs = cell_arcs(cell)
            for arc in arcs:
                if (cell.name, arc["pin"]) in (tables or {}):
                    arc["tables"] = {name: tables[(cell.name, arc["pin"])] for name in arc["tables"]}
            groups.append(cell_lines(cell, corner, arcs, capacitances, 14400, limits))
        return write_library(tmp_path / f"{corner_name}.lib", corner, HEADER, "written by the tests", groups,
                             defaults)

    return build


def run_items(tmp_path, lib, items, transitions=None):
    variables = write_variables(tmp_path / "sta" / "variables.tcl", lib, items, transitions=transitions)
    return parse_report(run_sta(variables), kinds=())


def pick(items, pin, kind, side):
    return [item for item in items if item["pin"].endswith(pin) and item["kind"] == kind and item["side"] == side]


def test_design_has_every_cell_twice():
    instances = design_instances()
    assert sorted(instances) == sorted(config.load_cells())
    assert all(set(sides) == set(FACTORS) for sides in instances.values())
    assert instances["sg13g2_IOPadInOut4mA"]["past"] == (
        "u_inout4_past", {"c2p": "inout4_past_c2p", "c2p_en": "inout4_past_c2p_en",
                          "pad": "inout4_past_pad", "p2c": "inout4_past_p2c"})


# ONE PIN

SINGLE = [("u_out16_{}/pad", "max_capacitance"), ("u_in_{}/p2c", "max_capacitance"),
          ("u_inout4_{}/pad", "max_capacitance"), ("u_triout16_{}/c2p_en", "max_transition"),
          ("u_inout4_{}/pad", "max_transition")]


@pytest.mark.parametrize("pin, kind", SINGLE)
def test_inside_no_violation_past_one(tmp_path, library, pin, kind):
    lib = library()
    items, _ = plan(lib, TYPICAL)
    violators, _ = run_items(tmp_path, lib, pick(items, pin.format("inside"), kind, "inside"))
    assert violators == []
    violators, checks = run_items(tmp_path, lib, pick(items, pin.format("past"), kind, "past"))
    assert [(entry["kind"], entry["pin"]) for entry in violators] == [(kind, pin.format("past"))]


def test_own_pad_capacitance_counted(tmp_path, library):
    lib = library()
    items, _ = plan(lib, TYPICAL)
    inside = pick(items, "u_inout4_inside/pad", "max_capacitance", "inside")
    assert inside[0]["own"] == max(PAD_CAPACITANCE) and inside[0]["setting"] == pytest.approx(0.99 * 3.0 - 0.14)
    _, checks = run_items(tmp_path, lib, inside)
    entry = next(entry for entry in checks if (entry["kind"], entry["pin"]) == ("max_capacitance", inside[0]["pin"]))
    assert entry["value"] == pytest.approx(0.99 * 3.0, abs=1e-6)


@pytest.mark.parametrize("rise, fall, edge", [(1.01, 0.99, "rise"), (0.99, 1.01, "fall")])
def test_rise_and_fall_apart(tmp_path, library, rise, fall, edge):
    lib = library()
    violators, _ = run_items(tmp_path, lib, [], {"out4_inside_c2p": (rise * 1.5, fall * 1.5)})
    assert [(entry["pin"], entry["edge"]) for entry in violators] == [("u_out4_inside/c2p", edge)]


def test_capacitance_and_transition_apart(tmp_path, library):
    lib = library()
    items, _ = plan(lib, TYPICAL)
    chosen = pick(items, "u_out4_past/pad", "max_capacitance", "past") + pick(items, "u_out16_past/c2p",
                                                                             "max_transition", "past")
    violators, _ = run_items(tmp_path, lib, chosen)
    assert sorted((entry["kind"], entry["pin"]) for entry in violators) == [
        ("max_capacitance", "u_out4_past/pad"), ("max_transition", "u_out16_past/c2p")]


# WHOLE CHECK

def closing_line(capsys):
    return capsys.readouterr().out.splitlines()[-1]


@pytest.mark.parametrize("corner_name", [TYPICAL, "typ_1p2V_1p8V_25C"])
def test_every_limit(tmp_path, library, capsys, corner_name):
    lib = library(corner_name=corner_name)
    assert main(["--corner", corner_name, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 0
    assert closing_line(capsys) == "32 passed, 0 failed"


@pytest.mark.parametrize("low_first", [True, False])
def test_unequal_limits_both_orders(tmp_path, library, capsys, low_first):
    low, high = (1.0, 3.0) if low_first else (3.0, 1.0)
    lib = library({("sg13g2_IOPadOut4mA", "max_capacitance", "pad"): low,
                   ("sg13g2_IOPadOut16mA", "max_capacitance", "pad"): high,
                   ("sg13g2_IOPadTriOut16mA", "max_transition", "c2p"): low / 2,
                   ("sg13g2_IOPadTriOut16mA", "max_transition", "c2p_en"): high / 2})
    assert main(["--corner", TYPICAL, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 0
    assert closing_line(capsys) == "32 passed, 0 failed"


# DEFAULT MAX TRANSITION ON THE OUTPUT PINS

DEFAULT = {"default_max_transition": 1.2}


def test_outputs_checked_against_the_default(tmp_path, library, capsys):
    lib = library(defaults=DEFAULT)
    items, missing = plan(lib, TYPICAL)
    slews = [item for item in items if item["setting"] is None]
    # four pads and two p2c pins take the default; the bidirectional pad has its own max_transition
    assert sorted({item["pin"].split("/")[0].rsplit("_", 1)[0] + "/" + item["pin"].split("/")[1]
                   for item in slews}) == ["u_in/p2c", "u_inout4/p2c", "u_out16/pad", "u_out30/pad", "u_out4/pad",
                                           "u_triout16/pad"]
    assert missing == [] and all(item["limit"] == 1.2 and item["status"] == "MET" for item in slews)
    assert main(["--corner", TYPICAL, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 0
    assert closing_line(capsys) == "44 passed, 0 failed"


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_output_slew_just_inside_and_past_the_default(tmp_path, library, factor, fails):
    # the pad's transition reaches factor times 1.2 ns at 0.99 times its 3 pF max_capacitance,
    # a load that OpenSTA reads between the table's 2 pF and 20 pF points
    load = 0.99 * 3.0
    value = 0.5 + (factor * 1.2 - 0.5) * 18.0 / (load - 2.0)
    table = [[0.5, 0.5, value], [0.5, 0.5, value]]
    lib = library(defaults=DEFAULT, tables={("sg13g2_IOPadOut4mA", "pad"): table})
    items, missing = plan(lib, TYPICAL)
    [item] = [item for item in items if item["pin"] == "u_out4_inside/pad" and item["setting"] is None]
    assert item["expected"] == pytest.approx(factor * 1.2, rel=1e-5)
    assert bool(missing) is fails
    if fails:
        assert missing[0].startswith("FAIL u_out4_inside/pad: at a port load of 2.97 pF, inside max_capacitance")
    violators, checks = run_items(tmp_path, lib, [item for item in items if item["pin"].startswith("u_out4_")])
    entry = next(entry for entry in checks if (entry["kind"], entry["pin"]) == ("max_transition", item["pin"]))
    assert entry["value"] == pytest.approx(factor * 1.2, abs=1e-5)
    assert entry["status"] == ("VIOLATED" if fails else "MET")


def test_bidirectional_driver_slower_than_its_port(tmp_path, library, capsys):
    # the pad's own driver gives about 2.4 ns at the inside load, past the pad's 2 ns max_transition
    table = [[2.0, 2.4, 2.6], [2.0, 2.4, 2.6]]
    lib = library(tables={("sg13g2_IOPadInOut4mA", "pad"): table})
    items, missing = plan(lib, TYPICAL)
    [item] = [item for item in items if (item["pin"], item["kind"]) == ("u_inout4_inside/pad", "max_transition")]
    assert item["expected"] > 2.0 and item["status"] == "VIOLATED"
    assert [line.split(":")[0] for line in missing] == ["FAIL u_inout4_inside/pad"]
    assert main(["--corner", TYPICAL, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 1
    assert closing_line(capsys) == "32 passed, 1 failed"


@pytest.mark.parametrize("text, message", [("default_max_transition : 1.2x;", "is not a number"),
                                           ("default_max_transition : 1.2;\n  default_max_transition : 1.3;",
                                            "2 default_max_transition lines")])
def test_garbled_default(tmp_path, library, text, message):
    lib = library(defaults=DEFAULT)
    lib.write_text(lib.read_text().replace("default_max_transition : 1.2;", text))
    with pytest.raises(InputError, match=message):
        plan(lib, TYPICAL)


def test_pin_without_limit(tmp_path, library, capsys):
    lib = library({("sg13g2_IOPadIn", "max_capacitance", "p2c"): None})
    assert main(["--corner", TYPICAL, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 1
    out = capsys.readouterr().out
    assert f"FAIL sg13g2_IOPadIn p2c: no max_capacitance in {lib}" in out
    assert out.splitlines()[-1] == "30 passed, 1 failed"


def test_sta_not_on_path(tmp_path, library, capsys, monkeypatch):
    lib = library()
    monkeypatch.setenv("PATH", "/nonexistent")
    assert main(["--corner", TYPICAL, "--lib", str(lib), "--out", str(tmp_path / "sta")]) == 1
    assert "sta is not on PATH" in capsys.readouterr().out


def test_sta_error(tmp_path, library):
    lib = library()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(lib.read_text()[:3000])
    items, _ = plan(lib, TYPICAL)
    with pytest.raises(LimitError, match="sta exited with status 1: Error"):
        run_sta(write_variables(tmp_path / "sta" / "variables.tcl", truncated, items))


@pytest.mark.parametrize("corner_name, lib_name", [(TYPICAL, "none.lib"), ("typ_1p2V_1p8V_25C", TYPICAL + ".lib"),
                                                   ("nokit_corner", TYPICAL + ".lib")])
def test_bad_input(tmp_path, library, capsys, corner_name, lib_name):
    library()
    assert main(["--corner", corner_name, "--lib", str(tmp_path / lib_name), "--out", str(tmp_path / "sta")]) == 2
    assert capsys.readouterr().out.startswith("FAIL ")


# REPORT TEXT

REPORT = """\
== violators
max slew

Pin u_out4_past/c2p v
max slew    1.500000
slew        1.515000
--------------------
Slack      -0.015000 (VIOLATED)
== checks
max slew

Pin u_out4_past/c2p v
max slew    1.500000
slew        1.515000
--------------------
Slack      -0.015000 (VIOLATED)
Pin u_out4_inside/c2p ^
max slew    1.500000
slew        1.485000
--------------------
Slack       0.015000 (MET)

max capacitance

Pin u_out4_inside/pad ^
max capacitance    3.000000
capacitance        2.970000
-------------------------
Slack              0.030000 (MET)

== end
"""


def report_items():
    return [{"pin": f"u_out4_{side}/c2p", "kind": "max_transition", "side": side, "limit": 1.5, "own": 0.0,
             "setting": factor * 1.5, "expected": factor * 1.5} for side, factor in FACTORS.items()]


def test_report_parsed():
    violators, checks = parse_report(REPORT)
    assert [(entry["kind"], entry["pin"], entry["edge"]) for entry in violators] == [
        ("max_transition", "u_out4_past/c2p", "fall")]
    assert [entry["status"] for entry in checks] == ["VIOLATED", "MET", "MET"]
    assert checks[2] == {"kind": "max_capacitance", "pin": "u_out4_inside/pad", "edge": "rise",
                         "limit": 3.0, "value": 2.97, "slack": 0.03, "status": "MET"}
    assert all(passed for passed, _ in judge(report_items(), violators, checks))


@pytest.mark.parametrize("text, message", [
    (REPORT[:REPORT.index("== end")], "cut short"),
    (REPORT.replace("max capacitance    3.0", "max slew    3.0"), "cannot parse"),
    (REPORT.replace("== checks\n", "== checks\nsome stray line\n"), "cannot parse 'some stray line'"),
    (REPORT.replace("slew        1.485000", "slew        1.48s"), "cannot parse the figures"),
    (REPORT.replace("Slack       0.015000 (MET)", "Slack       0.015000 MET"), "cannot parse"),
    (REPORT.replace("max capacitance\n\nPin u_out4_inside/pad ^\nmax capacitance    3.000000\n"
                    "capacitance        2.970000\n-------------------------\nSlack              0.030000 (MET)\n",
                    ""), "no max capacitance section"),
])
def test_report_garbled(text, message):
    with pytest.raises(LimitError, match=message):
        parse_report(text)


def test_pin_missing_from_report():
    violators, checks = parse_report(REPORT)
    results = judge(report_items(), violators, [entry for entry in checks if entry["pin"] != "u_out4_inside/c2p"])
    assert [passed for passed, _ in results] == [False, True]
    assert results[0][1] == "FAIL u_out4_inside/c2p max_transition inside: 0 entries in the report, not 1"


def test_unexpected_violation():
    violators, checks = parse_report(REPORT)
    results = judge(report_items()[:1], violators, checks)
    assert results[-1] == (False, "FAIL u_out4_past/c2p max_transition: unexpected violation")


# THE PAD SLEW RULE IN OPENSTA

@pytest.mark.parametrize("order", [1, -1])
def test_pad_slew_just_inside_and_past_the_rule(tmp_path, order):
    # sg13g2_IOPadOut16mA at 1.8 V from its committed tables, driven by a 0.08 ns c2p edge, on the loads at
    # which its 0.08 ns row reaches 0.99 and 1.01 times the 1.2 ns rule; the past load is also past its
    # max_capacitance, which the largest input slew sets
    from nadir_load.kit.header import lef_area
    from nadir_load.liberty.reader import read_cell
    from nadir_load.limits.rules import library_defaults, load_rules
    from nadir_load.limits.transition import TRANSITION, row_crossing
    name, corner = "sg13g2_IOPadOut16mA", config.corner("typ_1p2V_1p8V_25C")
    committed = config.ROOT / "lib" / corner.name / f"{name}.lib"
    record = read_cell(committed.read_text(), name, committed)
    [arc] = record["arcs"]
    row = arc["input_slew_ns"].index(0.08)
    defaults = library_defaults(load_rules())
    loads = {side: min(row_crossing(arc["load_pf"], arc["tables"][table][row], factor * 1.2)
                       for table in TRANSITION.values())
             for side, factor in FACTORS.items()}
    group = cell_lines(config.cell(name), corner, record["arcs"], record["capacitance_pf"], lef_area(name),
                       record["limits"])
    lib = write_library(tmp_path / "pad.lib", corner, HEADER, "written by the tests", [group], defaults)
    sides = list(FACTORS)[::order]
    variables = tmp_path / "sta" / "variables.tcl"
    variables.parent.mkdir()
    variables.write_text("\n".join([
        f"set liberty_file {{{lib}}}", f"set design_file {{{config.ROOT / 'tests' / 'cases' / 'pad_slew.v'}}}",
        "set top pad_slew", "set small_load 0.001", "set fast_transition 0.08",
        "set loads {" + " ".join(f"{side}_pad {loads[side]:.9g}" for side in sides) + "}",
        "set transitions {}", f"source {{{config.ROOT / 'sta' / 'check_limits.tcl'}}}", ""]))
    violators, checks = parse_report(run_sta(variables))
    found = {(entry["kind"], entry["pin"]): entry for entry in checks}
    maximum = record["limits"]["max_capacitance"]["pad"]
    assert loads["inside"] < maximum < loads["past"]
    for side, factor in FACTORS.items():
        slew = found[("max_transition", f"u_{side}/pad")]
        assert slew["limit"] == pytest.approx(1.2) and slew["value"] == pytest.approx(factor * 1.2, abs=2e-6)
        assert slew["status"] == ("VIOLATED" if side == "past" else "MET")
        assert found[("max_capacitance", f"u_{side}/pad")]["status"] == slew["status"]
    assert sorted((entry["kind"], entry["pin"]) for entry in violators) == [
        ("max_capacitance", "u_past/pad"), ("max_transition", "u_past/pad")]
