import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"

TIMING_TYPES = {"combinational", "three_state_enable", "three_state_disable"}
TIMING_SENSES = {"positive_unate", "negative_unate"}
RAILS = {"core", "pad"}

# the kit's corner names: process, core supply, IO supply and temperature (m for minus)
CORNER_NAME = re.compile(r"^(typ|slow|fast)_(\d+p\d+)V_(\d+p\d+)V_(m?\d+)C$")
CORNER_MOS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}

# AXIS BOUNDS
# An axis that ends past its bound holds figures typed in another unit (fF read as pF,
# ps read as ns). A load axis is named for its kind, board_ (a pad output) or core_ (p2c).
LOAD_BOUNDS = {
    "board": (100.0, "the kit's largest load index is 30 pF and our largest pad max_capacitance about 5 pF"),
    "core": (10.0, "the max_capacitance of p2c is about 0.8 pF"),
}
SLEW_BOUND = (100.0, "the slowest pad slew index is 10 ns")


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


THREE_STATE_TYPES = {"three_state_enable", "three_state_disable"}


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    timing_sense: str
    sides: tuple = ({},)         # levels of the other inputs; the slowest state is written
    data: str = ""               # three-state arcs: the input that sets the driven level
    drive_ohm: float = 0.0       # rough output resistance of this arc's driver, if not the cell's

    @property
    def three_state(self):
        return self.timing_type in THREE_STATE_TYPES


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
    three_state: dict = field(default_factory=dict)   # pin -> Liberty expression that is true when it floats
    held: dict = field(default_factory=dict)          # measured pin -> levels of the other inputs

    def direction(self, pin):
        if pin in self.inputs and pin in self.outputs:
            return "inout"
        return "input" if pin in self.inputs else "output"

    def capacitance_pins(self):
        """Inputs, and three-state outputs, whose pin capacitance the Liberty carries."""
        return list(self.inputs) + [pin for pin in self.three_state if pin not in self.inputs]

    def enable_rises(self, pin):
        """Whether the enable input of a three-state pin turns the driver on by rising."""
        return self.three_state[pin].startswith("!")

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
    max_points: int = 0          # this table's cap on points per axis, if not [refine]'s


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
        _check_name(corners[name], where)
    return corners


def _check_name(corner, where):
    """A corner named in the kit's pattern must have the supplies, temperature and
    transistor section that its name gives."""
    match = CORNER_NAME.match(corner.name)
    if not match:
        raise ConfigError(f"{where}: the name does not follow the kit's pattern "
                          "PROCESS_VDDV_VDDIOV_TEMPC (for example typ_1p2V_3p3V_25C)")
    process, vdd, vddio, temp = match.groups()
    named = {
        "vdd": (float(vdd.replace("p", ".")), corner.vdd),
        "vddio": (float(vddio.replace("p", ".")), corner.vddio),
        "temp": (float(temp.replace("m", "-")), corner.temp),
    }
    for key, (from_name, value) in named.items():
        if abs(from_name - value) > 1e-9:
            raise ConfigError(f"{where}: {key} = {value:g} disagrees with the name, which gives {from_name:g}")
    if corner.mos != CORNER_MOS[process]:
        raise ConfigError(f"{where}: mos = {corner.mos!r} disagrees with the name, which gives {CORNER_MOS[process]!r}")


def corner(name, path=CONFIG / "corners.toml"):
    corners = load_corners(path)
    if name not in corners:
        raise ConfigError(f"unknown corner {name!r}; config has {', '.join(corners)}")
    return corners[name]


# CELLS

def _levels(table, allowed, where, open_pins=()):
    """Levels 0 or 1 of the named pins; an inout pin in open_pins may be "open", left to the cell."""
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: levels must be a table of pin = 0 or 1")
    if set(table) != set(allowed):
        raise ConfigError(f"{where}: levels name {', '.join(sorted(table)) or 'no pin'}, "
                          f"the other inputs are {', '.join(sorted(allowed)) or 'none'}")
    for pin, level in table.items():
        if level == "open" and pin in open_pins:
            continue
        if isinstance(level, bool) or level not in (0, 1):
            allowed_words = "0, 1 or open" if pin in open_pins else "0 or 1"
            raise ConfigError(f"{where}: level of {pin} is {level!r}, not {allowed_words}")
    return dict(table)


def _three_state(table, inputs, outputs, where):
    states = {}
    for pin, expression in table.items():
        if pin not in outputs:
            raise ConfigError(f"{where}: three_state on {pin}, which is not an output")
        enable = str(expression).removeprefix("!")
        if enable not in inputs or enable == pin:
            raise ConfigError(f"{where}: three_state {expression!r} of {pin} must be an input or its negation")
        states[pin] = str(expression)
    return states


def _arc(entry, table, states, where):
    _need(entry, ["from", "to", "timing_type", "timing_sense"], where + " arc")
    related, pin = entry["from"], entry["to"]
    kind, sense = entry["timing_type"], entry["timing_sense"]
    if related not in table["inputs"]:
        raise ConfigError(f"{where}: arc from {related}, which is not an input")
    if pin not in table["outputs"]:
        raise ConfigError(f"{where}: arc to {pin}, which is not an output")
    if kind not in TIMING_TYPES:
        raise ConfigError(f"{where}: unknown timing_type {kind!r}")
    if sense not in TIMING_SENSES:
        raise ConfigError(f"{where}: unknown timing_sense {sense!r}")
    data = entry.get("data", "")
    if kind in THREE_STATE_TYPES:
        if pin not in states:
            raise ConfigError(f"{where}: {kind} arc to {pin}, which has no three_state")
        if states[pin].removeprefix("!") != related:
            raise ConfigError(f"{where}: {kind} arc from {related}, but {pin} floats on {states[pin]!r}")
        if data not in table["inputs"] or data in (related, pin):
            raise ConfigError(f"{where}: {kind} arc needs data, the input that sets the driven level")
        # the enable edge that turns the driver on is the positive one for "!en"
        wanted = "positive_unate" if (kind == "three_state_enable") == states[pin].startswith("!") \
            else "negative_unate"
        if sense != wanted:
            raise ConfigError(f"{where}: {kind} arc on {states[pin]!r} must be {wanted}, not {sense}")
    elif data:
        raise ConfigError(f"{where}: data is for three-state arcs only")
    others = [name for name in table["inputs"] if name not in (related, pin, data)]
    sides = entry.get("sides", [{}])
    if not isinstance(sides, list) or not sides:
        raise ConfigError(f"{where}: arc {related}->{pin}: sides must be a list of level tables")
    sides = tuple(_levels(side, others, f"{where} arc {related}->{pin} side") for side in sides)
    drive = _number(entry.get("drive_ohm", 0.0), where + " arc drive_ohm")
    if drive < 0:
        raise ConfigError(f"{where}: arc {related}->{pin}: drive_ohm {drive:g} is negative")
    return Arc(related, pin, kind, sense, sides, data, drive)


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
        states = _three_state(table.get("three_state", {}), table["inputs"], table["outputs"], where)
        for pin in table["inputs"]:
            if pin in table["outputs"] and pin not in states:
                raise ConfigError(f"{where}: inout pin {pin} has no three_state")
        arcs = tuple(_arc(entry, table, states, where) for entry in table["arcs"])
        measured = list(table["inputs"]) + [pin for pin in states if pin not in table["inputs"]]
        held_table = table.get("held", {})
        if len(measured) > 1 or held_table:
            unknown = set(held_table) - set(measured)
            if unknown:
                raise ConfigError(f"{where}: held names {', '.join(sorted(unknown))}, whose capacitance is not measured")
            held = {}
            for pin in measured:
                if pin not in held_table:
                    raise ConfigError(f"{where}: held has no levels for measuring {pin}")
                others = [other for other in table["inputs"] if other != pin]
                inouts = [other for other in others if other in table["outputs"]]
                held[pin] = _levels(held_table[pin], others, f"{where} held.{pin}", inouts)
        else:
            held = {pin: {} for pin in measured}
        cells[name] = Cell(
            name=name,
            ports=ports,
            inputs=dict(table["inputs"]),
            outputs=dict(table["outputs"]),
            function=dict(table["function"]),
            pad_pin=str(table["pad_pin"]),
            drive_ohm=_number(table["drive_ohm"], where + " drive_ohm"),
            arcs=arcs,
            three_state=states,
            held=held,
        )
    return cells


def cell(name, path=CONFIG / "cells.toml"):
    cells = load_cells(path)
    if name not in cells:
        raise ConfigError(f"unknown cell {name!r}; config has {', '.join(cells)}")
    return cells[name]


# GRIDS

def _axis(values, where, bound, unit):
    if not isinstance(values, list) or len(values) < 2:
        raise ConfigError(f"{where}: an axis needs at least two values")
    numbers = [_number(value, where) for value in values]
    if any(value <= 0 for value in numbers):
        raise ConfigError(f"{where}: index values must be positive")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ConfigError(f"{where}: index values must rise")
    most, reason = bound
    if numbers[-1] > most:
        raise ConfigError(f"{where}: {numbers[-1]:g} {unit} is above {most:g} {unit}, past any real axis "
                          f"({reason}); the axis is read in {unit}, so its figures may be in another unit")
    return tuple(numbers)


def load_bound(axis_name, where):
    kind = axis_name.split("_")[0]
    if kind not in LOAD_BOUNDS:
        raise ConfigError(f"{where}: load axis {axis_name!r} must be named for its kind, "
                          f"{' or '.join(f'{name}_...' for name in LOAD_BOUNDS)}, which sets its bound")
    return LOAD_BOUNDS[kind]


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
    load_limit = load_bound(entry["load"], where)
    grid = Grid(
        slew_ns=_axis(axes[entry["slew"]].get("input_slew_ns"), f"{where} slew", SLEW_BOUND, "ns"),
        load_pf=_axis(axes[entry["load"]].get("load_pf"), f"{where} load", load_limit, "pF"),
    )
    if "max_points" in entry:
        cap = entry["max_points"]
        if isinstance(cap, bool) or not isinstance(cap, int):
            raise ConfigError(f"{where}: max_points {cap!r} is not a whole number")
        if cap < max(len(grid.slew_ns), len(grid.load_pf)):
            raise ConfigError(f"{where}: max_points {cap} is below the points its axes already have")
        grid = replace(grid, max_points=cap)
    return grid


def load_refine(path=CONFIG / "grids.toml"):
    table = _read(path).get("refine")
    if table is None:
        raise ConfigError(f"{path}: no [refine] table")
    _need(table, ["relative", "absolute_ns", "max_points"], f"{path}: [refine]")
    where = f"{path}: [refine]"
    refine = Refine(
        relative=_number(table["relative"], f"{where} relative"),
        absolute_ns=_number(table["absolute_ns"], f"{where} absolute_ns"),
        max_points=table["max_points"],
    )
    for key in ("relative", "absolute_ns"):
        if getattr(refine, key) <= 0:
            raise ConfigError(f"{where}: {key} = {getattr(refine, key):g} must be above 0")
    if isinstance(refine.max_points, bool) or not isinstance(refine.max_points, int) or refine.max_points < 2:
        raise ConfigError(f"{where}: max_points = {refine.max_points!r} must be a whole number, at least 2")
    return refine
