from __future__ import annotations

import hashlib
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

from lithe_sigma.kit import sky130

DEVICE_PREFIX = "sky130_fd_pr__"
# ngspice takes a card when L (or W) lies inside its range or within 1 nm of either end.
BIN_TOLERANCE_M = 1e-9
UM = 1e-6

_INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.I)
_NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ASSIGN_AT_START = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")
_ASSIGN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")
_LIMIT = re.compile(r"(?<![\w])(lmin|lmax|wmin|wmax)\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.I)
_PLAIN_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class ModelLibraryError(ValueError):
    """The kit's files cannot be read as expected, or a request has no card."""


@dataclass(frozen=True)
class Bin:
    """A binned `.model` card with its L and W ranges in um (the card gives metres)."""

    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds_width(self, w_um: float) -> bool:
        tol = BIN_TOLERANCE_M / UM
        return self.wmin - tol <= w_um <= self.wmax + tol

    def meets_lengths(self, lo_um: float, hi_um: float) -> bool:
        tol = BIN_TOLERANCE_M / UM
        return self.lmin - tol <= hi_um and self.lmax + tol >= lo_um


# reading the kit


def _device_name(device: str) -> str:
    if not isinstance(device, str) or not re.fullmatch(r"[A-Za-z0-9_]+", device):
        raise ModelLibraryError(f"device name {device!r} is not a plain name")
    name = device.lower()
    return name if name.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + name


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _section(process: str, library: Path) -> list[str]:
    """The lines of `.lib <process>` ... `.endl <process>` of the kit's library, both ends included."""
    if not library.is_file():
        raise ModelLibraryError(f"kit model library {library} is missing")
    lines = library.read_text().splitlines()
    head = [[t.lower() for t in l.split()[:2]] for l in lines]
    starts = [i for i, h in enumerate(head) if h == [".lib", process.lower()]]
    ends = [i for i, h in enumerate(head) if h == [".endl", process.lower()]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise ModelLibraryError(f"section {process!r} not found once in {library} "
                                f"({len(starts)} starts, {len(ends)} ends)")
    return lines[starts[0]:ends[0] + 1]


def _include_target(line: str, base: Path) -> Path | None:
    if line.lstrip()[:4].lower() != ".inc":
        return None
    m = _INCLUDE.match(line)
    if not m:
        return None
    target = (base / next(g for g in m.groups() if g)).resolve()
    if not target.is_file():
        raise ModelLibraryError(f"included file {target} is missing (from {line.strip()!r})")
    return target


def _statements(lines: list[str]) -> list[tuple[int, int]]:
    """First and last line index of each statement. A statement is a line with its `+` continuations
    and the comment and blank lines between them. Comments after its last continuation are left out."""
    out, i, n = [], 0, len(lines)
    while i < n:
        s = lines[i].strip()
        if not s or s.startswith("*"):
            i += 1
            continue
        if s.startswith("+"):
            raise ModelLibraryError(f"continuation line without a statement: {lines[i]!r}")
        last, j = i, i + 1
        while j < n:
            t = lines[j].strip()
            if t.startswith("+"):
                last = j
            elif t and not t.startswith("*"):
                break
            j += 1
        out.append((i, last))
        i = last + 1
    return out


def _code(line: str) -> str:
    """A line without its comment."""
    s = line.strip()
    if s.startswith("*"):
        return ""
    for mark in (";", " $", "\t$", "//"):
        k = s.find(mark)
        if k >= 0:
            s = s[:k]
    return s


def _references(text: str) -> set[str]:
    return {m.group(0).lower() for m in _NAME.finditer(_NUMBER.sub(" ", text))}


@dataclass
class _Subckt:
    name: str
    path: Path
    lines: list[str]


@dataclass
class _ParamGroup:
    """One assignment of a global `.param` statement, with the lines that define it as written."""

    path: Path
    names: set[str]
    refs: set[str]
    lines: list[str]


@dataclass
class _Kit:
    process: str
    library: Path
    section: list[str]
    parameter_files: list[Path]
    order: list[Path]
    items: list[tuple[Path, str, object]]  # top-level statements, see _walk
    subckts: dict[str, list[_Subckt]]  # every definition found
    hashes: dict[str, str]


def _param_groups(path: Path, lines: list[str]) -> tuple[str | None, list[_ParamGroup]]:
    """Split a `.param` statement into its assignments. The `.param` line is returned as the header
    only when it holds no assignment of its own."""
    groups: list[_ParamGroup] = []
    header = None
    for k, line in enumerate(lines):
        code = _code(line)
        if not code:
            continue
        text = code[len(".param"):] if k == 0 else code.lstrip("+")
        if k == 0 and not code.lower().startswith(".param"):
            raise ModelLibraryError(f"not a .param line: {line!r}")
        if _ASSIGN_AT_START.match(text):
            names = {m.group(1).lower() for m in _ASSIGN.finditer(_strip_braces(text))}
            groups.append(_ParamGroup(path, names, _references(text) - names, [line]))
        elif k == 0:
            header = line
            if text.strip():
                raise ModelLibraryError(f"unparsed .param line in {path}: {line!r}")
        elif groups:
            groups[-1].lines.append(line)
            groups[-1].refs |= _references(text) - groups[-1].names
        else:
            raise ModelLibraryError(f"unparsed .param continuation in {path}: {line!r}")
    return header, groups


def _strip_braces(text: str) -> str:
    return re.sub(r"\{[^}]*\}", " ", text)


def _walk(process: str, library: Path):
    """Walk the section and every file it pulls in, in deck order.

    Returns the section's lines, the parameter files it includes directly, the files in the order
    read, the top-level statements and the subcircuits by name. An included file's statements stand
    where it is included. Each statement is (path, kind, payload), where kind is "params" or "option"
    with the lines as payload, "subckt" with the name as payload, or "model" for a top-level card,
    which no FET needs."""
    section = _section(process, library)
    direct: list[Path] = []
    order: list[Path] = []
    items: list[tuple[Path, str, object]] = []
    subckts: dict[str, list[_Subckt]] = {}
    kinds: dict[Path, set[str]] = {}

    def walk(path: Path, stack: tuple[Path, ...]):
        if path in stack:
            raise ModelLibraryError(f"include loop at {path}")
        order.append(path)
        kinds[path] = set()
        lines = path.read_text(errors="replace").splitlines()
        statements = _statements(lines)
        k = 0
        while k < len(statements):
            first, last = statements[k]
            target = _include_target(lines[first], path.parent)
            word = _code(lines[first]).split()[0].lower()
            kinds[path].add(word)
            if target is not None:
                walk(target, stack + (path,))
            elif word == ".subckt":
                j = k + 1
                while j < len(statements) and _code(lines[statements[j][0]]).split()[0].lower() not in (".ends", ".subckt"):
                    j += 1
                if j == len(statements) or _code(lines[statements[j][0]]).split()[0].lower() != ".ends":
                    raise ModelLibraryError(f"{path}:{first + 1}: .subckt without its own .ends")
                name = _code(lines[first]).split()[1].lower()
                subckts.setdefault(name, []).append(_Subckt(name, path, lines[first:statements[j][1] + 1]))
                items.append((path, "subckt", name))
                k = j
            elif word == ".param":
                items.append((path, "params", lines[first:last + 1]))
            elif word in (".option", ".options"):
                items.append((path, "option", lines[first:last + 1]))
            elif word == ".model":
                items.append((path, "model", lines[first:last + 1]))
            else:
                raise ModelLibraryError(f"unparsed line at the top level of {path}:{first + 1}: {lines[first]!r}")
            k += 1

    for first, last in _statements(section[1:-1]):
        line = section[1 + first]
        target = _include_target(line, library.parent)
        if target is not None:
            direct.append(target)
            walk(target, ())
        elif _code(line).split()[0].lower() != ".param":
            raise ModelLibraryError(f"unparsed line in section {process!r}: {line!r}")
    parameter_files = [p for p in direct if kinds[p] <= {".param"}]
    return section, parameter_files, order, items, subckts


def _fingerprint(process: str, library: Path) -> str:
    """sha256 over the kit library and every file its section pulls in, reading only the include lines."""
    section = _section(process, library)
    files = [library]

    def walk(path: Path, depth: int):
        if depth > 50:
            raise ModelLibraryError(f"includes nested too deep at {path}")
        files.append(path)
        base = path.parent
        for line in path.read_text(errors="replace").splitlines():
            target = _include_target(line, base)
            if target is not None:
                walk(target, depth + 1)

    for line in section[1:-1]:
        target = _include_target(line, library.parent)
        if target is not None:
            walk(target, 0)
    h = hashlib.sha256()
    for p in files:
        h.update(str(p).encode() + b"\0" + _sha256(p).encode() + b"\0")
    return h.hexdigest()


@lru_cache(maxsize=8)
def _read_kit(process: str, library: str, fingerprint: str) -> _Kit:
    """Parse the section's whole include tree. `fingerprint` is unused here but keys the cache, so a
    changed kit file is read again."""
    library_path = Path(library)
    section, parameter_files, order, items, subckts = _walk(process, library_path)
    root = library_path.parent
    hashes = {_relative(p, root): _sha256(p) for p in [library_path] + order}
    return _Kit(process, library_path, section, parameter_files, order, items, subckts, hashes)


def _relative(path: Path, root: Path) -> str:
    try:
        return str(path.relative_to(root.resolve()))
    except ValueError:
        return os.path.relpath(path, root.resolve())


def _kit(process: str, library: Path | None = None) -> _Kit:
    library = Path(library or sky130.MODEL_LIBRARY)
    return _read_kit(process, str(library), _fingerprint(process, library))


# cards and bins


@dataclass
class _Card:
    first: int  # line indices in the subckt
    last: int
    name: str
    base: str
    kind: str  # nmos or pmos
    bin: Bin
    lmin_at: tuple[int, int, int]  # line and span of lmin's value


def _metres(text: str, where: str) -> float:
    if not _PLAIN_NUMBER.match(text):
        raise ModelLibraryError(f"{where}: bin limit {text!r} is not a plain number")
    return float(text)


def _cards(sub: _Subckt) -> tuple[str, list[_Card]]:
    """The device's model name (from its M line) and its binned cards, in the kit's order."""
    lines = sub.lines
    cards, mlines = [], []
    statements = _statements(lines)
    if _code(lines[statements[-1][0]]).split()[0].lower() != ".ends":
        raise ModelLibraryError(f"{sub.name}: body does not end with .ends")
    for first, last in statements[1:-1]:
        head = _code(lines[first])
        word = head.split()[0].lower()
        if word == ".model":
            tokens = head.replace("(", " ").split()
            if len(tokens) < 3:
                raise ModelLibraryError(f"{sub.name}: .model line without a type: {lines[first]!r}")
            name, kind = tokens[1].lower(), tokens[2].lower()
            base, dot, suffix = name.rpartition(".")
            if not dot or not suffix.isdigit():
                raise ModelLibraryError(f"{sub.name}: card {name} is not a binned card (name.N)")
            found: dict[str, tuple[float, int, int, int]] = {}
            for k in range(first, last + 1):
                code = _code(lines[k])
                for m in _LIMIT.finditer(code):
                    key = m.group(1).lower()
                    if key in found:
                        raise ModelLibraryError(f"{sub.name}: card {name} gives {key} twice")
                    start = lines[k].index(code) + m.start(2)
                    found[key] = (_metres(m.group(2), f"{sub.name} {name}"), k, start, start + len(m.group(2)))
            missing = {"lmin", "lmax", "wmin", "wmax"} - set(found)
            if missing:
                raise ModelLibraryError(f"{sub.name}: card {name} has no {', '.join(sorted(missing))}")
            b = Bin(name, *(round(found[k][0] / UM, 9) for k in ("lmin", "lmax", "wmin", "wmax")))
            if not (0 < b.lmin < b.lmax and 0 < b.wmin < b.wmax):
                raise ModelLibraryError(f"{sub.name}: card {name} has an empty range {b}")
            cards.append(_Card(first, last, name, base, kind, b, found["lmin"][1:]))
        elif word.startswith("m"):
            mlines.append(head)
        elif word.startswith("x"):
            raise ModelLibraryError(f"{sub.name} instantiates a subcircuit ({head.split()[0]}); not supported")
        elif word not in (".param",):
            raise ModelLibraryError(f"{sub.name}: unparsed line {lines[first]!r}")
    if len(mlines) != 1:
        raise ModelLibraryError(f"{sub.name} has {len(mlines)} M lines; one expected")
    tokens = mlines[0].split()
    if len(tokens) < 6:
        raise ModelLibraryError(f"{sub.name}: M line too short: {mlines[0]!r}")
    model = tokens[5].lower()
    if not cards or {c.base for c in cards} != {model}:
        raise ModelLibraryError(f"{sub.name}: M line names {model}, cards are {sorted({c.base for c in cards})}")
    return model, cards


def _subckt(device: str, kit: _Kit) -> _Subckt:
    name = _device_name(device)
    found = kit.subckts.get(name, [])
    if not found:
        raise ModelLibraryError(f"{name} is not defined in section {kit.process!r} of {kit.library}")
    if len(found) > 1:
        raise ModelLibraryError(f"{name} is defined {len(found)} times in section {kit.process!r} "
                                f"({', '.join(str(s.path) for s in found)})")
    return found[0]


def _process(corner) -> str:
    if corner is None:
        return "tt"
    if isinstance(corner, str):
        return corner
    return corner.process


def bins(device: str, corner=None) -> list[Bin]:
    """The device's binned cards with their L and W ranges in um, in the kit's order."""
    return [c.bin for c in _cards(_subckt(device, _kit(_process(corner))))[1]]


def min_length(device: str, corner=None) -> float:
    """The device's smallest card lmin, in um."""
    return min(b.lmin for b in bins(device, corner))


def min_width(device: str, corner=None) -> float:
    """The device's smallest card wmin, in um."""
    return min(b.wmin for b in bins(device, corner))


def polarity(device: str, corner=None) -> str:
    """"nmos" or "pmos", from the type on the device's .model lines."""
    kinds = {c.kind for c in _cards(_subckt(device, _kit(_process(corner))))[1]}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise ModelLibraryError(f"{_device_name(device)}: card types {sorted(kinds)}; one of nmos, pmos expected")
    return kinds.pop()


def kit_lines(corner) -> str:
    """The plain `.lib` line of the whole kit library for the corner's process."""
    return f".lib {sky130.MODEL_LIBRARY} {_process(corner)}"


def include_line(path: Path) -> str:
    """The `.include` line for a run-time model library."""
    return f'.include "{path}"'


# run-time library


def cache_dir() -> Path:
    """$LITHE_CACHE, else $XDG_CACHE_HOME/lithe-sigma, else ~/.cache/lithe-sigma."""
    if os.environ.get("LITHE_CACHE"):
        return Path(os.environ["LITHE_CACHE"])
    if os.environ.get("XDG_CACHE_HOME"):
        return Path(os.environ["XDG_CACHE_HOME"]) / "lithe-sigma"
    return Path.home() / ".cache" / "lithe-sigma"


def _number(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ModelLibraryError(f"{what} {x!r} is not a number") from None
    if not math.isfinite(v) or v <= 0:
        raise ModelLibraryError(f"{what} {x!r} is not a positive finite number")
    return round(v, 9)


def _request(devices) -> dict[str, list[tuple[float, float, float]]]:
    if not isinstance(devices, dict) or not devices:
        raise ModelLibraryError("devices must be a non-empty dict: device -> [(w_um, lmin_um, lmax_um), ...]")
    out = {}
    for device, ranges in devices.items():
        name = _device_name(device)
        if name in out:
            raise ModelLibraryError(f"{name} is requested twice")
        if isinstance(ranges, (str, bytes)) or not ranges:
            raise ModelLibraryError(f"{name}: no (w, lmin, lmax) ranges given")
        rows = set()
        for r in ranges:
            if isinstance(r, (str, bytes)) or len(r) != 3:
                raise ModelLibraryError(f"{name}: range {r!r} is not (w_um, lmin_um, lmax_um)")
            w, lo, hi = (_number(v, f"{name} {k}") for v, k in zip(r, ("w", "lmin", "lmax")))
            if lo > hi:
                raise ModelLibraryError(f"{name}: range {r!r} has lmin above lmax")
            rows.add((w, lo, hi))
        out[name] = sorted(rows)
    return dict(sorted(out.items()))


def _lowered(lowered_to, request, kit) -> dict[str, float]:
    out = {}
    for name in request:
        least = min(c.bin.lmin for c in _cards(_subckt(name, kit))[1])
        if lowered_to is None:
            value = round(0.8 * least, 6)
        elif isinstance(lowered_to, dict):
            keyed = {_device_name(k): v for k, v in lowered_to.items()}
            value = _number(keyed[name], f"{name} lowered_to") if name in keyed else round(0.8 * least, 6)
        else:
            value = _number(lowered_to, "lowered_to")
        if value > least:
            raise ModelLibraryError(f"{name}: lowered_to {value} um is above the kit's minimum length {least} um")
        out[name] = value
    return out


def _trimmed(sub: _Subckt, ranges, lowered: float) -> tuple[list[str], list[str], set[str]]:
    """Return the subckt's lines with only the cards in use and the shortest ones lowered, the header
    notes, and the names the lines refer to."""
    model, cards = _cards(sub)
    least = min(c.bin.lmin for c in cards)
    tol = BIN_TOLERANCE_M / UM

    def lowered_bin(c: _Card) -> Bin:
        if abs(c.bin.lmin - least) <= 1e-9:
            return Bin(c.name, lowered, c.bin.lmax, c.bin.wmin, c.bin.wmax)
        return c.bin

    keep = []
    for w, lo, hi in ranges:
        holding = [c for c in cards if c.bin.holds_width(w)]
        if not holding:
            spans = sorted({(c.bin.wmin, c.bin.wmax) for c in cards})
            raise ModelLibraryError(f"{sub.name} has no bin for W = {w} um (its cards cover W in "
                                    f"{spans[0][0]}..{max(s[1] for s in spans)} um: "
                                    + ", ".join(f"{a}-{b}" for a, b in spans) + ")")
        if lo < lowered - tol:
            raise ModelLibraryError(f"{sub.name}: L = {lo} um is below the lowered limit {lowered} um")
        used = [c for c in holding if lowered_bin(c).meets_lengths(lo, hi)]
        # no gap over [lo, hi]
        reach = lo
        for b in sorted((lowered_bin(c) for c in used), key=lambda b: b.lmin):
            if b.lmin - tol > reach:
                break
            reach = max(reach, b.lmax + tol)
        if reach < hi:
            raise ModelLibraryError(f"{sub.name} has no bin for W = {w} um, L = {reach} um (asked up to {hi} um)")
        keep += [c for c in used if c not in keep]
    keep_ids = {id(c) for c in keep}
    drop = set()
    for c in cards:
        if id(c) not in keep_ids:
            drop.update(range(c.first, c.last + 1))
    out = list(sub.lines)
    notes = []
    for c in cards:
        if id(c) in keep_ids and abs(c.bin.lmin - least) <= 1e-9 and lowered < least:
            k, a, b = c.lmin_at
            out[k] = out[k][:a] + f"{format(Decimal(repr(lowered)), 'f')}e-6" + out[k][b:]
            notes.append(f"{c.name} lmin {least} -> {lowered} um")
    lines = []
    for i, l in enumerate(out):
        if i in drop or (not l.strip() and lines and not lines[-1].strip()):
            continue  # dropped card or repeated blank
        lines.append(l)
    refs = set()
    for l in lines:
        refs |= _references(_code(l))
    kept = [f"{c.name} (L {c.bin.lmin}-{c.bin.lmax}, W {c.bin.wmin}-{c.bin.wmax} um)" for c in cards if id(c) in keep_ids]
    header = [f"*   {sub.name} from {sub.path.name}: {len(keep)} of {len(cards)} cards of {model}; ranges in use "
              + ", ".join(f"W {w} L {lo}-{hi}" for w, lo, hi in ranges),
              "*     kept: " + ", ".join(kept),
              "*     lowered: " + (", ".join(notes) if notes else "none")]
    return lines, header, refs


def _source_hash() -> str:
    return _sha256(Path(__file__))


def model_library(corner, devices, lowered_to=None, library: Path | None = None) -> Path:
    """Write (or find in the cache) the run-time model library for `devices` at `corner`.

    `devices` maps each device to its (w_um, lmin_um, lmax_um) ranges in use. Widths are per finger,
    because ngspice bins on w/nf under `ngbehavior=hsa`. `lowered_to` is in um, one value for every
    device or a dict per device, and defaults to 0.8 times each device's minimum length.

    The file holds the section's own `.param` lines and parameter files whole, the `.option` and global
    `.param` lines the kept subcircuits refer to, and each device's `.subckt` with only the cards that
    meet the ranges. Cards stay in the kit's order, so ngspice picks the same card as from the whole
    library at every length the kit accepts. Only the shortest cards have lmin lowered, so lengths
    below the kit's minimum can run.
    """
    process = _process(corner)
    corner_name = corner if isinstance(corner, str) else getattr(corner, "name", process)
    library = Path(library or sky130.MODEL_LIBRARY)
    request = _request(devices)
    fingerprint = _fingerprint(process, library)
    kit = _read_kit(process, str(library), fingerprint)
    lowered = _lowered(lowered_to, request, kit)
    key = hashlib.sha256(json.dumps({
        "kit": kit.hashes, "corner": [corner_name, process], "request": request, "lowered": lowered,
        "source": _source_hash(),
    }, sort_keys=True).encode()).hexdigest()
    folder = cache_dir() / "models"
    path = folder / f"sky130_{process}_{key[:24]}.spice"
    if path.is_file():
        return path
    text = _render(kit, corner_name, request, lowered, key)
    folder.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def _render(kit: _Kit, corner_name: str, request, lowered, key: str) -> str:
    root = kit.library.parent
    subs, notes, refs = {}, [], set()
    for name, ranges in request.items():
        lines, header, r = _trimmed(_subckt(name, kit), ranges, lowered[name])
        subs[name] = lines
        notes += header
        refs |= r
    # roots of the parameter closure
    section_params = []
    for first, last in _statements(kit.section[1:-1]):
        block = kit.section[1 + first:2 + last]
        if _code(block[0]).split()[0].lower() == ".param":
            section_params += block
    for l in section_params:
        refs |= _references(_code(l))
    for p in kit.parameter_files:
        for l in p.read_text().splitlines():
            refs |= _references(_code(l))
    groups = {}
    for n, (path, kind, payload) in enumerate(kit.items):
        if kind == "params" and path not in kit.parameter_files:
            groups[n] = _param_groups(path, payload)
    needed, changed = set(refs), True
    while changed:
        changed = False
        for header, gs in groups.values():
            # Continuation lines need their `.param` line, so its assignment is kept with any later one.
            if header is None and gs and any(g.names & needed for g in gs) and not gs[0].names <= needed:
                needed |= gs[0].names
                changed = True
            for g in gs:
                if g.names & needed and not g.refs <= needed:
                    needed |= g.refs
                    changed = True
    used = [kit.library]
    body = [f"* section {kit.process} of {kit.library.name}: its .param lines"] + section_params
    options_seen, files_done = set(), set()
    last_where = None

    def mark(where):
        nonlocal last_where
        if where != last_where:
            last_where = where
            return [f"* from {where}"]
        return []

    for n, (path, kind, payload) in enumerate(kit.items):
        where = _relative(path, root)
        if path in kit.parameter_files:
            if path not in files_done:
                files_done.add(path)
                body += mark(where + " (whole)") + path.read_text().splitlines()
                used.append(path)
            continue
        if kind == "option":
            text = "\n".join(_code(l) for l in payload)
            if text not in options_seen:
                options_seen.add(text)
                body += mark(where) + payload
                used.append(path)
        elif kind == "params":
            header, gs = groups[n]
            kept = [g for g in gs if g.names & needed]
            if kept:
                body += mark(where) + ([header] if header is not None else [])
                for g in kept:
                    body += g.lines
                used.append(path)
        elif kind == "subckt" and payload in subs:
            body += mark(where) + subs[payload]
            used.append(path)
    missing = set(subs) - {payload for _, kind, payload in kit.items if kind == "subckt"}
    if missing:
        raise ModelLibraryError(f"devices not placed: {sorted(missing)}")
    seen, files = set(), []
    for p in used:
        if p not in seen:
            seen.add(p)
            files.append(p)
    header = [
        "* lithe-sigma run-time model library: generated by lithe_sigma.kit.models; do not edit.",
        f"* kit library: {kit.library} section {kit.process} (corner {corner_name})",
        f"* kit library sha256: {kit.hashes[_relative(kit.library, root)]}",
        f"* cache key: {key}",
        f"* lithe_sigma/kit/models.py sha256: {_source_hash()}",
        "* lines copied from (sha256):",
    ]
    header += [f"*   {_relative(p, root)} {kit.hashes[_relative(p, root)]}" for p in files]
    header.append("* devices (widths per finger):")
    header += notes
    header.append("* Cards stay in the kit's order; every other line is copied unchanged, in the kit's order.")
    return "\n".join(header + [""] + body) + "\n"
