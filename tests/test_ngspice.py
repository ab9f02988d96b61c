import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path
from types import SimpleNamespace

import pytest

from lithe_sigma.kit import sky130
from lithe_sigma.spice import ngspice
from lithe_sigma.spice.ngspice import MeasureFailed, NgSpice, NgspiceError

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
MARK = "RESULT "


def child(code: str, cwd: Path, timeout: float = 120):
    """Run code in a fresh python in cwd (libngspice holds one circuit per process, and ngspice may
    write bsim4v5.out there); the value it passed to result()."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env["PYTHONPATH"] = str(ROOT) + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    done = subprocess.run([sys.executable, "-c", code], cwd=cwd, capture_output=True, text=True,
                          timeout=timeout, env=env)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-3000:]
    found = [l[len(MARK):] for l in done.stdout.splitlines() if l.startswith(MARK)]
    assert len(found) == 1, done.stdout[-3000:]
    return json.loads(found[0])


PRELUDE = f"""
import json
from lithe_sigma.spice.ngspice import MeasureFailed, NgSpice, NgspiceError
def result(x):
    print({MARK!r} + json.dumps(x), flush=True)
ng = NgSpice.get()
"""


def bench_prelude(models: str) -> str:
    """A child's opening: the nand3_1 arcs bench at tt with the trimmed models, loaded at nominal."""
    return PRELUDE + textwrap.dedent(f"""
        from lithe_sigma.kit import netlist, sky130
        from lithe_sigma.cell import arcs, bench, sensitivity
        corner = sky130.corner("tt_025C_1v80")
        b = bench.ArcsBench(netlist.read_cell("nand3_1"),
                            arcs.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
                            corner, bench.Thresholds(), {models!r})
        ng.load(b.deck())
        """)


# The resistor only gives the transient something to solve.
READ_BACK_DECK = """* two lengths read back
.param l_x0=0.15 l_x1=0.15
v1 in 0 1
r1 in out 1k
c1 out 0 1p
.meas tran lx0 param='l_x0'
.meas tran lx1 param='l_x1'
.meas tran lsum param='1*l_x0+2*l_x1'
.end
"""
READ_BACK = ["lx0", "lx1", "lsum"]
TRAN = "tran 1n 10n"


# error lines

def test_bad_lines_pick_the_lines_that_void_a_run():
    bad = [
        "Error on line 3 or its substitute:",
        "could not find a valid modelname",
        ".meas tran tx when v(out)=2 failed!",
        "Warning: Eta0 = -0.0186422 is negative.",
        "Warning: Pclm = 1e-20 is too small",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-25: trouble with node y",
        "Fatal error: no circuit loaded",
        "Vsat = -5 is not positive.",
        "circuit not parsed.",
    ]
    good = [
        "Note: No compatibility mode selected!",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "t_d0                =  2.773252e-10 targ=  5.325752e-10 trig=  2.552500e-10",
        "Reset re-loads circuit * lithe-sigma arcs deck",
        "",
    ]
    assert ngspice.bad_lines(bad + good) == bad
    assert ngspice.bad_lines(good) == []
    # a caller's own pattern voids a line too
    assert ngspice.bad_lines(["Warning: vector time not or not yet available!"], extra=[r"not yet available"]) \
        == ["Warning: vector time not or not yet available!"]


def _measured(lines):
    return SimpleNamespace(last_lines=lines)


def test_measures_missing_repeated_or_not_finite_raise():
    lines = ["t_d0                =  2.773252e-10 targ=  5.325752e-10 trig=  2.552500e-10",
             "lsum                =  3.15000e+00"]
    assert NgSpice.measures(_measured(lines), ["T_D0", "lsum"]) == {"t_d0": 2.773252e-10, "lsum": 3.15}
    with pytest.raises(NgspiceError, match="missing"):
        NgSpice.measures(_measured(lines), ["t_d1"])
    with pytest.raises(NgspiceError, match="twice"):
        NgSpice.measures(_measured(lines + lines[:1]), ["t_d0"])
    with pytest.raises(NgspiceError, match="missing"):
        NgSpice.measures(_measured(["t_d0                =  nan"]), ["t_d0"])
    with pytest.raises(NgspiceError, match="missing"):
        NgSpice.measures(_measured([]), ["t_d0"])


def test_unknown_model_raises(tmp_path):
    code = PRELUDE + textwrap.dedent("""
        deck = "* unknown model\\nv1 d 0 1\\nm1 d d 0 0 nomodel_here w=1u l=1u\\n.end\\n"
        try:
            ng.load(deck)
            ng.run(analysis="op")
            result({"raised": None})
        except NgspiceError as e:
            result({"raised": str(e)})
        """)
    out = child(code, tmp_path)
    print(out)
    assert out["raised"] and "could not find a valid modelname" in out["raised"]


def test_meas_that_never_crosses_raises(tmp_path):
    """A measure that finds no crossing voids the run as MeasureFailed, and the run's own vectors stay
    readable (the bench reads them to find a longer stop)."""
    code = PRELUDE + textwrap.dedent(f"""
        deck = {READ_BACK_DECK!r}.replace(".end", ".meas tran tx when v(out)=2\\n.end")
        ng.load(deck)
        try:
            ng.run(analysis={TRAN!r})
            result({{"raised": None}})
        except MeasureFailed as e:
            result({{"raised": str(e), "type": type(e).__name__, "end": float(ng.vector("time")[-1]),
                     "measured": ng.last_lines}})
        """)
    out = child(code, tmp_path)
    print(out["raised"])
    assert out["raised"] and "failed" in out["raised"] and out["type"] == "MeasureFailed"
    assert out["end"] == pytest.approx(10e-9)
    assert out["measured"] == []


def _checked(lines, exited=None):
    NgSpice._checked(SimpleNamespace(lines=lines, exited=exited), 0, "tran 1n 10n")


def test_only_failed_measures_make_a_measure_failure():
    failed = [".meas tran t_d1 trig v(d1_a) val=0.9 fall=1 targ v(d1_y) val=0.9 rise=1 failed!",
              "out of interval",
              ".meas tran s_d1 trig v(d1_y) val=0.36 rise=1 targ v(d1_y) val=1.44 rise=1 failed!"]
    _checked(failed[1:2])
    with pytest.raises(MeasureFailed, match="t_d1"):
        _checked(failed)
    for other in ("doAnalyses: TRAN:  Timestep too small; time = 1e-10", "Error: measure  t_d1  :  no such vector",
                  "Warning: Eta0 = -0.0186422 is negative."):
        with pytest.raises(NgspiceError) as e:
            _checked(failed + [other])
        assert not isinstance(e.value, MeasureFailed)
    with pytest.raises(NgspiceError) as e:
        _checked(failed, exited=1)
    assert not isinstance(e.value, MeasureFailed)


def test_an_accepted_line_no_longer_voids_the_run_and_a_fatal_still_does():
    header = "Checking parameters for BSIM 4.5 model xb:nshort_model.40"
    eta0 = "Warning: Eta0 = -0.00627131 is negative."
    pattern = [r"^nshort_model\.\d+: Warning: Eta0 = \S+ is negative\.$"]
    ok = SimpleNamespace(lines=[header, eta0, "No. of Data Rows : 1"], exited=None)
    assert NgSpice._checked(ok, 0, "op", accept=pattern) == ["nshort_model.40: " + eta0]
    with pytest.raises(NgspiceError, match="Eta0") as e:
        NgSpice._checked(ok, 0, "op")
    assert e.value.lines == (eta0,)
    # another line beside the accepted one
    other = SimpleNamespace(lines=[header, eta0, "Warning: Pdibl1 = -0.0089 is negative."], exited=None)
    with pytest.raises(NgspiceError, match="Pdibl1") as e:
        NgSpice._checked(other, 0, "op", accept=pattern)
    assert e.value.lines == ("Warning: Pdibl1 = -0.0089 is negative.",)
    # a fatal line, whatever the patterns
    fatal = SimpleNamespace(lines=[header, "Fatal: Pclm = -0.005 is not positive.", eta0], exited=None)
    with pytest.raises(NgspiceError, match="Pclm"):
        NgSpice._checked(fatal, 0, "op", accept=pattern + [r"Pclm", r"."])
    # the card is the one named just above
    moved = SimpleNamespace(lines=[header, "Reset re-loads circuit", eta0], exited=None)
    with pytest.raises(NgspiceError, match="Eta0"):
        NgSpice._checked(moved, 0, "op", accept=pattern)


def test_model_warning_in_a_perturbed_run_raises_unless_accepted(tmp_path, models):
    """Every device 4 % short (0.144 um): nfet_01v8's eta0 turns negative, a warning on the accepted
    list, and the run passes with it recorded. Every device 14 % short (0.129 um): pfet_01v8_hvt's
    pdibl1 turns negative too. That warning voids the run although ngspice finishes it, because a
    length below a device's floor must never pass as valid."""
    code = bench_prelude(models) + textwrap.dedent("""
        out = {}
        b.measure(ng, 100e-12, 5e-15, sensitivity.lengthened(b.nominal, -0.04))
        out["accepted"] = ng.accepted
        try:
            b.measure(ng, 100e-12, 5e-15, sensitivity.lengthened(b.nominal, -0.14))
            out["raised"] = None
        except NgspiceError as e:
            out["raised"] = str(e)
        result(out)
        """)
    out = child(code, tmp_path)
    print(out["accepted"][:2], out["raised"][:300] if out["raised"] else None)
    assert out["accepted"] and all("nshort_model" in a and "Eta0" in a for a in out["accepted"])
    assert out["raised"] and "Pdibl1" in out["raised"] and "is negative" in out["raised"]


# stale results after a failed reset

def test_failed_reset_after_a_good_run_raises(tmp_path, models):
    """A good run, then one device at 0.05 um, far below every bin: ngspice refuses the instance at
    reset and would keep the previous plot. The run raises and the old vectors are gone. ngspice
    then has no internal deck (every later alterparam is ignored), so the next run raises too, and
    only a reloaded deck gives the first run's figures again."""
    code = bench_prelude(models) + textwrap.dedent("""
        out = {}
        out["good"] = b.measure(ng, 100e-12, 5e-15)
        try:
            b.measure(ng, 100e-12, 5e-15, {"l_x3": 0.05})
            out["raised"] = None
        except NgspiceError as e:
            out["raised"] = str(e)
        try:
            out["time_after"] = len(ng.vector("time"))
        except NgspiceError as e:
            out["time_after"] = str(e)
        try:
            b.measure(ng, 100e-12, 5e-15)
            out["next_raised"] = None
        except NgspiceError as e:
            out["next_raised"] = str(e)
        ng.load(b.deck())
        out["reloaded"] = b.measure(ng, 100e-12, 5e-15)
        result(out)
        """)
    out = child(code, tmp_path)
    print(out["raised"], "|", out["time_after"], "|", out["next_raised"])
    assert out["raised"] and "could not find a valid modelname" in out["raised"]
    assert isinstance(out["time_after"], str) and "no vector" in out["time_after"]
    assert out["next_raised"]
    assert out["reloaded"] == out["good"]


# two assignments in one alterparam

class _Recorder:
    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent.append(text)


def test_alter_sends_one_alterparam_per_parameter():
    rec = _Recorder()
    NgSpice.alter(rec, {"l_x0": 0.156, "l_x1": 0.153, "sl": 2.823e-10})
    assert rec.sent == ["alterparam l_x0=0.156", "alterparam l_x1=0.153", "alterparam sl=2.823e-10"]


@pytest.mark.parametrize("name", ["a=1 b", "l_x0 l_x1", "l_x0=0.16 l_x1", "L_X0", "l x0", "", "0l", "l-x0"])
def test_alter_refuses_a_name_that_is_not_plain(name):
    rec = _Recorder()
    with pytest.raises(NgspiceError, match="not a plain lower-case name"):
        NgSpice.alter(rec, {name: 2})
    assert rec.sent == []


def test_alter_refuses_a_value_holding_a_second_assignment():
    rec = _Recorder()
    with pytest.raises(ValueError):
        NgSpice.alter(rec, {"l_x0": "0.16 l_x1=0.16"})
    assert rec.sent == []


def test_alterparam_with_two_assignments_sets_only_the_first(tmp_path):
    """The trap itself: ngspice takes `alterparam l_x0=0.16 l_x1=0.16` without a word and sets only
    l_x0; the binding's one alterparam per parameter sets both."""
    code = PRELUDE + textwrap.dedent(f"""
        ng.load({READ_BACK_DECK!r})
        out = {{}}
        ng.run(analysis={TRAN!r}); out["nominal"] = ng.measures({READ_BACK!r})
        ng.command("alterparam l_x0=0.16 l_x1=0.16")
        ng.run(analysis={TRAN!r}); out["two_in_one"] = ng.measures({READ_BACK!r})
        out["two_in_one_lines"] = ng.last_lines
        ng.run({{"l_x0": 0.17, "l_x1": 0.17}}, analysis={TRAN!r}); out["binding"] = ng.measures({READ_BACK!r})
        result(out)
        """)
    out = child(code, tmp_path)
    print({k: v for k, v in out.items() if k != "two_in_one_lines"})
    assert out["nominal"] == {"lx0": 0.15, "lx1": 0.15, "lsum": 0.45}
    assert out["two_in_one"] == {"lx0": 0.16, "lx1": 0.15, "lsum": 0.46}
    assert ngspice.bad_lines(out["two_in_one_lines"]) == []   # silently
    assert out["binding"] == {"lx0": 0.17, "lx1": 0.17, "lsum": pytest.approx(0.51, rel=1e-12, abs=0)}


def test_read_back_catches_a_length_that_did_not_take(tmp_path, models):
    """A first run sets l_x3 to 0.156 um; then alter() is made to drop l_x3, as a lost alterparam
    would: ngspice keeps 0.156 where the bench intends 0.15, and the weighted read-back (weight 4)
    is 0.024 um off."""
    code = bench_prelude(models) + textwrap.dedent("""
        out = {}
        up = sensitivity.lengthened(b.nominal, 0.04)
        b.measure(ng, 100e-12, 5e-15, up)
        out["nominal_after_up"] = b.measure(ng, 100e-12, 5e-15)["a_fall_b1c1"]
        b.measure(ng, 100e-12, 5e-15, up)
        sent = NgSpice.alter
        def dropping(self, params):
            return sent(self, {k: v for k, v in params.items() if k != "l_x3"})
        NgSpice.alter = dropping
        try:
            b.measure(ng, 100e-12, 5e-15)
            out["raised"] = None
        except NgspiceError as e:
            out["raised"] = str(e)
        result(out)
        """)
    out = child(code, tmp_path)
    print(out)
    assert out["raised"] and "read-back" in out["raised"]
    assert "3.174" in out["raised"] and "3.15" in out["raised"]


# alterparam across reset

def test_alterparam_values_persist_across_reset(tmp_path):
    """Why the bench sends every l_* on every run: a run that sends nothing keeps the last values."""
    code = PRELUDE + textwrap.dedent(f"""
        ng.load({READ_BACK_DECK!r})
        out = {{}}
        ng.run({{"l_x0": 0.16}}, analysis={TRAN!r}); out["altered"] = ng.measures({READ_BACK!r})
        ng.run(analysis={TRAN!r}); out["next_run"] = ng.measures({READ_BACK!r})
        ng.command("reset")
        ng.run({{}}, analysis={TRAN!r}); out["after_reset"] = ng.measures({READ_BACK!r})
        result(out)
        """)
    out = child(code, tmp_path)
    print(out)
    assert out["altered"]["lx0"] == 0.16
    assert out["next_run"]["lx0"] == 0.16 and out["after_reset"]["lx0"] == 0.16
    assert out["after_reset"]["lx1"] == 0.15


def test_bench_sends_every_length_on_every_run(models):
    from lithe_sigma.cell import arcs, bench
    from lithe_sigma.kit import netlist
    b = bench.ArcsBench(netlist.read_cell("nand3_1"), arcs.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
                        TT, bench.Thresholds(), models)
    nominal = {f"l_x{i}": 0.15 for i in range(6)}
    assert b.lengths_sent(None) == nominal
    assert b.lengths_sent({"l_x2": 0.153}) == dict(nominal, l_x2=0.153)
    with pytest.raises(KeyError):
        b.lengths_sent({"l_x9": 0.15})
    assert b.weights == {f"l_x{i}": float(i + 1) for i in range(6)}
    assert ".meas tran lsum param='1*l_x0+2*l_x1+3*l_x2+4*l_x3+5*l_x4+6*l_x5'" in b.deck()


# a sample against a fresh deck
SLEW, LOAD = 122.5e-12, 5.1e-15


def test_alterparam_sample_matches_a_fresh_deck(tmp_path, models):
    """Process 1 loads the deck at nominal, runs another point, then the sample (each device its own
    length, 1-6 % long) by alterparam. Process 2 renders the deck with the sample's lengths, slew and
    load written in as the .param defaults and process 1's stop in its card, and runs that card with
    no alterparam."""
    lengths = {f"l_x{i}": round(0.15 * (1 + 0.01 * (i + 1)), 6) for i in range(6)}
    one = bench_prelude(models) + textwrap.dedent(f"""
        b.measure(ng, 282.3e-12, 22.06e-15)
        r = b.measure(ng, {SLEW!r}, {LOAD!r}, {lengths!r})
        result({{"arcs": {{k: v[:2] for k, v in r.items()}}, "stop": b.last_stop}})
        """)
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    altered = child(one, tmp_path / "one")
    two = PRELUDE + textwrap.dedent(f"""
        from lithe_sigma.kit import netlist, sky130
        from lithe_sigma.cell import arcs, bench
        b = bench.ArcsBench(netlist.read_cell("nand3_1"),
                            arcs.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)"),
                            sky130.corner("tt_025C_1v80"), bench.Thresholds(), {models!r})
        b.nominal = {lengths!r}
        deck = b.deck({SLEW!r}, {LOAD!r}, stop={altered["stop"]!r})
        assert " sl={SLEW:.9g} cl={LOAD:.9g} " in deck and ".param l_x5=0.159\\n" in deck
        ng.load(deck)
        ng.run()
        n = len(b.arcs)
        m = ng.measures([f"t_d{{i}}" for i in range(n)] + [f"s_d{{i}}" for i in range(n)] + ["lsum"])
        result({{"arcs": {{a.key: [m[f"t_d{{i}}"], m[f"s_d{{i}}"]] for i, a in enumerate(b.arcs)}},
                 "lsum": m["lsum"], "end": float(ng.vector("time")[-1])}})
        """)
    fresh = child(two, tmp_path / "two")
    assert fresh["end"] == pytest.approx(altered["stop"], rel=1e-9, abs=0)
    assert fresh["lsum"] == pytest.approx(sum((i + 1) * v for i, v in enumerate(lengths.values())), rel=2e-6)
    assert set(altered["arcs"]) == set(fresh["arcs"]) and len(altered["arcs"]) == 6
    worst = 0.0
    for key, (d1, s1) in altered["arcs"].items():
        d2, s2 = fresh["arcs"][key]
        print(f"{key}: delay {d1 * 1e12:.4f} / {d2 * 1e12:.4f} ps, transition {s1 * 1e12:.4f} / {s2 * 1e12:.4f} ps")
        for a, b in ((d1, d2), (s1, s2)):
            worst = max(worst, abs(a - b) / abs(b))
            assert a == pytest.approx(b, rel=1e-6, abs=0)
    print(f"largest relative difference {worst:.2e}")
