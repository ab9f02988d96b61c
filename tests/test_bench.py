"""The arcs bench (architecture 3.3) on nand3_1 at tt: its arcs, one measured point, a second
simulation from a deck written out in this file and run by the ngspice program, and the step
convergence rule the bench's STEPS constant was fixed by (design-review R7).

Every ngspice run is in a fresh python in its own folder (libngspice holds one circuit per process).
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from lithe_sigma.cell import arcs as arcs_mod
from lithe_sigma.cell import bench as bench_mod
from lithe_sigma.cell.sensitivity import forward_slope
from lithe_sigma.kit import header as header_mod
from lithe_sigma.kit import netlist, sky130

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
CELL = "sky130_fd_sc_hd__nand3_1"
MARK = "RESULT "
# the point of the measurement and the second simulation; the two points of the convergence rule
SLEW, LOAD = 282.3e-12, 22.06e-15
POINTS = [(282.3e-12, 22.06e-15), (1500e-12, 0.5e-15)]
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


def child(code: str, cwd: Path, timeout: float = 120):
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


# ---------------------------------------------------------------------------------------------------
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
    # one DUT per arc, each with its delay, transition and charge measure, and the length read-back
    b = bench_mod.ArcsBench(netlist.read_cell("nand3_1"), found, TT, bench_mod.Thresholds(), models)
    deck = b.deck()
    assert len(re.findall(rf"^xd\d+ .* {CELL}$", deck, re.M)) == 6
    for kind in ("t", "s", "q"):
        assert len(re.findall(rf"^\.meas tran {kind}_d\d+ ", deck, re.M)) == 6
    assert len(re.findall(r"^\.meas tran lsum param=", deck, re.M)) == 1


# ---------------------------------------------------------------------------------------------------
# one point


@pytest.fixture(scope="module")
def measured(models, tmp_path_factory):
    """bench.measure at (SLEW, LOAD), nominal lengths."""
    code = bench_code(models, f"result(b.measure(ng, {SLEW!r}, {LOAD!r}))")
    return child(code, tmp_path_factory.mktemp("point"))


def test_measure_at_one_point(measured):
    assert len(measured) == 6
    for key, (delay, transition, charge) in measured.items():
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
    done = subprocess.run([ngspice, "-b", "nand3_1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^\s*([ts]_[ac](?:rise|fall))\s+=\s+([-+0-9.eE]+)", done.stdout, re.M))
    assert len(found) == 8, done.stdout[-3000:]
    worst = 0.0
    for pin in ("a", "c"):
        for edge in ("rise", "fall"):
            out = "fall" if edge == "rise" else "rise"
            key = f"{pin}_{out}_" + "".join(f"{p}1" for p in "abc" if p != pin)
            delay, transition, _ = measured[key]
            d_hand, s_hand = float(found[f"t_{pin}{edge}"]), float(found[f"s_{pin}{edge}"])
            print(f"{key}: delay bench {delay * 1e12:.4f} ps, here {d_hand * 1e12:.4f} ps; "
                  f"transition bench {transition * 1e12:.4f} ps, here {s_hand * 1e12:.4f} ps")
            worst = max(worst, abs(delay / d_hand - 1), abs(transition / s_hand - 1))
            assert delay == pytest.approx(d_hand, rel=1e-3)
            assert transition == pytest.approx(s_hand, rel=1e-3)
    print(f"largest relative difference {worst:.2e}")


# ---------------------------------------------------------------------------------------------------
# the convergence rule (design-review R7)


def test_step_convergence(models, tmp_path):
    """At each point, the finite-difference delay sigma (SIGMA_REL x |forward slope| from delta 0,
    0.02, 0.04) moves by no more than max(1 %, 0.01 ps) when the maximum step is halved. The twelve
    transients are dealt alternately to two processes (each sends every length on every run, so a
    run does not depend on the process it lands in)."""
    jobs = [(n, refine, d) for n in range(len(POINTS)) for refine in (1, 2) for d in DELTAS]
    procs = []
    for w in range(2):
        mine = jobs[w::2]
        body = f"""
            out = []
            for n, refine, d in {mine!r}:
                s, c = {POINTS!r}[n]
                r = b.measure(ng, s, c, sensitivity.lengthened(b.nominal, d), refine=refine)
                out.append([n, refine, d, r])
            result(out)
            """
        (tmp_path / f"w{w}").mkdir()
        procs.append(subprocess.Popen([sys.executable, "-c", bench_code(models, body)], cwd=tmp_path / f"w{w}",
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=_env()))
    runs = {}
    for p in procs:
        stdout, stderr = p.communicate(timeout=120)
        assert p.returncode == 0, stdout[-2000:] + stderr[-3000:]
        for n, refine, d, r in _result(stdout, stderr):
            runs[(n, refine, d)] = r
    assert set(runs) == set(jobs)
    found = {refine: [{key: [[runs[(n, refine, d)][key][k] for d in DELTAS] for k in (0, 1)]
                       for key in runs[(n, refine, 0.0)]} for n in range(len(POINTS))] for refine in (1, 2)}
    worst = 0.0
    for n, (s, c) in enumerate(POINTS):
        for key in found[1][n]:
            for kind, k in (("delay", 0), ("transition", 1)):
                sig = {r: SIGMA_REL * abs(forward_slope(*found[r][n][key][k])) for r in (1, 2)}
                moved = abs(sig[1] - sig[2])
                limit = max(0.01 * sig[2], 0.01e-12)
                print(f"slew {s * 1e12:g} ps, load {c * 1e15:g} fF, {key} {kind}: sigma {sig[1] * 1e12:.4f} ps, "
                      f"half step {sig[2] * 1e12:.4f} ps, moved {moved * 1e12:.4f} ps of {limit * 1e12:.4f} ps")
                worst = max(worst, moved / limit)
                assert moved <= limit, (s, c, key, kind)
    print(f"delay and slew sigma: largest share of the limit {worst:.2f}")
