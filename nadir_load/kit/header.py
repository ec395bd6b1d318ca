import re

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from nadir_load.kit import KitError, io_lef, io_liberty

# Only units, thresholds and derating come from the shipped header. Name,
# conditions, voltage_map and voltage groups are written for each corner.
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit", "capacitive_load_unit")
THRESHOLDS = tuple(
    f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                  "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
) + ("slew_derate_from_library",)


def read_header(path=None):
    path = path or io_liberty()
    try:
        library = parse_liberty(path.read_text())
    except Exception as err:
        raise KitError(f"{path}: cannot parse: {err}") from None
    header = {}
    for name in UNITS + THRESHOLDS:
        value = library.get(name)
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        if isinstance(value, EscapedString):
            value = str(value).strip('"')
        header[name] = value
    if header["time_unit"] != "1ns" or header["capacitive_load_unit"] != [1, "pf"]:
        raise KitError(f"{path}: the writer expects 1ns and 1pf, header has "
                       f"{header['time_unit']} and {header['capacitive_load_unit']}")
    return header


def format_attribute(name, value):
    if isinstance(value, list):
        return f"{name} ({', '.join(str(v) for v in value)});"
    if isinstance(value, str):
        return f'{name} : "{value}";'
    return f"{name} : {value:g};"


MACRO_RE = re.compile(r"^MACRO\s+(\S+)")
SIZE_RE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)")


def lef_area(cell, path=None):
    path = path or io_lef()
    current = None
    for line in path.read_text().splitlines():
        match = MACRO_RE.match(line)
        if match:
            current = match.group(1)
            continue
        match = SIZE_RE.match(line)
        if match and current == cell:
            return float(match.group(1)) * float(match.group(2))
    raise KitError(f"{path}: no SIZE for {cell}")
