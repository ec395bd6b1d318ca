import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"

TIMING_TYPES = {"combinational", "three_state_enable", "three_state_disable"}
TIMING_SENSES = {"positive_unate", "negative_unate"}
RAILS = {"core", "pad"}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    dio: str
    process: float
    vdd: float
    vddio: float
    temp: float

    def rail(self, kind):
        return self.vdd if kind == "core" else self.vddio


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    timing_sense: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: dict
    outputs: dict
    function: dict
    pad_pin: str
    drive_ohm: float
    arcs: tuple = field(default_factory=tuple)

    def rail_of(self, pin):
        if pin in self.inputs:
            return self.inputs[pin]
        if pin in self.outputs:
            return self.outputs[pin]
        raise ConfigError(f"{self.name}: no pin {pin}")


@dataclass(frozen=True)
class Grid:
    slew_ns: tuple
    load_pf: tuple


@dataclass(frozen=True)
class Refine:
    relative: float
    absolute_ns: float
    max_points: int


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise ConfigError(f"{path}: {err}") from None


def _need(table, keys, where):
    missing = [key for key in keys if key not in table]
    if missing:
        raise ConfigError(f"{where}: missing {', '.join(missing)}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{where}: {value!r} is not a number")
    return float(value)


# CORNERS

def load_corners(path=CONFIG / "corners.toml"):
    corners = {}
    for name, table in _read(path).items():
        where = f"{path}: [{name}]"
        if not isinstance(table, dict):
            raise ConfigError(f"{where}: not a table")
        _need(table, ["mos", "res", "dio", "process", "vdd", "vddio", "temp"], where)
        corners[name] = Corner(
            name=name,
            mos=str(table["mos"]),
            res=str(table["res"]),
            dio=str(table["dio"]),
            process=_number(table["process"], where + " process"),
            vdd=_number(table["vdd"], where + " vdd"),
            vddio=_number(table["vddio"], where + " vddio"),
            temp=_number(table["temp"], where + " temp"),
        )
        if corners[name].vdd <= 0 or corners[name].vddio <= 0:
            raise ConfigError(f"{where}: supplies must be positive")
    return corners


def corner(name, path=CONFIG / "corners.toml"):
    corners = load_corners(path)
    if name not in corners:
        raise ConfigError(f"unknown corner {name!r}; config has {', '.join(corners)}")
    return corners[name]


# CELLS

def load_cells(path=CONFIG / "cells.toml"):
    cells = {}
    for name, table in _read(path).items():
        where = f"{path}: [{name}]"
        if not isinstance(table, dict):
            raise ConfigError(f"{where}: not a table")
        _need(table, ["ports", "inputs", "outputs", "function", "pad_pin", "drive_ohm", "arcs"], where)
        ports = tuple(table["ports"])
        for pin, rail in list(table["inputs"].items()) + list(table["outputs"].items()):
            if pin not in ports:
                raise ConfigError(f"{where}: pin {pin} is not a port of the cell")
            if rail not in RAILS:
                raise ConfigError(f"{where}: pin {pin} has rail {rail!r}, not one of {sorted(RAILS)}")
        arcs = []
        for entry in table["arcs"]:
            _need(entry, ["from", "to", "timing_type", "timing_sense"], where + " arc")
            if entry["from"] not in table["inputs"]:
                raise ConfigError(f"{where}: arc from {entry['from']}, which is not an input")
            if entry["to"] not in table["outputs"]:
                raise ConfigError(f"{where}: arc to {entry['to']}, which is not an output")
            if entry["timing_type"] not in TIMING_TYPES:
                raise ConfigError(f"{where}: unknown timing_type {entry['timing_type']!r}")
            if entry["timing_sense"] not in TIMING_SENSES:
                raise ConfigError(f"{where}: unknown timing_sense {entry['timing_sense']!r}")
            arcs.append(Arc(entry["from"], entry["to"], entry["timing_type"], entry["timing_sense"]))
        cells[name] = Cell(
            name=name,
            ports=ports,
            inputs=dict(table["inputs"]),
            outputs=dict(table["outputs"]),
            function=dict(table["function"]),
            pad_pin=str(table["pad_pin"]),
            drive_ohm=_number(table["drive_ohm"], where + " drive_ohm"),
            arcs=tuple(arcs),
        )
    return cells


def cell(name, path=CONFIG / "cells.toml"):
    cells = load_cells(path)
    if name not in cells:
        raise ConfigError(f"unknown cell {name!r}; config has {', '.join(cells)}")
    return cells[name]


# GRIDS

def _axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise ConfigError(f"{where}: an axis needs at least two values")
    numbers = [_number(value, where) for value in values]
    if any(value <= 0 for value in numbers):
        raise ConfigError(f"{where}: index values must be positive")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ConfigError(f"{where}: index values must rise")
    return tuple(numbers)


def load_grid(cell_name, corner_name, pin, path=CONFIG / "grids.toml"):
    data = _read(path)
    axes = data.get("axes", {})
    entry = data.get(cell_name, {}).get(corner_name, {}).get(pin)
    if entry is None:
        raise ConfigError(f"{path}: no grid for {cell_name} {pin} at {corner_name}")
    where = f"{path}: {cell_name}.{corner_name}.{pin}"
    _need(entry, ["slew", "load"], where)
    for key in ("slew", "load"):
        if entry[key] not in axes:
            raise ConfigError(f"{where}: unknown axis {entry[key]!r}")
    return Grid(
        slew_ns=_axis(axes[entry["slew"]].get("input_slew_ns"), f"{where} slew"),
        load_pf=_axis(axes[entry["load"]].get("load_pf"), f"{where} load"),
    )


def load_refine(path=CONFIG / "grids.toml"):
    table = _read(path).get("refine")
    if table is None:
        raise ConfigError(f"{path}: no [refine] table")
    _need(table, ["relative", "absolute_ns", "max_points"], f"{path}: [refine]")
    refine = Refine(
        relative=_number(table["relative"], "refine.relative"),
        absolute_ns=_number(table["absolute_ns"], "refine.absolute_ns"),
        max_points=int(_number(table["max_points"], "refine.max_points")),
    )
    if refine.relative <= 0 or refine.absolute_ns <= 0 or refine.max_points < 2:
        raise ConfigError(f"{path}: [refine] bounds must be positive")
    return refine
