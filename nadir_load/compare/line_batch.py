import argparse
import sys
import tempfile

from nadir_load.compare.meas_batch import CheckError, run_batch
from nadir_load.config import ConfigError
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import (CROSSTALK, DELAY_SHARE, LINE_DELAY, NEIGHBOURS, SLEW_SHARES, START,
                                           CoupledLines, crosstalk_job, deck, delay_job, far, node)
from nadir_load.interconnect.segments import SegmentError, wire

# The batch deck is the engine's netlist with the same time step, so the two differ by the
# printed precision of .meas alone. 0.5% lies far inside a factor of 2 and the near-zero noise
# of a coupling capacitor tied to ground.
BOUND = 0.005
FLOOR_V = 0.5e-3
FLOOR_PS = 0.05
CROSSTALK_FIGURES = ("peak_v",)
DELAY_FIGURES = ("line_delay_ps", "stage_delay_ps", "slew_ps")


def settled_point(kind, point, figures):
    """The point as the engine ran it last, after its window extensions."""
    for _ in range(int(figures["extensions"])):
        point = kind.extend(point)
    return point


def control(point, measures, printed):
    return "\n".join([".control", "set num_threads=1", point.analysis, *measures,
                      "print " + " ".join(printed), ".endc"])


def crosstalk_deck(settings, lines, point):
    """MAX of the victim's far end for rising aggressors, MIN for falling ones, from its level at the edge start."""
    victim = far("victim", lines)
    extreme = "max" if point.label[1] == "rise" else "min"
    measures = [f"meas tran quiet find v({victim}) at={START:.6g}",
                f"meas tran extreme {extreme} v({victim}) from={START:.6g} to={point.stop:.6g}",
                "let peak_v = extreme - quiet"]
    return deck(settings, lines, point, control(point, measures, CROSSTALK_FIGURES))


def delay_deck(settings, lines, point):
    victim_far, victim_near = far("victim", lines), node("victim", 0)
    vdd = settings.vdd
    edge = point.label[1]
    input_edge = "rise" if point.context["input_rising"] else "fall"
    half = DELAY_SHARE * vdd
    first, last = (SLEW_SHARES if edge == "rise" else reversed(SLEW_SHARES))
    # beside switching neighbours a node may cross a level more than once, and the figure is its last crossing
    count = "last" if point.context.get("neighbours", "quiet") != "quiet" else "1"
    measures = [
        f"meas tran line_delay trig v({victim_near}) val={half:g} {edge}={count} "
        f"targ v({victim_far}) val={half:g} {edge}={count}",
        f"meas tran stage_delay trig v(in_victim) val={half:g} {input_edge}=1 "
        f"targ v({victim_far}) val={half:g} {edge}={count}",
        f"meas tran slew trig v({victim_far}) val={first * vdd:g} {edge}={count} "
        f"targ v({victim_far}) val={last * vdd:g} {edge}={count}",
        "let line_delay_ps = line_delay * 1e12",
        "let stage_delay_ps = stage_delay * 1e12",
        "let slew_ps = slew * 1e12",
    ]
    return deck(settings, lines, point, control(point, measures, DELAY_FIGURES))


def agrees(name, engine, batch):
    floor = FLOOR_V if name.endswith("_v") else FLOOR_PS
    return abs(engine - batch) <= max(BOUND * abs(engine), floor)


def check(settings, lines, run, direction="rise", edge="rise", neighbours="quiet"):
    """Rows of (run, figure, engine, batch, agrees) for one crosstalk direction and one delay edge
    beside neighbours quiet or switching with or against the victim."""
    rows = []
    for job, kind, make, names in ((crosstalk_job(settings, lines, (direction,)), CROSSTALK, crosstalk_deck,
                                    CROSSTALK_FIGURES),
                                   (delay_job(settings, lines, (edge,), neighbours=(neighbours,)), LINE_DELAY,
                                    delay_deck, DELAY_FIGURES)):
        [figures] = run([job])[0]
        point = settled_point(kind, job.points[0], figures)
        with tempfile.TemporaryDirectory() as folder:
            batch = run_batch(make(settings, lines, point), folder, names=names)
        for name, value in zip(names, batch):
            rows.append({"run": " ".join(point.label), "figure": name, "engine": figures[name], "batch": value,
                         "agrees": agrees(name, figures[name], value)})
    return rows


def main(argv=None):
    from nadir_load.engine.pool import run_all
    parser = argparse.ArgumentParser(prog="line_batch", description="crosstalk peak and line delay of the engine "
                                                                    "against a batch ngspice deck with .meas")
    parser.add_argument("--victim", default="sg13g2_inv_1")
    parser.add_argument("--aggressor", help="driver of both aggressors; the victim's by default")
    parser.add_argument("--layer", default="Metal2")
    parser.add_argument("--spacing", type=float, default=0.21, help="um")
    parser.add_argument("--length", type=float, default=200.0, help="um")
    parser.add_argument("--segments", type=int, default=20)
    parser.add_argument("--direction", choices=("rise", "fall"), default="rise", help="aggressors' edge")
    parser.add_argument("--edge", choices=("rise", "fall"), default="rise", help="victim's far-end edge")
    parser.add_argument("--neighbours", choices=NEIGHBOURS, default="quiet", help="of the delay run")
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    try:
        settings = settings_module.load(args.config)
        rc = wire(settings, args.layer, args.spacing)
        lines = CoupledLines(args.victim, args.aggressor or args.victim, args.layer, args.spacing, args.length,
                             args.segments, rc)
        rows = check(settings, lines, run_all, args.direction, args.edge, args.neighbours)
    except (CheckError, ConfigError, SegmentError) as err:
        print(f"line_batch: {err}", file=sys.stderr)
        return 2
    print(lines.name)
    for row in rows:
        print(f"{'pass' if row['agrees'] else 'FAIL'}: {row['run']:<14} {row['figure']:<15} engine "
              f"{row['engine']:.6g}, batch deck {row['batch']:.6g}")
    return 0 if all(row["agrees"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
