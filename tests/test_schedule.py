import json
import os
import shutil
import subprocess
import sys

import pytest

from nadir_load.config import ROOT
from nadir_load.engine import pool, schedule
from nadir_load.engine.executor import Call, WorkerDied, WorkerPool

from conftest import CASES, TYPICAL

sys.path.insert(0, str(CASES))
import scheduled  # noqa: E402

POLLS = 20_000_000       # a bound by count on a wait for another flow's file


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("NADIR_JOBS", "2")
    return tmp_path / "build"


# FLOWS SIDE BY SIDE

@pytest.mark.parametrize("slow_first", [True, False])
def test_neither_flow_waits_for_the_others_pass(build, tmp_path, slow_first):
    # The slow arc's first pass can only end once the quick arc's second pass has run,
    # so a schedule that held either arc until the other's pass ended would never finish it.
    marker = tmp_path / "marker"
    ended = []

    def slow():
        first = pool.run_calls(scheduled.wait_for, [(str(marker), POLLS)], build)
        ended.append("slow pass 1")
        pool.run_calls(scheduled.quick, [1], build)
        ended.append("slow pass 2")
        return first

    def quick():
        pool.run_calls(scheduled.quick, [1, 2, 3], build)
        ended.append("quick pass 1")
        pool.run_calls(scheduled.make, [str(marker)], build)
        ended.append("quick pass 2")
        return "made"

    flows = [("slow", slow), ("quick", quick)]
    outcomes, record = schedule.run_flows(flows if slow_first else flows[::-1], build, 2)
    assert sorted(map(str, outcomes)) == ["['seen']", "made"]
    assert sorted(ended) == ["quick pass 1", "quick pass 2", "slow pass 1", "slow pass 2"]
    assert record["replaced"] == 0


def run_order(tmp_path, calls, rank=schedule.CHAIN, deck=None):
    """The order in which one worker runs calls (name, rank, deck) that queue while a first call
    at rank on deck holds it."""
    log, marker = tmp_path / "order", tmp_path / "marker"
    workers = WorkerPool(1, scheduled.settle, (str(tmp_path),))
    try:
        held = workers.submit(Call(scheduled.wait_for, (str(marker), POLLS), rank=rank, deck=deck))
        futures = [workers.submit(Call(scheduled.append, (str(log), name), rank=queued_rank, deck=queued_deck))
                   for name, queued_rank, queued_deck in calls]
        marker.write_text("")
        assert held.result() == "seen"
        for future in futures:
            future.result()
    finally:
        workers.shutdown()
    return log.read_text().split("\n")[:-1]


def test_chain_goes_ahead_of_bulk(tmp_path):
    calls = [(f"bulk {index}", schedule.BULK, None) for index in range(3)] + [("chain", schedule.CHAIN, None)]
    assert run_order(tmp_path, calls) == ["chain", "bulk 0", "bulk 1", "bulk 2"]


def test_worker_takes_its_own_deck_first(tmp_path):
    calls = [(name, 0, f"deck {name[0]}") for name in ("b 1", "a 1", "b 2", "a 2")]
    assert run_order(tmp_path, calls, 0, "deck a") == ["a 1", "a 2", "b 1", "b 2"]


def test_worker_retired_after_its_loads(tmp_path):
    workers = WorkerPool(1, scheduled.settle, (str(tmp_path),), max_loads=2)
    try:
        pids = [workers.submit(Call(scheduled.load_and_pid, index)).result() for index in range(5)]
    finally:
        workers.shutdown()
    # two loads a worker: calls 1 and 2 on the first, 3 and 4 on the second, 5 on the third
    assert workers.retired == 2 and workers.replaced == 0
    assert pids[0] == pids[1] != pids[2] == pids[3] != pids[4]


def test_small_call_starts_one_worker(tmp_path, monkeypatch):
    monkeypatch.setenv("NADIR_JOBS", "4")
    build = tmp_path / "build"
    assert pool.run_calls(scheduled.quick, [7], build) == [7]
    assert sorted(path.name for path in (build / "run").iterdir()) == ["w0"]


@pytest.mark.parametrize("submitted", [(1, 0), (0, 1)])
def test_first_listed_flow_goes_first(tmp_path, submitted):
    # the bulk passes of two flows queue in either order
    calls = [(f"flow {order}", (schedule.BULK, order), None) for order in submitted for _ in range(2)]
    assert run_order(tmp_path, calls) == ["flow 0", "flow 0", "flow 1", "flow 1"]


def test_calls_carry_the_flow_order(build):
    ranks = []

    def flow():
        with schedule.step("arc pass", schedule.BULK):
            ranks.append(schedule.call(scheduled.quick, 1, "made-up", build).rank)

    schedule.run_flows([("first", lambda: None), ("second", flow)], build, 1)
    assert ranks == [(schedule.BULK, 1)]


def test_together_keeps_the_flow(build):
    seen = []

    def look():
        current = schedule.flow()
        seen.append((current.label, current.step, current.rank, current.order))

    def flow():
        with schedule.step("transition limit"):
            schedule.together([look, look])

    outcomes, _ = schedule.run_flows([("cell-typ-w", lambda: None), ("cell-typ-x", flow)], build, 1)
    assert outcomes == [None, None]
    assert seen == [("cell-typ-x", "transition limit", schedule.CHAIN, 1)] * 2


def test_together_raises_after_all_end(build):
    ended = []

    def fails():
        raise ValueError("first arc")

    def ends():
        ended.append("second arc")
        return 2

    def flow():
        return schedule.together([fails, ends])

    [outcome], _ = schedule.run_flows([("cell", flow)], build, 1)
    assert isinstance(outcome, ValueError) and ended == ["second arc"]


def test_failed_flow_leaves_the_others(build):
    def fails():
        raise SystemExit("a cell that exits")

    outcomes, _ = schedule.run_flows([("a", fails), ("b", lambda: pool.run_calls(scheduled.quick, [5], build))],
                                     build, 2)
    assert isinstance(outcomes[0], SystemExit) and outcomes[1] == [5]


# WORKER DEATHS

def test_dead_worker_replaced_and_call_rerun(build, tmp_path):
    marker = tmp_path / "died"
    outcomes, record = schedule.run_flows(
        [("cell", lambda: pool.run_calls(scheduled.die_once, [str(marker)], build))], build, 2)
    assert marker.exists() and isinstance(outcomes[0][0], int)
    assert record["replaced"] == 1


def test_second_death_names_the_point(build):
    outcomes, record = schedule.run_flows(
        [("cell", lambda: pool.run_calls(scheduled.die_always, ["(0.2, 1.0, 'rise')"], build,
                                         what=lambda task: "made-up arc c2p->pad"))], build, 2)
    [error] = outcomes
    assert isinstance(error, WorkerDied)
    assert str(error).startswith("made-up arc c2p->pad at point (0.2, 1.0, 'rise'): the worker running it "
                                 "died 2 times (exit code -9)")
    assert record["replaced"] == 2


def test_worker_that_cannot_start_fails_its_call(tmp_path):
    workers = WorkerPool(1, scheduled.never_starts, (str(tmp_path),))
    try:
        future = workers.submit(Call(scheduled.quick, 1, what="made-up arc"))
        with pytest.raises(WorkerDied, match="made-up arc: the worker running it died 2 times"):
            future.result()
    finally:
        workers.shutdown()
    assert workers.replaced == 2


# COUNTS

def test_counts_add_up_to_the_cache(build, tmp_path):
    marker = tmp_path / "died"

    def cell_a():
        with schedule.step("arc pass"):
            return pool.run_calls(scheduled.fake_points, [[1.0, 2.0, 3.0], [4.0, 5.0]], build)

    def cell_b():
        with schedule.step("transition limit"):
            first = pool.run_calls(scheduled.fake_points_die_once, [([6.0, 7.0], str(marker))], build)
            return first + pool.run_calls(scheduled.fake_points, [[6.0, 8.0]], build)

    outcomes, record = schedule.run_flows([("cell-a", cell_a), ("cell-b", cell_b)], build, 2)
    assert outcomes == [[[1.0, 2.0, 3.0], [4.0, 5.0]], [[6.0, 7.0], [6.0, 8.0]]]
    entries = [json.loads(path.read_text())["figures"] for path in (build / "cache").rglob("*.json")]
    rows = record["kinds"]
    ran = sum(row["points"] - row["cached"] for row in rows)
    assert record["replaced"] == 1
    assert ran == sum(row["stored"] for row in rows) == len(entries) == 8
    assert sum(row["cached"] for row in rows) == 3          # 6 and 7 on the rerun, then 6 again
    assert sum(row["transients"] for row in rows) == sum(entry["transients"] for entry in entries)
    assert sum(row["analysis_s"] for row in rows) == pytest.approx(sum(entry["analysis_s"] for entry in entries))
    assert {(row["label"], row["step"]) for row in rows} == {("cell-a", "arc pass"), ("cell-b", "transition limit")}
    line = schedule.summary(record)
    assert line.startswith("schedule: 8 points run, 3 from the cache, 8 transients, ")


def test_summary_ratio_by_hand():
    record = {"workers": 8, "wall_s": 1100.0, "kinds": [
        {"points": 10, "cached": 2, "transients": 12, "analysis_s": 5000.0},
        {"points": 4, "cached": 0, "transients": 4, "analysis_s": 3000.0}]}
    assert schedule.summary(record) == ("schedule: 12 points run, 2 from the cache, 16 transients, 8000 s of "
                                        "analysis on 8 workers, 1100 s wall; 1.10 times the analysis time over "
                                        "the workers")


# MAKE

def checkout_copy(folder):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / name, folder / name)
    for name in ("nadir_load", "config", "decks"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def make(folder, *arguments):
    environment = dict(os.environ, NADIR_VENV=os.environ.get("NADIR_VENV", str(ROOT / ".venv")))
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_make_lists_only_stale_cells(tmp_path):
    copy = checkout_copy(tmp_path)
    cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadIn"]
    targets = [f"build/lib/{TYPICAL}/{cell}.lib" for cell in cells]
    listed = copy / "build" / "requests" / "test"

    def requested():
        listed.parent.mkdir(parents=True, exist_ok=True)
        listed.write_text("")
        done = make(copy, "-s", f"REQUEST={listed}", *targets)
        assert done.returncode == 0, done.stderr
        return listed.read_text().split()

    assert requested() == [f"{TYPICAL}/{cell}" for cell in cells]
    for target in targets:
        (copy / target).parent.mkdir(parents=True, exist_ok=True)
        (copy / target).write_text("library (made-up) { }\n")
    assert requested() == []
    (copy / targets[1]).unlink()
    assert requested() == [f"{TYPICAL}/{cells[1]}"]


def test_dry_run_of_lib_builds_nothing(tmp_path):
    copy = checkout_copy(tmp_path)
    done = make(copy, "-n", "lib")
    assert done.returncode == 0, done.stderr
    assert "nadir_load.cli build --from-list build/requests/lib" in done.stdout
    assert not (copy / "build" / "requests").exists() and not (copy / "build" / "lib").exists()


@pytest.mark.parametrize("chain", [False, True])
def test_own_deck_taken_across_flows_of_one_class(tmp_path, chain):
    # a worker holding deck b takes flow 1's bulk call on it before flow 0's, but a chain call
    # on another deck goes before both
    calls = [("bulk flow 0 deck a", (schedule.BULK, 0), "deck a"), ("bulk flow 1 deck b", (schedule.BULK, 1), "deck b")]
    expected = ["bulk flow 1 deck b", "bulk flow 0 deck a"]
    if chain:
        calls.append(("chain flow 1 deck c", (schedule.CHAIN, 1), "deck c"))
        expected = ["chain flow 1 deck c", "bulk flow 0 deck a", "bulk flow 1 deck b"]
    assert run_order(tmp_path, calls, deck="deck b") == expected
