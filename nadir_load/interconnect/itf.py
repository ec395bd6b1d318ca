import math
import re
from dataclasses import dataclass
from pathlib import Path

from nadir_load.kit import kit_file

LAYERS = ("DIELECTRIC", "CONDUCTOR")
KEYWORDS = ("TECHNOLOGY", "VIA") + LAYERS
REQUIRED = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"), "VIA": ()}
TEXT = {"LAYER_TYPE", "FROM", "TO"}       # attributes whose values are names, not numbers
DUPLICATES = ("once", "both")
DIGITS = 9                                # heights are rounded to 1 fm against summed float error

STATEMENT = re.compile(r"^([A-Za-z_]\w*)\s+([^\s{}=]+)\s*\{(.*)\}\s*$", re.S)
TECHNOLOGY = re.compile(r"^TECHNOLOGY\s*=\s*(\S+)$")
ATTRIBUTE = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s{}=]+)")


class ItfError(ValueError):
    pass


@dataclass(frozen=True)
class Slice:
    name: str
    bottom: float
    top: float
    er: float


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float
    thickness: float
    rpsq: float
    wmin: float | None
    smin: float | None

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Stack:
    path: str
    technology: str | None
    slices: tuple                 # bottom up, from the ground plane at y = 0
    conductors: tuple             # bottom up

    @property
    def top(self):
        return self.slices[-1].top

    @property
    def interfaces(self):
        return tuple([0.0] + [piece.top for piece in self.slices])

    def conductor(self, name):
        for conductor in self.conductors:
            if conductor.name == name:
                return conductor
        raise ItfError(f"{self.path}: no CONDUCTOR {name}")

    def below(self, height):
        """The dielectric slices under a height, each clipped to it."""
        return tuple(Slice(piece.name, piece.bottom, min(piece.top, height), piece.er)
                     for piece in self.slices if piece.bottom < height)


@dataclass(frozen=True)
class _Layer:
    keyword: str
    name: str
    attributes: dict
    line: int

    def same(self, other):
        return self.keyword == other.keyword and self.attributes == other.attributes


def _statements(path, text):
    """Each statement with the line it starts on; a block may run over several lines."""
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line:
            continue
        if not pending:
            start = number
        pending = f"{pending} {line}" if pending else line
        depth = pending.count("{") - pending.count("}")
        if depth < 0:
            raise ItfError(f"{path}:{number}: unbalanced brace, a block closes that never opened")
        if pending.count("{") > 1:
            raise ItfError(f"{path}:{start}: unbalanced brace, the block is not closed before line {number}")
        if depth == 0:
            yield start, pending
            pending = ""
    if pending:
        raise ItfError(f"{path}:{start}: unbalanced brace, the block is never closed")


def _attributes(path, number, keyword, name, body):
    attributes = {}
    for match in ATTRIBUTE.finditer(body):
        key, value = match.group(1).upper(), match.group(2)
        if key in attributes:
            raise ItfError(f"{path}:{number}: {keyword} {name} gives {key} twice")
        if key not in TEXT:
            try:
                value = float(value)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ItfError(f"{path}:{number}: {keyword} {name} {key}={match.group(2)} is not a number")
        attributes[key] = value
    leftover = ATTRIBUTE.sub("", body).strip()
    if leftover:
        raise ItfError(f"{path}:{number}: {keyword} {name} cannot read {leftover!r}")
    for key in REQUIRED[keyword]:
        if key not in attributes:
            raise ItfError(f"{path}:{number}: {keyword} {name} has no {key}")
        if attributes[key] <= 0:
            raise ItfError(f"{path}:{number}: {keyword} {name} {key} must be positive")
    if keyword == "DIELECTRIC" and attributes["ER"] < 1:
        raise ItfError(f"{path}:{number}: DIELECTRIC {name} ER={attributes['ER']:g} is below that of vacuum")
    return attributes


def _layers(path, text):
    technology, layers = None, []
    for number, statement in _statements(path, text):
        match = TECHNOLOGY.match(statement)
        if match:
            technology = match.group(1)
            continue
        keyword = re.split(r"[\s={]", statement, maxsplit=1)[0]
        if keyword not in KEYWORDS:
            raise ItfError(f"{path}:{number}: unknown keyword {keyword!r}")
        match = STATEMENT.match(statement)
        if keyword == "TECHNOLOGY" or not match or match.group(1) != keyword:
            raise ItfError(f"{path}:{number}: cannot read {keyword} statement {statement!r}")
        name = match.group(2)
        attributes = _attributes(path, number, keyword, name, match.group(3))
        if keyword in LAYERS:
            layers.append(_Layer(keyword, name, attributes, number))
    return technology, layers


def _single(path, layers, duplicates):
    """The layer list with each run of identical consecutive repeats read once or every time."""
    kept, seen = [], {}
    for index, layer in enumerate(layers):
        if layer.name not in seen:
            seen[layer.name] = index
            kept.append(layer)
            continue
        previous = layers[index - 1]
        if previous.name != layer.name:
            raise ItfError(f"{path}:{layer.line}: layer {layer.name} repeats line {layers[seen[layer.name]].line} "
                           "with other layers between")
        if not previous.same(layer):
            raise ItfError(f"{path}:{layer.line}: layer {layer.name} repeats line {previous.line} "
                           "with other values")
        if duplicates == "both":
            kept.append(layer)
    return kept


def read(path, duplicates="once"):
    """The stack of an ITF file, placed bottom up from the substrate surface at y = 0.
    The file lists layers from the top down. A conductor sits on the top of the dielectric below
    it, and the dielectric listed above it counts its thickness from the conductor's bottom."""
    if duplicates not in DUPLICATES:
        raise ItfError(f"duplicates must be one of {', '.join(DUPLICATES)}, not {duplicates!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ItfError(f"{path}: missing") from None
    except OSError as err:
        raise ItfError(f"{path}: cannot be read ({err.strerror})") from None
    technology, layers = _layers(path, text)
    layers = _single(path, layers, duplicates)
    if not any(layer.keyword == "DIELECTRIC" for layer in layers):
        raise ItfError(f"{path}: no DIELECTRIC")
    # a conductor is embedded in the dielectric listed just above it and sits on one below
    if layers[0].keyword != "DIELECTRIC":
        raise ItfError(f"{path}:{layers[0].line}: the top layer {layers[0].name} is not a dielectric, so no air "
                       "lies over the stack")
    for index, layer in enumerate(layers):
        if layer.keyword != "CONDUCTOR":
            continue
        if layers[index - 1].keyword != "DIELECTRIC":
            raise ItfError(f"{path}:{layer.line}: CONDUCTOR {layer.name} has no dielectric listed just above it")
        if not any(below.keyword == "DIELECTRIC" for below in layers[index + 1:]):
            raise ItfError(f"{path}:{layer.line}: CONDUCTOR {layer.name} has no dielectric below it")

    slices, conductors, height = [], [], 0.0
    for layer in reversed(layers):
        values = layer.attributes
        if layer.keyword == "DIELECTRIC":
            top = round(height + values["THICKNESS"], DIGITS)
            slices.append(Slice(layer.name, height, top, values["ER"]))
            height = top
        else:
            conductors.append(Conductor(layer.name, height, values["THICKNESS"], values["RPSQ"],
                                        values.get("WMIN"), values.get("SMIN")))
    return Stack(str(path), technology, tuple(slices), tuple(conductors))


def kit_stack(settings, duplicates=None):
    return read(kit_file(settings.itf), duplicates or settings.field.duplicates)
