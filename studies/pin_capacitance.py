import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lithe_sigma.cell import arcs as arcs_mod  # noqa: E402
from lithe_sigma.cell import bench as bench_mod  # noqa: E402
from lithe_sigma.kit import header as header_mod  # noqa: E402
from lithe_sigma.kit import models as models_mod  # noqa: E402
from lithe_sigma.kit import netlist as netlist_mod  # noqa: E402
from lithe_sigma.kit import sky130  # noqa: E402
from lithe_sigma.spice.ngspice import NgSpice  # noqa: E402

CELL = "nand3_1"
PIN = "A"
CORNER = sky130.corner("tt_025C_1v80")
KIT_FIGURE_FF = 2.301
SETTLE = 20e-9
LONG_STEP = 1e-12
REPORT = ROOT / "reports" / "pin-capacitance.md"
MARK = "RESULT "
WORKERS = 2
EXTRACT_TCL = """load {cell}
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice scale off
ext2spice -o extracted.spice
quit -noprompt
"""
GEOMETRY = ("ad", "as", "pd", "ps")


@dataclass
class WiredNetlist(netlist_mod.CellNetlist):
    capacitors: list = field(default_factory=list)

    def render(self, name=None):
        text = super().render(name)
        end = text.rindex(".ends")
        return text[:end] + "".join(line + "\n" for line in self.capacitors) + text[end:]


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip(), not status.stdout.strip()


def kit_setup():
    header = header_mod.read_header(CORNER.liberty)
    info = header_mod.cell_info(CORNER.liberty, sky130.CELL_PREFIX + CELL)
    inputs = [p.name for p in info.pins if p.direction == "input"]
    (output,) = [p for p in info.pins if p.direction == "output"]
    (grid,) = {(tuple(g.index_1), tuple(g.index_2)) for t in output.timings for g in t.grids.values()}
    slews = [header.to_seconds(x) for x in grid[0]]
    loads = [header.to_farads(x) for x in grid[1]]
    return header, inputs, output, slews, loads


def model_line():
    netlist = netlist_mod.read_cell(CELL)
    request = {}
    for d in netlist.devices:
        request.setdefault(d.model, set()).add(d.w)
    lengths = [d.l for d in netlist.devices]
    return models_mod.include_line(models_mod.model_library(
        CORNER, {m: [(w, min(lengths) * 0.8, max(lengths) * 1.2) for w in sorted(ws)] for m, ws in request.items()}))


def extract(run: Path) -> Path:
    magic = shutil.which("magic")
    if not magic:
        raise SystemExit("magic is not on PATH: the extracted netlist cannot be made")
    folder = run / "extract"
    folder.mkdir()
    name = sky130.CELL_PREFIX + CELL
    shutil.copy(sky130.CELLS / "mag" / f"{name}.mag", folder)
    (folder / "extract.tcl").write_text(EXTRACT_TCL.format(cell=name))
    rcfile = sky130.KIT / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    out = folder / "extracted.spice"
    if done.returncode != 0 or not out.is_file():
        raise SystemExit(f"magic extraction failed: {done.stdout[-1500:]}{done.stderr[-1500:]}")
    return out


def extracted_netlist(path: Path, geometry: bool, wiring: bool) -> WiredNetlist:
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends"):
            devices.append(line)
        elif words[0][0] in "Xx":
            if not geometry:
                line = " ".join(w for w in words if w.split("=")[0].lower() not in GEOMETRY)
            devices.append(line)
        elif words[0][0] in "Cc" and len(words) == 4:
            # magic lists some pairs at zero
            if wiring and words[3] != "0":
                capacitors.append(line)
        else:
            raise ValueError(f"{path}: unread line {line!r}")
    devices_only = Path.cwd() / "devices.spice"
    devices_only.write_text("\n".join(devices) + "\n")
    cell = netlist_mod.read_cell(CELL, devices_only)
    missing = set(netlist_mod.read_cell(CELL).ports) - set(cell.ports)
    if missing:
        raise ValueError(f"extracted netlist lacks ports {sorted(missing)}")
    return WiredNetlist(cell.name, cell.ports, cell.devices, capacitors=capacitors)


def state_arcs(inputs, output) -> list:
    """The pin's two input edges under every side state; `switches` marks the states that move the output."""
    found = []
    others = [p for p in inputs if p != PIN]
    for bits in itertools.product((1, 0), repeat=len(others)):
        side = tuple(zip(others, bits))
        low = arcs_mod.evaluate(output.function, dict(side) | {PIN: 0})
        high = arcs_mod.evaluate(output.function, dict(side) | {PIN: 1})
        for edge in ("rise", "fall"):
            before, after = (low, high) if edge == "rise" else (high, low)
            out_edge = "rise" if after > before else "fall"
            # a held output gets the opposite edge only so that the two edges keep apart in the arc key
            if low == high:
                out_edge = "fall" if edge == "rise" else "rise"
            found.append((arcs_mod.Arc(PIN, output.name, out_edge, edge, side, "negative_unate"), low != high))
    return found


def charges(ng, bench, slew, load, every_arc_switches=True, refine=1.0):
    """{arc key: charge over swing} for the whole transient, the input ramp and the slew thresholds."""
    vdd, thresholds = CORNER.vdd, bench.th
    if every_arc_switches:
        measured = bench.measure(ng, slew, load, refine=refine)
        whole = {f"q_d{i}": measured[arc.key][2] for i, arc in enumerate(bench.arcs)}
    else:
        ng.run({"sl": slew, "cl": load}, analysis=bench.tran(slew, load, refine))
        whole = ng.measures([f"q_d{i}" for i in range(len(bench.arcs))])
    time = ng.vector("time")
    out = {}
    for i, arc in enumerate(bench.arcs):
        current = ng.vector(f"vd{i}_{PIN.lower()}#branch")
        charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
        level = ng.vector(f"d{i}_{PIN.lower()}")
        level = level if arc.in_edge == "rise" else vdd - level
        rise = arc.in_edge == "rise"
        lower = (thresholds.slew_lower_rise if rise else thresholds.slew_lower_fall) / 100
        upper = (thresholds.slew_upper_rise if rise else thresholds.slew_upper_fall) / 100
        at = np.interp([lower * vdd, upper * vdd], level, time)
        between = np.diff(np.interp(at, time, charge))[0]
        ramp = np.diff(np.interp([bench_mod.T0, bench_mod.T0 + slew * thresholds.ramp_factor], time, charge))[0]
        out[arc.key] = {"whole": abs(whole[f"q_d{i}"]) / vdd, "ramp": abs(ramp) / vdd,
                        "thresholds": abs(between) / ((upper - lower) * vdd)}
    return out


def settled(ng, bench, slew, load):
    ng.run({"sl": slew, "cl": load},
           analysis=f"tran {LONG_STEP:g} {bench_mod.T0 + slew * bench.th.ramp_factor + SETTLE:.6g} 0 {LONG_STEP:g}")
    q = ng.measures([f"q_d{i}" for i in range(len(bench.arcs))])
    return {arc.key: abs(q[f"q_d{i}"]) / CORNER.vdd for i, arc in enumerate(bench.arcs)}


def make_bench(netlist, pairs, models, header):
    bench = bench_mod.ArcsBench(netlist, [a for a, _ in pairs], CORNER,
                                bench_mod.Thresholds.from_header(header), models)
    deck = bench.deck()
    # a state that holds the output still has no delay or slew to measure
    for i, (_, switches) in enumerate(pairs):
        if not switches:
            deck = "\n".join(line for line in deck.splitlines() if not re.match(rf"\.meas tran [ts]_d{i} ", line))
    ng = NgSpice.get()
    ng.load(deck)
    return bench, ng


def job(name: str, run: Path) -> dict:
    header, inputs, output, slews, loads = kit_setup()
    centre, smallest = slews[len(slews) // 2], loads[0]
    pairs = state_arcs(inputs, output)
    sensitised = [(a, s) for a, s in pairs if s]
    models = model_line()
    if name == "grid":
        bench, ng = make_bench(netlist_mod.read_cell(CELL), sensitised, models, header)
        grid = {f"{s:.6g} {c:.6g}": charges(ng, bench, s, c) for s in slews for c in loads}
        return {"grid": grid, "settled": {f"{s:.6g} {c:.6g}": settled(ng, bench, s, c)
                                          for s, c in ((centre, smallest), (slews[0], smallest))}}
    if name == "states":
        bench, ng = make_bench(netlist_mod.read_cell(CELL), pairs, models, header)
        return {"states": charges(ng, bench, centre, smallest, every_arc_switches=False)}
    if name == "kit-models":
        bench, ng = make_bench(netlist_mod.read_cell(CELL), sensitised, models_mod.kit_lines(CORNER), header)
        return {"point": charges(ng, bench, centre, smallest)}
    if name == "half-step":
        bench, ng = make_bench(netlist_mod.read_cell(CELL), sensitised, models, header)
        return {"point": charges(ng, bench, centre, smallest, refine=2.0)}
    geometry, wiring = {"geometry": (True, False), "wiring": (False, True), "extracted": (True, True)}[name]
    cell = extracted_netlist(run / "extract" / "extracted.spice", geometry, wiring)
    bench, ng = make_bench(cell, sensitised, models, header)
    return {"point": charges(ng, bench, centre, smallest), "capacitors": cell.capacitors}


def spawn(name: str, run: Path) -> dict:
    folder = run / name
    folder.mkdir()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--job", name, str(run)], cwd=folder,
                          capture_output=True, text=True, timeout=3600, env=env)
    (folder / "log.txt").write_text(done.stdout + done.stderr)
    found = [line[len(MARK):] for line in done.stdout.splitlines() if line.startswith(MARK)]
    if done.returncode != 0 or len(found) != 1:
        raise SystemExit(f"job {name} failed, see {folder / 'log.txt'}:\n{done.stderr[-2000:]}")
    return json.loads(found[0])


def kit_notes(header_text: str, spice_text: str) -> dict:
    subckt = re.search(rf"^\.subckt {sky130.CELL_PREFIX}{CELL} .*?^\.ends", spice_text, re.M | re.S).group(0)
    return {
        "simulator": re.search(r"^\s*simulator\s*:", header_text, re.M) is not None,
        "comments": [c.strip() for c in re.findall(r"/\*(.*?)\*/", header_text, re.S)],
        "sim_opt": sorted(set(re.findall(r'sim_opt\s*:\s*"([^"]*)"', header_text))),
        "capacitor_lines": len(re.findall(r"^\s*C\S*\s", spice_text, re.M | re.I)),
        "geometry": bool(re.search(r"\b(ad|as|pd|ps)\s*=", subckt, re.I)),
    }


def edges(figures: dict, key: str, pairs) -> tuple:
    rise = [figures[a.key][key] for a, s in pairs if s and a.in_edge == "rise"]
    fall = [figures[a.key][key] for a, s in pairs if s and a.in_edge == "fall"]
    return float(np.mean(rise)), float(np.mean(fall))


def mean(pair) -> float:
    return (pair[0] + pair[1]) / 2


def row(label, rise, fall):
    return f"| {label} | {rise * 1e15:.3f} | {fall * 1e15:.3f} | {mean((rise, fall)) * 1e15:.3f} |"


def span_row(label, grid, key, pairs):
    found = [edges(v, key, pairs) for v in grid.values()]
    cells = [(min(x), max(x)) for x in ([f[0] for f in found], [f[1] for f in found], [mean(f) for f in found])]
    return f"| {label} | " + " | ".join(f"{lo * 1e15:.3f} to {hi * 1e15:.3f}" for lo, hi in cells) + " |"


def kit_edges_differ() -> bool:
    text = CORNER.liberty.read_text()
    start = text.find(f'cell ("{sky130.CELL_PREFIX}{CELL}")')
    pin = re.search(rf'pin \("{PIN}"\) {{(.*?)\n        }}', text[start:], re.S) if start >= 0 else None
    rise = re.search(r"rise_capacitance : ([0-9.eE+-]+);", pin.group(1)) if pin else None
    fall = re.search(r"fall_capacitance : ([0-9.eE+-]+);", pin.group(1)) if pin else None
    if not (rise and fall):
        raise ValueError(f"no rise_capacitance or fall_capacitance on {CELL} pin {PIN} in {CORNER.liberty}")
    return float(rise.group(1)) != float(fall.group(1))


def report(results: dict, notes: dict, revision: tuple) -> str:
    header, inputs, output, slews, loads = kit_setup()
    centre, smallest = slews[len(slews) // 2], loads[0]
    pairs = state_arcs(inputs, output)
    others = [p for p in inputs if p != PIN]
    grid = results["grid"]["grid"]
    reference = grid[f"{centre:.6g} {smallest:.6g}"]
    plain = mean(edges(reference, "whole", pairs))
    extracted = mean(edges(results["extracted"]["point"], "whole", pairs))
    head, clean = revision
    sensitised = ", ".join(f"{p} = {v}" for p, v in next(a.side for a, s in pairs if s))

    table = [
        "| measurement | input rise (fF) | input fall (fF) | mean (fF) |",
        "|---|---|---|---|",
        row("whole transient (the project's figure)", *edges(reference, "whole", pairs)),
    ]
    unchanged = []
    for label, key in ((f"run on for {SETTLE * 1e9:.0f} ns past the ramp", f"{centre:.6g} {smallest:.6g}"),
                       (f"run on for {SETTLE * 1e9:.0f} ns, at {slews[0] * 1e12:.0f} ps and {smallest * 1e15:.1f} fF",
                        f"{slews[0]:.6g} {smallest:.6g}")):
        found = {k: {"whole": v} for k, v in results["grid"]["settled"][key].items()}
        unchanged.append(edges(found, "whole", pairs))
        table.append(row(label, *unchanged[-1]))
    for name, label in (("half-step", "half the bench's maximum step"),
                        ("kit-models", "the kit's untrimmed model library")):
        unchanged.append(edges(results[name]["point"], "whole", pairs))
        table.append(row(label, *unchanged[-1]))
    table.append(row("input ramp alone", *edges(reference, "ramp", pairs)))
    table.append(row("between the input's slew thresholds", *edges(reference, "thresholds", pairs)))
    held = []
    for bits in itertools.product((1, 0), repeat=len(others)):
        side = tuple(zip(others, bits))
        state = [(a, True) for a, s in pairs if a.side == side and not s]
        if state:
            held.append(edges(results["states"]["states"], "whole", state))
            table.append(row(", ".join(f"{p} = {v}" for p, v in side) + f", {output.name} held", *held[-1]))
    table += [span_row(f"whole transient, {len(slews)} x {len(loads)} grid", grid, "whole", pairs),
              span_row(f"input ramp alone, {len(slews)} x {len(loads)} grid", grid, "ramp", pairs),
              span_row(f"between the slew thresholds, {len(slews)} x {len(loads)} grid", grid, "thresholds", pairs)]
    for name, label in (("geometry", "extracted, diffusion geometry only"),
                        ("wiring", "extracted, wiring capacitors only"),
                        ("extracted", "extracted, both")):
        table.append(row(label, *edges(results[name]["point"], "whole", pairs)))
    table.append(row("extracted, between the slew thresholds", *edges(results["extracted"]["point"], "thresholds",
                                                                        pairs)))

    wired = [c.split() for c in results["extracted"]["capacitors"]]
    on_pin = [(w[1] if w[2] == PIN else w[2], float(w[3].rstrip("fF"))) for w in wired if PIN in (w[1], w[2])]
    to_output = sum(v for net, v in on_pin if net == output.name)
    whole_grid = {k: mean(edges(v, "whole", pairs)) for k, v in grid.items()}
    least = min(whole_grid, key=whole_grid.get)
    least_at = " and ".join(f"{float(x) * scale:.3g} {unit}" for x, scale, unit in
                            zip(least.split(), (1e12, 1e15), ("ps", "fF")))
    run_on = results["grid"]["settled"].get(least)
    run_on = float(np.mean(list(run_on.values()))) if run_on else None
    least_note = (f", least at {least_at}, where running on for {SETTLE * 1e9:.0f} ns gives {run_on * 1e15:.3f} fF, "
                  "so the bench's transient ends there before the charge has settled"
                  if run_on and run_on - whole_grid[least] > 1e-3 * plain else f", least at {least_at}")
    shorter = {(k, key): mean(edges(v, key, pairs)) for k, v in grid.items() for key in ("ramp", "thresholds")}
    windows = list(shorter.values())
    top = tuple(float(x) for x in max(shorter, key=shorter.get)[0].split())
    moved = max(abs(mean(u) / plain - 1) for u in unchanged)
    between = "between" if plain < KIT_FIGURE_FF * 1e-15 < extracted else "outside"
    return "\n".join([
        f"Generated by `python3 studies/pin_capacitance.py` (the project's venv python, run from the project "
        f"folder) at commit {head}, {'clean tree' if clean else 'with uncommitted changes in the tree'}.",
        "",
        f"# Input capacitance of {CELL} pin {PIN} at {CORNER.name}",
        "",
        f"A pin's capacitance is the charge that the related pin's ideal source delivers over the whole transient, "
        f"over V_DD, at the kit grid's centre slew ({centre * 1e12:.1f} ps) and smallest load "
        f"({smallest * 1e15:.1f} fF), averaged over the pin's arcs of each input edge "
        f"(`capacitances` in lithe_sigma/stages/library.py, the `q_d` measures of lithe_sigma/cell/bench.py). "
        f"Pin {PIN} is sensitised with {sensitised}. The kit's Liberty gives {KIT_FIGURE_FF:.3f} fF. "
        f"Every row was run with the arcs bench and the ngspice binding and differs from the first in what its "
        f"label names. The extracted rows use the kit's layout of {CELL} extracted here with magic and its sky130A "
        f"tech (ext2spice, cthresh 0), which puts {sum(v for _, v in on_pin):.3f} fF of wiring capacitance on "
        f"pin {PIN}, {to_output:.3f} fF of it to {output.name}.",
        "",
    ] + table + [
        "",
        f"Across the grid the whole-transient figure moves by "
        f"{(max(whole_grid.values()) - min(whole_grid.values())) / plain:.1%}{least_note}. "
        f"Holding {output.name} removes the Miller charge, and a window shorter than the transient gives "
        f"{min(windows) * 1e15:.3f} to {max(windows) * 1e15:.3f} fF, highest at {top[0] * 1e12:.0f} ps and "
        f"{top[1] * 1e15:.1f} fF where the output's whole swing falls inside it.",
        "",
        "## The kit's own record",
        "",
        f"The kit's tt Liberty {'sets' if notes['simulator'] else 'declares but never sets'} its `simulator` "
        f"attribute, and its only comment{'s are' if len(notes['comments']) > 1 else ' is'} "
        f"{', '.join(repr(c) for c in notes['comments'])}, so it says nothing of how pin capacitance was taken. "
        f"Its timing groups carry sim_opt {', '.join(repr(o) for o in notes['sim_opt'])} in HSPICE's option syntax. "
        f"The kit's cell SPICE holds {notes['capacitor_lines']} capacitors, and {CELL}'s devices carry "
        f"{'' if notes['geometry'] else 'no '}diffusion areas or perimeters, so the cell SPICE is not an extracted "
        f"netlist.",
        "",
        "## Why the figure differs",
        "",
        f"The project's {plain * 1e15:.3f} fF is a charge between two settled states of the kit's device-only "
        f"netlist, so both edges give the same figure, and a longer run, a finer step or the untrimmed models move "
        f"it by {'less than 0.01%' if moved < 1e-4 else f'{moved:.2%}'}. "
        f"The largest effect found is the wiring capacitance that the netlist lacks, since the extracted layout "
        f"adds {(extracted - plain) * 1e15:.3f} fF with the coupling to {output.name} counted about twice because "
        f"{output.name} swings against {PIN} (Miller charge). "
        f"The kit's {KIT_FIGURE_FF:.3f} fF lies {between} the device-only and extracted figures"
        + (f", and the kit gives pin {PIN} rise and fall capacitances that differ, which a charge between settled "
           "states cannot give, so its figure points to a netlist with some wiring capacitance measured over a "
           "window shorter than the transient, neither of which the kit's files record." if kit_edges_differ() else
           ", and the kit's files record neither its netlist nor its window."),
        "",
    ])


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--job":
        print(MARK + json.dumps(job(sys.argv[2], Path(sys.argv[3]))), flush=True)
        return
    revision = commit()
    run = Path(tempfile.mkdtemp(prefix="lithe-pin-capacitance-", dir="/tmp"))
    os.environ["LITHE_CACHE"] = str(run / "cache")
    print(f"run folder {run}", file=sys.stderr)
    model_line()
    extract(run)
    names = ["grid", "states", "kit-models", "half-step", "geometry", "wiring", "extracted"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(names, pool.map(lambda n: spawn(n, run), names)))
    (run / "results.json").write_text(json.dumps(results, indent=1))
    notes = kit_notes(CORNER.liberty.read_text(), sky130.CELL_SPICE.read_text())
    REPORT.write_text(report(results, notes, revision))
    print(REPORT.read_text())


if __name__ == "__main__":
    main()
