import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from nadir_load import config
from nadir_load.kit import spiceinit
from nadir_load.pads import decks
from nadir_load.pads.arcs import (DEPARTURE, HOLD_SIEMENS, PULL_PER_DRIVE, RELEASE, START, arc_job, collect,
                                  drive_ohm, first_window, max_step, ramp_of, tied_pins)

BOUND = 0.01                 # of the engine's figure
BOUND_NS = 0.002
FIGURES = ("delay_ns", "transition_ns")


class CheckError(RuntimeError):
    pass


def _levels(cell, arc):
    levels = {pin: 0 for pin in tied_pins(cell, arc)}
    levels.update(arc.sides[0])
    return levels


def disable_deck(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder=decks.NETLISTS):
    """The disable delay in a deck of its own: a PWL edge, a resistor pull and .meas."""
    from_low = edge == "rise"
    in_rail = corner.rail(cell.rail_of(arc.related))
    out_rail = corner.rail(cell.rail_of(arc.pin))
    enable_rises = cell.enable_rises(arc.pin)
    levels = _levels(cell, arc)
    levels[arc.data] = 0 if from_low else 1
    ramp = ramp_of(slew_ns)
    # twice the delay run's window, as far as the engine's first extension
    stop = START + ramp + 2 * first_window(cell, corner, slew_ns, load_pf, arc, "delay")
    return decks.fill(
        "disable_meas", cell, corner, arc.related, arc.pin, netlist_folder=netlist_folder,
        ties=decks.tie_lines(cell, corner, levels),
        en_on=f"{in_rail if enable_rises else 0:g}", en_off=f"{0 if enable_rises else in_rail:g}",
        edge_start=f"{START:.6g}", edge_end=f"{START + ramp:.6g}",
        load=f"{load_pf:g}p", pull_ohm=f"{PULL_PER_DRIVE * drive_ohm(cell, corner, arc):.6g}",
        pull_rail=f"{out_rail if from_low else 0:g}",
        step=f"{max_step(cell, corner, load_pf, arc):.4g}", stop=f"{stop:.6g}",
        departure=f"{'+' if from_low else '-'} {DEPARTURE * out_rail:.6g}",
        in_half=f"{in_rail / 2:g}", in_edge="fall" if enable_rises else "rise",
        out_edge="rise" if from_low else "fall",
    )


def edge_deck(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder=decks.NETLISTS):
    """A combinational or enable edge in a deck of its own: a PWL input and .meas at 10%, 50% and 90%."""
    in_rail = corner.rail(cell.rail_of(arc.related))
    out_rail = corner.rail(cell.rail_of(arc.pin))
    levels = _levels(cell, arc)
    if arc.timing_type == "combinational":
        input_rises = edge == "rise"
        output_rises = input_rises == (arc.timing_sense == "positive_unate")
        pull_shape, pull_rail = "0 0 1 0", 0.0
    else:
        input_rises = cell.enable_rises(arc.pin)
        output_rises = edge == "rise"
        levels[arc.data] = int(output_rises)
        begin, end = RELEASE
        pull_shape = f"0 {HOLD_SIEMENS:g} {begin:.6g} {HOLD_SIEMENS:g} {end:.6g} 0 1 0"
        pull_rail = 0.0 if output_rises else out_rail
    ramp = ramp_of(slew_ns)
    stop = START + ramp + 2 * first_window(cell, corner, slew_ns, load_pf, arc)
    low, high = (0.1 * out_rail, 0.9 * out_rail)
    return decks.fill(
        "edge_meas", cell, corner, arc.related, arc.pin, netlist_folder=netlist_folder,
        ties=decks.tie_lines(cell, corner, levels),
        in_from=f"{0 if input_rises else in_rail:g}", in_to=f"{in_rail if input_rises else 0:g}",
        edge_start=f"{START:.6g}", edge_end=f"{START + ramp:.6g}", load=f"{load_pf:g}p",
        pull_shape=pull_shape, pull_rail=f"{pull_rail:g}",
        step=f"{max_step(cell, corner, load_pf, arc):.4g}", stop=f"{stop:.6g}",
        in_half=f"{in_rail / 2:g}", in_edge="rise" if input_rises else "fall",
        out_half=f"{out_rail / 2:g}", out_low=f"{low:g}", out_high=f"{high:g}",
        out_edge="rise" if output_rises else "fall",
    )


def batch_decks(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder=decks.NETLISTS):
    """(deck, figures it prints) for each batch run of one edge. A disable arc takes its delay from
    its own deck and its transition from the enable edge to the same level."""
    if edge not in ("rise", "fall"):
        raise CheckError(f"edge {edge!r} is neither rise nor fall")
    if len(arc.sides) != 1:
        raise CheckError(f"{cell.name} {arc.related}->{arc.pin} has {len(arc.sides)} side states; "
                         "the batch deck runs one")
    if arc.timing_type != "three_state_disable":
        return [(edge_deck(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder), FIGURES)]
    enable = find_arc(cell, "three_state_enable", arc.pin)
    return [(disable_deck(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder), ("delay_ns",)),
            (edge_deck(cell, corner, enable, slew_ns, load_pf, edge, netlist_folder), ("transition_ns",))]


def run_batch(deck, folder, raw=False, names=FIGURES):
    folder = Path(folder)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "batch.sp").write_text(deck)
    # the run is bounded by its stop time and maximum step, not by a clock
    try:
        done = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    if done.returncode != 0:
        raise CheckError(f"ngspice exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout if raw else parse(done.stdout, names)


def parse(text, names=FIGURES):
    """The figures named, delay_ns and transition_ns by default, each printed once."""
    figures = []
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"ngspice printed {len(found)} {name} lines, wanted one")
        try:
            value = float(found[0])
        except ValueError:
            raise CheckError(f"{name} = {found[0]!r} is not a number") from None
        if value != value:
            raise CheckError(f"{name} is not a number")
        figures.append(value)
    return tuple(figures)


def agrees(engine_ns, batch_ns):
    return abs(engine_ns - batch_ns) <= max(BOUND * abs(engine_ns), BOUND_NS)


def find_arc(cell, timing_type, pin):
    for arc in cell.arcs:
        if arc.timing_type == timing_type and arc.pin == pin:
            return arc
    raise CheckError(f"{cell.name} has no {timing_type} arc to {pin}")


def check(cell, corner, arc, slew_ns, load_pf, edge, run, netlist_folder=decks.NETLISTS):
    """(delay, transition) of one edge from the engine and from the batch deck, in ns."""
    runs = batch_decks(cell, corner, arc, slew_ns, load_pf, edge, netlist_folder)
    job = arc_job(cell, corner, arc, [(slew_ns, load_pf)], netlist_folder=netlist_folder)
    point = collect(run([job])[0], arc)[0]
    engine = (point["cell_rise"], point["rise_transition"]) if edge == "rise" else \
        (point["cell_fall"], point["fall_transition"])
    batch = ()
    for deck, names in runs:
        with tempfile.TemporaryDirectory() as folder:
            batch += run_batch(deck, folder, names=names)
    return engine, batch


def main(argv=None):
    from nadir_load.engine.pool import run_all
    parser = argparse.ArgumentParser(prog="meas_batch",
                                     description="one edge of an arc from the engine against a batch ngspice "
                                                 "deck with .meas")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--type", dest="timing_type", required=True,
                        choices=("combinational", "three_state_enable", "three_state_disable"))
    parser.add_argument("--pin", default="pad", help="the arc's output pin")
    parser.add_argument("--slew", type=float, required=True, help="input slew, ns")
    parser.add_argument("--load", type=float, required=True, help="output load, pF")
    parser.add_argument("--edge", choices=("rise", "fall"), required=True,
                        help="output edge; for a disable arc rise is 0 to Z and fall is 1 to Z")
    args = parser.parse_args(argv)
    cell = config.cell(args.cell)
    try:
        arc = find_arc(cell, args.timing_type, args.pin)
        engine, batch = check(cell, config.corner(args.corner), arc, args.slew, args.load, args.edge, run_all)
    except CheckError as err:
        print(f"meas_batch: {err}", file=sys.stderr)
        return 2
    verdict = "pass" if all(map(agrees, engine, batch)) else "FAIL"
    print(f"{verdict}: {args.cell} {arc.related}->{arc.pin} {arc.timing_type} {args.edge} at {args.slew:g} ns, "
          f"{args.load:g} pF: delay and transition, engine {engine[0]:.5g} and {engine[1]:.5g} ns, "
          f"batch deck {batch[0]:.5g} and {batch[1]:.5g} ns")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
