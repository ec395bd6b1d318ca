import json
import os
import pickle
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import cache, pool
from nadir_load.engine.pool import Job, Point, Tally, Unsettled, last_step_failure
from nadir_load.engine.session import SimulationError
from nadir_load.pads.capacitance import PINCAP, pincap_point

STOP = 1e-8


class FakeSession:
    version = "ngspice-test"

    def __init__(self, *outcomes):
        self.outcomes = list(outcomes)
        self.analyses = []

    def load(self, name, deck):
        self.loaded = (name, deck)

    def run(self, alters, analysis, vectors, abscissa="time", end=None):
        self.analyses.append(analysis)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


class FakeKind:
    sources = ()
    settings = {}

    def __init__(self, unsettled=0):
        self.unsettled = unsettled

    def vectors(self, point):
        return ["out"]

    def restep(self, point):
        return replace(point, max_step=point.max_step / 2, analysis=f"tran {point.max_step / 2:g}")

    def extend(self, point):
        return replace(point, stop=2 * point.stop)

    def measure(self, data, point):
        if self.unsettled:
            self.unsettled -= 1
            raise Unsettled("still moving")
        return {"value": float(data["out"][-1])}


def point(stop=STOP):
    return Point(label=(0.2, 1.0), alters=("alter cload = 1p",), analysis="tran 1e-11", stop=stop, max_step=1e-11)


def job(points=()):
    return Job(name="fake deck", kind="fake", deck="* fake\n.end\n", points=list(points))


def last_step(time):
    message = f"doAnalyses: TRAN:  Timestep too small; time = {time:.12e}, timestep = 1e-23"
    return SimulationError("fake deck", (), message)


DATA = {"time": np.array([0.0, STOP]), "out": np.array([0.0, 3.3])}


# LAST STEP FAILURE

def test_last_step_just_inside():
    assert last_step_failure(last_step(STOP * (1 - 0.9e-6)).message, STOP)


def test_last_step_just_past():
    assert not last_step_failure(last_step(STOP * (1 - 1.1e-6)).message, STOP)


def test_other_failure_is_not_last_step():
    assert not last_step_failure("singular matrix", STOP)


# RESTEPS AND EXTENSIONS

def test_restep_up_to_limit():
    session = FakeSession(*[last_step(STOP)] * pool.MAX_RESTEPS, DATA)
    data, retries = pool._run(session, FakeKind(), point())
    assert retries == pool.MAX_RESTEPS
    assert session.analyses == ["tran 1e-11", "tran 5e-12", "tran 2.5e-12"]


def test_restep_past_limit():
    session = FakeSession(*[last_step(STOP)] * (pool.MAX_RESTEPS + 1))
    with pytest.raises(SimulationError, match="Timestep too small"):
        pool._run(session, FakeKind(), point())


def test_early_timestep_failure_not_retried():
    session = FakeSession(last_step(STOP / 2), DATA)
    with pytest.raises(SimulationError):
        pool._run(session, FakeKind(), point())
    assert len(session.analyses) == 1


def test_extensions_up_to_limit():
    session = FakeSession(*[DATA] * (pool.MAX_EXTENSIONS + 1))
    figures = pool._simulate(session, job(), FakeKind(unsettled=pool.MAX_EXTENSIONS), point())
    assert without_cost(figures) == {"value": 3.3, "extensions": pool.MAX_EXTENSIONS, "step_retries": 0}
    assert figures["transients"] == pool.MAX_EXTENSIONS + 1


def test_extensions_past_limit():
    session = FakeSession(*[DATA] * (pool.MAX_EXTENSIONS + 1))
    with pytest.raises(SimulationError, match="not settled") as caught:
        pool._simulate(session, job(), FakeKind(unsettled=pool.MAX_EXTENSIONS + 1), point())
    assert (caught.value.deck, caught.value.point) == ("fake deck", (0.2, 1.0))


def test_unsettled_charge_run(typical, pad16):
    charge = pincap_point(typical, pad16, "c2p")
    time = np.linspace(0, charge.stop, 2001)
    session = FakeSession({"time": time, "vin#branch": -np.ones_like(time) * 1e-6})
    with pytest.raises(SimulationError, match="input current still flows"):
        pool._simulate(session, job(), PINCAP, charge)


def without_cost(figures):
    return {key: value for key, value in figures.items()
            if key not in ("transients", "analysis_s", "entry", "cached")}


# SIMULATION ERROR

def test_simulation_error_pickles():
    error = pickle.loads(pickle.dumps(SimulationError("arc deck", (0.2, 2.7), "singular matrix")))
    assert (error.deck, error.point, error.message) == ("arc deck", (0.2, 2.7), "singular matrix")
    assert str(error) == "arc deck: point (0.2, 2.7): singular matrix"


def test_unknown_kind():
    with pytest.raises(KeyError, match="unknown measurement kind 'nokind'"):
        pool.kind_object("nokind")


# RUN JOB

@pytest.fixture
def fake_engine(fresh_worker, monkeypatch):
    session = FakeSession(DATA)
    monkeypatch.setattr(pool, "_session", lambda: session)
    monkeypatch.setattr(pool, "kind_object", lambda name: FakeKind())
    return session


def test_run_job_caches(fake_engine, tmp_path):
    first = pool.run_job(job([point()]), build=tmp_path / "build")
    again = pool.run_job(job([point()]), build=tmp_path / "build")
    assert [dict(entry, cached=True) for entry in first] == again
    assert [without_cost(entry) for entry in first] == [{"value": 3.3, "extensions": 0, "step_retries": 0}]
    assert len(fake_engine.analyses) == 1
    assert len(list((tmp_path / "build" / "cache").rglob("*.json"))) == 1


def test_run_job_new_point_simulates(fake_engine, tmp_path):
    fake_engine.outcomes.append(DATA)
    pool.run_job(job([point()]), build=tmp_path / "build")
    pool.run_job(job([point(stop=2 * STOP)]), build=tmp_path / "build")
    assert len(fake_engine.analyses) == 2


def first_peak_routine(values):
    return max(values)


def corrected_peak_routine(values):
    return max(abs(value) for value in values)


@pytest.mark.parametrize("change", ["settings", "sources"])
def test_changed_measurement_runs_afresh(fake_engine, tmp_path, monkeypatch, change):
    fake_engine.outcomes.append(DATA)
    before, after = FakeKind(), FakeKind()
    if change == "settings":
        before.settings, after.settings = {"threshold": 0.5}, {"threshold": 0.4}
    else:
        before.sources, after.sources = (first_peak_routine,), (corrected_peak_routine,)
    monkeypatch.setattr(pool, "kind_object", lambda name: before)
    pool.run_job(job([point()]), build=tmp_path / "build")
    monkeypatch.setattr(pool, "kind_object", lambda name: after)
    pool.run_job(job([point()]), build=tmp_path / "build")
    assert len(fake_engine.analyses) == 2


def test_run_job_honours_build(fake_engine, tmp_path):
    pool.run_job(job(), build=tmp_path / "first")
    pool.run_job(job(), build=tmp_path / "second")
    assert (tmp_path / "second" / "run").is_dir()


def test_keep_going_reports_failure(fake_engine, tmp_path):
    fake_engine.outcomes[:] = [SimulationError("fake deck", (), "singular matrix"), DATA]
    results = pool.run_job(replace(job([point(), point(stop=2 * STOP)]), keep_going=True), build=tmp_path / "build")
    assert [without_cost(entry) for entry in results] == [
        {"error": "singular matrix"}, {"value": 3.3, "extensions": 0, "step_retries": 0}]
    assert len(list((tmp_path / "build" / "cache").rglob("*.json"))) == 1


def test_failure_stops_job(fake_engine, tmp_path):
    fake_engine.outcomes[:] = [SimulationError("fake deck", (0.2, 1.0), "singular matrix")]
    with pytest.raises(SimulationError, match="singular matrix"):
        pool.run_job(job([point()]), build=tmp_path / "build")


# CACHE ENTRIES

def only_entry(build):
    files = list((build / "cache").rglob("*.json"))
    assert len(files) == 1
    return files[0]


def test_result_names_its_entry(fake_engine, tmp_path):
    build = tmp_path / "build"
    result = pool.run_job(job([point()]), build=build)[0]
    stored = json.loads(only_entry(build).read_text())
    assert result["entry"] == f"{stored['key']}:{stored['digest']}"
    assert only_entry(build).stem == stored["key"]


def test_edited_figure_runs_again(fake_engine, tmp_path, capsys):
    build = tmp_path / "build"
    fake_engine.outcomes.append({"time": DATA["time"], "out": np.array([0.0, 3.3])})
    pool.run_job(job([point()]), build=build)
    path = only_entry(build)
    stored = json.loads(path.read_text())
    stored["figures"]["value"] *= 10
    path.write_text(json.dumps(stored))
    again = pool.run_job(job([point()]), build=build)
    assert without_cost(again[0]) == {"value": 3.3, "extensions": 0, "step_retries": 0}
    assert len(fake_engine.analyses) == 2
    assert str(path) in capsys.readouterr().err


def test_non_finite_figure_fails_its_point(fake_engine, tmp_path):
    fake_engine.outcomes[:] = [{"time": DATA["time"], "out": np.array([0.0, np.nan])}]
    with pytest.raises(SimulationError, match="not finite") as caught:
        pool.run_job(job([point()]), build=tmp_path / "build")
    assert caught.value.point == (0.2, 1.0)
    assert not (tmp_path / "build" / "cache").exists() or not list((tmp_path / "build" / "cache").rglob("*.json"))


# DECK ERRORS

class BadDeckSession(FakeSession):
    def load(self, name, deck):
        raise SimulationError(name, "load", "Error on line 19 or its substitute: | vin c2p 0 plse(0 1.2) | "
                                            "unknown parameter (plse)")


def test_load_error_names_template():
    bad = replace(job([point()]), template="decks/arc.sp")
    with pytest.raises(SimulationError) as caught:
        pool._simulate(BadDeckSession(), bad, FakeKind(), point())
    assert "deck template decks/arc.sp" in caught.value.message
    assert "unknown parameter (plse)" in caught.value.message
    assert caught.value.point == (0.2, 1.0)


# WORKER COUNT

@pytest.mark.parametrize("text", ["abc", "0", "-2", "1.5"])
def test_bad_worker_count(monkeypatch, text):
    monkeypatch.setenv("NADIR_JOBS", text)
    with pytest.raises(ConfigError, match=f"NADIR_JOBS='{text}'.*at least 1"):
        pool.workers()


def test_worker_count_just_inside(monkeypatch):
    monkeypatch.setenv("NADIR_JOBS", "1")
    assert pool.workers() == 1


def test_worker_count_default(monkeypatch):
    monkeypatch.delenv("NADIR_JOBS", raising=False)
    assert pool.workers() == len(os.sched_getaffinity(0))


class AnywhereKind(FakeKind):
    restep_anywhere = True


def test_restep_anywhere_for_kinds_that_ask():
    session = FakeSession(last_step(STOP / 2), DATA)
    data, retries = pool._run(session, AnywhereKind(), point())
    assert retries == 1 and session.analyses == ["tran 1e-11", "tran 5e-12"]


def test_restep_anywhere_only_on_timestep_failures():
    session = FakeSession(SimulationError("fake deck", (), "singular matrix"), DATA)
    with pytest.raises(SimulationError, match="singular matrix"):
        pool._run(session, AnywhereKind(), point())


# CACHED OR RUN

@pytest.fixture
def thread_pool(monkeypatch):
    # run_all's calls on one thread of this process, where the fake engine lives
    monkeypatch.setattr(pool, "_pool", lambda count, build, note: ThreadPoolExecutor(1))


def points(count):
    return [point(stop=index * STOP) for index in range(1, count + 1)]


def test_result_marked_cached_or_run(fake_engine, tmp_path):
    build = tmp_path / "build"
    assert [entry["cached"] for entry in pool.run_job(job([point()]), build=build)] == [False]
    assert [entry["cached"] for entry in pool.run_job(job([point()]), build=build)] == [True]
    assert "cached" not in json.loads(only_entry(build).read_text())["figures"]


def test_cached_rerun_reports_no_runs(fake_engine, thread_pool, tmp_path):
    fake_engine.outcomes[:] = [DATA] * 3
    pool.run_job(job(), build=tmp_path / "build")
    said = []
    first, second = Tally("first", 3, said.append), Tally("second", 3, said.append)
    pool.run_all([job(points(3))], done=first)
    results = pool.run_all([job(points(3))], done=second)
    assert (first.cached, first.ran, first.transients) == (0, 3, 3)
    assert (second.cached, second.ran, second.transients) == (3, 0, 0)
    assert second.counts() == "3 from the cache, 0 run, 0 transients"
    assert [entry["cached"] for entry in results[0]] == [True] * 3
    assert len(fake_engine.analyses) == 3


def test_run_all_keeps_point_order(fake_engine, thread_pool, tmp_path):
    fake_engine.outcomes[:] = [{"time": DATA["time"], "out": np.array([0.0, value])} for value in (1.0, 2.0, 3.0)]
    pool.run_job(job(), build=tmp_path / "build")
    finished = []
    results = pool.run_all([job(points(2)), job(points(3)[2:])], done=finished.append)
    assert [[entry["value"] for entry in figures] for figures in results] == [[1.0, 2.0], [3.0]]
    assert len(finished) == 3


class HeldPool:
    """Futures that never start, but for the first, which fails."""

    def __init__(self):
        self.futures = []

    def submit(self, call):
        future = Future()
        if not self.futures:
            future.set_exception(SimulationError("fake deck", call, "singular matrix"))
        self.futures.append(future)
        return future


def test_failure_cancels_the_calls_not_started():
    held = HeldPool()
    with pytest.raises(SimulationError, match="singular matrix"):
        pool._gather(held, list(range(5)))
    assert [future.cancelled() for future in held.futures] == [False] + [True] * 4


# PROGRESS

@pytest.mark.parametrize("total, lines_at", [(3, [1, 2]), (10, list(range(1, 10))), (20, list(range(2, 20, 2))),
                                             (1, [])])
def test_progress_at_each_tenth(total, lines_at):
    # the caller's pass line stands for the last tenth
    said = []
    tally = Tally("pass 1", total, said.append)
    at = []
    for done in range(1, total + 1):
        tally({"cached": False, "transients": 2})
        at += [done] * (len(said) - len(at))
    assert at == lines_at
    assert said == [f"pass 1: {done} of {total} points done, 0 from the cache, {done} run, {2 * done} transients"
                    for done in lines_at]


def test_progress_counts_cache_and_runs():
    said = []
    tally = Tally("pass 2", 4, said.append)
    for result in ({"cached": True, "transients": 5}, {"cached": False, "transients": 2},
                   {"cached": False, "error": "singular matrix"}, {"cached": True, "transients": 7}):
        tally(result)
    assert (tally.done, tally.cached, tally.ran, tally.transients) == (4, 2, 2, 2)
    assert said[0] == "pass 2: 1 of 4 points done, 1 from the cache, 0 run, 0 transients"


# POOLS

def alive(pid):
    """A process that still runs; a killed worker can stay a zombie under an init that is slow to reap."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state not in ("Z", "X")


def default_interrupt():
    # A shell without job control starts a command run with & with SIGINT ignored, and Python then
    # installs no KeyboardInterrupt handler, so the program gets the disposition a foreground shell gives.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def small_pool(*args, wait=True):
    command = [sys.executable, str(ROOT / "tests" / "cases" / "small_pool.py"), *map(str, args)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT), NADIR_JOBS="2")
    if not wait:
        return subprocess.Popen(command, env=environment, stderr=subprocess.DEVNULL, start_new_session=True,
                                preexec_fn=default_interrupt)
    return subprocess.run(command, env=environment, capture_output=True, text=True, check=True).stdout.split()


def stop_small_pool(tmp_path, stop, what):
    """Starts a pool of two waiting workers in a program of its own, stops the program with
    stop(program) and expects both workers gone."""
    folder = tmp_path / "pids"
    folder.mkdir()
    parent = small_pool("orphan", tmp_path / "build", folder, wait=False)
    pids = []
    try:
        for _ in range(300):
            pids = [int(path.stem) for path in folder.glob("*.pid")]
            if len(pids) == 2 or parent.poll() is not None:
                break
            time.sleep(0.1)
        assert len(pids) == 2, "the pool did not start two workers"
        stop(parent)
        for _ in range(100):
            if not any(alive(pid) for pid in pids):
                break
            time.sleep(0.1)
        assert not any(alive(pid) for pid in pids), f"workers {pids} outlived {what}"
    finally:
        if parent.poll() is None:
            parent.kill()
            parent.wait()
        for pid in pids:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


def test_workers_end_with_their_parent(tmp_path):
    def kill(parent):
        parent.send_signal(signal.SIGKILL)
        parent.wait()

    stop_small_pool(tmp_path, kill, "their parent")


def test_interrupt_stops_the_workers(tmp_path):
    # Ctrl-C reaches the whole process group; the workers ignore it and the parent stops them
    def interrupt(parent):
        os.killpg(parent.pid, signal.SIGINT)
        assert parent.wait(timeout=60) != 0

    stop_small_pool(tmp_path, interrupt, "an interrupted build")


def worker_pid(task):
    return os.getpid()


def test_pool_started_off_the_main_thread(tmp_path, monkeypatch):
    # the dispatcher thread starts the workers and outlives the thread that asked for them
    monkeypatch.setenv("NADIR_JOBS", "2")
    answers = []
    thread = threading.Thread(target=lambda: answers.extend(pool.run_calls(worker_pid, [()] * 4, tmp_path / "build")),
                              name="side")
    thread.start()
    thread.join()
    assert len(answers) == 4 and len(set(answers)) <= 2 and os.getpid() not in answers


def where(task):
    return task, Path.cwd().name, (Path.cwd() / ".spiceinit").is_file()


def test_second_pool_reuses_run_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("NADIR_JOBS", "2")
    build = tmp_path / "build"
    first = pool.run_calls(where, list(range(4)), build)
    folders = sorted(path.name for path in (build / "run").iterdir())
    second = pool.run_calls(where, list(range(4)), build)
    assert folders == ["w0", "w1"]
    assert sorted(path.name for path in (build / "run").iterdir()) == folders
    for results in (first, second):
        assert [task for task, _, _ in results] == [0, 1, 2, 3]
        assert all(folder in folders and spiceinit for _, folder, spiceinit in results)


# LOGS

def log_texts(build, name):
    return {path.parent.name: path.read_text() for path in sorted((build / "run").glob(f"w*/{name}.log"))}


def test_logs_named_after_the_label(tmp_path):
    build = tmp_path / "build"
    paths = small_pool("log", build, "cell-typ_1p2V_3p3V_25C-sg13g2_IOPadIn", "first", "second")
    assert {Path(path).name for path in paths} == {"cell-typ_1p2V_3p3V_25C-sg13g2_IOPadIn.log"}
    texts = log_texts(build, "cell-typ_1p2V_3p3V_25C-sg13g2_IOPadIn")
    # one program's second pool appends to the log its first pool began
    assert "".join(texts.values()).count("first") == 2 and "".join(texts.values()).count("second") == 2


def test_same_label_starts_its_log_afresh(tmp_path):
    build = tmp_path / "build"
    small_pool("log", build, "fresh", "first")
    small_pool("log", build, "fresh", "second")
    texts = "".join(log_texts(build, "fresh").values())
    assert "first" not in texts and texts.count("second") == 2


def test_other_label_leaves_the_log_alone(tmp_path):
    build = tmp_path / "build"
    small_pool("log", build, "fresh", "first")
    small_pool("log", build, "kit_tables", "second")
    assert "".join(log_texts(build, "fresh").values()).count("first") == 2
    assert "".join(log_texts(build, "kit_tables").values()).count("second") == 2


@pytest.mark.parametrize("label", ["", "../cell", "a/b", ".hidden", "cell A", None])
def test_label_not_a_file_name(label):
    with pytest.raises(ConfigError, match="is not a plain file name"):
        pool.set_label(label)


@pytest.mark.parametrize("argv, name", [(["/x/nadir_load/limits/fresh.py"], "fresh"),
                                        (["/x/site-packages/pytest/__main__.py"], "pytest"),
                                        (["scripts/step_convergence.py"], "step_convergence")])
def test_program_name(monkeypatch, argv, name):
    monkeypatch.setattr(sys, "argv", argv)
    assert pool.program_name() == name


def test_in_process_runs_use_one_folder(fake_engine, tmp_path):
    build = tmp_path / "build"
    pool.run_job(job([point()]), build=build)
    assert [path.name for path in (build / "run").iterdir()] == [pool.LOCAL]
    assert pool._worker["log"] == build / "run" / pool.LOCAL / f"{pool.label()}.log"


# KEYS ON CONTENT

def test_copied_build_hits_the_cache(fake_engine, tmp_path, monkeypatch):
    one, two = tmp_path / "one", tmp_path / "two"
    (one / "build" / "netlist").mkdir(parents=True)
    (one / "build" / "netlist" / "cell.sp").write_text("r1 a b 1k\n")

    def deck(checkout):
        return f"* fake\n.include {checkout}/build/netlist/cell.sp\n.end\n"

    monkeypatch.setattr(cache, "CHECKOUT", one)
    first = pool.run_job(replace(job([point()]), deck=deck(one)), build=one / "build")
    shutil.copytree(one, two)
    monkeypatch.setattr(cache, "CHECKOUT", two)
    again = pool.run_job(replace(job([point()]), deck=deck(two)), build=two / "build")
    assert [entry["cached"] for entry in first + again] == [False, True]
    assert again[0]["entry"] == first[0]["entry"]
    assert len(fake_engine.analyses) == 1


def test_included_files_read_once_per_worker(fake_engine, tmp_path, monkeypatch):
    calls = []
    read = pool.included_files
    monkeypatch.setattr(pool, "included_files", lambda deck, folder: calls.append(deck) or read(deck, folder))
    fake_engine.outcomes[:] = [DATA] * 4
    for each in points(3):
        pool.run_job(job([each]), build=tmp_path / "build")
    assert len(calls) == 1
    pool.run_job(replace(job([point()]), deck="* another\n.end\n"), build=tmp_path / "build")
    assert len(calls) == 2
