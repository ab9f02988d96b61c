from __future__ import annotations

import concurrent.futures as cf
import multiprocessing as mp
import os
from pathlib import Path

from . import cache

# Measured peaks (maximum resident size, nand3_1 at tt): an arcs-deck worker 304 MB; a sensitivity worker
# after the three heaviest index points 303 MB, of which 228 MB are the mapped solve tables and libraries
# that every worker shares (an uncommitted probe with the solve of 0ad0ecb); an AC capacitance table
# build 361 MB. Twice the largest as each worker's share of the free memory.
PEAK_WORKER_BYTES = 725e6
# points per task, so that progress is reported often enough and a deck load stays a small share
POINTS_PER_TASK = 8
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


def workers() -> int:
    """min(cores this process may use, free memory / PEAK_WORKER_BYTES), or LITHE_WORKERS if set."""
    if "LITHE_WORKERS" in os.environ:
        text = os.environ["LITHE_WORKERS"]
        if not text.isdigit() or int(text) < 1:
            raise ValueError(f"LITHE_WORKERS={text!r} is not a positive whole number")
        return int(text)
    cores = len(os.sched_getaffinity(0))
    free = os.sysconf("SC_AVPHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    return max(1, min(cores, int(free // PEAK_WORKER_BYTES)))


def executor(n: int | None = None) -> cf.Executor:
    # libngspice grows with every deck it loads and holds one circuit, so each task gets a fresh process.
    # libngspice is built with OpenMP and numpy with a threaded BLAS; their idle threads spin on a
    # loaded machine, so every worker starts with one thread of each.
    os.environ.update({name: "1" for name in THREAD_VARIABLES})
    return cf.ProcessPoolExecutor(max_workers=n or workers(), mp_context=mp.get_context("spawn"),
                                  max_tasks_per_child=1)


def _run_folder() -> Path:
    folder = (cache.BUILD / "run" / f"w{os.getpid()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    return folder


def measure_task(bench, runs, save=None):
    """Load the bench's deck once and measure every (index, (slew, load, lengths[, first stop])) in `runs`. With `save`,
    each run's waveforms go to <save>/<index>.npz for the sensitivity stage."""
    _run_folder()
    import numpy as np
    from .ngspice import NgSpice
    ng = NgSpice.get()
    ng.load(bench.deck())
    out = []
    for index, run in runs:
        s, c, lengths = run[:3]
        out.append(bench.measure(ng, s, c, lengths, first=run[3] if len(run) > 3 else None))
        if save is not None:
            tmp = Path(save) / f".{index}.{os.getpid()}.npz"
            np.savez(tmp, **bench.waveforms(ng))
            tmp.replace(Path(save) / f"{index}.npz")
    return out


def decks_task(benches: dict, runs):
    """Measure every (index, (deck, slew, load, first stop)) of `runs` on benches[deck], loading a deck only
    when the run before it was on another."""
    _run_folder()
    from .ngspice import NgSpice
    ng = NgSpice.get()
    loaded, out = None, []
    for _index, (deck, s, c, first) in runs:
        if deck != loaded:
            ng.load(benches[deck].deck())
            loaded = deck
        out.append(benches[deck].measure(ng, s, c, first=first))
    return out


def items_task(function, items, *args):
    """function(item, *args) for each item, in one worker."""
    _run_folder()
    return [function(item, *args) for item in items]


def call_task(function, *args):
    """Run function(*args) in its own run folder (device sweeps and other one-deck tasks)."""
    _run_folder()
    return function(*args)


def chunks(items: list, n: int, contiguous: bool = False) -> list:
    n = max(1, min(n, len(items)))
    if contiguous:
        edges = [len(items) * k // n for k in range(n + 1)]
        return [items[a:b] for a, b in zip(edges, edges[1:])]
    return [items[i::n] for i in range(n)]


def measure(bench, runs: list, pool: cf.Executor | None = None, n: int | None = None, save=None, report=None) -> list:
    """Results of bench.measure for every run, in order, spread over the pool's workers; report(done,
    total) is called as tasks finish. With `save`, a folder, every run's waveforms are kept there."""
    return spread(lambda part: (measure_task, bench, part, save), list(enumerate(runs)), pool, n, report)


def measure_decks(benches: list, runs: list, pool: cf.Executor | None = None, n: int | None = None, report=None) -> list:
    """Results of benches[deck].measure for every (deck, slew, load, first stop), in order. Each task takes
    a run of neighbouring items, so that runs sorted by deck load few decks."""
    def task(part):
        return decks_task, {deck: benches[deck] for deck in {run[0] for _index, run in part}}, part
    return spread(task, list(enumerate(runs)), pool, n, report, contiguous=True)


def spread(task, items: list, pool: cf.Executor | None = None, n: int | None = None, report=None,
           per_task: int = POINTS_PER_TASK, contiguous: bool = False) -> list:
    """Results of task(part) -> (function, *args) over chunks of at most `per_task` items, neighbouring ones
    with `contiguous`, one result per item, in order."""
    n = n or workers()
    parts = chunks(list(range(len(items))), max(n, -(-len(items) // per_task)), contiguous)
    own = pool is None
    pool = pool or executor(n)
    try:
        futures = {pool.submit(*task([items[i] for i in part])): part for part in parts}
        out = [None] * len(items)
        done = 0
        for future in cf.as_completed(futures):
            part = futures[future]
            for i, result in zip(part, future.result()):
                out[i] = result
            done += len(part)
            if report:
                report(done, len(items))
        return out
    finally:
        if own:
            pool.shutdown(cancel_futures=True)
