"""Figures quoted in lithe_sigma/device/tables.py and lithe_sigma/surrogate/trajectory.py, from the kit at
tt_025C_1v80 with nand3_1's devices (nfet_01v8 W 0.65 um, pfet_01v8_hvt W 1.0 um, both at L 0.15 um).

Run as `.venv/bin/python studies/device_table_figures.py` from the project folder (one ngspice, in this
process, about 30 s). Output at commit 167ef2d, run in a clean clone:

    pfet_01v8_hvt I_dsat at |V_GS| = |V_DS| = 1.8 V: d ln I / d delta -0.353 at delta = 0, -0.522 at 0.02
    nfet_01v8 C_dd at vg 1.8 V, vs 0 V: 0.652 fF at vds +1 mV, 0.408 fF at vds -1 mV
    pfet_01v8_hvt largest |C_dd - C_ss| at vds = 0 on the table grid: 0.584 fF
    largest |C_dd(vd, vg, vs) - C_ss(vs, vg, vd)| on a 0.3 V grid: nfet_01v8 5.5e-13 fF, pfet_01v8_hvt 3.4e-15 fF
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lithe_sigma.device import fit, tables  # noqa: E402
from lithe_sigma.kit import sky130  # noqa: E402
from lithe_sigma.spice.ngspice import NgSpice  # noqa: E402

CORNER = sky130.corner("tt_025C_1v80")
VDD = CORNER.vdd
NFET, PFET = ("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)
L0 = 0.15
DELTAS = np.round(np.arange(0, 0.0401, 0.005), 4)
OMEGA = 2 * np.pi * tables.AC_FREQ


def source():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else ", clean")


def models(device, width):
    return fit.default_models(CORNER, {device: [(width, L0, round(L0 * 1.05, 6))]})


def pfet_current_slope(ng):
    device, width = PFET
    lines = ["* pfet_01v8_hvt I_dsat against length", models(device, width), f".temp {CORNER.temp}",
             f"vdd vdd 0 {VDD}", "vg g 0 0"]
    for n, d in enumerate(DELTAS):
        lines += [f"vm{n} d{n} 0 0", f"x{n} d{n} g vdd vdd sky130_fd_pr__{device} w={width} l={L0 * (1 + d):.6g}"]
    ng.load("\n".join(lines + [".op", ".end"]))
    ng.run()
    y = np.log([abs(ng.vector(f"vm{n}#branch")[0]) for n in range(len(DELTAS))])
    step = DELTAS[1]
    at_zero = (-3 * y[0] + 4 * y[1] - y[2]) / (2 * step)
    k = int(np.argmin(abs(DELTAS - 0.02)))
    at_two = (y[k + 1] - y[k - 1]) / (2 * step)
    print(f"pfet_01v8_hvt I_dsat at |V_GS| = |V_DS| = {VDD} V: d ln I / d delta {at_zero:.3f} at delta = 0, "
          f"{at_two:.3f} at 0.02")


def capacitances(ng, device, width, points, excite):
    """{index: C} of -Im(I)/omega at the excited terminal's source for points (vd, vg, vs), the AC source
    on `excite(n)` ('d' or 's') of point n; each point is its own instance, bulk at its rail."""
    vb = VDD if device.startswith("pfet") else 0.0
    lines = [f"* {device} capacitances", models(device, width), f".temp {CORNER.temp}", f"vb b 0 {vb}"]
    for n, (vd, vg, vs) in enumerate(points):
        e = excite(n)
        lines += [f"vd{n} d{n} 0 dc {vd}" + (" ac 1" if e == "d" else ""), f"vg{n} g{n} 0 dc {vg}",
                  f"vs{n} s{n} 0 dc {vs}" + (" ac 1" if e == "s" else ""),
                  f"x{n} d{n} g{n} s{n} b sky130_fd_pr__{device} w={width} l={L0}"]
    ng.load("\n".join(lines + [f".ac lin 1 {tables.AC_FREQ:g} {tables.AC_FREQ:g}", ".end"]))
    ng.run()
    return [-ng.vector_complex(f"v{excite(n)}{n}#branch")[0].imag / OMEGA for n in range(len(points))]


def nfet_jump(ng):
    device, width = NFET
    c = capacitances(ng, device, width, [(0.001, VDD, 0.0), (-0.001, VDD, 0.0)], lambda n: "d")
    print(f"nfet_01v8 C_dd at vg {VDD} V, vs 0 V: {c[0] * 1e15:.3f} fF at vds +1 mV, {c[1] * 1e15:.3f} fF at vds -1 mV")


def pfet_diagonal(ng):
    device, width = PFET
    grid = tables.grid(VDD, tables.AC_STEP)
    points = [(v, g, v) for g in grid for v in grid]
    cdd = np.array(capacitances(ng, device, width, points, lambda n: "d"))
    css = np.array(capacitances(ng, device, width, points, lambda n: "s"))
    print(f"pfet_01v8_hvt largest |C_dd - C_ss| at vds = 0 on the table grid: {np.max(abs(cdd - css)) * 1e15:.3f} fF")


def symmetry(ng, device, width):
    grid = tables.grid(VDD, 0.3)
    points = [(vd, vg, vs) for vd in grid for vg in grid for vs in grid if vd != vs]
    mirrored = [(vs, vg, vd) for vd, vg, vs in points]
    n = len(points)
    c = capacitances(ng, device, width, points + mirrored, lambda k: "d" if k < n else "s")
    return max(abs(a - b) for a, b in zip(c[:n], c[n:]))


def main():
    print(f"$ .venv/bin/python studies/device_table_figures.py  (commit {source()})")
    ng = NgSpice.get()
    pfet_current_slope(ng)
    nfet_jump(ng)
    pfet_diagonal(ng)
    worst = {device: symmetry(ng, device, width) for device, width in (NFET, PFET)}
    print("largest |C_dd(vd, vg, vs) - C_ss(vs, vg, vd)| on a 0.3 V grid: "
          + ", ".join(f"{d} {v * 1e15:.2g} fF" for d, v in worst.items()))


if __name__ == "__main__":
    main()
