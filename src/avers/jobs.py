import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, as_completed

from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn


def default_workers() -> int:
    return len(os.sched_getaffinity(0))


def run_all(tasks: list[tuple[str, object, tuple]], workers: int, label: str, plain: bool = False,
            cached=lambda value: False) -> dict:
    """Run (name, function, args) tasks in a process pool; returns name -> value or the exception raised."""
    results = {}
    if not tasks:
        return results
    context = multiprocessing.get_context("fork")
    progress = Progress(TextColumn("{task.description}"), BarColumn(), MofNCompleteColumn(),
                        TextColumn("{task.fields[note]}"), TimeElapsedColumn(), disable=plain)
    with progress, ProcessPoolExecutor(max_workers=max(1, workers), mp_context=context) as pool:
        bar = progress.add_task(label, total=len(tasks), note="")
        futures = {pool.submit(function, *args): name for name, function, args in tasks}
        done = hits = 0
        for future in as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
                hits += bool(cached(results[name]))
            except Exception as error:
                results[name] = error
            done += 1
            note = f"{len(tasks) - done} left, {hits} from cache"
            progress.update(bar, advance=1, note=note)
            if plain:
                # No terminal, so a plain line a job keeps a CI log readable
                print(f"{label}: {name} {'failed' if isinstance(results[name], Exception) else 'done'}, {note}",
                      flush=True)
    return results
