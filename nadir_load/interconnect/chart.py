import csv
from pathlib import Path

from nadir_load.config import ROOT, ConfigError
from nadir_load.interconnect import lines

CHARTS = ROOT / "build" / "charts"
PICTURES = ROOT / "charts"
STRONGEST = "sg13g2_buf_16"

COLUMNS = ("victim", "aggressor", "layer", "spacing_um", "length_um", "segments", "kind", "direction",
           "neighbours", "peak_v", "peak_pct", "line_delay_ps", "stage_delay_ps", "slew_ps", "entry")
FIGURES = {"crosstalk": ("peak_v", "peak_pct"), "line_delay": ("line_delay_ps", "stage_delay_ps", "slew_ps")}
# crosstalk rows: both aggressors switch together; delay rows: quiet, with or against the victim
SWITCHING = "together"
NEIGHBOURS = {"crosstalk": (SWITCHING,), "line_delay": lines.NEIGHBOURS}


class ChartError(RuntimeError):
    pass


# GRID

def grid(wire, victim, layer, aggressors, rc_of):
    """Coupled lines of every (aggressor driver, spacing, length) of the chart."""
    wire.driver(victim)
    for aggressor in aggressors:
        wire.driver(aggressor)
    if layer not in wire.layers:
        raise ConfigError(f"layer {layer!r} is not one of {', '.join(wire.layers)}")
    found = []
    for aggressor in aggressors:
        for spacing in wire.spacing_um:
            rc = rc_of(spacing)
            for length in wire.length_um:
                found.append(lines.CoupledLines(victim=victim, aggressor=aggressor, layer=layer, spacing_um=spacing,
                                                length_um=length, segments=wire.segments[layer], rc=rc))
    return found


def jobs(wire, chart_lines, neighbours=lines.NEIGHBOURS):
    """A crosstalk job (both directions) for each set of lines, and a delay job (both edges with
    each neighbour state) for each set whose aggressors have the victim's driver."""
    found = []
    for coupled in chart_lines:
        found.append((coupled, lines.crosstalk_job(wire, coupled)))
        if coupled.aggressor == coupled.victim:
            found.append((coupled, lines.delay_job(wire, coupled, neighbours=neighbours)))
    return found


def point_names(point):
    """(direction, neighbours) of a point from its label."""
    kind, direction, *state = point.label
    return direction, state[0] if state else ("quiet" if kind == "delay" else SWITCHING)


def rows(found, results):
    table = []
    for (coupled, job), figures in zip(found, results):
        if len(figures) != len(job.points):
            raise ChartError(f"{job.name}: {len(figures)} results for {len(job.points)} runs")
        for point, entry in zip(job.points, figures):
            direction, neighbours = point_names(point)
            missing = [name for name in FIGURES[job.kind] if name not in entry]
            if missing:
                raise ChartError(f"{job.name} {direction} {neighbours}: no {', '.join(missing)}")
            row = {"victim": coupled.victim, "aggressor": coupled.aggressor, "layer": coupled.layer,
                   "spacing_um": coupled.spacing_um, "length_um": coupled.length_um, "segments": coupled.segments,
                   "kind": job.kind, "direction": direction, "neighbours": neighbours, "entry": entry["entry"]}
            row.update({name: entry[name] for name in FIGURES[job.kind]})
            table.append(row)
    return table


def write_csv(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(table)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ChartError(f"{path}: missing (run make charts)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ChartError(f"{path}: columns are not {', '.join(COLUMNS)}")
        table = []
        for number, row in enumerate(reader, start=2):
            try:
                for name in ("spacing_um", "length_um"):
                    row[name] = float(row[name])
                row["segments"] = int(row["segments"])
                for name in FIGURES.get(row["kind"], ()):
                    row[name] = float(row[name])
            except (KeyError, ValueError) as err:
                raise ChartError(f"{path}: line {number}: {err}") from None
            if row["kind"] not in FIGURES:
                raise ChartError(f"{path}: line {number}: unknown kind {row['kind']!r}")
            if row["neighbours"] not in NEIGHBOURS[row["kind"]]:
                raise ChartError(f"{path}: line {number}: neighbours {row['neighbours']!r} is not one of "
                                 f"{', '.join(NEIGHBOURS[row['kind']])}")
            table.append(row)
    return table


def expected(victim, layer, aggressors, spacings, lengths, neighbours=lines.NEIGHBOURS):
    """The (aggressor, spacing, length, kind, direction, neighbours) of every row of a sweep."""
    found = []
    for aggressor in aggressors:
        for spacing in spacings:
            for length in lengths:
                found += [(aggressor, spacing, length, "crosstalk", direction, SWITCHING)
                          for direction in lines.DIRECTIONS]
                if aggressor == victim:
                    found += [(aggressor, spacing, length, "line_delay", edge, state) for state in neighbours
                              for edge in lines.EDGES]
    return found


def complete(table, path, victim, layer, aggressors, spacings, lengths, neighbours=lines.NEIGHBOURS):
    """The table if it holds every row of the sweep once and no other; else an error naming the
    first missing or unwanted row."""
    def key(row):
        return (row["aggressor"], row["spacing_um"], row["length_um"], row["kind"], row["direction"],
                row["neighbours"])

    wanted = expected(victim, layer, aggressors, spacings, lengths, neighbours)
    seen = {}
    for row in table:
        if row["victim"] != victim or row["layer"] != layer:
            raise ChartError(f"{path}: a row of {row['victim']} on {row['layer']}, wanted {victim} on {layer}")
        if key(row) in seen:
            raise ChartError(f"{path}: row {' '.join(map(str, key(row)))} stands twice")
        seen[key(row)] = row
    for item in wanted:
        if item not in seen:
            raise ChartError(f"{path}: no row {' '.join(map(str, item))} (run make charts)")
    extra = sorted(set(seen) - set(wanted), key=str)
    if extra:
        raise ChartError(f"{path}: row {' '.join(map(str, extra[0]))} is not a point of the sweep")
    return table


# FIGURES

def worst_noise(table, unit="peak_pct"):
    """(victim, aggressor, layer, spacing, length) -> the larger peak of the two directions, in %
    of vdd, or in V with unit peak_v."""
    found = {}
    for row in table:
        if row["kind"] != "crosstalk":
            continue
        key = (row["victim"], row["aggressor"], row["layer"], row["spacing_um"], row["length_um"])
        found[key] = max(found.get(key, 0.0), abs(row[unit]))
    return found
