from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
from scipy.optimize import lsq_linear

from lithe_sigma.kit import models as kit_models
from lithe_sigma.kit import sky130

DECK = Path(__file__).resolve().parent.parent / "decks" / "dc_iv.sp"
DEVICE_PREFIX = "sky130_fd_pr__"

LENGTH_FACTORS = (1.0, 1.07, 1.2, 1.67, 3.3, 6.7)
VDS_LIN = 0.05            # V, |V_DS| of the linear-region Id-Vgs sweep
I_CONSTANT = 100e-9       # A, constant-current threshold criterion, times W/L
VGS_STEP = 0.005          # V, step of the one DC sweep (|V_GS| of sets l and s, |V_DS| of set o)
# The alpha-power fit takes V_GS over the upper part of the gate drive, from
# V_t + IDSAT_FROM*(V_DD - V_t) up to V_DD, V_t = V_t(L, V_DD) from the fit: a switching stage's delay is
# set by the current while its input is in the upper half of its swing, and the law describes strong
# inversion, not the knee at a constant-current threshold. A fraction, not a voltage, so that the slow
# corner's smaller drive keeps points at every length.
IDSAT_FROM = 0.5
# The Id-Vds set's last point and the Id-Vgs (V_DD) set's last point are the same bias
# (|V_GS| = |V_DS| = V_DD) on separate instances: they must agree to ngspice's own relative tolerance
# (reltol 1e-3), or the deck is not what it claims.
SHARED_POINT_RTOL = 1e-3

VT_NAMES = ("vt_long", "a_h", "lam_h", "a_s", "eta", "lam_s")   # as in the model (A, eta at L = 0)
VT_FITTED = ("vt_long", "s_h", "lam_h", "s_s", "d", "lam_s")    # as fitted (shifts at L_min)
ID_NAMES = ("K", "dL", "alpha")
K_UNIT = 1e-6  # K is fitted in uA/V^alpha so that lmfit's steps are of order one
# A parameter within BOUND_SPAN of its range (of one unit, for a one-sided bound) is reported as at its
# bound, and one whose standard error exceeds LOOSE_RATIO times its magnitude as undetermined.
BOUND_SPAN = 1e-6
LOOSE_RATIO = 10.0
REFERRED = {"s_h": "a_h", "s_s": "a_s", "d": "eta"}   # a shift at L_min and its form at L = 0


# kit cards

def _corner(corner) -> sky130.Corner:
    return sky130.corner(corner) if isinstance(corner, str) else corner


def polarity(device: str, corner="tt_025C_1v80") -> int:
    """+1 for an nmos card, -1 for a pmos card."""
    return {"nmos": 1, "pmos": -1}[kit_models.polarity(device, _corner(corner))]


def l_min(device: str, width: float, corner="tt_025C_1v80") -> float:
    """The smallest lmin (um) of the device's cards whose W range holds `width` (um)."""
    holding = [b for b in kit_models.bins(device, _corner(corner)) if b.holds_width(width)]
    if not holding:
        raise ValueError(f"{device}: no card holds W = {width} um")
    return min(b.lmin for b in holding)


# deck and sweeps

def default_models(corner, devices: dict) -> str:
    """The models line of a deck: `.include` of the trimmed run-time model library for
    devices = {device: [(w_um, lmin_um, lmax_um), ...]}, the widths and length ranges in use."""
    return kit_models.include_line(kit_models.model_library(_corner(corner), devices))


def _v(x: float) -> str:
    return f"{x + 0.0:.6g}"  # + 0.0: no "-0"


def render(device: str, width: float, lengths, corner, models: str, template: str | None = None) -> str:
    """The dc_iv deck. One DC sweep of the gate node gives three sets of devices at every length, each
    device with its own 0 V source in its drain: set l is Id-Vgs at |V_DS| = 0.05 V, set s is Id-Vgs at
    V_DD, and set o is Id-Vds at |V_GS| = V_DD (its drain on the swept node). A PMOS is driven with
    negative voltages, source and bulk at ground."""
    corner = _corner(corner)
    sign = polarity(device, corner)
    vdd = corner.vdd
    lines = []
    for n, length in enumerate(lengths):
        dev = f"{DEVICE_PREFIX}{device} w={width:.6g} l={float(length):.6g}"
        lines += [f"vl{n} dlin dl{n} 0", f"xl{n} dl{n} g 0 0 {dev}",
                  f"vs{n} dsat ds{n} 0", f"xs{n} ds{n} g 0 0 {dev}",
                  f"vo{n} g do{n} 0", f"xo{n} do{n} gon 0 0 {dev}"]
    text = DECK.read_text() if template is None else template
    return text.format(models=models, temp=_v(corner.temp), vlin=_v(sign * VDS_LIN), vsat=_v(sign * vdd),
                       vgon=_v(sign * vdd), vstep=_v(sign * VGS_STEP), devices="\n".join(lines))


@dataclass
class Sweeps:
    """DC sweeps of one device type at one width and several lengths, all as magnitudes.

    v: the swept |V_GS| (sets l, s) or |V_DS| (set o), 0..V_DD; id_lin, id_sat: |I_D| (lengths x v) at
    |V_DS| = vds_lin and V_DD; id_out: |I_D| (lengths x v) against |V_DS| at |V_GS| = V_DD."""
    device: str
    corner: str
    vdd: float
    temp: float
    width: float
    l_min: float
    lengths: np.ndarray
    v: np.ndarray
    id_lin: np.ndarray
    id_sat: np.ndarray
    id_out: np.ndarray
    polarity: int = 1     # +1 NMOS, -1 PMOS (the arrays are magnitudes either way)
    vds_lin: float = VDS_LIN


def _width(device: str, widths) -> float:
    if isinstance(widths, dict):
        if device not in widths:
            raise ValueError(f"no width given for {device} (widths for {sorted(widths)})")
        widths = widths[device]
    values = sorted({float(w) for w in np.atleast_1d(widths)})
    if len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
        raise ValueError(f"{device}: one positive width per fit, got {widths!r}")
    return values[0]


def lengths_for(device: str, width: float, corner="tt_025C_1v80") -> np.ndarray:
    """L_min x LENGTH_FACTORS (um)."""
    lmin = l_min(device, width, corner)
    return np.array([round(lmin * f, 6) for f in LENGTH_FACTORS])


def sweep_device(device: str, corner, width: float, models: str | None = None, lengths=None) -> Sweeps:
    """Load the dc_iv deck once in this process's ngspice and run its sweep; currents as magnitudes."""
    from lithe_sigma.spice.ngspice import NgSpice

    c = _corner(corner)
    lmin = l_min(device, width, c)
    lengths = lengths_for(device, width, c) if lengths is None else np.asarray(lengths, float)
    if np.any(lengths < lmin - 1e-9):
        raise ValueError(f"{device}: lengths {lengths[lengths < lmin - 1e-9]} um below L_min = {lmin} um "
                         "are not simulated (the kit's floor)")
    if models is None:
        models = default_models(c, {device: [(width, float(lengths.min()), float(lengths.max()))]})
    ng = NgSpice.get()
    ng.load(render(device, width, lengths, c, models))
    ng.run()
    v = np.abs(ng.vector("g"))
    if not (abs(v[0]) < 1e-9 and abs(v[-1] - c.vdd) < 1e-6 and np.all(np.diff(v) > 0)):
        raise ValueError(f"{device}: the sweep runs {v[0]}..{v[-1]} V, not 0..{c.vdd} V")
    sign = polarity(device, c)
    sets = {}
    for k in "lso":
        raw = np.array([ng.vector(f"v{k}{n}#branch") for n in range(len(lengths))])
        if np.any(np.sign(raw[:, -1]) != sign):   # at full drive the current must flow the device's way
            raise ValueError(f"{device}: set {k} carries current of the wrong sign at V_DD")
        sets[k] = np.abs(raw)
    return Sweeps(device, c.name, c.vdd, c.temp, width, lmin, lengths, v, sets["l"], sets["s"], sets["o"], sign)


# threshold by constant current

def threshold(vgs, current, target: float) -> float:
    """|V_GS| where |I_D| first reaches `target`, interpolated linearly in log|I_D|."""
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if vgs.shape != current.shape or vgs.ndim != 1 or len(vgs) < 2:
        raise ValueError(f"threshold: vgs {vgs.shape} and current {current.shape} are not one sweep")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ValueError("threshold: sweep holds NaN or inf")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("threshold: V_GS is not increasing")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"threshold: target current {target} is not positive")
    if np.any(current <= 0):
        raise ValueError("threshold: |I_D| is zero or negative in the sweep")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise ValueError(f"threshold: |I_D| never reaches {target:.4g} A (largest {current.max():.4g} A)")
    k = above[0]
    if k == 0:
        raise ValueError(f"threshold: |I_D| = {current[0]:.4g} A is already above {target:.4g} A "
                         f"at the sweep's start ({vgs[0]} V)")
    y0, y1 = math.log(current[k - 1]), math.log(current[k])
    return float(vgs[k - 1] + (math.log(target) - y0) * (vgs[k] - vgs[k - 1]) / (y1 - y0))


# the two fits

def vt_model(L, vds, p) -> np.ndarray:
    """V_t,long + A_h*exp(-L/lambda_h) - (A_s + eta*V_DS)*exp(-L/lambda_s)."""
    L = np.asarray(L, float)
    return (p["vt_long"] + p["a_h"] * np.exp(-L / p["lam_h"])
            - (p["a_s"] + p["eta"] * np.asarray(vds, float)) * np.exp(-L / p["lam_s"]))


def dvt_dl_model(L, vds, p) -> np.ndarray:
    L = np.asarray(L, float)
    return (-p["a_h"] / p["lam_h"] * np.exp(-L / p["lam_h"])
            + (p["a_s"] + p["eta"] * np.asarray(vds, float)) / p["lam_s"] * np.exp(-L / p["lam_s"]))


def _finite(name, *arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: input holds NaN or inf")


def fit_vt(lengths, vds, vt, l_min: float, n_starts: int = 8) -> lmfit.minimizer.MinimizerResult:
    """Least squares of vt_model over all (length, V_DS) points.

    Fitted as the same function referred to L_min, V_t = V_t,long + s_h*exp(-(L - L_min)/lambda_h)
    - (s_s + d*V_DS)*exp(-(L - L_min)/lambda_s): s_h and s_s are the halo and short-channel shifts of
    V_t at L_min, d the DIBL coefficient there. A_h, A_s, eta are lmfit expressions of these (their
    standard errors propagated by lmfit). Bounds: s_h, s_s in [0, V_DD] (the halo raises V_t and the
    short-channel term lowers it, neither by more than the supply; the sign of dV_t/dL is their
    balance), lambda in [L_min/20, 20*L_max]; V_DD is taken as the largest V_DS.

    The model is linear in V_t,long, s_h, s_s, d once the two lambdas are fixed: the starts are the
    best points of a (lambda_h, lambda_s) grid with those four solved, and lmfit refines all six from
    each of the best `n_starts`."""
    L = np.asarray(lengths, float).ravel()
    V = np.asarray(vds, float).ravel()
    y = np.asarray(vt, float).ravel()
    if not (L.shape == V.shape == y.shape):
        raise ValueError(f"fit_vt: lengths {L.shape}, vds {V.shape}, vt {y.shape} differ")
    _finite("fit_vt", L, V, y)
    l0 = float(l_min)
    if not (math.isfinite(l0) and l0 > 0) or np.any(L <= 0) or np.any(V <= 0):
        raise ValueError("fit_vt: lengths, L_min and V_DS must be positive")
    if np.any(L < l0 - 1e-9):
        raise ValueError(f"fit_vt: lengths below L_min = {l0} um")
    n_lengths = len(np.unique(np.round(L, 9)))
    n_vds = len(np.unique(np.round(V, 9)))
    # Along L at one V_DS the model has five shapes (V_t,long, A_h, lambda_h, A_s + eta*V_DS, lambda_s);
    # eta needs a second V_DS.
    if n_lengths < 5 or n_vds < 2 or len(y) <= len(VT_FITTED):
        raise ValueError(f"fit_vt: {n_lengths} lengths at {n_vds} V_DS values ({len(y)} points) for "
                         f"{len(VT_FITTED)} parameters; need >= 5 lengths at >= 2 V_DS")
    vmax = float(V.max())
    lo, hi = l0 / 20, 20 * float(L.max())
    grid = np.geomspace(lo, hi, 32)
    starts = []
    for lh in grid:
        eh = np.exp(-(L - l0) / lh)
        for ls in grid:
            es = np.exp(-(L - l0) / ls)
            A = np.column_stack([np.ones_like(L), eh, -es, -V * es])
            r = lsq_linear(A, y, bounds=([-np.inf, 0, 0, -np.inf], [np.inf, vmax, vmax, np.inf]))
            starts.append((float(np.sum((A @ r.x - y) ** 2)), lh, ls, r.x))
    starts.sort(key=lambda s: (s[0], s[1], s[2]))

    def resid(q):
        v = q.valuesdict()
        return v["vt_long"] + v["s_h"] * np.exp(-(L - l0) / v["lam_h"]) \
            - (v["s_s"] + v["d"] * V) * np.exp(-(L - l0) / v["lam_s"]) - y

    best = None
    for _, lh, ls, x in starts[:n_starts]:
        p = lmfit.Parameters()
        p.add("vt_long", value=x[0])
        p.add("s_h", value=float(np.clip(x[1], 1e-6, vmax - 1e-6)), min=0, max=vmax)
        p.add("lam_h", value=lh, min=lo, max=hi)
        p.add("s_s", value=float(np.clip(x[2], 1e-6, vmax - 1e-6)), min=0, max=vmax)
        p.add("d", value=x[3])
        p.add("lam_s", value=ls, min=lo, max=hi)
        p.add("a_h", expr=f"s_h*exp({l0!r}/lam_h)")
        p.add("a_s", expr=f"s_s*exp({l0!r}/lam_s)")
        p.add("eta", expr=f"d*exp({l0!r}/lam_s)")
        res = lmfit.minimize(resid, p, method="leastsq")
        if best is None or res.chisqr < best.chisqr:
            best = res
    return best


def fit_idsat(lengths, vgs, current, vt_at_vdd, width: float, l_min: float) -> lmfit.minimizer.MinimizerResult:
    """Least squares of the relative error of Sakurai's alpha-power law, K*W/(L - dL)*(V_GS - V_t)^alpha,
    over all points.

    lengths, vgs, current: one entry per point (|V_GS|, |I_D| at |V_DS| = V_DD); vt_at_vdd: V_t(L, V_DD)
    at each point's length, from the fitted V_t model. K is fitted in uA/V^alpha (K_UNIT)."""
    L = np.asarray(lengths, float).ravel()
    vg = np.asarray(vgs, float).ravel()
    i = np.asarray(current, float).ravel()
    vt = np.asarray(vt_at_vdd, float).ravel()
    if not (L.shape == vg.shape == i.shape == vt.shape):
        raise ValueError("fit_idsat: inputs differ in length")
    _finite("fit_idsat", L, vg, i, vt)
    n_lengths = len(np.unique(np.round(L, 9)))
    if n_lengths < len(ID_NAMES) or len(i) <= len(ID_NAMES):
        raise ValueError(f"fit_idsat: {n_lengths} lengths ({len(i)} points) for {len(ID_NAMES)} parameters")
    if np.any(i <= 0) or np.any(vg <= vt) or np.any(L <= 0) or not width > 0:
        raise ValueError("fit_idsat: a point has |I_D| <= 0, V_GS <= V_t, L <= 0, or W <= 0")
    k0 = float(np.median(i * L / width / (vg - vt) ** 1.3)) / K_UNIT
    p = lmfit.Parameters()
    p.add("K", value=k0, min=0)
    p.add("dL", value=0.0, min=-2 * float(L.max()), max=0.9 * float(l_min))
    p.add("alpha", value=1.3, min=0.5, max=3.0)

    def resid(q):
        v = q.valuesdict()
        return v["K"] * K_UNIT * width / (L - v["dL"]) * (vg - vt) ** v["alpha"] / i - 1.0

    return lmfit.minimize(resid, p, method="leastsq")


# the result

@dataclass
class DeviceFit:
    """Fitted V_t(L, V_DS) and I_dsat(L, V_GS) of one device type at one width and corner.

    All values are magnitudes (a PMOS V_t is positive here). params: VT_NAMES (A_h, A_s, eta referred to
    L = 0 as in vt_model), VT_FITTED's s_h, s_s, d (referred to L_min) and ID_NAMES, with K in A/V^alpha
    and lengths in um; stderr: the same keys. at_bound and undetermined name parameters of params as
    params_at_bound and params_undetermined find them."""
    device: str
    corner: str
    vdd: float
    temp: float
    width: float               # um
    l_min: float               # um: the nominal (drawn) length, the kit's smallest bin
    polarity: int              # +1 NMOS, -1 PMOS
    params: dict
    stderr: dict
    at_bound: list
    undetermined: list
    lengths: list              # um
    vds_lin: float
    vt_data: dict              # {"lin": [...], "sat": [...]}: constant-current |V_t| (V) per length
    vt_rms: float              # V, rms residual of the V_t fit
    vt_max: float              # V, largest |residual|
    idsat_rms: float           # rms relative residual of the alpha-power fit
    idsat_max: float           # largest |relative residual|
    idsat_points: int
    idsat_at_vdd: list         # |I_D| (A) at |V_GS| = |V_DS| = V_DD per length, from the sweep
    gds_rel: list              # d ln|I_D| / d|V_DS| (1/V) at |V_GS| = |V_DS| = V_DD per length
    s_secant: float            # -d ln I_dsat/dL (1/um) at V_DD between the two shortest lengths, from the
                               # sweep itself: what S() should come near
    vt_covar: list = field(default_factory=list)   # covariance of VT_FITTED
    id_covar: list = field(default_factory=list)   # covariance of ID_NAMES (K in A/V^alpha)

    def vt(self, L, vds=None):
        """|V_t| (V) at length L (um) and |V_DS| (default V_DD)."""
        return vt_model(L, self.vdd if vds is None else vds, self.params)

    def dvt_dl(self, L, vds=None):
        """d|V_t|/dL (V/um) at L and |V_DS| (default V_DD)."""
        return dvt_dl_model(L, self.vdd if vds is None else vds, self.params)

    def idsat(self, L, vgs=None, w=None, vds=None):
        """|I_D| (A) from the alpha-power law at length L (um), |V_GS| (default V_DD), width w (um,
        default the fit's) and |V_DS| (default V_DD; it enters only through V_t's DIBL term)."""
        vgs = self.vdd if vgs is None else vgs
        w = self.width if w is None else w
        p = self.params
        over = np.asarray(vgs, float) - self.vt(L, vds)
        if np.any(over <= 0):
            raise ValueError(f"{self.device}: V_GS = {vgs} V is not above V_t")
        return p["K"] * w / (np.asarray(L, float) - p["dL"]) * over ** p["alpha"]

    def S(self, vdd=None, L=None):
        """S = -d ln I_dsat / dL (1/um) at |V_GS| = |V_DS| = vdd (default the corner's V_DD) and L
        (default the nominal length L_min)."""
        vdd = self.vdd if vdd is None else vdd
        L = self.l_min if L is None else L
        p = self.params
        over = vdd - self.vt(L, vdd)
        if np.any(over <= 0):
            raise ValueError(f"{self.device}: V_DD = {vdd} V is not above V_t")
        return 1.0 / (np.asarray(L, float) - p["dL"]) + p["alpha"] * self.dvt_dl(L, vdd) / over

    def report(self) -> str:
        """Parameters with standard errors, residuals and S, as text."""
        unit = {"vt_long": "V", "a_h": "V", "lam_h": "um", "a_s": "V", "eta": "V/V", "lam_s": "um",
                "s_h": "V", "s_s": "V", "d": "V/V", "K": "A/V^alpha", "dL": "um", "alpha": ""}
        kind = "PMOS: |V_GS|, |V_DS|, |V_t|, |I_D|" if self.polarity < 0 else "NMOS"
        lines = [f"{self.device} ({kind}) at {self.corner}: W = {self.width} um, L_min = {self.l_min} um, "
                 f"V_DD = {self.vdd} V, T = {self.temp} C"]
        for k in VT_NAMES + ("s_h", "s_s", "d") + ID_NAMES:
            flag = ("  (at bound)" if k in self.at_bound else "") + ("  (undetermined)" if k in self.undetermined else "")
            lines.append(f"  {k:8s} = {self.params[k]:11.5g} +/- {self.stderr[k]:.3g} {unit[k]}{flag}")
        lines.append(f"  V_t fit: rms {1e3 * self.vt_rms:.2f} mV, max {1e3 * self.vt_max:.2f} mV over "
                     f"{2 * len(self.lengths)} points")
        lines.append(f"  I_dsat fit: rms {100 * self.idsat_rms:.2f} %, max {100 * self.idsat_max:.2f} % over "
                     f"{self.idsat_points} points (|V_GS| from V_t + {IDSAT_FROM}*(V_DD - V_t) to V_DD)")
        for n, L in enumerate(self.lengths):
            lines.append(f"  L = {L:.4f} um: V_t lin {self.vt_data['lin'][n]:.4f} "
                         f"(fit {float(self.vt(L, self.vds_lin)):.4f}), sat {self.vt_data['sat'][n]:.4f} "
                         f"(fit {float(self.vt(L)):.4f}) V; I_dsat {1e6 * self.idsat_at_vdd[n]:.2f} uA "
                         f"(fit {1e6 * float(self.idsat(L)):.2f}); gds/I {self.gds_rel[n]:.3f} 1/V")
        l0, l1 = self.lengths[0], self.lengths[1]
        for vds, key in ((self.vds_lin, "lin"), (self.vdd, "sat")):
            secant = (self.vt_data[key][1] - self.vt_data[key][0]) / (l1 - l0)
            lines.append(f"  dV_t/dL at L_min, |V_DS| = {vds} V: fit {float(self.dvt_dl(self.l_min, vds)):+.4f} V/um; "
                         f"sweep secant {l0:.4f}-{l1:.4f} um {secant:+.4f} V/um")
        lines.append(f"  S(V_DD) at L_min: fit {float(self.S()):.4f} 1/um; sweep secant {l0:.4f}-{l1:.4f} um "
                     f"{self.s_secant:.4f} 1/um")
        return "\n".join(lines)


def _stderr(res, names, scale=None) -> dict:
    out = {}
    for k in names:
        e = res.params[k].stderr
        if e is None or not math.isfinite(e):
            raise ValueError(f"fit: no standard error for {k} (covariance not estimated)")
        out[k] = float(e) * (scale or {}).get(k, 1.0)
    return out


def _covariance(res, names, scale=None) -> list:
    if res.covar is None:
        raise ValueError("fit: covariance not estimated")
    order = list(res.var_names)
    idx = [order.index(k) for k in names]
    s = np.array([(scale or {}).get(k, 1.0) for k in names])
    c = np.asarray(res.covar, float)[np.ix_(idx, idx)]
    return (c * np.outer(s, s)).tolist()


def params_at_bound(params, names) -> list:
    """Names of the lmfit parameters that ended within BOUND_SPAN of a bound: of the range between two
    bounds, or of one unit where only one is set (the fits scale their parameters to order one). A shift
    at L_min that is at its bound brings its form at L = 0 (REFERRED) into the list as well."""
    out = []
    for k in names:
        p = params[k]
        low, high = math.isfinite(p.min), math.isfinite(p.max)
        span = BOUND_SPAN * ((p.max - p.min) if low and high else 1.0)
        if (low and p.value - p.min <= span) or (high and p.max - p.value <= span):
            out += [k] + ([REFERRED[k]] if k in REFERRED else [])
    return out


def params_undetermined(params, names) -> list:
    """Names of the lmfit parameters whose standard error is missing, not finite, or more than
    LOOSE_RATIO times the magnitude of the value."""
    out = []
    for k in names:
        p = params[k]
        e = p.stderr
        if e is None or not math.isfinite(e) or e > LOOSE_RATIO * abs(p.value):
            out.append(k)
    return out


def fit_sweeps(sw: Sweeps) -> DeviceFit:
    """Both fits from one set of sweeps (magnitudes)."""
    L = np.asarray(sw.lengths, float)
    n = len(L)
    v = np.asarray(sw.v, float)
    _finite(f"{sw.device} sweep", L, v)
    for name in ("id_lin", "id_sat", "id_out"):
        a = np.asarray(getattr(sw, name), float)
        if a.shape != (n, len(v)):
            raise ValueError(f"{sw.device}: {name} has shape {a.shape}, expected {(n, len(v))}")
        _finite(f"{sw.device} {name}", a)
    if np.any(L < sw.l_min - 1e-9):
        raise ValueError(f"{sw.device}: lengths below L_min = {sw.l_min} um")
    if np.any(np.diff(L) <= 0):
        raise ValueError(f"{sw.device}: lengths {L} are not strictly increasing")
    if not (abs(v[0]) < 1e-9 and abs(v[-1] - sw.vdd) < 1e-6):
        raise ValueError(f"{sw.device}: the sweep runs {v[0]}..{v[-1]} V, not 0..V_DD = {sw.vdd} V")
    target = I_CONSTANT * sw.width / L
    vt_lin = np.array([threshold(v, sw.id_lin[k], target[k]) for k in range(n)])
    vt_sat = np.array([threshold(v, sw.id_sat[k], target[k]) for k in range(n)])
    LL = np.r_[L, L]
    VV = np.r_[np.full(n, sw.vds_lin), np.full(n, sw.vdd)]
    r_vt = fit_vt(LL, VV, np.r_[vt_lin, vt_sat], sw.l_min)
    pv = {k: float(r_vt.params[k].value) for k in VT_NAMES + VT_FITTED}
    vt_res = vt_model(LL, VV, pv) - np.r_[vt_lin, vt_sat]

    # alpha-power fit on the saturation sweep, over the upper part of the gate drive
    vt_fit_sat = vt_model(L, sw.vdd, pv)
    pts = [[], [], [], []]
    for k in range(n):
        if vt_fit_sat[k] >= sw.vdd:
            raise ValueError(f"{sw.device}: V_t({L[k]} um, V_DD) = {vt_fit_sat[k]:.3f} V is not below V_DD")
        sel = v >= vt_fit_sat[k] + IDSAT_FROM * (sw.vdd - vt_fit_sat[k]) - 1e-12
        if sel.sum() < 3:
            raise ValueError(f"{sw.device}: L = {L[k]} um has {sel.sum()} points in the alpha-power range")
        m = int(sel.sum())
        for dst, src in zip(pts, ([L[k]] * m, v[sel], np.asarray(sw.id_sat[k])[sel], [vt_fit_sat[k]] * m)):
            dst.extend(src)
    r_id = fit_idsat(*pts, sw.width, sw.l_min)
    pi = {k: float(r_id.params[k].value) for k in ID_NAMES}
    pi["K"] *= K_UNIT
    id_res = np.asarray(r_id.residual)

    # the Id-Vds set at |V_DS| = V_DD is the same bias as the Id-Vgs set's last point
    i_vdd = np.asarray(sw.id_sat, float)[:, -1]
    i_out = np.asarray(sw.id_out, float)[:, -1]
    mismatch = np.abs(i_out / i_vdd - 1)
    if np.any(mismatch > SHARED_POINT_RTOL):
        raise ValueError(f"{sw.device}: |I_D| at |V_GS| = |V_DS| = V_DD differs between the Id-Vgs and "
                         f"Id-Vds sweeps by up to {mismatch.max():.2e} (relative)")
    tail = v >= sw.vdd - 0.025 - 1e-9
    gds = [float(np.polyfit(v[tail], np.log(np.asarray(sw.id_out[k])[tail]), 1)[0]) for k in range(n)]

    stderr = _stderr(r_vt, VT_NAMES + VT_FITTED)
    stderr.update(_stderr(r_id, ID_NAMES, {"K": K_UNIT}))
    return DeviceFit(
        device=sw.device, corner=sw.corner, vdd=sw.vdd, temp=sw.temp, width=sw.width, l_min=sw.l_min,
        polarity=sw.polarity, params={**pv, **pi}, stderr=stderr,
        at_bound=params_at_bound(r_vt.params, VT_FITTED) + params_at_bound(r_id.params, ID_NAMES),
        undetermined=params_undetermined(r_vt.params, VT_NAMES + VT_FITTED) + params_undetermined(r_id.params, ID_NAMES),
        lengths=[float(x) for x in L], vds_lin=sw.vds_lin,
        vt_data={"lin": [float(x) for x in vt_lin], "sat": [float(x) for x in vt_sat]},
        vt_rms=float(np.sqrt(np.mean(vt_res ** 2))), vt_max=float(np.max(np.abs(vt_res))),
        idsat_rms=float(np.sqrt(np.mean(id_res ** 2))), idsat_max=float(np.max(np.abs(id_res))),
        idsat_points=len(id_res), idsat_at_vdd=[float(x) for x in i_vdd], gds_rel=gds,
        s_secant=float(-math.log(i_vdd[1] / i_vdd[0]) / (L[1] - L[0])),
        vt_covar=_covariance(r_vt, VT_FITTED), id_covar=_covariance(r_id, ID_NAMES, {"K": K_UNIT}))


def fit_device(device: str, corner, widths, models: str | None = None) -> DeviceFit:
    """Sweep one device type at its width in use (`widths`: a number, or {device: width}) and fit.
    `models`: the deck's models text (a `.lib` or `.include` line); default: default_models()."""
    width = _width(device, widths)
    return fit_sweeps(sweep_device(device, corner, width, models))
