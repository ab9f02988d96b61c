"""The arcs deck (architecture 3.3): one DUT per (arc, side state), its own ideal sources and load.

Slew, load and every device length are deck parameters, so one deck is loaded once and each index
point, finite-difference step, anchor or sample is a set of `alterparam` values and one transient.
The input is the library's driver waveform (the kit's `ramp`: full swing over `ramp_factor` x slew),
delay is taken between the library's input and output thresholds, slew between its lower and upper
slew thresholds, divided by slew_derate_from_library.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit.netlist import CellNetlist
from ..spice.ngspice import NgspiceError

DECK = Path(__file__).resolve().parent.parent / "decks" / "arcs.sp"

# Transient settings, fixed by the convergence test (tests/test_bench.py::test_step_convergence):
# halving the maximum step moves no finite-difference sigma by more than 1 %.
STEPS = 160
RELTOL = 1e-4
T0 = 20e-12
# ngspice prints a `.meas ... param` with 6 significant digits, so the length read-back resolves 1e-5
# relative; a bench refuses a cell whose smallest length change of interest (1 % of one device's
# length, at its weight) would move the weighted sum by less than twice that.
READBACK_RTOL = 1e-5
# A generous bound on the output's settling: the weakest pull of a sky130_fd_sc_hd x1 cell is below
# 20 kOhm at every corner in use; the stop time is 3 such time constants past the ramp.
R_BOUND = 20e3
# The maximum step follows the shorter of the input ramp and a rough output edge (R_EDGE x load),
# over STEPS, but never below a quarter of the output edge over STEPS: a fast ramp into a large load
# is resolved by the ramp's breakpoints and the truncation-error control, not by the global step.
R_EDGE = 6e3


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


class ArcsBench:
    """One deck for one (cell, flavour, corner) and a list of arcs."""

    def __init__(self, netlist: CellNetlist, arcs, corner, thresholds: Thresholds, models: str,
                 flavour: str = "std"):
        self.netlist, self.arcs, self.corner, self.th, self.models = netlist, list(arcs), corner, thresholds, models
        self.flavour = flavour
        self.nominal = netlist.lengths()
        self.names = list(self.nominal)
        self.weights = {p: float(i + 1) for i, p in enumerate(self.names)}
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
        lines.append(f"x{k} {' '.join(nodes[p] for p in self.netlist.ports)} {self.netlist.name}")
        lines.append(f"c{k} {nodes[arc.output]} 0 {{cl}}")
        return lines, nodes

    def _measures(self, i, arc, nodes) -> list:
        vdd, th = self.corner.vdd, self.th
        k = f"d{i}"
        inp, out = nodes[arc.related], nodes[arc.output]
        vin = vdd * (th.input_rise if arc.in_edge == "rise" else th.input_fall) / 100
        vout = vdd * (th.output_rise if arc.out_edge == "rise" else th.output_fall) / 100
        edge = arc.out_edge
        lo = vdd * (th.slew_lower_rise if edge == "rise" else th.slew_lower_fall) / 100
        hi = vdd * (th.slew_upper_rise if edge == "rise" else th.slew_upper_fall) / 100
        first, second = (lo, hi) if edge == "rise" else (hi, lo)
        return [
            f".meas tran t_{k} trig v({inp}) val={vin:.6g} {arc.in_edge}=1 targ v({out}) val={vout:.6g} {edge}=1",
            f".meas tran s_{k} trig v({out}) val={first:.6g} {edge}=1 targ v({out}) val={second:.6g} {edge}=1",
            f".meas tran q_{k} integ i(v{k}_{arc.related.lower()})",
        ]

    def deck(self, slew: float = 0.1e-9, load: float = 5e-15) -> str:
        duts, measures = [], []
        for i, arc in enumerate(self.arcs):
            lines, nodes = self._dut(i, arc)
            duts += lines
            measures += self._measures(i, arc, nodes)
        lengths = "\n".join(f".param {p}={v:.9g}" for p, v in self.nominal.items())
        lsum = "+".join(f"{self.weights[p]:g}*{p}" for p in self.names)
        return DECK.read_text().format(
            cell=self.netlist.name, flavour=self.flavour, corner=self.corner.name, models=self.models,
            temp=self.corner.temp, vdd=self.corner.vdd, slew=f"{slew:.9g}", load=f"{load:.9g}", t0=f"{T0:.6g}",
            ramp_factor=f"{self.th.ramp_factor:.12g}", lengths=lengths, subckt=self.netlist.render(),
            duts="\n".join(duts), measures="\n".join(measures), lsum=lsum, reltol=f"{RELTOL:g}",
        )

    def tran(self, slew: float, load: float, refine: float = 1.0) -> str:
        ramp = slew * self.th.ramp_factor
        tail = 30e-12 + 3 * R_BOUND * load
        edge = 10e-12 + 2 * R_EDGE * load
        tmax = max(min(ramp, edge), edge / 4) / STEPS / refine
        return f"tran {tmax:.4g} {T0 + ramp + tail:.6g} 0 {tmax:.4g}"

    # running
    def lengths_sent(self, lengths: dict | None) -> dict:
        """Every l_* on every run, nominal too (alterparam values persist across reset)."""
        full = dict(self.nominal)
        for p, v in (lengths or {}).items():
            if p not in full:
                raise KeyError(f"{p} is no length parameter of {self.netlist.name}")
            full[p] = v
        return full

    def measure(self, ng, slew: float, load: float, lengths: dict | None = None, refine: float = 1.0) -> dict:
        """{arc.key: (delay s, transition s, input charge C)} at one point. The charge is what the
        related pin's source delivers over the whole transient (charge over swing gives the pin's
        capacitance). Raises on any ngspice error, a measure that did not cross, or a read-back of
        the lengths that does not match what was sent."""
        full = self.lengths_sent(lengths)
        ng.run({"sl": slew, "cl": load, **full}, analysis=self.tran(slew, load, refine))
        names = [f"t_d{i}" for i in range(len(self.arcs))] + [f"s_d{i}" for i in range(len(self.arcs))] \
            + [f"q_d{i}" for i in range(len(self.arcs))] + ["lsum"]
        m = ng.measures(names)
        intended = sum(self.weights[p] * v for p, v in full.items())
        if abs(m["lsum"] - intended) > READBACK_RTOL * abs(intended):
            raise NgspiceError(f"length read-back {m['lsum']:.7g} differs from the intended {intended:.7g}")
        out = {}
        for i, arc in enumerate(self.arcs):
            delay, slew_out = m[f"t_d{i}"], m[f"s_d{i}"] / self.th.slew_derate
            if not (delay > -slew * self.th.ramp_factor and slew_out > 0):
                raise NgspiceError(f"{arc.key}: implausible measure delay {delay:g} transition {slew_out:g}")
            out[arc.key] = (delay, slew_out, abs(m[f"q_d{i}"]))
        return out
