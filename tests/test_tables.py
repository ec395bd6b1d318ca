import numpy as np
import pytest

from nadir_load.config import Grid, Refine
from nadir_load.pads.arcs import TABLES
from nadir_load.pads.tables import TableError, characterise, interpolate, midpoint_checks, misses

REFINE = Refine(relative=0.02, absolute_ns=0.001, max_points=12)

# four corners of every cell differ
SLEWS = [0.1, 0.5, 1.0]
LOADS = [1.0, 2.0, 4.0]
TABLE = [[1.0, 2.0, 3.0],
         [4.0, 5.0, 7.0],
         [8.0, 11.0, 17.0]]


# REFINEMENT BOUND

def test_miss_just_above_relative_bound():
    assert misses(1.0, 1.0201, REFINE)
    assert misses(1.0, 0.9799, REFINE)


def test_miss_just_below_relative_bound():
    assert not misses(1.0, 1.0199, REFINE)
    assert not misses(1.0, 0.9801, REFINE)


def test_miss_just_above_absolute_bound():
    assert misses(0.01, 0.0111, REFINE)


def test_miss_just_below_absolute_bound():
    assert not misses(0.01, 0.0109, REFINE)


def test_delay_crossing_zero():
    # a 50% delay that crosses zero must settle on the 1 ps floor
    assert not misses(-0.0004, 0.0005, REFINE)
    assert misses(0.0, 0.00101, REFINE)
    assert misses(0.0, -0.00101, REFINE)


def test_negative_figure_bound():
    assert not misses(-1.0, -1.0199, REFINE)
    assert misses(-1.0, -1.0201, REFINE)


# INTERPOLATION

def test_interpolate_last_interval():
    # u = (0.8 - 0.5) / 0.5 = 0.6, v = (3 - 2) / 2 = 0.5 on corners 5, 11, 7, 17
    expected = 0.4 * 0.5 * 5 + 0.6 * 0.5 * 11 + 0.4 * 0.5 * 7 + 0.6 * 0.5 * 17
    assert interpolate(SLEWS, LOADS, TABLE, 0.8, 3.0) == pytest.approx(expected)
    assert expected == pytest.approx(10.8)


def test_interpolate_first_interval():
    # u = 0.25, v = 0.5 on corners 1, 4, 2, 5
    assert interpolate(SLEWS, LOADS, TABLE, 0.2, 1.5) == pytest.approx(2.25)


def test_interpolate_mixed_intervals():
    # slew in the first interval, load in the last: u = 0.75, v = 0.25 on corners 2, 5, 3, 7
    expected = 0.25 * 0.75 * 2 + 0.75 * 0.75 * 5 + 0.25 * 0.25 * 3 + 0.75 * 0.25 * 7
    assert interpolate(SLEWS, LOADS, TABLE, 0.4, 2.5) == pytest.approx(expected)


def test_interpolate_rows_are_slews():
    transposed = np.asarray(TABLE).T
    assert interpolate(SLEWS, LOADS, transposed, 0.8, 3.0) != pytest.approx(10.8)


@pytest.mark.parametrize("row", range(3))
@pytest.mark.parametrize("column", range(3))
def test_interpolate_on_grid(row, column):
    assert interpolate(SLEWS, LOADS, TABLE, SLEWS[row], LOADS[column]) == TABLE[row][column]


def test_interpolate_beyond_axes_extends_end_segment():
    # 20% past the last slew on the last load line: 17 + 0.2 * (17 - 7)
    assert interpolate(SLEWS, LOADS, TABLE, 1.1, 4.0) == pytest.approx(19.0)


def test_midpoint_checks():
    checks = midpoint_checks([1.0, 2.0], [10.0, 20.0, 40.0])
    points = [point for point, _ in checks]
    assert points == [(1.5, 10.0), (1.5, 20.0), (1.5, 40.0), (1.0, 15.0), (2.0, 15.0),
                      (1.0, 30.0), (2.0, 30.0), (1.5, 15.0), (1.5, 30.0)]
    assert checks[-1][1] == {"slew": 0, "load": 1}


# CHARACTERISE

def runner(function, cached=False):
    calls = []

    def run(jobs, done=None):
        figures = []
        for point in jobs[0].points:
            slew, load, edge = point.label
            value = function(slew, load)
            names = TABLES[:2] if edge == "rise" else TABLES[2:]
            figures.append(dict({name: value for name in names}, cached=cached, transients=2))
            if done is not None:
                done(figures[-1])
        calls.append(len(figures))
        return [figures]

    return run, calls


@pytest.fixture
def netlists(tmp_path, pad16):
    (tmp_path / f"{pad16.name}.sp").write_text("* view\n")
    return tmp_path


def arc_tables(pad16, typical, netlists, function, grid, refine=REFINE, cached=False, say=None):
    run, calls = runner(function, cached)
    result = characterise(pad16, typical, pad16.arcs[0], grid, refine, run=run, netlist_folder=netlists,
                          say=say or (lambda text: None))
    return result, calls


def test_bilinear_needs_no_refinement(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5, 1.0), load_pf=(1.0, 2.0, 4.0))
    result, calls = arc_tables(pad16, typical, netlists, lambda s, l: 1 + 2 * s + 3 * l + 0.5 * s * l, grid)
    assert result["input_slew_ns"] == [0.1, 0.5, 1.0] and result["load_pf"] == [1.0, 2.0, 4.0]
    assert result["refinement"]["passes"] == 1 and calls == [2 * (9 + 16)]
    assert result["tables"]["cell_rise"][2][2] == pytest.approx(1 + 2 + 12 + 2)


def bump(values):
    return lambda s, l: l + values.get(round(l, 6), 0.0)


# 2% of the simulated 2.5 + d is passed once d exceeds 0.05 / 0.98 = 0.05102
def test_miss_just_above_bound_refines(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 2.0, 3.0))
    result, _ = arc_tables(pad16, typical, netlists, bump({2.5: 0.0511}), grid)
    assert 2.5 in result["load_pf"]


def test_miss_just_below_bound_keeps_grid(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 2.0, 3.0))
    result, _ = arc_tables(pad16, typical, netlists, bump({2.5: 0.0509}), grid)
    assert result["load_pf"] == [1.0, 2.0, 3.0] and result["refinement"]["passes"] == 1


def test_refinement_stops_at_max_points(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 2.0, 4.0))
    refine = Refine(relative=0.02, absolute_ns=0.001, max_points=5)
    result, _ = arc_tables(pad16, typical, netlists, lambda s, l: l ** 3, grid, refine)
    assert len(result["load_pf"]) == 5 and result["load_pf"] == sorted(result["load_pf"])
    assert result["refinement"]["remaining_misses"]


@pytest.mark.parametrize("worst, other", [
    (1.5, 2.5),
    (2.5, 1.5),
])
def test_short_room_refines_worst(pad16, typical, netlists, worst, other):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 2.0, 3.0))
    refine = Refine(relative=0.02, absolute_ns=0.001, max_points=4)
    result, _ = arc_tables(pad16, typical, netlists, bump({worst: 0.5, other: 0.1}), grid, refine)
    assert worst in result["load_pf"] and other not in result["load_pf"]


@pytest.mark.parametrize("large_at", [0.1, 0.5])
def test_interval_keeps_its_largest_miss(pad16, typical, netlists, large_at):
    # Load 1.5 misses by 0.6 at one slew and by 0.1 at the other, load 2.5 by 0.3 at both.
    # With room for one midpoint, 1.5 must win on its larger miss whichever slew is checked first.
    small_at = 0.5 if large_at == 0.1 else 0.1
    bumps = {(large_at, 1.5): 0.6, (small_at, 1.5): 0.1, (0.1, 2.5): 0.3, (0.5, 2.5): 0.3}
    function = lambda s, l: 2 * l + bumps.get((round(s, 6), round(l, 6)), 0.0)  # noqa: E731
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 2.0, 3.0))
    refine = Refine(relative=0.02, absolute_ns=0.001, max_points=4)
    result, _ = arc_tables(pad16, typical, netlists, function, grid, refine)
    assert result["load_pf"] == [1.0, 1.5, 2.0, 3.0]


def test_load_curvature_refines_loads_only(pad16, typical, netlists):
    # the centres miss too, but the load midpoints explain them
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 3.0))
    result, _ = arc_tables(pad16, typical, netlists, lambda s, l: s + l ** 2, grid)
    assert result["input_slew_ns"] == [0.1, 0.5]
    assert len(result["load_pf"]) > 2


def test_slew_curvature_refines_slews_only(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 3.0))
    result, _ = arc_tables(pad16, typical, netlists, lambda s, l: 10 * s ** 2 + l, grid)
    assert result["load_pf"] == [1.0, 3.0]
    assert len(result["input_slew_ns"]) > 2


def test_lone_centre_miss_refines_both(pad16, typical, netlists):
    # a bump at the centre alone: no edge midpoint sees it
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 3.0))
    centre = (round(0.3, 6), round(2.0, 6))
    function = lambda s, l: 10 * l + (0.5 if (round(s, 6), round(l, 6)) == centre else 0.0)  # noqa: E731
    result, _ = arc_tables(pad16, typical, netlists, function, grid)
    assert 0.3 in result["input_slew_ns"] and 2.0 in result["load_pf"]


def test_table_falling_with_load_refused(pad16, typical, netlists):
    grid = Grid(slew_ns=(0.1, 0.5), load_pf=(1.0, 3.0))
    with pytest.raises(TableError, match=r"cell_rise falls from .* between 1 and 3 pF at 0.5 ns"):
        arc_tables(pad16, typical, netlists, lambda s, l: 5 - l if s > 0.3 else l, grid)


# PROGRESS

@pytest.mark.parametrize("cached, counts", [(False, "0 from the cache, {done} run, {transients} transients"),
                                            (True, "{done} from the cache, 0 run, 0 transients")])
def test_progress_within_a_pass(pad16, typical, netlists, cached, counts):
    # 9 grid points and 16 midpoints, two edges each: 50 points, a line at every 5
    said = []
    grid = Grid(slew_ns=(0.1, 0.5, 1.0), load_pf=(1.0, 2.0, 4.0))
    result, _ = arc_tables(pad16, typical, netlists, lambda s, l: 1 + s + l, grid, cached=cached, say=said.append)
    title = f"{pad16.name} {typical.name} c2p->pad combinational: pass 1"
    assert said[:-1] == [f"{title}: {done} of 50 points done, " + counts.format(done=done, transients=2 * done)
                         for done in range(5, 50, 5)]
    assert said[-1].startswith(f"{title}, 25 grid points as 50 points (" + counts.format(done=50, transients=100)
                               + "), 25 grid points done, grid 3 x 3, ")
    assert "cached" not in result["tables"] and set(result["tables"]) == set(TABLES)
