import re
from pathlib import Path

from nadir_load.liberty.writer import MARK

CELL_RE = re.compile(r"^  cell \((\S+)\) \{$")


class MergeError(ValueError):
    pass


def split_library(text, where):
    """Header lines (without the first comment), and the cell groups, of a library we wrote."""
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("/*") or lines[2] != f"  {MARK}" or lines[-1] != "}":
        raise MergeError(f"{where}: not a library written by nadir_load")
    header, cells, current = [], {}, None
    for line in lines[1:-1]:
        match = CELL_RE.match(line)
        if match:
            if current is not None:
                raise MergeError(f"{where}: cell {current} is not closed before cell {match.group(1)}")
            current = match.group(1)
            if current in cells:
                raise MergeError(f"{where}: cell {current} appears twice")
            cells[current] = [line]
            continue
        if current is not None:
            cells[current].append(line)
            if line == "  }":
                current = None
        else:
            if cells:
                raise MergeError(f"{where}: header line after a cell: {line!r}")
            header.append(line)
    if current is not None:
        raise MergeError(f"{where}: cell {current} is not closed")
    if not cells:
        raise MergeError(f"{where}: no cell")
    return header, cells


def merge(paths, out, first_line):
    paths = sorted(Path(p) for p in paths)
    if not paths:
        raise MergeError("nothing to merge")
    header, merged = None, {}
    for path in paths:
        own_header, cells = split_library(path.read_text(), path)
        if header is None:
            header = own_header
        elif own_header != header:
            raise MergeError(f"{path}: header differs from {paths[0]}")
        for name, group in cells.items():
            if name in merged:
                raise MergeError(f"{path}: cell {name} appears twice")
            merged[name] = group
    lines = [f"/* {first_line} */"] + header
    for name in sorted(merged):
        lines += merged[name]
    lines.append("}")
    out = Path(out)
    temporary = out.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(out)
    return out
