from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

from ..cell.nominal import HALF_BOUND_PCT, HALF_BOUND_S
from ..check import MC_ABS_S, MC_PCT, SIGMA_ABS_S, SIGMA_PCT, within
from ..device.fit import BOUND_SPAN, LOOSE_RATIO
from ..surrogate.anchors import BETA_RANGE, KAPPA_RANGE
from . import histograms

PS, FF = 1e12, 1e15


def source(s: dict) -> str:
    """The commit the run started from, short, and the state of its tree, from the results' own record."""
    where = f"results of {s.get('cell', '?')}, {s.get('flavour', '?')}, {s.get('corner', '?')}"
    if not isinstance(s.get("source"), dict):
        raise ValueError(f"report: the {where} carry no source record, so the commit of that run is unknown; "
                         "rerun `python3 -m lithe_sigma run`")
    commit, clean = s["source"].get("commit"), s["source"].get("clean")
    if not (isinstance(commit, str) and re.fullmatch(r"[0-9a-f]{40}", commit)):
        raise ValueError(f"report: the {where} name no commit of 40 hex digits (source.commit = {commit!r}); "
                         "the run must start inside a git checkout")
    if not isinstance(clean, bool):
        raise ValueError(f"report: the {where} do not say whether the tree was clean (source.clean = {clean!r})")
    return commit[:7] + (", with a clean tree" if clean else ", with uncommitted changes in the tree")


def _flags(entry: dict, what: str) -> dict:
    """{name: ' (at bound)' and/or ' (undetermined)'} from an entry's at_bound and undetermined lists."""
    out = {}
    for field, mark in (("at_bound", "at bound"), ("undetermined", "undetermined")):
        names = entry.get(field)
        if not isinstance(names, (list, tuple)) or not all(isinstance(n, str) for n in names):
            raise ValueError(f"report: {what} has no {field} list (got {names!r})")
        for n in dict.fromkeys(names):
            out[n] = out.get(n, "") + f" ({mark})"
    return out


def ci_times(log: Path) -> list:
    """The `== CPU time per step` block of a .ci/run log, and its verdict line; a log without them fails."""
    lines = Path(log).read_text().splitlines()
    if "== CPU time per step (seconds, children included)" not in lines:
        raise ValueError(f"{log}: no CPU time block")
    start = lines.index("== CPU time per step (seconds, children included)") + 1
    block = []
    for line in lines[start:]:
        block.append(line)
        if line.startswith("CI: "):
            return block
    raise ValueError(f"{log}: the CPU time block has no verdict line")


class Record(dict):
    """A mapping of the results whose missing key fails with the path to it."""

    def __init__(self, data: dict, root: str, path: str = ""):
        super().__init__(data)
        self.root, self.path = root, path

    def _at(self, key) -> str:
        return f"{self.path}.{key}" if self.path else str(key)

    def __getitem__(self, key):
        if key not in self:
            raise ValueError(f"report: the results of {self.root} hold no {self._at(key)}; they come from an older "
                             "run or another format, so rerun `python3 -m lithe_sigma run`")
        return _strict(dict.__getitem__(self, key), self.root, self._at(key))

    def items(self):
        return [(k, self[k]) for k in self.keys()]

    def values(self):
        return [self[k] for k in self.keys()]

    def number(self, key) -> float:
        value = self[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"report: {self._at(key)} in the results of {self.root} is not a number ({value!r})")
        return float(value)

    def optional(self, key) -> float | None:
        """A figure that the results may hold as null, where its run was not made."""
        return None if self[key] is None else self.number(key)

    def record(self, key) -> "Record":
        value = self[key]
        if not isinstance(value, Record):
            raise ValueError(f"report: {self._at(key)} in the results of {self.root} is not a record ({value!r})")
        return value


def _strict(value, root: str, path: str):
    if isinstance(value, dict) and not isinstance(value, Record):
        return Record(value, root, path)
    if isinstance(value, list):
        return [_strict(v, root, f"{path}[{i}]") for i, v in enumerate(value)]
    return value


def _cell(text) -> str:
    return str(text).replace("|", "\\|")


def _ps(seconds: float) -> str:
    return f"{seconds * PS:.3f}"


def _nodes(nodes) -> str:
    return ", ".join(f"{z:+g}" for z in nodes)


NOMINAL_STAGES = ("nominal (kit grid)", "grid refinement", "nominal (added points)")
SIGMA_STAGES = ("device tables", "sensitivity")
SIGMA_REFINEMENT_STAGES = ("nominal (sigma refinement)", "sensitivity (sigma refinement)")
DIRECT_STAGES = ("direct reference",)
DIRECT_REFINEMENT_STAGES = ("direct reference (sigma refinement)",)
MONTECARLO_STAGES = ("monte carlo",)


TRANSIENT_STAGES = ("nominal (kit grid)", "nominal (added points)", "nominal (sigma refinement)")
SOLVE_STAGES = ("sensitivity", "sensitivity (sigma refinement)")
JUDGE_STAGES = DIRECT_STAGES + DIRECT_REFINEMENT_STAGES
SOLVE_BUDGET = 0.5     # nominal transients a point, architecture section 8
JUDGE_BUDGET = 4.0


def point_costs(cpu: dict) -> dict:
    """CPU seconds a point of the nominal transient (the stages that save a point's waveforms), of the
    trajectory solve and of a judged point of the direct reference, each over the points its stages
    record, and the last two as multiples of the first."""
    def per_point(stages):
        seconds, points = 0.0, 0
        for stage in stages:
            if stage not in cpu:
                continue
            entry = cpu[stage]
            value, count = entry.get("cpu_s"), entry.get("points")
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise ValueError(f"report: the results' cpu stage {stage!r} records no point count (points = {count!r})")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise ValueError(f"report: the results' cpu stage {stage!r} has no CPU time (cpu_s = {value!r})")
            seconds, points = seconds + value, points + count
        if points == 0 or seconds <= 0:
            raise ValueError(f"report: the stages {', '.join(stages)} took no points or no CPU time, so the run read "
                             "them from the cache; run from an empty build/")
        return {"cpu_s": seconds, "points": points, "per_point_s": seconds / points}

    nominal, solve, judge = per_point(TRANSIENT_STAGES), per_point(SOLVE_STAGES), per_point(JUDGE_STAGES)
    return {"nominal": nominal, "solve": solve, "judge": judge,
            "solve_ratio": solve["per_point_s"] / nominal["per_point_s"],
            "judge_ratio": judge["per_point_s"] / nominal["per_point_s"]}


def cpu_ratio(cpu: dict, refined: bool) -> dict:
    """R = CPU(sigma) / CPU(nominal tables) and the direct reference's CPU time beside it, from the CPU
    seconds per stage. `refined` says whether the sigma tables' between-point test added grid points,
    whose stages must then be present, and absent otherwise."""
    present = [stage for stage in SIGMA_REFINEMENT_STAGES + DIRECT_REFINEMENT_STAGES if stage in cpu]
    if refined and len(present) != len(SIGMA_REFINEMENT_STAGES + DIRECT_REFINEMENT_STAGES):
        raise ValueError(f"report: the sigma refinement added grid points, yet the results' cpu holds only "
                         f"{present or 'none'} of its stages")
    if not refined and present:
        raise ValueError(f"report: the results' cpu holds {present}, yet the sigma refinement added no grid point")

    def total(stages):
        seconds = 0.0
        for stage in stages:
            entry = cpu[stage] if stage in cpu else None
            if not isinstance(entry, dict):
                raise ValueError(f"report: the results' cpu holds no stage {stage!r}")
            value = entry.get("cpu_s")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise ValueError(f"report: the results' cpu stage {stage!r} has no CPU time (cpu_s = {value!r})")
            seconds += value
        return seconds

    sigma_stages = SIGMA_STAGES + (SIGMA_REFINEMENT_STAGES if refined else ())
    direct_stages = DIRECT_STAGES + (DIRECT_REFINEMENT_STAGES if refined else ())
    nominal = total(NOMINAL_STAGES)
    if nominal <= 0:
        raise ValueError("report: the nominal tables' stages took no CPU time, so the run read them from the cache "
                         "and R cannot be formed; run from an empty build/")
    sigma, direct, montecarlo = total(sigma_stages), total(direct_stages), total(MONTECARLO_STAGES)
    return {"sigma_s": sigma, "nominal_s": nominal, "direct_s": direct, "ratio": sigma / nominal,
            "direct_ratio": direct / nominal, "sigma_stages": sigma_stages, "nominal_stages": NOMINAL_STAGES,
            "direct_stages": direct_stages, "montecarlo_s": montecarlo, "montecarlo_ratio": montecarlo / nominal,
            "montecarlo_stages": MONTECARLO_STAGES}


def first_order(references: list) -> list:
    """Per late table, the ratio of the first-order forward difference to the direct late sigma over the
    points where z = +0.5 ran: [{arc, kind, points, compared, zero, median, least, greatest}]."""
    tables: dict = {}
    for row in references:
        if not row["kind"].endswith(".late"):
            continue
        entry = tables.setdefault((row["arc"], row["kind"]), {"points": 0, "zero": 0, "ratios": []})
        entry["points"] += 1
        forward, reference = row.optional("first_order_s"), row.number("sigma_reference_s")
        if forward is None:
            continue
        if reference == 0:
            entry["zero"] += 1
            continue
        entry["ratios"].append(forward / reference)
    if not tables:
        raise ValueError("report: the results' references hold no late table")
    out = []
    for (arc, kind), entry in tables.items():
        ratios = sorted(entry["ratios"])
        out.append({"arc": arc, "kind": kind, "points": entry["points"], "compared": len(ratios), "zero": entry["zero"],
                    "median": float(np.median(ratios)) if ratios else None,
                    "least": ratios[0] if ratios else None, "greatest": ratios[-1] if ratios else None})
    return out


def _figure(verdict: Record, where: str) -> Record:
    fig = verdict[where]
    if not isinstance(fig, Record):
        raise ValueError(f"report: {verdict['arc']} {verdict['kind']} was judged at no point "
                         f"{'on the grid' if where == 'on' else 'between the grid points'}")
    return fig


def _worst(fig: Record) -> str:
    return (f"{100 * fig.number('worst_rel'):+.1f} % ({fig.number('worst_ps'):+.3f} ps) at "
            f"{fig.number('worst_slew_ps'):.1f} ps, {fig.number('worst_load_ff'):.2f} fF")


def _gate_rows(verdicts: list, written: set) -> list:
    lines = ["| arc | table | grid points, failing | worst on the grid | median | midpoints, failing | worst between points "
             "| median | written |",
             "|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        on, between = _figure(v, "on"), _figure(v, "between")
        if on["points"] + between["points"] != v["points"] or on["failing"] + between["failing"] != v["failing"]:
            raise ValueError(f"report: {v['arc']} {v['kind']} is judged at {v['points']} points ({v['failing']} failing), "
                             f"but its figures on and between the grid points count {on['points']} and "
                             f"{between['points']} ({on['failing']} and {between['failing']} failing)")
        lines.append(f"| {v['arc']} | {v['kind']} | {on['points']}, {on['failing']} | {_worst(on)} | "
                     f"{100 * on.number('median_rel'):.1f} % | {between['points']}, {between['failing']} | {_worst(between)} | "
                     f"{100 * between.number('median_rel'):.1f} % | {'yes' if (v['arc'], v['kind']) in written else 'no'} |")
    return lines


def _written(s: Record, verdicts: list) -> set:
    """The results' written (arc, kind) pairs. Each must have met the direct reference's gate."""
    if not isinstance(s["written"], list):
        raise ValueError(f"report: written in the results is not a list ({s['written']!r})")
    for i, entry in enumerate(s["written"]):
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(x, str) for x in entry)):
            raise ValueError(f"report: written[{i}] of the results is not [arc, kind] ({entry!r})")
    written = {tuple(entry) for entry in s["written"]}
    passed = {(v["arc"], v["kind"]): v["passed"] for v in verdicts}
    for arc, kind in sorted(written):
        if (arc, kind) not in passed:
            raise ValueError(f"report: {arc} {kind} is written but has no verdict of the direct reference")
        if not passed[(arc, kind)]:
            raise ValueError(f"report: {arc} {kind} is written but missed the direct reference's gate")
    return written


def _compact_rows(verdicts: list) -> list:
    lines = ["| arc | table | points | failing | worst error | median abs error |", "|---|---|---|---|---|---|"]
    for v in verdicts:
        lines.append(f"| {v['arc']} | {v['kind']} | {v['points']} | {v['failing']} | {_worst(v)} | "
                     f"{100 * v.number('median_rel'):.1f} % |")
    return lines


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _points(points) -> str:
    named = [f"({slew * PS:.1f} ps, {load * FF:.2f} fF)" for slew, load in points]
    return named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]


def _class_worst(panel: dict) -> str:
    worst = panel["worst"]
    if worst is None:
        return "no written table"
    return (f"{worst['error_pct']:+.1f} % ({worst['error_ps']:+.3f} ps, {worst['share']:.2f} of the bound) at "
            f"{worst['slew_s'] * PS:.1f} ps, {worst['load_f'] * FF:.2f} fF, pin {worst['pin']}")


def _class_count(panel: dict) -> str:
    zero = len(panel["zero_reference"])
    return f"{len(panel['written'])}" + (f" ({zero} with a zero reference)" if zero else "")


def _montecarlo(s: Record, stem: str) -> list:
    mc = s.record("montecarlo")
    samples, strata = mc["samples"], mc["strata"]
    if samples != strata:
        raise ValueError(f"report: the Monte Carlo holds {samples!r} samples in {strata!r} strata, not one in each stratum")
    level = 100 * mc.number("level")
    floor_z = mc.number("floor_z")
    points = mc["check_points"]
    if not points or not all(isinstance(p, list) and len(p) == 2 and all(_finite(x) for x in p) for p in points):
        raise ValueError(f"report: the Monte Carlo's check points are not a list of [slew, load] ({points!r})")
    censored = mc["censored"]
    for c in censored:
        if c.number("z") > floor_z:
            raise ValueError(f"report: the Monte Carlo censored stratum {c['stratum']} at z = {c['z']}, "
                             f"above the floor at z = {floor_z}")
    nominal, fresh = mc.record("nominal_match"), mc.record("fresh")
    if nominal["n"] not in (0, 1):
        raise ValueError(f"report: the Monte Carlo's nominal match names neither delay nor transition (n = {nominal['n']!r})")
    rows = mc["rows"]
    if not rows:
        raise ValueError("report: the Monte Carlo holds no rows")
    if not s["references"]:
        raise ValueError("report: the results hold no direct reference rows")

    out = ["", "## Sigma against the Monte Carlo", "",
           f"The Monte Carlo reference draws {samples} values of z with seed {mc['seed']}, one in each of {strata} "
           "equal-probability strata",
           "of N(0, 1), in shuffled order. In each sample every device of the cell is lengthened together by its one z.",
           f"The check points are {_points(points)}. Each sample is one deck",
           f"with one DUT per arc and check point ({mc['duts']} DUTs, {mc['devices']} devices), run with a maximum step of "
           f"{mc.number('step_s') * PS:g} ps.",
           "The early and late sigma are taken from the samples with the quantile estimator of the tables, and",
           f"{mc['resamples']} stratified bootstrap resamples with seed {mc['bootstrap_seed']} give the {level:g} % interval. "
           "The written method's T(z)",
           "is evaluated on the same draws and goes through the same estimator.", ""]
    if censored:
        high = sum(r["censored_side"] == "high" for r in rows)
        values = ", ".join(f"{c.number('z'):+.2f}" for c in censored)
        if high == len(rows):
            sides = "the long side in every row"
        elif high == 0:
            sides = "the short side in every row"
        else:
            sides = f"the long side in {high} of the {len(rows)} rows and the short side in the other {len(rows) - high}"
        count = "One draw" if len(censored) == 1 else f"{len(censored)} draws"
        out += [f"{count} lay below the cell's floor at z = {floor_z:+.2f} (z = {values}) and "
                f"{'was' if len(censored) == 1 else 'were'} not simulated.",
                "A censored draw counts beyond every simulated T on the side to which T heads toward the floor, which is",
                f"{sides}.", ""]
    else:
        out += [f"No draw lay below the cell's floor at z = {floor_z:+.2f}.", ""]
    out += [f"At z = 0 the Monte Carlo deck matches the arcs deck to a worst relative difference of "
            f"{nominal.number('worst_rel'):.2g}, in the {('delay', 'transition')[nominal['n']]} of {nominal['arc']}",
            f"at {nominal.number('slew_s') * PS:.1f} ps and {nominal.number('load_f') * FF:.2f} fF. Sample "
            f"{fresh['stratum']} (z = {fresh.number('z'):+.2f}) was rendered again as a deck of its own and run",
            "in its own `ngspice -b` process, and its values differ from those of the Monte Carlo run by at most",
            f"{fresh.number('worst_rel'):.2g} relative.", "",
            f"The gate is {MC_PCT:g} % of the Monte Carlo estimate or {MC_ABS_S * PS:g} ps, whichever is larger, on each "
            "early and late table",
            "at each check point. The half-width is half the bootstrap interval over the estimate.", "",
            f"| arc | table | slew ps, load fF | Monte Carlo ps | {level:g} % interval ps | half-width % | table ps | "
            "error % | surrogate on the draws ps | direct ps | verdict | written |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]

    widest: dict = {}
    passed = written = written_passed = 0
    for i, r in enumerate(rows):
        where = f"montecarlo.rows[{i}] ({r['arc']} {r['kind']})"
        arc_class, sigma_type = histograms.table_class(r["kind"], where)
        estimate, low, high, table = r.number("mc_s"), r.number("low_s"), r.number("high_s"), r.number("table_s")
        surrogate, direct = r.optional("surrogate_draws_s"), r.number("direct_s")
        if not low <= high:
            raise ValueError(f"report: the interval of {where} runs from {low!r} down to {high!r}")
        if r["censored_side"] not in (("high", "low") if censored else (None,)):
            raise ValueError(f"report: {where} has censored_side {r['censored_side']!r} with {len(censored)} censored "
                             "draws")
        if r["written"] is not ([r["arc"], r["kind"]] in s["written"]):
            raise ValueError(f"report: {where} is marked written = {r['written']!r}, which the results' written list "
                             "contradicts")
        try:
            verdict = within(table, estimate, MC_PCT, MC_ABS_S)
        except ValueError as error:
            raise ValueError(f"report: {where}: {error}") from None
        if verdict is not r["passed"]:
            raise ValueError(f"report: {where} is marked passed = {r['passed']!r}, but its table value "
                             f"{table * PS:.3f} ps against {estimate * PS:.3f} ps says otherwise")
        passed += verdict
        written += r["written"]
        written_passed += verdict and r["written"]
        if estimate:
            half = 100 * (high - low) / 2 / estimate
            error = f"{100 * (table - estimate) / estimate:+.1f}"
            if (arc_class, sigma_type) not in widest or half > widest[(arc_class, sigma_type)][0]:
                widest[(arc_class, sigma_type)] = (half, r)
            half_text = f"{half:.1f}"
        else:
            half_text = error = "n/a"
        out.append(f"| {r['arc']} | {r['kind']} | {r.number('slew_s') * PS:.1f}, {r.number('load_f') * FF:.2f} | "
                   f"{_ps(estimate)} | {_ps(low)} to {_ps(high)} | {half_text} | {_ps(table)} | {error} | "
                   f"{'no value' if surrogate is None else _ps(surrogate)} | "
                   f"{_ps(direct)} | {'pass' if verdict else 'miss'} | {'yes' if r['written'] else 'no'} |")
    out += ["", f"{passed} of the {len(rows)} rows meet the gate, and {written_passed} of the {written} rows of written "
            "tables do.", ""]

    wide = [(key, widest[key]) for key in ((c, t) for c in histograms.CLASSES for t in histograms.TYPES)
            if key in widest and widest[key][0] > MC_PCT]
    for (arc_class, sigma_type), (half, r) in wide:
        out.append(f"- The bootstrap interval is wider than the bound for {arc_class} {sigma_type}, with a half-width of "
                   f"{half:.2f} % at {r['arc']}, {r.number('slew_s') * PS:.1f} ps and {r.number('load_f') * FF:.2f} fF.")
    if not wide and widest:
        (arc_class, sigma_type), (half, r) = max(widest.items(), key=lambda item: item[1][0])
        out.append(f"No arc class has a bootstrap interval wider than the {MC_PCT:g} % bound. The widest half-width is "
                   f"{half:.2f} %, for {arc_class} {sigma_type} at {r['arc']}, {r.number('slew_s') * PS:.1f} ps and "
                   f"{r.number('load_f') * FF:.2f} fF.")
    elif not wide:
        out.append("No row has a Monte Carlo estimate above zero, so no half-width is given.")

    direct_panels, montecarlo_panels = histograms.classes(s, "direct"), histograms.classes(s, "montecarlo")
    out += ["", "### Error histograms", "",
            "Each panel holds the relative error (table - reference) / reference of one arc class and sigma type.",
            "The written tables are drawn dark and the tables left out light, and the title gives the count of errors",
            "of written tables and the worst of them, the one that uses most of its gate's bound, with its slew, load",
            "and related pin.", "",
            "The first compares the tables with the direct reference at every grid point and grid cell's log-midpoint.",
            "",
            f"![Sigma tables against the direct reference]({stem}-direct.png)", "",
            "The second compares them with the Monte Carlo estimate at its check points.", "",
            f"![Sigma tables against the Monte Carlo]({stem}-montecarlo.png)", "",
            "| arc class | sigma type | errors of written tables, direct | worst | errors of written tables, "
            "Monte Carlo | worst |",
            "|---|---|---|---|---|---|"]
    for arc_class in histograms.CLASSES:
        for sigma_type in histograms.TYPES:
            d, m = direct_panels[(sigma_type, arc_class)], montecarlo_panels[(sigma_type, arc_class)]
            out.append(f"| {arc_class} | {sigma_type} | {_class_count(d)} | {_class_worst(d)} | {_class_count(m)} | "
                       f"{_class_worst(m)} |")
    return out


def render(s: dict, signoff: dict | None, command: str, ci: list | None = None, stem: str | None = None) -> str:
    """The report's text. `stem` names the histogram images beside it (<stem>-direct.png and
    <stem>-montecarlo.png), by default that of the default report path."""
    root = f"{s.get('cell', '?')}, {s.get('flavour', '?')}, {s.get('corner', '?')}"
    commit = source(s)
    s = Record(s, root)
    if not s.get("method"):
        raise ValueError(f"report: the results of {root} do not name the method of the written tables")
    cell, fl, corner = s["cell"], s["flavour"], s["corner"]
    sigma_rel = s.number("sigma_rel")
    fit_flags = {m: _flags(f, f"the fit of {m}") for m, f in s["fits"].items()}
    structure_flags = {k: _flags(v, f"the structure {k}") for k, v in s["structures"].items()}
    out = [f"# {cell} ({fl}, {corner}) nominal and LVF sigma tables",
           "",
           f"{s['cell_name']} is characterised from lithe-sigma's own ngspice runs into nominal NLDM tables and, for every",
           "arc and table, an early and a late ocv_sigma table for a change of every drawn length of the cell together,",
           f"L = L0 (1 + {100 * sigma_rel:g} % z) with z ~ N(0, 1).",
           "",
           f"Generated by `python3 -m lithe_sigma report` from the results of `{command}`, a run that started at",
           f"commit {commit}, on {s['cores']} cores with {s['workers']} workers. Every figure below is from that run",
           "unless it names another.",
           ""]

    # device fits
    out += ["## Device fits", "",
            "| device | W um | K (A/V^alpha) | dL um | alpha | V_t rms mV | I_dsat rms / max % | dV_t/dL at V_DD (V/um) | S(V_DD) 1/um |",
            "|---|---|---|---|---|---|---|---|---|"]
    for m, f in s["fits"].items():
        p, e, flag = f["params"], f["stderr"], fit_flags[m]
        cells = [f"{p[k]:.4g} ± {e[k]:.2g}{flag.get(k, '')}" for k in ("K", "dL", "alpha")]
        out.append(f"| {m} | {f['width']} | " + " | ".join(cells) + f" | {f['vt_rms_mV']:.1f} | "
                   f"{f['idsat_rms_pct']:.1f} / {f['idsat_max_pct']:.1f} | {f['dvt_dl_vdd']:+.3f} | {f['S_per_um']:.3f} |")
    out += ["", "V_t(L, V_DS) parameters with their standard errors:", ""]
    for m, f in s["fits"].items():
        names = [k for k in ("vt_long", "a_h", "lam_h", "a_s", "eta", "lam_s") if k in f["params"]]
        out.append(f"- {m}: " + ", ".join(f"{k} = {f['params'][k]:.4g} ± {f['stderr'][k]:.2g}{fit_flags[m].get(k, '')}"
                                          for k in names))
    out += ["",
            f"A parameter marked at bound ended closer to one of its bounds than {BOUND_SPAN:g} of the width of its allowed",
            "range, or of one unit where only one bound is set. One marked undetermined has a standard error more than",
            f"{LOOSE_RATIO:g} times its magnitude, or none. Such a value is where its fit stopped, not a property of the device."]

    # floors
    floors = s.record("floors")
    out += ["", "## Floors", "",
            "The floor of a device is the shortest drawn length at which the kit's cards run with no Fatal and no warning",
            "outside the accepted list. It is found by a sweep of the drawn length in 1 nm steps, at the device's width and",
            "this corner. The I_dsat peak is the length of the greatest saturation current at or above the floor.", "",
            "| device | W um | L0 um | floor um | floor z | stop | I_dsat peak um | first accepted warning |",
            "|---|---|---|---|---|---|---|---|"]
    for f in floors["devices"]:
        seen = f["accepted_seen"]
        first = f"{seen[0][0]:g} um, {seen[0][1]}" if seen else "none"
        peak = f"{f.number('peak_um'):g} " + ("(inside the sweep)" if f["peak_inside"] else "(at an end of the clean sweep)")
        out.append(f"| {f['device']} | {f['w_um']} | {f.number('l0_um'):g} | {f.number('floor_um'):g} | "
                   f"{f.number('floor_z'):+.2f} | {_cell(f['reason'])} | {peak} | {_cell(first)} |")
    out += ["", f"The cell's floor is the highest of its devices', z = {floors.number('floor_z'):+.2f}, and "
            f"{100 * floors.number('below_floor'):.2g} % of the distribution of z lies below it. Nothing below the floor",
            "is simulated, and that share of the distribution is counted on the side to which T heads there.", ""]
    accepted = floors["accepted"]
    if accepted:
        out += ["These model warnings are accepted, each down to the shortest length given:", ""]
        for a in accepted:
            shortest = a.optional("shortest_um")
            down = f"down to {shortest:g} um" if shortest is not None else f"with no shortest length at {corner}"
            out.append(f"- {a['device']}, `{a['warning']}`, {down}. {a['reason']}")
    else:
        out.append("No model warning is accepted for the devices of this cell.")

    # grid
    i1, i2 = s["index_1_s"], s["index_2_f"]
    added, added_sigma = s.record("added"), s.record("added_sigma")
    kit = (len(i1) - len(added["index_1"]) - len(added_sigma["index_1"]),
           len(i2) - len(added["index_2"]) - len(added_sigma["index_2"]))
    if min(kit) < 2:
        raise ValueError(f"report: the final grid of {root} is {len(i1)} x {len(i2)}, which cannot hold the points "
                         "it says were added")
    between = s["between"]
    if not between:
        raise ValueError(f"report: the results of {root} hold no between-point rows of the nominal tables")
    over = [r for r in between if abs(r.number("err_pct")) > HALF_BOUND_PCT and abs(r.number("err_ps")) > HALF_BOUND_S * PS]
    worst = max(between, key=lambda r: min(abs(r["err_pct"]) / (2 * HALF_BOUND_PCT), abs(r["err_ps"]) / (2 * HALF_BOUND_S * PS)))
    refined = bool(added_sigma["index_1"] or added_sigma["index_2"])
    out += ["", "## Grid", "",
            f"The kit's {kit[0]} x {kit[1]} grid from its shipped tt Liberty is refined with log-midpoints where the between-point",
            f"test on an axis found interpolation error over {HALF_BOUND_PCT:g} % and {HALF_BOUND_S * PS:g} ps. This added "
            f"{[round(x * PS, 2) for x in added['index_1']]} ps to index_1",
            f"and {[round(x * FF, 3) for x in added['index_2']]} fF to index_2."]
    if refined:
        out += [f"The sigma tables' between-point test added {[round(x * PS, 2) for x in added_sigma['index_1']]} ps to index_1",
                f"and {[round(x * FF, 3) for x in added_sigma['index_2']]} fF to index_2, where the interpolated late or early",
                f"sigma missed half the {SIGMA_PCT:g} % or {SIGMA_ABS_S * PS:g} ps bound at a grid cell's log-midpoint."]
    else:
        out.append("The sigma tables' between-point test added no point.")
    out += [f"The final grid is {len(i1)} x {len(i2)}.",
            "",
            "Every cell's log-midpoint of the final grid is compared with bilinear interpolation of the nominal tables",
            f"({len(between)} comparisons over all arcs, delay and slew). {len(over)} are over half the {2 * HALF_BOUND_PCT:g} % or "
            f"{2 * HALF_BOUND_S * PS:g} ps bound, and the",
            f"worst is {worst.number('err_pct'):+.2f} % ({worst.number('err_ps'):+.2f} ps), {worst['arc']} "
            f"{'delay' if worst['n'] == 0 else 'slew'} at {worst.number('slew') * PS:.1f} ps and {worst.number('load') * FF:.2f} fF.", ""]

    out += ["## Pin capacitance", "",
            "The capacitance of an input pin is the charge its ideal source delivers over the whole nominal transient,",
            "divided by the supply swing. It is taken at the kit grid's centre slew and smallest load and averaged over",
            "that pin's arcs of each input edge, which gives rise_capacitance and fall_capacitance, and capacitance is",
            "their mean (`capacitances` in lithe_sigma/stages/library.py). reports/pin-capacitance.md compares",
            "nand3_1's values with the kit's Liberty and explains why pin A's differs.", ""]

    out += ["## Kit median and signoff", ""]
    if signoff:
        for key in ("verdict", "figures"):
            if key not in signoff:
                raise ValueError(f"report: the signoff report.json holds no {key}")
        med = {k: v for k, v in signoff["figures"].items() if k.startswith("kit_median_error")}
        out.append(f"`signoff run signoff/hd-{fl}.toml` (report.json of that run) gave the verdict {signoff['verdict']}, with "
                   + (", ".join(f"{k} = {v:.2f} %" for k, v in med.items()) or "no kit median figure") + ".")
    else:
        out.append("signoff was not run for this report.")

    # method
    nodes = s["nodes"]
    out += ["", "## Method", "",
            f"Every device of the cell is lengthened together, L = L0 (1 + {100 * sigma_rel:g} % z). Q-, Q0 and Q+ are the",
            "15.9, 50 and 84.1 % quantiles of the delay or slew T over z ~ N(0, 1). The late table (sigma_type late)",
            "holds Q+ - Q0 and the early table (sigma_type early) holds Q0 - Q-. T is taken at the length nodes",
            f"z = {_nodes(nodes)} and interpolated between them before the quantiles are integrated.", "",
            f"The written tables come from {s['method']}"]

    # gate
    verdicts = s["verdicts"]
    written = _written(s, verdicts)
    met = sum(bool(v["passed"]) for v in verdicts)
    out += ["", "## Sigma against the direct reference", "",
            "The direct reference runs the arcs deck with every device lengthened together at z = -1 and +1, and at the",
            "other nodes wherever the surrogate or those two runs find T turning, and takes the quantiles in the same way.",
            "It is run at every grid point and at each grid cell's log-midpoint, where the table is interpolated",
            f"bilinearly. The gate is {SIGMA_PCT:g} % or {SIGMA_ABS_S * PS:g} ps, whichever is larger, on the early and the late",
            "table, on and between the grid points. A table that misses is left out of the Liberty and listed in",
            "signoff/pending.", ""]
    out += _gate_rows(verdicts, written)
    out += ["", f"{met} of {len(verdicts)} judged tables meet this gate. Of those, the {len(written)} that "
            f"{'meets' if len(written) == 1 else 'meet'} the Monte Carlo's gate too {'is' if len(written) == 1 else 'are'} "
            "written.", ""]

    misses = s["misses"]
    out += ["### Misses", ""]
    failed = [m for m in misses if "reason" not in m]
    if failed:
        out += ["A table is left out when it misses the direct reference at a grid point or midpoint, or the Monte Carlo",
                "(next section) at a check point. A dash stands where it met that reference.", "",
                "| pending key | direct: failing points | worst error | table / reference ps | median abs error "
                "| Monte Carlo: failing check points | worst error | table / Monte Carlo ps (95 % interval) |",
                "|---|---|---|---|---|---|---|---|"]
        for m in failed:
            if "failing" not in m and "montecarlo" not in m:
                raise ValueError(f"report: the miss {m['key']} carries no measured figure")
            direct = (f"{m['failing']} of {m['points']} | {100 * m.number('worst_rel'):+.1f} % "
                      f"({m.number('worst_ps'):+.3f} ps) at {m.number('at_slew_ps'):.1f} ps, {m.number('at_load_ff'):.2f} fF | "
                      f"{m.number('predicted_ps'):.3f} / {m.number('reference_ps'):.3f} | {100 * m.number('median_rel'):.1f} %"
                      if "failing" in m else "- | - | - | -")
            if "montecarlo" in m:
                c = m.record("montecarlo")
                mc = (f"{c['failing']} of {c['points']} | {100 * c.number('worst_rel'):+.1f} % ({c.number('worst_ps'):+.3f} ps) "
                      f"at {c.number('at_slew_ps'):.1f} ps, {c.number('at_load_ff'):.2f} fF | {c.number('predicted_ps'):.3f} / "
                      f"{c.number('reference_ps'):.3f} ({c.number('low_ps'):.3f} to {c.number('high_ps'):.3f})")
            else:
                mc = "- | - | -"
            out.append(f"| {m['key']} | {direct} | {mc} |")
    lost = [m for m in misses if "reason" in m]
    if failed and lost:
        out.append("")
    for m in lost:
        out.append(f"- {m['key']}: {m['reason']}")
    if not misses:
        out.append("No table missed the gate.")

    out += _montecarlo(s, stem or f"{cell}-{fl}-{corner.split('_')[0]}")

    # centre
    centre = s["centre"]
    if not centre:
        raise ValueError(f"report: the results of {root} hold no early and late sigma at the grid's centre")
    half = 100 * sigma_rel / 2
    out += ["", "## Early and late at the grid's centre", "",
            f"At the grid's centre ({centre[0].number('slew_s') * PS:.1f} ps, {centre[0].number('load_f') * FF:.2f} fF) "
            f"the surrogate's early and late sigma at sigma_L = {100 * sigma_rel:g} %",
            f"and at {half:g} % stand beside the direct reference's. The {half:g} % figures use the nodes of {100 * sigma_rel:g} % "
            "within z = -1 and +1,",
            "which are z = -2 and +2 of the smaller spread. The direct reference has them only where z = -0.5 and +0.5",
            "ran (its second pass, at points where T turns), and elsewhere the entry reads not run.", "",
            f"| arc | T | T(0) ps | early / late ps at {100 * sigma_rel:g} % | direct | early / late ps at {half:g} % | direct |",
            "|---|---|---|---|---|---|---|"]
    for c in centre:
        direct_half = [c.optional("direct_early_half_s"), c.optional("direct_late_half_s")]
        direct_half = "not run" if None in direct_half else f"{_ps(direct_half[0])} / {_ps(direct_half[1])}"
        out.append(f"| {c['arc']} | {('delay', 'transition')[c['n']]} | {c.number('t0_s') * PS:.2f} | "
                   f"{_ps(c.number('early_s'))} / {_ps(c.number('late_s'))} | "
                   f"{_ps(c.number('direct_early_s'))} / {_ps(c.number('direct_late_s'))} | "
                   f"{_ps(c.number('early_half_s'))} / {_ps(c.number('late_half_s'))} | {direct_half} |")

    # median shift and skewness
    out += ["", "## Median shift and skewness", "",
            "The median shift is Q0 - T(0) and the quantile skewness is (Q+ + Q- - 2 Q0) / (Q+ - Q-). Their ranges over the",
            "final grid come from the surrogate, beside the number of grid points at which T turns between the nodes.", "",
            "| arc | T | median shift ps | skewness | T turns at |", "|---|---|---|---|---|"]
    for r in s["spread_ranges"]:
        shift, skew = r["median_shift_s"], r["skewness"]
        out.append(f"| {r['arc']} | {('delay', 'transition')[r['n']]} | {shift[0] * PS:+.3f} to {shift[1] * PS:+.3f} | "
                   f"{skew[0]:+.3f} to {skew[1]:+.3f} | {r['turning']} of {r['points']} points |")

    # first order
    out += ["", "## First-order forward difference", "",
            "The first-order sigma |T(+0.5) - T(0)| / 0.5 (a forward step of h = "
            f"{100 * sigma_rel / 2:g} % of L) is taken from the direct runs wherever z = +0.5 ran,",
            "and set beside the late table of the direct reference as their ratio.", "",
            "| arc | table | points compared | median ratio | least | greatest |", "|---|---|---|---|---|---|"]
    for r in first_order(s["references"]):
        if r["compared"]:
            figures = f"{r['median']:.3f} | {r['least']:.3f} | {r['greatest']:.3f}"
        else:
            figures = "not run | not run | not run"
        zero = f" ({r['zero']} with a zero reference)" if r["zero"] else ""
        out.append(f"| {r['arc']} | {r['kind']} | {r['compared']} of {r['points']}{zero} | {figures} |")

    # node values
    out += ["", "## T at the nodes against the direct runs", "",
            "Each grid point's surrogate T at a node is set beside the direct run at the same node, as a share of 5 % or",
            "0.2 ps of the direct run's shift from z = 0. A share over 1 is where an anchor would correct the response.", "",
            "| arc | T | worst share | at slew ps, load fF, z | surrogate / direct ps |", "|---|---|---|---|---|"]
    for r in s["node_errors"]:
        out.append(f"| {r['arc']} | {('delay', 'transition')[r['n']]} | {r.number('share'):.2f} | "
                   f"{r.number('slew_s') * PS:.1f}, {r.number('load_f') * FF:.2f}, {r.number('z'):+g} | "
                   f"{r.number('surrogate_s') * PS:.3f} / {r.number('direct_s') * PS:.3f} |")

    # fresh deck
    fresh = s.record("fresh_deck")
    node_rows = [r for r in fresh["rows"] if " at z = " in r["what"]]
    spread_rows = [r for r in fresh["rows"] if " at z = " not in r["what"]]
    if not node_rows or not spread_rows:
        raise ValueError(f"report: the fresh-deck comparison of {root} holds {len(node_rows)} node rows and "
                         f"{len(spread_rows)} spread rows; it needs both")
    spread_worst = max(abs(r.number("pooled_s") - r.number("fresh_s")) for r in spread_rows)
    out += ["", "## A second simulation", "",
            f"At {fresh.number('slew_s') * PS:.1f} ps and {fresh.number('load_f') * FF:.2f} fF the direct runs at z = "
            f"{_nodes(fresh['nodes'])} were rendered",
            "again as decks of their own, lengths written in, and each was run in its own `ngspice -b` process. Over",
            f"{len(node_rows)} node values the worst relative difference from the pooled runs is "
            f"{fresh.number('worst_rel'):.2g}. The early and late sigma",
            f"and median shift taken from the fresh values ({len(spread_rows)} figures) differ from the pooled ones by at most "
            f"{spread_worst * PS:.2g} ps."]

    # alpha-power
    out += ["", "## Alpha-power comparison", "",
            "The alpha-power surrogate (lithe_sigma/surrogate/compact.py) takes the device fits above and two structural",
            "constants per arc and table, fitted to direct runs at these anchors:", "",
            "| index_1 slew ps | index_2 load fF | delta |", "|---|---|---|"]
    for a in s["anchors"]:
        out.append(f"| {a.number('slew_s') * PS:.2f} | {a.number('load_f') * FF:.3f} | {a.number('delta'):+.3f} |")
    out += ["", f"lmfit fits kappa (bounded to {KAPPA_RANGE[0]:g}..{KAPPA_RANGE[1]:g}) and beta "
            f"(bounded to {BETA_RANGE[0]:g}..{BETA_RANGE[1]:g}) of each arc",
            "and table (0 delay, 1 slew). The marks are those defined under the device fits.", ""]
    for k, v in s["structures"].items():
        flag = structure_flags[k]
        out.append(f"- {k}: kappa = {v['kappa']:.4g}{flag.get('kappa', '')}, beta = {v['beta']:.4g}{flag.get('beta', '')}")
    out += ["", "It is judged against the late sigma of the direct reference at every grid point that no anchor used,",
            "by the same gate, and is never written.", ""]
    out += _compact_rows(s["verdicts_compact"])

    # cpu
    cpu = s["cpu"]
    ratio = cpu_ratio(cpu, refined)
    out += ["", "## CPU time per stage", "",
            "These are a benchmark of this run, not a timed test.", "",
            "| stage | CPU s | wall s |", "|---|---|---|"]
    for k, v in cpu.items():
        out.append(f"| {k} | {v.number('cpu_s'):.1f} | {v.number('wall_s'):.1f} |")
    out += ["",
            "R is the CPU time of the sigma tables over that of the nominal tables. The direct reference, run at every",
            "grid point and cell midpoint, and the Monte Carlo reference stand beside it.", "",
            "| work | stages | CPU s | ratio to the nominal tables |", "|---|---|---|---|",
            f"| nominal tables | {'; '.join(ratio['nominal_stages'])} | {ratio['nominal_s']:.1f} | 1 |",
            f"| sigma tables | {'; '.join(ratio['sigma_stages'])} | {ratio['sigma_s']:.1f} | R = {ratio['ratio']:.2f} |",
            f"| direct reference | {'; '.join(ratio['direct_stages'])} | {ratio['direct_s']:.1f} | {ratio['direct_ratio']:.2f} |",
            f"| Monte Carlo reference | {'; '.join(ratio['montecarlo_stages'])} | {ratio['montecarlo_s']:.1f} | "
            f"{ratio['montecarlo_ratio']:.2f} |",
            "",
            "A stage read from the cache shows about 0 s, so these figures are those of a run from an empty build/ only",
            "when the command above started from one."]
    costs = point_costs(cpu)
    out += ["", "Per point, against the budgets of the architecture (section 8):", "",
            "| work | stages | CPU s | points | CPU s a point | nominal transients a point | budget |",
            "|---|---|---|---|---|---|---|"]
    for key, stages, budget in (("nominal", TRANSIENT_STAGES, None), ("solve", SOLVE_STAGES, SOLVE_BUDGET),
                                ("judge", JUDGE_STAGES, JUDGE_BUDGET)):
        c = costs[key]
        ratio = 1.0 if key == "nominal" else costs[f"{key}_ratio"]
        verdict = "" if budget is None else f"< {budget:g} ({'met' if ratio < budget else 'missed'})"
        name = {"nominal": "nominal transient", "solve": "trajectory solve", "judge": "judged point of the direct reference"}[key]
        out.append(f"| {name} | {'; '.join(x for x in stages if x in cpu)} | {c['cpu_s']:.1f} | {c['points']} | "
                   f"{c['per_point_s']:.2f} | {ratio:.2f} | {verdict} |")
    if ci:
        out += ["", "## CPU time per step of .ci/run in the same run", "", "```"] + ci + ["```"]
    return "\n".join(out) + "\n"


def write(results: Path, signoff_report: Path | None, out: Path, command: str, ci_log: Path | None = None) -> Path:
    """The report, and its two histogram images beside it as <stem>-direct.png and <stem>-montecarlo.png."""
    s = json.loads(Path(results).read_text())
    so = json.loads(Path(signoff_report).read_text()) if signoff_report and Path(signoff_report).exists() else None
    text = render(s, so, command, ci_times(ci_log) if ci_log else None, out.stem)
    out.parent.mkdir(parents=True, exist_ok=True)
    histograms.write(s, out.with_suffix(""))
    out.write_text(text)
    return out
