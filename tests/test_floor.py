import json
import math
import re
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from lithe_sigma.device import floor
from lithe_sigma.device.floor import FloorError, pick_floor
from lithe_sigma.kit import sky130
from lithe_sigma.spice import accepted

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
L0 = 0.15


@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("LITHE_CACHE", str(tmp_path / "cache"))


ETA0 = "nshort_model.40: Warning: Eta0 = -0.01 is negative."
PDIBL1 = "Warning: Pdibl1 = -0.00887863 is negative."
VSAT = "Fatal: Vsat at current temperature = -2458.58 is not positive."
LS = floor.lengths(L0, 0.04, 1.0, 0.075)


def _sweep(ls=LS, peak=0.147):
    """A current that peaks at `peak` and falls on either side, each step a different size."""
    return [(l, 1e-4 * (1 - 30 * (l - peak) ** 2) * (1 + 1e-9 * k), [], None) for k, l in enumerate(ls)]


def _stopped(points, length, line):
    return [(l, None, [], line) if l == length else p for p, l in zip(points, (p[0] for p in points))]


# the pick


def test_lengths_run_from_four_sigma_above_to_the_deepest():
    assert LS[0] == 0.174 and LS[-1] == 0.075 and len(LS) == 100 and L0 in LS and 0.126 in LS
    assert all(abs(a - b - 0.001) < 1e-9 for a, b in zip(LS, LS[1:]))
    odd = floor.lengths(L0, 0.04, 0.7, 0.12)  # a step that does not divide 4 sigma
    assert L0 in odd and odd[0] <= 0.174 and odd[-1] >= 0.12 and len(odd) == 77
    assert all(a > b for a, b in zip(odd, odd[1:]))


def test_a_sweep_with_no_stop_floors_at_its_deepest_length():
    pick = pick_floor(_sweep())
    assert pick.floor_um == 0.075 and pick.reason == "no stop down to 0.075 um" and pick.stop_um is None
    assert pick.peak_um == 0.147 and pick.peak_inside


def test_the_floor_is_the_length_just_above_the_first_stop():
    for length in (0.129, 0.130):
        pick = pick_floor(_stopped(_sweep(), length, PDIBL1))
        assert pick.floor_um == round(length + 0.001, 6) and pick.stop_um == length and pick.stop_line == PDIBL1
        assert pick.reason == f"stopped at {length:g} um: {PDIBL1}"


def test_a_fall_in_current_does_not_stop_the_floor():
    points = _sweep(peak=0.160)
    assert all(b[1] < a[1] for a, b in zip(points[14:], points[15:]))
    pick = pick_floor(_stopped(points, 0.129, PDIBL1))
    assert pick.floor_um == 0.13 and pick.peak_um == 0.16 and pick.peak_inside


def test_the_peak_is_the_greatest_current_in_either_order():
    rising = [(0.152, 1.0e-4, [], None), (0.151, 1.2e-4, [], None), (0.150, 1.1e-4, [], None)]
    falling = [(0.152, 1.2e-4, [], None), (0.151, 1.0e-4, [], None), (0.150, 1.1e-4, [], None)]
    assert pick_floor(rising).peak_um == 0.151 and pick_floor(rising).peak_inside
    assert pick_floor(falling).peak_um == 0.152 and not pick_floor(falling).peak_inside
    at_floor = [(0.152, 1.0e-4, [], None), (0.151, 1.1e-4, [], None), (0.150, 1.2e-4, [], None)]
    assert pick_floor(at_floor).peak_um == 0.150 and not pick_floor(at_floor).peak_inside
    # a greater current below the stop does not count
    below = rising + [(0.149, None, [], VSAT), (0.148, 9e-4, [], None)]
    assert pick_floor(below).peak_um == 0.151 and pick_floor(below).floor_um == 0.150


def test_accepted_warnings_are_kept_with_their_lengths_in_any_order():
    points = _sweep()
    for k, p in enumerate(points):
        if p[0] <= 0.149:
            points[k] = (p[0], p[1], [ETA0, ETA0], None)
    points = _stopped(points, 0.102, "Fatal: Pclm = -0.00500603 is not positive.")
    expected = pick_floor(points)
    assert expected.floor_um == 0.103
    assert [l for l, _ in expected.accepted_seen] == [round(0.149 - 0.001 * k, 6) for k in range(47)]
    assert {line for _, line in expected.accepted_seen} == {ETA0}
    assert pick_floor(list(reversed(points))) == expected
    assert pick_floor(points[1::2] + points[::2]) == expected


def test_only_the_first_stop_counts():
    points = _stopped(_stopped(_sweep(), 0.140, PDIBL1), 0.135, VSAT)
    pick = pick_floor(points)
    assert pick.floor_um == 0.141 and pick.stop_line == PDIBL1
    pick = pick_floor(list(reversed(_stopped(_stopped(_sweep(), 0.140, VSAT), 0.145, PDIBL1))))
    assert pick.floor_um == 0.146 and pick.stop_line == PDIBL1


def test_a_stop_at_the_longest_length_fails():
    points = _stopped(_sweep(), LS[0], VSAT)
    with pytest.raises(FloorError, match="longest length"):
        pick_floor(points)


@pytest.mark.parametrize("points", [
    [],
    None,
    "0.15 1e-4",
    [(0.15, 1e-4, [], None)],
    [(0.15, 1e-4, [], None), (0.149, math.nan, [], None)],
    [(0.15, 1e-4, [], None), (0.149, None, [], None)],
    [(0.15, 1e-4, [], None), (math.nan, 2e-4, [], None)],
    [(0.15, 1e-4, [], None), (-0.149, 2e-4, [], None)],
    [(0.15, 1e-4, [], None), (0.149, -2e-4, [], None)],
    [(0.15, 1e-4, [], None), (0.149, 2e-4, [], None), (0.15, 1.1e-4, [], None)],  # a length twice, unsorted
    [(0.15, 1e-4, [], None), (0.149, 2e-4, [])],
    [(0.15, 1e-4, [], None), (0.149, 2e-4, None)],
    [(0.15, 1e-4, [], None), (0.149, "2e-4 A", [], None)],
    [(0.15, 1e-4, [], None), (0.149, True, [], None)],
    [(0.15, 1e-4, [], None), (0.149, None, [], "")],
    [(0.15, 1e-4, [], None), (0.149, None, [], 3)],
    [(0.15, 1e-4, [], None), (0.149, 2e-4, [], PDIBL1)],  # a stopped length with a current
    [(0.15, 1e-4, [], None), (0.149, 2e-4, ETA0, None)],  # lines as a bare text
    [(0.15, 1e-4, [], None), (0.149, 2e-4, [""], None)],
    [(0.15, 1e-4, [], None), (0.149, 2e-4, [None], None)],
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


def test_sweep_stops_at_a_warning_after_clean_runs():
    deck = SYNTHETIC.format(twin="Xb db g 0 0 syn l={l_dut} w=1")
    points = floor.run_sweep(deck, [0.148, 0.147, 0.146, 0.145, 0.144, 0.143], "syn", TT.name)
    assert [p[0] for p in points] == [0.148, 0.147, 0.146, 0.145, 0.144]
    assert all(p[1] > 0 and p[3] is None for p in points[:-1])
    assert points[-1][1] is None and "Eta0" in points[-1][3] and "is negative" in points[-1][3]
    assert pick_floor(points).floor_um == 0.145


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
        floor.run_sweep(deck, [0.148, 0.147], "syn", TT.name)


def test_bad_arguments_fail():
    with pytest.raises(FloorError):
        floor.device_floor(TT, "nfet_01v8", 0.65, 0.15, sigma_rel=0.0)
    with pytest.raises(FloorError, match="below l0 / 2"):
        floor.device_floor(TT, "nfet_01v8", 0.65, 0.15, sigma_rel=0.2)
    with pytest.raises(FloorError, match="fewer than four steps"):
        floor.device_floor(TT, "nfet_01v8", 0.65, 0.15, step_nm=6.1)
    with pytest.raises(FloorError):
        floor.device_floor(TT, "nfet_01v8", math.nan, 0.15)
    with pytest.raises(FloorError):
        floor.device_floor(TT, "nfet_01v8", 0.65, True)
    with pytest.raises(KeyError):
        floor.device_floor("nokit_025C_1v80", "nfet_01v8", 0.65, 0.15)


# real sweeps


@pytest.mark.parametrize("device, w", [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)])
def test_real_sweep_floor_is_consistent_with_its_data(device, w):
    f = floor.device_floor(TT, device, w, L0)
    print(f"{f.device} W {w} um at {TT.name}: floor {f.floor_um} um, z = {f.floor_z:.3f}, {f.reason}; "
          f"peak {f.peak_um} um; accepted from {f.accepted_seen[0][0] if f.accepted_seen else None} um")
    print("  L um, I_dsat A: " + ", ".join(f"{l}: {i:.5e}" for l, i in f.sweep))
    ls = [l for l, _ in f.sweep]
    assert ls == LS[:len(ls)]
    assert f.floor_z == pytest.approx((f.floor_um / L0 - 1) / 0.04)

    # the floor agrees with the data
    seen = {}
    for l, line in f.accepted_seen:
        seen.setdefault(l, []).append(line)
    points = [(l, None if l == f.stop_um else i, seen.get(l, []), f.stop_line if l == f.stop_um else None)
              for l, i in f.sweep]
    pick = pick_floor(points)
    assert (pick.floor_um, pick.reason, pick.peak_um, pick.accepted_seen) == \
        (f.floor_um, f.reason, f.peak_um, f.accepted_seen)

    # the sweep ran to the stop, and every warning it took is on the list
    assert f.stop_um == ls[-1] and f.floor_um == ls[-2]
    assert f.stop_line.startswith(("Warning", "Fatal"))
    patterns = accepted.allowed({device: f.floor_um}, TT.name)
    assert all(any(re.search(p, line, re.I) for p in patterns) for _, line in f.accepted_seen)
