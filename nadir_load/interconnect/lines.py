import functools
import math
import re
from dataclasses import dataclass, fields, replace
from string import Template

import numpy as np

from nadir_load.config import ConfigError
from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.interconnect import settings as settings_module
from nadir_load.kit import KitError, kit_file, models_dir
from nadir_load.kit.netlist_view import parse_subckts
from nadir_load.pads import decks, waveform

TEMPLATE = decks.DECKS / "coupled_lines.sp"
LINES = ("left", "victim", "right")
AGGRESSORS = ("left", "right")
DIRECTIONS = ("rise", "fall")    # crosstalk: the aggressors' edge; the victim sits at the other rail
EDGES = ("rise", "fall")         # delay: the victim's far-end edge
NEIGHBOURS = ("quiet", "with", "against")   # delay: aggressors held low, or switching with or against the victim
CELL_PORTS = ("A", "VDD", "VSS")
SENSE = "vsense_victim"          # 0 V source from the victim driver's output into its line
SENSE_NODE = "victim_driver"
SENSE_VECTOR = f"{SENSE}#branch"

START = 0.1e-9                   # input edges start here, after the operating point
SLEW_TO_RAMP = 1 / 0.8           # a 10%-90% ramp of s runs 0-100% in s / 0.8
STEPS = (0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12)
STEP_PER_EDGE = 100
WINDOW_BASE = 0.2e-9
WINDOW_TAUS = 8
GRAIN = 0.1e-9                   # stop times are whole multiples of this, so keys repeat
RESTEP = 0.8
RECEIVER_FF = 3.0                # rough input capacitance of a receiver, for windows only

AGGRESSOR_SETTLE = 0.02          # of vdd, from the final rail
VICTIM_SETTLE = 0.01             # of vdd, from the quiet level
EDGE_SETTLE = 0.02               # of vdd, from the final rail
QUIET_SHARE = 0.05               # of vdd, the quiet victim from its rail at the edge start
DELAY_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)


@dataclass(frozen=True)
class WireRC:
    """Per-um resistance and capacitance of the three-line cross-section. The victim's total is
    its ground capacitance plus the coupling to both aggressors. Each outer line has a ground
    capacitance of its own, about twice the victim's, because one of its sides is open."""

    r_ohm_per_um: float
    ground_ff_per_um: float
    coupling_ff_per_um: float            # victim to each aggressor
    total_ff_per_um: float
    outer_ground_ff_per_um: float
    outer_coupling_ff_per_um: float      # aggressor to aggressor, across the victim

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"wire {item.name} = {value!r} is not a positive finite number")
        total = self.ground_ff_per_um + 2 * self.coupling_ff_per_um
        if abs(self.total_ff_per_um - total) > 0.01 * total:
            raise ValueError(f"wire total {self.total_ff_per_um:g} fF/um is not ground plus twice the coupling "
                             f"({total:g} fF/um)")

    @classmethod
    def of(cls, r_ohm_per_um, ground_ff_per_um, coupling_ff_per_um, outer_ground_ff_per_um,
           outer_coupling_ff_per_um):
        return cls(r_ohm_per_um, ground_ff_per_um, coupling_ff_per_um, ground_ff_per_um + 2 * coupling_ff_per_um,
                   outer_ground_ff_per_um, outer_coupling_ff_per_um)

    @classmethod
    def read(cls, solution):
        """The figures of any object that carries them by name, such as a field solution's answer."""
        return cls(**{item.name: getattr(solution, item.name) for item in fields(cls)})


@dataclass(frozen=True)
class CoupledLines:
    victim: str                  # driver cell of the victim
    aggressor: str               # driver cell of both aggressors
    layer: str
    spacing_um: float
    length_um: float
    segments: int
    rc: WireRC

    @property
    def name(self):
        return (f"lines {self.victim}/{self.aggressor} {self.layer} S={self.spacing_um:g} L={self.length_um:g} "
                f"N={self.segments}")


# KIT CELLS

@functools.lru_cache(maxsize=4)
def _subckts(path):
    return parse_subckts(path.read_text(), str(path))


def cell_ports(settings, cell, output, key):
    """The port order of a kit cell whose ports must be output, A, VDD and VSS; key names the setting."""
    path = kit_file(settings.netlist)
    subckt = _subckts(path).get(cell)
    where = f"{settings_module.PATH.name}: {key}"
    if subckt is None:
        raise ConfigError(f"{where}: {cell} is no subckt of {settings.netlist}")
    ports = tuple(subckt.ports)
    if sorted(ports) != sorted((output,) + CELL_PORTS):
        raise ConfigError(f"{where}: {cell} has ports {' '.join(ports)}, not {output} {' '.join(CELL_PORTS)}")
    return ports


def receiver_output(settings):
    path = kit_file(settings.netlist)
    key = f"{settings_module.PATH.name}: [receiver] cell"
    subckt = _subckts(path).get(settings.receiver)
    if subckt is None:
        raise ConfigError(f"{key}: {settings.receiver} is no subckt of {settings.netlist}")
    others = [port for port in subckt.ports if port not in CELL_PORTS]
    if len(others) != 1 or len(subckt.ports) != 4:
        raise ConfigError(f"{key}: {settings.receiver} has ports {' '.join(subckt.ports)}, not one output "
                          f"beside {' '.join(CELL_PORTS)}")
    return others[0]


def instance_ports(ports, nodes):
    """Nets in the cell's own port order; nodes maps each port to its net."""
    return " ".join(nodes[port] for port in ports)


def check(settings, lines):
    if lines.layer not in settings.layers:
        raise ConfigError(f"{settings_module.PATH.name}: [wire] layers has no {lines.layer!r}")
    for name in ("spacing_um", "length_um"):
        value = getattr(lines, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{lines.name}: {name} = {value!r} is not a positive finite number")
    low, high = settings_module.SEGMENT_RANGE
    if isinstance(lines.segments, bool) or not isinstance(lines.segments, int) or not low <= lines.segments <= high:
        raise ValueError(f"{lines.name}: {lines.segments!r} segments, wanted a whole number from {low} to {high}")
    if not isinstance(lines.rc, WireRC):
        raise TypeError(f"{lines.name}: rc is a {type(lines.rc).__name__}, not a WireRC")
    settings.driver(lines.victim)
    settings.driver(lines.aggressor)


# DECK

def node(line, index):
    return f"{line}_{index}"


def far(line, lines):
    return node(line, lines.segments)


def line_text(lines):
    """Three chains of pi-segments. Coupling capacitors, instances of the template's subcircuit
    coupling, join node k of the victim to node k of each aggressor, and node k of one aggressor
    to node k of the other."""
    count, length = lines.segments, lines.length_um
    rc = lines.rc
    resistance = rc.r_ohm_per_um * length / count
    ground = {line: (rc.ground_ff_per_um if line == "victim" else rc.outer_ground_ff_per_um) * 1e-15 * length / count
              for line in LINES}
    pairs = [("victim", "left", rc.coupling_ff_per_um), ("victim", "right", rc.coupling_ff_per_um),
             ("left", "right", rc.outer_coupling_ff_per_um)]
    rows = []
    for line in LINES:
        rows.append(f"* {line} line")
        rows += [f"r{line}_{k} {node(line, k - 1)} {node(line, k)} {resistance:.9g}" for k in range(1, count + 1)]
        rows += [f"cg{line}_{k} {node(line, k)} 0 {_share(k, count) * ground[line]:.9g}" for k in range(count + 1)]
    for first, second, per_um in pairs:
        coupling = per_um * 1e-15 * length / count
        rows.append(f"* coupling of the {first} line to the {second} line")
        rows += [f"xcc{first}{second}_{k} {node(first, k)} {node(second, k)} coupling "
                 f"c={_share(k, count) * coupling:.9g}" for k in range(count + 1)]
    return "\n".join(rows)


ELEMENT = re.compile(r"^\s*([rc]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
# a coupling capacitor is an instance of the template's subcircuit coupling
COUPLING = re.compile(r"^\s*(x\S*)\s+(\S+)\s+(\S+)\s+coupling\s+c=(\S+)\s*$", re.IGNORECASE)
AUDIT_BOUND = 1e-6


class DeckError(ValueError):
    pass


def _line_node(name):
    match = re.fullmatch(r"(left|victim|right)_(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else None


def audit(text, lines):
    """Hold the resistors and capacitors of a filled deck against the per-um figures: each line a
    chain of its own resistance, its own ground capacitance, and each coupling between nodes of
    the same index of the pair it belongs to, every total within a part in a million."""
    count, length, rc = lines.segments, lines.length_um, lines.rc
    wanted = {("resistance", line): rc.r_ohm_per_um * length for line in LINES}
    wanted.update({("ground", line): (rc.ground_ff_per_um if line == "victim" else rc.outer_ground_ff_per_um)
                   * 1e-15 * length for line in LINES})
    wanted.update({("coupling", "left", "victim"): rc.coupling_ff_per_um * 1e-15 * length,
                   ("coupling", "right", "victim"): rc.coupling_ff_per_um * 1e-15 * length,
                   ("coupling", "left", "right"): rc.outer_coupling_ff_per_um * 1e-15 * length})
    found = dict.fromkeys(wanted, 0.0)
    links = {line: set() for line in LINES}
    inside = False
    for number, row in enumerate(text.splitlines(), start=1):
        # the template's own subcircuits are not line elements
        word = row.split()[0].lower() if row.split() else ""
        if word in (".subckt", ".ends"):
            inside = word == ".subckt"
            continue
        if inside:
            continue
        if word.startswith("x") and "coupling" in row.lower().split():
            match = COUPLING.match(row)
            if not match:
                raise DeckError(f"{lines.name}: deck line {number}: {row.strip()!r} is not an instance "
                                "'xNAME NODE NODE coupling c=VALUE'")
        else:
            match = ELEMENT.match(row)
        if not match:
            continue
        name, first, second, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise DeckError(f"{lines.name}: deck line {number}: {value!r} is not a number") from None
        ends = sorted((end for end in (_line_node(first), _line_node(second)) if end), key=lambda end: end[0])
        if name[0].lower() == "r":
            if len(ends) != 2 or ends[0][0] != ends[1][0] or abs(ends[0][1] - ends[1][1]) != 1:
                raise DeckError(f"{lines.name}: deck line {number}: {name} does not join neighbouring nodes "
                                "of one line")
            links[ends[0][0]].add(min(ends[0][1], ends[1][1]))
            found[("resistance", ends[0][0])] += value
        elif len(ends) == 1 and "0" in (first, second):
            found[("ground", ends[0][0])] += value
        elif len(ends) == 2 and ends[0][1] == ends[1][1] and ends[0][0] != ends[1][0]:
            found[("coupling", ends[0][0], ends[1][0])] += value
        elif ends:
            raise DeckError(f"{lines.name}: deck line {number}: {name} joins {first} and {second}, which are "
                            "neither a node and ground nor nodes of the same index on two lines")
    for line, joined in links.items():
        if joined != set(range(count)):
            raise DeckError(f"{lines.name}: the {line} line is not a chain of {count} segments")
    for item, value in wanted.items():
        if abs(found[item] - value) > AUDIT_BOUND * value:
            raise DeckError(f"{lines.name}: {' '.join(item)} totals {found[item]:.6g}, wanted {value:.6g}")


def _share(index, count):
    return 0.5 if index in (0, count) else 1.0


def input_text(point=None):
    """The three input sources, shaped as the point's alter commands shape them, or as a
    placeholder that every point replaces."""
    rows = []
    for line in LINES:
        if point is None:
            rows.append(f"vin_{line} in_{line} 0 pwl(0 0 {START:.6g} 0 {2 * START:.6g} 0)")
        else:
            shape = _pwl(*point.context["shapes"][line], point.context["ramp"])
            rows.append(f"vin_{line} in_{line} 0 pwl({shape})")
    return "\n".join(rows)


def _pwl(before, after, ramp):
    return f"0 {before:g} {START:.6g} {before:g} {START + ramp:.6g} {after:g}"


def saved_nodes(lines):
    return ("in_victim", node("victim", 0), far("victim", lines), far("left", lines), far("right", lines))


def deck(settings, lines, point=None, control="* no control block", sense=False):
    """The filled deck. The engine's deck takes its input edges from each point's alter
    commands, a batch deck from the point given. With sense, the victim driver feeds its line
    through a 0 V source whose current is saved; without it, the deck is that of the charts."""
    check(settings, lines)
    victim, aggressor = settings.driver(lines.victim), settings.driver(lines.aggressor)
    victim_ports = cell_ports(settings, victim.name, victim.output, f"[drivers] {victim.name}")
    aggressor_ports = cell_ports(settings, aggressor.name, aggressor.output, f"[drivers] {aggressor.name}")
    receiver = receiver_output(settings)
    receiver_ports = cell_ports(settings, settings.receiver, receiver, "[receiver] cell")
    supplies = {"VDD": "vdd", "VSS": "vss"}
    values = {
        "victim": victim.name,
        "aggressor": aggressor.name,
        "layer": lines.layer,
        "spacing_um": f"{lines.spacing_um:g}",
        "length_um": f"{lines.length_um:g}",
        "segments": str(lines.segments),
        **kit_values(settings),
        "inputs": input_text(point),
        "lines": (f"* victim driver output into its line\n{SENSE} {SENSE_NODE} {node('victim', 0)} 0\n" if sense
                  else "") + line_text(lines),
        "receiver": settings.receiver,
        "saved": " ".join([f"v({name})" for name in saved_nodes(lines)] + ([f"i({SENSE})"] if sense else [])),
        "control": control,
    }
    for line in LINES:
        cell = victim if line == "victim" else aggressor
        ports = victim_ports if line == "victim" else aggressor_ports
        start = SENSE_NODE if sense and line == "victim" else node(line, 0)
        driving = dict(supplies, A=f"in_{line}", **{cell.output: start})
        receiving = dict(supplies, A=far(line, lines), **{receiver: f"out_{line}"})
        values[f"{line}_ports"] = instance_ports(ports, driving)
        values[f"{line}_receiver_ports"] = instance_ports(receiver_ports, receiving)
    text = fill(TEMPLATE, values)
    audit(text, lines)
    return text


def kit_values(settings):
    """Template values of the corner, models and netlist that every interconnect deck shares."""
    return {"corner": settings.corner, "models": str(models_dir()), "mos": settings.mos,
            "netlist": str(kit_file(settings.netlist)), "temp": f"{settings.temp:g}", "options": decks.OPTIONS,
            "vdd": f"{settings.vdd:g}"}


def fill(path, values):
    if not path.is_file():
        raise KitError(f"no deck template {path}")
    try:
        return Template(path.read_text()).substitute(values)
    except KeyError as err:
        raise KeyError(f"deck {path.name}: no value for {err}") from None


# STIMULUS AND TIMING

def input_level(driver, output_high, vdd):
    """The input level that holds the driver's output at the wanted rail."""
    return vdd if output_high != driver.inverting else 0.0


def ramp(settings):
    return settings.ramp_ps * 1e-12 * SLEW_TO_RAMP


def time_constant(lines, drive_ohm):
    """Driver resistance times line and receiver capacitance, plus the line's own r c L^2 / 2."""
    length = lines.length_um
    capacitance = (lines.rc.total_ff_per_um * length + RECEIVER_FF) * 1e-15
    return drive_ohm * capacitance + lines.rc.r_ohm_per_um * lines.rc.total_ff_per_um * 1e-15 * length ** 2 / 2


def max_step(settings, lines, drive_ohm):
    """Largest time step, from the fastest far-end edge expected, on a fixed ladder."""
    edge = ramp(settings) + 2.2 * time_constant(lines, drive_ohm)
    fitting = [step for step in STEPS if step <= edge / STEP_PER_EDGE]
    return fitting[-1] if fitting else STEPS[0]


def first_window(settings, lines, drive_ohm):
    return WINDOW_BASE + WINDOW_TAUS * time_constant(lines, drive_ohm)


def _point(settings, lines, label, shapes, measured, step_ohm, window_ohm, step_scale):
    context = {"vdd": settings.vdd, "ramp": ramp(settings), "shapes": shapes, **measured}
    point = Point(label=label, alters=(), analysis="", stop=0.0,
                  max_step=max_step(settings, lines, step_ohm) / step_scale, context=context)
    return _timed(point, first_window(settings, lines, window_ohm))


def _timed(point, window):
    context = dict(point.context, window=window)
    stop = math.ceil((START + context["ramp"] + window) / GRAIN - 1e-6) * GRAIN
    context["stop"] = stop
    alters = tuple(f"alter @vin_{line}[pwl] = [ {_pwl(*context['shapes'][line], context['ramp'])} ]"
                   for line in LINES)
    analysis = f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}"
    return replace(point, alters=alters, analysis=analysis, stop=stop, context=context)


def crosstalk_point(settings, lines, direction, step_scale=1):
    """The victim held at the rail opposite the aggressors' final level while both aggressors switch."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r} is neither rise nor fall")
    victim, aggressor = settings.driver(lines.victim), settings.driver(lines.aggressor)
    rising = direction == "rise"
    vdd = settings.vdd
    held = input_level(victim, not rising, vdd)
    moving = (input_level(aggressor, not rising, vdd), input_level(aggressor, rising, vdd))
    shapes = {"left": moving, "right": moving, "victim": (held, held)}
    measured = {"victim": far("victim", lines), "aggressors": [far(line, lines) for line in AGGRESSORS],
                "quiet": 0.0 if rising else vdd, "final": vdd if rising else 0.0}
    return _point(settings, lines, ("crosstalk", direction), shapes, measured, aggressor.drive_ohm,
                  max(victim.drive_ohm, aggressor.drive_ohm), step_scale)


def delay_point(settings, lines, edge, step_scale=1, neighbours="quiet"):
    """The victim switching, with both aggressors held low by their drivers (quiet), or with both
    switching at the same instant so that their far ends move with the victim's or against it."""
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    if neighbours not in NEIGHBOURS:
        raise ValueError(f"neighbours {neighbours!r} is not one of {', '.join(NEIGHBOURS)}")
    victim, aggressor = settings.driver(lines.victim), settings.driver(lines.aggressor)
    rising = edge == "rise"
    vdd = settings.vdd
    shape = (input_level(victim, not rising, vdd), input_level(victim, rising, vdd))
    measured = {"input": "in_victim", "near": node("victim", 0), "far": far("victim", lines),
                "rising": rising, "input_rising": shape[1] > shape[0], "neighbours": neighbours}
    if neighbours == "quiet":
        low = input_level(aggressor, False, vdd)
        shapes = {"left": (low, low), "right": (low, low), "victim": shape}
        return _point(settings, lines, ("delay", edge), shapes, measured, victim.drive_ohm, victim.drive_ohm,
                      step_scale)
    along = rising if neighbours == "with" else not rising
    moving = (input_level(aggressor, not along, vdd), input_level(aggressor, along, vdd))
    shapes = {"left": moving, "right": moving, "victim": shape}
    measured.update(aggressors=[far(line, lines) for line in AGGRESSORS], aggressor_final=vdd if along else 0.0)
    return _point(settings, lines, ("delay", edge, neighbours), shapes, measured,
                  min(victim.drive_ohm, aggressor.drive_ohm), max(victim.drive_ohm, aggressor.drive_ohm), step_scale)


def crosstalk_job(settings, lines, directions=DIRECTIONS, step_scale=1):
    return Job(name=lines.name, kind="crosstalk", deck=deck(settings, lines), template="decks/coupled_lines.sp",
               points=[crosstalk_point(settings, lines, direction, step_scale) for direction in directions],
               options=decks.OPTIONS)


def delay_job(settings, lines, edges=EDGES, step_scale=1, neighbours=("quiet",)):
    """Delay points of every neighbour state, each with every edge, in that order."""
    return Job(name=lines.name, kind="line_delay", deck=deck(settings, lines), template="decks/coupled_lines.sp",
               points=[delay_point(settings, lines, edge, step_scale, state) for state in neighbours
                       for edge in edges],
               options=decks.OPTIONS)


# MEASUREMENT

def excursion(time, value, start):
    """Signed largest excursion of value after start from its level at start."""
    after = time >= start
    if after.sum() < 3:
        raise waveform.WaveformError(f"no samples after {start:.4g} s")
    level = float(np.interp(start, time, value))
    offsets = value[after] - level
    index = int(np.argmax(np.abs(offsets)))
    return float(offsets[index])


def crossing(time, value, level, rising, what, last=False):
    """The one crossing of level, which must run in the wanted direction. With last, a node that
    coupling pushes back across the level may cross it more than once, and the figure is its last
    crossing, which must run in the wanted direction, as a timing tool takes the last crossing."""
    at, direction = waveform.crossings(time, value, level)
    wanted = 1 if rising else -1
    if last and len(at) and direction[-1] == wanted:
        return float(at[-1])
    if len(at) != 1 or direction[0] != wanted:
        raise waveform.WaveformError(f"{what}: {len(at)} crossings of {level:.4g} V, wanted "
                                     f"{'a last' if last else 'one'} {'rising' if rising else 'falling'}")
    return float(at[0])


def larger_noise(figures):
    """(direction, figures) of the larger peak magnitude; figures maps direction to crosstalk figures."""
    found = None
    for direction in DIRECTIONS:
        if direction in figures and (found is None or abs(figures[direction]["peak_v"]) >
                                     abs(figures[found]["peak_v"])):
            found = direction
    if found is None:
        raise ValueError("no crosstalk figures to compare")
    return found, figures[found]


class LineKind:
    """A run of the coupled lines, extended by doubling its window and restepped on a failed last step."""

    def extend(self, point):
        return _timed(point, 2 * point.context["window"])

    def restep(self, point):
        return _timed(replace(point, max_step=point.max_step * RESTEP), point.context["window"])


class CrosstalkKind(LineKind):
    settings = {"peak": "largest excursion of the victim's far end from its level at the edge start",
                "aggressor_settle": AGGRESSOR_SETTLE, "victim_settle": VICTIM_SETTLE, "quiet_share": QUIET_SHARE,
                "start": START, "grain": GRAIN}

    @property
    def sources(self):
        return (LineKind, CrosstalkKind, excursion, _timed, _pwl, max_step, first_window, time_constant, ramp, waveform)

    def vectors(self, point):
        return [point.context["victim"]] + point.context["aggressors"]

    def measure(self, data, point):
        c = point.context
        time, victim, vdd = data["time"], data[c["victim"]], c["vdd"]
        quiet = float(np.interp(START, time, victim))
        if abs(quiet - c["quiet"]) > QUIET_SHARE * vdd:
            raise waveform.WaveformError(f"the quiet victim sits at {quiet:.4g} V at the edge start, "
                                         f"not near {c['quiet']:g} V")
        for name in c["aggressors"]:
            end = float(np.interp(c["stop"], time, data[name]))
            if abs(end - c["final"]) > AGGRESSOR_SETTLE * vdd:
                raise Unsettled(f"aggressor far end {name} at {end:.4g} V at {c['stop']:.4g} s, "
                                f"wanted {c['final']:g} V")
        end = float(np.interp(c["stop"], time, victim))
        if abs(end - quiet) > VICTIM_SETTLE * vdd:
            raise Unsettled(f"victim far end at {end:.4g} V at {c['stop']:.4g} s, quiet level {quiet:.4g} V")
        peak = excursion(time, victim, START)
        return {"peak_v": peak, "peak_pct": 100 * abs(peak) / vdd}


class LineDelayKind(LineKind):
    settings = {"delay": "50% of vdd", "slew": SLEW_SHARES, "settle": EDGE_SETTLE, "start": START, "grain": GRAIN}

    @property
    def sources(self):
        return (LineKind, LineDelayKind, crossing, _timed, _pwl, max_step, first_window, time_constant, ramp, waveform)

    def vectors(self, point):
        c = point.context
        return [c["input"], c["near"], c["far"]] + list(c.get("aggressors", ()))

    def measure(self, data, point):
        c = point.context
        time, vdd, rising = data["time"], c["vdd"], c["rising"]
        final = vdd if rising else 0.0
        end = float(np.interp(c["stop"], time, data[c["far"]]))
        if abs(end - final) > EDGE_SETTLE * vdd:
            raise Unsettled(f"victim far end at {end:.4g} V at {c['stop']:.4g} s, wanted {final:g} V")
        for name in c.get("aggressors", ()):
            end = float(np.interp(c["stop"], time, data[name]))
            if abs(end - c["aggressor_final"]) > EDGE_SETTLE * vdd:
                raise Unsettled(f"aggressor far end {name} at {end:.4g} V at {c['stop']:.4g} s, "
                                f"wanted {c['aggressor_final']:g} V")
        switching = c.get("neighbours", "quiet") != "quiet"
        after = time >= START
        time = time[after]
        half = DELAY_SHARE * vdd
        started = crossing(time, data[c["input"]][after], half, c["input_rising"], "driver input")
        near = crossing(time, data[c["near"]][after], half, rising, "driver output", switching)
        far_end = data[c["far"]][after]
        arrived = crossing(time, far_end, half, rising, "far end", switching)
        low, high = (crossing(time, far_end, share * vdd, rising, "far end", switching) for share in SLEW_SHARES)
        return {"line_delay_ps": (arrived - near) * 1e12, "stage_delay_ps": (arrived - started) * 1e12,
                "slew_ps": abs(high - low) * 1e12}


CROSSTALK = CrosstalkKind()
LINE_DELAY = LineDelayKind()
