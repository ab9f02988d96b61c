"""Every device of a cell lengthened together, and the forward difference of the step test."""
from __future__ import annotations

# The step of the forward difference that the step-convergence test takes, and the model library's
# reach above nominal (5 steps) beyond the highest length node.
H_REL = 0.02


def lengthened(nominal: dict, delta: float) -> dict:
    return {p: v * (1.0 + delta) for p, v in nominal.items()}


def forward_slope(t0: float, t1: float, t2: float, h: float = H_REL) -> float:
    """dT/d(delta) from three runs at delta = 0, h, 2h (second-order forward difference)."""
    if h <= 0:
        raise ValueError("the step must be positive")
    return (-3.0 * t0 + 4.0 * t1 - t2) / (2.0 * h)
