import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from lithe_sigma.device import floor
from lithe_sigma.device.floor import FloorError, pick_floor
from lithe_sigma.kit import sky130

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
L0 = 0.15


@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("LITHE_CACHE", str(tmp_path / "cache"))


def _rising(ls, start=1.0e-4, gain=0.004):
    """I rising as L falls, a different step each time."""
    out, i = [], start
    for k, l in enumerate(sorted(ls, reverse=True)):
        out.append((l, i, None))
        i *= 1 + gain * (1 + 0.1 * k)
    return out


LS = floor.lengths(L0, 0.04 * L0, 1.0)


# the pick


def test_lengths_span_three_sigma_with_l0():
    assert LS[0] == 0.168 and LS[-1] == 0.132 and len(LS) == 37 and L0 in LS
    odd = floor.lengths(L0, 0.006, 0.7)  # a step that does not divide 3 sigma
    assert L0 in odd and odd[0] <= L0 + 0.018 and odd[-1] >= L0 - 0.018 and len(odd) == 51
    assert all(a > b for a, b in zip(odd, odd[1:]))


def test_monotonic_list_has_no_floor():
    assert pick_floor(_rising(LS)) == (None, "none within range")


def test_a_dip_just_below_nominal_ends_the_floor_at_nominal():
    points = _rising(LS)
    k = LS.index(0.149)
    points[k] = (0.149, points[k - 1][1] * (1 - 1e-6), None)  # just below I at 0.150
    assert pick_floor(points) == (0.15, "non-monotonic at 0.149 um")


def test_equal_current_is_not_a_rise_and_a_tiny_rise_is():
    points = _rising(LS)
    k = LS.index(0.149)
    flat = list(points)
    flat[k] = (0.149, points[k - 1][1], None)
    assert pick_floor(flat) == (0.15, "non-monotonic at 0.149 um")
    tiny = list(points)
    tiny[k] = (0.149, points[k - 1][1] * (1 + 1e-12), None)
    for j in range(k + 1, len(tiny)):  # keep the rest rising above it
        tiny[j] = (tiny[j][0], tiny[j - 1][1] * 1.001, None)
    assert pick_floor(tiny) == (None, "none within range")


def test_a_warning_puts_the_floor_above_it():
    points = _rising(LS)
    k = LS.index(0.14)
    points[k] = (0.14, math.nan, "Warning: Eta0 = -0.01 is negative.")
    assert pick_floor(points) == (0.141, "model warning at 0.14 um: Warning: Eta0 = -0.01 is negative.")
    # warning and dip, the longer one wins
    points[LS.index(0.145)] = (0.145, points[LS.index(0.146)][1] / 2, None)
    assert pick_floor(points) == (0.146, "non-monotonic at 0.145 um")


def test_order_of_the_input_does_not_matter():
    points = _rising(LS)
    k = LS.index(0.147)
    points[k] = (0.147, points[k - 1][1] * 0.99, None)
    down = pick_floor(points)
    up = pick_floor(list(reversed(points)))
    assert down == up == (0.148, "non-monotonic at 0.147 um")
    shuffled = points[1::2] + points[::2]
    assert pick_floor(shuffled) == down


def test_warning_at_the_longest_length_fails():
    points = _rising(LS)
    points[0] = (LS[0], math.nan, "Warning: Eta0 = -0.06 is negative.")
    with pytest.raises(FloorError, match="longest length"):
        pick_floor(points)


@pytest.mark.parametrize("points", [
    [],
    None,
    [(0.15, 1e-4, None)],
    [(0.15, 1e-4, None), (0.149, math.nan, None)],
    [(0.15, 1e-4, None), (math.nan, 2e-4, None)],
    [(0.15, 1e-4, None), (0.149, -2e-4, None)],
    [(0.15, 1e-4, None), (0.149, 2e-4, None), (0.15, 1.1e-4, None)],  # a length twice, unsorted
    [(0.15, 1e-4, None), (0.149, 2e-4)],
    [(0.15, 1e-4, None), (0.149, "2e-4 A", None)],
    [(0.15, 1e-4, None), (0.149, math.nan, "")],
    [(0.15, 1e-4, None), (0.149, math.nan, 3)],
    "0.15 1e-4",
])
def test_empty_or_garbled_sweep_fails(points):
    with pytest.raises(FloorError):
        pick_floor(points)


# ngspice traps the sweep depends on

# A BSIM4 4.5 card whose eta0 turns negative below L = 0.145 um, in a subcircuit as the kit's are.
SYNTHETIC = """* eta0 = l_dut - 0.145 (um)
.param l_dut=0.15
.subckt syn d g s b l=1 w=1
M1 d g s b synmodel l={{l*1e-6}} w={{w*1e-6}}
.model synmodel.1 nmos level=54 version=4.5 lmin=1e-8 lmax=1e-5 wmin=1e-8 wmax=1e-4 eta0={{l_dut-0.145}}
.ends syn
.temp 25
Vda da 0 1.8
Vdb db 0 1.8
Vg g 0 1.8
Xa da g 0 0 syn l={{l_dut}} w=1
{twin}
.op
.end
"""


def test_sweep_sees_a_warning_after_clean_runs():
    deck = SYNTHETIC.format(twin="Xb db g 0 0 syn l={l_dut} w=1")
    points = floor.run_sweep(deck, [0.148, 0.147, 0.146, 0.145, 0.144, 0.143])
    warned = [(l, w) for l, _, w in points if w]
    assert [l for l, _ in warned] == [0.144, 0.143]
    assert "Eta0" in warned[0][1] and "is negative" in warned[0][1]
    assert pick_floor(points)[0] == 0.145


def test_ngspice_skips_the_check_with_one_instance_or_nomodcheck():
    """With one instance BSIM4v5 checks only the first run, and with `ng_nomodcheck` set it checks
    none, so the sweep runs twins with the option unset."""
    code = textwrap.dedent(f"""
        import json
        from lithe_sigma.spice.ngspice import NgSpice, NgspiceError
        ng = NgSpice.get()
        def runs(deck):
            ng.load(deck)
            out = []
            for l in (0.148, 0.144):
                try:
                    ng.run({{"l_dut": l}})
                    out.append("clean")
                except NgspiceError as e:
                    out.append("warned" if "Eta0" in str(e) else str(e))
            return out
        twins = {json.dumps(SYNTHETIC.format(twin="Xb db g 0 0 syn l={l_dut} w=1"))}
        single = {json.dumps(SYNTHETIC.format(twin="Rdb db 0 1k"))}
        ng.command("set ng_nomodcheck")
        result = {{"nomodcheck": runs(twins)}}
        ng.command("unset ng_nomodcheck")
        result["single"] = runs(single)
        result["twins"] = runs(twins)
        print(json.dumps(result))
    """)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    with __import__("tempfile").TemporaryDirectory() as folder:
        done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=folder,
                              env=env, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    result = json.loads(done.stdout.strip().splitlines()[-1])
    print(result)
    assert result == {"nomodcheck": ["clean", "clean"], "single": ["clean", "clean"], "twins": ["clean", "warned"]}


def test_an_error_that_is_no_model_warning_fails_the_sweep():
    deck = SYNTHETIC.format(twin="Xb db g 0 0 nosuchsubckt")
    with pytest.raises(FloorError, match="sweep failed"):
        floor.run_sweep(deck, [0.148, 0.147])


def test_bad_arguments_fail():
    with pytest.raises(FloorError):
        floor.idsat_floor(TT, "nfet_01v8", 0.65, 0.15, sigma_rel=0.0)
    with pytest.raises(FloorError, match="holds no step"):
        floor.idsat_floor(TT, "nfet_01v8", 0.65, 0.15, sigma_rel=0.001, step_nm=1.0)
    with pytest.raises(FloorError):
        floor.idsat_floor(TT, "nfet_01v8", math.nan, 0.15)


# real sweeps


@pytest.mark.parametrize("device, w", [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)])
def test_real_sweep_floor_is_consistent_with_its_data(device, w):
    f = floor.idsat_floor(TT, device, w, L0)
    sigma = 0.04 * L0
    assert f.sigma_um == pytest.approx(sigma)
    assert [l for l, _ in f.sweep] == LS
    print(f"{device} W {w} um at {TT.name}: floor {f.floor_um} um ({f.reason}); within 3 sigma: {f.within_3sigma}")
    print("  L um, I_dsat A: " + ", ".join(f"{l}: {i:.5e}" for l, i in f.sweep))
    # floor agrees with the data
    warned = dict(f.warnings)
    points = [(l, i, warned.get(l)) for l, i in f.sweep]
    assert pick_floor(points) == (f.floor_um, f.reason)
    if f.floor_um is None:
        assert f.reason == "none within range" and not f.within_3sigma and not f.warnings
        assert all(b > a for (_, a), (_, b) in zip(f.sweep, f.sweep[1:]))
    else:
        assert L0 - 3 * sigma - 1e-9 <= f.floor_um <= L0 + 3 * sigma + 1e-9 and f.within_3sigma
        k = LS.index(f.floor_um)
        above = f.sweep[:k + 1]
        assert all(l not in warned for l, _ in above)
        assert all(b > a for (_, a), (_, b) in zip(above, above[1:]))
        below_l, below_i = f.sweep[k + 1]
        assert below_l in warned or not below_i > above[-1][1]
        assert (f"model warning at {below_l:g} um" in f.reason) == (below_l in warned)
    # parameter-check warnings only
    assert all(floor.MODEL_WARNING.search(t) for _, t in f.warnings)
