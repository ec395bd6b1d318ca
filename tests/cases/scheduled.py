import os
import signal
from pathlib import Path

import numpy as np

from nadir_load.engine import executor, pool
from nadir_load.engine.pool import Job, Point


# CALLS OF MADE-UP ARCS

def settle(slot, folder):
    os.chdir(folder)


def append(task):
    path, text = task
    with open(path, "a") as file:
        file.write(f"{text}\n")
    return text


def quick(task):
    return task


def wait_for(task):
    """Waits for another flow's file by a count of polls, never by a clock; says whether it came."""
    marker, polls = task
    for _ in range(polls):
        if Path(marker).exists():
            return "seen"
        os.sched_yield()
        Path(marker).parent.joinpath(".poll").touch()
    return "not seen"


def make(marker):
    Path(marker).write_text("")
    return "made"


# WORKER DEATHS

def die_once(marker):
    if not Path(marker).exists():
        Path(marker).write_text("")
        executor.note({"point": "first try"})
        os.kill(os.getpid(), signal.SIGKILL)
    return os.getpid()


def die_always(label):
    executor.note({"point": label})
    os.kill(os.getpid(), signal.SIGKILL)


# POINTS THAT REACH THE CACHE

class FakeSession:
    version = "ngspice-test"

    def __init__(self):
        self.loaded = None

    def load(self, name, deck):
        self.loaded = (name, deck)

    def run(self, alters, analysis, vectors, abscissa="time", end=None):
        value = float(alters[0].split()[-1])
        return {"time": np.array([0.0, 1e-9]), "out": np.array([0.0, value])}


class FakeKind:
    sources = ()
    settings = {}

    def vectors(self, point):
        return ["out"]

    def measure(self, data, point):
        return {"value": float(data["out"][-1])}


def fake_engine():
    if not isinstance(pool._worker.get("session"), FakeSession):
        pool._worker["session"] = FakeSession()
        pool._worker["session_log"] = pool._worker["log"]
        pool.kind_object = lambda name: FakeKind()


def fake_job(values):
    points = [Point(label=(value,), alters=(f"alter value {value}",), analysis="tran 1e-11 1e-9", stop=1e-9,
                    max_step=1e-11) for value in values]
    return Job(name="fake deck", kind="fake", deck="* fake\n.end\n", points=points)


def fake_points(values):
    fake_engine()
    return [figures["value"] for figures in pool.run_job(fake_job(values))]


def fake_points_die_once(task):
    """Runs its points, and on the first try dies after them, so the rerun finds them cached."""
    values, marker = task
    answer = fake_points(values)
    if not Path(marker).exists():
        Path(marker).write_text("")
        os.kill(os.getpid(), signal.SIGKILL)
    return answer


def load_and_pid(task):
    executor.note({"load": True})
    return os.getpid()


def never_starts(slot, folder):
    os._exit(4)
