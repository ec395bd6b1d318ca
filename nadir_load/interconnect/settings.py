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
    tables = _tables(path, data, ("corner", "wire", "field", "drivers", "receiver", "input", "segments"))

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

    return Interconnect(corner=name, mos=mos, vdd=vdd, temp=temp, itf=itf, layers=tuple(layers), width_um=width,
                        spacing_um=spacings, length_um=lengths, field=field, netlist=netlist, drivers=drivers,
                        receiver=receiver, ramp_ps=ramp, segments=segments)
