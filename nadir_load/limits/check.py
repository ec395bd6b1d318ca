import argparse
import csv
import sys
from pathlib import Path

from nadir_load.config import CONFIG, ConfigError
from nadir_load.limits.rules import load_rules

TYPED = CONFIG / "process_spec_2_15.csv"
RELATIVE = 1e-9


class CheckError(ValueError):
    pass


def typed_rows(path=TYPED):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    wanted = {"layer", "name", "max", "unit", "ma"}
    if not rows or not wanted <= set(rows[0]):
        raise CheckError(f"{path}: needs the columns {', '.join(sorted(wanted))}")
    for number, row in enumerate(rows, 2):
        try:
            row["max"], row["ma"] = float(row["max"]), float(row["ma"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}: row {number} ({row.get('name')}) has a figure that is not a number") from None
    return rows


def compare(rules, rows):
    """One line per typed row: the loaded current rule of the same name against the typed figures."""
    loaded = {rule.name: rule for rule in rules if rule.kind == "current"}
    lines, failed = [], 0
    for row in rows:
        rule = loaded.get(row["name"])
        if rule is None:
            problem = "is not in config/limits.toml"
        elif rule.unit != row["unit"] or rule.written != row["max"]:
            problem = f"is written {rule.written:g} {rule.unit}, the specification gives {row['max']:g} {row['unit']}"
        elif abs(rule.value - row["ma"]) > RELATIVE * row["ma"]:
            problem = f"loads as {rule.value:g}, which differs from the typed row's {row['ma']:g} in mA"
        else:
            problem = None
        lines.append(f"{'FAIL' if problem else 'pass'} {row['layer']} {row['name']}"
                     + (f": {problem}" if problem else f": {rule.value:g} ({rule.written:g} {rule.unit})"))
        failed += bool(problem)
    extra = sorted(set(loaded) - {row["name"] for row in rows})
    for name in extra:
        lines.append(f"FAIL {name}: in config/limits.toml but not among the typed rows")
    return lines, failed + len(extra)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="limits_check")
    parser.add_argument("--limits", default=str(CONFIG / "limits.toml"))
    parser.add_argument("--typed", default=str(TYPED))
    args = parser.parse_args(argv)
    try:
        lines, failed = compare(load_rules(args.limits), typed_rows(args.typed))
    except (ConfigError, CheckError) as err:
        print(f"limits_check: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{len(lines) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
