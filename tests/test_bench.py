import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma.cell import arcs as arcs_mod
from lithe_sigma.cell import bench as bench_mod
from lithe_sigma.cell.sensitivity import forward_slope
from lithe_sigma.kit import header as header_mod
from lithe_sigma.kit import netlist, sky130
from lithe_sigma.spice.ngspice import MeasureFailed, NgspiceError

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
CELL = "sky130_fd_sc_hd__nand3_1"
MARK = "RESULT "
SLEW, LOAD = 282.3e-12, 22.06e-15
# the first try stops before every output has crossed here
SEARCHED = (10e-12, 0.5e-15)
SIGMA_REL = 0.04
DELTAS = (0.0, 0.02, 0.04)


def _env():
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env["PYTHONPATH"] = str(ROOT) + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    return env


def _result(stdout: str, stderr: str):
    found = [l[len(MARK):] for l in stdout.splitlines() if l.startswith(MARK)]
    assert len(found) == 1, stdout[-2000:] + stderr[-3000:]
    return json.loads(found[0])


def _in_workers(models, tmp_path, bodies) -> list:
    """Every row that each body's bench process returns, one process and folder a body."""
    procs = []
    for w, body in enumerate(bodies):
        (tmp_path / f"w{w}").mkdir()
        procs.append(subprocess.Popen([sys.executable, "-c", bench_code(models, body)], cwd=tmp_path / f"w{w}",
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=_env()))
    rows = []
    for p in procs:
        stdout, stderr = p.communicate(timeout=3600)
        assert p.returncode == 0, stdout[-2000:] + stderr[-3000:]
        rows += _result(stdout, stderr)
    return rows


def child(code: str, cwd: Path, timeout: float = 300):
    done = subprocess.run([sys.executable, "-c", code], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout, env=_env())
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-3000:]
    return _result(done.stdout, done.stderr)


def bench_code(models: str, body: str) -> str:
    return textwrap.dedent(f"""
        import json
        from lithe_sigma.spice.ngspice import NgSpice
        from lithe_sigma.kit import netlist, sky130
        from lithe_sigma.cell import arcs, bench, sensitivity
        def result(x):
            print({MARK!r} + json.dumps(x), flush=True)
        b = bench.ArcsBench(netlist.read_cell("nand3_1"),
                            arcs.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
                            sky130.corner("tt_025C_1v80"), bench.Thresholds(), {models!r})
        ng = NgSpice.get()
        ng.load(b.deck())
        """) + textwrap.dedent(body)


def nand3_bench(models="* no models"):
    return bench_mod.ArcsBench(netlist.read_cell("nand3_1"), arcs_mod.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
                               TT, bench_mod.Thresholds(), models)


# arcs

@pytest.fixture(scope="module")
def kit_function():
    """Y's function as the kit's tt Liberty states it."""
    info = header_mod.cell_info(TT.liberty, CELL)
    inputs = [p.name for p in info.pins if p.direction == "input"]
    (out,) = [p for p in info.pins if p.direction == "output"]
    return inputs, out.name, out.function


def test_nand3_1_arcs(kit_function, models):
    inputs, output, function = kit_function
    assert inputs == ["A", "B", "C"] and output == "Y"
    found = arcs_mod.arcs(inputs, output, function)
    assert len(found) == 6
    assert {(a.related, a.in_edge, a.out_edge) for a in found} == {
        (p, e, {"rise": "fall", "fall": "rise"}[e]) for p in "ABC" for e in ("rise", "fall")}
    for a in found:
        assert a.sense == "negative_unate"
        assert a.output == "Y"
        assert dict(a.side) == {p: 1 for p in "ABC" if p != a.related}
    b = bench_mod.ArcsBench(netlist.read_cell("nand3_1"), found, TT, bench_mod.Thresholds(), models)
    deck = b.deck()
    assert len(re.findall(rf"^xd\d+ .* {CELL}$", deck, re.M)) == 6
    for kind in ("t", "s", "q"):
        assert len(re.findall(rf"^\.meas tran {kind}_d\d+ ", deck, re.M)) == 6
    assert len(re.findall(r"^\.meas tran lsum param=", deck, re.M)) == 1


# the analysis card

def test_deck_carries_the_analysis_card_of_its_point():
    b = nand3_bench()
    deck = b.deck(SLEW, LOAD)
    cards = re.findall(r"^\.tran .*$", deck, re.M)
    assert cards == ["." + b.tran(SLEW, LOAD)]
    assert cards[0].split()[2] == f"{b.first_stop(SLEW, LOAD):.6g}"
    assert re.findall(r"^\.tran .*$", b.deck(SLEW, LOAD, stop=1.234567891e-9), re.M) == \
        ["." + b.tran(SLEW, LOAD, stop=1.234567891e-9)]
    assert " 1.23457e-09 " in b.tran(SLEW, LOAD, stop=1.234567891e-9)
    # the card sits after every measure, just before .end
    lines = deck.strip().splitlines()
    assert lines[-1] == ".end" and lines[-2] == cards[0]


# stop-time search

class Waves:
    """Stands in for the binding. DUT i's output runs linearly from its start rail to the other between
    moves[i] = (start, end) seconds and never moves when moves[i] is None. Like ngspice, a run raises
    MeasureFailed when an output has not passed its last slew threshold by the stop."""

    def __init__(self, bench, moves, error=None, fail_measures=False):
        self.bench, self.moves, self.error, self.fail_measures = bench, moves, error, fail_measures
        self.stops = []

    def wave(self, i, time):
        arc = self.bench.arcs[i]
        vdd = self.bench.corner.vdd
        v0, v1 = (0.0, vdd) if arc.out_edge == "rise" else (vdd, 0.0)
        if self.moves[i] is None:
            return np.full_like(time, v0)
        a, e = self.moves[i]
        return v0 + (v1 - v0) * np.clip((time - a) / (e - a), 0.0, 1.0)

    def run(self, params, analysis, accept=()):
        self.params = params
        stop = float(analysis.split()[2])
        self.stops.append(stop)
        self.time = np.linspace(0.0, stop, 8001)
        if self.error:
            raise NgspiceError(self.error)
        short = [i for i, arc in enumerate(self.bench.arcs)
                 if bench_mod.first_crossing(self.time, self.wave(i, self.time),
                                             self.bench.th.slew_levels(arc.out_edge, self.bench.corner.vdd)[1],
                                             arc.out_edge) is None]
        if short or self.fail_measures:
            raise MeasureFailed(f"{analysis}: .meas tran t_d{(short or [0])[0]} ... failed!")

    def vector(self, name):
        if name == "time":
            return self.time
        i = int(name[1:name.index("_")])
        arc = self.bench.arcs[i]
        if name.endswith("_" + arc.output.lower()):
            return self.wave(i, self.time)
        vdd, t0 = self.bench.corner.vdd, bench_mod.T0
        ramp = np.clip((self.time - t0) / (self.params["sl"] * self.bench.th.ramp_factor), 0.0, 1.0)
        return vdd * ramp if arc.in_edge == "rise" else vdd * (1.0 - ramp)

    def measures(self, names):
        b = self.bench
        out = {"lsum": sum(b.weights[p] * self.params[p] for p in b.names)}
        for i, arc in enumerate(b.arcs):
            delay, transition = b.crossings(self.time, self.vector, i, arc)
            out.update({f"t_d{i}": delay, f"s_d{i}": transition, f"q_d{i}": 1e-15})
        return {n.lower(): out[n.lower()] for n in names}


def _needed(bench, moves, slew):
    """Every output's last crossing plus SETTLE transitions, for made-up linear edges (20-80 %)."""
    ramp_end = bench_mod.T0 + slew * bench.th.ramp_factor
    out = ramp_end
    for a, e in moves:
        out = max(out, max(a + 0.8 * (e - a), ramp_end) + bench_mod.SETTLE * 0.6 * (e - a))
    return out


def _ladder(bench, slew, load):
    """The stops the search tries while some output has not crossed, each printed to 6 digits as the
    bench prints it."""
    ramp_end = bench_mod.T0 + slew * bench.th.ramp_factor
    stops = [float(f"{bench.first_stop(slew, load):.6g}")]
    while len(stops) < bench_mod.STOP_RUNS:
        stops.append(float(f"{ramp_end + 2 * (stops[-1] - ramp_end):.6g}"))
    return stops


def test_search_keeps_a_first_try_that_covers_every_output():
    b = nand3_bench()
    first = b.first_stop(SLEW, LOAD)
    moves = [(0.5e-9, 0.6e-9)] * 6
    assert _needed(b, moves, SLEW) < first
    ng = Waves(b, moves)
    r = b.measure(ng, SLEW, LOAD)
    assert len(r) == 6
    assert ng.stops == [pytest.approx(first, rel=1e-6, abs=0)] and b.last_runs == 1
    assert b.last_stop == ng.stops[-1]


class Skewed(Waves):
    """.meas that prints every delay and transition off by `factor` from the waveforms."""

    def __init__(self, bench, moves, factor):
        super().__init__(bench, moves)
        self.factor = factor

    def measures(self, names):
        return {n: v * self.factor if n[0] in "ts" and n != "lsum" else v for n, v in super().measures(names).items()}


@pytest.mark.parametrize("factor,raises", [(1 + 0.9e-5, False), (1 - 0.9e-5, False), (1 + 1.1e-5, True),
                                           (1 - 1.1e-5, True)])
def test_meas_must_agree_with_the_waveforms(factor, raises):
    b = nand3_bench()
    moves = [(0.5e-9, 0.6e-9)] * 6
    if raises:
        with pytest.raises(NgspiceError, match="from the waveforms"):
            b.measure(Skewed(b, moves, factor), SLEW, LOAD)
    else:
        plain = b.measure(Waves(b, moves), SLEW, LOAD)
        assert b.measure(Skewed(b, moves, factor), SLEW, LOAD) == plain


def test_search_runs_on_past_the_last_crossing():
    """One output crosses after the first try: the stop doubles past the ramp, then the run is
    repeated to SETTLE transitions past that output's last crossing."""
    b = nand3_bench()
    ladder = _ladder(b, SLEW, LOAD)
    late = (ladder[1] * 0.95 - 0.3e-9, ladder[1] * 0.95)
    moves = [(0.5e-9, 0.6e-9)] * 3 + [late] + [(0.5e-9, 0.6e-9)] * 2
    ng = Waves(b, moves)
    b.measure(ng, SLEW, LOAD)
    need = _needed(b, moves, SLEW)
    assert ng.stops[:2] == [pytest.approx(x, rel=1e-6, abs=0) for x in ladder[:2]]
    assert len(ng.stops) == 3 and b.last_runs == 3
    assert ng.stops[-1] == pytest.approx(need, rel=1e-5, abs=0) and ng.stops[-1] >= need * (1 - 1e-5)


@pytest.mark.parametrize("late", [1, 4])
def test_search_takes_the_latest_output(late):
    """Two outputs need more than the first try; the later one sets the stop, in either DUT order."""
    b = nand3_bench()
    moves = [(0.5e-9, 0.6e-9)] * 6
    moves[1], moves[late] = (2.0e-9, 2.5e-9), (2.0e-9, 3.0e-9)
    ng = Waves(b, moves)
    b.measure(ng, SLEW, LOAD)
    assert ng.stops[-1] == pytest.approx(_needed(b, moves, SLEW), rel=1e-5, abs=0)
    assert ng.stops[-1] == pytest.approx(3.0e-9 - 0.2e-9 + bench_mod.SETTLE * 0.6e-9, rel=1e-5, abs=0)


def test_search_limit_by_count():
    """Arc 2's output passes its last threshold just before the next-to-last doubled stop, so the
    last run can settle it. Just after that stop, the last doubled stop sees the crossing but not
    the settled output, and the runs are used up."""
    b = nand3_bench()
    ladder = _ladder(b, SLEW, LOAD)
    edge = 1.5 * (ladder[-2] - ladder[-3])

    def moves(last):
        out = [(0.5e-9, 0.6e-9)] * 6
        out[2] = (last - 0.8 * edge, last + 0.2 * edge)
        return out

    ng = Waves(b, moves(ladder[-2] * (1 - 1e-3)))
    b.measure(ng, SLEW, LOAD)
    assert len(ng.stops) == bench_mod.STOP_RUNS and b.last_runs == bench_mod.STOP_RUNS

    ng = Waves(b, moves(ladder[-2] * (1 + 1e-3)))
    with pytest.raises(NgspiceError, match="had not settled") as e:
        b.measure(ng, SLEW, LOAD)
    print(e.value)
    assert len(ng.stops) == bench_mod.STOP_RUNS
    assert ng.stops[-1] == pytest.approx(ladder[-1], rel=1e-6, abs=0)
    assert b.last_stop is None


def test_an_output_that_never_moves_fails_naming_its_arc():
    b = nand3_bench()
    moves = [(0.5e-9, 0.6e-9)] * 6
    moves[3] = None
    ng = Waves(b, moves)
    with pytest.raises(NgspiceError, match="never passed") as e:
        b.measure(ng, SLEW, LOAD)
    print(e.value)
    assert b.arcs[3].key in str(e.value) and b.arcs[2].key not in str(e.value)
    assert "nand3_1" in str(e.value) and f"{bench_mod.STOP_RUNS} runs up to {ng.stops[-1]:.4g} s" in str(e.value)
    assert len(ng.stops) == bench_mod.STOP_RUNS
    assert ng.stops == [pytest.approx(x, rel=1e-6, abs=0) for x in _ladder(b, SLEW, LOAD)]


def test_a_failed_measure_with_every_output_crossed_raises():
    b = nand3_bench()
    ng = Waves(b, [(0.5e-9, 0.6e-9)] * 6, fail_measures=True)
    with pytest.raises(NgspiceError, match="every output crossed, yet") as e:
        b.measure(ng, SLEW, LOAD)
    assert not isinstance(e.value, MeasureFailed)
    assert len(ng.stops) == 1


def test_an_ngspice_error_is_not_retried():
    b = nand3_bench()
    ng = Waves(b, [(0.5e-9, 0.6e-9)] * 6, error="doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(NgspiceError, match="Timestep too small"):
        b.measure(ng, SLEW, LOAD)
    assert len(ng.stops) == 1


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_crossing_just_either_side_of_the_level(edge):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    sign = 1.0 if edge == "rise" else -1.0
    wave = sign * np.array([0.0, 0.5, 1.0, 1.0])
    assert bench_mod.first_crossing(time, wave, sign * 0.75, edge) == pytest.approx(1.5)
    assert bench_mod.first_crossing(time, wave, sign * 1.0, edge) == pytest.approx(2.0)
    assert bench_mod.first_crossing(time, wave, sign * 1.0001, edge) is None
    assert bench_mod.first_crossing(time, wave[::-1], sign * 0.75, edge) is None


# one point

@pytest.fixture(scope="module")
def measured(models, tmp_path_factory):
    """bench.measure at (SLEW, LOAD) and at SEARCHED, nominal lengths, each with the stop it found."""
    code = bench_code(models, f"""
        out = []
        for s, c in [({SLEW!r}, {LOAD!r}), {SEARCHED!r}]:
            r = b.measure(ng, s, c)
            out.append({{"arcs": r, "stop": b.last_stop, "runs": b.last_runs}})
        result(out)
        """)
    point, searched = child(code, tmp_path_factory.mktemp("point"))
    return {(SLEW, LOAD): point, SEARCHED: searched}


def test_measure_at_one_point(measured):
    arcs = measured[(SLEW, LOAD)]["arcs"]
    assert len(arcs) == 6
    print(f"stop {measured[(SLEW, LOAD)]['stop'] * 1e12:.1f} ps after {measured[(SLEW, LOAD)]['runs']} runs")
    for key, (delay, transition, charge, stop) in arcs.items():
        # every arc carries the stop of the one run that measured them all
        assert stop == measured[(SLEW, LOAD)]["stop"]
        print(f"{key}: delay {delay * 1e12:.3f} ps, transition {transition * 1e12:.3f} ps, "
              f"charge {charge * 1e15:.4f} fC ({charge / TT.vdd * 1e15:.4f} fF)")
        for x in (delay, transition, charge):
            assert math.isfinite(x) and x > 0
        # a delay and a transition at this slew and load are tens to hundreds of ps, a pin a few fF
        assert 10e-12 < delay < 2e-9 and 10e-12 < transition < 2e-9
        assert 0.1e-15 < charge / TT.vdd < 20e-15


def _kit_subckt() -> str:
    """nand3_1's subcircuit as the kit writes it (sizes in its own units), sliced from its file."""
    text = sky130.CELL_SPICE.read_text()
    start = text.index(f".subckt {CELL} ")
    return text[start:text.index(".ends", start) + len(".ends")]


def test_delay_matches_a_deck_written_here(measured, models, tmp_path):
    """One nand3_1 instance per input edge of A and of C, B and the other input high, the input a
    full-swing ramp over slew/0.6 from 50 ps, delay between the 50 % crossings, output slew 20-80 %;
    run by the ngspice program (not the binding) at a 0.25 ps maximum step."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice program is not on PATH"
    ramp = SLEW / 0.6
    vdd = TT.vdd
    lines = ["* nand3_1 at tt: A and C, each edge, one instance each", models, f".temp {TT.temp}",
             ".option reltol=1e-4", _kit_subckt(), f"vdd vpwr 0 {vdd}"]
    meas = []
    for pin in ("a", "c"):
        for edge in ("rise", "fall"):
            k = f"{pin}{edge}"
            v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
            ins = {p: f"{p}_{k}" for p in "abc"}
            lines.append(f"v{k} {ins[pin]} 0 pwl(0 {v0} 50p {v0} {50e-12 + ramp:.9e} {v1})")
            lines += [f"v{k}_{p} {ins[p]} 0 {vdd}" for p in "abc" if p != pin]
            lines.append(f"x{k} {ins['a']} {ins['b']} {ins['c']} 0 0 vpwr vpwr y_{k} {CELL}")
            lines.append(f"c{k} y_{k} 0 {LOAD:.9e}")
            out = "fall" if edge == "rise" else "rise"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
            meas.append(f".meas tran t_{k} trig v({ins[pin]}) val={vdd / 2} {edge}=1 targ v(y_{k}) val={vdd / 2} {out}=1")
            meas.append(f".meas tran s_{k} trig v(y_{k}) val={lo} {out}=1 targ v(y_{k}) val={hi} {out}=1")
    lines += [".tran 0.25p 3n"] + meas + [".end"]
    (tmp_path / "nand3_1.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "nand3_1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=_env())
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^\s*([ts]_[ac](?:rise|fall))\s+=\s+([-+0-9.eE]+)", done.stdout, re.M))
    assert len(found) == 8, done.stdout[-3000:]
    worst = 0.0
    for pin in ("a", "c"):
        for edge in ("rise", "fall"):
            out = "fall" if edge == "rise" else "rise"
            key = f"{pin}_{out}_" + "".join(f"{p}1" for p in "abc" if p != pin)
            delay, transition, *_rest = measured[(SLEW, LOAD)]["arcs"][key]
            d_hand, s_hand = float(found[f"t_{pin}{edge}"]), float(found[f"s_{pin}{edge}"])
            print(f"{key}: delay bench {delay * 1e12:.4f} ps, here {d_hand * 1e12:.4f} ps; "
                  f"transition bench {transition * 1e12:.4f} ps, here {s_hand * 1e12:.4f} ps")
            worst = max(worst, abs(delay / d_hand - 1), abs(transition / s_hand - 1))
            assert delay == pytest.approx(d_hand, rel=1e-3, abs=0)
            assert transition == pytest.approx(s_hand, rel=1e-3, abs=0)
    print(f"largest relative difference {worst:.2e}")


@pytest.mark.parametrize("point", [(SLEW, LOAD), SEARCHED])
def test_rendered_deck_runs_on_its_own(measured, models, point, tmp_path):
    """The deck of a measured point, its card stopping where the search stopped, run by the ngspice
    program in a folder of its own with no .spiceinit: every measure agrees with the binding's."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice program is not on PATH"
    b = nand3_bench(models)
    got = measured[point]
    print(f"slew {point[0] * 1e12:g} ps, load {point[1] * 1e15:g} fF: stop {got['stop'] * 1e12:.1f} ps after "
          f"{got['runs']} runs, first try {b.first_stop(*point) * 1e12:.1f} ps")
    if point == SEARCHED:
        assert got["stop"] > b.first_stop(*point)
    (tmp_path / "arcs.sp").write_text(b.deck(*point, stop=got["stop"]))
    env = dict(_env(), HOME=str(tmp_path))
    done = subprocess.run([ngspice, "-b", "arcs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=env)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {k: float(v) for k, v in re.findall(r"^\s*([tsq]_d\d+|lsum)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}
    n = len(b.arcs)
    assert len(found) == 3 * n + 1, done.stdout[-3000:]
    assert "failed" not in done.stdout + done.stderr
    assert found["lsum"] == pytest.approx(sum(b.weights[p] * v for p, v in b.nominal.items()), rel=1e-5)
    worst = 0.0
    for i, arc in enumerate(b.arcs):
        delay, transition, charge, _stop = got["arcs"][arc.key]
        hand = (found[f"t_d{i}"], found[f"s_d{i}"] / b.th.slew_derate, abs(found[f"q_d{i}"]))
        print(f"{arc.key}: delay {delay * 1e12:.4f} / {hand[0] * 1e12:.4f} ps, transition "
              f"{transition * 1e12:.4f} / {hand[1] * 1e12:.4f} ps, charge {charge * 1e15:.5f} / {hand[2] * 1e15:.5f} fC")
        for value, want in zip((delay, transition, charge), hand):
            worst = max(worst, abs(value / want - 1))
            assert value == pytest.approx(want, rel=1e-3, abs=0)
    print(f"largest relative difference {worst:.2e}")


# step convergence

@pytest.fixture(scope="module")
def kit_axes():
    """nand3_1's index grid in the kit's tt Liberty, (slews s, loads F)."""
    header = header_mod.read_header(TT.liberty)
    info = header_mod.cell_info(TT.liberty, CELL)
    (out,) = [p for p in info.pins if p.direction == "output"]
    grids = {(tuple(g.index_1), tuple(g.index_2)) for t in out.timings for g in t.grids.values()}
    assert len(grids) == 1
    (i1, i2), = grids
    return [float(header.to_seconds(x)) for x in i1], [float(header.to_farads(x)) for x in i2]


@pytest.fixture(scope="module")
def kit_grid(kit_axes):
    """The four corners and the centre of nand3_1's index grid in the kit's tt Liberty, in s and F."""
    slews, loads = kit_axes
    assert len(slews) % 2 == 1 and len(loads) % 2 == 1
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
            (slews[len(slews) // 2], loads[len(loads) // 2])]


def test_step_convergence(models, kit_grid, tmp_path):
    """At each point, the finite-difference delay and transition sigma (SIGMA_REL x |forward slope|
    from delta 0, 0.02, 0.04) moves by no more than max(1 %, 0.01 ps) when the maximum step is
    halved. The transients are dealt alternately to two processes. Each sends every length on every
    run, so a run does not depend on the process it lands in."""
    points = kit_grid
    jobs = [(n, refine, d) for n in range(len(points)) for refine in (1, 2) for d in DELTAS]
    bodies = [f"""
            out = []
            for n, refine, d in {jobs[w::2]!r}:
                s, c = {points!r}[n]
                r = b.measure(ng, s, c, sensitivity.lengthened(b.nominal, d), refine=refine)
                out.append([n, refine, d, r])
            result(out)
            """ for w in range(2)]
    runs = {(n, refine, d): r for n, refine, d, r in _in_workers(models, tmp_path, bodies)}
    assert set(runs) == set(jobs)
    found = {refine: [{key: [[runs[(n, refine, d)][key][k] for d in DELTAS] for k in (0, 1)]
                       for key in runs[(n, refine, 0.0)]} for n in range(len(points))] for refine in (1, 2)}
    worst, misses = 0.0, []
    for n, (s, c) in enumerate(points):
        for key in found[1][n]:
            for kind, k in (("delay", 0), ("transition", 1)):
                sig = {r: SIGMA_REL * abs(forward_slope(*found[r][n][key][k])) for r in (1, 2)}
                moved = abs(sig[1] - sig[2])
                limit = max(0.01 * sig[2], 0.01e-12)
                print(f"slew {s * 1e12:g} ps, load {c * 1e15:g} fF, {key} {kind}: sigma {sig[1] * 1e12:.4f} ps, "
                      f"half step {sig[2] * 1e12:.4f} ps, moved {moved * 1e12:.4f} ps of {limit * 1e12:.4f} ps")
                worst = max(worst, moved / limit)
                if moved > limit:
                    misses.append((s, c, key, kind, moved, limit))
    print(f"delay and transition sigma: largest share of the limit {worst:.2f}")
    assert not misses, misses


# the nodes deck of the direct reference

NODE_ZS = (-1.0, 0.0, 1.0)
# halving the nodes deck's step may move a difference T(z) - T(0) by a fifth of the gate's bound at most,
# the arcs deck's own rule (1 % against the 5 % bound)
STEP_SHARE = 0.2


def nodes_bench(duts, models="* no models"):
    return bench_mod.NodesBench(netlist.read_cell("nand3_1"), duts, TT, bench_mod.Thresholds(), models, SIGMA_REL)


def cards_of(b):
    return re.findall(r"^\.tran .*$", b.deck(SLEW, LOAD), re.M)


def test_nodes_deck_gives_every_dut_its_own_lengths():
    arcs = nand3_bench().arcs[:2]
    b = nodes_bench([(a, z) for a in arcs for z in NODE_ZS])
    deck = b.deck(SLEW, LOAD)
    assert b.keys() == [f"{a.key}@{z:+g}" for a in arcs for z in NODE_ZS]
    declared = re.search(rf"^\.subckt {CELL} .* params: (.*)$", deck, re.M).group(1)
    assert dict(w.split("=") for w in declared.split()) == {p: f"{v:.12g}" for p, v in b.nominal.items()}
    assert not re.search(r"^\.param l_[a-z0-9]+=", deck, re.M)
    for i, (arc, z) in enumerate(b.duts):
        (line,) = re.findall(rf"^xd{i} .*$", deck, re.M)
        assert line.endswith(CELL + "".join(f" {p}={{{p}_d{i}}}" for p in b.names))
        for p, v in b.nominal.items():
            assert re.findall(rf"^\.param {p}_d{i}=(\S+)$", deck, re.M) == [f"{v * (1 + SIGMA_REL * z):.12g}"]
        assert len(re.findall(rf"^\.meas tran lsum_d{i} param=", deck, re.M)) == 1
    assert cards_of(b) == ["." + b.tran(SLEW, LOAD)]
    assert float(b.tran(SLEW, LOAD).split()[1]) == pytest.approx(b._edge(LOAD, SLEW) / bench_mod.NODE_STEPS, rel=1e-3, abs=0)
    heavy = 150e-15
    assert b._edge(heavy, SLEW) / bench_mod.NODE_STEPS > bench_mod.NODE_MAX_STEP
    assert float(b.tran(SLEW, heavy).split()[1]) == pytest.approx(bench_mod.NODE_MAX_STEP, rel=1e-3, abs=0)


def test_nodes_deck_limits():
    arcs = nand3_bench().arcs
    most = bench_mod.MOST_DEVICES // len(netlist.read_cell("nand3_1").devices)
    duts = [(arcs[k % len(arcs)], k // len(arcs) / 10) for k in range(most + 1)]
    nodes_bench(duts[:most])
    with pytest.raises(ValueError, match=f"over {bench_mod.MOST_DEVICES}"):
        nodes_bench(duts)
    with pytest.raises(ValueError, match="once"):
        nodes_bench([(arcs[0], 1.0), (arcs[0], 1.0)])
    with pytest.raises(ValueError, match="at least one"):
        nodes_bench([])
    b = nodes_bench([(arcs[0], 1.0)])
    with pytest.raises(ValueError, match="own lengths"):
        b.measure(Waves(b, [(0.5e-9, 0.6e-9)]), SLEW, LOAD, {"l_x0": 0.15})


class NodeWaves(Waves):
    """Waves for a nodes deck, whose read-back is one weighted sum per DUT. With `stale`, that DUT's sum
    is read as if its first device had kept a length 1 % short."""

    def __init__(self, bench, moves, stale=None):
        super().__init__(bench, moves)
        self.stale = stale

    def measures(self, names):
        b = self.bench
        out = {}
        for i, arc in enumerate(b.arcs):
            out[f"lsum_d{i}"] = sum(b.weights[p] * self.params[f"{p}_d{i}"] for p in b.names)
            delay, transition = b.crossings(self.time, self.vector, i, arc)
            out.update({f"t_d{i}": delay, f"s_d{i}": transition, f"q_d{i}": 1e-15})
        if self.stale is not None:
            first = b.names[0]
            out[f"lsum_d{self.stale}"] -= b.weights[first] * 0.01 * self.params[f"{first}_d{self.stale}"]
        return {n.lower(): out[n.lower()] for n in names}


@pytest.mark.parametrize("stale", [None, 0, 4])
def test_nodes_deck_reads_back_every_dut(stale):
    arcs = nand3_bench().arcs[:2]
    b = nodes_bench([(a, z) for a in arcs for z in NODE_ZS])
    ng = NodeWaves(b, [(0.5e-9, 0.6e-9)] * len(b.duts), stale)
    if stale is None:
        found = b.measure(ng, SLEW, LOAD)
        assert list(found) == b.keys()
        assert {p: v for p, v in ng.params.items() if p not in ("sl", "cl")} == {
            f"{p}_d{i}": v * (1 + SIGMA_REL * z) for i, (_arc, z) in enumerate(b.duts) for p, v in b.nominal.items()}
    else:
        with pytest.raises(NgspiceError, match=f"read-back lsum_d{stale} "):
            b.measure(ng, SLEW, LOAD)


@pytest.fixture(scope="module")
def nodes_measured(models, tmp_path_factory):
    """A nodes deck of two arcs at z = -1, 0, +1 at (SLEW, LOAD), and the arcs deck at the same step and stop
    at each of those lengths."""
    code = bench_code(models, f"""
        n = bench.NodesBench(b.netlist, [(a, z) for a in b.arcs[:2] for z in {NODE_ZS!r}], b.corner, b.th, b.models,
                             {SIGMA_REL!r})
        ng.load(n.deck())
        nodes = n.measure(ng, {SLEW!r}, {LOAD!r})
        step = float(n.tran({SLEW!r}, {LOAD!r}).split()[1])
        refine = float(b.tran({SLEW!r}, {LOAD!r}).split()[1]) / step
        ng.load(b.deck())
        arcs = {{}}
        for z in {NODE_ZS!r}:
            arcs[z] = b.measure(ng, {SLEW!r}, {LOAD!r}, sensitivity.lengthened(b.nominal, {SIGMA_REL!r} * z),
                                refine=refine, first=n.last_stop)
            assert b.last_stop == n.last_stop
        result({{"nodes": nodes, "stop": n.last_stop, "steps": [n.tran({SLEW!r}, {LOAD!r}),
                 b.tran({SLEW!r}, {LOAD!r}, refine)], "arcs": [[z, r] for z, r in arcs.items()]}})
        """)
    return child(code, tmp_path_factory.mktemp("nodes"))


def test_nodes_deck_measures_as_the_arcs_deck_at_each_length(nodes_measured):
    """Each DUT of the nodes deck matches the arcs deck run at its lengths with the same step and stop."""
    got = nodes_measured
    assert got["steps"][0].split()[1] == got["steps"][1].split()[1]
    arcs = {z: r for z, r in got["arcs"]}
    worst = 0.0
    for key, values in got["nodes"].items():
        arc, z = key.split("@")
        for n, name in ((0, "delay"), (1, "transition")):
            want = arcs[float(z)][arc][n]
            print(f"{key} {name}: nodes deck {values[n] * 1e12:.5f} ps, arcs deck {want * 1e12:.5f} ps")
            worst = max(worst, abs(values[n] / want - 1))
            assert values[n] == pytest.approx(want, rel=1e-5, abs=0)
    # the lengths took: z = +1 is slower than z = -1 by more than the comparison's resolution
    for arc in {k.split("@")[0] for k in got["nodes"]}:
        assert abs(got["nodes"][f"{arc}@+1"][0] / got["nodes"][f"{arc}@-1"][0] - 1) > 100 * 1e-5
    print(f"largest relative difference {worst:.2e}")


def test_rendered_nodes_deck_runs_on_its_own(nodes_measured, models, tmp_path):
    """The nodes deck, its card stopping where the binding's search stopped, run by the ngspice program."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice program is not on PATH"
    b = nodes_bench([(a, z) for a in nand3_bench().arcs[:2] for z in NODE_ZS], models)
    (tmp_path / "nodes.sp").write_text(b.deck(SLEW, LOAD, stop=nodes_measured["stop"]))
    done = subprocess.run([ngspice, "-b", "nodes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(_env(), HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {k: float(v) for k, v in re.findall(r"^\s*([tsq]_d\d+|lsum_d\d+)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}
    assert len(found) == 4 * len(b.duts), done.stdout[-3000:]
    assert "failed" not in done.stdout + done.stderr
    sent = b.lengths_sent(None)
    for name, value in b.readback(sent).items():
        assert found[name] == pytest.approx(value, rel=1e-5)
    for i, key in enumerate(b.keys()):
        delay, transition, *_rest = nodes_measured["nodes"][key]
        assert found[f"t_d{i}"] == pytest.approx(delay, rel=1e-5, abs=0)
        assert found[f"s_d{i}"] / b.th.slew_derate == pytest.approx(transition, rel=1e-5, abs=0)


def test_nodes_step_convergence(models, kit_axes, kit_grid, tmp_path):
    """At each point, every arc at z = -2, -1, 0, +1, +2 in one nodes deck: halving the step moves no
    difference T(z) - T(0) by more than STEP_SHARE of the gate's bound on it. Beside the kit grid's corners
    and centre, its second slew into its second load from the top, where the study of NODE_STEPS found the
    largest move (0.14)."""
    from lithe_sigma.cell import reference
    slews, loads = kit_axes
    points = kit_grid + [(slews[1], loads[-2])]
    zs = (-2.0, -1.0, 0.0, 1.0, 2.0)
    jobs = [(n, refine) for n in range(len(points)) for refine in (1, 2)]
    bodies = [f"""
            n = bench.NodesBench(b.netlist, [(a, z) for a in b.arcs for z in {zs!r}], b.corner, b.th, b.models,
                                 {SIGMA_REL!r})
            ng.load(n.deck())
            out = []
            for k, refine in {jobs[w::2]!r}:
                s, c = {points!r}[k]
                out.append([k, refine, n.measure(ng, s, c, refine=refine)])
            result(out)
            """ for w in range(2)]
    runs = {(k, refine): r for k, refine, r in _in_workers(models, tmp_path, bodies)}
    assert set(runs) == set(jobs)
    worst, misses = 0.0, []
    for k, (s, c) in enumerate(points):
        for key in {name.split("@")[0] for name in runs[(k, 1)]}:
            for n, name in ((0, "delay"), (1, "transition")):
                coarse, fine = ({z: runs[(k, refine)][f"{key}@{z:+g}"][n] for z in zs} for refine in (1, 2))
                share = reference.step_share(coarse, fine)
                print(f"slew {s * 1e12:g} ps, load {c * 1e15:g} fF, {key} {name}: T(+1) - T(0) "
                      f"{(fine[1.0] - fine[0.0]) * 1e12:+.4f} ps, largest move {share:.3f} of the bound")
                worst = max(worst, share)
                if share > STEP_SHARE:
                    misses.append((s, c, key, name, share))
    print(f"largest move of a difference: {worst:.3f} of the bound")
    assert not misses, misses


def test_contiguous_chunks_keep_neighbours_together():
    from lithe_sigma.spice import pool
    assert pool.chunks(list(range(7)), 3, contiguous=True) == [[0, 1], [2, 3], [4, 5, 6]]
    assert pool.chunks(list(range(7)), 3) == [[0, 3, 6], [1, 4], [2, 5]]
    assert pool.chunks([5], 3, contiguous=True) == [[5]]


def test_measure_decks_runs_each_point_on_its_own_deck(models, tmp_path, monkeypatch):
    """Runs on two decks, the second worker's task switching back to the first deck."""
    from lithe_sigma.spice import pool
    arcs = nand3_bench().arcs
    benches = [nodes_bench([(arcs[0], 0.0), (arcs[0], 1.0)], models), nodes_bench([(arcs[3], -1.0), (arcs[3], 0.0)], models)]
    runs = [(0, SLEW, LOAD, None), (1, SLEW, LOAD, None), (0, *SEARCHED, None)]
    monkeypatch.chdir(tmp_path)
    found = pool.measure_decks(benches, runs, n=2)
    assert [list(r) for r in found] == [benches[k].keys() for k, *_rest in runs]
    for r in found:
        for delay, transition, charge, stop in r.values():
            assert 0 < delay < stop and 0 < transition < stop and charge > 0
    # the second point's stop search went past its first try, on the first deck's DUTs
    assert next(iter(found[2].values()))[3] > benches[0].first_stop(*SEARCHED)
