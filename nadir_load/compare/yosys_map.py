import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nadir_load.config import ROOT

DESIGN = ROOT / "synth" / "pad_ring.v"
TOP = "pad_ring"
ROW_RE = re.compile(r"^\s*(\d+)\s+([\d.]+|-)\s+(\w*_\w*)\s*$")     # cell types, not the totals


class MapError(RuntimeError):
    pass


def instantiated(design):
    """Cell types the design instantiates, by the sg13g2_ prefix of the pad cells."""
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", Path(design).read_text(), re.MULTILINE)))


def cell_counts(log):
    """Count and area of each cell type in the last statistics of a Yosys log."""
    if "Printing statistics" not in log:
        raise MapError("the Yosys log has no statistics")
    counts = {}
    for line in log[log.rindex("Printing statistics"):].splitlines():
        match = ROW_RE.match(line)
        if match and not match.group(3).startswith("$"):
            area = None if match.group(2) == "-" else float(match.group(2))
            counts[match.group(3)] = (int(match.group(1)), area)
    return counts


def map_design(lib, design=DESIGN, top=TOP):
    lib, design = Path(lib), Path(design)
    for path in (lib, design):
        if not path.is_file():
            raise MapError(f"missing file {path}")
    if shutil.which("yosys") is None:
        raise MapError("yosys is not on PATH")
    script = (f"read_liberty -lib {lib}; read_verilog {design}; hierarchy -check -top {top}; "
              f"synth -top {top}; stat -liberty {lib}; check -assert")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in log:
        errors = [line for line in log.splitlines() if "ERROR" in line] or log.splitlines()[-3:]
        raise MapError(f"{lib}: yosys failed: {' '.join(errors)}")
    counts = cell_counts(log)
    for cell in instantiated(design):
        count, area = counts.get(cell, (0, None))
        if count == 0:
            raise MapError(f"{lib}: the mapped design has no {cell}")
        if not area:
            raise MapError(f"{lib}: yosys found no area for {cell}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yosys_map")
    parser.add_argument("libs", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for lib in args.libs:
        try:
            counts = map_design(lib)
        except MapError as err:
            print(f"FAIL {err}")
            failed += 1
            continue
        cells = ", ".join(f"{name} x{count}" for name, (count, _) in sorted(counts.items()))
        print(f"pass {lib}: {cells}")
    print(f"{len(args.libs) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
