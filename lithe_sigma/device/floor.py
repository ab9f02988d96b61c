from __future__ import annotations

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lithe_sigma.kit import models, sky130
from lithe_sigma.spice import accepted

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

# sweep counts, in sigma_L above and below l0 and in l0 for the deepest length
ABOVE_SIGMA = 4
BELOW_SIGMA = 4
DEEPEST_REL = 0.5


class FloorError(ValueError):
    """The sweep data cannot give a floor (empty, garbled, or no valid length). `points` holds the
    sweep when there was one, for the report."""

    def __init__(self, message: str, points=None):
        super().__init__(message)
        self.points = points


@dataclass(frozen=True)
class Pick:
    floor_um: float
    reason: str
    stop_um: float | None
    stop_line: str | None
    accepted_seen: tuple[tuple[float, str], ...]
    peak_um: float
    peak_a: float
    peak_inside: bool


@dataclass(frozen=True)
class Floor:
    device: str
    corner: str
    w_um: float
    l0_um: float
    sigma_rel: float
    floor_um: float
    floor_z: float
    reason: str
    stop_um: float | None
    stop_line: str | None
    accepted_seen: tuple[tuple[float, str], ...]
    peak_um: float
    peak_a: float
    peak_inside: bool
    sweep: tuple[tuple[float, float], ...]

    @property
    def sigma_um(self) -> float:
        return self.sigma_rel * self.l0_um


def _um(x: float) -> str:
    return f"{round(x, 6):g} um"


def _positive_number(value, what: str) -> float:
    if isinstance(value, bool):
        raise FloorError(f"{what} {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FloorError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FloorError(f"{what} {value!r} is not a positive finite number")
    return value


def _row(p):
    if not isinstance(p, (tuple, list)) or len(p) != 4:
        raise FloorError(f"sweep point {p!r} is not (L, I, accepted lines, stop line)")
    l, i, seen, stop = p
    l = _positive_number(l, "length")
    if isinstance(seen, (str, bytes)) or not isinstance(seen, (tuple, list)):
        raise FloorError(f"accepted lines at L = {l} are not a list: {seen!r}")
    if any(not isinstance(s, str) or not s.strip() for s in seen):
        raise FloorError(f"accepted lines at L = {l} hold a line that is no text: {seen!r}")
    if stop is not None:
        if not isinstance(stop, str) or not stop.strip():
            raise FloorError(f"stop line at L = {l} is not a text: {stop!r}")
        if not (i is None or (isinstance(i, float) and math.isnan(i))):
            raise FloorError(f"L = {l} stopped ({stop}) yet has a current {i!r}")
        return l, math.nan, tuple(seen), stop
    return l, _positive_number(i, f"current at L = {l}:"), tuple(seen), None


def pick_floor(points) -> Pick:
    """From (L_um, |I_dsat| A, accepted lines, stop line or None) points in any order, the floor: the
    shortest L down to which every length ran with no stop line. A stopped point carries no current
    (None or NaN). Points below the first stop do not count. The peak is the greatest current at or
    above the floor."""
    if points is None or isinstance(points, (str, bytes)):
        raise FloorError(f"no sweep points: {points!r}")
    rows = sorted((_row(p) for p in points), key=lambda r: -r[0])
    if len(rows) < 2:
        raise FloorError(f"{len(rows)} sweep point(s): at least two are needed")
    for a, b in zip(rows, rows[1:]):
        if abs(a[0] - b[0]) < 1e-9:
            raise FloorError(f"length {a[0]} appears twice in the sweep")
    if rows[0][3] is not None:
        raise FloorError(f"stopped at the longest length {_um(rows[0][0])}: {rows[0][3]}; no valid length")

    clean, stop = [], None
    for row in rows:
        if row[3] is not None:
            stop = row
            break
        clean.append(row)

    floor = clean[-1][0]
    if stop is None:
        reason = f"no stop down to {_um(floor)}"
    else:
        reason = f"stopped at {_um(stop[0])}: {stop[3]}"
    seen = []
    for l, _, lines, _ in clean:
        for line in dict.fromkeys(lines):
            seen.append((l, line))
    peak = max(clean, key=lambda r: r[1])
    return Pick(
        floor_um=floor, reason=reason, stop_um=None if stop is None else stop[0],
        stop_line=None if stop is None else stop[3], accepted_seen=tuple(seen),
        peak_um=peak[0], peak_a=peak[1], peak_inside=peak is not clean[0] and peak is not clean[-1],
    )


def lengths(l0_um: float, sigma_rel: float, step_nm: float, deepest_um: float) -> list[float]:
    """Lengths from l0 (1 + 4 sigma) down to deepest_um on the grid l0 + k step, longest first."""
    step = step_nm * 1e-3
    up = math.floor(ABOVE_SIGMA * sigma_rel * l0_um / step + 1e-9)
    down = math.floor((l0_um - deepest_um) / step + 1e-9)
    return [round(l0_um + k * step, 9) for k in range(up, -down - 1, -1)]


def _sweep(deck: str, ls: list[float], device: str, corner: str) -> list:
    """One `.op` per length on a deck loaded once, in the sweep's own process, until the first stop."""
    from lithe_sigma.spice.ngspice import CHECK_LINE, FATAL, NgSpice, NgspiceError

    out = []
    ng = NgSpice.get()
    # ng_nomodcheck would skip the BSIM4 parameter check and hide every warning, so unset it here too.
    ng.command("unset ng_nomodcheck")
    ng.load(deck)
    for l in ls:
        try:
            ng.run({"l_dut": l}, accept=accepted.allowed({device: l}, corner))
        except NgspiceError as e:
            checks = [line.strip() for line in e.lines if CHECK_LINE.match(line)]
            if not checks:
                raise
            fatal = [line for line in checks if FATAL.search(line)]
            out.append((l, None, [], (fatal or checks)[0]))
            break
        a, b = abs(float(ng.vector("vda#branch")[0])), abs(float(ng.vector("vdb#branch")[0]))
        if not (math.isfinite(a) and a > 0 and abs(a - b) <= 1e-9 * a):
            raise NgspiceError(f"L = {l}: twin instances give {a} and {b} A")
        out.append((l, a, list(dict.fromkeys(ng.accepted)), None))
    return out


def _child():
    """Entry of the sweep's process, reading job.json and writing result.json in its working folder."""
    job = json.loads(Path("job.json").read_text())
    points = _sweep(job["deck"], job["lengths"], job["device"], job["corner"])
    Path("result.json").write_text(json.dumps(points))


def run_child(module: str, job: dict, what: str, timeout_s: float = 600.0):
    """module._child() in a fresh Python process in a temporary folder, given job.json, and its
    result.json. The BSIM4v5 check writes bsim4v5.out into the working folder, and a process of its
    own keeps the model check's state apart."""
    root = str(Path(__file__).resolve().parents[2])
    env = dict(os.environ)
    env["PYTHONPATH"] = root + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    with tempfile.TemporaryDirectory(prefix="lithe-") as folder:
        Path(folder, "job.json").write_text(json.dumps(job))
        try:
            done = subprocess.run([sys.executable, "-c", f"from {module} import _child; _child()"],
                                  cwd=folder, env=env, capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise FloorError(f"{what} did not end within {timeout_s} s") from None
        result = Path(folder, "result.json")
        if done.returncode != 0 or not result.is_file():
            raise FloorError(f"{what} failed (exit {done.returncode}): {done.stderr.strip()[-2000:]}")
        return json.loads(result.read_text())


def run_sweep(deck: str, ls: list[float], device: str, corner: str, timeout_s: float = 600.0) -> list:
    """`_sweep` in a process of its own."""
    found = run_child(__name__, {"deck": deck, "lengths": ls, "device": device, "corner": corner},
                      "the I_dsat sweep", timeout_s)
    return [tuple(p) for p in found]


def device_floor(corner, device: str, w_um: float, l0_um: float, sigma_rel: float = 0.04,
                 step_nm: float = 1.0) -> Floor:
    """Sweep I_dsat of one device at V_GS = V_DS = V_DD from l0 (1 + 4 sigma_rel) down, past
    l0 (1 - 4 sigma_rel), to the first Fatal or warning outside the accepted list, at most to
    l0 / 2, and find its floor."""
    for name, value in (("w_um", w_um), ("l0_um", l0_um), ("sigma_rel", sigma_rel), ("step_nm", step_nm)):
        _positive_number(value, f"{name} =")
    if isinstance(corner, str):
        corner = sky130.corner(corner)
    deepest = round(l0_um * DEEPEST_REL, 9)
    if l0_um * (1 - BELOW_SIGMA * sigma_rel) < deepest:
        raise FloorError(f"sigma_rel = {sigma_rel} reaches below l0 / 2")
    if step_nm * 1e-3 > BELOW_SIGMA * sigma_rel * l0_um / 4 + 1e-12:
        raise FloorError(f"{BELOW_SIGMA} sigma below {l0_um} um holds fewer than four steps of {step_nm} nm")
    ls = lengths(l0_um, sigma_rel, step_nm, deepest)

    kind = models.polarity(device, corner)
    least = models.min_length(device, corner)
    lowered = min(least, round(ls[-1] - step_nm * 1e-3, 6))
    library = models.model_library(corner, {device: [(w_um, ls[-1], ls[0])]}, lowered_to=lowered)
    sign = 1 if kind == "nmos" else -1
    name = models._device_name(device)
    deck = DECK.format(subckt=name, vdd=corner.vdd, library=models.include_line(library), l0=l0_um,
                       temp=corner.temp, vd=sign * corner.vdd, w=w_um)
    points = run_sweep(deck, ls, name, corner.name)
    try:
        pick = pick_floor(points)
    except FloorError as e:
        raise FloorError(f"{name} W = {w_um} um at {corner.name}: {e}", points) from None
    return Floor(
        device=name, corner=corner.name, w_um=w_um, l0_um=l0_um, sigma_rel=sigma_rel,
        floor_um=pick.floor_um, floor_z=(pick.floor_um / l0_um - 1) / sigma_rel, reason=pick.reason,
        stop_um=pick.stop_um, stop_line=pick.stop_line, accepted_seen=pick.accepted_seen,
        peak_um=pick.peak_um, peak_a=pick.peak_a, peak_inside=pick.peak_inside,
        sweep=tuple((l, math.nan if i is None else i) for l, i, _, _ in points),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lithe_sigma.device.floor")
    parser.add_argument("corner")
    parser.add_argument("device")
    parser.add_argument("w_um", type=float)
    parser.add_argument("--l0", type=float, default=0.15)
    parser.add_argument("--sigma-rel", type=float, default=0.04)
    args = parser.parse_args(argv)
    f = device_floor(args.corner, args.device, args.w_um, args.l0, args.sigma_rel)
    seen = {l: line for l, line in f.accepted_seen}
    previous = None
    for l, i in f.sweep:
        rise = "" if previous is None or math.isnan(i) else f"{(i / previous - 1) * 100:+.4f} %"
        note = f.stop_line if l == f.stop_um else seen.get(l, "")
        print(f"{l:.3f} um  {i:.6e} A  {rise:>11}  {note}")
        previous = i
    print(f"{f.device} W {f.w_um} um at {f.corner}: floor {f.floor_um:g} um (z = {f.floor_z:.3f}), {f.reason}")
    print(f"peak of I_dsat at {f.peak_um:g} um ({f.peak_a:.6e} A), " + ("inside the sweep" if f.peak_inside else "at an end of the clean sweep"))


if __name__ == "__main__":
    main()
