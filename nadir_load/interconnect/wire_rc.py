import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from nadir_load.config import ROOT, ConfigError
from nadir_load.compare.meas_batch import CheckError
from nadir_load.engine.pool import workers
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import field, transfer
from nadir_load.interconnect import settings as interconnect
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError, kit_file
from nadir_load.report import stamp

COMMAND = "python -m nadir_load.interconnect.wire_rc"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
REPORT = ROOT / "reports" / "wire_rc.md"
PICTURE = ROOT / "reports" / "wire_rc_potential.png"
RPERSQ = re.compile(r"^\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;")


class WireReportError(RuntimeError):
    pass


def lef_rpersq(path, layer):
    """RESISTANCE RPERSQ of a LAYER block of a LEF file, in ohm per square."""
    inside, found = False, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["LAYER", layer] and len(words) == 2:
            inside = True
        elif inside and words[:2] == ["END", layer]:
            break
        elif inside and RPERSQ.match(line):
            try:
                found = float(RPERSQ.match(line).group(1))
            except ValueError:
                raise WireReportError(f"{path}: LAYER {layer} RPERSQ {line.strip()!r} is not a number") from None
    if found is None:
        raise WireReportError(f"{path}: no RESISTANCE RPERSQ in LAYER {layer}")
    return found


def check_keys(settings, stack):
    """Every cross-section the checks solve, for solve_ahead."""
    keys = []
    for layer in settings.layers:
        for spacing in settings.spacing_um:
            keys += [field.wire_key(settings, layer, spacing, stack),
                     field.wire_key(settings, layer, spacing, stack, refine=1),
                     field.wire_key(settings, layer, spacing, stack, side_um=2 * settings.field.side_um)]
    return keys


def check_line(check):
    verdict = "pass" if check.passed else "FAIL"
    figure = "-" if check.figure is None else f"{100 * check.figure:.3g}%"
    return f"{verdict} {check.name}: {figure} (bound {100 * check.bound:g}%), {check.detail}"


# POTENTIAL PICTURE

def draw(settings, stack, layer, spacing, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    from matplotlib.tri import Triangulation

    section, potential = field.potential(settings, layer, spacing, stack)
    mesh = section.mesh
    vertices = section.basis.nodal_dofs[0]
    rectangles = section.rectangles
    left, right = rectangles[0][0] - 1.5, rectangles[-1][1] + 1.5
    top = rectangles[0][3] + 2.0

    figure, axes = plt.subplots(figsize=(8, 5))
    shown = Triangulation(mesh.p[0], mesh.p[1], mesh.t.T)
    picture = axes.tricontourf(shown, potential[vertices], levels=np.linspace(0.0, 1.0, 21), cmap="viridis")
    axes.tricontour(shown, potential[vertices], levels=np.linspace(0.05, 0.95, 10), colors="white",
                    linewidths=0.4)
    for index, (low, high, bottom, upper) in enumerate(rectangles):
        axes.add_patch(Rectangle((low, bottom), high - low, upper - bottom, facecolor="0.6", edgecolor="black"))
        axes.text((low + high) / 2, upper + 0.08, "victim" if index == field.VICTIM else "aggressor",
                  ha="center", va="bottom", fontsize=8)
    for piece in stack.slices:
        if 0.0 < piece.bottom < top:
            axes.axhline(piece.bottom, color="white", linestyle=":", linewidth=0.6)
        if piece.bottom < top:
            axes.text(left + 0.05, (piece.bottom + min(piece.top, top)) / 2, f"{piece.name} ({piece.er:g})",
                      color="white", fontsize=7, va="center")
    axes.set_xlim(left, right)
    axes.set_ylim(0.0, top)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("height above the substrate (um)")
    axes.set_title(f"{layer}, {settings.width_um:g} um lines at {spacing:g} um, victim at 1 V, "
                   "aggressors and substrate at 0 V", fontsize=9)
    figure.colorbar(picture, ax=axes, label="potential (V)")
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)


# REPORT

def _percent(value):
    return f"{100 * value:.3g}%"


def write(settings, stack, tops, readings, checks, patterns, resistances, seconds, count, out, picture, margin=()):
    field_settings = settings.field
    mesh = field.mesh_of(settings)
    base = list(readings[field_settings.duplicates].values())
    lines = [
        stamp(COMMAND),
        "# Wire R and C",
        "",
        f"The charted wires are three parallel lines of {settings.width_um:g} um on one layer, the victim between "
        "two aggressors at spacing S. Their resistance per um is the ITF's RPSQ over the drawn width. Their "
        "capacitance per um comes from a 2-D field solution of the kit's ITF cross-section with scikit-fem. The "
        "lines are cut out of the dielectric stack and held at fixed potentials over the ground plane, which is "
        f"the substrate surface at y = 0. The top of the domain is the top of the ITF's air layer ({stack.top:g} um) "
        f"and the sides lie {field_settings.side_um:g} um beyond the outer lines, both with zero normal field. "
        "No other metal is placed in the cross-section.",
        "",
        f"The mesh is a tensor product of graded axes, cut in triangles, with mesh lines on every dielectric "
        f"interface and conductor edge. Cells are {mesh.finest_um:g} um at the conductor edges and grow by at most "
        f"{mesh.grading:g} from cell to cell up to {mesh.coarsest_um:g} um. The elements are quadratic "
        "(P2), and the permittivity is constant in each element. Each conductor's charge is the reaction sum of "
        "the stiffness matrix over its boundary unknowns, so three solves give the 3 x 3 Maxwell matrix. Ground "
        "capacitance is a row sum, coupling the negative of an off-diagonal entry (for the victim the mean over the "
        "two aggressors, whose difference is the asymmetry), and the victim's total is its diagonal entry, that is "
        "ground plus both couplings. Each outer line has a ground capacitance of its own, about twice the "
        "victim's, because one of its sides is open, and a small coupling to the other outer line across the "
        "victim. The coupled-line deck gives every line its own figures.",
        "",
        f"The ITF is {settings.itf} of the kit, with the repeated dielectric read "
        f"{'once' if field_settings.duplicates == 'once' else 'twice'} (see below).",
        "",
        "| Layer | S (um) | R (ohm/um) | Ground (fF/um) | Coupling (fF/um) | Total (fF/um) "
        "| Both couplings over total | Outer ground (fF/um) | Outer to outer (fF/um) | Asymmetry | Unknowns "
        "| Solve (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for wire in base:
        lines.append(f"| {wire.layer} | {wire.spacing_um:g} | {wire.r_ohm_per_um:.4g} | {wire.ground_ff_per_um:#.4g} | "
                     f"{wire.coupling_ff_per_um:#.4g} | {wire.total_ff_per_um:#.4g} | "
                     f"{_percent(2 * wire.coupling_ff_per_um / wire.total_ff_per_um)} | "
                     f"{wire.outer_ground_ff_per_um:#.4g} | {wire.outer_coupling_ff_per_um:#.4g} | {wire.asymmetry:.1e} | "
                     f"{wire.dofs} | {wire.seconds:.1f} |")

    lines += ["", "## Resistance", "",
              "The tech LEF gives another sheet resistance than the ITF. The charts use the ITF's.", "",
              "| Layer | ITF RPSQ (ohm/sq) | LEF RPERSQ (ohm/sq) | LEF over ITF | R from the ITF (ohm/um) "
              "| R from the LEF (ohm/um) |",
              "|---|---|---|---|---|---|"]
    for layer in settings.layers:
        itf_value, lef_value = stack.conductor(layer).rpsq, resistances[layer]
        lines.append(f"| {layer} | {itf_value:g} | {lef_value:g} | {lef_value / itf_value:.3f} | "
                     f"{itf_value / settings.width_um:.4g} | {lef_value / settings.width_um:.4g} |")

    lines += ["", "## Checks", "",
              "The plate is a conductor as wide as the domain, with its bottom at the bottom of "
              f"{field_settings.layer}, over the ground plane, and is held against eps0 / sum(t / er) of the "
              "dielectric slices below it. Half the mesh splits every triangle in four. Twice the side distance "
              f"puts the sides {2 * field_settings.side_um:g} um beyond the outer lines. Each of the two moves every "
              "charted value (the victim's ground and coupling, and the outer lines' ground and coupling to each other, at "
              "every spacing of every layer), and the worst change is "
              f"given. The last check holds our {field_settings.layer} coupling at "
              f"{field_settings.patterns_spacing_um:g} um against the table \"{field_settings.patterns_table}\" of "
              f"the kit's {Path(field_settings.patterns_file).name}.", "",
              "| Check | Figure | Bound | Verdict | Detail |", "|---|---|---|---|---|"]
    for check in checks:
        figure = "-" if check.figure is None else f"{100 * check.figure:.3g}%"
        lines.append(f"| {check.name} | {figure} | {_percent(check.bound)} | "
                     f"{'pass' if check.passed else 'FAIL'} | {check.detail} |")
    ours = next(wire for wire in base if wire.layer == field_settings.layer
                and abs(wire.spacing_um - field_settings.patterns_spacing_um) < field.TOLERANCE)
    lines += ["", f"The same row of the patterns file gives a ground capacitance of {patterns.ground_ff_per_um:#.4g} "
              f"fF/um, against our {ours.ground_ff_per_um:#.4g} fF/um. It is reported and not checked."]

    lines += ["", "## The repeated dielectric", "",
              "The kit's ITF lists oxTopMetal2 twice, on identical consecutive lines. Read once, the air layer "
              f"ends at {tops['once']:g} um; read twice, at {tops['both']:g} um. The charts use the reading "
              f"\"{field_settings.duplicates}\". Both readings are solved below, and the change is that of the "
              "second reading against the first.", "",
              "| Layer | S (um) | Ground once / twice (fF/um) | Change | Coupling once / twice (fF/um) | Change |",
              "|---|---|---|---|---|---|"]
    for key, first in readings["once"].items():
        second = readings["both"][key]
        lines.append(f"| {key[0]} | {key[1]:g} | {first.ground_ff_per_um:#.4g} / {second.ground_ff_per_um:#.4g} | "
                     f"{_percent(second.ground_ff_per_um / first.ground_ff_per_um - 1)} | "
                     f"{first.coupling_ff_per_um:#.4g} / {second.coupling_ff_per_um:#.4g} | "
                     f"{_percent(second.coupling_ff_per_um / first.coupling_ff_per_um - 1)} |")

    solves = field.solved()
    refined = [solution[2] for key, solution in solves.items() if key[4].refine]
    where = f"on {count} worker processes" if count > 1 else "in one process"
    lines += list(margin)
    lines += ["", "## Potential", "",
              f"![Potential around the {field_settings.layer} lines]({Path(picture).name})", "",
              f"{field_settings.layer} at {field_settings.patterns_spacing_um:g} um with the victim at 1 V. The "
              "dotted lines are the dielectric interfaces, each slice named with its relative permittivity.",
              "", "## Run time", "",
              f"The run solved {len(solves)} cross-sections {where} in {seconds:.0f} s, the picture included. "
              f"One solve of a charted cross-section took {min(wire.seconds for wire in base):.1f} s to "
              f"{max(wire.seconds for wire in base):.1f} s"
              + (f", and one on the half mesh up to {max(refined):.1f} s." if refined else ".")]
    Path(out).write_text("\n".join(lines) + "\n")


def run_checks(settings, count):
    start = time.perf_counter()
    try:
        stack = kit_stack(settings)
        field.solve_ahead(check_keys(settings, stack), count)
    except (ItfError, KitError, field.FieldError) as err:
        print(f"wire_rc: {err}", file=sys.stderr)
        stack = None
    checks = field.checks(settings, stack)
    for check in checks:
        print(check_line(check))
    print(f"wire_rc: {len(checks)} checks in {time.perf_counter() - start:.0f} s on {count} worker processes")
    return 0 if all(check.passed for check in checks) else 1


def margin_section(settings, engine, batch):
    """The receiver's DC noise margins from the engine's transfer curve, beside a batch .dc run."""
    lines = ["", "## Noise margin of the receiver", "",
             f"The transfer curve of {settings.receiver} is swept at its input from 0 to {settings.vdd:g} V in "
             f"{transfer.STEP_V * 1e3:g} mV steps with its output unloaded, at {settings.corner} ({settings.mos}, "
             f"{settings.temp:g} C). VIL and VIH are the inputs where the gain is -1, VOH and VOL the outputs "
             "there. The low margin is VIL - VOL, the high margin VOH - VIH. A batch ngspice run of the same "
             f"curve with meas on deriv(v(out)) must agree within {transfer.BATCH_BOUND_V * 1e3:g} mV, one step.", "",
             "| Figure | Engine (V) | Batch .dc (V) | Difference (mV) | Share of vdd |", "|---|---|---|---|---|"]
    for name in transfer.FIGURES:
        share = f"{100 * engine[name] / settings.vdd:.2f}%" if name.startswith("nm_") else ""
        lines.append(f"| {name} | {engine[name]:.5f} | {batch[name]:.5f} | {1e3 * (engine[name] - batch[name]):.4f} "
                     f"| {share} |")
    verdict = "passes" if transfer.agrees(engine, batch) else "FAILS"
    lines += ["", f"The smaller margin is {engine['margin_pct']:.2f}% of vdd. The batch check {verdict}."]
    return lines


def report(settings, count, out, picture):
    start = time.perf_counter()
    stacks = {reading: kit_stack(settings, reading) for reading in ("once", "both")}
    stack = stacks[settings.field.duplicates]
    keys = check_keys(settings, stack) + [field.wire_key(settings, layer, spacing, other)
                                          for other in stacks.values()
                                          for layer in settings.layers for spacing in settings.spacing_um]
    field.solve_ahead(keys, count)
    resistances = {layer: lef_rpersq(kit_file(LEF), layer) for layer in settings.layers}
    readings = {reading: {(wire.layer, wire.spacing_um): wire
                          for layer in settings.layers for wire in field.layer_rc(settings, layer, other)}
                for reading, other in stacks.items()}
    checks = field.checks(settings, stack)
    draw(settings, stack, settings.field.layer, settings.field.patterns_spacing_um, picture)
    patterns = field.read_patterns(kit_file(settings.field.patterns_file), settings.field.patterns_table,
                                   settings.field.patterns_spacing_um)
    engine, batch = transfer.noise_margin(settings), transfer.batch_margins(settings)
    write(settings, stack, {reading: other.top for reading, other in stacks.items()}, readings, checks, patterns,
          resistances, time.perf_counter() - start, count, out, picture, margin_section(settings, engine, batch))
    for check in checks:
        print(check_line(check))
    print(out)
    print(picture)
    return 0 if all(check.passed for check in checks) and transfer.agrees(engine, batch) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wire_rc")
    parser.add_argument("--check", action="store_true", help="run the checks alone and print one line each")
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--picture", default=str(PICTURE))
    args = parser.parse_args(argv)
    try:
        settings = interconnect.load()
        count = workers()
        if args.check:
            return run_checks(settings, count)
        return report(settings, count, args.out, args.picture)
    except (ConfigError, ItfError, KitError, field.FieldError, WireReportError, SimulationError, CheckError) as err:
        print(f"wire_rc: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
