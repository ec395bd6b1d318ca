from pathlib import Path
from string import Template

from nadir_load.config import ROOT
from nadir_load.kit import KitError, models_dir
from nadir_load.kit.netlist_view import parse_subckts

DECKS = ROOT / "decks"
NETLISTS = ROOT / "build" / "netlist"
OPTIONS = "method=gear reltol=1e-4"


def netlist_path(cell_name, folder=None):
    path = Path(folder or NETLISTS) / f"{cell_name}.sp"
    if not path.is_file():
        raise KitError(f"netlist view missing: {path} (run make netlist)")
    return path


def probed_path(cell_name, folder=None):
    return Path(folder or NETLISTS) / "probed" / f"{cell_name}.sp"


def check_ports(cell, path):
    """The config's port order must be the netlist's, or the deck wires the cell wrongly."""
    subckts = parse_subckts(path.read_text(), str(path))
    if cell.name not in subckts:
        raise KitError(f"{path}: no subckt {cell.name}")
    ports = tuple(subckts[cell.name].ports)
    if ports != cell.ports:
        raise KitError(f"{cell.name}: config ports {' '.join(cell.ports)} differ from "
                       f"the netlist's {' '.join(ports)} in {path}")


def tie_lines(cell, corner, levels):
    """Voltage sources that hold the cell's other inputs, at 0 or 1 of each pin's rail; an open pin is left alone."""
    return [f"vtie_{pin} {pin} 0 dc {level * corner.rail(cell.rail_of(pin)):g}"
            for pin, level in levels.items() if level != "open"]


def tie_alters(cell, corner, levels):
    return tuple(f"alter vtie_{pin} dc = {level * corner.rail(cell.rail_of(pin)):g}"
                 for pin, level in sorted(levels.items()))


def fill(template, cell, corner, related, pin="", ties=(), netlist_folder=None, netlist=None, **extra):
    path = DECKS / f"{template}.sp"
    if not path.is_file():
        raise KitError(f"no deck template {path}")
    text = path.read_text()
    values = {
        "cell": cell.name,
        "corner": corner.name,
        "related": related,
        "pin": pin,
        "pad_pin": cell.pad_pin,
        "models": str(models_dir()),
        "mos": corner.mos,
        "res": corner.res,
        "dio": corner.dio,
        "netlist": str(netlist or netlist_path(cell.name, netlist_folder)),
        "temp": f"{corner.temp:g}",
        "options": OPTIONS,
        "vdd": f"{corner.vdd:g}",
        "vddio": f"{corner.vddio:g}",
        "in_rail": f"{corner.rail(cell.rail_of(related)):g}",
        "ports": " ".join(cell.ports),
        "ties": "\n".join(ties) or "* no other inputs",
    }
    values.update({key: str(value) for key, value in extra.items()})
    try:
        return Template(text).substitute(values)
    except KeyError as err:
        raise KeyError(f"deck {template}: no value for {err}") from None
