from dataclasses import replace

from nadir_load.engine import pool
from nadir_load.limits.bisection import LimitError, bisect_log, bracket
from nadir_load.limits.clean import is_clean
from nadir_load.pads import decks
from nadir_load.pads.arcs import arc_job

FLOOR_PF = 0.01              # the least load tried, and the pin's own edge
CONDITION_SHARE = 0.05       # load step at the limit for the conditioning figure
OWN_EDGE_PS = 1.0            # below this change over 5% of load, the limit is set by the pin's own edge
TRANSITION = {"rise": "rise_transition", "fall": "fall_transition"}


def one_point(cell, corner, arc, slew, load, edge, kind="arc", cached=True, netlist_folder=decks.NETLISTS):
    """The job of one edge at one point, on the deck of the arc's tables, so a table point is a cache hit."""
    if len(arc.sides) != 1:
        raise LimitError(f"{cell.name} {arc.related}->{arc.pin}: a limit is run in one side state, "
                         f"not {len(arc.sides)}")
    job = arc_job(cell, corner, arc, [(slew, load)], netlist_folder=netlist_folder)
    points = [point for point in job.points if point.label[2] == edge]
    return replace(job, points=points, kind=kind, cached=cached)


def edge_through(arc, edge):
    """The edge a point of the arc is named by, for an output edge: the input edge of a
    combinational arc, the output edge itself of a three-state arc."""
    if arc.three_state or arc.timing_sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def arc_name(arc):
    """An arc's name in messages and records; takes an arc of the config or a tables record's arc."""
    if isinstance(arc, dict):
        return f"{arc['related']}->{arc['pin']} {arc['timing_type']}"
    return f"{arc.related}->{arc.pin} {arc.timing_type}"


# MAX_CAPACITANCE, ONE OUTPUT EDGE

def capacitance_task(task):
    """Own transition at the floor, the bisection from the table's bracket, and the
    conditioning figure at the limit, for one output edge of one pin."""
    cell, corner, arc, edge, rule = task["cell"], task["corner"], task["arc"], task["edge"], task["rule"]
    slew = task["slew"]
    name = TRANSITION[edge]
    input_edge = edge_through(arc, edge)
    seen = {}

    def transition(load):
        if load not in seen:
            job = one_point(cell, corner, arc, slew, load, input_edge,
                            netlist_folder=task.get("netlist_folder", decks.NETLISTS))
            figures = pool.run_job(job)[0]
            seen[load] = figures[name]
        return seen[load]

    what = f"{cell.name} {arc.pin} {edge} of {arc_name(arc)} at {corner.name}"
    result = {"pin": arc.pin, "arc": arc_name(arc), "edge": edge, "rule_ns": rule, "slew_ns": slew,
              "own_transition_ns": transition(FLOOR_PF)}
    if result["own_transition_ns"] >= rule:
        return dict(result, limit_pf=None)
    low, high = bracket(task["loads"], task["row"], rule, FLOOR_PF)
    limit, failing, steps = bisect_log(lambda load: transition(load) < rule, low, high, what=what)
    change = transition(limit * (1 + CONDITION_SHARE)) - transition(limit)
    return dict(result, limit_pf=limit, failing_pf=failing, steps=steps, bracket_pf=[low, high],
                transition_at_limit_ns=transition(limit), change_ps=change * 1e3,
                own_edge=change * 1e3 < OWN_EDGE_PS)


def least_load(edges):
    """The pin's max_capacitance from the edges of every arc into it: the least passing load, and
    the edge that set it. None when an edge fails even at the floor."""
    if any(entry["limit_pf"] is None for entry in edges):
        return None, [entry["edge"] for entry in edges if entry["limit_pf"] is None][0]
    binding = min(edges, key=lambda entry: entry["limit_pf"])
    return binding["limit_pf"], binding["edge"]


# MAX_TRANSITION, ONE INPUT EDGE

def slew_task(task):
    """The largest input slew with one clean output edge, capped at the table's largest slew."""
    cell, corner, arc, edge = task["cell"], task["corner"], task["arc"], task["edge"]
    load, slews = task["load"], task["slews"]

    def clean(slew):
        return is_clean(pool.run_job(one_point(cell, corner, arc, slew, load, edge, kind="clean"))[0])

    result = {"pin": arc.related, "arc": f"{arc.related}->{arc.pin} {arc.timing_type}", "edge": edge,
              "load_pf": load, "cap_ns": slews[-1]}
    if clean(slews[-1]):
        return dict(result, limit_ns=slews[-1], capped=True)
    what = f"{cell.name} {arc.related} {edge} at {corner.name}"
    limit, failing, steps = bisect_log(clean, slews[0], slews[-1], what=what)
    return dict(result, limit_ns=limit, failing_ns=failing, steps=steps, capped=False)


# A CELL

def limit_arcs(cell):
    """Arcs whose output transition sets max_capacitance, every combinational and enable arc
    into an output, and arcs whose edges set max_transition of their input. A disable arc
    carries its enable arc's transition, so it adds no run of its own."""
    outputs = [arc for arc in cell.arcs if arc.timing_type in ("combinational", "three_state_enable")]
    inputs = [arc for arc in cell.arcs if arc.timing_type != "three_state_disable"]
    return outputs, inputs


def cell_limits(cell, corner, arcs, rule_of, run=pool.run_calls):
    """max_capacitance of every output pin and max_transition of every input pin, from the
    characterised arcs (their tables give the brackets) and direct transients."""
    tables = {(arc["related"], arc["pin"], arc["timing_type"]): arc for arc in arcs}
    outputs, inputs = limit_arcs(cell)
    tasks = []
    for arc in outputs:
        table = tables[(arc.related, arc.pin, arc.timing_type)]
        for edge in ("rise", "fall"):
            tasks.append(("capacitance", {
                "cell": cell, "corner": corner, "arc": arc, "edge": edge, "rule": rule_of(arc.pin),
                "slew": table["input_slew_ns"][-1], "loads": table["load_pf"],
                "row": table["tables"][TRANSITION[edge]][-1]}))
    for arc in inputs:
        table = tables[(arc.related, arc.pin, arc.timing_type)]
        for edge in ("rise", "fall"):
            tasks.append(("slew", {"cell": cell, "corner": corner, "arc": arc, "edge": edge,
                                   "load": table["load_pf"][0], "slews": table["input_slew_ns"]}))
    results = run(run_task, tasks, what=task_name, deck=task_deck)
    found = {"max_capacitance": {}, "max_transition": {}, "capacitance_edges": {}, "transition_edges": {},
             "no_limit": {}}
    for (kind, task), result in zip(tasks, results):
        key = "capacitance_edges" if kind == "capacitance" else "transition_edges"
        found[key].setdefault(result["pin"], []).append(result)
    for pin, edges in found["capacitance_edges"].items():
        limit, edge = least_load(edges)
        if limit is None:
            found["no_limit"][pin] = {"edge": edge, "own_transition_ns": max(e["own_transition_ns"] for e in edges)}
        else:
            found["max_capacitance"][pin] = limit
    for pin, edges in found["transition_edges"].items():
        found["max_transition"][pin] = min(entry["limit_ns"] for entry in edges)
    return found


def row_crossing(loads, row, rule):
    """The load at which a table row, read linearly in load as an STA tool reads it, first reaches
    the rule. A row that starts at or past the rule is read back along its first interval, as an
    STA tool extends it; None if the row never reaches the rule."""
    found = crossing_and_slope(loads, row, rule)
    return None if found is None else found[0]


def crossing_and_slope(loads, row, rule):
    """row_crossing, with the slope in load per unit of the row (pF per ns) of the interval read."""
    if row[0] >= rule:
        slope = (loads[1] - loads[0]) / (row[1] - row[0]) if row[1] != row[0] else 0.0
        return (loads[0] - (row[0] - rule) * slope if slope > 0 else 0.0), slope
    for index in range(1, len(loads)):
        if row[index] >= rule:
            low, high = row[index - 1], row[index]
            slope = (loads[index] - loads[index - 1]) / (high - low)
            return loads[index - 1] + (rule - low) * slope, slope
    return None


def read_limit(arcs, pin, rule):
    """The least load, over every arc into the pin and both edges, at which its transition table at
    the largest input slew reaches the rule. OpenSTA reads the load index as the whole pin load,
    the pin's own capacitance included. Returns (load, what) or (None, None)."""
    found = []
    for arc in arcs:
        if arc["pin"] != pin:
            continue
        for edge, name in TRANSITION.items():
            load = row_crossing(arc["load_pf"], arc["tables"][name][-1], rule)
            if load is not None:
                found.append((load, f"{edge} of {arc_name(arc)}"))
    return min(found) if found else (None, None)


def with_own_capacitance(found, capacitances, arcs=(), rule_of=None):
    """max_capacitance as OpenSTA checks it. The limit found is the external load, but on a pin
    that carries its own capacitance (a three-state pad) OpenSTA checks the load plus the larger
    of the pin's rise and fall capacitance, so that is added. OpenSTA also reads the tables at
    that sum, so the written figure is held to the load at which the written tables reach the
    rule (read_limit), and the bound that set it is kept."""
    found = dict(found, max_capacitance=dict(found["max_capacitance"]),
                 external_pf=dict(found["max_capacitance"]), own_pf={}, read_pf={}, bound={})
    for pin, limit in found["external_pf"].items():
        if pin in capacitances:
            own = max(float(f"{value:.6g}") for value in capacitances[pin])
            found["own_pf"][pin] = own
            found["max_capacitance"][pin] = limit + own
        found["bound"][pin] = "runs"
        if rule_of is None:
            continue
        read, what = read_limit(arcs, pin, rule_of(pin))
        if read is None:
            continue
        found["read_pf"][pin] = {"load_pf": read, "table": what}
        if read <= 0:
            raise LimitError(f"{pin}: the written {what} table reaches {rule_of(pin):g} ns at no positive load, "
                             f"though the runs pass up to {limit:g} pF")
        if read < found["max_capacitance"][pin]:
            found["max_capacitance"][pin] = read
            found["bound"][pin] = "tables as read"
    return found


def run_task(item):
    kind, task = item
    return capacitance_task(task) if kind == "capacitance" else slew_task(task)


def task_name(item):
    kind, task = item
    cell, arc, corner = task["cell"], task["arc"], task["corner"]
    pin = arc.pin if kind == "capacitance" else arc.related
    return f"{cell.name} {pin} {task['edge']} {kind} limit of {arc_name(arc)} at {corner.name}"


def task_deck(item):
    """The deck a limit task runs, as the pool names it, so that a worker holding it takes the task."""
    kind, task = item
    cell, corner, arc = task["cell"], task["corner"], task["arc"]
    job = one_point(cell, corner, arc, task.get("slew", FLOOR_PF), task.get("load", FLOOR_PF), task["edge"],
                    netlist_folder=task.get("netlist_folder", decks.NETLISTS))
    return pool.deck_name(job)
