"""`lithe-sigma` (python3 -m lithe_sigma): characterise, judge and write one sample.

    lithe-sigma run   [--cell nand3_1] [--flavour std] [--corner tt_025C_1v80]   every stage, Liberty, results
                      [--nominal-only]                                            nominal tables only (a fault's build)
    lithe-sigma check [--cell ...]                                               the sigma gate on the written Liberty
    lithe-sigma pending [--write]                                                the miss: rows the last run measured
    lithe-sigma report                                                           reports/<cell>-<flavour>-<corner>.md
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import check as gate
from . import pending as pending_list
from .spice import cache

LIB_DIR = cache.BUILD / "lib"
RESULTS = cache.BUILD / "results"
PENDING = Path("signoff/pending")
MISS_HEADER = "# miss: rows below are written by `python3 -m lithe_sigma pending --write` from the last run"


def _sample(args) -> str:
    return f"{args.cell}-{args.flavour}-{args.corner}"


def miss_key(cell, related, kind, flavour, corner) -> str:
    return f"miss:{cell}/{related}.{kind}/{flavour}/{corner}"


def run(args) -> int:
    from . import flow
    from .liberty.write import write_liberty

    t0 = time.time()
    if args.nominal_only:
        result = flow.nominal_only(args.cell, args.flavour, args.corner)
        lib = flow.build_library(result, set())
        LIB_DIR.mkdir(parents=True, exist_ok=True)
        path = write_liberty(lib, LIB_DIR / f"{lib.name}.lib")
        stale = RESULTS / f"{_sample(args)}.json"
        if stale.exists():
            stale.unlink()   # no results of a sigma run stand beside a nominal-only Liberty
        print(f"wrote {path} (nominal tables only, no sigma: --nominal-only)")
        return 0
    result = flow.characterise(args.cell, args.flavour, args.corner)
    ctx = result["ctx"]
    arcs = {a.key: a for a in ctx.arcs}
    written, misses = set(), []
    for (key, kind), v in sorted(result["verdicts"].items()):
        if v.passed:
            written.add((key, kind))
        else:
            w = v.worst
            misses.append({"key": miss_key(args.cell, arcs[key].related, kind, args.flavour, args.corner),
                           "arc": key, "kind": kind, "failing": len(v.failing), "points": v.points,
                           "worst_rel": w.rel, "worst_ps": w.error * 1e12, "at_slew_ps": w.slew * 1e12,
                           "at_load_ff": w.load * 1e15, "predicted_ps": w.predicted * 1e12,
                           "reference_ps": w.reference * 1e12, "median_rel": v.median_rel})
    for (key, kind), lost in sorted(result["unavailable"].items()):
        s0, c0, why = lost[0]
        misses.append({"key": miss_key(args.cell, arcs[key].related, kind, args.flavour, args.corner),
                       "arc": key, "kind": kind, "unavailable": len(lost),
                       "reason": f"the surrogate could not be evaluated at {len(lost)} grid points "
                                 f"(first at {s0 * 1e12:.1f} ps, {c0 * 1e15:.2f} fF: {why})"})
    lib = flow.build_library(result, written)
    LIB_DIR.mkdir(parents=True, exist_ok=True)
    path = write_liberty(lib, LIB_DIR / f"{lib.name}.lib")
    RESULTS.mkdir(parents=True, exist_ok=True)
    summary = flow.summary(result, written, misses, path)
    summary["wall_s"] = round(time.time() - t0, 1)
    out = RESULTS / f"{_sample(args)}.json"
    out.write_text(json.dumps(summary, indent=1, default=float))
    print(f"wrote {path} ({len(written)} of {len(result['verdicts'])} sigma tables met the gate) and {out}")
    for m in misses:
        print(f"  {m['key']}: {_miss_text(m)}")
    return 0


def _miss_text(m) -> str:
    if "reason" in m:
        return m["reason"] + "; left out of the Liberty"
    return (f"measured: {m['failing']} of {m['points']} unseen points miss 5 % / 0.2 ps; worst "
            f"{100 * m['worst_rel']:+.1f} % ({m['predicted_ps']:.3f} ps against finite differences {m['reference_ps']:.3f} ps "
            f"at slew {m['at_slew_ps']:.1f} ps, load {m['at_load_ff']:.2f} fF); median |error| {100 * m['median_rel']:.1f} %; "
            f"left out of the Liberty")


def _results(args) -> Path:
    path = RESULTS / f"{_sample(args)}.json"
    if not path.exists():
        raise SystemExit(f"{args.command}: no results at {path}: run `python3 -m lithe_sigma run` first")
    return path


def _load_summary(args) -> dict:
    return json.loads(_results(args).read_text())


def check(args) -> int:
    """The gate on what was written: every ocv_sigma table in the Liberty, read back, against sigma_FD
    at every unseen point; and every measured miss listed in signoff/pending."""
    from .liberty.read import sigma_tables
    from .liberty.table import interpolate

    summary = _load_summary(args)
    lib = Path(summary["liberty"])
    tables = sigma_tables(lib, summary["cell_name"])
    rows = []
    for ref in summary["fd_reference"]:
        key = (ref["related"], ref["kind"])
        if key not in tables:
            continue
        t = tables[key]
        predicted = interpolate(t, ref["slew_s"] * 1e9, ref["load_f"] * 1e12) * 1e-9
        rows.append(gate.Row(ref["arc"], ref["kind"], ref["slew_s"], ref["load_f"], predicted, ref["sigma_fd_s"]))
    written = {(r["related"], r["kind"]) for r in summary["fd_reference"]} & set(tables)
    if set(tables) - written:
        print(f"check: FAIL: sigma tables with no finite-difference reference: {sorted(set(tables) - written)}")
        return 1
    failed = 0
    if rows:
        for (arc, kind), v in sorted(gate.judge(rows).items()):
            w = v.worst
            state = "pass" if v.passed else "FAIL"
            failed += not v.passed
            print(f"check: {state} {arc} {kind}: {v.points} unseen points, worst {100 * w.rel:+.2f} % "
                  f"({w.predicted * 1e12:.3f} ps against {w.reference * 1e12:.3f} ps at {w.slew * 1e12:.1f} ps, "
                  f"{w.load * 1e15:.2f} fF), median |error| {100 * v.median_rel:.2f} %")
    else:
        print("check: the Liberty holds no ocv_sigma table: nothing written to judge")
    listed = {row.key for row in pending_list.read(PENDING)}
    for m in summary["misses"]:
        if m["key"] not in listed:
            print(f"check: FAIL: {m['key']} missed the gate and is not listed in {PENDING}")
            failed += 1
    stale = {k for k in listed if k.startswith("miss:") and k.endswith(f"/{args.flavour}/{args.corner}")
             and k.split("/")[0] == f"miss:{args.cell}"} - {m["key"] for m in summary["misses"]}
    for k in sorted(stale):
        print(f"check: FAIL: {k} is listed in {PENDING} but the run met the gate there")
        failed += 1
    print(f"check: {'FAIL' if failed else 'pass'} ({failed} failing)")
    return 1 if failed else 0


def pending(args) -> int:
    summary = _load_summary(args)
    rows = [f"{m['key']}  {_miss_text(m)}" for m in summary["misses"]]
    if not args.write:
        print("\n".join(rows))
        return 0
    text = PENDING.read_text() if PENDING.exists() else ""
    prefix = f"/{args.flavour}/{args.corner}"
    kept = [l for l in text.splitlines()
            if not (l.startswith(f"miss:{args.cell}/") and l.split()[0].endswith(prefix)) and l != MISS_HEADER]
    while kept and not kept[-1].strip():
        kept.pop()
    PENDING.write_text("\n".join(kept + ["", MISS_HEADER] + rows) + "\n")
    print(f"wrote {len(rows)} miss rows to {PENDING}")
    return 0


def report(args) -> int:
    from .report import markdown
    short = args.corner.split("_")[0]
    out = Path(args.out) if args.out else Path("reports") / f"{args.cell}-{args.flavour}-{short}.md"
    markdown.write(_results(args), cache.BUILD / "signoff" / f"hd-{args.flavour}" / "report.json", out, args.command_line,
                   Path(args.ci_log) if args.ci_log else None)
    print(f"wrote {out}")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="lithe-sigma", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="command", required=True)
    for name in ("run", "check", "pending", "report"):
        s = sub.add_parser(name)
        s.add_argument("--cell", default="nand3_1")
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
    return {"run": run, "check": check, "pending": pending, "report": report}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
