"""Worker processes, one ngspice each, one run folder each, one thread each (architecture 3.1, 9).

libngspice holds one circuit per process and grows with every new deck it loads, so each task is one
deck in a fresh process (max_tasks_per_child=1): it loads the deck once and runs its list of
parameter sets. The runner takes any concurrent.futures.Executor; the default is a local process
pool with min(cores, free memory / measured peak per worker) workers.
"""
from __future__ import annotations

import concurrent.futures as cf
import multiprocessing as mp
import os
from pathlib import Path

from . import cache

# Measured peaks (maximum resident size, nand3_1 at tt): an arcs-deck worker with the device tables and
# the trajectory surrogate at the slowest index point 304 MB; an AC capacitance table build 361 MB.
# Twice the larger as each worker's share of the free memory.
PEAK_WORKER_BYTES = 725e6


def workers() -> int:
    """min(cores this process may use, free memory / PEAK_WORKER_BYTES), or LITHE_WORKERS if set."""
    if "LITHE_WORKERS" in os.environ:
        return max(1, int(os.environ["LITHE_WORKERS"]))
    cores = len(os.sched_getaffinity(0))
    free = os.sysconf("SC_AVPHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    return max(1, min(cores, int(free // PEAK_WORKER_BYTES)))


def executor(n: int | None = None) -> cf.Executor:
    return cf.ProcessPoolExecutor(max_workers=n or workers(), mp_context=mp.get_context("spawn"),
                                  max_tasks_per_child=1)


def _run_folder() -> Path:
    folder = (cache.BUILD / "run" / f"w{os.getpid()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    return folder


def measure_task(bench, runs, tables=None):
    """Load the bench's deck once and measure every (slew, load, lengths) in `runs`. With device
    `tables`, each arc's result gains the trajectory surrogate's d delay/d delta and d transition/d delta
    from the same transient (surrogate/trajectory.py)."""
    _run_folder()
    from .ngspice import NgSpice
    ng = NgSpice.get()
    ng.load(bench.deck())
    out = []
    for s, c, lengths in runs:
        r = bench.measure(ng, s, c, lengths)
        if tables is not None:
            from ..surrogate import trajectory
            try:
                slopes = trajectory.point_slopes(ng, bench, c, tables)
                r = {k: tuple(v) + tuple(slopes[k]) for k, v in r.items()}
            except trajectory.TrajectoryError as e:   # no slope at this point, and the reason
                r = {k: tuple(v) + (None, None, str(e)) for k, v in r.items()}
        out.append(r)
    return out


def call_task(function, *args):
    """Run function(*args) in its own run folder (device sweeps and other one-deck tasks)."""
    _run_folder()
    return function(*args)


def chunks(items: list, n: int) -> list:
    n = max(1, min(n, len(items)))
    return [items[i::n] for i in range(n)]


def measure(bench, runs: list, pool: cf.Executor | None = None, n: int | None = None, tables=None) -> list:
    """Results of bench.measure for every run, in order, spread over the pool's workers."""
    n = n or workers()
    index = list(range(len(runs)))
    parts = chunks(index, n)
    own = pool is None
    pool = pool or executor(n)
    try:
        futures = [pool.submit(measure_task, bench, [runs[i] for i in part], tables) for part in parts]
        out = [None] * len(runs)
        for part, future in zip(parts, futures):
            for i, result in zip(part, future.result()):
                out[i] = result
        return out
    finally:
        if own:
            pool.shutdown()
