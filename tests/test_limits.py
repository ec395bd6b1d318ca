import numpy as np
import pytest

from nadir_load import config
from nadir_load.engine.pool import Point
from nadir_load.limits import transition
from nadir_load.limits.bisection import LimitError
from nadir_load.limits.clean import CLEAN, is_clean
from nadir_load.pads import waveform
from nadir_load.pads.arcs import START

NOMINAL = "typ_1p2V_3p3V_25C"


@pytest.fixture
def out16():
    return config.cell("sg13g2_IOPadOut16mA")


@pytest.fixture
def nominal():
    return config.corner(NOMINAL)


@pytest.fixture(autouse=True)
def no_views(tmp_path, monkeypatch):
    # the jobs are built but never run, so a stand-in path for each netlist view will do
    from nadir_load.pads import decks
    monkeypatch.setattr(decks, "netlist_path", lambda name, folder=None: tmp_path / f"{name}.sp")


# LEAST LOAD OVER THE EDGES

def edge(name, limit, own=0.3):
    return {"edge": name, "limit_pf": limit, "own_transition_ns": own}


@pytest.mark.parametrize("edges, expected", [
    ([edge("rise", 4.2), edge("fall", 5.1)], (4.2, "rise")),
    ([edge("fall", 5.1), edge("rise", 4.2)], (4.2, "rise")),
    ([edge("rise", 5.1), edge("fall", 4.2)], (4.2, "fall")),
    ([edge("fall", 4.2), edge("rise", 5.1)], (4.2, "fall")),
])
def test_least_load_in_both_orders(edges, expected):
    assert transition.least_load(edges) == expected


def test_edge_failing_at_the_floor_leaves_no_limit():
    assert transition.least_load([edge("rise", 4.2), edge("fall", None, 1.25)]) == (None, "fall")


# ONE EDGE, WITH A MADE-UP PIN

def fake_transients(monkeypatch, law, runs):
    """pool.run_job answered by law(load) for the output transition."""
    def run_job(job, build=None):
        [point] = job.points
        slew, load, edge = point.label
        runs.append((job.kind, slew, load, edge))
        if job.kind == "clean":
            return [{"crossings": 1.0, "excursion": 0.0 if slew <= 1.6 else 0.2}]
        name = "rise_transition" if edge == "rise" else "fall_transition"
        return [{name: law(load)}]
    monkeypatch.setattr(transition.pool, "run_job", run_job)


def task(cell, corner, edge_name, loads=(0.1, 0.3, 0.9, 2.7, 8.0, 20.0), row=None):
    arc = cell.arcs[0]
    loads = list(loads)
    return {"cell": cell, "corner": corner, "arc": arc, "edge": edge_name, "rule": 1.2, "slew": 2.5,
            "loads": loads, "row": row or [0.25 * load + 0.2 for load in loads]}


def test_capacitance_edge_bisects_the_table_bracket(monkeypatch, out16, nominal):
    runs = []
    fake_transients(monkeypatch, lambda load: 0.25 * load + 0.2, runs)
    result = transition.capacitance_task(task(out16, nominal, "rise"))
    # 0.25 C + 0.2 = 1.2 ns at 4 pF, bracketed by 2.7 and 8 pF
    assert result["bracket_pf"] == [2.7, 8.0]
    assert result["limit_pf"] < 4.0 <= result["failing_pf"] and result["failing_pf"] / result["limit_pf"] <= 1.01
    assert result["own_transition_ns"] == pytest.approx(0.2025)
    assert result["change_ps"] == pytest.approx(0.25 * 0.05 * result["limit_pf"] * 1e3)
    assert not result["own_edge"]
    assert {run[1] for run in runs} == {2.5}


def test_capacitance_edge_of_a_negative_arc(monkeypatch, nominal):
    runs = []
    fake_transients(monkeypatch, lambda load: 0.25 * load + 0.2, runs)
    cell = config.cell("sg13g2_IOPadOut16mA")
    negative = cell.arcs[0].__class__(**{**cell.arcs[0].__dict__, "timing_sense": "negative_unate"})
    assert transition.edge_through(negative, "rise") == "fall"
    assert transition.edge_through(cell.arcs[0], "rise") == "rise"


def test_enable_arc_is_named_by_its_output_edge():
    tri = config.cell("sg13g2_IOPadTriOut16mA")
    enable = next(arc for arc in tri.arcs if arc.timing_type == "three_state_enable")
    assert transition.edge_through(enable, "rise") == "rise" and transition.edge_through(enable, "fall") == "fall"


def test_least_load_over_two_arcs(monkeypatch):
    edges = [{"arc": "c2p->pad combinational", "edge": "rise", "limit_pf": 1.90, "own_transition_ns": 0.3},
             {"arc": "c2p->pad combinational", "edge": "fall", "limit_pf": 1.96, "own_transition_ns": 0.3},
             {"arc": "c2p_en->pad three_state_enable", "edge": "rise", "limit_pf": 1.88, "own_transition_ns": 0.3},
             {"arc": "c2p_en->pad three_state_enable", "edge": "fall", "limit_pf": 1.95, "own_transition_ns": 0.3}]
    assert transition.least_load(edges) == (1.88, "rise")
    assert transition.least_load(edges[::-1]) == (1.88, "rise")


def test_pin_limited_by_its_own_edge(monkeypatch, out16, nominal):
    # 1.1967 ns at 0.01 pF rising by 0.0333 ns/pF: 5% of the 0.1 pF limit is 0.17 ps
    law = lambda load: 1.1967 + 0.0333 * load  # noqa: E731
    fake_transients(monkeypatch, law, [])
    result = transition.capacitance_task(task(out16, nominal, "fall", row=[law(load) for load in
                                                                           (0.1, 0.3, 0.9, 2.7, 8.0, 20.0)]))
    assert 0.09 < result["limit_pf"] < 0.1 and result["own_edge"]


def test_own_edge_mark_just_past_one_picosecond(monkeypatch, out16, nominal):
    # a slope that gives 1.0 ps over 5% of the limit stays unmarked; just under 1 ps is marked
    for slope, marked in ((0.25, False), (0.0002, True)):
        law = lambda load, slope=slope: 1.2 - slope * 4.0 + slope * load  # noqa: E731
        fake_transients(monkeypatch, law, [])
        result = transition.capacitance_task(task(out16, nominal, "rise",
                                                  row=[law(load) for load in (0.1, 0.3, 0.9, 2.7, 8.0, 20.0)]))
        assert result["own_edge"] is marked


def test_floor_already_fails(monkeypatch, out16, nominal):
    runs = []
    fake_transients(monkeypatch, lambda load: 1.25 + 0.01 * load, runs)
    result = transition.capacitance_task(task(out16, nominal, "fall", row=[1.3] * 6))
    assert result["limit_pf"] is None and result["own_transition_ns"] == pytest.approx(1.2501)
    assert len(runs) == 1


def test_table_bracket_that_does_not_hold(monkeypatch, out16, nominal):
    # the table says 2.7 pF passes, the run says it fails
    fake_transients(monkeypatch, lambda load: 0.5 * load, [])
    with pytest.raises(LimitError, match="low end 2.7 of the bracket already fails"):
        transition.capacitance_task(task(out16, nominal, "rise"))


def test_slew_capped(monkeypatch, out16, nominal):
    fake_transients(monkeypatch, lambda load: 0.5, [])
    result = transition.slew_task({"cell": out16, "corner": nominal, "arc": out16.arcs[0], "edge": "rise",
                                   "load": 0.1, "slews": [0.02, 0.9, 1.2]})
    assert result["capped"] and result["limit_ns"] == 1.2


def test_slew_bisected_below_the_cap(monkeypatch, out16, nominal):
    fake_transients(monkeypatch, lambda load: 0.5, [])
    result = transition.slew_task({"cell": out16, "corner": nominal, "arc": out16.arcs[0], "edge": "rise",
                                   "load": 0.1, "slews": [0.02, 0.9, 2.5]})
    assert not result["capped"] and result["limit_ns"] <= 1.6 < result["failing_ns"]


# THE CELL

def test_cell_limits_picks_least_edge_and_least_slew(out16, nominal):
    arc = {"related": "c2p", "pin": "pad", "timing_type": "combinational", "input_slew_ns": [0.02, 2.5],
           "load_pf": [0.1, 20.0], "tables": {"rise_transition": [[0.1, 5.0], [0.2, 5.1]],
                                              "fall_transition": [[0.1, 5.0], [0.2, 5.1]]}}
    answers = {("capacitance", "rise"): {"pin": "pad", "edge": "rise", "limit_pf": 4.4, "own_transition_ns": 0.2},
               ("capacitance", "fall"): {"pin": "pad", "edge": "fall", "limit_pf": 4.1, "own_transition_ns": 0.2},
               ("slew", "rise"): {"pin": "c2p", "edge": "rise", "limit_ns": 2.5},
               ("slew", "fall"): {"pin": "c2p", "edge": "fall", "limit_ns": 1.9}}

    def run(function, tasks, what, deck):
        assert function is transition.run_task
        return [answers[(kind, item["edge"])] for kind, item in tasks]

    found = transition.cell_limits(out16, nominal, [arc], lambda pin: 1.2, run=run)
    assert found["max_capacitance"] == {"pad": 4.1} and found["max_transition"] == {"c2p": 1.9}


def test_limit_arcs_of_the_bidirectional_pad():
    outputs, inputs = transition.limit_arcs(config.cell("sg13g2_IOPadInOut4mA"))
    assert sorted((arc.related, arc.pin, arc.timing_type) for arc in outputs) == [
        ("c2p", "pad", "combinational"), ("c2p_en", "pad", "three_state_enable"), ("pad", "p2c", "combinational")]
    assert sorted((arc.related, arc.timing_type) for arc in inputs) == [
        ("c2p", "combinational"), ("c2p_en", "three_state_enable"), ("pad", "combinational")]


# CLEAN EDGE

def clean_point(rising=True):
    return Point(label=(1.0, 0.1, "rise"), alters=(), analysis="", stop=10e-9, max_step=1e-11,
                 context={"pin": "pad", "out_rail": 3.3, "output_rises": rising, "stop": 10e-9})


def ramp_with(bump=0.0, rising=True):
    time = np.linspace(0, 10e-9, 2001)
    value = np.clip((time - START - 1e-9) / 2e-9, 0, 1) * 3.3
    # a turn back after the edge has passed 50%
    value = value - bump * 3.3 * np.exp(-((time - 5.0e-9) / 0.2e-9) ** 2)
    if not rising:
        value = 3.3 - value
    return {"time": time, "pad": value}


@pytest.mark.parametrize("rising", [True, False])
def test_clean_edge(rising):
    figures = CLEAN.measure(ramp_with(0.0, rising), clean_point(rising))
    assert figures == {"crossings": 1.0, "excursion": 0.0} and is_clean(figures)


@pytest.mark.parametrize("bump, clean", [(0.099, True), (0.101, False)])
def test_turn_back_just_inside_and_past(bump, clean):
    figures = CLEAN.measure(ramp_with(bump), clean_point())
    assert is_clean(figures) is clean


def test_second_crossing_is_not_clean():
    data = ramp_with(0.0)
    data["pad"] = np.where((data["time"] > 6e-9) & (data["time"] < 6.5e-9), 0.0, data["pad"])
    figures = CLEAN.measure(data, clean_point())
    assert figures["crossings"] == 3.0 and not is_clean(figures)


def test_no_crossing_fails():
    data = ramp_with(0.0)
    data["pad"] = np.zeros_like(data["pad"])
    point = clean_point()
    point.context["output_rises"] = False
    with pytest.raises(waveform.WaveformError, match="never crosses"):
        CLEAN.measure(data, point)


# READ FROM THE WRITTEN TABLES

@pytest.mark.parametrize("row, expected", [
    ([0.5, 1.0, 1.4], 0.3 + (1.2 - 1.0) / 0.4 * (0.9 - 0.3)),     # in the last interval
    ([0.5, 1.2, 1.4], 0.3),                                         # on a point
    ([1.1, 1.3, 1.5], 0.1 + 0.1 / 0.2 * 0.2),                       # in the first interval
    ([1.25, 1.5, 1.7], 0.1 - 0.05 / 0.25 * 0.2),                    # read back before the first point
    ([0.5, 0.8, 1.1], None),                                        # never
])
def test_row_crossing(row, expected):
    found = transition.row_crossing([0.1, 0.3, 0.9], row, 1.2)
    assert found == (None if expected is None else pytest.approx(expected))


def crossing_arc(timing_type, rise_row, fall_row, loads=(0.1, 0.3, 0.9)):
    rows = {"rise_transition": rise_row, "fall_transition": fall_row}
    return {"related": "c2p_en" if timing_type != "combinational" else "c2p", "pin": "pad",
            "timing_type": timing_type, "load_pf": list(loads), "input_slew_ns": [0.02, 2.5],
            "tables": {name: [[0.1, 0.1, 0.1], row] for name, row in rows.items()}}


@pytest.mark.parametrize("order", [1, -1])
def test_read_limit_least_over_arcs_and_edges(order):
    # the enable fall reaches 1.2 ns first, at 0.6 pF; a faster slew row (0.1 ns) is never read
    arcs = [crossing_arc("combinational", [0.5, 1.0, 1.3], [0.5, 0.9, 1.25]),
            crossing_arc("three_state_enable", [0.5, 1.0, 1.35], [0.5, 0.8, 1.6])]
    load, what = transition.read_limit(arcs[::order], "pad", 1.2)
    assert load == pytest.approx(0.3 + 0.4 / 0.8 * 0.6)
    assert what == "fall of c2p_en->pad three_state_enable"
    assert transition.read_limit(arcs, "p2c", 1.2) == (None, None)


# WRITTEN AS OPENSTA CHECKS IT

@pytest.mark.parametrize("found_pf, bound", [(0.4, "runs"), (0.5, "tables as read")])
def test_written_limit_held_to_the_tables(found_pf, bound):
    # the tables reach 1.2 ns at 0.6 pF read as the whole pin load, so with 0.13 pF of the pin's own the
    # runs' 0.5 pF (0.63 pF with it) is held to 0.6 pF, while 0.4 pF (0.53 pF) stands
    arcs = [crossing_arc("combinational", [0.5, 0.8, 1.6], [0.5, 0.8, 1.4])]
    found = {"max_capacitance": {"pad": found_pf}, "max_transition": {}}
    written = transition.with_own_capacitance(found, {"pad": (0.13, 0.12)}, arcs, lambda pin: 1.2)
    assert written["bound"] == {"pad": bound}
    assert written["max_capacitance"]["pad"] == pytest.approx(min(found_pf + 0.13, 0.6))
    assert written["read_pf"]["pad"] == {"load_pf": pytest.approx(0.6), "table": "rise of c2p->pad combinational"}
    assert written["external_pf"] == {"pad": found_pf}


def test_tables_past_the_rule_at_every_load():
    arcs = [crossing_arc("combinational", [1.5, 1.6, 1.7], [1.5, 1.6, 1.7], loads=(0.1, 0.2, 0.9))]
    found = {"max_capacitance": {"pad": 0.05}, "max_transition": {}}
    with pytest.raises(LimitError, match="reaches 1.2 ns at no positive load"):
        transition.with_own_capacitance(found, {}, arcs, lambda pin: 1.2)

@pytest.mark.parametrize("own", [(0.128057, 0.128107), (0.128107, 0.128057)])
def test_own_capacitance_added_on_a_pin_that_carries_one(own):
    found = {"max_capacitance": {"pad": 1.0, "p2c": 0.8}, "max_transition": {"c2p": 2.5}}
    written = transition.with_own_capacitance(found, {"pad": own, "c2p": (0.0332, 0.0331)})
    assert written["max_capacitance"] == {"pad": pytest.approx(1.128107), "p2c": 0.8}
    assert written["external_pf"] == {"pad": 1.0, "p2c": 0.8} and written["own_pf"] == {"pad": 0.128107}
    assert found["max_capacitance"] == {"pad": 1.0, "p2c": 0.8}
