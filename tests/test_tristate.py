from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from nadir_load import config, produce
from nadir_load.compare import meas_batch
from nadir_load.config import CONFIG, ConfigError
from nadir_load.engine.pool import Unsettled
from nadir_load.liberty.writer import WriterError, cell_lines, write_library
from nadir_load.pads import decks
from nadir_load.pads.arcs import ARC, DISABLE, DRIVEN_SHARE, RELEASE, START, arc_job, arc_point, collect, run_by_kind
from nadir_load.pads.capacitance import pincap_job
from nadir_load.pads.waveform import WaveformError

from conftest import HEADER, TYPICAL, arc_record

NS = 1e-9
TRI = "sg13g2_IOPadTriOut16mA"
INOUT = "sg13g2_IOPadInOut4mA"


@pytest.fixture
def tri():
    return config.cell(TRI)


@pytest.fixture
def inout():
    return config.cell(INOUT)


@pytest.fixture
def netlists(tmp_path):
    for name in (TRI, INOUT):
        (tmp_path / f"{name}.sp").write_text("* view\n")
    return tmp_path


def arc_of(cell, timing_type, pin="pad"):
    return next(arc for arc in cell.arcs if arc.timing_type == timing_type and arc.pin == pin)


def edited(tmp_path, old, new):
    text = (CONFIG / "cells.toml").read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# CONFIG

def test_real_three_state_cells(tri, inout):
    assert tri.three_state == {"pad": "!c2p_en"} and tri.enable_rises("pad")
    assert tri.direction("pad") == "output" and inout.direction("pad") == "inout"
    assert tri.capacitance_pins() == ["c2p", "c2p_en", "pad"]
    assert inout.capacitance_pins() == ["c2p", "c2p_en", "pad"]
    assert arc_of(inout, "combinational", "p2c").sides == ({"c2p": 0, "c2p_en": 0},)
    assert arc_of(tri, "three_state_enable").data == "c2p"


OUT16_ARC = '{ from = "c2p", to = "pad", timing_type = "combinational", timing_sense = "positive_unate" }]'
ENABLE = 'timing_type = "three_state_enable", timing_sense = "positive_unate", data = "c2p" }'
DISABLE_ARC = 'timing_type = "three_state_disable", timing_sense = "negative_unate", data = "c2p" }'
HELD = "held = { c2p = { c2p_en = 1 }, c2p_en = { c2p = 1 }, "
TRI_PAD = 'three_state = { pad = "!c2p_en" }\npad_pin = "pad"\ndrive_ohm = 120'
INOUT_FUNCTION = 'function = { pad = "c2p", p2c = "pad" }'
OPEN = 'c2p_en = { c2p = 1, pad = "open" }'


@pytest.mark.parametrize("old, new, message", [
    (OUT16_ARC, OUT16_ARC[:-1] + ', { from = "c2p", to = "pad", ' + ENABLE + "]",
     "three_state_enable arc to pad, which has no three_state"),
    (TRI_PAD, TRI_PAD.replace("!c2p_en", "!oe"), "three_state '!oe' of pad must be an input"),
    (ENABLE, ENABLE.replace("positive_unate", "negative_unate"), "must be positive_unate, not negative_unate"),
    (DISABLE_ARC, DISABLE_ARC.replace("negative_unate", "positive_unate"), "must be negative_unate, not positive_unate"),
    (DISABLE_ARC, DISABLE_ARC.replace(', data = "c2p"', ""), "needs data"),
    (HELD, "held = { c2p = { c2p_en = 1 }, ", "held has no levels for measuring c2p_en"),
    (HELD, HELD.replace("c2p_en = 1", "c2p_en = 2"), "level of c2p_en is 2, not 0 or 1"),
    ("sides = [{ c2p = 0, c2p_en = 0 }]", "sides = [{ c2p = 0, c2p_en = 0 }, { c2p = 1, oe = 0 }]",
     "levels name c2p, oe, the other inputs are c2p, c2p_en"),
    (INOUT_FUNCTION + '\nthree_state = { pad = "!c2p_en" }', INOUT_FUNCTION, "inout pin pad has no three_state"),
    (OPEN, 'c2p_en = { c2p = "open", pad = "open" }', "level of c2p is 'open', not 0 or 1"),
    (OPEN, OPEN.replace('"open"', '"opne"'), "level of pad is 'opne', not 0, 1 or open"),
    ("drive_ohm = 700", "drive_ohm = -700", "drive_ohm -700 is negative"),
], ids=["arc without three_state", "enable not an input", "enable sense", "disable sense", "no data",
        "held short", "held level", "side state pin", "inout", "open input", "open misspelt", "drive"])
def test_bad_three_state_config(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(ConfigError, match=message):
        config.load_cells(path)


# POINTS

def test_tie_lines(tri, typical):
    assert decks.tie_lines(tri, typical, {"c2p": 1, "c2p_en": 0}) == ["vtie_c2p c2p 0 dc 1.2",
                                                                      "vtie_c2p_en c2p_en 0 dc 0"]
    assert decks.tie_alters(tri, typical, {"c2p_en": 1, "c2p": 0}) == ("alter vtie_c2p dc = 0",
                                                                       "alter vtie_c2p_en dc = 1.2")


@pytest.mark.parametrize("edge, data, rail", [("rise", "1.2", "0"), ("fall", "0", "3.3")])
def test_enable_point(tri, typical, edge, data, rail):
    point = arc_point(tri, typical, arc_of(tri, "three_state_enable"), 0.2, 2.7, edge)
    assert point.context["input_rises"] and point.context["output_rises"] == (edge == "rise")
    assert point.alters[0].startswith("alter @vin[pulse] = [ 0 1.2 ")
    assert f"alter vtie_c2p dc = {data}" in point.alters
    assert f"alter vpullrail dc = {rail}" in point.alters
    begin, end = RELEASE
    assert f"alter @vpullctl[pwl] = [ 0 0.01 {begin:g} 0.01 {end:g} 0 1 0 ]" in point.alters
    assert end < START


@pytest.mark.parametrize("edge, data, rail", [("rise", "0", "3.3"), ("fall", "1.2", "0")])
def test_disable_point(tri, typical, edge, data, rail):
    point = arc_point(tri, typical, arc_of(tri, "three_state_disable"), 0.2, 2.7, edge, run="delay")
    assert not point.context["input_rises"]
    assert point.alters[0].startswith("alter @vin[pulse] = [ 1.2 0 ")
    assert f"alter vtie_c2p dc = {data}" in point.alters
    assert f"alter vpullrail dc = {rail}" in point.alters
    # ten drive resistances of 120 ohm, held for the whole run
    assert "alter @vpullctl[pwl] = [ 0 0.000833333 1 0.000833333 ]" in point.alters


def test_combinational_point_holds_the_enable(tri, typical):
    point = arc_point(tri, typical, arc_of(tri, "combinational"), 0.2, 2.7, "fall")
    assert point.alters[2:] == ("alter vtie_c2p_en dc = 1.2",)
    assert not point.context["input_rises"] and not point.context["output_rises"]


def two_states(inout):
    return replace(arc_of(inout, "combinational", "p2c"), sides=({"c2p": 0, "c2p_en": 0}, {"c2p": 1, "c2p_en": 0}))


def test_side_states_label_their_points(inout, typical, netlists):
    arc = two_states(inout)
    job = arc_job(inout, typical, arc, [(0.3, 0.06)], netlist_folder=netlists)
    assert [point.label for point in job.points] == [(0.3, 0.06, "rise", 0), (0.3, 0.06, "fall", 0),
                                                     (0.3, 0.06, "rise", 1), (0.3, 0.06, "fall", 1)]
    assert "alter vtie_c2p dc = 1.2" in job.points[2].alters
    assert "vin pad 0 pulse(0 3.3 " in job.deck and "cload p2c 0 1p" in job.deck


def test_tristate_deck(tri, typical, netlists):
    job = arc_job(tri, typical, arc_of(tri, "three_state_disable"), [(0.2, 2.7)], netlist_folder=netlists)
    assert job.kind == "disable"
    assert "bpull pad 0 i = v(pullctl) * (v(pad) - v(pullrail))" in job.deck
    assert "vtie_c2p c2p 0 dc 0" in job.deck and ".global sub!" in job.deck and "$" not in job.deck


def test_pad_capacitance_deck_has_no_load_and_the_driver_off(tri, typical, netlists):
    deck = pincap_job(tri, typical, "pad", netlist_folder=netlists).deck
    assert "cload" not in deck and "vin pad 0 pulse(0 3.3 " in deck
    assert "vtie_c2p_en c2p_en 0 dc 0" in deck
    c2p = pincap_job(tri, typical, "c2p", netlist_folder=netlists).deck
    assert "cload pad 0 1p" in c2p and "vtie_c2p_en c2p_en 0 dc 1.2" in c2p


# SLOWEST SIDE STATE

def figures_in(order):
    slow = [{"cell_rise": 0.30, "rise_transition": 0.11}, {"cell_fall": 0.62, "fall_transition": 0.16}]
    fast = [{"cell_rise": 0.20, "rise_transition": 0.13}, {"cell_fall": 0.61, "fall_transition": 0.19}]
    return slow + fast if order == "slow first" else fast + slow


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_slowest_side_state(inout, order):
    merged = collect(figures_in(order), two_states(inout))
    assert merged == [{"cell_rise": 0.30, "rise_transition": 0.11, "cell_fall": 0.62, "fall_transition": 0.16}]


def test_side_states_short_of_a_figure(inout):
    figures = figures_in("slow first")
    figures[3] = {"cell_rise": 0.2, "rise_transition": 0.1}
    with pytest.raises(ValueError, match="3 cell_rise figures for 2 side states"):
        collect(figures, two_states(inout))


def test_side_states_in_a_broken_block(inout):
    with pytest.raises(ValueError, match="blocks of 4"):
        collect(figures_in("slow first")[:3], two_states(inout))


def test_disable_runs_delay_and_transition_apart(tri):
    arc = arc_of(tri, "three_state_disable")
    figures = [{"cell_rise": 1.4}, {"rise_transition": 9.0}, {"cell_fall": 1.8}, {"fall_transition": 8.0}]
    assert collect(figures, arc) == [{"cell_rise": 1.4, "rise_transition": 9.0, "cell_fall": 1.8,
                                      "fall_transition": 8.0}]


def test_disable_job_points(tri, typical, netlists):
    job = arc_job(tri, typical, arc_of(tri, "three_state_disable"), [(0.2, 2.7)], netlist_folder=netlists)
    assert [point.label for point in job.points] == [(0.2, 2.7, "rise"), (0.2, 2.7, "rise", "transition"),
                                                     (0.2, 2.7, "fall"), (0.2, 2.7, "fall", "transition")]
    delay, transition = job.points[:2]
    # the transition run is the enable point of the same output edge, alter for alter
    enable = arc_job(tri, typical, arc_of(tri, "three_state_enable"), [(0.2, 2.7)], netlist_folder=netlists)
    assert job.deck == enable.deck
    assert transition.alters == enable.points[0].alters and transition.analysis == enable.points[0].analysis
    assert delay.alters != transition.alters
    assert job.points[3].alters == enable.points[1].alters


def test_run_that_the_arc_lacks(tri, typical):
    with pytest.raises(ValueError, match="has no 'transition' run"):
        arc_point(tri, typical, arc_of(tri, "three_state_enable"), 0.2, 2.7, "rise", run="transition")


# MEASURE

def pad_wave(point, knots, volts):
    time = np.arange(0, point.context["stop"] + 0.5e-12, 1e-12)
    return {"time": time, "pad": np.interp(time, knots, volts)}


@pytest.fixture
def zero_to_z(tri, typical):
    return arc_point(tri, typical, arc_of(tri, "three_state_disable"), 0.2, 1.0, "rise", run="delay")


def test_disable_departure(zero_to_z):
    # driven at 0.2 V, the pull lifts the pad by 0.33 V from 1.0 ns to 1.33 ns after the start
    stop = zero_to_z.context["stop"]
    data = pad_wave(zero_to_z, [0, START + 1.0 * NS, START + 1.33 * NS, stop], [0.2, 0.2, 0.53, 3.0])
    figures = DISABLE.measure(data, zero_to_z)
    assert figures == pytest.approx({"cell_rise": 1.33 - 0.125}, abs=1e-6)


def test_disable_one_to_z(tri, typical):
    point = arc_point(tri, typical, arc_of(tri, "three_state_disable"), 0.2, 1.0, "fall", run="delay")
    stop = point.context["stop"]
    data = pad_wave(point, [0, START + 1.0 * NS, START + 2.0 * NS, stop], [3.3, 3.3, 2.97, 0.5])
    assert DISABLE.measure(data, point) == pytest.approx({"cell_fall": 2.0 - 0.125}, abs=1e-6)


@pytest.fixture
def zero_to_z_slope(tri, typical):
    return arc_point(tri, typical, arc_of(tri, "three_state_disable"), 0.2, 1.0, "rise", run="transition")


def test_disable_transition(zero_to_z_slope):
    # the floating pad held at 0 V rises to 3.3 V from 1 ns to 2 ns after the start: 10% to 90% is 0.8 ns
    stop = zero_to_z_slope.context["stop"]
    data = pad_wave(zero_to_z_slope, [0, START + 1 * NS, START + 2 * NS, stop], [0.0, 0.0, 3.3, 3.3])
    assert DISABLE.measure(data, zero_to_z_slope) == pytest.approx({"rise_transition": 0.8}, abs=1e-6)


def test_disable_transition_pad_that_did_not_float(zero_to_z_slope):
    # 0.34 V before the edge is just past 10% of the swing from the pull's 0 V
    stop = zero_to_z_slope.context["stop"]
    data = pad_wave(zero_to_z_slope, [0, START + 1 * NS, START + 2 * NS, stop], [0.34, 0.34, 3.3, 3.3])
    with pytest.raises(WaveformError, match="floating pad sits at 0.34 V"):
        DISABLE.measure(data, zero_to_z_slope)


def test_disable_transition_short_of_the_rail(zero_to_z_slope):
    stop = zero_to_z_slope.context["stop"]
    data = pad_wave(zero_to_z_slope, [0, START + 1 * NS, stop], [0.0, 0.0, 0.9 * 3.3])
    with pytest.raises(Unsettled, match="wanted 3.3 V"):
        DISABLE.measure(data, zero_to_z_slope)


def test_disable_driven_level_just_inside(zero_to_z):
    level = DRIVEN_SHARE * 3.3 * 0.99
    data = pad_wave(zero_to_z, [0, START + NS, zero_to_z.context["stop"]], [level, level, 3.0])
    assert "cell_rise" in DISABLE.measure(data, zero_to_z)


def test_disable_driven_level_just_past(zero_to_z):
    level = DRIVEN_SHARE * 3.3 * 1.01
    data = pad_wave(zero_to_z, [0, START + NS, zero_to_z.context["stop"]], [level, level, 3.0])
    with pytest.raises(WaveformError, match="more than 20% of 3.3 V from its rail"):
        DISABLE.measure(data, zero_to_z)


def test_disable_pad_that_never_leaves(zero_to_z):
    data = pad_wave(zero_to_z, [0, zero_to_z.context["stop"]], [0.1, 0.3])
    with pytest.raises(Unsettled, match="has not reached 0.458 V"):
        DISABLE.measure(data, zero_to_z)


def test_disable_pad_that_returns(zero_to_z):
    stop = zero_to_z.context["stop"]
    data = pad_wave(zero_to_z, [0, START + NS, START + 2 * NS, START + 3 * NS, stop], [0, 0, 1.0, 0, 0])
    with pytest.raises(WaveformError, match="2 crossings"):
        DISABLE.measure(data, zero_to_z)


def test_enable_pad_that_did_not_float(tri, typical):
    # the pull holds the pad at 3.3 V before a Z to 0 edge; 2.96 V is just past 10% of the swing
    point = arc_point(tri, typical, arc_of(tri, "three_state_enable"), 0.2, 1.0, "fall")
    stop = point.context["stop"]
    data = pad_wave(point, [0, START + 1.0 * NS, START + 1.5 * NS, stop], [2.96, 2.96, 0.0, 0.0])
    with pytest.raises(WaveformError, match="floating pad sits at 2.96 V"):
        ARC.measure(data, point)
    data = pad_wave(point, [0, START + 1.0 * NS, START + 1.5 * NS, stop], [2.98, 2.98, 0.0, 0.0])
    assert "cell_fall" in ARC.measure(data, point)


def test_enable_measure_uses_the_output_edge(tri, typical):
    point = arc_point(tri, typical, arc_of(tri, "three_state_enable"), 0.2, 1.0, "fall")
    stop = point.context["stop"]
    data = pad_wave(point, [0, START + 1.0 * NS, START + 1.5 * NS, stop], [3.3, 3.3, 0.0, 0.0])
    assert ARC.measure(data, point) == pytest.approx({"cell_fall": 1.25 - 0.125, "fall_transition": 0.4},
                                                     abs=1e-6)


# LIBERTY

def tri_arcs(cell):
    arcs = []
    for arc in cell.arcs:
        record = arc_record(cell.name, loads=(0.1, 2.0, 20.0) if arc.pin == "pad" else (0.001, 1.0, 3.0))
        record.update(related=arc.related, pin=arc.pin, timing_type=arc.timing_type,
                      timing_sense=arc.timing_sense)
        arcs.append(record)
    return arcs


CAPACITANCES = {"c2p": (0.03, 0.031), "c2p_en": (0.026, 0.027), "pad": (0.24, 0.25)}


@pytest.mark.parametrize("name", [TRI, INOUT])
def test_three_state_liberty(tmp_path, typical, name):
    cell = config.cell(name)
    group = cell_lines(cell, typical, tri_arcs(cell), CAPACITANCES, 14400)
    path = write_library(tmp_path / f"{name}.lib", typical, HEADER, "written by the tests", [group])
    library = parse_liberty(path.read_text())
    pad = next(pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == "pad")
    assert str(pad["three_state"]).strip('"') == "!c2p_en"
    assert str(pad["direction"]) == cell.direction("pad")
    assert float(pad["capacitance"]) == pytest.approx(0.245)
    timings = {str(timing["timing_type"]): timing for timing in pad.get_groups("timing")}
    assert str(timings["three_state_enable"]["timing_sense"]) == "positive_unate"
    assert str(timings["three_state_disable"]["timing_sense"]) == "negative_unate"
    assert len(timings["three_state_disable"].get_groups("rise_transition")) == 1
    assert len(timings["three_state_disable"].get_groups("cell_fall")) == 1
    assert len(timings["three_state_enable"].get_groups("fall_transition")) == 1


def test_inout_pad_carries_both_voltages(typical, inout):
    text = "\n".join(cell_lines(inout, typical, tri_arcs(inout), CAPACITANCES, 14400))
    pad = text[text.index("pin (pad)"):text.index("timing ()")]
    assert "direction : inout;" in pad and "input_voltage : pad;" in pad and "output_voltage : pad;" in pad


def test_three_state_pad_without_capacitance(typical, tri):
    capacitances = {pin: value for pin, value in CAPACITANCES.items() if pin != "pad"}
    with pytest.raises(WriterError, match="no capacitance measured for pad"):
        cell_lines(tri, typical, tri_arcs(tri), capacitances, 14400)


# BATCH CHECK OF THE DISABLE ARC

def test_batch_parse():
    text = "Circuit: x\ndelay_ns = 1.781800e+00\ntransition_ns = 7.548600e+00\n"
    assert meas_batch.parse(text) == pytest.approx((1.7818, 7.5486))


def test_batch_parse_named_figures():
    assert meas_batch.parse("delay_ns = 1.5\n", ("delay_ns",)) == pytest.approx((1.5,))
    with pytest.raises(meas_batch.CheckError, match="0 transition_ns lines"):
        meas_batch.parse("delay_ns = 1.5\n", ("transition_ns",))


@pytest.mark.parametrize("text, message", [
    ("transition_ns = 7.5\n", "0 delay_ns lines"),
    ("delay_ns = 1.2\ndelay_ns = 1.3\ntransition_ns = 7.5\n", "2 delay_ns lines"),
    ("delay_ns = 1.2\n", "0 transition_ns lines"),
    ("delay_ns = 1.2e+0x\ntransition_ns = 7.5\n", "is not a number"),
    ("delay_ns = 1.2\ntransition_ns = nan\n", "transition_ns is not a number"),
])
def test_batch_parse_garbled(text, message):
    with pytest.raises(meas_batch.CheckError, match=message):
        meas_batch.parse(text)


def test_batch_bound():
    assert meas_batch.agrees(1.0, 1.0099) and meas_batch.agrees(1.0099, 1.0)
    assert not meas_batch.agrees(1.0, 1.0101) and not meas_batch.agrees(1.0102, 1.0)
    assert meas_batch.agrees(0.1, 0.1019) and not meas_batch.agrees(0.1, 0.1021)


def test_batch_deck_of_an_arc_with_two_side_states(inout, typical):
    with pytest.raises(meas_batch.CheckError, match="2 side states"):
        meas_batch.batch_decks(inout, typical, two_states(inout), 0.3, 0.06, "rise")


def test_batch_arc_the_cell_lacks(tri):
    with pytest.raises(meas_batch.CheckError, match="no three_state_enable arc to p2c"):
        meas_batch.find_arc(tri, "three_state_enable", "p2c")


def test_batch_disable_deck(tri, typical, netlists):
    (deck, names), (enable, figure) = meas_batch.batch_decks(tri, typical, arc_of(tri, "three_state_disable"),
                                                             0.2, 2.7, "fall", netlist_folder=netlists)
    assert names == ("delay_ns",) and figure == ("transition_ns",)
    assert "ven c2p_en 0 pwl(0 1.2 5e-10 1.2 7.5e-10 0)" in deck
    assert "vtie_c2p c2p 0 dc 1.2" in deck and "rpull pad pullrail 1200" in deck
    assert "meas tran output_at when v(pad)=$&departed fall=1" in deck and "let departed = driven - 0.33" in deck
    assert "transition" not in deck.split(".control")[1]
    # the 1 to Z edge takes its transition from the enable edge to 0, c2p low and the pad held high first
    assert "vin c2p_en 0 pwl(0 0 5e-10 0 7.5e-10 1.2)" in enable and "vtie_c2p c2p 0 dc 0" in enable
    assert "bpull pad 0 i = v(pullctl) * (v(pad) - 3.3)" in enable


def test_batch_enable_deck(tri, typical, netlists):
    [(deck, _)] = meas_batch.batch_decks(tri, typical, arc_of(tri, "three_state_enable"), 0.2, 2.7, "fall",
                                         netlist_folder=netlists)
    assert "vin c2p_en 0 pwl(0 0 5e-10 0 7.5e-10 1.2)" in deck and "vtie_c2p c2p 0 dc 0" in deck
    assert "vpullctl pullctl 0 pwl(0 0.01 1e-10 0.01 2e-10 0 1 0)" in deck
    assert "bpull pad 0 i = v(pullctl) * (v(pad) - 3.3)" in deck
    assert "meas tran low_at when v(pad)=0.33 fall=1" in deck and "meas tran input_at when v(c2p_en)=0.6 rise=1" in deck


def test_batch_pad_to_core_deck(inout, typical, netlists):
    [(deck, _)] = meas_batch.batch_decks(inout, typical, arc_of(inout, "combinational", "p2c"), 0.6, 0.1,
                                         "rise", netlist_folder=netlists)
    assert "vin pad 0 pwl(0 0 5e-10 0 1.25e-09 3.3)" in deck and "vtie_c2p_en c2p_en 0 dc 0" in deck
    assert "meas tran output_at when v(p2c)=0.6 rise=1" in deck and "meas tran input_at when v(pad)=1.65 rise=1" in deck


def test_batch_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(meas_batch.CheckError, match="ngspice is not on PATH"):
        meas_batch.run_batch("* nothing\n.end\n", tmp_path)


@pytest.fixture
def views(tmp_path):
    from nadir_load.kit.netlist_view import write_view
    for name in (TRI, INOUT):
        write_view(name, tmp_path / "netlist")
    return tmp_path / "netlist"


def against_batch(tmp_path, cell, timing_type, pin, slew, load, edge, views):
    from nadir_load.engine import pool

    def run(jobs):
        return [pool.run_job(job, tmp_path / "build") for job in jobs]

    arc = meas_batch.find_arc(cell, timing_type, pin)
    return meas_batch.check(cell, config.corner(TYPICAL), arc, slew, load, edge, run, netlist_folder=views)


@pytest.mark.sim
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_against_batch_deck(tmp_path, fresh_worker, views, tri, edge):
    engine, batch = against_batch(tmp_path, tri, "three_state_disable", "pad", 0.2, 2.7, edge, views)
    assert all(map(meas_batch.agrees, engine, batch)), (engine, batch)
    # the transition is the enable edge's to the same level, far below the pull's RC of
    # 2.2 times 1.2 kohm times the load and the pad's own 0.16 pF
    enable, _ = against_batch(tmp_path, tri, "three_state_enable", "pad", 0.2, 2.7, edge, views)
    assert engine[1] == pytest.approx(enable[1], rel=1e-9)
    assert engine[1] < 0.5 * 2.2 * 1.2 * (2.7 + 0.16)


@pytest.mark.sim
@pytest.mark.parametrize("timing_type, pin, slew, load", [("combinational", "p2c", 0.6, 0.1),
                                                          ("three_state_enable", "pad", 0.6, 3.0)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inout_arcs_against_batch_deck(tmp_path, fresh_worker, views, inout, timing_type, pin, slew, load, edge):
    # signoff drives no inout pin, so these arcs of the bidirectional pad are held here
    engine, batch = against_batch(tmp_path, inout, timing_type, pin, slew, load, edge, views)
    assert all(map(meas_batch.agrees, engine, batch)), (engine, batch)


# INOUT PIN LEFT TO THE DRIVER

def test_inout_pin_left_open(inout, typical, netlists):
    assert inout.held["c2p"] == {"c2p_en": 1, "pad": "open"}
    deck = pincap_job(inout, typical, "c2p", netlist_folder=netlists).deck
    assert "vtie_c2p_en c2p_en 0 dc 1.2" in deck and "vtie_pad" not in deck


# DISABLE TRANSITION RUNS SHARED WITH THE ENABLE ARC

@pytest.mark.parametrize("name", ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA"])
def test_disable_transition_run_is_the_enable_edge(name, typical, netlists):
    cell = config.cell(name)
    enable = next(arc for arc in cell.arcs if arc.timing_type == "three_state_enable")
    disable = next(arc for arc in cell.arcs if arc.timing_type == "three_state_disable")
    points = [(0.08, 0.9), (2.5, 20.0)]
    enabling = arc_job(cell, typical, enable, points, netlist_folder=netlists)
    disabling = arc_job(cell, typical, disable, points, netlist_folder=netlists)
    runs = [point for point in disabling.points if point.context["run"] == "transition"]
    assert (enabling.name, enabling.deck) == (disabling.name, disabling.deck)
    assert [(point.alters, point.analysis, point.stop, point.max_step) for point in runs] == \
        [(point.alters, point.analysis, point.stop, point.max_step) for point in enabling.points]


def test_disable_runs_split_by_kind(tri, typical, netlists):
    job = arc_job(tri, typical, arc_of(tri, "three_state_disable"), [(0.08, 0.9)], netlist_folder=netlists)
    asked = []

    def run(jobs, done=None):
        asked.extend((part.kind, len(part.points)) for part in jobs)
        answers = []
        for part in jobs:
            answers.append([{"cell_rise": 1.0, "rise_transition": 2.0, "run": point.context["run"]}
                            for point in part.points])
        return answers

    merged = run_by_kind(run, job)
    assert asked == [("disable", 2), ("arc", 2)]
    assert [entry["run"] for entry in merged] == [point.context["run"] for point in job.points]
    assert all("cell_rise" not in entry for entry in merged if entry["run"] == "transition")
    assert all(entry["cell_rise"] == 1.0 for entry in merged if entry["run"] == "delay")


def test_enable_arc_runs_before_its_disable_arc():
    cell = config.cell("sg13g2_IOPadInOut4mA")
    chains = produce.arc_chains(cell)
    assert sorted(len(chain) for chain in chains) == [1, 1, 2]
    [pair] = [chain for chain in chains if len(chain) == 2]
    assert [arc.timing_type for arc in pair] == ["three_state_enable", "three_state_disable"]
    assert sorted(id(arc) for chain in chains for arc in chain) == sorted(id(arc) for arc in cell.arcs)
