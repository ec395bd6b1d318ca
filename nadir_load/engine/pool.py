import ctypes
import importlib
import json
import os
import re
import shutil
import signal
import sys
import time
from concurrent.futures import as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

from nadir_load.config import ROOT, ConfigError
from nadir_load.engine.cache import Cache, CacheError, code_digest, included_files, osdi_files, point_key
from nadir_load.engine import executor
from nadir_load.engine import session as session_module
from nadir_load.engine.session import SimulationError
from nadir_load.kit import spiceinit

BUILD = ROOT / "build"
MAX_EXTENSIONS = 2
MAX_RESTEPS = 2

# measurement kinds, imported in the worker
KINDS = {
    "arc": "nadir_load.pads.arcs:ARC",
    "disable": "nadir_load.pads.arcs:DISABLE",
    "pincap": "nadir_load.pads.capacitance:PINCAP",
    "pincap_ac": "nadir_load.pads.capacitance:PINCAP_AC",
    "clean": "nadir_load.limits.clean:CLEAN",
    "charge": "nadir_load.limits.currents:CHARGE",
    "toggle": "nadir_load.limits.currents:TOGGLE",
    "crosstalk": "nadir_load.interconnect.lines:CROSSTALK",
    "line_delay": "nadir_load.interconnect.lines:LINE_DELAY",
    "route_crosstalk": "nadir_load.interconnect.routes:ROUTE_CROSSTALK",
    "route_delay": "nadir_load.interconnect.routes:ROUTE_DELAY",
    "transfer": "nadir_load.interconnect.transfer:TRANSFER",
}


class Unsettled(Exception):
    """The run ended before the output settled; the point asks for a longer window."""


@dataclass(frozen=True)
class Point:
    label: tuple                 # what the point is, for messages and tables
    alters: tuple                # alter commands applied before the analysis
    analysis: str                # the analysis command
    stop: float                  # end of the analysis in seconds (0 for a sweep)
    max_step: float
    context: dict = field(default_factory=dict, compare=False)
    abscissa: str = "time"


@dataclass
class Job:
    name: str
    kind: str
    deck: str
    points: list
    options: str = ""
    keep_going: bool = False     # a study of failures: report a failed point and go on
    template: str = ""           # the deck template, named in a load error
    cached: bool = True          # False runs every point afresh and stores nothing


def kind_object(name):
    if name not in KINDS:
        raise KeyError(f"unknown measurement kind {name!r}")
    module, attribute = KINDS[name].split(":")
    return getattr(importlib.import_module(module), attribute)


# RUN LABEL

_label = {}
_fresh_logs = set()      # (build, label) whose logs this process has started afresh


def program_name():
    """The running program's name, as python -m or a script gives it (fresh, kit_tables, pytest)."""
    path = Path(sys.argv[0]) if sys.argv and sys.argv[0] else Path("python")
    return path.parent.name if path.stem == "__main__" else path.stem


def set_label(label):
    """Name the ngspice logs of this program's runs, build/run/WORKER/LABEL.log."""
    if not isinstance(label, str) or not re.fullmatch(r"[\w][\w.+-]*", label):
        raise ConfigError(f"run label {label!r} is not a plain file name")
    _label["name"] = label


def label():
    return _label.get("name") or program_name()


def _start_logs(build, name, folders="w*"):
    # Each program starts its own logs afresh once, so a rebuild of a cell does not
    # append to the last one, and another program's logs are left alone.
    if (str(build), name) in _fresh_logs:
        return
    for path in (Path(build) / "run").glob(f"{folders}/{name}.log"):
        path.write_text("")
    _fresh_logs.add((str(build), name))


# WORKER

LOCAL = "local"          # run folder of in-process runs
PR_SET_PDEATHSIG = 1

_worker = {}


def _settle(folder, build, name):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    os.chdir(folder)
    _worker["folder"] = folder
    _worker["build"] = Path(build)
    _worker["log"] = folder / f"{name}.log"
    _worker["includes"] = {}


def _start_pool_worker(slot, build, parent, name):
    # Linux kills this worker when the pool's dispatcher thread ends, so a killed build
    # leaves no worker behind. The parent may have ended before prctl took effect.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) refused")
    if os.getppid() != parent:
        os._exit(1)
    _settle(Path(build) / "run" / f"w{slot}", build, name)


def _use_label(name):
    # a worker serves every flow of a schedule, each into the log of its own label
    _worker["log"] = _worker["folder"] / f"{name}.log"


@dataclass
class Task:
    """A call as a worker runs it: the flow's log label and run kind for the counts."""
    function: object
    argument: object
    label: str
    step: str


def _in_worker(task):
    _use_label(task.label)
    _worker["step"] = task.step
    return task.function(task.argument)


def _session():
    if "session" not in _worker:
        from nadir_load.engine.session import Session
        _worker["session"] = Session(log=_worker["log"])
        _worker["session_log"] = _worker["log"]
    elif _worker.get("session_log") != _worker["log"]:
        session_module._log_to(_worker["log"])
        _worker["session_log"] = _worker["log"]
    return _worker["session"]


def _includes(deck):
    # A pass sends one point per call; the model files are read and hashed once per worker.
    memo = _worker.setdefault("includes", {})
    key = (deck, str(_worker["folder"]))
    if key not in memo:
        memo[key] = included_files(deck, _worker["folder"])
    return memo[key]


def key_record(job, kind, folder, version, includes):
    """Everything in a point's cache key but the point itself."""
    spiceinit_text = (Path(folder) / ".spiceinit").read_text()
    return {
        "deck": job.deck,
        "includes": includes,
        "spiceinit": spiceinit_text,
        "osdi": osdi_files(spiceinit_text),
        "version": version,
        "options": job.options,
        "measure": code_digest(*kind.sources) + json.dumps(kind.settings, sort_keys=True),
    }


def run_job(job, build=None):
    """Figures of every point of the job, each marked cached (from build/cache) or not (run now)."""
    if "folder" not in _worker or (build is not None and Path(build) != _worker["build"]):
        # in-process use, as in tests and studies
        build = Path(build or BUILD)
        _start_logs(build, label(), LOCAL)
        _settle(build / "run" / LOCAL, build, label())
    session = _session()
    cache = Cache(_worker["build"] / "cache")
    kind = kind_object(job.kind)
    common = key_record(job, kind, _worker["folder"], session.version, _includes(job.deck))
    results = []
    for point in job.points:
        key = point_key(alters=point.alters, stop=point.stop, max_step=point.max_step, **common)
        entry = cache.entry(key) if job.cached else None
        if entry is None:
            executor.note({"point": f"{job.name} {point.label}"})
            try:
                figures = _simulate(session, job, kind, point)
                digest = cache.put(key, figures) if job.cached else "uncached"
            except (SimulationError, CacheError) as err:
                if isinstance(err, CacheError):
                    err = SimulationError(job.name, point.label, str(err))
                if not job.keep_going:
                    raise err from None
                results.append({"error": err.message, "cached": False})
                continue
            cached = False
        else:
            figures, digest, cached = entry["figures"], entry["digest"], True
        executor.note({"step": _worker.get("step", ""), "kind": job.kind, "cached": cached,
                       "stored": not cached and job.cached, "transients": 0 if cached else figures["transients"],
                       "analysis_s": 0.0 if cached else figures["analysis_s"]})
        # the key and digest let a tables file tell later whether its entries changed
        results.append(dict(figures, entry=f"{key}:{digest}", cached=cached))
    return results


def _run(session, kind, point):
    # ngspice 45 can end a settled run with "timestep too small" on its very
    # last step when the remaining time rounds to nothing. Only that failure is
    # run again, with a smaller maximum step, but for kinds whose runs cross many
    # source corners (restep_anywhere) a failure at any time is.
    for retry in range(MAX_RESTEPS + 1):
        try:
            return session.run(point.alters, point.analysis, kind.vectors(point),
                               abscissa=point.abscissa, end=point.stop or None), retry
        except SimulationError as err:
            anywhere = getattr(kind, "restep_anywhere", False) and "timestep too small" in err.message.lower()
            if retry == MAX_RESTEPS or not point.stop or not (anywhere or last_step_failure(err.message, point.stop)):
                raise
            point = kind.restep(point)


def last_step_failure(message, stop):
    match = re.search(r"timestep too small; time = ([-+.\deE]+)", message, re.IGNORECASE)
    return bool(match) and abs(float(match.group(1)) - stop) <= 1e-6 * stop


def _simulate(session, job, kind, point):
    if getattr(session, "loaded", None) != (job.name, job.deck):
        executor.note({"load": True})
    try:
        session.load(job.name, job.deck)
    except SimulationError as err:
        where = f"deck template {job.template}: " if job.template else ""
        raise SimulationError(job.name, point.label, f"{where}{err.message}") from None
    attempt = point
    runs, seconds = 0, 0.0
    for extension in range(MAX_EXTENSIONS + 1):
        began = time.perf_counter()
        try:
            data, retries = _run(session, kind, attempt)
        except SimulationError as err:
            raise SimulationError(job.name, point.label, err.message) from None
        seconds += time.perf_counter() - began
        runs += 1 + retries
        try:
            figures = kind.measure(data, attempt)
        except Unsettled as err:
            longer = kind.extend(attempt) if extension < MAX_EXTENSIONS else None
            if longer is None:
                raise SimulationError(job.name, point.label, f"not settled after {extension} extensions: {err}")
            attempt = longer
            continue
        figures["extensions"] = extension
        figures["step_retries"] = retries
        figures["transients"] = runs      # for the benchmark only, never a table figure
        figures["analysis_s"] = seconds
        return figures


# POOL

def workers():
    text = os.environ.get("NADIR_JOBS", "")
    if not text:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise ConfigError(f"NADIR_JOBS={text!r}: the number of workers must be a whole number, at least 1")
    return count


class Tally:
    """Counts the finished points of one pass and says so at every tenth of them; the
    caller's own line closes the pass."""

    def __init__(self, title, total, say):
        self.title, self.total, self.say = title, total, say
        self.done = self.cached = self.transients = 0
        self.tenths = 0

    @property
    def ran(self):
        return self.done - self.cached

    def counts(self):
        return f"{self.cached} from the cache, {self.ran} run, {self.transients} transients"

    def __call__(self, result):
        self.done += 1
        if result.get("cached"):
            self.cached += 1
        else:
            self.transients += result.get("transients", 0)
        tenths = 10 * self.done // self.total if self.total else 10
        if self.tenths < tenths < 10:
            self.say(f"{self.title}: {self.done} of {self.total} points done, {self.counts()}")
        self.tenths = tenths


def _pool(count, build, note=None):
    """Worker processes, each with its own run folder build/run/wN and its own libngspice."""
    return executor.WorkerPool(count, _start_pool_worker, (str(build), os.getpid(), label()), note=note)


def _gather(pool, calls, done=None):
    """Results of the calls in order; done(result) as each ends. The first failure cancels
    every call not yet started."""
    futures = {pool.submit(call): index for index, call in enumerate(calls)}
    results = [None] * len(calls)
    try:
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            if done is not None:
                done(results[futures[future]])
    except BaseException:
        for future in futures:
            future.cancel()
        raise
    return results


def deck_name(job):
    return f"{job.name}\n{job.deck}"


def run_all(jobs, build=None, done=None):
    """Run every job on the schedule's pool, one call per point so that a pass reports as it
    goes, and return their figures in point order; done(figures) as each point ends. Called
    outside a schedule, it runs as a schedule of its own."""
    from nadir_load.engine import schedule
    build = schedule.build_folder(build)
    pieces = [(number, replace(job, points=[point])) for number, job in enumerate(jobs) for point in job.points]
    results = [[] for _ in jobs]
    if not pieces:
        return results
    if not schedule.running():
        return schedule.alone(lambda: run_all(jobs, build, done), build, len(pieces))
    calls = [schedule.call(run_job, piece, f"{piece.name} point {piece.points[0].label}", build, deck_name(piece))
             for _, piece in pieces]
    answers = _gather(schedule.pool(), calls, None if done is None else lambda answer: done(answer[0]))
    for (number, _), [figures] in zip(pieces, answers):
        results[number].append(figures)
    return results


def run_calls(function, tasks, build=None, what=None, deck=None, done=None):
    """function(task) for every task on the schedule's pool, in order; each worker runs its tasks
    in its own session and folder, so a call may run jobs with run_job. what(task) names a task
    in messages and deck(task) names the deck it runs, so that a worker holding it is chosen;
    done(result) as each ends."""
    from nadir_load.engine import schedule
    build = schedule.build_folder(build)
    if not tasks:
        return []
    if not schedule.running():
        return schedule.alone(lambda: run_calls(function, tasks, build, what, deck, done), build, len(tasks))
    name = getattr(function, "__name__", "call")
    calls = [schedule.call(function, task, what(task) if what else f"{name} {index}", build,
                           deck(task) if deck else None)
             for index, task in enumerate(tasks)]
    return _gather(schedule.pool(), calls, done)
