import re

import pytest

from nadir_load import config
from nadir_load.compare.sta_limits import run_sta
from nadir_load.config import ROOT
from nadir_load.liberty.merge import merge
from nadir_load.liberty.reader import read_cell
from nadir_load.pads.tables import interpolate

from conftest import CASES, TYPICAL

BIDIRECTIONAL, LISTENER = "sg13g2_IOPadInOut4mA", "sg13g2_IOPadIn"
BOARD_PF = 0.9               # with both pads' own, inside the bidirectional pad's max_capacitance at 3.3 V
CORE_SLEW, BOARD_SLEW = 0.2, 0.5
SLEW_RE = re.compile(r"^(\S+) (?:(load|driver) +)?\^ ([\d.]+):([\d.]+) v ([\d.]+):([\d.]+)$")


def committed(name):
    path = ROOT / "lib" / TYPICAL / f"{name}.lib"
    return path, read_cell(path.read_text(), name, path)


def slews(text):
    """pin (and vertex) -> (rise max, fall max), from report_slews; any other line fails."""
    found = {}
    for line in filter(None, (line.strip() for line in text.splitlines())):
        match = SLEW_RE.match(line)
        if not match:
            raise AssertionError(f"report_slews line not understood: {line!r}")
        pin, vertex, _, rise, _, fall = match.groups()
        found[(pin, vertex)] = (float(rise), float(fall))
    return found


def arc_slew(record, timing_type, related_slew, loads):
    """Rise and fall transition of one arc into the pad, each at its own edge's whole load."""
    [arc] = [arc for arc in record["arcs"] if arc["pin"] == "pad" and arc["timing_type"] == timing_type]
    return tuple(interpolate(arc["input_slew_ns"], arc["load_pf"], arc["tables"][name], related_slew, loads[index])
                 for index, name in enumerate(("rise_transition", "fall_transition")))


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad_net")
    lib = merge([committed(BIDIRECTIONAL)[0], committed(LISTENER)[0]], folder / "pads.lib", "written by the tests")
    script = folder / "pad_net.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{lib}}}", f"read_verilog {{{CASES / 'pad_net.v'}}}", "link_design pad_net",
        f"set_load {BOARD_PF} [get_ports pad]", f"set_input_transition {CORE_SLEW} [get_ports {{c2p c2p_en}}]",
        f"set_input_transition {BOARD_SLEW} [get_ports pad]", "set_load 0.01 [get_ports {p2c listen_p2c}]",
        "foreach pin {u_bidir/pad u_listen/pad u_bidir/p2c u_listen/p2c} { report_slews -digits 6 $pin }", ""]))
    return slews(run_sta(script))


def test_pad_slew_is_that_of_a_driving_arc(report):
    _, bidirectional = committed(BIDIRECTIONAL)
    _, listener = committed(LISTENER)
    # the net's load on each edge is the board and that edge's capacitance of both pads' pad pins
    loads = [BOARD_PF + listener["capacitance_pf"]["pad"][index] + bidirectional["capacitance_pf"]["pad"][index]
             for index in (0, 1)]
    driving = [arc_slew(bidirectional, kind, CORE_SLEW, loads) for kind in ("combinational", "three_state_enable")]
    disable = arc_slew(bidirectional, "three_state_disable", CORE_SLEW, loads)
    assert max(loads) < bidirectional["limits"]["max_capacitance"]["pad"]
    rise, fall = report[("u_bidir/pad", "driver")]
    assert (rise, fall) == pytest.approx(tuple(max(values) for values in zip(*driving)), abs=2e-6)
    assert disable[0] <= rise + 2e-6 and disable[1] <= fall + 2e-6
    assert max(rise, fall) < 1.2
    # the second receiver reads the driver's slew; the bidirectional pad's own p2c reads the board edge
    assert report[("u_listen/pad", None)] == pytest.approx((rise, fall), abs=2e-6)
    assert report[("u_bidir/pad", "load")] == pytest.approx((BOARD_SLEW, BOARD_SLEW))


def test_listener_p2c_from_the_driven_slew(report):
    _, listener = committed(LISTENER)
    [arc] = listener["arcs"]
    rise, _ = report[("u_listen/pad", None)]
    expected = interpolate(arc["input_slew_ns"], arc["load_pf"], arc["tables"]["rise_transition"], rise, 0.01)
    assert report[("u_listen/p2c", None)][0] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("line", ["u_bidir/pad driver ^ 1.2:x v 1.1:1.2", "u_bidir/pad ^ 1.2:1.3"])
def test_report_slews_garbled(line):
    with pytest.raises(AssertionError, match="not understood"):
        slews(line)
