import ctypes
import functools
import multiprocessing
import os
import signal
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

PR_SET_PDEATHSIG = 1
# Looked up once here, because a child between fork and exec must not open libraries
PRCTL = ctypes.CDLL(None, use_errno=True).prctl


class Interrupted(Exception):
    """An interrupt that stopped the queued and running jobs."""

    def __init__(self, finished: int, total: int):
        super().__init__(f"interrupted after {finished} of {total} jobs; the running ones were stopped")
        self.finished = finished
        self.total = total


def default_workers() -> int:
    return len(os.sched_getaffinity(0))


def end_with_parent(parent: int):
    """Have the kernel kill this process when its parent ends, kill -9 included.

    Run in a child before it starts work (a pool worker, or ngspice and Magic through preexec_fn),
    with the parent's pid taken before the fork.
    """
    if PRCTL(PR_SET_PDEATHSIG, int(signal.SIGKILL), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    # The parent may have gone before the request was made
    if os.getppid() != parent:
        os._exit(1)


def child_of_this_process():
    """preexec_fn for a subprocess that must not outlive this process."""
    return functools.partial(end_with_parent, os.getpid())


def _worker_start(parent: int):
    # The parent alone answers an interrupt, so an idle worker prints no traceback
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    end_with_parent(parent)


def _stop_workers(pool: ProcessPoolExecutor):
    pool.shutdown(wait=False, cancel_futures=True)
    for child in multiprocessing.active_children():
        child.kill()
    for child in multiprocessing.active_children():
        child.join()


def run_all(tasks: list[tuple[str, object, tuple]], workers: int, label: str, plain: bool = False,
            cached=lambda value: False, lines=True, more=None) -> dict:
    """Run (name, function, args) tasks in a process pool; returns name -> value or the exception raised.

    Without a terminal a line is printed as each task ends, unless lines is false, or a predicate of the
    task's name that is false for it. more(name, value), when given, is called as each task ends and
    returns further tasks, which join the same pool.

    An interrupt kills the workers, and with them their ngspice runs, and raises Interrupted.
    """
    results = {}
    if not tasks:
        return results
    context = multiprocessing.get_context("fork")
    progress = Progress(TextColumn("{task.description}"), BarColumn(), MofNCompleteColumn(),
                        TextColumn("{task.fields[note]}"), TimeElapsedColumn(), disable=plain)
    workers = max(1, workers if more else min(workers, len(tasks)))
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_worker_start,
                               initargs=(os.getpid(),))
    done, total = 0, len(tasks)
    try:
        with progress:
            bar = progress.add_task(label, total=total, note="")
            waiting = {pool.submit(function, *args): name for name, function, args in tasks}
            hits = 0
            while waiting:
                finished, _ = wait(waiting, return_when=FIRST_COMPLETED)
                for future in finished:
                    name = waiting.pop(future)
                    try:
                        results[name] = future.result()
                        hits += bool(cached(results[name]))
                    except Exception as error:
                        results[name] = error
                    done += 1
                    for extra, function, args in (more(name, results[name]) if more else []):
                        if extra in results or extra in waiting.values():
                            raise ValueError(f"task {extra} is given twice")
                        waiting[pool.submit(function, *args)] = extra
                        total += 1
                    note = f"{total - done} left, {hits} from cache"
                    progress.update(bar, advance=1, total=total, note=note)
                    if plain and (lines(name) if callable(lines) else lines):
                        # No terminal, so a plain line a job keeps a CI log readable
                        print(f"{label}: {name} {'failed' if isinstance(results[name], Exception) else 'done'}, "
                              f"{note}", flush=True)
    except KeyboardInterrupt:
        _stop_workers(pool)
        raise Interrupted(done, total) from None
    except BaseException:
        _stop_workers(pool)
        raise
    pool.shutdown(wait=True)
    return results
