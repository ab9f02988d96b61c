from __future__ import annotations

import functools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import sky130

DEFAULT = Path("signoff/pending")
USAGE = "usage: python3 -m lithe_sigma.pending check|list [signoff/pending]"

# the specification's parts
CELLS = ("nand3_1", "a222oi_1", "mux2i_2", "fa_1", "dfrtp_4", "clkbuf_8", "inv_1", "nand2_1")
FLAVOURS = sky130.FLAVOURS
CORNERS = tuple(sky130.CORNERS)
FAULTS = ("wid-linear-sum", "dvt-sign", "nmos-for-pmos") + tuple(f"l-doubled-{f}" for f in FLAVOURS)
TABLES = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")

# A part counts as built when one of its paths exists under the project's root. Where the specification
# names no file, the path is the one the part will add.
PARTS = {
    "liberty": ("lithe_sigma/liberty/write.py",),
    "sdf": ("lithe_sigma/sta/sdf.tcl",),
    "spef": ("lithe_sigma/sta/spef.tcl",),
    "yosys-map": ("lithe_sigma/synth/map.ys", "synth/map.ys"),
    "montecarlo": ("lithe_sigma/cell/montecarlo.py",),
    "chains": ("lithe_sigma/chain",),
    "sta-chains": ("lithe_sigma/sta/chains.tcl",),
    "window": ("lithe_sigma/report/window.py",),
    "per-device-split": ("lithe_sigma/chain/split.py",),
    "device-fits": ("reports/device-fits.md",),
    "three-state-pins": ("tests/test_three_state.py",),
    "release": ("reports/release.md",),
    "early-late-tables": ("lithe_sigma/surrogate/quantiles.py",),
    "length-nodes": ("lithe_sigma/surrogate/nonlinear.py",),
    "node-anchors": ("lithe_sigma/surrogate/node_anchors.py",),
    "direct-reference": ("lithe_sigma/cell/reference.py",),
    "accepted-warnings": ("lithe_sigma/spice/accepted.py",),
    "polycd-check": ("lithe_sigma/device/polycd.py",),
}

# signoff's checks by kind of configuration, as `signoff help checks` lists them
CHECKS = {
    "block": ("lock", "design", "bench", "coverage", "mutants", "gatesim", "size", "equiv", "rtl", "structure",
              "crossings", "frozen", "placement", "macros", "grid", "routing", "antenna", "power", "ir", "drc",
              "lvs", "corners", "parasitics", "slack", "clocks", "electrical", "sdc", "constrained",
              "exceptions", "rebuilt", "levels", "goals", "faults", "record"),
    "cells": ("lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed", "logic", "liberty", "arcs",
              "spec", "rebuilt", "goals", "faults"),
    "analog": ("lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults"),
    "models": ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"),
}
SIGNOFF_CHECKS = sorted({c for checks in CHECKS.values() for c in checks})

# (pattern, what it gates). Only * is special, and a pattern matches the whole key, as signoff reads keys.
ACCURACY = (
    ("*:reference*", "the kit median (signoff reference)"),
    ("*:arcs:*delay*", "nominal delay against ngspice (signoff arcs)"),
    ("*:arcs:*slew*", "nominal slew against ngspice (signoff arcs)"),
    ("gate:*", "the sigma gate"),
    ("*:sigma*", "the sigma gate"),
    ("*sigma-gate*", "the sigma gate"),
    ("*timed-path*", "timed paths against transistor-level runs"),
    ("*chain-accuracy*", "chains against Monte Carlo"),
)

# the CPU budgets of the architecture, section 8, as a budget miss row names them
BUDGETS = ("device-tables", "solve", "judged-point", "unit", "montecarlo", "chain-montecarlo", "ci")
BUDGET = re.compile(r"miss:budget/([a-z-]+)")

KEY = re.compile(r"[!-~]+")
FIGURE = re.compile(r"[-+]?\d+(?:\.\d+)?\s*(?:%|ps\b)")
MISS = re.compile(r"miss:([^/.]+)/([^/.]+)\.([a-z_]+)\.(?:early|late)/([a-z]+)/([A-Za-z0-9_]+)")
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


class PendingError(Exception):
    """The list or a configuration beside it can't be read."""


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def kind(self) -> str:
        head = self.key.split(":", 1)[0]
        return head if head in ("todo", "miss", "kit") else "signoff"

    def __str__(self) -> str:
        return f"{self.key}  {self.reason}"


def matches(pattern: str, key: str) -> bool:
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key) is not None


def parse(text: str, source: str = "signoff/pending") -> list:
    rows, seen = [], {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{source}:{n}"
        if line[0].isspace():
            raise PendingError(f"{where}: a row starts at the line's first character (an indented line is read "
                               f"as a row of its own): {line.strip()!r}")
        parts = re.split(r"[ \t]+", line, maxsplit=1)
        key, reason = parts[0], (parts[1].strip() if len(parts) > 1 else "")
        if not KEY.fullmatch(key):
            raise PendingError(f"{where}: the key {key!r} holds a character that is not printable ASCII")
        fields = key.split(":", 2)
        if len(fields) < 2 or not all(fields):
            raise PendingError(f"{where}: the key {key!r} is not NAME:CHECK[:ITEM] with every part named "
                               f"(a space after a colon splits the key)")
        if fields[0] not in ("todo", "miss", "kit") and fields[1] not in SIGNOFF_CHECKS:
            raise PendingError(f"{where}: the key {key!r} is garbled. Expected todo:<part>, miss:<cell>/<pin>."
                               f"<table>.<early|late>/<flavour>/<corner> or NAME:CHECK[:ITEM] with one of "
                               f"signoff's checks ({', '.join(SIGNOFF_CHECKS)})")
        if not reason:
            raise PendingError(f"{where}: {key} has no reason")
        if len(reason.split()) < 3:
            raise PendingError(f"{where}: {key} needs its reason in three words or more, as signoff asks")
        if key in seen:
            raise PendingError(f"{where}: {key} is listed twice (first at line {seen[key]})")
        seen[key] = n
        rows.append(Row(n, key, reason))
    return rows


def read(path) -> list:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    return parse(text, str(path))


@dataclass
class Configuration:
    path: Path
    names: tuple
    kind: str | None
    data: dict

    @property
    def flavour(self) -> str | None:
        stem = self.path.stem
        return stem[3:] if stem.startswith("hd-") and stem[3:] in FLAVOURS else None


@dataclass
class Project:
    root: Path
    folder: Path
    configurations: list
    built: dict = field(default_factory=dict)


def _load_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{path}: can't be read as TOML ({error})") from None


def _includes(data: dict) -> list:
    include = data.get("include", [])
    return [include] if isinstance(include, str) else list(include)


def _kind(root: Path, data: dict, depth: int = 0):
    if "kind" in data or depth > 8:
        return data.get("kind")
    for name in _includes(data):
        path = root / name
        if path.is_file():
            kind = _kind(root, _load_toml(path), depth + 1)
            if kind:
                return kind
    return None


def fault_name(patch: str, flavour: str | None) -> str:
    words = Path(patch).stem.split("_")
    if words[0] in FLAVOURS:
        flavour, words = words[0], words[1:]
    name = "-".join(words)
    return f"{name}-{flavour}" if name == "l-doubled" and flavour else name


def read_project(folder) -> Project:
    folder = Path(folder).resolve()
    root = folder.parent
    files = sorted(folder.glob("*.toml"))
    data = {path: _load_toml(path) for path in files}
    included = {(root / name).resolve() for d in data.values() for name in _includes(d)}
    configurations = [Configuration(path, tuple(dict.fromkeys((path.stem, str(d.get("name", path.stem))))),
                                    _kind(root, d), d)
                      for path, d in data.items() if path.resolve() not in included]
    if not configurations:
        raise PendingError(f"{folder}: no signoff configuration beside the list")
    project = Project(root, folder, configurations)

    # cells by flavour and corner
    for config in configurations:
        if config.flavour is None:
            continue
        try:
            corners = {corner["name"] for corner in config.data.get("corner", [])}
            cells = set(config.data.get("library", {}).get("cells", []))
        except (TypeError, KeyError, AttributeError):
            raise PendingError(f"{config.path}: [[corner]] names and [library] cells can't be read") from None
        for cell in CELLS:
            for corner in CORNERS:
                if corner in corners and sky130.cell_name(cell, config.flavour) in cells:
                    project.built[("cell", cell, config.flavour, corner)] = config.path.name

    # faults whose patch exists
    for config in configurations:
        faults = config.data.get("fault", [])
        if not isinstance(faults, list):
            raise PendingError(f"{config.path}: [[fault]] can't be read")
        for fault in faults:
            patch = fault.get("patch") if isinstance(fault, dict) else None
            if isinstance(patch, str) and (root / patch).is_file():
                name = fault_name(patch, config.flavour)
                if name in FAULTS:
                    project.built[("fault", name)] = patch

    # other parts by their paths
    for part, paths in PARTS.items():
        found = [p for p in paths if (root / p).exists()]
        if found:
            project.built[("part", part)] = found[0]
    return project


def required() -> list:
    return ([("cell", c, f, k) for c in CELLS for f in FLAVOURS for k in CORNERS]
            + [("fault", name) for name in FAULTS] + [("part", name) for name in PARTS])


def covers(todo: str) -> set:
    """What a todo:<todo> row stands for; empty if it names no known part."""
    head, _, rest = todo.partition("-")
    if head == "cell" and rest in CELLS:
        return {("cell", rest, f, k) for f in FLAVOURS for k in CORNERS}
    if head == "flavour" and rest in FLAVOURS:
        return {("cell", c, rest, k) for c in CELLS for k in CORNERS} | {("fault", f"l-doubled-{rest}")}
    if head == "corner" and rest in CORNERS:
        return {("cell", c, f, rest) for c in CELLS for f in FLAVOURS}
    if head == "fault" and rest in FAULTS:
        return {("fault", rest)}
    if todo in PARTS:
        return {("part", todo)}
    return set()


def describe(part: tuple) -> str:
    if part[0] == "cell":
        _, cell, flavour, corner = part
        return (f"{cell} {flavour} {corner} is neither built (cell {sky130.cell_name(cell, flavour)} and corner {corner} "
                f"in hd-{flavour}.toml) nor listed (todo:cell-{cell}, todo:flavour-{flavour} or "
                f"todo:corner-{corner})")
    if part[0] == "fault":
        name = part[1]
        also = f" or todo:flavour-{name.rsplit('-', 1)[1]}" if name.startswith("l-doubled-") else ""
        return (f"fault {name} is neither built (a [[fault]] whose patch file exists) nor listed "
                f"(todo:fault-{name}{also})")
    return f"{part[1]} is neither built ({' or '.join(PARTS[part[1]])}) nor listed (todo:{part[1]})"


@functools.lru_cache(maxsize=None)
def kit_cells(path: Path) -> dict:
    """Signal pins of every sky130_fd_sc_hd cell, from the kit's netlists."""
    cells = {}
    with open(path, encoding="utf-8") as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].startswith(sky130.CELL_PREFIX):
                cells[words[1][len(sky130.CELL_PREFIX):]] = set(words[2:]) - SUPPLIES
    return cells


def gates(key: str) -> list:
    found = [what for pattern, what in ACCURACY if matches(pattern, key)]
    fields = key.split(":", 2)
    if len(fields) >= 2 and fields[1] == "arcs":
        if len(fields) == 2:
            found.append("every arcs item, delay and slew too (a bare NAME:arcs)")
        elif "*" in fields[2]:
            found.append("delay or slew items, through a wildcard in an arcs item (name the item)")
    return found


def miss_problems(row: Row) -> list:
    budget = BUDGET.fullmatch(row.key)
    if budget:
        out = [] if budget.group(1) in BUDGETS else [f"{budget.group(1)} is no budget ({', '.join(BUDGETS)})"]
        if not FIGURE.search(row.reason):
            out.append("a miss row gives its measured figure (a number with % or ps)")
        return out
    found = MISS.fullmatch(row.key)
    if not found:
        return ["a miss row is miss:<cell>/<pin>.<table>.<early|late>/<flavour>/<corner>, with the sigma_type of "
                "the table left out, or miss:budget/<budget>"]
    cell, pin, table, flavour, corner = found.groups()
    out = []
    try:
        cells = kit_cells(sky130.CELL_SPICE)
    except OSError as error:
        return [f"the kit's cell netlists can't be read ({error}), so the cell can't be checked (is PDK_ROOT "
                f"right?)"]
    if cell not in cells:
        out.append(f"{cell} is no sky130_fd_sc_hd cell")
    elif pin not in cells[cell]:
        out.append(f"{cell} has no pin {pin} (it has {', '.join(sorted(cells[cell]))})")
    if table not in TABLES:
        out.append(f"{table} is no sigma table ({', '.join(TABLES)})")
    if flavour not in FLAVOURS:
        out.append(f"{flavour} is no flavour ({', '.join(FLAVOURS)})")
    if corner not in CORNERS:
        out.append(f"{corner} is no corner ({', '.join(CORNERS)})")
    if not FIGURE.search(row.reason):
        out.append("a miss row gives its measured figure (a number with % or ps)")
    return out


def signoff_problems(row: Row, project: Project) -> list:
    fields = row.key.split(":", 2)
    name, check_name = fields[0], fields[1]
    named = [c for c in project.configurations if any(matches(name, n) for n in c.names)]
    if not named:
        known = ", ".join(n for c in project.configurations for n in c.names)
        return [f"{name} names no configuration in {project.folder.name}/ ({known})"]
    out = []
    for config in named:
        if config.kind not in CHECKS:
            out.append(f"{config.path.name} gives no kind of configuration that signoff knows "
                       f"({', '.join(CHECKS)})")
        elif check_name not in CHECKS[config.kind]:
            out.append(f"signoff has no check {check_name} for {config.path.name}, a {config.kind} "
                       f"configuration ({', '.join(CHECKS[config.kind])})")
    return out


def problems(row: Row, project: Project) -> list:
    out = [f"an accuracy gate stands on the list: {what}" for what in gates(row.key)]
    if row.kind == "miss":
        out += miss_problems(row)
    elif row.kind == "todo":
        part = row.key[len("todo:"):]
        stands_for = covers(part)
        if not stands_for:
            out.append(f"todo:{part} names no known part (cell-<cell>, flavour-<flavour>, corner-<corner>, "
                       f"fault-<fault> or one of {', '.join(PARTS)})")
        elif stands_for <= project.built.keys():
            where = sorted({project.built[p] for p in stands_for})
            out.append(f"{part} is built ({', '.join(where)}), so the row must go")
    elif row.kind == "kit":
        out.append("a kit limit is no pending row because it would block every release. Its floor belongs in the "
                   "report and the Liberty header")
    else:
        out += signoff_problems(row, project)
    return out


def check(path=DEFAULT) -> int:
    path = Path(path)
    try:
        rows = read(path)
        project = read_project(path.resolve().parent)
    except PendingError as error:
        print(f"pending: FAIL: {error}")
        return 1
    failed = 0
    for row in rows:
        for why in problems(row, project):
            print(f"pending: FAIL: {path}:{row.line}: {row.key}: {why}\n    {row}")
            failed += 1

    listed = set().union(*(covers(r.key[len("todo:"):]) for r in rows if r.kind == "todo"))
    parts = required()
    for part in parts:
        if part not in project.built and part not in listed:
            print(f"pending: FAIL: {describe(part)}")
            failed += 1

    counts = {kind: sum(r.kind == kind for r in rows) for kind in ("todo", "miss", "kit", "signoff")}
    built = sum(p in project.built for p in parts)
    print(f"pending: {'FAIL' if failed else 'pass'}: {len(rows)} rows ("
          + ", ".join(f"{n} {kind}" for kind, n in counts.items())
          + f"); {len(parts)} parts, {built} built, {sum(p in listed and p not in project.built for p in parts)} "
          f"listed; {failed} offending")
    return 1 if failed else 0


def list_rows(path=DEFAULT) -> int:
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: FAIL: {error}")
        return 1
    width = max((len(r.key) for r in rows), default=0)
    for r in rows:
        print(f"{r.kind:8} {r.key:{width}}  {r.reason}")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in ("check", "list") or len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else DEFAULT
    return check(path) if argv[0] == "check" else list_rows(path)


if __name__ == "__main__":
    sys.exit(main())
