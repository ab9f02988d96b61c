from __future__ import annotations

import zlib
from pathlib import Path

from . import bench as bench_mod
from ..spice.ngspice import MeasureFailed, NgspiceError

DECK = Path(__file__).resolve().parent.parent / "decks" / "montecarlo.sp"

# One transient serves every DUT, so it runs at one maximum step for all of them. tests/test_montecarlo.py
# holds this step against half of it at the check points (every early and late sigma within 1 % or
# 0.05 ps), where the arcs deck's own rule would take 0.7 ps at the kit grid's centre.
STEP = bench_mod.MAX_STEP
# Each sample starts from the nominal sample's latest crossing times this margin. A sample whose outputs
# have not all crossed runs again with twice the time past the slowest ramp, STOP_RUNS times at most.
STOP_MARGIN = 1.3
STOP_RUNS = 6
# The most device instances of one Monte Carlo deck, so that a reset stays short.
MOST_DEVICES = 150


class MonteCarloError(ValueError):
    """A Monte Carlo deck that cannot be built as asked."""


def seed(cell: str, flavour: str, corner: str) -> int:
    """The fixed seed of one (cell, flavour, corner), from its name alone."""
    return zlib.crc32(f"{cell}/{flavour}/{corner}".encode())


def censor(draws, floor_z: float) -> tuple:
    """(the draws to simulate, the draws below the floor), each in the order given. A draw below the floor
    is never simulated."""
    if floor_z is None or floor_z != floor_z:
        raise MonteCarloError(f"no floor to censor the draws at (floor z = {floor_z})")
    kept = [d for d in draws if d.z >= floor_z]
    return kept, [d for d in draws if d.z < floor_z]


def check_points(index_1, index_2) -> list:
    """The grid's centre, its slowest input into its lightest load and its fastest input into its heaviest
    load. At those two corners the output edge is set by the ramp and by the load, and they share one
    transient's step. The other two corners would not: the fastest input into the lightest load needs a
    0.1 ps step and the slowest into the heaviest runs to 10 ns."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise MonteCarloError("the grid needs at least two points on each axis")
    centre = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    return [centre, (max(index_1), min(index_2)), (min(index_1), max(index_2))]


def slowest_side(arcs, points, nominal) -> list:
    """(arc, slew, load) for each related pin and output edge at each point: the side state of the
    largest nominal delay there. nominal: {point: {arc key: (delay, ...)}}."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.related, arc.out_edge), []).append(arc)
    out = []
    for slew, load in points:
        for group in groups.values():
            arc = max(group, key=lambda a: (nominal[(slew, load)][a.key][0], a.key))
            out.append((arc, float(slew), float(load)))
    return out


def nominal_match(duts, values, nominal, rtol: float) -> dict:
    """The DUT whose delay or transition at z = 0 lies farthest, relative, from the arcs deck's nominal run
    at its point. values: [(delay, transition) per DUT]; nominal: {point: {arc key: (delay, transition, ...)}}.
    Raises past rtol, because then a DUT measures another arc or edge than its name says."""
    if len(values) != len(duts):
        raise MonteCarloError(f"{len(values)} results for {len(duts)} DUTs")
    worst = None
    for (arc, slew, load), got in zip(duts, values):
        for n in (0, 1):
            ours, theirs = float(got[n]), float(nominal[(slew, load)][arc.key][n])
            if not (ours == ours and theirs == theirs) or theirs == 0:
                raise MonteCarloError(f"{arc.key}: no finite value to compare ({ours!r} against {theirs!r})")
            rel = abs(ours / theirs - 1)
            if worst is None or rel > worst["worst_rel"]:
                worst = {"worst_rel": rel, "arc": arc.key, "n": n, "slew_s": slew, "load_f": load,
                         "montecarlo_s": ours, "arcs_deck_s": theirs}
    if worst["worst_rel"] > rtol:
        raise MonteCarloError(f"the Monte Carlo deck at z = 0 differs from the arcs deck by {100 * worst['worst_rel']:.3g} % "
                              f"({worst['arc']} at {worst['slew_s']:.4g} s, {worst['load_f']:.4g} F)")
    return worst


def fresh_match(duts, printed: dict, pooled, slew_derate: float, rtol: float) -> float:
    """The largest relative difference between one sample's pooled (delay, transition) per DUT and the
    `.meas` values a fresh `ngspice -b` run of its deck printed (t_d<i>, s_d<i>). Raises on a missing value
    or past rtol."""
    worst = 0.0
    for i, (arc, _slew, _load) in enumerate(duts):
        for n, label in ((0, "t"), (1, "s")):
            value = printed.get(f"{label}_d{i}")
            if value is None:
                raise MonteCarloError(f"fresh deck: no {label}_d{i} of {arc.key} in the ngspice -b output")
            value = value / (slew_derate if n else 1.0)
            if abs(value - pooled[i][n]) > rtol * abs(value):
                raise MonteCarloError(f"fresh deck: {arc.key} {('delay', 'transition')[n]}: {pooled[i][n]:.9g} s pooled, "
                                      f"{value:.9g} s fresh")
            worst = max(worst, abs(pooled[i][n] / value - 1))
    return worst


class MonteCarloBench(bench_mod.ArcsBench):
    """One deck whose DUTs are (arc, slew, load) triples, each with its own source and load, so that one
    transient measures every arc at every check point of one sample."""

    def __init__(self, netlist, duts, corner, thresholds, models, flavour="std"):
        self.duts = [(arc, float(slew), float(load)) for arc, slew, load in duts]
        if not self.duts:
            raise MonteCarloError("a Monte Carlo deck needs at least one (arc, slew, load)")
        devices = len(self.duts) * len(netlist.devices)
        if devices > MOST_DEVICES:
            raise MonteCarloError(f"{devices} device instances in one Monte Carlo deck, over {MOST_DEVICES}")
        super().__init__(netlist, [arc for arc, _s, _c in self.duts], corner, thresholds, models, flavour)
        self.devices = devices

    # rendering
    def _dut(self, i, arc):
        lines, nodes = super()._dut(i, arc)
        lines = [line.replace("{t0+sl*rf}", f"{{t0+sl_d{i}*rf}}").replace("{cl}", f"{{cl_d{i}}}") for line in lines]
        return lines, nodes

    def deck(self, slew=None, load=None, stop=None, lengths=None) -> str:
        """The deck with the lengths (nominal unless given) as its defaults and a `.tran` card to `stop`
        (the first guess unless given), so that `ngspice -b` runs it as it stands. Every DUT keeps its own
        slew and load, so `slew` and `load` are not taken."""
        duts, measures = [], []
        for i, arc in enumerate(self.arcs):
            lines, nodes = self._dut(i, arc)
            duts += lines
            measures += self._measures(i, arc, nodes)
        points = "\n".join(f".param sl_d{i}={s:.9g} cl_d{i}={c:.9g}" for i, (_a, s, c) in enumerate(self.duts))
        lengths = "\n".join(f".param {p}={v:.12g}" for p, v in self.lengths_sent(lengths).items())
        lsum = "+".join(f"{self.weights[p]:g}*{p}" for p in self.names)
        return DECK.read_text().format(
            cell=self.netlist.name, flavour=self.flavour, corner=self.corner.name, models=self.models,
            temp=self.corner.temp, vdd=self.corner.vdd, t0=f"{bench_mod.T0:.6g}",
            ramp_factor=f"{self.th.ramp_factor:.12g}", points=points, lengths=lengths,
            subckt=self.netlist.render(), duts="\n".join(duts), measures="\n".join(measures), lsum=lsum,
            reltol=f"{bench_mod.RELTOL:g}", analysis=".tran " + self.window(stop))

    def ramp_end(self) -> float:
        return bench_mod.T0 + max(s for _a, s, _c in self.duts) * self.th.ramp_factor

    def first_guess(self) -> float:
        return max(bench_mod.ArcsBench.first_stop(self, s, c) for _a, s, c in self.duts)

    def window(self, stop: float | None = None, step: float = STEP) -> str:
        stop = self.first_guess() if stop is None else stop
        return f"{step:.4g} {bench_mod._stop_text(stop)} 0 {step:.4g}"

    # running
    def latest_crossing(self, time, voltage) -> float | None:
        """The last time any output passes its last slew threshold, or None while one has not."""
        latest = 0.0
        for i, arc in enumerate(self.arcs):
            wave = voltage(f"d{i}_{arc.output.lower()}")
            last = bench_mod.first_crossing(time, wave, self.th.slew_levels(arc.out_edge, self.corner.vdd)[1], arc.out_edge)
            if last is None:
                return None
            latest = max(latest, last)
        return latest

    def measure(self, ng, lengths: dict | None = None, first: float | None = None, step: float = STEP) -> tuple:
        """([(delay s, transition s) per DUT], stop s, latest crossing s) of one sample, run from `first`
        (else the rough guess) until every output has crossed. Raises on any ngspice error, an output that
        never crosses, or a length read-back that does not match what was sent."""
        full = self.lengths_sent(lengths)
        self.last_stop = None
        stop = self.first_guess() if first is None else first
        accept = self.accepted(full)
        for run in range(1, STOP_RUNS + 1):
            self.last_runs = run
            stop = float(bench_mod._stop_text(stop))
            try:
                ng.run(full, analysis="tran " + self.window(stop, step), accept=accept)
                failed = None
            except MeasureFailed as e:
                failed = e
            latest = self.latest_crossing(ng.vector("time"), ng.vector)
            if latest is not None:
                if failed is not None:
                    raise NgspiceError(f"{self.netlist.name}: every output crossed, yet {failed}")
                break
            stop = self.ramp_end() + 2 * (stop - self.ramp_end())
        else:
            raise NgspiceError(f"{self.netlist.name}: an output never passed its last slew threshold in "
                               f"{STOP_RUNS} runs up to {stop:.4g} s")
        out = [(delay, transition) for delay, transition, _charge in self.read(ng, full, [s for _a, s, _c in self.duts])]
        self.last_stop = stop
        return out, stop, latest


def sample_task(bench, runs):
    """Load the Monte Carlo deck once and measure every (lengths, first stop) of `runs` in turn."""
    from ..spice import pool
    from ..spice.ngspice import NgSpice
    pool._run_folder()
    ng = NgSpice.get()
    ng.load(bench.deck())
    return [bench.measure(ng, lengths, first) for lengths, first in runs]
