from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import lmfit
import numpy as np
import pytest

from lithe_sigma.device import fit
from lithe_sigma.kit import sky130
from lithe_sigma.spice.ngspice import NgSpice, bad_lines

ROOT = Path(__file__).resolve().parent.parent
L_MIN = 0.15
VDD = 1.8
LENGTHS = np.array([round(L_MIN * f, 6) for f in fit.LENGTH_FACTORS])

# V_t(L, V_DS) cases; the sign of dV_t/dL at L_min (|V_DS| = 0.05 V, V_DD) is in the name.
CASES = {
    # halo dominates at both V_DS: V_t falls with L (reverse short-channel), dV_t/dL < 0, < 0
    "halo": dict(vt_long=0.55, a_h=0.40, lam_h=0.25, a_s=0.3, eta=0.3, lam_s=0.03),
    # halo at 0.05 V, DIBL wins at V_DD: dV_t/dL < 0 at 0.05 V, > 0 at V_DD
    "mixed": dict(vt_long=0.55, a_h=0.40, lam_h=0.25, a_s=1.0, eta=0.8, lam_s=0.04),
    # roll-off: |V_t| rises with L at both V_DS, dV_t/dL > 0, > 0
    "rolloff": dict(vt_long=1.03, a_h=0.05, lam_h=0.30, a_s=3.0, eta=1.5, lam_s=0.06),
}
SIGNS = {"halo": (-1, -1), "mixed": (-1, +1), "rolloff": (+1, +1)}
ID_TRUE = dict(K=9.0e-5, dL=-0.05, alpha=1.45)
WIDTH = 0.65
SUB_SWING = 0.09  # V/decade below threshold in the synthetic sweeps

# Noise-free data have an exact fit, so every parameter is held to 1e-4 relative.
EXACT_RTOL = 1e-4
# With 1 mV of noise on every V_t point the test runs seed 1 only and holds V_t at L_min to 3 mV and
# dV_t/dL to 0.5 V/um. No run over other seeds is kept.
NOISE_V = 1e-3
NOISE_VT_TOL = 3e-3
NOISE_SLOPE_TOL = 0.5


def synthetic_sweeps(p_vt, p_id=ID_TRUE, lengths=LENGTHS, width=WIDTH, vdd=VDD) -> fit.Sweeps:
    """Currents whose constant-current V_t is vt_model exactly (log-linear below V_t + 0.1 V) and whose
    upper gate drive is the alpha-power law exactly, at V_t(L, V_DD)."""
    v = np.round(np.arange(0, vdd + 1e-9, fit.VGS_STEP), 9)
    lin, sat, out = [], [], []
    for L in lengths:
        target = fit.I_CONSTANT * width / L
        curves = []
        for vds, share in ((fit.VDS_LIN, 0.2), (vdd, 1.0)):   # the linear region carries less current
            vt = float(fit.vt_model(L, vds, p_vt))
            sub = target * 10 ** ((v - vt) / SUB_SWING)
            over = np.clip(v - float(fit.vt_model(L, vdd, p_vt)), 1e-12, None)
            strong = share * p_id["K"] * width / (L - p_id["dL"]) * over ** p_id["alpha"]
            curves.append(np.where(v <= vt + 0.1, sub, np.maximum(strong, target * 10 ** (0.1 / SUB_SWING))))
        lin.append(curves[0])
        sat.append(curves[1])
        out.append(curves[1][-1] * (1 + 0.05 * (v - vdd)) * np.tanh(np.clip(v, 1e-3, None) / 0.2))
    return fit.Sweeps("synthetic", "tt_025C_1v80", vdd, 25.0, width, float(lengths[0]), np.asarray(lengths, float),
                      v, np.array(lin), np.array(sat), np.array(out), 1)


def _vt_points(p, noise=0.0, seed=1):
    LL = np.r_[LENGTHS, LENGTHS]
    VV = np.r_[np.full(len(LENGTHS), fit.VDS_LIN), np.full(len(LENGTHS), VDD)]
    y = fit.vt_model(LL, VV, p)
    if noise:
        y = y + np.random.default_rng(seed).normal(0, noise, y.shape)
    return LL, VV, y


# synthetic recovery

@pytest.mark.parametrize("case", sorted(CASES))
def test_vt_fit_recovers_parameters(case):
    p = CASES[case]
    r = fit.fit_vt(*_vt_points(p), L_MIN)
    for k in fit.VT_NAMES:
        assert r.params[k].value == pytest.approx(p[k], rel=EXACT_RTOL, abs=0), k
    got = {k: r.params[k].value for k in fit.VT_NAMES}
    for vds, sign in zip((fit.VDS_LIN, VDD), SIGNS[case]):
        assert np.sign(fit.dvt_dl_model(L_MIN, vds, p)) == sign  # the case is what its name says
        assert np.sign(fit.dvt_dl_model(L_MIN, vds, got)) == sign


@pytest.mark.parametrize("case", sorted(CASES))
def test_vt_fit_with_noise_keeps_value_and_sign_at_lmin(case):
    p = CASES[case]
    r = fit.fit_vt(*_vt_points(p, NOISE_V), L_MIN)
    got = {k: r.params[k].value for k in fit.VT_NAMES}
    for vds, sign in zip((fit.VDS_LIN, VDD), SIGNS[case]):
        assert abs(fit.vt_model(L_MIN, vds, got) - fit.vt_model(L_MIN, vds, p)) <= NOISE_VT_TOL
        slope = float(fit.dvt_dl_model(L_MIN, vds, got))
        assert abs(slope - fit.dvt_dl_model(L_MIN, vds, p)) <= NOISE_SLOPE_TOL
        assert np.sign(slope) == sign


@pytest.mark.parametrize("case", sorted(CASES))
def test_fit_sweeps_recovers_both_fits(case):
    p = CASES[case]
    f = fit.fit_sweeps(synthetic_sweeps(p))
    for k in fit.VT_NAMES:
        assert f.params[k] == pytest.approx(p[k], rel=EXACT_RTOL, abs=0), k
    for k in fit.ID_NAMES:
        assert f.params[k] == pytest.approx(ID_TRUE[k], rel=EXACT_RTOL, abs=0), k
    assert f.vt_rms < 1e-6 and f.idsat_rms < 1e-6
    for L in (0.15, 0.2, 0.35, 0.8):
        truth = ID_TRUE["K"] * WIDTH / (L - ID_TRUE["dL"]) * (1.6 - fit.vt_model(L, VDD, p)) ** ID_TRUE["alpha"]
        assert float(f.idsat(L, 1.6)) == pytest.approx(truth, rel=1e-4, abs=0)
    # S from the model's own derivative equals a numerical derivative of ln I_dsat
    h = 1e-5
    numeric = -(math.log(f.idsat(L_MIN + h)) - math.log(f.idsat(L_MIN - h))) / (2 * h)
    assert float(f.S()) == pytest.approx(numeric, rel=1e-6, abs=0)
    # the sign of dV_t/dL comes out of the fit
    for vds, sign in zip((fit.VDS_LIN, VDD), SIGNS[case]):
        assert np.sign(f.dvt_dl(L_MIN, vds)) == sign
    assert all(k in f.stderr and math.isfinite(f.stderr[k]) for k in fit.VT_NAMES + fit.ID_NAMES)
    assert f.at_bound == [] and f.undetermined == []


def test_flipped_slope_is_not_recovered_as_the_original():
    """The fit follows the data: halo and roll-off data give opposite signs at V_DD."""
    a = fit.fit_sweeps(synthetic_sweeps(CASES["halo"]))
    b = fit.fit_sweeps(synthetic_sweeps(CASES["rolloff"]))
    assert a.dvt_dl(L_MIN) < 0 < b.dvt_dl(L_MIN)


# threshold by constant current

def test_threshold_interpolates_in_log_current():
    v = np.array([0.0, 0.1, 0.2, 0.3])
    i = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    assert fit.threshold(v, i, 10 ** -7.5) == pytest.approx(0.15, abs=1e-12)
    assert fit.threshold(v, i, 1e-7) == pytest.approx(0.2, abs=1e-12)


def test_threshold_limits():
    v = np.array([0.0, 0.1, 0.2, 0.3])
    i = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    assert fit.threshold(v, i, 1e-6) == pytest.approx(0.3)            # reaches the target at the last point
    with pytest.raises(ValueError, match="never reaches"):
        fit.threshold(v, i, 1e-6 * (1 + 1e-9))                         # just past: never reached
    assert fit.threshold(v, i, 1e-9 * (1 + 1e-9)) > 0.0                 # just above the first point
    with pytest.raises(ValueError, match="already above"):
        fit.threshold(v, i, 1e-9)                                      # at the sweep's start


def test_threshold_takes_the_first_crossing_in_either_order():
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    up_down_up = np.array([1e-9, 1e-7 * 10, 1e-9, 1e-7 * 10, 1e-5])
    assert fit.threshold(v, up_down_up, 1e-7) < 0.1 + 1e-12
    late = np.array([1e-9, 1e-9, 1e-9, 1e-6, 1e-5])
    assert 0.2 < fit.threshold(v, late, 1e-7) < 0.3


@pytest.mark.parametrize("bad", ["nan", "zero", "decreasing_v", "shape"])
def test_threshold_refuses_garbled_sweeps(bad):
    v = np.array([0.0, 0.1, 0.2, 0.3])
    i = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    if bad == "nan":
        i[1] = np.nan
    elif bad == "zero":
        i[0] = 0.0
    elif bad == "decreasing_v":
        v = v[::-1].copy()
    else:
        i = i[:3]
    with pytest.raises(ValueError):
        fit.threshold(v, i, 1e-7)


# parameters at a bound or undetermined

def _param(value, low=-np.inf, high=np.inf, stderr=0.0):
    p = lmfit.Parameters()
    p.add("x", value=value, min=low, max=high)
    p["x"].value = value                          # exactly, without lmfit's clipping into the range
    p["x"].stderr = stderr
    return p


@pytest.mark.parametrize("low,high", [(0.0, 1.8), (-5.0, 5.0)])
def test_at_bound_limits_on_both_sides(low, high):
    span = fit.BOUND_SPAN * (high - low)
    for value, flagged in ((low + 0.5 * span, True), (low + 2 * span, False),
                           (high - 0.5 * span, True), (high - 2 * span, False), ((low + high) / 2, False)):
        assert fit.params_at_bound(_param(value, low, high), ["x"]) == (["x"] if flagged else []), value


def test_at_bound_one_sided_and_referred_names():
    assert fit.params_at_bound(_param(0.5 * fit.BOUND_SPAN, low=0.0), ["x"]) == ["x"]
    assert fit.params_at_bound(_param(2 * fit.BOUND_SPAN, low=0.0), ["x"]) == []
    assert fit.params_at_bound(_param(-0.5 * fit.BOUND_SPAN, high=0.0), ["x"]) == ["x"]
    assert fit.params_at_bound(_param(3.0), ["x"]) == []                      # no bound at all
    p = lmfit.Parameters()
    p.add("s_s", value=2.8e-8, min=0.0, max=1.8)                             # nand3_1's nfet_01v8 at tt
    p.add("s_h", value=0.13, min=0.0, max=1.8)
    assert fit.params_at_bound(p, ["s_h", "s_s"]) == ["s_s", "a_s"]


def test_undetermined_limits():
    ratio = fit.LOOSE_RATIO
    assert fit.params_undetermined(_param(0.2, stderr=ratio * 0.2), ["x"]) == []
    assert fit.params_undetermined(_param(0.2, stderr=ratio * 0.2 * (1 + 1e-9)), ["x"]) == ["x"]
    assert fit.params_undetermined(_param(-0.2, stderr=ratio * 0.2 * (1 + 1e-9)), ["x"]) == ["x"]
    for missing in (None, float("inf"), float("nan")):
        assert fit.params_undetermined(_param(0.2, stderr=missing), ["x"]) == ["x"]


class _Line:
    """A device fit whose current falls as 1/L and whose V_t rises linearly with L."""
    def idsat(self, L):
        return 1.0 / np.asarray(L)

    def vt(self, L, vds):
        return 0.5 + 0.3 * np.asarray(L)


@pytest.mark.parametrize("beta,flagged", [(9.0, ["beta"]), (3.0, [])])
def test_structure_fit_names_a_constant_at_its_bound(beta, flagged):
    from lithe_sigma.surrogate import anchors, compact
    drive = compact.Drive(_Line(), 0.15, 1.8)
    truth = compact.Structure(0.7, beta)
    points = [(1e-11, 1e-11, 0.02), (5e-11, 1e-11, 0.02), (1e-11, 1.5e-9, 0.02), (8e-11, 1.5e-9, 0.02),
              (3e-11, 2e-10, 0.02), (3e-11, 2e-10, 0.04)]
    rows = [(t, s, d, float(compact.predict(t, s, d, drive, truth))) for t, s, d in points]
    st, _ = anchors.fit_structure(rows, drive)
    assert list(st.at_bound) == flagged
    assert st.beta == pytest.approx(min(beta, anchors.BETA_RANGE[1]), abs=1e-6 if flagged else 1e-3)


# garbled input to the fits

def test_nan_current_raises():
    sw = synthetic_sweeps(CASES["halo"])
    sw.id_sat[2, 100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fit.fit_sweeps(sw)


def test_current_never_reaching_the_constant_current_raises():
    sw = synthetic_sweeps(CASES["halo"])
    sw.id_lin[3] = np.minimum(sw.id_lin[3], 0.99 * fit.I_CONSTANT * WIDTH / LENGTHS[3])
    with pytest.raises(ValueError, match="never reaches"):
        fit.fit_sweeps(sw)


def test_fewer_lengths_than_parameters_raise():
    p = CASES["mixed"]
    LL, VV, y = _vt_points(p)
    keep = np.isin(np.round(LL, 9), np.round(LENGTHS[:5], 9))
    fit.fit_vt(LL[keep], VV[keep], y[keep], L_MIN)                       # five lengths: at the limit
    keep4 = np.isin(np.round(LL, 9), np.round(LENGTHS[:4], 9))
    with pytest.raises(ValueError, match="lengths"):
        fit.fit_vt(LL[keep4], VV[keep4], y[keep4], L_MIN)               # four: one short
    one_vds = VV == VDD
    with pytest.raises(ValueError, match="V_DS"):
        fit.fit_vt(LL[one_vds], VV[one_vds], y[one_vds], L_MIN)        # eta needs two V_DS values
    sw = synthetic_sweeps(p, lengths=LENGTHS[:4])
    with pytest.raises(ValueError, match="lengths"):
        fit.fit_sweeps(sw)
    with pytest.raises(ValueError, match="lengths"):
        fit.fit_idsat([0.15] * 5 + [0.2] * 5, [1.5] * 10, [1e-4] * 10, [0.6] * 10, WIDTH, L_MIN)


def test_lengths_below_lmin_or_unsorted_raise():
    sw = synthetic_sweeps(CASES["halo"])
    sw.l_min = LENGTHS[0] + 1e-6                                         # the shortest is just below L_min
    with pytest.raises(ValueError, match="below L_min"):
        fit.fit_sweeps(sw)
    sw = synthetic_sweeps(CASES["halo"], lengths=LENGTHS[[0, 2, 1, 3, 4, 5]])
    sw.l_min = L_MIN
    with pytest.raises(ValueError, match="increasing"):
        fit.fit_sweeps(sw)
    with pytest.raises(ValueError, match="below L_min"):                # the floor: refused before ngspice
        fit.sweep_device("nfet_01v8", "tt_025C_1v80", WIDTH, models="* none",
                         lengths=[L_MIN - 0.001] + list(LENGTHS[1:]))


def test_swapped_sweep_sets_raise():
    sw = synthetic_sweeps(CASES["halo"])
    sw.id_out = sw.id_lin.copy()                                        # Id-Vds set is really the 0.05 V set
    with pytest.raises(ValueError, match="differs"):
        fit.fit_sweeps(sw)


def test_widths():
    assert fit._width("nfet_01v8", {"nfet_01v8": 0.65, "pfet_01v8_hvt": 1.0}) == 0.65
    assert fit._width("nfet_01v8", [0.65, 0.65]) == 0.65
    for bad in ([0.65, 1.0], [1.0, 0.65], {"pfet_01v8_hvt": 1.0}, -1.0, float("nan")):
        with pytest.raises(ValueError):
            fit._width("nfet_01v8", bad)


# bins from the kit's cards

def test_lmin_is_the_least_of_the_bins_holding_the_width_in_either_order(monkeypatch):
    from lithe_sigma.kit.models import Bin
    cards = [Bin("m.1", 0.18, 0.25, 0.55, 1.0), Bin("m.2", 0.15, 0.18, 0.55, 1.0), Bin("m.3", 0.12, 0.15, 1.0, 3.0)]
    for order in (cards, cards[::-1]):
        monkeypatch.setattr(fit.kit_models, "bins", lambda device, corner=None, order=order: list(order))
        assert fit.l_min("nokit_nfet", 0.65) == pytest.approx(0.15)     # m.3 does not hold W = 0.65
        assert fit.l_min("nokit_nfet", 2.0) == pytest.approx(0.12)
        with pytest.raises(ValueError, match="no card holds"):
            fit.l_min("nokit_nfet", 3.5)


def test_kit_cards():
    assert fit.l_min("nfet_01v8", 0.65) == pytest.approx(0.15)
    assert fit.l_min("pfet_01v8_hvt", 1.0) == pytest.approx(0.15)
    assert fit.polarity("nfet_01v8") == 1 and fit.polarity("pfet_01v8_hvt") == -1
    with pytest.raises(ValueError):
        fit.l_min("nokit_nfet", 0.65)                                    # not in this kit
    with pytest.raises(ValueError, match="no card holds"):
        fit.l_min("nfet_01v8", 1e4)


def standalone(folder, deck: str) -> dict:
    """Run a rendered deck with the ngspice program, as a user would (`ngspice -b`), and return its
    vectors by name from an ASCII raw file. Any error line, or a run with no points, fails."""
    program = shutil.which("ngspice")
    assert program, "no ngspice program on PATH"
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset filetype=ascii\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([program, "-b", "-r", "deck.raw", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    said = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0 and not bad_lines(said), "\n".join(said[-40:])
    text = (folder / "deck.raw").read_text()
    head, values = text.split("\nValues:\n")
    n_vars = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    n_points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("\nVariables:")[1], re.M)
    assert len(names) == n_vars and n_points > 0, head
    tokens = values.split()
    assert len(tokens) == n_points * (n_vars + 1), (len(tokens), n_points, n_vars)

    def number(t):
        return complex(*map(float, t.split(","))) if "," in t else float(t)
    rows = [[number(t) for t in tokens[k * (n_vars + 1) + 1:(k + 1) * (n_vars + 1)]] for k in range(n_points)]
    return {name.lower(): np.array([r[i] for r in rows]) for i, name in enumerate(names)}


def test_rendered_deck_has_every_placeholder_filled():
    c = sky130.corner("tt_025C_1v80")
    for device, sign in (("nfet_01v8", ""), ("pfet_01v8_hvt", "-")):
        deck = fit.render(device, 1.0, LENGTHS, c, ".lib x tt")
        assert "{" not in deck and "}" not in deck
        assert f"vsat dsat 0 {sign}1.8" in deck and f".dc vgs 0 {sign}1.8 {sign}0.005" in deck
        assert sum(l.startswith("x") for l in deck.splitlines()) == 3 * len(LENGTHS)


# the real kit at tt

CORNER = "tt_025C_1v80"
IN_USE = {"nfet_01v8": 0.65, "pfet_01v8_hvt": 1.0}   # nand3_1's widths
CHECK_L = (0.25, 0.35)                               # um; not fitting lengths (0.2505 and 0.495 are)
CHECK_VGS = 1.6                                      # V; |V_DS| = V_DD

OP_SCRIPT = """
import json, sys
from lithe_sigma.spice.ngspice import NgSpice
names = sys.argv[1:]
ng = NgSpice.get()
ng.load(sys.stdin.read())
ng.run()
print("RESULT " + json.dumps({n: float(ng.vector(n + "#branch")[0]) for n in names}))
"""


def _op_deck(models, points):
    """Each point its own device with a 0 V source in its drain; NMOS source at 0, PMOS source and bulk
    at V_DD (the cells' own connection, not the fit deck's negative drive)."""
    lines = ["* lithe-sigma test_fit: operating points", models, ".temp 25", f"vdd vdd 0 {VDD}"]
    names = []
    for n, (device, w, L, vgs) in enumerate(points):
        name = f"vm{n}"
        if fit.polarity(device) > 0:
            lines += [f"vg{n} g{n} 0 {vgs}", f"{name} vdd d{n} 0",
                      f"x{n} d{n} g{n} 0 0 sky130_fd_pr__{device} w={w} l={L}"]
        else:
            lines += [f"vg{n} g{n} 0 {VDD - vgs:.6g}", f"{name} d{n} 0 0",
                      f"x{n} d{n} g{n} vdd vdd sky130_fd_pr__{device} w={w} l={L}"]
        names.append(name)
    lines += [".op", ".end"]
    return "\n".join(lines), names


def fresh_operating_points(models, points):
    """|I_D| (A) of each point from a new process, so a new ngspice."""
    deck, names = _op_deck(models, points)
    run = subprocess.run([sys.executable, "-c", OP_SCRIPT, *names], input=deck, capture_output=True,
                         text=True, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    found = [l for l in run.stdout.splitlines() if l.startswith("RESULT ")]
    assert len(found) == 1, run.stdout[-2000:]
    values = json.loads(found[0][len("RESULT "):])
    return [abs(values[n]) for n in names]


@pytest.fixture(scope="module")
def real():
    fits = {d: fit.fit_device(d, CORNER, IN_USE) for d in IN_USE}
    c = sky130.corner(CORNER)
    points = []
    for d, w in IN_USE.items():
        for L in CHECK_L:
            points.append((d, w, L, CHECK_VGS))
        lmin = fits[d].l_min
        for k in range(3):                           # second-order forward difference, h = 2 % of L_min
            points.append((d, w, round(lmin * (1 + 0.02 * k), 6), VDD))
    models = fit.default_models(c, {d: [(w, fits[d].l_min, max(CHECK_L))] for d, w in IN_USE.items()})
    currents = fresh_operating_points(models, points)
    return fits, dict(zip(points, currents))


def test_real_fits_report(real):
    """The alpha-power parameters of the real kit are placed by their fit; every parameter the fit
    flags is marked in the report, and no other."""
    fits, _ = real
    for f in fits.values():
        text = f.report()
        print()
        print(text)
        assert not (set(f.at_bound) | set(f.undetermined)) & set(fit.ID_NAMES), (f.device, f.at_bound, f.undetermined)
        lines = {line.split()[0]: line for line in text.splitlines() if "+/-" in line}
        for k in fit.VT_NAMES + ("s_h", "s_s", "d") + fit.ID_NAMES:
            assert ("(at bound)" in lines[k]) == (k in f.at_bound), (f.device, k)
            assert ("(undetermined)" in lines[k]) == (k in f.undetermined), (f.device, k)


def test_real_idsat_off_grid_matches_ngspice(real):
    """Bound: the fit's own largest relative residual (printed). No fitted point is further from
    ngspice than that; an off-grid point inside the fitted ranges of L and V_GS is held to the same.
    The bound must stay tight enough that a factor of 2 and an NMOS-for-PMOS swap fail: under 1/3, a
    model off by a factor of 2 or of one half misses it wherever the right model meets it."""
    fits, ops = real
    for d, w in IN_USE.items():
        f = fits[d]
        bound = f.idsat_max
        assert bound < 1 / 3
        other = fits[next(k for k in IN_USE if k != d)]
        for L in CHECK_L:
            assert f.vt(L) + fit.IDSAT_FROM * (VDD - f.vt(L)) <= CHECK_VGS    # inside the fitted V_GS range
            measured = ops[(d, w, L, CHECK_VGS)]
            model = float(f.idsat(L, CHECK_VGS, w))
            swapped = float(other.idsat(L, CHECK_VGS, w))
            err = model / measured - 1
            print(f"\n{d} W = {w} L = {L} V_GS = {CHECK_VGS}: ngspice {1e6 * measured:.2f} uA, fit "
                  f"{1e6 * model:.2f} uA, error {100 * err:+.2f} % (bound {100 * bound:.2f} %); "
                  f"{other.device}'s fit gives {1e6 * swapped:.2f} uA ({100 * (swapped / measured - 1):+.1f} %)")
            assert abs(err) <= bound
            assert abs(swapped / measured - 1) > bound


def test_real_S_and_slope_sign(real):
    fits, ops = real
    for d, w in IN_USE.items():
        f = fits[d]
        s = float(f.S())
        lmin = f.l_min
        i0, i1, i2 = (ops[(d, w, round(lmin * (1 + 0.02 * k), 6), VDD)] for k in range(3))
        h = 0.02 * lmin
        s_fd = -(-3 * math.log(i0) + 4 * math.log(i1) - math.log(i2)) / (2 * h)
        print(f"\n{d}: S(V_DD = {VDD} V) at L_min = {lmin} um: fit {s:.3f} 1/um; ngspice forward difference "
              f"(h = 2 % of L_min) {s_fd:.3f} 1/um; sweep secant {f.s_secant:.3f} 1/um")
        assert math.isfinite(s) and s > 0
        assert s_fd > 0                                 # the kit agrees on the sign: current falls as L grows
        # the sign of dV_t/dL at L_min is the data's (secant between the two shortest lengths)
        for key, vds in (("lin", f.vds_lin), ("sat", f.vdd)):
            secant = f.vt_data[key][1] - f.vt_data[key][0]
            assert np.sign(f.dvt_dl(lmin, vds)) == np.sign(secant), (d, key)


def test_dc_iv_deck_runs_standalone(models, tmp_path):
    """The rendered dc_iv deck runs under `ngspice -b` and gives the binding's currents."""
    c = sky130.corner("tt_025C_1v80")
    lengths = [0.15, 0.16, 0.17]
    for device, width in IN_USE.items():
        deck = fit.render(device, width, lengths, c, models)
        folder = tmp_path / device
        folder.mkdir()
        alone = standalone(folder, deck)
        ng = NgSpice.get()
        ng.load(deck)
        ng.run()
        for name in ("vs0#branch", "vl2#branch", "vo1#branch"):
            raw = f"i({name.split('#')[0]})"
            assert len(alone[raw]) == round(c.vdd / fit.VGS_STEP) + 1
            assert np.allclose(alone[raw], ng.vector(name), rtol=1e-6, atol=1e-15), (device, name)
