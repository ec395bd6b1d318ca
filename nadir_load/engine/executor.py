import multiprocessing
import signal
import threading
import time
from concurrent.futures import Executor, Future
from multiprocessing.connection import wait

# libngspice loads a deck more slowly with every deck it has loaded, even with remcirc
# between them (0.65 s over the first 20 loads, 7.2 s over loads 101 to 120, measured on
# the sg13g2_IOPadOut4mA arc and pin capacitance decks), so a worker is replaced after
# this many loads.
MAX_LOADS = 16


class WorkerDied(RuntimeError):
    pass


class PoolClosed(RuntimeError):
    pass


class Call:
    """One call to run on a worker, function(argument), with what it is for the messages.
    Calls of lower rank go first, but a worker takes a call on the deck it already holds
    from any rank of the best class (the rank's first figure)."""

    def __init__(self, function, argument, what="", rank=0, deck=None):
        self.function, self.argument, self.what, self.deck = function, argument, what, deck
        self.rank = tuple(rank) if isinstance(rank, (tuple, list)) else (rank,)   # compared as tuples

    def __call__(self):
        return self.function(self.argument)


class _Entry:
    def __init__(self, call, future, sequence):
        self.call, self.future, self.sequence = call, future, sequence
        self.deaths = 0
        self.point = None            # the point the worker last said it started


class _Worker:
    def __init__(self, slot, process, connection):
        self.slot, self.process, self.connection = slot, process, connection
        self.gone = False
        self.entry = None
        self.deck = None
        self.loads = 0
        self.began = 0.0


_serving = {}


def note(payload):
    """Send payload to the pool's note() while this worker runs a call; nothing outside a pool."""
    if "connection" in _serving:
        _serving["connection"].send((_serving["number"], "note", payload))


def _serve(connection, initializer, initargs):
    # Ctrl-C goes to the whole process group; the parent alone decides what stops.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    initializer(*initargs)
    _serving["connection"] = connection
    while True:
        try:
            message = connection.recv()
        except EOFError:
            return
        if message is None:
            return
        number, call = message
        _serving["number"] = number
        try:
            answer = (number, "done", call())
        except BaseException as err:
            answer = (number, "failed", err)
        try:
            connection.send(answer)
        except Exception as err:
            connection.send((number, "failed", RuntimeError(f"{type(answer[2]).__name__}: cannot send the "
                                                            f"answer back ({err})")))


class WorkerPool(Executor):
    """Worker processes that one dispatcher thread starts, feeds and replaces.

    A worker that dies while running a call is replaced in the same slot and the call runs
    again, once. Its second death fails the call's future with WorkerDied naming the point
    the worker last reported. initializer(slot, *initargs) sets a worker up. A call may send
    payloads with note() as it runs, and each goes to note(call, payload) in the dispatcher
    thread. A payload {"point": label} names the point in a WorkerDied message and
    {"load": True} counts a deck load towards the worker's retirement.
    """

    def __init__(self, count, initializer, initargs=(), note=None, max_loads=MAX_LOADS):
        if count < 1:
            raise ValueError(f"a pool needs at least one worker, not {count}")
        self._count, self._initializer, self._initargs = count, initializer, tuple(initargs)
        self._note, self._max_loads = note, max_loads
        self._context = multiprocessing.get_context("spawn")
        self._lock = threading.Lock()
        self._queue = {}             # rank -> entries in order of submission
        self._sequence = 0
        self._closing = False
        self._killing = False
        self._wake_read, self._wake_write = self._context.Pipe(duplex=False)
        self.replaced = 0            # workers that died running a call
        self.retired = 0             # workers replaced after MAX_LOADS deck changes
        self.busy_s = 0.0            # worker-seconds spent in calls
        self._thread = threading.Thread(target=self._dispatch, name="dispatcher", daemon=True)
        self._thread.start()

    # SUBMITTING

    def submit(self, function, /, *args, **kwargs):
        call = function if isinstance(function, Call) and not args and not kwargs else \
            Call(_apply, (function, args, kwargs))
        future = Future()
        with self._lock:
            if self._closing:
                raise PoolClosed("the worker pool is shut down")
            self._sequence += 1
            self._queue.setdefault(call.rank, []).append(_Entry(call, future, self._sequence))
        self._wake()
        return future

    def shutdown(self, wait=True, *, cancel_futures=False):
        with self._lock:
            self._closing = True
            if cancel_futures:
                self._drop_queue(None)
        self._wake()
        if wait:
            self._thread.join()

    def kill(self):
        """Stop at once: every worker killed, every call not answered failed."""
        with self._lock:
            self._closing = self._killing = True
        self._wake()
        self._thread.join()

    def _wake(self):
        try:
            self._wake_write.send_bytes(b"x")
        except OSError:
            pass

    # DISPATCHER

    def _spawn(self, slot):
        parent, child = self._context.Pipe()
        process = self._context.Process(target=_serve, name=f"worker-{slot}",
                                        args=(child, self._initializer, (slot,) + self._initargs))
        process.start()
        child.close()
        return _Worker(slot, process, parent)

    def _dispatch(self):
        workers = []
        try:
            self._loop(workers)
        except BaseException as err:
            self._killing = True
            self._fail_all(workers, err)
        finally:
            self._stop(workers)

    def _loop(self, workers):
        while True:
            if self._killing:
                self._fail_all(workers, PoolClosed("the worker pool was stopped"))
                return
            self._assign(workers)
            with self._lock:
                idle = not any(self._queue.values()) and all(worker.entry is None for worker in workers)
                if self._closing and idle:
                    return
            waited = {self._wake_read: None}
            for worker in workers:
                waited[worker.connection] = worker
                waited[worker.process.sentinel] = worker
            for ready in wait(list(waited)):
                if ready is self._wake_read:
                    while self._wake_read.poll():
                        self._wake_read.recv_bytes()
                    continue
                worker = waited[ready]
                if worker.gone or (ready is not worker.connection and ready is not worker.process.sentinel):
                    continue         # replaced earlier in this round
                self._read(workers, worker)

    def _read(self, workers, worker):
        # Answers that arrived before a death are read before the death is handled.
        while True:
            try:
                if not worker.connection.poll():
                    break
                message = worker.connection.recv()
            except (EOFError, OSError):
                break
            self._answer(worker, message)
        if not worker.process.is_alive():
            self._died(workers, worker)

    def _answer(self, worker, message):
        number, state, payload = message
        entry = worker.entry
        if entry is None or number != entry.sequence:
            return
        if state == "note":
            if isinstance(payload, dict) and "point" in payload:
                entry.point = payload["point"]
            if isinstance(payload, dict) and payload.get("load"):
                worker.loads += 1
            if self._note is not None:
                self._note(entry.call, payload)
            return
        worker.entry = None
        self.busy_s += time.monotonic() - worker.began
        if state == "done":
            entry.future.set_result(payload)
        else:
            entry.future.set_exception(payload)
        if worker.loads >= self._max_loads and not self._closing:
            self._retire(worker)

    def _died(self, workers, worker):
        # A new worker starts in the slot when a call waits for one, so a worker that cannot
        # start is not started again and again with nothing to run.
        worker.process.join()
        entry, code = worker.entry, worker.process.exitcode
        worker.connection.close()
        worker.gone = True
        workers.remove(worker)
        if entry is None:
            return
        worker.entry = None
        self.busy_s += time.monotonic() - worker.began
        self.replaced += 1
        where = entry.call.what + (f" at point {entry.point}" if entry.point is not None else "")
        entry.deaths += 1
        if entry.deaths >= 2:
            entry.future.set_exception(WorkerDied(f"{where}: the worker running it died "
                                                  f"{entry.deaths} times (exit code {code})"))
            return
        with self._lock:
            self._queue.setdefault(min(self._queue, default=entry.call.rank), []).insert(0, entry)

    def _retire(self, worker):
        try:
            worker.connection.send(None)
        except OSError:
            pass
        worker.process.join()
        worker.connection.close()
        fresh = self._spawn(worker.slot)
        worker.process, worker.connection = fresh.process, fresh.connection
        worker.deck, worker.loads = None, 0
        self.retired += 1

    def _assign(self, workers):
        # Workers start as calls wait for them, up to the count, so a small pass starts few.
        with self._lock:
            waiting = sum(len(entries) for entries in self._queue.values())
        idle = sum(worker.entry is None for worker in workers)
        used = {worker.slot for worker in workers}
        for slot in [slot for slot in range(self._count) if slot not in used][:max(waiting - idle, 0)]:
            workers.append(self._spawn(slot))
        for worker in workers:
            if worker.entry is not None:
                continue
            entry = self._take(worker)
            if entry is None:
                return
            if entry.call.deck is not None:
                worker.deck = entry.call.deck
            worker.entry, worker.began = entry, time.monotonic()
            try:
                worker.connection.send((entry.sequence, entry.call))
            except Exception as err:
                worker.entry = None
                entry.future.set_exception(RuntimeError(f"{entry.call.what}: cannot send the call to a worker "
                                                        f"({type(err).__name__}: {err})"))

    def _take(self, worker):
        """A call on the worker's own deck from the best class of rank (the rank's first
        figure), the first such in rank order; else the first call of the best rank."""
        with self._lock:
            while True:
                ranks = sorted(rank for rank, entries in self._queue.items() if entries)
                if not ranks:
                    return None
                found = None
                if worker.deck is not None:
                    for rank in [rank for rank in ranks if rank[0] == ranks[0][0]]:
                        entries = self._queue[rank]
                        index = next((number for number, entry in enumerate(entries)
                                      if entry.call.deck == worker.deck), None)
                        if index is not None:
                            found = entries.pop(index)
                            break
                entry = found or self._queue[ranks[0]].pop(0)
                if entry.deaths or entry.future.set_running_or_notify_cancel():
                    return entry

    def _drop_queue(self, error):
        for entries in self._queue.values():
            for entry in entries:
                if error is None and entry.future.cancel():
                    continue
                if not entry.future.done():
                    if entry.future.running() or entry.future.set_running_or_notify_cancel():
                        entry.future.set_exception(error or PoolClosed("the worker pool was shut down with "
                                                                       "this call queued"))
        self._queue.clear()

    def _fail_all(self, workers, error):
        with self._lock:
            self._drop_queue(error)
        for worker in workers:
            if worker.entry is not None and not worker.entry.future.done():
                worker.entry.future.set_exception(error)
                worker.entry = None

    def _stop(self, workers):
        for worker in workers:
            if self._killing:
                worker.process.kill()
            else:
                try:
                    worker.connection.send(None)
                except OSError:
                    worker.process.kill()
        for worker in workers:
            worker.process.join()
            worker.connection.close()
        self._wake_read.close()
        self._wake_write.close()


def _apply(packed):
    function, args, kwargs = packed
    return function(*args, **kwargs)
