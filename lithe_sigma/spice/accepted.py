from __future__ import annotations

import math
import re
from dataclasses import dataclass

from lithe_sigma.kit import sky130

DEVICE_PREFIX = "sky130_fd_pr__"


class AcceptedError(ValueError):
    """A request for accepted warnings that cannot be read (a garbled length or an unknown corner)."""


@dataclass(frozen=True)
class Accepted:
    device: str
    card: str
    warning: str
    shortest_um: dict
    reason: str

    def pattern(self) -> str:
        return rf"^{re.escape(self.card)}\.\d+: {self.warning}\s*$"


# Each corner's shortest length is the last one before a Fatal (`Pclm ... is not positive`), so an
# entry never reaches a length its sweep did not run. Figures from `python -m lithe_sigma.device.floor
# CORNER nfet_01v8 0.65` at 2f3227c.
ACCEPTED = (
    Accepted(
        device="nfet_01v8",
        card="nshort_model",
        warning=r"Warning: Eta0 = -[0-9.]+(?:e[-+]?\d+)? is negative\.",
        shortest_um={"tt_025C_1v80": 0.103, "ss_100C_1v60": 0.097, "ff_n40C_1v95": 0.109},
        reason=(
            "The card's eta0 turns negative just below the drawn 0.15 um. In 1 nm steps the warning is "
            "first printed at 0.149 um at tt, 0.138 um at ss and 0.160 um at ff, whose own -11 nm of "
            "L_eff applies. BSIM4 limits eta0 + etab Vbs to a small positive value before it enters the "
            "DIBL term, so the term flattens instead of reversing. I_dsat at V_GS = V_DS = V_DD, W 0.65 um, "
            "rises at every step down to the shortest length of each corner. At tt its rise per nm steps "
            "from 0.32 % to 0.52 % between 0.150 and 0.148 um, where the limit takes over, then grows "
            "smoothly to 1.45 % at 0.126 um and 6.0 % at 0.103 um. ss and ff show the same step where "
            "their warning starts. No other warning prints down to 0.103 um at tt (0.097 um at ss, "
            "0.109 um at ff), and Pclm turns Fatal 1 nm below."
        ),
    ),
)


def _device(name) -> str:
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise AcceptedError(f"device name {name!r} is not a plain name")
    name = name.lower()
    return name[len(DEVICE_PREFIX):] if name.startswith(DEVICE_PREFIX) else name


def _length(device: str, value) -> float:
    if isinstance(value, bool):
        raise AcceptedError(f"{device}: length {value!r} is not a number")
    try:
        length = float(value)
    except (TypeError, ValueError):
        raise AcceptedError(f"{device}: length {value!r} is not a number") from None
    if not math.isfinite(length) or length <= 0:
        raise AcceptedError(f"{device}: length {value!r} is not a positive finite number of um")
    return length


def allowed(shortest: dict, corner: str) -> list[str]:
    """The patterns (for NgSpice.run's `accept`) of a run whose devices have these shortest drawn
    lengths (model -> um) at this corner. An entry counts only when its device is in the run at or
    above the entry's shortest length for the corner."""
    if not isinstance(corner, str) or corner not in sky130.CORNERS:
        raise AcceptedError(f"unknown corner {corner!r}; known: {', '.join(sky130.CORNERS)}")
    if not isinstance(shortest, dict):
        raise AcceptedError(f"shortest lengths must be a dict of model -> um, not {type(shortest).__name__}")
    lengths = {}
    for device, value in shortest.items():
        name = _device(device)
        if name in lengths:
            raise AcceptedError(f"{name} is given twice")
        lengths[name] = _length(name, value)

    patterns = []
    for entry in ACCEPTED:
        least = entry.shortest_um.get(corner)
        if entry.device in lengths and least is not None and lengths[entry.device] >= least - 1e-9:
            patterns.append(entry.pattern())
    return patterns
