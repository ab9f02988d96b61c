"""signoff/pending: the list of open items, and the rule that no accuracy gate stands on it
(architecture 7).

One row a line: KEY, whitespace, reason. `#` comments and blank lines are ignored. Rows:
  NAME:CHECK[:ITEM]   signoff's own, for the configuration NAME (a reason may start with `tool:`)
  todo:<part>         a part of the specification not built yet
  miss:<cell>/<pin>.<table>/<flavour>/<corner>
                      built, measured and left out of the Liberty, with its figure (% or ps)

A `kit:<device>` row (a floor of the kit's cards within 3 sigma_L) is refused: no work can remove it, so it
would block every release. Floors are recorded in the report and in the written Liberty's header instead
(Design review: cases of the second review of the plan, case 1).

An accuracy gate is never a pending row: the kit median, nominal delay and slew against ngspice, the
sigma gate, timed paths, chains against Monte Carlo. `check` fails if one stands on the list.

    python3 -m lithe_sigma.pending check [signoff/pending]
    python3 -m lithe_sigma.pending list  [signoff/pending]
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("signoff/pending")
USAGE = "usage: python3 -m lithe_sigma.pending check|list [signoff/pending]"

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

KEY = re.compile(r"[!-~]+")                    # printable ASCII, no whitespace
FIGURE = re.compile(r"[-+]?\d+(?:\.\d+)?\s*(?:%|ps\b)")
MISS = re.compile(r"miss:([^/.]+)/([^/.]+)\.([a-z_]+)/([a-z]+)/([A-Za-z0-9_]+)")
TODO = re.compile(r"todo:[A-Za-z0-9][A-Za-z0-9_.-]*")


class PendingError(Exception):
    """The list can't be read: a missing file or a garbled row."""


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
    """Rows of the list; PendingError on the first garbled line."""
    rows, seen = [], {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{source}:{n}"
        if line[0].isspace():
            raise PendingError(f"{where}: a row starts at the line's first character (an indented line is read "
                               f"as a row of its own): {line.strip()!r}")
        parts = re.split(r"[ \t]+", line, maxsplit=1)  # a key ends at a space or tab, nothing else
        key, reason = parts[0], (parts[1].strip() if len(parts) > 1 else "")
        if not KEY.fullmatch(key):
            raise PendingError(f"{where}: the key {key!r} holds a character that is not printable ASCII")
        fields = key.split(":", 2)
        if len(fields) < 2 or not all(fields):
            raise PendingError(f"{where}: the key {key!r} is not NAME:CHECK[:ITEM] with every part named "
                               f"(a space after a colon splits the key)")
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


def gates(key: str) -> list:
    """What accuracy gates the row `key` would hold open; empty if none."""
    found = [what for pattern, what in ACCURACY if matches(pattern, key)]
    fields = key.split(":", 2)
    if len(fields) >= 2 and fields[1] == "arcs":
        if len(fields) == 2:
            found.append("every arcs item, delay and slew too (a bare NAME:arcs)")
        elif "*" in fields[2]:
            found.append("delay or slew items, through a wildcard in an arcs item (name the item)")
    return found


def problems(row: Row) -> list:
    """Why this row may not stand; empty if it may."""
    out = [f"an accuracy gate stands on the list: {what}" for what in gates(row.key)]
    if row.kind == "miss":
        if not MISS.fullmatch(row.key):
            out.append("a miss row is miss:<cell>/<pin>.<table>/<flavour>/<corner>")
        if not FIGURE.search(row.reason):
            out.append("a miss row gives its measured figure (a number with % or ps)")
    elif row.kind == "todo" and not TODO.fullmatch(row.key):
        out.append("a todo row is todo:<part>, the part of letters, digits, _ . -")
    elif row.kind == "kit":
        out.append("a kit limit is no pending row: it would block every release; the floor belongs in the "
                   "report and the Liberty header (second design review, case 1)")
    return out


def check(path=DEFAULT) -> int:
    """0 if the list reads and no row holds an accuracy gate open; 1, printing each offending row, if not."""
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: FAIL: {error}")
        return 1
    failed = 0
    for row in rows:
        for why in problems(row):
            print(f"pending: FAIL: {path}:{row.line}: {row.key}: {why}\n    {row}")
            failed += 1
    counts = {kind: sum(r.kind == kind for r in rows) for kind in ("todo", "miss", "kit", "signoff")}
    print(f"pending: {'FAIL' if failed else 'pass'}: {len(rows)} rows ("
          + ", ".join(f"{n} {kind}" for kind, n in counts.items()) + f"), {failed} offending")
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
