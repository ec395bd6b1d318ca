import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nadir_load.config import CONFIG, ConfigError

# unit as a source writes it -> (quantity, factor to the project's unit of that quantity)
UNITS = {
    "ns": ("time", 1.0),
    "ps": ("time", 1e-3),
    "us": ("time", 1e3),
    "A": ("current", 1e3),
    "mA": ("current", 1.0),
    "uA": ("current", 1e-3),
    "mA/µm": ("current per width", 1.0),
    "mA/Cnt": ("current per cut", 1.0),
    "mA/Via": ("current per cut", 1.0),
    "Hz": ("rate", 1.0),
    "kHz": ("rate", 1e3),
    "MHz": ("rate", 1e6),
}
PROJECT_UNIT = {"time": "ns", "current": "mA", "current per width": "mA/µm", "current per cut": "mA", "rate": "Hz"}
QUANTITIES = {"transition": {"time"}, "current": {"current", "current per width", "current per cut"},
              "toggle": {"rate"}}
CUTS = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}
PADS = "sg13g2_io"               # the library whose header limits the pad pins
CORE = "sg13g2_stdcell"          # the library whose header limits core nets and routes


@dataclass(frozen=True)
class Rule:
    kind: str
    pin: str                 # a pin for transition rows, a layer for current rows
    value: float             # in the project's unit
    unit: str                # as the source writes it
    written: float           # as the source writes it
    source: str
    quantity: str = "time"
    widths: tuple = ()       # current rows of lines: (least, most) in um, most may be inf
    name: str = ""           # the source's own name of the figure
    least_exclusive: bool = False
    library: str = ""        # transition rows: the library whose limit it is
    slew_pct: tuple = ()     # transition rows: the slew thresholds of that library, where stated


def _positive(value, where, what="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ConfigError(f"{where}: {what} {value!r} is not a positive number")
    return float(value)


def _row(kind, number, row, path):
    where = f"{path}: [[{kind}]] row {number}"
    if not isinstance(row, dict):
        raise ConfigError(f"{where}: not a table")
    place = {"transition": "pin", "current": "layer", "toggle": None}[kind]
    for key in ([place] if place else []) + (["library"] if kind == "transition" else []) + ["value", "unit", "source"]:
        if key not in row:
            raise ConfigError(f"{where}: no {key}")
    unit, source = row["unit"], row["source"]
    if unit not in UNITS:
        raise ConfigError(f"{where}: unknown unit {unit!r}; known: {', '.join(UNITS)}")
    quantity, factor = UNITS[unit]
    if quantity not in QUANTITIES[kind]:
        raise ConfigError(f"{where}: unit {unit} is a {quantity}, not a {' or '.join(sorted(QUANTITIES[kind]))}")
    value = _positive(row["value"], where)
    if not isinstance(source, str) or not source.strip():
        raise ConfigError(f"{where}: source must name the document by title and section")
    rule = Rule(kind, str(row[place]) if place else "", value * factor, unit, value, source, quantity,
                name=str(row.get("name", "")))
    if kind == "current":
        rule = _current(rule, row, where)
    if kind == "transition":
        rule = _transition(rule, row, where)
    return rule


def _transition(rule, row, where):
    """A transition row names its library and may state that library's slew thresholds in percent."""
    library = row["library"]
    if not isinstance(library, str) or not library.strip():
        raise ConfigError(f"{where}: library {library!r} is not a name")
    span = row.get("slew_pct", ())
    if span != ():
        if (not isinstance(span, list) or len(span) != 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in span)
                or not 0 < span[0] < span[1] < 100):
            raise ConfigError(f"{where}: slew_pct {span!r} is not [lower, upper] with 0 < lower < upper < 100")
        span = (float(span[0]), float(span[1]))
    return Rule(**{**rule.__dict__, "library": library, "slew_pct": span})


def _current(rule, row, where):
    """A line row holds a width range: width_um = [least, most] or width_above_um = least
    (exclusive), as the specification writes "w = a ... b" and "w > a"."""
    cut = rule.pin in CUTS
    if cut != (rule.quantity == "current per cut"):
        raise ConfigError(f"{where}: {rule.pin} takes a current {'per cut' if cut else 'per line'}, "
                          f"not {rule.unit}")
    if cut:
        return rule
    if ("width_um" in row) == ("width_above_um" in row):
        raise ConfigError(f"{where}: a line row needs exactly one of width_um and width_above_um")
    if "width_um" in row:
        span = row["width_um"]
        if not isinstance(span, list) or len(span) != 2:
            raise ConfigError(f"{where}: width_um must be [least, most]")
        least, most = (_positive(value, where, "width") for value in span)
        if most <= least:
            raise ConfigError(f"{where}: width_um {span} does not rise")
        exclusive = False
    else:
        above = row["width_above_um"]
        if isinstance(above, bool) or not isinstance(above, (int, float)) or above < 0:
            raise ConfigError(f"{where}: width_above_um {above!r} is not a width")
        least, most, exclusive = float(above), math.inf, True
    if (rule.quantity == "current") == math.isinf(most):
        raise ConfigError(f"{where}: a current in {rule.unit} needs "
                          f"{'a bounded width_um' if rule.quantity == 'current' else 'width_above_um'}")
    return Rule(**{**rule.__dict__, "widths": (least, most), "least_exclusive": exclusive})


def load_rules(path=CONFIG / "limits.toml"):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise ConfigError(f"{path}: {err}") from None
    unknown = set(data) - set(QUANTITIES)
    if unknown:
        raise ConfigError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    rules = []
    for kind in ("transition", "current"):
        rows = data.get(kind, [])
        if not isinstance(rows, list):
            raise ConfigError(f"{path}: {kind} must be a list of [[{kind}]] rows")
        rules += [_row(kind, number, row, path) for number, row in enumerate(rows, 1)]
    if "toggle" in data:
        if not isinstance(data["toggle"], dict):
            raise ConfigError(f"{path}: toggle must be one [toggle] table")
        rules.append(_row("toggle", 1, data["toggle"], path))
    pins = [(rule.library, rule.pin) for rule in rules if rule.kind == "transition"]
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise ConfigError(f"{path}: more than one row for "
                          f"{', '.join(f'transition {pin} of {library}' for library, pin in twice)}")
    _check_overlaps([rule for rule in rules if rule.kind == "current"], path)
    return rules


def _covers(rule, width):
    least, most = rule.widths
    return (width > least if rule.least_exclusive else width >= least) and width <= most


def _check_overlaps(rules, path):
    layers = {}
    for rule in rules:
        layers.setdefault(rule.pin, []).append(rule)
    for layer, found in layers.items():
        if layer in CUTS:
            if len(found) > 1:
                raise ConfigError(f"{path}: more than one current row for {layer}")
            continue
        for first in found:
            for second in found:
                if first is second:
                    continue
                if _covers(second, first.widths[1]) and not math.isinf(first.widths[1]):
                    raise ConfigError(f"{path}: {layer} rows overlap at {first.widths[1]:g} um")


def transition_rule(pin, rules, library=PADS):
    found = [rule for rule in rules if rule.kind == "transition" and rule.pin == pin and rule.library == library]
    if not found:
        raise ConfigError(f"config/limits.toml has no transition row for pin {pin} of {library}")
    return found[0]


def transition_ns(pin, rules, library=PADS):
    return transition_rule(pin, rules, library).value


def library_defaults(rules, library=PADS):
    """The design-rule defaults of a written library. Every input pin carries a max_transition of
    its own, so default_max_transition reaches the output pins, whose rows must then agree."""
    own = [rule for rule in rules if rule.kind == "transition" and rule.library == library]
    values = {rule.value for rule in own}
    if not values:
        raise ConfigError(f"config/limits.toml has no transition row of {library} to give default_max_transition")
    if len(values) > 1:
        rows = ", ".join(f"{rule.pin} {rule.value:g} ns" for rule in own)
        raise ConfigError(f"config/limits.toml gives the output pins different transition limits ({rows}); "
                          "one default_max_transition cannot hold them")
    return {"default_max_transition": values.pop()}


def line_current_ma(layer, width_um, rules):
    """The average current that one line of this width may carry: the fixed current of a narrow
    line, or the current per width times the width, as the width's range gives."""
    found = [rule for rule in rules if rule.kind == "current" and rule.pin == layer]
    if not found or layer in CUTS:
        raise ConfigError(f"config/limits.toml has no line current row for {layer}")
    for rule in found:
        if _covers(rule, width_um):
            return rule.value if rule.quantity == "current" else rule.value * width_um
    spans = ", ".join(f"{'>' if rule.least_exclusive else ''}{rule.widths[0]:g} to {rule.widths[1]:g} um"
                      for rule in found)
    raise ConfigError(f"{layer} width {width_um:g} um lies outside every range of config/limits.toml ({spans})")


def cut_current_ma(layer, rules):
    found = [rule for rule in rules if rule.kind == "current" and rule.pin == layer and layer in CUTS]
    if not found:
        raise ConfigError(f"config/limits.toml has no current row for the cut layer {layer}")
    return found[0].value


def toggle_rate_hz(rules):
    found = [rule for rule in rules if rule.kind == "toggle"]
    if not found:
        raise ConfigError("config/limits.toml has no [toggle] rate")
    return found[0].value
