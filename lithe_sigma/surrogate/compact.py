from __future__ import annotations

from dataclasses import dataclass

import numpy as np

GH_ORDER = 24


@dataclass(frozen=True)
class Structure:
    """An arc's structural constants for one table kind (delay or transition), with the names of those
    that ended at a bound of their fit or whose standard error is missing or large (anchors.fit_structure)."""
    kappa: float
    beta: float
    at_bound: tuple = ()
    undetermined: tuple = ()

    def __post_init__(self):
        object.__setattr__(self, "at_bound", tuple(self.at_bound))
        object.__setattr__(self, "undetermined", tuple(self.undetermined))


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
    """The alpha-power surrogate's delay or slew T at relative length change delta (scalars or numpy
    arrays that broadcast), every device lengthened together, L = L0 (1 + delta):

        T = T_nom [I_dsat(L0) / I_dsat(L)]^kappa + s beta (V_t(L) - V_t(L0)) / V_DD

    with I_dsat and V_t from the drive's device fit at V_GS = V_DS = V_DD (magnitudes for a PMOS). It
    is judged beside the written sigma tables, which come from surrogate/trajectory.py."""
    return t_nom * drive.current_ratio(delta) ** st.kappa + slew * st.beta * drive.vt_shift(delta) / drive.vdd


def sigma(t_nom, slew, drive: Drive, st: Structure, sigma_rel: float, order: int = GH_ORDER):
    """Standard deviation of T over delta ~ N(0, sigma_rel), by Gauss-Hermite quadrature, untruncated
    (truncation at the floors is todo:montecarlo)."""
    x, w = np.polynomial.hermite_e.hermegauss(order)
    w = w / w.sum()
    t = predict(np.asarray(t_nom, float)[..., None], np.asarray(slew, float)[..., None], sigma_rel * x, drive, st)
    mean = (t * w).sum(-1)
    return np.sqrt(np.maximum(((t - mean[..., None]) ** 2 * w).sum(-1), 0.0))


def slope(t_nom, slew, drive: Drive, st: Structure, eps: float = 1e-4):
    """dT/d(delta) at delta = 0 (central difference on the model)."""
    return (predict(t_nom, slew, eps, drive, st) - predict(t_nom, slew, -eps, drive, st)) / (2 * eps)
