import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse.linalg import splu
from skfem import Basis, BilinearForm, ElementDG, ElementTriP0, ElementTriP2, MeshTri, asm
from skfem.helpers import dot, grad

from nadir_load.engine.pool import workers
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError, kit_file

EPSILON_0 = 8.8541878128e-3     # vacuum permittivity, fF/um
TOLERANCE = 1e-9                # um; points closer than this are one point
SAMPLES = 1001                  # per interval, to integrate the cell-size function
ROUNDS = 200                    # passes that shrink cells beside a jump of more than the grading
MARGIN = 0.95                   # of the grading's logarithm, so sampled cells stay within it
VICTIM = 1                      # conductors are ordered left aggressor, victim, right aggressor


class FieldError(RuntimeError):
    pass


# MESH AXES

def _merge(points):
    merged = []
    for point in sorted(points):
        if not merged or point - merged[-1] > TOLERANCE:
            merged.append(point)
    return merged


def _size(x, sources, coarsest, rate):
    size = np.full_like(x, coarsest)
    for low, high, value in sources:
        distance = np.maximum(low - x, 0.0) + np.maximum(x - high, 0.0)
        size = np.minimum(size, value + rate * distance)
    return size


def _place(points, sources, coarsest, rate):
    ends = np.array([edge for low, high, _ in sources for edge in (low, high)])
    spread = np.unique(np.concatenate([np.linspace(0.0, 1.0, SAMPLES), np.geomspace(1e-7, 1.0, SAMPLES // 3),
                                       1.0 - np.geomspace(1e-7, 1.0, SAMPLES // 3)]))
    nodes = [points[0]]
    for low, high in zip(points, points[1:]):
        inner = ends[(ends > low) & (ends < high)]
        x = np.unique(np.concatenate([low + (high - low) * spread, inner]))
        weight = 1.0 / _size(x, sources, coarsest, rate)
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(x) * (weight[1:] + weight[:-1]) / 2)])
        count = max(1, math.ceil(cumulative[-1] - 1e-6))
        nodes += list(np.interp(cumulative[-1] * np.arange(1, count) / count, cumulative, x)) + [high]
    return np.array(nodes)


def graded_axis(start, end, fixed, fine, finest, coarsest, grading):
    """Nodes from start to end through every fixed point. Cells are finest at each fine point and
    grow away from it geometrically, neighbour to neighbour by at most the grading, up to coarsest."""
    points = _merge([start, end] + [point for point in fixed if start < point < end])
    rate = math.log(grading) * MARGIN
    # the size at a fine point is set so that the cell that starts there, which grows along with
    # the size function, ends no wider than finest
    first = finest * rate / math.expm1(rate)
    sources = [(point, point, first) for point in fine if start - TOLERANCE <= point <= end + TOLERANCE]
    sources += [(low, high, high - low) for low, high in zip(points, points[1:])]
    for _ in range(ROUNDS):
        nodes = _place(points, sources, coarsest, rate)
        cells = np.diff(nodes)
        ratios = cells[1:] / cells[:-1]
        jumps = np.nonzero((ratios > grading) | (ratios < 1.0 / grading))[0]
        if not jumps.size:
            return nodes
        for index in jumps:
            small = index if cells[index] < cells[index + 1] else index + 1
            sources.append((nodes[small], nodes[small + 1], cells[small]))
    raise FieldError(f"no axis from {start:g} to {end:g} um holds the grading {grading:g} after {ROUNDS} passes")


# ORDERING
# SuperLU's own orderings fill the factor of this mesh about as much as a nested dissection, but
# factor it two to three times slower, so the unknowns are ordered here by cutting the domain
# along mesh lines. No element crosses a mesh line, so the unknowns on a cut separate its sides.

def _cut(index, places, lines, order, leaf):
    if index.size <= leaf:
        order.append(index)
        return
    spans = [places[axis][index] for axis in range(2)]
    axis = int(np.ptp(spans[1]) > np.ptp(spans[0]))
    position = spans[axis]
    candidates = lines[axis][(lines[axis] > position.min()) & (lines[axis] < position.max())]
    if not candidates.size:
        order.append(index)
        return
    line = candidates[np.argmin(abs(candidates - np.median(position)))]
    _cut(index[position < line], places, lines, order, leaf)
    _cut(index[position > line], places, lines, order, leaf)
    order.append(index[position == line])


def dissection(locations, vertices, leaf=64):
    """An elimination order of unknowns at the given locations (2 x N) by nested dissection along
    the mesh lines through the vertices (2 x M)."""
    places, lines = [], []
    for axis in range(2):
        values, place = np.unique(np.round(locations[axis], 9), return_inverse=True)
        places.append(place)
        lines.append(np.nonzero(np.isin(values, np.round(vertices[axis], 9)))[0])
    order = []
    _cut(np.arange(locations.shape[1]), places, lines, order, leaf)
    return np.concatenate(order)


# SOLUTION

@BilinearForm
def _laplace(u, v, w):
    return w.er * dot(grad(u), grad(v))


@dataclass(frozen=True)
class Mesh:
    finest_um: float
    coarsest_um: float
    grading: float
    refine: int = 0             # times every triangle is split in four after the cut


def _facets_on(mesh, facets, rectangle):
    left, right, bottom, top = rectangle
    x, y = mesh.p[:, mesh.facets[:, facets]].mean(axis=1)
    across = (x > left - TOLERANCE) & (x < right + TOLERANCE)
    along = (y > bottom - TOLERANCE) & (y < top + TOLERANCE)
    on_sides = along & ((abs(x - left) < TOLERANCE) | (abs(x - right) < TOLERANCE))
    on_ends = across & ((abs(y - bottom) < TOLERANCE) | (abs(y - top) < TOLERANCE))
    return facets[on_sides | on_ends]


class CrossSection:
    """Conductors (left, right, bottom, top in um) cut out of the stack between two sides, over the
    ground plane at y = 0. Sides and top keep zero normal field."""

    def __init__(self, stack, rectangles, left, right, mesh):
        fine_x = [edge for rectangle in rectangles for edge in rectangle[:2]]
        fine_y = [edge for rectangle in rectangles for edge in rectangle[2:]]
        x = graded_axis(left, right, fine_x, fine_x, mesh.finest_um, mesh.coarsest_um, mesh.grading)
        y = graded_axis(0.0, stack.top, list(stack.interfaces) + fine_y, fine_y,
                        mesh.finest_um, mesh.coarsest_um, mesh.grading)
        grid = MeshTri.init_tensor(x, y)
        cx, cy = grid.p[:, grid.t].mean(axis=1)
        inside = np.zeros(grid.nelements, dtype=bool)
        for low, high, bottom, top in rectangles:
            inside |= (cx > low) & (cx < high) & (cy > bottom) & (cy < top)
        grid = grid.remove_elements(np.nonzero(inside)[0])
        if mesh.refine:
            grid = grid.refined(mesh.refine)

        self.stack, self.rectangles, self.mesh = stack, tuple(rectangles), grid
        self.basis = Basis(grid, ElementTriP2(), intorder=2)
        tops = np.array([piece.top for piece in stack.slices])
        layer = np.minimum(np.searchsorted(tops, grid.p[1, grid.t].mean(axis=0)), len(tops) - 1)
        permittivity = np.array([piece.er for piece in stack.slices])[layer]
        er = self.basis.with_element(ElementDG(ElementTriP0())).interpolate(permittivity)
        self.stiffness = asm(_laplace, self.basis, er=er).tocsr()

        boundary = grid.boundary_facets()
        ground = boundary[abs(grid.p[1, grid.facets[:, boundary]].mean(axis=0)) < TOLERANCE]
        self.ground = self.basis.get_dofs(ground).all()
        self.conductors = [self.basis.get_dofs(_facets_on(grid, boundary, rectangle)).all()
                           for rectangle in rectangles]
        if not self.ground.size or any(not dofs.size for dofs in self.conductors):
            raise FieldError("a conductor or the ground plane has no boundary in the mesh")
        fixed = np.concatenate([self.ground] + self.conductors)
        if np.unique(fixed).size != fixed.size:
            raise FieldError("two conductors, or a conductor and the ground plane, touch")
        free = np.setdiff1d(np.arange(self.basis.N), fixed)
        self.free = free[dissection(self.basis.doflocs[:, free], grid.p)]
        self.fixed = fixed
        rows = self.stiffness[self.free]
        self._boundary = rows[:, self.fixed]
        self._factor = splu(rows[:, self.free].tocsc(), permc_spec="NATURAL", diag_pivot_thresh=0.0,
                            options={"SymmetricMode": True})

    @property
    def dofs(self):
        return self.basis.N

    def potential(self, driven):
        """The potential with conductor `driven` at 1 V and every other conductor and the ground at 0 V."""
        potential = np.zeros(self.basis.N)
        potential[self.conductors[driven]] = 1.0
        potential[self.free] = self._factor.solve(-(self._boundary @ potential[self.fixed]))
        return potential

    def maxwell(self):
        """The Maxwell capacitance matrix in fF/um: entry (j, k) is the charge on j with k at 1 V."""
        count = len(self.conductors)
        matrix = np.zeros((count, count))
        for driven in range(count):
            reaction = self.stiffness @ self.potential(driven)
            for index, dofs in enumerate(self.conductors):
                matrix[index, driven] = EPSILON_0 * reaction[dofs].sum()
        return matrix


# Solutions of this process, by cross-section: the Maxwell matrix, the unknowns and the seconds
_solved = {}


def _solve(key):
    start = time.perf_counter()
    section = CrossSection(*key)
    matrix = section.maxwell()
    return matrix, section.dofs, time.perf_counter() - start


def solved():
    """The memo of this process: each cross-section's Maxwell matrix, unknowns and seconds."""
    return dict(_solved)


def _maxwell(*key):
    if key not in _solved:
        _solved[key] = _solve(key)
    return _solved[key]


def solve_ahead(keys, count=None):
    """Solve the cross-sections not yet solved on worker processes, largest first."""
    missing = sorted(set(key for key in keys if key not in _solved), key=lambda key: (-key[4].refine, key[2]))
    count = min(count or workers(), len(missing))
    if count < 2:
        return
    # each solve holds one core
    os.environ.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    with ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("spawn")) as pool:
        for key, solution in zip(missing, pool.map(_solve, missing)):
            _solved[key] = solution


# WIRES

@dataclass(frozen=True)
class WireRC:
    layer: str
    width_um: float
    spacing_um: float
    r_ohm_per_um: float
    ground_ff_per_um: float
    coupling_ff_per_um: float        # victim to one aggressor, the mean of the two sides
    coupling_sides: tuple            # victim to the left and to the right aggressor
    total_ff_per_um: float           # the victim's own entry of the Maxwell matrix
    outer_ground_ff_per_um: float    # row sum of an outer line, the mean of the two
    outer_coupling_ff_per_um: float  # outer line to outer line, across the victim
    maxwell: tuple
    dofs: int
    seconds: float                   # of the solve that made it; a memoised call returns its first time

    @property
    def asymmetry(self):
        left, right = self.coupling_sides
        return abs(left - right) / self.coupling_ff_per_um


def mesh_of(settings, refine=0):
    field = settings.field
    return Mesh(field.finest_um, field.coarsest_um, field.grading, refine)


def lines(stack, layer, width_um, spacing_um, side_um):
    """Three lines of a layer, victim in the middle, and the sides of the domain."""
    conductor = stack.conductor(layer)
    pitch = width_um + spacing_um
    rectangles = tuple((center - width_um / 2, center + width_um / 2, conductor.bottom, conductor.top)
                       for center in (-pitch, 0.0, pitch))
    return rectangles, rectangles[0][0] - side_um, rectangles[-1][1] + side_um


def wire_key(settings, layer, spacing_um, stack, side_um=None, refine=0):
    """The cross-section of wire_rc, as the memo and solve_ahead know it."""
    conductor = stack.conductor(layer)
    width = settings.width_um
    if conductor.wmin is not None and width < conductor.wmin - TOLERANCE:
        raise FieldError(f"{layer}: width {width:g} um is below the ITF's WMIN {conductor.wmin:g} um")
    if conductor.smin is not None and spacing_um < conductor.smin - TOLERANCE:
        raise FieldError(f"{layer}: spacing {spacing_um:g} um is below the ITF's SMIN {conductor.smin:g} um")
    rectangles, left, right = lines(stack, layer, width, spacing_um, side_um or settings.field.side_um)
    return stack, rectangles, left, right, mesh_of(settings, refine)


def wire_rc(settings, layer, spacing_um, stack=None, side_um=None, refine=0):
    """R and C per um of the victim among three lines of the settings' width on a layer."""
    stack = stack or kit_stack(settings)
    conductor = stack.conductor(layer)
    width = settings.width_um
    matrix, dofs, seconds = _maxwell(*wire_key(settings, layer, spacing_um, stack, side_um, refine))
    sides = (-matrix[VICTIM, 0], -matrix[VICTIM, 2])
    return WireRC(layer=layer, width_um=width, spacing_um=spacing_um, r_ohm_per_um=conductor.rpsq / width,
                  ground_ff_per_um=float(matrix[VICTIM].sum()), coupling_ff_per_um=float(sum(sides) / 2),
                  coupling_sides=tuple(float(side) for side in sides), total_ff_per_um=float(matrix[VICTIM, VICTIM]),
                  outer_ground_ff_per_um=float((matrix[0].sum() + matrix[2].sum()) / 2),
                  outer_coupling_ff_per_um=float(-(matrix[0, 2] + matrix[2, 0]) / 2),
                  maxwell=tuple(tuple(float(value) for value in row) for row in matrix), dofs=dofs,
                  seconds=seconds)


def layer_rc(settings, layer, stack=None, side_um=None, refine=0):
    """wire_rc at every spacing of the settings."""
    stack = stack or kit_stack(settings)
    return tuple(wire_rc(settings, layer, spacing, stack, side_um, refine) for spacing in settings.spacing_um)


def potential(settings, layer, spacing_um, stack=None):
    """The cross-section of wire_rc and its potential with the victim at 1 V, for a plot."""
    section = CrossSection(*wire_key(settings, layer, spacing_um, stack or kit_stack(settings)))
    return section, section.potential(VICTIM)


# CHECKS

@dataclass(frozen=True)
class Check:
    name: str
    figure: float | None           # relative error or change; None when the check could not run
    bound: float
    detail: str

    @property
    def passed(self):
        return self.figure is not None and math.isfinite(self.figure) and self.figure <= self.bound


def plate_verdict(solved, exact, bound):
    figure = abs(solved / exact - 1.0)
    return Check("plate", figure, bound, f"solved {solved:.6g} against eps0 / sum(t / er) {exact:.6g} fF/um^2")


def worst_change(base, moved):
    """The key whose value moves most, relative to the base, and that change."""
    if set(base) != set(moved):
        raise FieldError(f"the two solutions chart different values: {sorted(set(base) ^ set(moved))}")
    if not base:
        raise FieldError("no charted value to compare")
    changes = {key: abs(moved[key] / base[key] - 1.0) for key in base}
    key = max(changes, key=changes.get)
    return key, changes[key]


def change_verdict(name, base, moved, bound):
    key, change = worst_change(base, moved)
    return Check(name, change, bound, f"worst {' '.join(str(part) for part in key)}: "
                                      f"{base[key]:.5g} against {moved[key]:.5g} fF/um")


def patterns_verdict(ours, kit, bound):
    figure = abs(ours / kit - 1.0)
    return Check("patterns", figure, bound, f"ours {ours:.4g} against the patterns file's {kit:.4g} fF/um")


def charted(settings, stack, side_um=None, refine=0):
    """Every charted value (the ground and coupling of the victim and of the outer lines at every spacing of
    every layer), by key."""
    values = {}
    for layer in settings.layers:
        for wire in layer_rc(settings, layer, stack, side_um, refine):
            values[(layer, f"{wire.spacing_um:g} um", "ground")] = wire.ground_ff_per_um
            values[(layer, f"{wire.spacing_um:g} um", "coupling")] = wire.coupling_ff_per_um
            values[(layer, f"{wire.spacing_um:g} um", "outer ground")] = wire.outer_ground_ff_per_um
            values[(layer, f"{wire.spacing_um:g} um", "outer coupling")] = wire.outer_coupling_ff_per_um
    return values


@dataclass(frozen=True)
class PatternsRow:
    distance_um: float
    coupling_ff_per_um: float
    ground_ff_per_um: float


def read_patterns(path, table, spacing_um):
    """One row of a table of the kit's OpenRCX patterns rules. A row holds distance, coupling,
    ground and resistance, the capacitances in pF/um."""
    path = Path(path)
    try:
        lines_of = path.read_text().splitlines()
    except FileNotFoundError:
        raise FieldError(f"{path}: missing") from None
    except OSError as err:
        raise FieldError(f"{path}: cannot be read ({err.strerror})") from None
    starts = [index for index, line in enumerate(lines_of) if line.strip() == table]
    if not starts:
        raise FieldError(f"{path}: no table {table!r}")
    if len(starts) > 1:
        raise FieldError(f"{path}: table {table!r} stands {len(starts)} times")
    index = starts[0] + 1
    if index >= len(lines_of) or not lines_of[index].split()[:1] == ["DIST"]:
        raise FieldError(f"{path}:{index + 1}: table {table!r} has no DIST line")
    for line in lines_of[index + 1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            break
        if len(row) != 4:
            break
        if abs(row[0] - spacing_um) < TOLERANCE:
            return PatternsRow(row[0], row[1] * 1e3, row[2] * 1e3)
    raise FieldError(f"{path}: table {table!r} has no row at {spacing_um:g} um")


def _failed(name, bound, err):
    return Check(name, None, bound, f"could not run: {err}")


def plate(settings, stack):
    """Capacitance per um of width, in fF/um^2, of a plate across the whole domain with its bottom at
    the bottom of the check layer: solved, and eps0 / sum(t / er) of the slices below it."""
    conductor = stack.conductor(settings.field.layer)
    width = 2 * settings.field.side_um
    rectangle = (0.0, width, conductor.bottom, conductor.top)
    matrix, _, _ = _maxwell(stack, (rectangle,), 0.0, width, mesh_of(settings))
    exact = EPSILON_0 / sum((piece.top - piece.bottom) / piece.er for piece in stack.below(conductor.bottom))
    return matrix[0, 0] / width, exact


def plate_check(settings, stack=None):
    bound = settings.field.plate
    try:
        return plate_verdict(*plate(settings, stack or kit_stack(settings)), bound)
    except (FieldError, ItfError, KitError) as err:
        return _failed("plate", bound, err)


def mesh_check(settings, stack=None):
    bound = settings.field.mesh
    try:
        stack = stack or kit_stack(settings)
        return change_verdict("mesh", charted(settings, stack), charted(settings, stack, refine=1), bound)
    except (FieldError, ItfError, KitError) as err:
        return _failed("mesh", bound, err)


def side_check(settings, stack=None):
    bound = settings.field.side
    try:
        stack = stack or kit_stack(settings)
        doubled = charted(settings, stack, side_um=2 * settings.field.side_um)
        return change_verdict("side", charted(settings, stack), doubled, bound)
    except (FieldError, ItfError, KitError) as err:
        return _failed("side", bound, err)


def patterns_check(settings, stack=None, path=None):
    field = settings.field
    bound = field.patterns
    try:
        row = read_patterns(path or kit_file(field.patterns_file), field.patterns_table, field.patterns_spacing_um)
        ours = wire_rc(settings, field.layer, field.patterns_spacing_um, stack or kit_stack(settings))
        return patterns_verdict(ours.coupling_ff_per_um, row.coupling_ff_per_um, bound)
    except (FieldError, ItfError, KitError) as err:
        return _failed("patterns", bound, err)


def checks(settings, stack=None):
    """Every check of the solution. One that cannot read the stack fails with the reason."""
    if stack is None:
        try:
            stack = kit_stack(settings)
        except (ItfError, KitError):
            pass                    # each check reads it again and fails with the reason
    return [plate_check(settings, stack), mesh_check(settings, stack), side_check(settings, stack),
            patterns_check(settings, stack)]
