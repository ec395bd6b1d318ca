import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from nadir_load.engine import pool as pool_module
from nadir_load.engine.executor import Call

# Ranks of calls: the lower goes first. The first pass of a table is the bulk of a build;
# every later step of a flow waits on the one before, so it goes ahead of any first pass.
CHAIN = 1
BULK = 2

_local = threading.local()
_state = {}
_print = threading.Lock()


@dataclass
class Flow:
    """What a flow thread's calls carry: its log label, its run kind and its rank. Calls of
    the same rank go in the order of their flows."""
    label: str
    step: str = ""
    rank: int = CHAIN
    order: int = 0


def flow():
    if getattr(_local, "flow", None) is None:
        _local.flow = Flow(pool_module.label())
    return _local.flow


@contextmanager
def step(name, rank=CHAIN):
    """Calls made inside are counted as run kind name and queued at rank."""
    current = flow()
    saved = (current.step, current.rank)
    current.step, current.rank = name, rank
    try:
        yield
    finally:
        current.step, current.rank = saved


def say(text):
    """A progress line, written whole, so the lines of flows running together do not mix."""
    with _print:
        sys.stderr.write(f"{text}\n")
        sys.stderr.flush()


# CALLS OF A FLOW

def running():
    return "pool" in _state


def pool():
    return _state["pool"]


def build_folder(build=None):
    """The build folder a call names, else the running schedule's, else build/."""
    if build:
        return Path(build)
    return _state["build"] if running() else pool_module.BUILD


def call(function, argument, what, build, deck=None):
    if Path(build) != _state["build"]:
        raise RuntimeError(f"a call on build folder {build} inside a schedule of {_state['build']}")
    current = flow()
    task = pool_module.Task(function, argument, current.label, current.step)
    return Call(pool_module._in_worker, task, what=what, rank=(current.rank, current.order), deck=deck)


def together(functions):
    """Every function in a thread of this flow at once; their results in order. A failure is
    raised once all have ended, so the others' runs are kept in the cache."""
    parent = flow()
    results, errors = [None] * len(functions), [None] * len(functions)

    def body(index, function):
        _local.flow = Flow(parent.label, parent.step, parent.rank, parent.order)
        try:
            results[index] = function()
        except BaseException as err:
            errors[index] = err

    threads = [threading.Thread(target=body, args=(index, function), daemon=True)
               for index, function in enumerate(functions)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for error in errors:
        if error is not None:
            raise error
    return results


# COUNTS

class Counts:
    """Points, transients and analysis time by flow and run kind, as the workers report each point."""

    def __init__(self):
        self.kinds = {}
        self._lock = threading.Lock()

    def note(self, call, payload):
        if "kind" not in payload:
            return
        label = getattr(call.argument, "label", "")
        with self._lock:
            row = self.kinds.setdefault((label, payload["step"], payload["kind"]), dict.fromkeys(
                ("points", "cached", "stored", "transients", "analysis_s"), 0))
            row["points"] += 1
            row["cached"] += bool(payload["cached"])
            row["stored"] += bool(payload["stored"])
            row["transients"] += payload["transients"]
            row["analysis_s"] += payload["analysis_s"]

    def total(self, name):
        return sum(row[name] for row in self.kinds.values())


# A SCHEDULE

def run_flows(flows, build, count=None):
    """Every flow, a (label, function) pair, in its own thread on one pool of count workers; of
    two calls of one rank, the call of the flow listed first goes first. Returns each flow's
    result or the exception that ended it, and a record of the schedule."""
    if running():
        raise RuntimeError("a schedule is already running in this process")
    build = Path(build)
    count = count or pool_module.workers()
    for label in dict.fromkeys(label for label, _ in flows):
        pool_module._start_logs(build, label)
    counts = Counts()
    began = time.monotonic()
    executor = pool_module._pool(count, build, counts.note)
    _state.update(pool=executor, build=build)
    outcomes = [None] * len(flows)

    def body(index, label, function):
        _local.flow = Flow(label, order=index)
        try:
            outcomes[index] = function()
        except BaseException as err:
            outcomes[index] = err

    threads = [threading.Thread(target=body, args=(index, label, function), name=label, daemon=True)
               for index, (label, function) in enumerate(flows)]
    try:
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    except BaseException:
        getattr(executor, "kill", executor.shutdown)()
        raise
    finally:
        _state.clear()
    executor.shutdown(wait=True)
    wall = time.monotonic() - began
    record = {"workers": count, "wall_s": wall, "busy_s": getattr(executor, "busy_s", None),
              "replaced": getattr(executor, "replaced", 0), "retired": getattr(executor, "retired", 0),
              "kinds": [dict(row, label=key[0], step=key[1], kind=key[2]) for key, row in sorted(counts.kinds.items())]}
    return outcomes, record


def alone(function, build, size):
    """function as the only flow of a schedule of at most size workers; its result, or its error raised."""
    [outcome], _ = run_flows([(pool_module.label(), function)], build, min(pool_module.workers(), size))
    if isinstance(outcome, BaseException):
        raise outcome
    return outcome


def summary(record):
    """The closing line of a build: points, transients, analysis time and wall time against the
    limit of the summed analysis time spread over the workers."""
    rows = record["kinds"]
    points = sum(row["points"] for row in rows)
    cached = sum(row["cached"] for row in rows)
    transients = sum(row["transients"] for row in rows)
    analysis = sum(row["analysis_s"] for row in rows)
    wall, workers = record["wall_s"], record["workers"]
    ratio = f"{wall / (analysis / workers):.2f} times" if analysis > 0 else "no limit, nothing run"
    return (f"schedule: {points - cached} points run, {cached} from the cache, {transients} transients, "
            f"{analysis:.0f} s of analysis on {workers} workers, {wall:.0f} s wall; {ratio} the analysis "
            f"time over the workers")
