import math
from dataclasses import dataclass
from pathlib import Path

from nadir_load.config import CONFIG, ConfigError, _read

PATH = CONFIG / "interconnect.toml"

# R1: the OpenRCX coupling tables end in a zero-coupling row at 2.52 um
SPACING_RANGE = (0.21, 2.1)
LENGTH_RANGE = (1.0, 10000.0)
SEGMENT_RANGE = (1, 2560)
DUPLICATES = ("once", "both")


@dataclass(frozen=True)
class Driver:
    name: str
    output: str
    inverting: bool
    drive_ohm: float


@dataclass(frozen=True)
class Field:
    side_um: float
    finest_um: float
    coarsest_um: float
    grading: float
    duplicates: str
    plate: float
    mesh: float
    side: float
    patterns: float
    layer: str
    patterns_file: str
    patterns_table: str
    patterns_spacing_um: float


@dataclass(frozen=True)
class Laws:
    window_lengths: int          # least number of grid lengths in a window
    crosstalk_fit_pct: float     # of vdd, at a fit point of the window
    crosstalk_gate_pct: float    # of vdd, at a held-out point inside the window
    delay_share: float           # of the simulated delay
    delay_floor_ps: float        # a delay miss passes within the larger of the two


@dataclass(frozen=True)
class Routes:
    aggressor: str               # driver of both aggressors in every run of a route
    ladder: tuple                # lengths in um, from the first by the factor, the last one capped
    tolerance: float             # a bisection ends when its failing end is within this share of its passing end
    max_steps: int               # of a bisection
    evaluations: int             # of a peak search
    flat_pct: float              # of vdd; a smaller change between ladder lengths is no rise or fall
    past: float                  # the route check's failing length, this share past a route


@dataclass(frozen=True)
class Interconnect:
    corner: str
    mos: str
    vdd: float
    temp: float
    itf: str
    layers: tuple
    width_um: float
    spacing_um: tuple
    length_um: tuple
    field: Field
    netlist: str
    drivers: dict
    receiver: str
    ramp_ps: float
    segments: dict
    laws: Laws = None
    heldout: tuple = ()          # (length, spacing) in um of every held-out point, off the grid in both axes
    sample: tuple = ()           # drivers of CI's chart sample, on every layer
    playback: tuple = ()         # (driver, layer, law, length, spacing) of every playback point
    replay: dict = None          # tolerances of a playback figure against the committed run
    routes: Routes = None

    def driver(self, name):
        if name not in self.drivers:
            raise ConfigError(f"unknown driver {name!r}; {PATH.name} has {', '.join(self.drivers)}")
        return self.drivers[name]


class _Table:
    """One table of the file; every key must be read and no other key may stand in it."""

    def __init__(self, path, name, table):
        if not isinstance(table, dict):
            raise ConfigError(f"{path}: [{name}] is not a table")
        self.path, self.name, self.table = path, name, table
        self.read = set()

    def where(self, key):
        return f"{self.path}: [{self.name}] {key}"

    def get(self, key):
        if key not in self.table:
            raise ConfigError(f"{self.where(key)}: missing")
        self.read.add(key)
        return self.table[key]

    def number(self, key, low=None, high=None, whole=False):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{self.where(key)}: {value!r} is not a finite number")
        if whole and not isinstance(value, int):
            raise ConfigError(f"{self.where(key)}: {value!r} is not a whole number")
        if (low is not None and value < low) or (high is not None and value > high):
            raise ConfigError(f"{self.where(key)}: {value:g} lies outside {low:g} to {high:g}")
        return value if whole else float(value)

    def text(self, key, choices=None):
        value = self.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ConfigError(f"{self.where(key)}: {value!r} is not a name")
        if choices is not None and value not in choices:
            raise ConfigError(f"{self.where(key)}: {value!r} is not one of {', '.join(choices)}")
        return value

    def flag(self, key):
        value = self.get(key)
        if not isinstance(value, bool):
            raise ConfigError(f"{self.where(key)}: {value!r} is not true or false")
        return value

    def axis(self, key, low, high):
        values = self.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise ConfigError(f"{self.where(key)}: needs a list of at least two values")
        numbers = []
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ConfigError(f"{self.where(key)}: {value!r} is not a finite number")
            numbers.append(float(value))
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            raise ConfigError(f"{self.where(key)}: values must rise")
        if numbers[0] < low or numbers[-1] > high:
            raise ConfigError(f"{self.where(key)}: values must lie within {low:g} to {high:g}")
        return tuple(numbers)

    def done(self):
        unknown = sorted(set(self.table) - self.read)
        if unknown:
            raise ConfigError(f"{self.path}: [{self.name}] unknown key {', '.join(unknown)}")


def _tables(path, data, names):
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ConfigError(f"{path}: unknown table {', '.join(unknown)}")
    missing = [name for name in names if name not in data]
    if missing:
        raise ConfigError(f"{path}: missing table [{missing[0]}]")
    return {name: _Table(path, name, data[name]) for name in names}


def _driver(path, name, entry):
    table = _Table(path, f"drivers.{name}", entry)
    driver = Driver(name=name, output=table.text("output"), inverting=table.flag("inverting"),
                    drive_ohm=table.number("drive_ohm", 1.0, 1e6))
    table.done()
    return driver


def load(path=PATH):
    path = Path(path)
    data = _read(path)
    tables = _tables(path, data, ("corner", "wire", "field", "drivers", "receiver", "input", "segments", "laws",
                                  "heldout", "playback", "routes"))

    corner = tables["corner"]
    name, mos = corner.text("name"), corner.text("mos")
    vdd, temp = corner.number("vdd", 0.1, 5.0), corner.number("temp", -60.0, 200.0)
    corner.done()

    wire = tables["wire"]
    itf = wire.text("itf")
    layers = wire.get("layers")
    if not isinstance(layers, list) or not layers or not all(isinstance(layer, str) and layer for layer in layers):
        raise ConfigError(f"{wire.where('layers')}: needs a list of layer names")
    if len(set(layers)) != len(layers):
        raise ConfigError(f"{wire.where('layers')}: a layer is named twice")
    width = wire.number("width_um", 0.01, 10.0)
    spacings = wire.axis("spacing_um", *SPACING_RANGE)
    lengths = wire.axis("length_um", *LENGTH_RANGE)
    wire.done()

    field_table = tables["field"]
    checks = _Table(path, "field.checks", field_table.get("checks"))
    field = Field(
        side_um=field_table.number("side_um", 10.0, 1000.0),
        finest_um=field_table.number("finest_um", 1e-4, width / 4),
        coarsest_um=field_table.number("coarsest_um", width, 50.0),
        grading=field_table.number("grading", 1.0, 2.0),
        duplicates=field_table.text("duplicates", DUPLICATES),
        plate=checks.number("plate", 1e-4, 0.5),
        mesh=checks.number("mesh", 1e-4, 0.5),
        side=checks.number("side", 1e-4, 0.5),
        patterns=checks.number("patterns", 1e-4, 0.5),
        layer=checks.text("layer", layers),
        patterns_file=checks.text("patterns_file"),
        patterns_table=checks.text("patterns_table"),
        patterns_spacing_um=checks.number("patterns_spacing_um", *SPACING_RANGE),
    )
    checks.done()
    field_table.done()

    driver_table = tables["drivers"]
    netlist = driver_table.text("netlist")
    drivers = {}
    for key in list(driver_table.table):
        if key == "netlist":
            continue
        drivers[key] = _driver(path, key, driver_table.get(key))
    if not drivers:
        raise ConfigError(f"{path}: [drivers] names no driver")
    driver_table.done()

    receiver_table = tables["receiver"]
    receiver = receiver_table.text("cell")
    receiver_table.done()

    input_table = tables["input"]
    ramp = input_table.number("ramp_ps", 1.0, 1000.0)
    input_table.done()

    segment_table = tables["segments"]
    segments = {layer: segment_table.number(layer, *SEGMENT_RANGE, whole=True) for layer in layers}
    segment_table.done()

    law_table = tables["laws"]
    laws = Laws(window_lengths=law_table.number("window_lengths", 3, len(lengths), whole=True),
                crosstalk_fit_pct=law_table.number("crosstalk_fit_pct", 0.01, 50.0),
                crosstalk_gate_pct=law_table.number("crosstalk_gate_pct", 0.01, 50.0),
                delay_share=law_table.number("delay_share", 1e-4, 0.5),
                delay_floor_ps=law_table.number("delay_floor_ps", 0.0, 1000.0))
    law_table.done()

    heldout_table = tables["heldout"]
    heldout = tuple((length, spacing) for length in _between(heldout_table, "lengths_um", lengths)
                    for spacing in _between(heldout_table, "spacings_um", spacings))
    sample = heldout_table.get("sample")
    if not isinstance(sample, list) or not sample or not all(isinstance(driver, str) for driver in sample):
        raise ConfigError(f"{heldout_table.where('sample')}: needs a list of driver names")
    for driver in sample:
        if driver not in drivers:
            raise ConfigError(f"{heldout_table.where('sample')}: {driver!r} is not a driver of [drivers]")
    if len(set(sample)) != len(sample):
        raise ConfigError(f"{heldout_table.where('sample')}: a driver is named twice")
    heldout_table.done()

    playback_table = tables["playback"]
    playback = _playback(playback_table, drivers, layers, lengths, spacings)
    replay = {"share": playback_table.number("share", 0.0, 0.1), "floor_mv": playback_table.number("floor_mv", 0.0, 10.0),
              "floor_ps": playback_table.number("floor_ps", 0.0, 10.0)}
    playback_table.done()

    routes = _routes(tables["routes"], drivers)

    return Interconnect(corner=name, mos=mos, vdd=vdd, temp=temp, itf=itf, layers=tuple(layers), width_um=width,
                        spacing_um=spacings, length_um=lengths, field=field, netlist=netlist, drivers=drivers,
                        receiver=receiver, ramp_ps=ramp, segments=segments, laws=laws, heldout=heldout,
                        sample=tuple(sample), playback=playback, replay=replay, routes=routes)


def _routes(table, drivers):
    aggressor = table.text("aggressor")
    if aggressor not in drivers:
        raise ConfigError(f"{table.where('aggressor')}: {aggressor!r} is not a driver of [drivers]")
    first = table.number("first_um", *LENGTH_RANGE)
    last = table.number("last_um", *LENGTH_RANGE)
    factor = table.number("factor", 1.1, 10.0)
    if last <= first * factor:
        raise ConfigError(f"{table.where('last_um')}: {last:g} leaves no ladder above {first:g} um by {factor:g}")
    ladder = [first]
    while ladder[-1] * factor < last * (1 - 1e-9):
        ladder.append(round(ladder[-1] * factor, 6))
    ladder.append(last)
    routes = Routes(aggressor=aggressor, ladder=tuple(ladder), tolerance=table.number("tolerance", 1e-4, 0.1),
                    max_steps=table.number("max_steps", 1, 100, whole=True),
                    evaluations=table.number("evaluations", 1, 200, whole=True),
                    flat_pct=table.number("flat_pct", 0.0, 5.0), past=table.number("past", 1e-3, 1.0))
    table.done()
    if routes.past <= routes.tolerance:
        raise ConfigError(f"{table.where('past')}: {routes.past:g} does not lie past the bisection's "
                          f"tolerance {routes.tolerance:g}, so a correct route could pass there")
    return routes


# a held-out value closer than this share to a grid value would test the fit on its own points
OFF_GRID = 0.01


def _between(table, key, axis):
    """Rising values strictly between grid values, off the grid, one of them in the last interval."""
    values = table.axis(key, axis[0], axis[-1])
    where = table.where(key)
    for value in values:
        if not axis[0] < value < axis[-1]:
            raise ConfigError(f"{where}: {value:g} lies outside the grid, {axis[0]:g} to {axis[-1]:g}")
        near = min(axis, key=lambda grid: abs(math.log(value / grid)))
        if abs(math.log(value / near)) < OFF_GRID:
            raise ConfigError(f"{where}: {value:g} lies on the grid value {near:g}")
    if values[-1] <= axis[-2]:
        raise ConfigError(f"{where}: no value in the last interval, {axis[-2]:g} to {axis[-1]:g}")
    return values


def _playback(table, drivers, layers, lengths, spacings):
    """(driver, layer, law, length, spacing) of each point, at grid lengths and spacings."""
    values = table.get("points")
    where = table.where("points")
    if not isinstance(values, list) or not values:
        raise ConfigError(f"{where}: needs a list of [driver, layer, law, length_um, spacing_um]")
    found = []
    for value in values:
        if (not isinstance(value, list) or len(value) != 5 or not all(isinstance(item, str) for item in value[:3])
                or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value[3:])):
            raise ConfigError(f"{where}: {value!r} is not [driver, layer, law, length_um, spacing_um]")
        driver, layer, law, length, spacing = value
        if driver not in drivers:
            raise ConfigError(f"{where}: {value!r} names {driver!r}, not a driver of [drivers]")
        if layer not in layers:
            raise ConfigError(f"{where}: {value!r} names {layer!r}, not a layer of [wire]")
        if length not in lengths or spacing not in spacings:
            raise ConfigError(f"{where}: {value!r} is not a grid point")
        point = (driver, layer, law, float(length), float(spacing))
        if point in found:
            raise ConfigError(f"{where}: {value!r} stands twice")
        found.append(point)
    return tuple(found)
