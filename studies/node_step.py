"""The figures of NODE_STEPS and NODE_MAX_STEP in lithe_sigma/cell/bench.py: how far a difference
T(z) - T(0) of the nodes deck moves with its maximum step, nand3_1 at tt, every arc at z = -2, -1, 0, +1, +2.

Run as `.venv/bin/python studies/node_step.py` from the project folder, LITHE_WORKERS workers. Over the kit
grid, edge / N against edge / 2N for N = 40 and 80, and into 22 to 146 fF, edge / 80 alone and capped at
10 ps against a 1.25 ps step. A move is taken as a share of the gate's bound on the finer run's
difference. Output, 12 minutes on 3 workers:

    source 48f483b with uncommitted changes, 3 workers
    kit grid, edge / 40 against edge / 80: largest move 0.37 of the bound (282.3 ps, 56.84 fF)
    kit grid, edge / 80 against edge / 160: largest move 0.15 of the bound (122.5 ps, 146.49 fF)
    22 to 146 fF, edge / 80 alone against 1.25 ps: largest move 0.33 of the bound (35.0 ps, 91.25 fF)
    22 to 146 fF, edge / 80 up to 10 ps against 1.25 ps: largest move 0.17 of the bound (10.0 ps, 35.41 fF)
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

ZS = (-2.0, -1.0, 0.0, 1.0, 2.0)
HEAVY_SLEWS = (10e-12, 35e-12, 122.5e-12, 650.7e-12, 1500e-12)
HEAVY_LOADS = (22.06e-15, 35.41e-15, 56.84e-15, 91.25e-15, 146.49e-15)


def source():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           cwd=ROOT).stdout.strip()
    return (head or "no commit") + (" with uncommitted changes" if dirty else ", clean")


def steps_task(bench, jobs):
    """{step: {DUT: (delay, transition)}} at each (slew, load, steps) of `jobs`."""
    from lithe_sigma.spice import pool
    from lithe_sigma.spice.ngspice import NgSpice
    pool._run_folder()
    ng = NgSpice.get()
    ng.load(bench.deck())
    out = []
    for slew, load, steps in jobs:
        unrefined = float(bench.tran(slew, load).split()[1])
        found, stop = {}, None
        for step in steps:
            r = bench.measure(ng, slew, load, refine=unrefined / step, first=stop)
            stop = bench.last_stop
            found[step] = {key: v[:2] for key, v in r.items()}
        out.append(found)
    return out


def moved(coarse, fine, keys):
    from lithe_sigma.cell import reference
    return max(reference.step_share({z: coarse[f"{key}@{z:+g}"][n] for z in ZS}, {z: fine[f"{key}@{z:+g}"][n] for z in ZS})
               for key in keys for n in (0, 1))


def main():
    from lithe_sigma.stages import common, direct
    from lithe_sigma.cell import bench as bench_mod
    from lithe_sigma.spice import pool

    ctx = common.context("nand3_1")
    bench = direct.nodes_bench(ctx, ctx.arcs, ZS)
    keys = [a.key for a in ctx.arcs]
    edge = bench._edge

    grid = [(s, c) for s in ctx.index_1 for c in ctx.index_2]
    jobs = [(s, c, [edge(c, s) / n for n in (40, 80, 160)]) for s, c in grid]
    heavy = [(s, c) for s in HEAVY_SLEWS for c in HEAVY_LOADS]
    jobs += [(s, c, [edge(c, s) / 80, min(edge(c, s) / 80, 10e-12), 1.25e-12]) for s, c in heavy]
    found = pool.spread(lambda part: (steps_task, bench, part), jobs)

    print(f"source {source()}, {pool.workers()} workers")
    for n, (coarse, fine) in ((40, (0, 1)), (80, (1, 2))):
        worst = max((moved(r[job[2][coarse]], r[job[2][fine]], keys), job[:2]) for job, r in zip(jobs[:len(grid)], found))
        print(f"kit grid, edge / {n} against edge / {2 * n}: largest move {worst[0]:.2f} of the bound "
              f"({worst[1][0] * 1e12:.1f} ps, {worst[1][1] * 1e15:.2f} fF)")
    for label, k in (("edge / 80 alone", 0), (f"edge / 80 up to {bench_mod.NODE_MAX_STEP * 1e12:g} ps", 1)):
        worst = max((moved(r[job[2][k]], r[job[2][2]], keys), job[:2]) for job, r in zip(jobs[len(grid):], found[len(grid):]))
        print(f"22 to 146 fF, {label} against 1.25 ps: largest move {worst[0]:.2f} of the bound "
              f"({worst[1][0] * 1e12:.1f} ps, {worst[1][1] * 1e15:.2f} fF)")


if __name__ == "__main__":
    main()
