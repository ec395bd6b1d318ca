import argparse
import ast
import os
import sys
from pathlib import Path

from nadir_load import config
from nadir_load.config import CONFIG, ROOT, ConfigError
from nadir_load.engine.cache import INCLUDE_RE, OSDI_RE, file_digest
from nadir_load.engine.inputs import file_name
from nadir_load.kit import KitError, io_lef, io_liberty, io_netlist, models_dir, spiceinit
from nadir_load.pads import decks

BUILD = ROOT / "build"
PRODUCER = "nadir_load.produce"
POOL = "nadir_load.engine.pool"
PACKAGE = "nadir_load"
CONFIG_FILES = ("cells.toml", "corners.toml", "grids.toml", "limits.toml", "conductors.toml",
                "process_spec_2_15.csv")


# MEASUREMENT CODE

def module_file(name, root=ROOT):
    """The file of a module or package, or None when the name is an attribute or lies elsewhere."""
    path = Path(root).joinpath(*name.split("."))
    if path.with_suffix(".py").is_file():
        return path.with_suffix(".py")
    if (path / "__init__.py").is_file():
        return path / "__init__.py"
    return None


def imported_names(path, module):
    """Every module name that a file imports, at top level or inside a function. For
    `from a.b import c`, both a.b and a.b.c are given; a.b.c counts only where its file exists."""
    package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    names = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            names += [base] + [f"{base}.{alias.name}" for alias in node.names]
    return names


def kind_modules(root=ROOT):
    """Modules named in the pool's KINDS, which each worker imports by name."""
    path = module_file(POOL, root)
    if path is None:
        raise KitError(f"{POOL}: no such module under {root}")
    for node in ast.parse(path.read_text(), str(path)).body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "KINDS" for target in node.targets):
            return sorted({value.partition(":")[0] for value in ast.literal_eval(node.value).values()})
    raise KitError(f"{path}: no KINDS table")


def measurement_sources(root=ROOT, start=PRODUCER):
    """The file of every module of ours that the producer reaches through its imports, with the
    measurement kinds of the pool and every package on the way."""
    root = Path(root)
    queue = [start] + kind_modules(root)
    for name in queue:
        if module_file(name, root) is None:
            raise KitError(f"{name}: no such module under {root}")
    found = {}
    while queue:
        name = queue.pop()
        if name in found or name.split(".")[0] != PACKAGE:
            continue
        path = module_file(name, root)
        if path is None:
            continue
        found[name] = path
        parts = name.split(".")
        queue += [".".join(parts[:count]) for count in range(1, len(parts))]
        queue += imported_names(path, name)
    return sorted(found.values())


# KIT AND DECKS

def generated(path):
    """Made by the build itself (the netlist and probed views), so make follows it by its own rules."""
    return BUILD in Path(path).parents


def reached(deck_text, base, children):
    """Every file that a deck reaches through .include and .lib, followed as the cache key follows
    them. A view in build/ that is not made yet is listed and not read. children keeps the include
    lines of each file read, for the next deck."""
    found, queue = [], [(line, Path(base), None) for line in deck_text.splitlines()]
    while queue:
        line, folder, parent = queue.pop()
        match = INCLUDE_RE.match(line)
        if not match:
            continue
        path = Path(os.path.expandvars(match.group(1) or match.group(2)))
        path = Path(os.path.normpath(path if path.is_absolute() else folder / path))
        if path in found:
            continue
        found.append(path)
        if not path.is_file():
            if generated(path):
                continue
            where = f", included from {file_name(parent)}" if parent else ""
            raise KitError(f"input file missing: {file_name(path)}{where}")
        if path not in children:
            children[path] = [line for line in path.read_text(errors="replace").splitlines()
                              if INCLUDE_RE.match(line)]
        queue += [(inner, path.parent, path) for inner in children[path]]
    return found


def osdi_paths(path):
    found = []
    for line in path.read_text().splitlines():
        match = OSDI_RE.match(line)
        if match:
            found.append(Path(os.path.normpath(os.path.expandvars(match.group(1)))))
    return found


def filled_decks(cell, corner, views):
    """The decks of a cell's build: each arc, each measured pin's charge and AC runs, and the branch
    currents of an output pad. Ties and loads are left empty, since only .include and .lib matter."""
    common = {"netlist": views / f"{cell.name}.sp", "probed": decks.probed_path(cell.name, views), "load": "*"}
    texts = [decks.fill("tristate" if arc.three_state else "arc", cell, corner, arc.related, arc.pin, **common)
             for arc in cell.arcs]
    texts += [decks.fill(template, cell, corner, pin, **common)
              for pin in cell.capacitance_pins() for template in ("pincap", "pincap_ac")]
    if has_branches(cell):
        arc = next(arc for arc in cell.arcs if arc.pin == cell.pad_pin and arc.timing_type == "combinational")
        texts.append(decks.fill("branch", cell, corner, arc.related, arc.pin, **common))
    return texts


def has_branches(cell):
    """An output pad, whose output-stage currents the build measures on the probed view."""
    return cell.pad_pin in cell.outputs


def input_files(cell, corner, views=None, memo=None):
    """Every file that the cache keys of a cell's build at a corner follow: the config, the deck
    templates, the measurement code, the kit's .spiceinit with the OSDI files it loads, and every
    file that each filled deck reaches (the kit's corner models, the netlist and probed views).
    memo keeps what one call found for the next, when one process lists many cells."""
    views = Path(views or decks.NETLISTS)
    memo = {} if memo is None else memo
    if "sources" not in memo:
        memo["sources"] = measurement_sources()
    files = [CONFIG / name for name in CONFIG_FILES] + sorted(decks.DECKS.glob("*.sp")) + memo["sources"]
    files += [spiceinit()] + osdi_paths(spiceinit())
    for text in filled_decks(cell, corner, views):
        # decks are read from the worker's folder
        files += reached(text, BUILD / "run" / "w0", memo.setdefault("children", {}))
    unique = list(dict.fromkeys(files))
    for path in unique:
        if not path.is_file() and not generated(path):
            raise KitError(f"input file missing: {file_name(path)}")
    return unique


# STAMPS

def netlist_inputs():
    """What the netlist view copies its text from, and its generator."""
    return [io_netlist(), models_dir() / "diodes.lib", ROOT / "nadir_load" / "kit" / "netlist_view.py"]


def library_inputs(cell, corner, memo=None):
    """The inputs of build/lib/CORNER/CELL.lib that make cannot follow by time: the tables' inputs
    outside build/, and the kit's Liberty header and LEF that the writer reads."""
    files = [path for path in input_files(cell, corner, memo=memo) if not generated(path)]
    return files + [io_liberty(), io_lef()]


def stamp_text(files, what, digests):
    lines = {}
    for path in files:
        if not Path(path).is_file():
            raise KitError(f"input file missing: {file_name(path)}")
        if path not in digests:
            digests[path] = file_digest(path)
        lines[file_name(path)] = digests[path]
    body = [f"{digest}  {name}" for name, digest in sorted(lines.items())]
    return "\n".join([f"# written by python -m nadir_load.input_stamp: SHA-256 and name of each input of {what}"]
                     + body) + "\n"


def write_stamp(path, text):
    """Write the stamp only when its text changes, so its time tells make when an input did."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="input_stamp", description="write build/stamp/CORNER/CELL.inputs and "
                                     "build/stamp/netlist.inputs, each only when its inputs' contents change")
    parser.add_argument("libraries", nargs="*", metavar="CORNER/CELL")
    parser.add_argument("--netlist", action="store_true", help="the stamp of the netlist views")
    parser.add_argument("--out", default=str(BUILD / "stamp"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    digests, memo = {}, {}
    try:
        if args.netlist:
            write_stamp(out / "netlist.inputs", stamp_text(netlist_inputs(), "build/netlist/*.sp", digests))
        corners, cells = config.load_corners(), config.load_cells()
        for target in args.libraries:
            corner_name, _, cell_name = target.partition("/")
            if corner_name not in corners or cell_name not in cells:
                raise ConfigError(f"{target}: not a configured CORNER/CELL")
            files = library_inputs(cells[cell_name], corners[corner_name], memo)
            text = stamp_text(files, f"build/lib/{target}.lib", digests)
            write_stamp(out / corner_name / f"{cell_name}.inputs", text)
    except (ConfigError, KitError) as err:
        print(f"input_stamp: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
