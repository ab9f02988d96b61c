from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.netlist import CellNetlist
from ..spice import accepted as accepted_mod
from ..spice.ngspice import MeasureFailed, NgspiceError

DECK = Path(__file__).resolve().parent.parent / "decks" / "arcs.sp"

# STEPS is set so that halving the maximum step moves no finite-difference sigma by more than
# max(1 %, 0.01 ps), the rule of tests/test_bench.py::test_step_convergence.
STEPS = 160
RELTOL = 1e-4
T0 = 20e-12

# ngspice prints a `.meas ... param` with 6 significant digits, so the length read-back resolves 1e-5
# relative. A bench refuses a cell whose smallest length change of interest (1 % of one device's
# length, at its weight) would move the weighted sum by less than twice that.
READBACK_RTOL = 1e-5
# .meas prints 6 significant digits, which at a 1 ns transition is 10 fs and swamps the sigma of a
# 2 % length step there. Delay and transition are taken from the vectors, and .meas must agree with
# them to its print resolution.
MEASURE_RTOL = 1e-5

# The maximum step follows the shorter of the input ramp and a rough output edge, over STEPS, but never
# below a quarter of the output edge over STEPS. A fast ramp into a large load is resolved by the ramp's
# breakpoints and the truncation-error control, not by the global step. The output edge is R_EDGE x load,
# but never under a SLOW_EDGE-th of the ramp: a slow input drags the output with it, and the bare RC edge
# gave a 0.1 ps step at 1.5 ns, 0.5 fF (33,000 steps, 15 CPU-s a run) where the sigma of a 2 % length step
# moved by at most 0.008 ps against a 1.6 ps step (a probe at 3f0772f; tests/test_bench.py's
# step-convergence test holds the rule).
R_EDGE = 6e3
SLOW_EDGE = 10.0
# At a slow input into a large load that rule gives 11 ps (1.5 ns, 146.5 fF), where halving the step
# moved a_rise transition sigma by 4 %, and a 5 ps cap still by 1.4 %. MAX_STEP meets the rule there.
MAX_STEP = 2.5e-12

# The transient runs SETTLE output transitions (20-80 %) past the later of the input ramp's end and
# the last slew crossing of each output, so the input charge and the trajectory surrogate see the
# settled waveform. The first try, FIRST_EDGES rough output edges and FIRST_RAMP ramps past the ramp's
# end, is only a guess. While an output has not crossed, the time past the ramp is doubled. A point
# gets STOP_RUNS runs at most.
SETTLE = 3.0
FIRST_EDGES = 4.0
FIRST_RAMP = 0.3
STOP_RUNS = 8

# A nodes deck reports differences T(z) - T(0) between DUTs that share every time step, so their step
# errors largely cancel and its maximum step follows the output edge alone, edge / NODE_STEPS, up to
# NODE_MAX_STEP. Over nand3_1's kit grid at tt (every arc, z = -2 to +2), halving edge / 80 moved no
# difference by more than 0.15 of the 5 % / 0.2 ps bound, against 0.37 at edge / 40. Into 22 to 146 fF,
# edge / 80 alone was off a 1.25 ps step by 0.33 of the bound at most, and 0.17 with the 10 ps cap
# (studies/node_step.py).
NODE_STEPS = 80
NODE_MAX_STEP = 10e-12
# no deck holds more than about 1,000 device instances
MOST_DEVICES = 1000


@dataclass(frozen=True)
class Thresholds:
    """Percentages of the supply, as Liberty states them, and the driver waveform's ramp factor."""
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    slew_derate: float = 1.0
    ramp_factor: float = 1.0 / 0.6

    @classmethod
    def from_header(cls, h) -> "Thresholds":
        ramp = h.ramp_time(1.0) / 1.0
        return cls(h.input_threshold_pct_rise, h.input_threshold_pct_fall, h.output_threshold_pct_rise,
                   h.output_threshold_pct_fall, h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise,
                   h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall, h.slew_derate_from_library, ramp)

    def slew_levels(self, edge: str, vdd: float) -> tuple:
        """The output's slew thresholds in volts, in the order a `edge` output passes them."""
        lo = vdd * (self.slew_lower_rise if edge == "rise" else self.slew_lower_fall) / 100
        hi = vdd * (self.slew_upper_rise if edge == "rise" else self.slew_upper_fall) / 100
        return (lo, hi) if edge == "rise" else (hi, lo)


def first_crossing(time, wave, level: float, edge: str):
    """The time `wave` first passes `level` going `edge`, linear between points, or None."""
    v = np.asarray(wave) - level
    found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) if edge == "rise" else (v[:-1] > 0) & (v[1:] <= 0))[0]
    if not len(found):
        return None
    k = found[0]
    return float(time[k] + (time[k + 1] - time[k]) * v[k] / (v[k] - v[k + 1]))


def _stop_text(stop: float) -> str:
    return f"{stop:.6g}"


class ArcsBench:
    """One deck for one (cell, flavour, corner) and a list of arcs."""

    def __init__(self, netlist: CellNetlist, arcs, corner, thresholds: Thresholds, models: str,
                 flavour: str = "std"):
        self.netlist, self.arcs, self.corner, self.th, self.models = netlist, list(arcs), corner, thresholds, models
        self.flavour = flavour
        self.nominal = netlist.lengths()
        self.names = list(self.nominal)
        self.weights = {p: float(i + 1) for i, p in enumerate(self.names)}
        self.last_stop = None
        self.last_runs = 0
        total = sum(self.weights[p] * v for p, v in self.nominal.items())
        least = min(self.weights[p] * v for p, v in self.nominal.items()) * 0.01
        if least < 2 * READBACK_RTOL * total:
            raise ValueError(f"{netlist.name}: the length read-back cannot resolve a 1 % change of one device "
                             f"({least:.3g} of {total:.3g})")

    # rendering
    def _dut(self, i, arc) -> list:
        vdd = self.corner.vdd
        k = f"d{i}"
        nodes = {}
        lines = []
        for port in self.netlist.ports:
            up = port.upper()
            if up in ("VGND", "VNB", "VSS"):
                nodes[port] = "0"
            elif up in ("VPWR", "VPB"):
                nodes[port] = "vpwr"
            else:
                nodes[port] = f"{k}_{port.lower()}"
        rise = arc.in_edge == "rise"
        v0, v1 = (0, vdd) if rise else (vdd, 0)
        lines.append(f"v{k}_{arc.related.lower()} {nodes[arc.related]} 0 pwl(0 {v0} {{t0}} {v0} {{t0+sl*rf}} {v1})")
        for pin, level in arc.side:
            lines.append(f"v{k}_{pin.lower()} {nodes[pin]} 0 {vdd if level else 0}")
        lines.append(f"x{k} {' '.join(nodes[p] for p in self.netlist.ports)} {self.netlist.name}{self._instance(i)}")
        lines.append(f"c{k} {nodes[arc.output]} 0 {{cl}}")
        return lines, nodes

    def _instance(self, i) -> str:
        return ""

    def _subckt(self) -> str:
        return self.netlist.render()

    def _readback(self) -> list:
        return [f".meas tran lsum param='{'+'.join(f'{self.weights[p]:g}*{p}' for p in self.names)}'"]

    def _measures(self, i, arc, nodes) -> list:
        vdd, th = self.corner.vdd, self.th
        k = f"d{i}"
        inp, out = nodes[arc.related], nodes[arc.output]
        vin = vdd * (th.input_rise if arc.in_edge == "rise" else th.input_fall) / 100
        vout = vdd * (th.output_rise if arc.out_edge == "rise" else th.output_fall) / 100
        edge = arc.out_edge
        first, second = th.slew_levels(edge, vdd)
        return [
            f".meas tran t_{k} trig v({inp}) val={vin:.6g} {arc.in_edge}=1 targ v({out}) val={vout:.6g} {edge}=1",
            f".meas tran s_{k} trig v({out}) val={first:.6g} {edge}=1 targ v({out}) val={second:.6g} {edge}=1",
            f".meas tran q_{k} integ i(v{k}_{arc.related.lower()})",
        ]

    def deck(self, slew: float = 0.1e-9, load: float = 5e-15, stop: float | None = None,
             lengths: dict | None = None) -> str:
        """The deck with `slew`, `load` and the lengths (nominal unless given) as its defaults and a
        `.tran` card for that point, so `ngspice -b` runs it as it stands. The card stops at `stop` (the
        `last_stop` of a measurement reruns that point exactly), else at the search's first try."""
        duts, measures = [], []
        for i, arc in enumerate(self.arcs):
            lines, nodes = self._dut(i, arc)
            duts += lines
            measures += self._measures(i, arc, nodes)
        lengths = "\n".join(f".param {p}={v:.12g}" for p, v in self.lengths_sent(lengths).items())
        return DECK.read_text().format(
            cell=self.netlist.name, flavour=self.flavour, corner=self.corner.name, models=self.models,
            temp=self.corner.temp, vdd=self.corner.vdd, slew=f"{slew:.9g}", load=f"{load:.9g}", t0=f"{T0:.6g}",
            ramp_factor=f"{self.th.ramp_factor:.12g}", lengths=lengths, subckt=self._subckt(),
            duts="\n".join(duts), measures="\n".join(measures), readback="\n".join(self._readback()),
            reltol=f"{RELTOL:g}",
            analysis="." + self.tran(slew, load, stop=stop),
        )

    def _edge(self, load: float, slew: float = 0.0) -> float:
        return max(10e-12 + 2 * R_EDGE * load, slew * self.th.ramp_factor / SLOW_EDGE)

    def first_stop(self, slew: float, load: float) -> float:
        ramp = slew * self.th.ramp_factor
        return T0 + ramp + FIRST_RAMP * ramp + FIRST_EDGES * self._edge(load)

    def tran(self, slew: float, load: float, refine: float = 1.0, stop: float | None = None) -> str:
        """The `tran` command of one point: its maximum step, and `stop` or the search's first try."""
        ramp = slew * self.th.ramp_factor
        edge = self._edge(load, slew)
        tmax = min(max(min(ramp, edge), edge / 4) / STEPS, MAX_STEP) / refine
        stop = self.first_stop(slew, load) if stop is None else stop
        return f"tran {tmax:.4g} {_stop_text(stop)} 0 {tmax:.4g}"

    # running
    def lengths_sent(self, lengths: dict | None) -> dict:
        """Every l_* on every run, nominal too (alterparam values persist across reset)."""
        full = dict(self.nominal)
        for p, v in (lengths or {}).items():
            if p not in full:
                raise KeyError(f"{p} is no length parameter of {self.netlist.name}")
            full[p] = v
        return full

    def keys(self) -> list:
        """The name of each DUT's results."""
        return [arc.key for arc in self.arcs]

    def readback(self, full: dict) -> dict:
        """{read-back measure: the weighted sum of the lengths sent}."""
        return {"lsum": sum(self.weights[p] * v for p, v in full.items())}

    def settled_stop(self, time, voltage, ramp_end: float):
        """(the stop every output needs, the arcs whose output has not passed its last slew threshold)
        from one run's waveforms; voltage(net) gives a node's vector."""
        needed, short = ramp_end, []
        for i, arc in enumerate(self.arcs):
            wave = voltage(f"d{i}_{arc.output.lower()}")
            first, last = (first_crossing(time, wave, level, arc.out_edge)
                           for level in self.th.slew_levels(arc.out_edge, self.corner.vdd))
            if last is None:
                short.append(arc)
                continue
            transition = last - (first if first is not None and first <= last else last)
            needed = max(needed, max(last, ramp_end) + SETTLE * transition)
        return needed, short

    def accepted(self, lengths: dict) -> list:
        """The accepted model warnings (spice/accepted.py) of a run at these lengths."""
        shortest = {}
        for d in self.netlist.devices:
            shortest[d.model] = min(shortest.get(d.model, float("inf")), lengths[d.param])
        return accepted_mod.allowed(shortest, self.corner.name)

    def _run(self, ng, params: dict, slew: float, load: float, refine: float, first: float | None = None) -> float:
        """Run the point until every output has crossed and settled, from `first` or the rough first try;
        returns the stop of the last run, whose vectors and measures are the ones left in `ng`."""
        ramp_end = T0 + slew * self.th.ramp_factor
        stop = self.first_stop(slew, load) if first is None else first
        accept = self.accepted(params)
        for run in range(1, STOP_RUNS + 1):
            self.last_runs = run
            stop = float(_stop_text(stop))
            try:
                ng.run(params, analysis=self.tran(slew, load, refine, stop), accept=accept)
                failed = None
            except MeasureFailed as e:
                failed = e
            needed, short = self.settled_stop(ng.vector("time"), ng.vector, ramp_end)
            if not short and stop >= needed * (1 - 1e-5):
                if failed is not None:
                    raise NgspiceError(f"{self.netlist.name}: every output crossed, yet {failed}")
                return stop
            ran, stop = stop, (needed if not short else ramp_end + 2 * (stop - ramp_end))
        where = f"{self.netlist.name} at slew {slew:.4g} s, load {load:.4g} F"
        if short:
            raise NgspiceError(f"{where}: the output of " + ", ".join(a.key for a in short)
                               + f" never passed its last slew threshold in {STOP_RUNS} runs up to {ran:.4g} s")
        raise NgspiceError(f"{where}: the outputs had not settled in {STOP_RUNS} runs up to {ran:.4g} s, "
                           f"{needed:.4g} s needed")

    def measure(self, ng, slew: float, load: float, lengths: dict | None = None, refine: float = 1.0,
                first: float | None = None) -> dict:
        """{arc.key: (delay s, transition s, input charge C, stop s)} at one point. The charge is what the
        related pin's source delivers over the whole transient (charge over swing gives the pin's
        capacitance), and the stop is where the settled run ended. `first` is the first stop to try.
        Raises on any ngspice error, an output that never crosses, or a read-back of the lengths that
        does not match what was sent."""
        full = self.lengths_sent(lengths)
        self.last_stop = None
        stop = self._run(ng, {"sl": slew, "cl": load, **full}, slew, load, refine, first)
        found = self.read(ng, full, [slew] * len(self.arcs))
        self.last_stop = stop
        return {key: (*values, stop) for key, values in zip(self.keys(), found)}

    def read(self, ng, full: dict, slews) -> list:
        """[(delay s, transition s, input charge C) per DUT] of the last run, taken from its vectors. Raises
        unless `.meas` agrees with them, the length read-back matches `full` and each value is plausible
        for its DUT's input slew."""
        count = len(self.arcs)
        intended = self.readback(full)
        names = [f"t_d{i}" for i in range(count)] + [f"s_d{i}" for i in range(count)] \
            + [f"q_d{i}" for i in range(count)] + list(intended)
        m = ng.measures(names)
        for name, value in intended.items():
            if abs(m[name] - value) > READBACK_RTOL * abs(value):
                raise NgspiceError(f"length read-back {name} {m[name]:.7g} differs from the intended {value:.7g}")
        out = []
        time = ng.vector("time")
        for i, (arc, slew) in enumerate(zip(self.arcs, slews)):
            delay, transition = self.crossings(time, ng.vector, i, arc)
            for name, value, printed in (("delay", delay, m[f"t_d{i}"]), ("transition", transition, m[f"s_d{i}"])):
                if abs(value - printed) > MEASURE_RTOL * abs(printed) + 1e-18:
                    raise NgspiceError(f"{arc.key} (DUT {i}): {name} {value:.9g} s from the waveforms, "
                                       f"{printed:.9g} s from .meas")
            transition /= self.th.slew_derate
            if not (delay > -slew * self.th.ramp_factor and transition > 0):
                raise NgspiceError(f"{arc.key} (DUT {i}): implausible measure delay {delay:g} transition {transition:g}")
            out.append((delay, transition, abs(m[f"q_d{i}"])))
        return out

    def waveform_nets(self) -> list:
        """Every net of every DUT that the trajectory surrogate reads: signal ports and inner nets."""
        inner = sorted({n for d in self.netlist.devices for n in d.nets} - set(self.netlist.ports))
        ports = [p for p in self.netlist.ports if p.upper() not in ("VGND", "VNB", "VSS", "VPWR", "VPB")]
        return [f"d{i}_{p.lower()}" for i in range(len(self.arcs)) for p in ports] \
            + [f"xd{i}.{n.lower()}" for i in range(len(self.arcs)) for n in inner]

    def waveforms(self, ng) -> dict:
        """{"time": .., net: ..} of the last run, for the sensitivity stage."""
        return {"time": ng.vector("time"), **{n: ng.vector(n) for n in self.waveform_nets()}}

    def crossings(self, time, voltage, i: int, arc) -> tuple:
        """(delay, undivided transition) of DUT i from the run's vectors, crossed as .meas crosses them."""
        vdd, th = self.corner.vdd, self.th
        vin = vdd * (th.input_rise if arc.in_edge == "rise" else th.input_fall) / 100
        vout = vdd * (th.output_rise if arc.out_edge == "rise" else th.output_fall) / 100
        wave = voltage(f"d{i}_{arc.output.lower()}")
        times = [first_crossing(time, voltage(f"d{i}_{arc.related.lower()}"), vin, arc.in_edge),
                 first_crossing(time, wave, vout, arc.out_edge)]
        times += [first_crossing(time, wave, level, arc.out_edge) for level in th.slew_levels(arc.out_edge, vdd)]
        if any(t is None for t in times):
            raise NgspiceError(f"{arc.key}: a threshold was not crossed in the waveforms")
        return times[1] - times[0], times[3] - times[2]


def node_key(key: str, z: float) -> str:
    """The results' name of one arc's DUT at length node z."""
    return f"{key}@{z:+g}"


class NodesBench(ArcsBench):
    """One deck of one DUT per (arc, z), each DUT with its own lengths L0 (1 + sigma_rel z), so that one
    transient measures several length nodes of several arcs at one point."""

    def __init__(self, netlist: CellNetlist, duts, corner, thresholds: Thresholds, models: str, sigma_rel: float,
                 flavour: str = "std"):
        self.duts = [(arc, float(z)) for arc, z in duts]
        if not self.duts:
            raise ValueError("a nodes deck needs at least one (arc, z)")
        if len({node_key(arc.key, z) for arc, z in self.duts}) != len(self.duts):
            raise ValueError("a nodes deck holds each (arc, z) once")
        devices = len(self.duts) * len(netlist.devices)
        if devices > MOST_DEVICES:
            raise ValueError(f"{devices} device instances in one nodes deck, over {MOST_DEVICES}")
        if not sigma_rel > 0:
            raise ValueError(f"sigma_rel = {sigma_rel!r} must be positive")
        super().__init__(netlist, [arc for arc, _z in self.duts], corner, thresholds, models, flavour)
        self.sigma_rel = float(sigma_rel)

    def _instance(self, i) -> str:
        return "".join(f" {p}={{{p}_d{i}}}" for p in self.names)

    def _subckt(self) -> str:
        return self.netlist.render(params=True)

    def _readback(self) -> list:
        return [f".meas tran lsum_d{i} param='{'+'.join(f'{self.weights[p]:g}*{p}_d{i}' for p in self.names)}'"
                for i in range(len(self.duts))]

    def keys(self) -> list:
        return [node_key(arc.key, z) for arc, z in self.duts]

    def tran(self, slew: float, load: float, refine: float = 1.0, stop: float | None = None) -> str:
        tmax = min(self._edge(load, slew) / NODE_STEPS, NODE_MAX_STEP) / refine
        stop = self.first_stop(slew, load) if stop is None else stop
        return f"tran {tmax:.4g} {_stop_text(stop)} 0 {tmax:.4g}"

    def lengths_sent(self, lengths: dict | None) -> dict:
        """Every DUT's lengths, l_<device>_d<i>, on every run."""
        if lengths:
            raise ValueError("every DUT of a nodes deck keeps its own lengths")
        return {f"{p}_d{i}": v * (1.0 + self.sigma_rel * z) for i, (_arc, z) in enumerate(self.duts)
                for p, v in self.nominal.items()}

    def readback(self, full: dict) -> dict:
        return {f"lsum_d{i}": sum(self.weights[p] * full[f"{p}_d{i}"] for p in self.names)
                for i in range(len(self.duts))}

    def accepted(self, lengths: dict) -> list:
        shortest = {p: min(v for k, v in lengths.items() if k.rsplit("_d", 1)[0] == p) for p in self.names}
        return super().accepted(shortest)
