import argparse
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from nadir_load.config import ConfigError
from nadir_load.engine import pool, schedule
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import chart, charts, field, laws as laws_module, settings as settings_module
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError
from nadir_load.report import commit

COMMAND = "make playback (python -m nadir_load.interconnect.playback)"


class PlaybackError(RuntimeError):
    pass


def say(text):
    schedule.say(f"playback: {text}")


# POINTS

REFERENCE = charts.PICTURES / "playback.csv"
REFERENCE_COLUMNS = ("driver", "layer", "law", "length_um", "spacing_um", "figure", "unit")


def claimed_laws(wire, committed, where):
    """The committed law of every playback point, which must be claimed with the point's length in
    its window; at least one point must be of a noise law, because delay hardly moves when the
    coupling does."""
    found = {}
    for driver, layer, name, length, spacing in wire.playback:
        if name not in laws_module.LAWS:
            raise PlaybackError(f"[playback] points: unknown law {name!r}")
        law = committed.get((driver, layer, name))
        if law is None:
            raise PlaybackError(f"{where}: no row for {driver}/{layer}/{name}, which a playback point names")
        if not law.claimed:
            raise PlaybackError(f"{where}: {law.name} is not claimed, but a playback point names it")
        if not law.inside(length):
            raise PlaybackError(f"{where}: {law.name} holds from {law.window[0]:g} um to {law.window[1]:g} um, "
                                f"not at the playback point's {length:g} um")
        found[(driver, layer, name)] = law
    if not any(name in laws_module.NOISE for _, _, name, _, _ in wire.playback):
        raise PlaybackError("[playback] points: no point of a crosstalk or saturating law")
    return found


def points(wire):
    """(driver, layer) -> {(length, spacing): the laws that need the point}."""
    needed = {}
    for driver, layer, name, length, spacing in wire.playback:
        needed.setdefault((driver, layer), {}).setdefault((length, spacing), set()).add(name)
    return needed


def jobs(wire, victim, layer, rc, needed):
    """Uncached runs of every point: both crosstalk directions for a noise law, the law's own
    quiet-neighbour edge for a delay law."""
    return charts.law_jobs(wire, victim, layer, rc, sorted(needed.items()), cached=False)


# COMMITTED RUN

def write_reference(wire, tables, rc, path, first_line):
    """The figure of every playback point from a sweep, in V or ps."""
    text = [f"# {first_line}", ",".join(REFERENCE_COLUMNS)]
    for driver, layer, name, length, spacing in wire.playback:
        if (driver, layer) not in tables:
            raise PlaybackError(f"[playback] points: {driver} on {layer} was not swept")
        samples = {(sample.length_um, sample.spacing_um): sample
                   for sample in charts.law_samples(tables[(driver, layer)], driver, layer, name, rc)}
        unit = "V" if name in laws_module.NOISE else "ps"
        text.append(f"{driver},{layer},{name},{length:g},{spacing:g},{samples[(length, spacing)].value:.9g},{unit}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: missing (run make charts)")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != REFERENCE_COLUMNS:
        raise PlaybackError(f"{path}: columns are not {', '.join(REFERENCE_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        cells = row.split(",")
        try:
            driver, layer, name, length, spacing, figure, _ = cells
            key = (driver, layer, name, float(length), float(spacing))
            found[key] = float(figure)
        except ValueError:
            raise PlaybackError(f"{path}: row {number}: {row!r} is not {', '.join(REFERENCE_COLUMNS)}") from None
    return found


# CHECK

@dataclass(frozen=True)
class Figure:
    law: laws_module.Law
    sample: laws_module.Sample
    predicted: float
    miss: float                   # law less the fresh figure, V or ps
    ratio: float                  # miss over the law's bound
    committed: float              # the committed run's figure
    moved: float                  # fresh less committed, V or ps
    allowed: float                # how far it may move

    @property
    def failed(self):
        return self.ratio > 1.0 or abs(self.moved) > self.allowed


def verdicts(wire, found, tables, reference, rc):
    """A figure for every playback point; a point with no fresh or no committed figure is an error."""
    rows = []
    for driver, layer, name, length, spacing in wire.playback:
        law = found[(driver, layer, name)]
        samples = {(sample.length_um, sample.spacing_um): sample
                   for sample in charts.law_samples(tables[(driver, layer)], driver, layer, name, rc)}
        if (length, spacing) not in samples:
            raise PlaybackError(f"{law.name}: no fresh figure at L = {length:g} um, S = {spacing:g} um")
        if (driver, layer, name, length, spacing) not in reference:
            raise PlaybackError(f"{law.name}: the committed run has no figure at L = {length:g} um, "
                                f"S = {spacing:g} um")
        bound = laws_module.gate_bound(name, wire.laws)
        [(sample, predicted, miss, ratio)] = laws_module.misses(name, law.coefficients, [samples[(length, spacing)]],
                                                                bound, wire.vdd, law.rd_ohm, law.r_ohm_per_um)
        committed = reference[(driver, layer, name, length, spacing)]
        floor = wire.replay["floor_mv"] / 1000 if name in laws_module.NOISE else wire.replay["floor_ps"]
        rows.append(Figure(law, sample, predicted, miss, ratio, committed, sample.value - committed,
                           max(wire.replay["share"] * abs(committed), floor)))
    return rows


def miss_text(law, sample, miss, vdd):
    if law.law in laws_module.NOISE:
        return f"{100 * miss / vdd:+.2f}% of vdd"
    return f"{miss:+.1f} ps ({100 * miss / sample.value:+.1f}%)"


def moved_text(row):
    if row.law.law in laws_module.NOISE:
        return f"{1000 * row.moved:+.2f} mV"
    return f"{row.moved:+.2f} ps"


def report(wire, rows, record, path, laws_path):
    when = f"commit {commit()}, {date.today().isoformat()}"
    text = [f"<!-- Generated by {COMMAND}, {when} -->", "# Playback of the committed laws", "",
            f"The playback points of config/interconnect.toml, run afresh with the current deck and no cache. Each "
            f"figure is held to its law in {laws_path} by the law's own bound, and to the committed run's figure in "
            f"{REFERENCE} within the larger of {100 * wire.replay['share']:g}% and {wire.replay['floor_mv']:g} mV or "
            f"{wire.replay['floor_ps']:g} ps. {schedule.summary(record)}.", "",
            "| Driver | Layer | Law | L (um) | S (um) | Simulated | Law | Miss | Over its bound | Committed run | "
            "Moved | Verdict |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        law = row.law
        text.append(f"| {law.driver} | {law.layer} | {law.law} | {row.sample.length_um:g} | {row.sample.spacing_um:g} | "
                    f"{charts.figure_text(law.law, row.sample.value)} | {charts.figure_text(law.law, row.predicted)} | "
                    f"{miss_text(law, row.sample, row.miss, wire.vdd)} | {row.ratio:.2f} | "
                    f"{charts.figure_text(law.law, row.committed)} | {moved_text(row)} | "
                    f"{'FAIL' if row.failed else 'pass'} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="playback", description="the committed laws of CI's chart sample run "
                                                                  "afresh at the playback points")
    parser.add_argument("--laws", default=str(charts.LAWS))
    parser.add_argument("--reference", default=str(REFERENCE), help="the committed run's figures")
    parser.add_argument("--out", default=str(charts.CHARTS), help="folder of the report and the run CSVs")
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    pool.set_label("playback")
    try:
        wire = settings_module.load(args.config)
        found = claimed_laws(wire, laws_module.read(args.laws), args.laws)
        reference = read_reference(args.reference)
        needed = points(wire)
        rc = charts.wire_figures(wire, wire.layers, kit_stack(wire),
                                 [spacing for table in needed.values() for _, spacing in table])
        pairs_of = {key: jobs(wire, *key, rc, table) for key, table in needed.items()}
        results, record = charts.sweep(wire, pairs_of, schedule.build_folder(), pool.workers(), say)
        tables = {}
        for key, pairs in pairs_of.items():
            tables[key] = chart.rows(pairs, results[key])
            chart.write_csv(tables[key], Path(args.out) / f"playback_{key[0]}_{key[1]}.csv")
        rows = verdicts(wire, found, tables, reference, rc)
        path = Path(args.out) / "playback.md"
        report(wire, rows, record, path, args.laws)
    except (ConfigError, PlaybackError, laws_module.LawError, chart.ChartError, SimulationError, field.FieldError,
            ItfError, KitError) as err:
        print(f"playback: {err}", file=sys.stderr)
        return 2
    failed = [row for row in rows if row.failed]
    for row in failed:
        where = f"{row.law.name} at L = {row.sample.length_um:g} um, S = {row.sample.spacing_um:g} um"
        if row.ratio > 1.0:
            print(f"playback miss: {where}: {miss_text(row.law, row.sample, row.miss, wire.vdd)} against the law, "
                  f"{row.ratio:.2f} of its bound", file=sys.stderr)
        if abs(row.moved) > row.allowed:
            print(f"playback miss: {where}: moved by {moved_text(row)} from the committed run, past "
                  f"{charts.figure_text(row.law.law, row.allowed)}", file=sys.stderr)
    worst = max(row.ratio for row in rows)
    say(f"{len(rows)} figures of {len(found)} claimed laws, worst at {worst:.2f} of its law's bound, {len(failed)} "
        f"failed; every figure in {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
