"""CPU time of the direct reference per judged point against the nominal transient, and its node values
against those of an earlier build.

Two steps, both with LITHE_WORKERS set as wanted:

    cd <clone with a finished build of nand3_1> && PYTHONPATH=$PWD python studies/direct_reference_cost.py capture points.json
    cd <any folder> && PYTHONPATH=<checkout to measure> python <this file> measure points.json

The first runs the flow from that build's cache up to the first round of the direct reference and keeps
its judged points, their nominal results, the surrogate's turning arcs and the build's own node values.
The second runs the nominal transients of the kit grid (before and after) and the direct reference at
those points afresh, in folders of their own under /tmp, CPU time counted as the flow counts a stage's.
Output on 3 workers (`taskset -c 3,4,5`, LITHE_WORKERS=3), the points captured from the CI build at 48f483b:

    measured 48f483b with uncommitted changes with 3 workers, against 48f483b, clean
    nominal transient (kit grid, waveforms kept): 1.271 and 1.301 CPU-s a point
    direct reference: 873 CPU-s (311 s wall) at 221 judged points, runs {'reference_first': 221, 'reference_second': 220}
    per judged point 3.95 CPU-s, 3.07 nominal transients
    largest change of 13404 node values: 0.133 ps, a_rise_b1c1 delay at z = -2, 23.1 ps, 146.49 fF
    largest change of 13404 node values: 0.202 of the bound, a_rise_b1c1 delay at z = -1, 15.2 ps, 44.86 fF
"""
import json
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def source(folder) -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=folder).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           cwd=folder).stdout.strip()
    return (head or "no commit") + (" with uncommitted changes" if dirty else ", clean")


class Captured(Exception):
    pass


def capture(flow, path: Path):
    from lithe_sigma.stages import common
    real, found = flow.direct_reference, {}

    def first_round(ctx, points, base, nodes, turning):
        direct = real(ctx, points, base, nodes, turning)[0]
        found.update(points=[list(p) for p in points], nodes=nodes,
                     base=[{key: list(v) for key, v in base[p].items()} for p in points],
                     turning=[sorted(turning.get(p, ())) for p in points],
                     direct=[{key: {n: [[z, t] for z, t in by_z.items()] for n, by_z in by_n.items()}
                              for key, by_n in direct[p].items()} for p in points])
        raise Captured
    flow.direct_reference = first_round
    try:
        flow.characterise(common.context("nand3_1"))
    except Captured:
        pass
    path.write_text(json.dumps({"source": source(Path(flow.__file__).parent), **found}))
    print(f"{len(found['points'])} judged points from {source(Path(flow.__file__).parent)}")


def nominal_cpu(flow, cache, ctx) -> float:
    grid = [(s, c) for s in ctx.index_1 for c in ctx.index_2]
    with tempfile.TemporaryDirectory() as where:
        cache.BUILD = Path(where)
        start = common._cpu()
        common.measure_points(ctx, "nominal", grid, waves=True)
        return (common._cpu() - start) / len(grid)


def measure(flow, path: Path):
    from lithe_sigma.stages import common
    from lithe_sigma.stages import direct as direct_stage
    from lithe_sigma import check
    from lithe_sigma.spice import cache, pool
    found = json.loads(path.read_text())
    points = [tuple(p) for p in found["points"]]
    base = {p: {key: tuple(v) for key, v in b.items()} for p, b in zip(points, found["base"])}
    turning = {p: set(keys) for p, keys in zip(points, found["turning"])}
    ctx = common.context("nand3_1")

    nominal = [nominal_cpu(flow, cache, ctx)]
    with tempfile.TemporaryDirectory() as where:
        cache.BUILD = Path(where)
        start, wall = common._cpu(), time.time()
        direct = direct_stage.direct_reference(ctx, points, base, found["nodes"], turning)[0]
        spent, wall = common._cpu() - start, time.time() - wall
        runs = {stage: len(json.loads(f.read_text())["runs"]) for stage in ("reference_first", "reference_second")
                for f in (Path(where) / "cache" / stage).glob("*/inputs.json")}
    nominal.append(nominal_cpu(flow, cache, ctx))

    # node values against the captured build's
    worst_s, worst_share, compared = (0.0, None), (0.0, None), 0
    for p, before in zip(points, found["direct"]):
        for key, by_n in before.items():
            for n, pairs in by_n.items():
                old = dict(pairs)
                for z, t in old.items():
                    now = direct[p][key][int(n)].get(z)
                    if z == 0.0 or now is None:
                        continue
                    compared += 1
                    moved = abs(now - t)
                    share = moved / check.allowed(t - old[0.0])
                    worst_s = max(worst_s, (moved, (p, key, int(n), z)), key=lambda x: x[0])
                    worst_share = max(worst_share, (share, (p, key, int(n), z)), key=lambda x: x[0])

    per_point, per_nominal = spent / len(points), sum(nominal) / len(nominal)
    print(f"measured {source(Path(flow.__file__).parent)} with {pool.workers()} workers, against {found['source']}")
    print(f"nominal transient (kit grid, waveforms kept): {nominal[0]:.3f} and {nominal[1]:.3f} CPU-s a point")
    print(f"direct reference: {spent:.0f} CPU-s ({wall:.0f} s wall) at {len(points)} judged points, runs {runs}")
    print(f"per judged point {per_point:.2f} CPU-s, {per_point / per_nominal:.2f} nominal transients")
    for label, (value, (p, key, n, z)) in (("ps", (worst_s[0] * 1e12, worst_s[1])), ("of the bound", worst_share)):
        print(f"largest change of {compared} node values: {value:.3f} {label}, {key} {('delay', 'transition')[n]} "
              f"at z = {z:+g}, {p[0] * 1e12:.1f} ps, {p[1] * 1e15:.2f} fF")


def main():
    from lithe_sigma import flow
    step, path = sys.argv[1], Path(sys.argv[2])
    {"capture": capture, "measure": measure}[step](flow, path)


if __name__ == "__main__":
    main()
