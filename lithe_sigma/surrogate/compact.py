"""The compact model (architecture 4.3): an arc's delay or slew as a function of gate length.

    T(s, c; L) = sum_g T_g(s, c) * [I_dsat,d(g)(L0) / I_dsat,d(g)(L)]^kappa_g + s * beta * (V_t(L) - V_t(L0)) / V_DD

T_g are the stage delays measured in the flavour's own nominal runs; I_dsat and V_t come from the
device fits (4.1), at V_GS = V_DS = V_DD, in magnitudes for PMOS; kappa_g and beta are the arc's
structural constants, fitted once on `std` at tt (anchors.py) and held for every other flavour and
corner. Every device is lengthened together, L_i = L0_i * (1 + delta), delta ~ N(0, sigma_rel), and
the sigma written to Liberty is the standard deviation of T over delta, by Gauss-Hermite quadrature,
so the curvature of T(L) is included (the paper's gate-level sigma_TPD to first order).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

GH_ORDER = 24


@dataclass(frozen=True)
class Structure:
    """An arc's structural constants for one table kind (delay or transition)."""
    kappa: float
    beta: float


@dataclass(frozen=True)
class Drive:
    """The device type that drives an arc's single stage, and its nominal length (um)."""
    fit: object          # a device.fit.DeviceFit
    l0: float
    vdd: float

    def current_ratio(self, delta):
        """I_dsat(L0) / I_dsat(L0 * (1 + delta))."""
        delta = np.asarray(delta, float)
        return self.fit.idsat(self.l0) / self.fit.idsat(self.l0 * (1.0 + delta))

    def vt_shift(self, delta):
        """V_t(L) - V_t(L0) at V_DS = V_DD (magnitudes)."""
        delta = np.asarray(delta, float)
        return self.fit.vt(self.l0 * (1.0 + delta), self.vdd) - self.fit.vt(self.l0, self.vdd)


def predict(t_nom, slew, delta, drive: Drive, st: Structure):
    """T at relative length change delta (scalars or numpy arrays that broadcast)."""
    return t_nom * drive.current_ratio(delta) ** st.kappa + slew * st.beta * drive.vt_shift(delta) / drive.vdd


def sigma(t_nom, slew, drive: Drive, st: Structure, sigma_rel: float, order: int = GH_ORDER):
    """Standard deviation of T over delta ~ N(0, sigma_rel), by Gauss-Hermite quadrature. (Truncation at
    the floors, for the Monte Carlo comparison of 3.2, is todo:montecarlo.)"""
    x, w = np.polynomial.hermite_e.hermegauss(order)
    w = w / w.sum()
    t = predict(np.asarray(t_nom, float)[..., None], np.asarray(slew, float)[..., None], sigma_rel * x, drive, st)
    mean = (t * w).sum(-1)
    return np.sqrt(np.maximum(((t - mean[..., None]) ** 2 * w).sum(-1), 0.0))


def slope(t_nom, slew, drive: Drive, st: Structure, eps: float = 1e-4):
    """dT/d(delta) at delta = 0 (central difference on the model)."""
    return (predict(t_nom, slew, eps, drive, st) - predict(t_nom, slew, -eps, drive, st)) / (2 * eps)
