import re
import tempfile

from nadir_load.compare.meas_batch import CheckError, run_batch
from nadir_load.engine import pool
from nadir_load.limits import currents
from nadir_load.limits.records import NUMBER, RecordError, lacking, read_record
from nadir_load.pads import decks
from nadir_load.pads.arcs import START, first_window, max_step, ramp_of

AGREEMENT = 0.05             # the limiting-current check
STATISTICS_BOUND = 0.01      # peak, average and RMS against the engine
PEAK_FLOOR = 0.001           # of the terminal's peak current
BATCH_STEP = 0.75            # of the engine's step, so the second run samples other time points
# the probe sources; i(v.xdut.name) reads the branch of a source inside the cell
NAMES = {"pull_up": "i(v.xdut.vprobe_pull_up)", "pull_down": "i(v.xdut.vprobe_pull_down)", "pad": "@cload[i]"}
# the current figures of a tables record that the checks read
CURRENT = {"rate_hz": NUMBER, "limit_pf": NUMBER,
           "branches": {branch: {"load_pf": NUMBER, "limit_ma": NUMBER} for branch in currents.BRANCHES},
           "toggle": {f"{name}_{kind}_ma": NUMBER for name in NAMES for kind in ("peak", "average", "rms")}}


def _deck(cell, corner, arc, load_pf, stimulus, stop, measures, folder=None):
    levels = dict(arc.sides[0])
    return decks.fill("branch_meas", cell, corner, arc.related, arc.pin,
                      ties=decks.tie_lines(cell, corner, levels), netlist_folder=folder or decks.NETLISTS,
                      probed=str(currents.write_probed(cell, folder)), stimulus=stimulus, load=f"{load_pf:g}p",
                      step=f"{BATCH_STEP * max_step(cell, corner, load_pf, arc):.4g}", stop=f"{stop:.6g}",
                      measures=measures)


def edge_charge_deck(cell, corner, load_pf, edge, folder=None):
    """One settled edge; each branch's charge is its integral less the current at the end times the span."""
    arc = currents.output_arc(cell)
    rail = corner.rail(cell.rail_of(arc.related))
    ramp = ramp_of(currents.EDGE_SLEW_NS)
    # four times the first window, past the engine's own settling, so both runs end fully settled
    stop = START + ramp + 4 * first_window(cell, corner, currents.EDGE_SLEW_NS, load_pf, arc)
    low, high = (0, rail) if edge == "rise" else (rail, 0)
    stimulus = f"pwl(0 {low:g} {START:.6g} {low:g} {START + ramp:.6g} {high:g})"
    # the last sample may fall a rounding short of the stop time, so the span ends a step earlier
    end = stop - BATCH_STEP * max_step(cell, corner, load_pf, arc)
    lines = []
    for name in ("pull_up", "pull_down"):
        vector = NAMES[name]
        lines += [f"meas tran {name}_integral integ {vector} from={START:.6g} to={end:.6g}",
                  f"meas tran {name}_end find {vector} at={end:.6g}",
                  f"let {name}_pc = ({name}_integral - {name}_end * {end - START:.6g}) * 1e12",
                  f"print {name}_pc"]
    return _deck(cell, corner, arc, load_pf, stimulus, stop, "\n".join(lines), folder)


def toggle_deck(cell, corner, load_pf, rate_hz, folder=None):
    arc = currents.output_arc(cell)
    rail = corner.rail(cell.rail_of(arc.related))
    period = 1 / rate_hz
    ramp = ramp_of(currents.EDGE_SLEW_NS)
    begin = START + currents.SETTLE_PERIODS * period
    stop = START + (currents.SETTLE_PERIODS + currents.MEASURED_PERIODS) * period
    end = stop - BATCH_STEP * max_step(cell, corner, load_pf, arc)
    stimulus = f"pulse(0 {rail:g} {START:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})"
    lines = []
    for name, vector in NAMES.items():
        for kind in ("max", "min", "avg", "rms"):
            lines.append(f"meas tran {name}_{kind} {kind} {vector} from={begin:.6g} to={end:.6g}")
        lines += [f"let {name}_peak_ma = max(abs({name}_max), abs({name}_min)) * 1e3",
                  f"let {name}_average_ma = {name}_avg * 1e3", f"let {name}_rms_ma = {name}_rms * 1e3",
                  f"print {name}_peak_ma {name}_average_ma {name}_rms_ma"]
    return _deck(cell, corner, arc, load_pf, stimulus, stop, "\n".join(lines), folder)


def parse(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"ngspice printed {len(found)} {name} lines, wanted one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise CheckError(f"{name} = {found[0]!r} is not a number") from None
    return figures


def batch(deck, names):
    with tempfile.TemporaryDirectory() as folder:
        return parse(run_batch(deck, folder, raw=True), names)


def limiting_current(cell, corner, branches, rate_hz, folder=None):
    """Each branch's average current at its own current-limited load, from settled single edges
    in batch decks: the charge of a rise and a fall run times the rate, against the branch limit."""
    rows = []
    for branch, figures in branches.items():
        load = figures["load_pf"]
        charge = sum(batch(edge_charge_deck(cell, corner, load, edge, folder), [f"{branch}_pc"])[f"{branch}_pc"]
                     for edge in ("rise", "fall"))
        current = charge * 1e-12 * rate_hz * 1e3
        rows.append({"branch": branch, "load_pf": load, "limit_ma": figures["limit_ma"], "batch_ma": current,
                     "agrees": abs(current / figures["limit_ma"] - 1) <= AGREEMENT})
    return rows


def statistics_check(cell, corner, load_pf, rate_hz, engine, folder=None):
    """Peak, average and RMS of the toggle run against .meas MAX, MIN, AVG and RMS in a batch deck."""
    names = [f"{name}_{kind}_ma" for name in NAMES for kind in ("peak", "average", "rms")]
    found = batch(toggle_deck(cell, corner, load_pf, rate_hz, folder), names)
    rows = []
    for name in names:
        # the pad terminal's average is zero but for noise, so each figure is held to 1% of itself
        # or 0.1% of its terminal's peak, whichever is larger
        peak = engine[name.rsplit("_", 2)[0] + "_peak_ma"]
        bound = max(STATISTICS_BOUND * abs(engine[name]), PEAK_FLOOR * peak)
        rows.append({"figure": name, "engine": engine[name], "batch": found[name],
                     "agrees": abs(engine[name] - found[name]) <= bound})
    return rows


def main(argv=None):
    import argparse
    import sys

    from nadir_load import config
    from nadir_load.config import ROOT, ConfigError
    parser = argparse.ArgumentParser(prog="branch_batch")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)
    try:
        cell, corner = config.cell(args.cell), config.corner(args.corner)
        pool.set_label(f"currentchecks-{corner.name}-{cell.name}")
        path = f"{args.tables}/{corner.name}/{cell.name}.json"
        record = read_record(path)
        missing = lacking(record, {"limits": {"current": CURRENT}})
        if missing:
            raise CheckError(f"{path}: lacks {', '.join(missing)}, so there are no current figures to check")
        found = record["limits"]["current"]
        rows = limiting_current(cell, corner, found["branches"], found["rate_hz"])
        stats = statistics_check(cell, corner, found["limit_pf"], found["rate_hz"], found["toggle"])
    except (ConfigError, CheckError, RecordError, currents.CurrentError) as err:
        print(f"branch_batch: {err}", file=sys.stderr)
        return 2
    failed = 0
    for row in rows:
        print(f"{'pass' if row['agrees'] else 'FAIL'} {cell.name} {corner.name} {row['branch']} at its "
              f"current-limited load {row['load_pf']:.4g} pF: batch deck {row['batch_ma']:.4g} mA, limit "
              f"{row['limit_ma']:.4g} mA ({row['batch_ma'] / row['limit_ma'] - 1:+.2%}, bound {AGREEMENT:.0%})")
        failed += not row["agrees"]
    for row in stats:
        print(f"{'pass' if row['agrees'] else 'FAIL'} {cell.name} {corner.name} {row['figure']} at "
              f"{found['limit_pf']:.4g} pF: engine {row['engine']:.5g}, batch deck {row['batch']:.5g} "
              f"(bound {STATISTICS_BOUND:.0%})")
        failed += not row["agrees"]
    print(f"{len(rows) + len(stats) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
