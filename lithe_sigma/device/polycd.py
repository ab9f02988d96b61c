from __future__ import annotations

import json
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lithe_sigma.device.floor import FloorError, run_child
from lithe_sigma.kit import models, sky130
from lithe_sigma.spice import accepted

# The kit's cards carry lint = {... - sw_polycd}, and BSIM4 takes L_eff = L - 2 lint, so a
# sw_polycd of d moves L_eff as a drawn length change of 2 d does. dlc stays, so the gate's CV
# length does not move, and only the DC current can be compared. pfet_01v8_hvt's subckt also adds
# -0.0025/l + 4e-4/(l w) to vth0 in the drawn l, which sw_polycd leaves alone, so its two routes part
# by a little (0.14 % at -11 nm at tt, `pytest -s tests/test_polycd.py` at 2f3227c).
DECK = """* I_dsat of {subckt} by drawn L and by sw_polycd at V_GS = V_DS = {vdd} V (lithe_sigma.device.polycd)
{library}
.param l_dut={l0}
.temp {temp}
Vda da 0 {vd}
Vdb db 0 {vd}
Vg g 0 {vd}
* two equal instances, so that BSIM4v5 checks the model parameters on every run
Xa da g 0 0 {subckt} w={w} l={{l_dut}}
Xb db g 0 0 {subckt} w={w} l={{l_dut}}
* read-back of both parameters
Bl length_back 0 V={{l_dut}}
Bp polycd_back 0 V={{sw_polycd*1e9}}
.op
.end
"""

SW_POLYCD = re.compile(r"^\s*\.param\s+sw_polycd\s*=\s*\{([^{}]*)\}(.*)$", re.I)
OFFSETS_NM = (6.0, 3.0, 0.0, -3.0, -6.0, -9.0, -11.0)
BOUND = 0.01


class PolyCdError(ValueError):
    """The comparison cannot be made (garbled or missing input, a failed run or a read-back miss)."""


@dataclass(frozen=True)
class Row:
    offset_nm: float
    drawn_a: float
    polycd_a: float
    relative: float


def relative(drawn_a, polycd_a) -> float:
    """(I by poly-CD) / (I by drawn L) - 1."""
    values = []
    for name, value in (("drawn", drawn_a), ("poly-CD", polycd_a)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PolyCdError(f"{name} current {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise PolyCdError(f"{name} current {value!r} is not a positive finite number")
        values.append(float(value))
    return values[1] / values[0] - 1


def misses(rows, bound: float = BOUND) -> list[Row]:
    """The rows whose currents differ by more than `bound` (relative to the drawn route)."""
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise PolyCdError(f"bound {bound!r} is not a positive finite number")
    if rows is None or isinstance(rows, (str, bytes)) or not len(rows):
        raise PolyCdError("no rows to compare")
    seen, out = set(), []
    for row in rows:
        if not isinstance(row, Row):
            raise PolyCdError(f"{row!r} is not a Row")
        if not isinstance(row.offset_nm, (int, float)) or not math.isfinite(row.offset_nm):
            raise PolyCdError(f"offset {row.offset_nm!r} is not a finite number")
        if row.offset_nm in seen:
            raise PolyCdError(f"offset {row.offset_nm} nm appears twice")
        seen.add(row.offset_nm)
        found = relative(row.drawn_a, row.polycd_a)
        if not math.isclose(found, row.relative, rel_tol=1e-9, abs_tol=1e-15):
            raise PolyCdError(f"offset {row.offset_nm} nm: relative {row.relative!r} does not follow its currents ({found!r})")
        if abs(found) > bound:
            out.append(row)
    return out


def shifted_library(text: str) -> str:
    """The run-time library with `polycd_shift` (m) added to the kit's sw_polycd. ngspice's
    alterparam cannot find a parameter defined as the kit defines sw_polycd (`{...} + ...`), and a
    second `.param sw_polycd` in the deck does not override it, so the kit's line takes a shift that
    alterparam can set."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if SW_POLYCD.match(line)]
    if len(found) != 1:
        raise PolyCdError(f"the model library defines sw_polycd {len(found)} times; once expected")
    k = found[0]
    m = SW_POLYCD.match(lines[k])
    lines[k:k + 1] = [".param polycd_shift=0", f".param sw_polycd = {{{m.group(1)}+polycd_shift}}{m.group(2)}"]
    return "\n".join(lines) + "\n"


def _runs(deck: str, runs: list, device: str, corner: str) -> list[tuple[float, float]]:
    """|I_dsat| and the read-back sw_polycd (nm) of each (l_dut um, polycd_shift m) run, in this process."""
    from lithe_sigma.spice.ngspice import NgSpice, NgspiceError

    ng = NgSpice.get()
    ng.command("unset ng_nomodcheck")
    ng.load(deck)
    out = []
    for length, shift in runs:
        ng.run({"l_dut": length, "polycd_shift": shift}, accept=accepted.allowed({device: length}, corner))
        back_length = float(ng.vector("length_back")[0])
        if abs(back_length - length) > 1e-9:
            raise NgspiceError(f"read-back l_dut {back_length} um; intended {length} um")
        a, b = abs(float(ng.vector("vda#branch")[0])), abs(float(ng.vector("vdb#branch")[0]))
        if not (math.isfinite(a) and a > 0 and abs(a - b) <= 1e-9 * a):
            raise NgspiceError(f"l_dut {length} um, polycd_shift {shift}: twin instances give {a} and {b} A")
        out.append((a, float(ng.vector("polycd_back")[0])))
    return out


def _child():
    """Entry of the comparison's process, reading job.json and writing result.json in its working folder."""
    job = json.loads(Path("job.json").read_text())
    Path("result.json").write_text(json.dumps(_runs(job["deck"], job["runs"], job["device"], job["corner"])))


def _run(fields: dict, library: str, runs: list, device: str, corner: str,
         timeout_s: float = 600.0) -> list[tuple[float, float]]:
    with tempfile.TemporaryDirectory(prefix="lithe-polycd-") as folder:
        path = Path(folder, "models.spice")
        path.write_text(library)
        deck = DECK.format(library=models.include_line(path), **fields)
        try:
            found = run_child(__name__, {"deck": deck, "runs": runs, "device": device, "corner": corner},
                              "the poly-CD comparison", timeout_s)
        except FloorError as e:
            raise PolyCdError(str(e)) from None
    if len(found) != len(runs):
        raise PolyCdError(f"{len(found)} currents for {len(runs)} runs")
    return [tuple(r) for r in found]


def compare(corner, device: str, w_um: float, l0_um: float = 0.15, offsets_nm=OFFSETS_NM) -> tuple[Row, ...]:
    """I_dsat at V_GS = V_DS = V_DD with the length moved by each offset, once as a drawn length
    l0 + offset and once through the kit's sw_polycd = offset / 2 at the drawn l0."""
    if isinstance(corner, str):
        corner = sky130.corner(corner)
    for name, value in (("w_um", w_um), ("l0_um", l0_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PolyCdError(f"{name} = {value!r} is not a positive finite number")
    offsets = [float(o) for o in offsets_nm]
    if not offsets or len(set(offsets)) != len(offsets) or not all(math.isfinite(o) for o in offsets):
        raise PolyCdError(f"offsets {offsets_nm!r} are not distinct finite numbers")
    if 0.0 not in offsets:
        raise PolyCdError("offsets must include 0 nm")

    lengths = [round(l0_um + o * 1e-3, 9) for o in offsets]
    low, high = min(lengths + [l0_um]), max(lengths + [l0_um])
    least = models.min_length(device, corner)
    lowered = min(least, round(low - 1e-3, 6))
    library = models.model_library(corner, {device: [(w_um, low, high)]}, lowered_to=lowered)
    sign = 1 if models.polarity(device, corner) == "nmos" else -1
    name = models._device_name(device)
    fields = {"subckt": name, "vdd": corner.vdd, "l0": l0_um, "temp": corner.temp, "vd": sign * corner.vdd, "w": w_um}

    # every run sets both parameters, since a value persists across reset
    runs = [(length, 0.0) for length in lengths] + [(l0_um, o * 0.5e-9) for o in offsets]
    found = _run(fields, shifted_library(library.read_text()), runs, name, corner.name)
    base = found[0][1]
    for (length, shift), (_, back) in zip(runs, found):
        if abs(back - (base + shift * 1e9)) > 1e-6:
            raise PolyCdError(f"read-back sw_polycd {back} nm; intended {base + shift * 1e9} nm")
    drawn, polycd = [c for c, _ in found[:len(offsets)]], [c for c, _ in found[len(offsets):]]
    rows = tuple(Row(o, d, p, relative(d, p)) for o, d, p in zip(offsets, drawn, polycd))
    nominal = rows[offsets.index(0.0)]
    if nominal.drawn_a != nominal.polycd_a:
        raise PolyCdError(f"at 0 nm the two routes give {nominal.drawn_a} and {nominal.polycd_a} A")
    return rows
