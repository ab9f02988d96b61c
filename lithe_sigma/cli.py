from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import pending as pending_list
from .spice import cache

LIB_DIR = cache.BUILD / "lib"
RESULTS = cache.BUILD / "results"
PENDING = Path("signoff/pending")
MISS_HEADER = "# miss: rows below are written by `python3 -m lithe_sigma pending --write` from the last run"
DEFAULT_CELLS = ["nand3_1"]


class UsageError(Exception):
    """Bad input from the command line or the kit: one line, exit 2."""


def _sample(cell, flavour, corner) -> str:
    return f"{cell}-{flavour}-{corner}"


def miss_key(cell, related, kind, flavour, corner) -> str:
    return f"miss:{cell}/{related}.{kind}/{flavour}/{corner}"


def _write_json(path: Path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    tmp.write_text(json.dumps(value, indent=1, default=float))
    os.replace(tmp, path)


def _misses(result, cell, flavour, corner) -> tuple:
    arcs = {a.key: a for a in result["ctx"].arcs}
    written, misses = set(), []
    mc = result.get("verdicts_mc") or {}
    rows = {(r["arc"], r["kind"], r["slew_s"], r["load_f"]): r for r in result["montecarlo"]["rows"]}
    for (key, kind), v in sorted(result["verdicts"].items()):
        m = mc.get((key, kind))
        if m is None:
            raise RuntimeError(f"{key} {kind} has no Monte Carlo verdict")
        if v.passed and m.passed:
            written.add((key, kind))
            continue
        miss = {"key": miss_key(cell, arcs[key].related, kind, flavour, corner), "arc": key, "kind": kind}
        if not v.passed:
            w = v.worst
            miss.update({"failing": len(v.failing), "points": v.points,
                         "worst_rel": w.rel, "worst_ps": w.error * 1e12, "at_slew_ps": w.slew * 1e12,
                         "at_load_ff": w.load * 1e15, "predicted_ps": w.predicted * 1e12,
                         "reference_ps": w.reference * 1e12, "median_rel": v.median_rel})
        if not m.passed:
            w = m.worst
            r = rows[(key, kind, w.slew, w.load)]
            miss["montecarlo"] = {"failing": len(m.failing), "points": m.points, "worst_rel": w.rel,
                                  "worst_ps": w.error * 1e12, "at_slew_ps": w.slew * 1e12, "at_load_ff": w.load * 1e15,
                                  "predicted_ps": w.predicted * 1e12, "reference_ps": w.reference * 1e12,
                                  "low_ps": r["low_s"] * 1e12, "high_ps": r["high_s"] * 1e12}
        misses.append(miss)
    for (key, kind), lost in sorted(result["unavailable"].items()):
        s0, c0, why = lost[0]
        misses.append({"key": miss_key(cell, arcs[key].related, kind, flavour, corner),
                       "arc": key, "kind": kind, "unavailable": len(lost),
                       "reason": f"the surrogate could not be evaluated at {len(lost)} grid points "
                                 f"(first at {s0 * 1e12:.1f} ps, {c0 * 1e15:.2f} fF: {why})"})
    return written, misses


def run(args) -> int:
    from . import flow
    from .stages import common, library
    from .stages import summary as summary_mod

    common.check_request(args.cell, args.flavour, args.corner)
    contexts = {cell: common.context(cell, args.flavour, args.corner) for cell in args.cell}
    source = summary_mod.source_state()
    for cell in args.cell:
        t0 = time.time()
        out = RESULTS / f"{_sample(cell, args.flavour, args.corner)}.json"
        if args.nominal_only:
            result = flow.nominal_only(contexts[cell])
            _write_json(out, summary_mod.nominal_summary(result, source))
            print(f"{cell}: nominal tables only, no sigma (--nominal-only); results {out}")
            continue
        result = flow.characterise(contexts[cell])
        written, misses = _misses(result, cell, args.flavour, args.corner)
        summary = summary_mod.summary(result, written, misses, source)
        summary["wall_s"] = round(time.time() - t0, 1)
        _write_json(out, summary)
        print(f"{cell}: {len(written)} of {len(result['verdicts'])} sigma tables met the gate; results {out}")
        for m in misses:
            print(f"  {m['key']}: {_miss_text(m)}")
    path = library.write_library(args.flavour, args.corner, RESULTS, LIB_DIR)
    held = list(library.results_for(args.flavour, args.corner, RESULTS))
    print(f"wrote {path} with {len(held)} cells ({', '.join(held)})")
    return 0


def _miss_text(m) -> str:
    if "reason" in m:
        return m["reason"] + "; left out of the Liberty"
    parts = []
    if "failing" in m:
        parts.append(f"measured: {m['failing']} of {m['points']} points on and between the grid miss 5 % / 0.2 ps; worst "
                     f"{100 * m['worst_rel']:+.1f} % ({m['predicted_ps']:.3f} ps against the direct reference "
                     f"{m['reference_ps']:.3f} ps at slew {m['at_slew_ps']:.1f} ps, load {m['at_load_ff']:.2f} fF); "
                     f"median |error| {100 * m['median_rel']:.1f} %")
    if "montecarlo" in m:
        c = m["montecarlo"]
        parts.append(f"measured: {c['failing']} of {c['points']} check points miss 10 % / 0.5 ps against the Monte Carlo; "
                     f"worst {100 * c['worst_rel']:+.1f} % ({c['predicted_ps']:.3f} ps against {c['reference_ps']:.3f} ps, "
                     f"95 % interval {c['low_ps']:.3f} to {c['high_ps']:.3f} ps, at slew {c['at_slew_ps']:.1f} ps, "
                     f"load {c['at_load_ff']:.2f} fF)")
    if not parts:
        raise ValueError(f"{m['key']}: a miss with no measured figure")
    return "; ".join(parts) + "; left out of the Liberty"


def _results(cell, flavour, corner) -> Path:
    path = RESULTS / f"{_sample(cell, flavour, corner)}.json"
    if not path.exists():
        raise UsageError(f"no results for {cell} ({flavour}, {corner}) at {path}: run `python3 -m lithe_sigma run "
                         f"--cell {cell}` first")
    return path


def _cells(args) -> list:
    """The cells named, or every cell with results for the flavour and corner."""
    if args.cell:
        return args.cell
    from .stages.library import results_for
    found = list(results_for(args.flavour, args.corner, RESULTS))
    if not found:
        raise UsageError(f"no results for {args.flavour} at {args.corner} in {RESULTS}: run `python3 -m lithe_sigma run` first")
    return found


def check(args) -> int:
    failed = sum(check_cell(cell, args.flavour, args.corner) for cell in _cells(args))
    print(f"check: {'FAIL' if failed else 'pass'} ({failed} failing)")
    return 1 if failed else 0


def check_cell(cell, flavour, corner) -> int:
    """The gate on what was written for one cell: the ocv_sigma tables the run says it wrote, read
    back from the Liberty in the library's own units, against the direct reference's early and late
    sigma at every grid point and every cell's log-midpoint; every measured miss listed in
    signoff/pending. Returns the number of failures."""
    from . import check as gate
    from .kit.header import HeaderError, read_header
    from .liberty.read import sigma_tables
    from .liberty.table import interpolate

    summary = json.loads(_results(cell, flavour, corner).read_text())
    where = f"check: {cell}"
    if summary.get("nominal_only"):
        print(f"{where}: FAIL: the results are of a nominal-only build, which has no sigma to judge")
        return 1
    lib = LIB_DIR / summary["liberty"]
    try:
        units = read_header(lib)
        tables = sigma_tables(lib, summary["cell_name"])
    except (HeaderError, ValueError, OSError) as error:
        print(f"{where}: FAIL: {lib} cannot be read: {error}")
        return 1
    per_ns, per_pf = units.to_seconds(1.0), units.to_farads(1.0)
    expected = {tuple(t) for t in summary["written_tables"]}
    failed = 0
    for key in sorted(expected - set(tables)):
        print(f"{where}: FAIL: the run wrote {key[1]} of pin {key[0]} but {lib} does not hold it")
        failed += 1
    for key in sorted(set(tables) - expected):
        print(f"{where}: FAIL: {lib} holds {key[1]} of pin {key[0]}, which the run did not write")
        failed += 1
    rows = []
    for ref in summary["references"]:
        key = (ref["related"], ref["kind"])
        if key not in tables or key not in expected:
            continue
        t = tables[key]
        predicted = interpolate(t, ref["slew_s"] / per_ns, ref["load_f"] / per_pf) * per_ns
        rows.append(gate.Row(ref["arc"], ref["kind"], ref["slew_s"], ref["load_f"], predicted, ref["sigma_reference_s"]))
    seen: dict = {}
    for ref in summary["references"]:
        seen.setdefault((ref["related"], ref["kind"]), set()).add(gate.at(ref["slew_s"], ref["load_f"]))
    for key in sorted(expected - set(seen)):
        print(f"{where}: FAIL: {key[1]} of pin {key[0]} was written with no direct reference")
        failed += 1
    try:
        points = gate.judged_points(summary["index_1_s"], summary["index_2_f"])
    except (KeyError, TypeError, ValueError) as error:
        print(f"{where}: FAIL: the results name no grid whose points and midpoints were judged ({error!r})")
        return failed + 1
    failed += _count_points(where, expected & set(seen), seen, points, "grid points and midpoints", "direct reference")
    if rows:
        for (arc, kind), v in sorted(gate.judge(rows).items()):
            w = v.worst
            failed += not v.passed
            print(f"{where}: {'pass' if v.passed else 'FAIL'} {arc} {kind}: {v.points} points on and between the grid, worst "
                  f"{100 * w.rel:+.2f} % ({w.predicted * 1e12:.3f} ps against {w.reference * 1e12:.3f} ps at "
                  f"{w.slew * 1e12:.1f} ps, {w.load * 1e15:.2f} fF), median |error| {100 * v.median_rel:.2f} %")
    else:
        print(f"{where}: the run wrote no ocv_sigma table; every table it measured is a miss row")
    failed += check_montecarlo(where, summary, tables, expected, per_ns, per_pf)
    listed = {row.key for row in pending_list.read(PENDING)}
    for m in summary["misses"]:
        if m["key"] not in listed:
            print(f"{where}: FAIL: {m['key']} missed the gate and is not listed in {PENDING}")
            failed += 1
    stale = {k for k in listed if k.startswith(f"miss:{cell}/") and k.endswith(f"/{flavour}/{corner}")} \
        - {m["key"] for m in summary["misses"]}
    for k in sorted(stale):
        print(f"{where}: FAIL: {k} is listed in {PENDING} but the run met the gate there")
        failed += 1
    return failed


def _count_points(where, keys, seen: dict, points: set, what: str, judge: str) -> int:
    """A failure for each table of `keys` that `judge` left out at any of `points`."""
    failed = 0
    for key in sorted(keys):
        missing = sorted(points - seen.get(key, set()), key=lambda p: (float(p[0]), float(p[1])))
        if missing:
            s, c = (float(x) for x in missing[0])
            print(f"{where}: FAIL: {key[1]} of pin {key[0]} was judged by the {judge} at {len(points) - len(missing)} "
                  f"of the {len(points)} {what} the results name; the first missing is {s * 1e12:.2f} ps, {c * 1e15:.3f} fF")
            failed += 1
    return failed


def check_montecarlo(where, summary, tables, expected, per_ns, per_pf) -> int:
    """Each written table read back at the Monte Carlo's check points against the early or late sigma of
    the draws the run recorded, within 10 % or 0.5 ps. Returns the number of failures."""
    from . import check as gate
    from .liberty.table import interpolate

    mc = summary.get("montecarlo")
    if not isinstance(mc, dict) or not isinstance(mc.get("rows"), list):
        print(f"{where}: FAIL: the results hold no Monte Carlo rows; rerun `python3 -m lithe_sigma run`")
        return 1
    try:
        estimates = gate.montecarlo_estimates(mc)
        points = {gate.at(s, c) for s, c in mc["check_points"]}
        if not points:
            raise ValueError("no check point")
    except (KeyError, TypeError, ValueError) as error:
        print(f"{where}: FAIL: the Monte Carlo record cannot be read ({error!r}); rerun `python3 -m lithe_sigma run`")
        return 1
    failed, rows, seen = 0, [], {}
    for r in mc["rows"]:
        key = (r["related"], r["kind"])
        if key not in expected or key not in tables:
            continue
        name = "transition" if r["kind"].split(".")[0].endswith("_transition") else "delay"
        est = estimates.get((r["arc"], gate.at(r["slew_s"], r["load_f"]), name))
        if est is None:
            print(f"{where}: FAIL: {r['kind']} of pin {key[0]} has a Monte Carlo row at {r['slew_s'] * 1e12:.2f} ps, "
                  f"{r['load_f'] * 1e15:.3f} fF with no draws of {r['arc']} recorded there")
            failed += 1
            continue
        reference = getattr(est, r["kind"].rsplit(".", 1)[1])
        if abs(reference - r["mc_s"]) > 1e-9 * abs(reference):
            print(f"{where}: FAIL: the run recorded {r['mc_s'] * 1e12:.4f} ps for {r['kind']} of pin {key[0]} at "
                  f"{r['slew_s'] * 1e12:.2f} ps, {r['load_f'] * 1e15:.3f} fF, but its draws give {reference * 1e12:.4f} ps")
            failed += 1
        seen.setdefault(key, set()).add(gate.at(r["slew_s"], r["load_f"]))
        predicted = interpolate(tables[key], r["slew_s"] / per_ns, r["load_f"] / per_pf) * per_ns
        rows.append(gate.Row(r["arc"], r["kind"], r["slew_s"], r["load_f"], predicted, reference, gate.MC_PCT, gate.MC_ABS_S))
    for key in sorted(expected - set(seen)):
        print(f"{where}: FAIL: {key[1]} of pin {key[0]} was written with no Monte Carlo reference")
        failed += 1
    failed += _count_points(where, expected & set(seen), seen, points, "check points", "Monte Carlo")
    for (arc, kind), v in sorted(gate.judge(rows).items()) if rows else ():
        w = v.worst
        failed += not v.passed
        print(f"{where}: {'pass' if v.passed else 'FAIL'} {arc} {kind}: {v.points} Monte Carlo check points, worst "
              f"{100 * w.rel:+.2f} % ({w.predicted * 1e12:.3f} ps against {w.reference * 1e12:.3f} ps at "
              f"{w.slew * 1e12:.1f} ps, {w.load * 1e15:.2f} fF), bound {gate.MC_PCT:g} % or {gate.MC_ABS_S * 1e12:g} ps")
    return failed


def pending(args) -> int:
    rows = []
    cells = _cells(args)
    for cell in cells:
        summary = json.loads(_results(cell, args.flavour, args.corner).read_text())
        source = summary.get("source") or {}
        if not source.get("commit"):
            raise UsageError(f"the results of {cell} name no commit; rerun `python3 -m lithe_sigma run --cell {cell}`")
        run = f"`python3 -m lithe_sigma run --cell {cell}` at {source['commit'][:7]}" \
            + ("" if source.get("clean") else " with uncommitted changes")
        rows += [f"{m['key']}  {_miss_text(m)}. From {run}." for m in summary.get("misses", [])]
    if not args.write:
        print("\n".join(rows))
        return 0
    text = PENDING.read_text() if PENDING.exists() else ""
    suffix = f"/{args.flavour}/{args.corner}"
    kept = [line for line in text.splitlines() if line != MISS_HEADER and not (
        any(line.startswith(f"miss:{cell}/") for cell in cells) and line.split()[0].endswith(suffix))]
    while kept and not kept[-1].strip():
        kept.pop()
    PENDING.write_text("\n".join(kept + ["", MISS_HEADER] + rows) + "\n")
    print(f"wrote {len(rows)} miss rows to {PENDING}")
    return 0


def report(args) -> int:
    from .report import markdown
    cell = _cells(args)[0] if not args.cell else args.cell[0]
    short = args.corner.split("_")[0]
    out = Path(args.out) if args.out else Path("reports") / f"{cell}-{args.flavour}-{short}.md"
    markdown.write(_results(cell, args.flavour, args.corner), cache.BUILD / "signoff" / f"hd-{args.flavour}" / "report.json",
                   out, args.command_line, Path(args.ci_log) if args.ci_log else None)
    print(f"wrote {out}, {out.with_suffix('')}-direct.png and {out.with_suffix('')}-montecarlo.png")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="lithe-sigma", description="LVF sigma tables for sky130_fd_sc_hd cells from ngspice runs")
    sub = p.add_subparsers(dest="command", required=True)
    helps = {"run": "characterise cells and write the flavour and corner's Liberty from every cell characterised",
             "check": "the sigma gate on the written Liberty, and the miss rows of signoff/pending",
             "pending": "the miss rows the last run measured (--write puts them in signoff/pending)",
             "report": "reports/<cell>-<flavour>-<corner>.md from a run's results"}
    for name, text in helps.items():
        s = sub.add_parser(name, help=text)
        s.add_argument("--cell", action="append", help="a sky130_fd_sc_hd cell by its short name; give it again "
                       f"for more cells (run: default {' '.join(DEFAULT_CELLS)}; others: every cell with results)")
        s.add_argument("--flavour", default="std")
        s.add_argument("--corner", default="tt_025C_1v80")
        if name == "pending":
            s.add_argument("--write", action="store_true")
        if name == "run":
            s.add_argument("--nominal-only", action="store_true",
                           help="nominal tables only, no device tables, references or sigma (a fault's build)")
        if name == "report":
            s.add_argument("--command-line", default="make main",
                           help="the command whose results the report shows (it is named in the report)")
            s.add_argument("--ci-log", help="a .ci/run log of the same run, whose CPU time per step the report quotes")
            s.add_argument("--out", help="the report's path (default reports/<cell>-<flavour>-<corner>.md)")
    args = p.parse_args(argv)
    if args.command == "run" and not args.cell:
        args.cell = list(DEFAULT_CELLS)
    from .stages.common import InputError
    from .kit.header import HeaderError
    try:
        return {"run": run, "check": check, "pending": pending, "report": report}[args.command](args)
    except (UsageError, InputError) as error:
        print(f"lithe-sigma {args.command}: {error}", file=sys.stderr)
        return 2
    except HeaderError as error:
        print(f"lithe-sigma {args.command}: the kit's Liberty cannot be read ({error}); expected the shipped "
              f"sky130_fd_sc_hd Liberty under PDK_ROOT", file=sys.stderr)
        return 2
    except pending_list.PendingError as error:
        print(f"lithe-sigma {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
