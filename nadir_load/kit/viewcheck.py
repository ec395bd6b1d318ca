import re
import sys
from pathlib import Path

from nadir_load.kit import KitError, io_netlist, models_dir
from nadir_load.kit.netlist_view import PREFIX, RENAMED, diode_model, hierarchy, parse_models, parse_subckts

PARAM_RE = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


def _params(text):
    return dict((key.lower(), value) for key, value in PARAM_RE.findall(text))


def _device(line):
    words = line.split()
    return [w for w in words if "=" not in w], _params(" ".join(w for w in words if "=" in w) + " ")


def _devices(lines):
    # keep "a = b" parameter spellings together before splitting; dot lines such as .params count too
    return [_device(re.sub(r"\s*=\s*", "=", line)) for line in lines]


def compare(cell, view_text, kit_text, diode_text):
    """Every difference between a netlist view and the kit, other than the antenna diodes' transit time."""
    problems = []
    kit = parse_subckts(kit_text, "sg13g2_io.spi")
    view = parse_subckts(view_text, f"view of {cell}")
    diodes = parse_subckts(diode_text, "diodes.lib")
    expected = {name: kit[name] for name in hierarchy(kit, cell)}
    for kit_name, view_name in RENAMED.items():
        expected[view_name] = diodes[kit_name]
    for name in sorted(set(view) - set(expected)):
        problems.append(f"subckt {name} is not in the kit's hierarchy of {cell}")
    for name, reference in expected.items():
        if name not in view:
            problems.append(f"subckt {name} is missing")
            continue
        if view[name].ports != reference.ports:
            problems.append(f"{name}: ports {view[name].ports} differ from the kit's {reference.ports}")
        ours, theirs = _devices(view[name].lines), _devices(reference.lines)
        if len(ours) != len(theirs):
            problems.append(f"{name}: {len(ours)} devices, the kit has {len(theirs)}")
        for (words, params), (kit_words, kit_params) in zip(ours, theirs):
            kit_words = [RENAMED.get(w, w) for w in kit_words]
            if name in RENAMED.values() and kit_words[0][0] in "dD":
                kit_words[3] = PREFIX + kit_words[3]
            if words != kit_words:
                problems.append(f"{name}: {' '.join(words)} differs from the kit's {' '.join(kit_words)}")
            elif params != kit_params:
                changed = sorted(k for k in set(params) | set(kit_params) if params.get(k) != kit_params.get(k))
                problems.append(f"{name}: {words[0]} parameters {changed} differ from the kit's")
    problems += _compare_models(view_text, diode_text)
    return problems


def _compare_models(view_text, diode_text):
    problems = []
    kit_models = parse_models(diode_text)
    view_models = parse_models(view_text)
    diodes = parse_subckts(diode_text, "diodes.lib")
    for kit_name in RENAMED:
        for model in filter(None, map(diode_model, diodes[kit_name].lines)):
            if PREFIX + model not in view_models:
                problems.append(f"model {PREFIX + model} is missing")
    for name, (kind, params) in view_models.items():
        if not name.startswith(PREFIX) or name[len(PREFIX):] not in kit_models:
            problems.append(f"model {name} has no kit model")
            continue
        kit_kind, kit_params = kit_models[name[len(PREFIX):]]
        ours, theirs = _params(params), _params(kit_params)
        if kind.lower() != kit_kind.lower():
            problems.append(f"model {name}: type {kind} differs from the kit's {kit_kind}")
        changed = sorted(k for k in set(ours) | set(theirs) if ours.get(k) != theirs.get(k) and k != "tt")
        if changed:
            problems.append(f"model {name}: parameters {changed} differ from the kit's")
        if "tt" in theirs and float(ours.get("tt", "nan")) != 0.0:
            problems.append(f"model {name}: tt is {ours.get('tt')}, not 0")
    return problems


def main(paths):
    if not paths:
        print("viewcheck: no netlist view given", file=sys.stderr)
        return 2
    kit_text = io_netlist().read_text()
    diodes = models_dir() / "diodes.lib"
    if not diodes.is_file():
        raise KitError(f"kit file missing: {diodes}")
    diode_text = diodes.read_text()
    failed = 0
    for path in map(Path, paths):
        if not path.is_file():
            print(f"FAIL {path}: missing")
            failed += 1
            continue
        problems = compare(path.stem, path.read_text(), kit_text, diode_text)
        print(f"{'FAIL' if problems else 'pass'} {path}: {len(problems)} differences from the kit")
        for problem in problems:
            print(f"  {problem}")
        failed += bool(problems)
    print(f"{len(paths) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
