"""Shortest length per device that the kit can simulate as if valid."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lithe_sigma.kit import models

# BSIM4v5 checks a model only once until another model has been checked, so a single instance would
# be checked at its first length only. Two equal instances alternate, and every run is checked.
DECK = """* I_dsat of {subckt} against L at V_GS = V_DS = {vdd} V (lithe_sigma.device.floor)
{library}
.param l_dut={l0}
.temp {temp}
Vda da 0 {vd}
Vdb db 0 {vd}
Vg g 0 {vd}
* two equal instances, so that BSIM4v5 checks the model parameters on every run
Xa da g 0 0 {subckt} w={w} l={{l_dut}}
Xb db g 0 0 {subckt} w={w} l={{l_dut}}
.op
.end
"""

# A warning of the BSIM4 parameter check ends the floor. Any other ngspice error fails the sweep.
MODEL_WARNING = re.compile(r"((?:warning|fatal):[^;]*?(?:is negative|too small|is not positive)\.?)", re.I)


class FloorError(ValueError):
    """The sweep data cannot give a floor (empty, garbled, or no valid length). `points` holds the
    sweep when there was one, for the report."""

    def __init__(self, message: str, points=None):
        super().__init__(message)
        self.points = points


@dataclass(frozen=True)
class Floor:
    device: str
    corner: str
    w_um: float
    l0_um: float
    sigma_um: float
    floor_um: float | None  # None if nothing stops it
    reason: str  # as pick_floor gives it
    sweep: tuple[tuple[float, float], ...]  # (L um, |I_dsat| A) longest first, NaN where warned
    warnings: tuple[tuple[float, str], ...]  # (L um, first warning line)
    within_3sigma: bool  # floor within 3 sigma of l0


def _um(x: float) -> str:
    return f"{round(x, 6):g} um"


def pick_floor(points) -> tuple[float | None, str]:
    """Take (L_um, I_A, warning or None) points in any order. Starting from the longest L, return the
    shortest L down to which I rises strictly as L falls with no warning, and the reason it stops
    there. When nothing stops it, the result is (None, "none within range")."""
    if points is None:
        raise FloorError("no sweep points")
    rows = []
    for p in points:
        if not isinstance(p, (tuple, list)) or len(p) != 3:
            raise FloorError(f"sweep point {p!r} is not (L, I, warning)")
        l, i, warning = p
        try:
            l = float(l)
        except (TypeError, ValueError):
            raise FloorError(f"length {p[0]!r} is not a number") from None
        if not math.isfinite(l) or l <= 0:
            raise FloorError(f"length {p[0]!r} is not a positive finite number")
        if warning is not None:
            if not isinstance(warning, str) or not warning.strip():
                raise FloorError(f"warning at L = {l} is not a text: {warning!r}")
            i = math.nan
        else:
            try:
                i = float(i)
            except (TypeError, ValueError):
                raise FloorError(f"current at L = {l} is not a number: {p[1]!r}") from None
            if not math.isfinite(i) or i <= 0:
                raise FloorError(f"current at L = {l} is not a positive finite number: {p[1]!r}")
        rows.append((l, i, warning))
    if len(rows) < 2:
        raise FloorError(f"{len(rows)} sweep point(s): at least two are needed")
    rows.sort(key=lambda r: -r[0])
    for a, b in zip(rows, rows[1:]):
        if abs(a[0] - b[0]) < 1e-9:
            raise FloorError(f"length {a[0]} appears twice in the sweep")
    if rows[0][2] is not None:
        raise FloorError(f"model warning at the longest length {_um(rows[0][0])}: {rows[0][2]}; no valid length")
    prev = rows[0]
    for row in rows[1:]:
        if row[2] is not None:
            return prev[0], f"model warning at {_um(row[0])}: {row[2]}"
        if not row[1] > prev[1]:
            return prev[0], f"non-monotonic at {_um(row[0])}"
        prev = row
    return None, "none within range"


def lengths(l0_um: float, sigma_um: float, step_nm: float) -> list[float]:
    """Lengths from l0 + 3 sigma down to l0 - 3 sigma in steps of step_nm, l0 included."""
    step = step_nm * 1e-3
    n = math.floor(3 * sigma_um / step + 1e-9)
    return [round(l0_um + j * step, 9) for j in range(n, -n - 1, -1)]


def _sweep(deck: str, ls: list[float]) -> list[tuple[float, float, str | None]]:
    """One `.op` per length on a deck loaded once and reloaded after a warning, in the sweep's own process."""
    from lithe_sigma.spice.ngspice import NgSpice, NgspiceError

    out = []
    ng = NgSpice.get()
    # ng_nomodcheck would skip the BSIM4 parameter check and hide every warning, so unset it here too.
    ng.command("unset ng_nomodcheck")
    ng.load(deck)
    for l in ls:
        try:
            ng.run({"l_dut": l})
        except NgspiceError as e:
            found = MODEL_WARNING.search(str(e))
            if not found:
                raise
            out.append((l, math.nan, found.group(1).strip()))
            ng.load(deck)
            continue
        a, b = abs(float(ng.vector("vda#branch")[0])), abs(float(ng.vector("vdb#branch")[0]))
        if not (math.isfinite(a) and a > 0 and abs(a - b) <= 1e-9 * a):
            raise NgspiceError(f"L = {l}: twin instances give {a} and {b} A")
        out.append((l, a, None))
    return out


def _child():
    """Entry of the sweep's process, reading job.json and writing result.json in its working folder."""
    job = json.loads(Path("job.json").read_text())
    points = _sweep(job["deck"], job["lengths"])
    Path("result.json").write_text(json.dumps([[l, None if math.isnan(i) else i, w] for l, i, w in points]))


def run_sweep(deck: str, ls: list[float], timeout_s: float = 600.0) -> list[tuple[float, float, str | None]]:
    """Run `_sweep` in a fresh Python process in a temporary folder, because the BSIM4v5 check writes
    bsim4v5.out into the working folder."""
    root = str(Path(__file__).resolve().parents[2])
    env = dict(os.environ)
    env["PYTHONPATH"] = root + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    with tempfile.TemporaryDirectory(prefix="lithe-floor-") as folder:
        Path(folder, "job.json").write_text(json.dumps({"deck": deck, "lengths": ls}))
        try:
            done = subprocess.run([sys.executable, "-c", "from lithe_sigma.device.floor import _child; _child()"],
                                  cwd=folder, env=env, capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise FloorError(f"the I_dsat sweep did not end within {timeout_s} s") from None
        result = Path(folder, "result.json")
        if done.returncode != 0 or not result.is_file():
            raise FloorError(f"the I_dsat sweep failed (exit {done.returncode}): {done.stderr.strip()[-2000:]}")
        return [(l, math.nan if i is None else i, w) for l, i, w in json.loads(result.read_text())]


def idsat_floor(corner, device: str, w_um: float, l0_um: float, sigma_rel: float = 0.04,
                step_nm: float = 1.0) -> Floor:
    """Sweep I_dsat of one device at V_GS = V_DS = V_DD over l0 +- 3 sigma (sigma = sigma_rel * l0)
    and find its floor. The floor is the shortest length down to which I_dsat keeps rising as L falls
    and ngspice prints no model-parameter warning."""
    for name, v in (("w_um", w_um), ("l0_um", l0_um), ("sigma_rel", sigma_rel), ("step_nm", step_nm)):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise FloorError(f"{name} = {v!r} is not a positive finite number")
    sigma = sigma_rel * l0_um
    ls = lengths(l0_um, sigma, step_nm)
    if len(ls) < 3:
        raise FloorError(f"3 sigma = {3 * sigma * 1e3:g} nm holds no step of {step_nm} nm")
    kind = models.polarity(device, corner)
    least = models.min_length(device, corner)
    lowered = min(least, round(ls[-1] - step_nm * 1e-3, 6))  # below the sweep
    library = models.model_library(corner, {device: [(w_um, ls[-1], ls[0])]}, lowered_to=lowered)
    sign = 1 if kind == "nmos" else -1
    deck = DECK.format(subckt=models._device_name(device), vdd=corner.vdd, library=models.include_line(library),
                       l0=l0_um, temp=corner.temp, vd=sign * corner.vdd, w=w_um)
    points = run_sweep(deck, ls)
    try:
        floor, reason = pick_floor(points)
    except FloorError as e:
        raise FloorError(f"{models._device_name(device)} W = {w_um} um at {getattr(corner, 'name', corner)}: {e}",
                         points) from None
    return Floor(
        device=models._device_name(device), corner=getattr(corner, "name", str(corner)), w_um=w_um,
        l0_um=l0_um, sigma_um=sigma, floor_um=floor, reason=reason,
        sweep=tuple((l, i) for l, i, _ in points),
        warnings=tuple((l, w) for l, _, w in points if w is not None),
        within_3sigma=floor is not None and abs(floor - l0_um) <= 3 * sigma + 1e-9,
    )
