from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("LITHE_LIBNGSPICE", "libngspice.so")

# lines that void a run
ERROR_PATTERNS = [
    re.compile(p, re.I)
    for p in (
        r"\berror\b",
        r"\bfatal\b",
        r"could not find a valid modelname",
        r"circuit not parsed",
        r"timestep too small",
        r"\bfailed\b",
        r"warning:.*is negative",
        r"warning:.*too small",
        r"is not positive",
        r"singular matrix",
        r"no such vector",
        r"unknown parameter",
        r"undefined parameter",
    )
]
# printed on every healthy run
HARMLESS = [
    re.compile(p, re.I)
    for p in (
        r"^\s*$",
        r"Note: No compatibility mode selected",
        r"Using SPARSE 1.3 as Direct Linear Solver",
    )
]
MEASURE_FAILED = re.compile(r"^\s*\.meas\S*\s.*\bfailed\b", re.I)
FATAL = re.compile(r"\bfatal\b", re.I)
# BSIM4v5 names the card it checks on the line before its warnings
CHECK_HEADER = re.compile(r"^\s*Checking parameters for BSIM\s+\S+\s+model\s+(?:\S*:)?(\S+)\s*$", re.I)
CHECK_LINE = re.compile(r"^\s*(?:warning|fatal)\s*:", re.I)

# No `ng_nomodcheck` here. The model check must stay on, so that a length below a device's floor
# prints its warning and the run raises.
INIT_COMMANDS = (
    "set num_threads=1",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)


class NgspiceError(RuntimeError):
    """ngspice printed an error, a measure failed, or a result is missing. `lines` holds the lines
    that voided the run."""

    def __init__(self, message: str, lines=()):
        super().__init__(message)
        self.lines = tuple(lines)


class MeasureFailed(NgspiceError):
    """The analysis ran, and every line that voids it is a `.meas` that found no crossing."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_instance: "NgSpice | None" = None
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s+=\s+([-+0-9.eE]+)(\s|$)")


def sorted_lines(lines, extra=(), accept=()):
    """Split ngspice output into the lines that void a run and the accepted ones. A model-check line
    is matched against the `accept` patterns as "card: line" (nshort_model.40: Warning: ...), with the
    card from the check's header line above it, so a pattern can name the device that printed it. A
    line holding `fatal` is never accepted."""
    accept = [re.compile(p, re.I) if isinstance(p, str) else p for p in accept]
    bad, accepted, card = [], [], None
    for line in lines:
        header = CHECK_HEADER.match(line)
        if header:
            card = header.group(1).lower()
            continue
        if not CHECK_LINE.match(line):
            card = None
        if any(p.search(line) for p in HARMLESS):
            continue
        if any(p.search(line) for p in ERROR_PATTERNS) or any(re.search(e, line, re.I) for e in extra):
            named = f"{card}: {line.strip()}" if card else line.strip()
            if not FATAL.search(line) and any(p.search(named) for p in accept):
                accepted.append(named)
            else:
                bad.append(line)
    return bad, accepted


def bad_lines(lines, extra=(), accept=()):
    """The lines of ngspice output that void a run."""
    return sorted_lines(lines, extra, accept)[0]


class NgSpice:
    """The one libngspice of this process, which holds one circuit, so parallel work takes one process
    per worker. Use `NgSpice.get()`."""

    def __init__(self, library=LIBRARY):
        self.lib = ctypes.CDLL(ctypes.util.find_library("ngspice") if library == "libngspice.so" and not Path(library).exists() and ctypes.util.find_library("ngspice") else library)
        self.lines: list[str] = []
        self.last_lines: list[str] = []
        self.accepted: list[str] = []
        self.exited = None
        self._callbacks = (
            _SendChar(self._char),
            _SendStat(lambda *_: 0),
            _ControlledExit(self._exit),
            _SendData(lambda *_: 0),
            _SendInitData(lambda *_: 0),
            _BGThreadRunning(lambda *_: 0),
        )
        self.lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.version = None
        for command in INIT_COMMANDS:
            self.command(command)
        self.lines.clear()
        self.command("version -s")
        found = [l for l in self.lines if "ngspice" in l.lower()]
        self.version = found[0].strip() if found else "unknown"
        self.deck = None

    @classmethod
    def get(cls):
        global _instance
        if _instance is None:
            _instance = cls()
        return _instance

    # callbacks
    def _char(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    # plain commands
    def command(self, text):
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exited}); start a new process")
        rc = self.lib.ngSpice_Command(text.encode())
        if rc != 0:
            raise NgspiceError(f"ngspice refused command {text!r} (rc {rc})")

    def _checked(self, start, what, extra=(), accept=()):
        bad, accepted = sorted_lines(self.lines[start:], extra, accept)
        if bad and self.exited is None and all(MEASURE_FAILED.search(line) for line in bad):
            raise MeasureFailed(f"{what}: " + "; ".join(bad[:5]), bad)
        if bad or self.exited is not None:
            raise NgspiceError(f"{what}: " + "; ".join(bad[:5]) + (f" (ngspice exited {self.exited})" if self.exited is not None else ""), bad)
        return accepted

    # circuit
    def load(self, deck: str):
        """Load a deck (text). Raises on any error line."""
        self.command("destroy all")
        self.command("remcirc") if self.deck is not None else None
        start = len(self.lines)
        lines = deck.splitlines()
        if not lines or not lines[-1].strip().lower().startswith(".end"):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        rc = self.lib.ngSpice_Circ(array)
        if rc != 0:
            raise NgspiceError(f"ngSpice_Circ returned {rc}")
        self._checked(start, "loading the deck")
        self.deck = deck

    def alter(self, params: dict):
        """One `alterparam` per parameter, taking effect at the next `run`. ngspice takes
        `alterparam a=1 b=2` without a word and sets only `a`, and a value persists across `reset`."""
        for name, value in params.items():
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
                raise NgspiceError(f"parameter name {name!r} is not a plain lower-case name")
            text = f"{float(value):.12g}"
            self.command(f"alterparam {name}={text}")

    def run(self, params: dict | None = None, warnings=(), analysis: str = "run", accept=()):
        """reset (after any alterparam) and run `analysis`, by default the deck's own analysis card.
        Old vectors are destroyed first, so a failed reset cannot hand back the previous run's results.
        When only measures failed, MeasureFailed is raised and this run's vectors stay readable.
        `accept` holds the patterns of warnings that do not void this run (see sorted_lines); the
        lines they matched are left in `accepted`."""
        if self.deck is None:
            raise NgspiceError("no deck loaded")
        self.last_lines = []
        self.accepted = []
        start = len(self.lines)
        self.command("destroy all")
        if params:
            self.alter(params)
        self._checked(start, "alterparam", warnings, accept)
        self.command("reset")
        self._checked(start, "reset", warnings, accept)
        self.command(analysis)
        self.accepted = self._checked(start, analysis, warnings, accept)
        self.last_lines = self.lines[start:]

    def vectors(self):
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot)
        out, i = [], 0
        while names[i]:
            out.append(names[i].decode())
            i += 1
        return out

    def _info(self, name: str):
        info = self.lib.ngGet_Vec_Info(name.lower().encode())
        if not info:
            raise NgspiceError(f"no vector {name!r} in plot {self.lib.ngSpice_CurPlot().decode()}")
        return info.contents

    def vector(self, name: str) -> np.ndarray:
        v = self._info(name)
        if not v.v_realdata or v.v_length <= 0:
            raise NgspiceError(f"vector {name!r} has no real data")
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def vector_complex(self, name: str) -> np.ndarray:
        """A complex vector (AC analysis) as a numpy complex array."""
        v = self._info(name)
        if not v.v_compdata or v.v_length <= 0:
            raise NgspiceError(f"vector {name!r} has no complex data")
        pairs = np.ctypeslib.as_array(ctypes.cast(v.v_compdata, ctypes.POINTER(ctypes.c_double)), shape=(2 * v.v_length,))
        return pairs[0::2] + 1j * pairs[1::2]

    def measures(self, names):
        """The values of `.meas` results printed by the last run (one number each). ngspice does not keep
        them as vectors in shared mode, so they are read from this run's output only; a missing,
        repeated or non-finite one raises."""
        found = {}
        for line in self.last_lines:
            m = MEASURE_LINE.match(line)
            if m:
                name = m.group(1).lower()
                if name in found:
                    raise NgspiceError(f"measure {name!r} printed twice in one run")
                found[name] = float(m.group(2))
        out = {}
        for name in names:
            key = name.lower()
            if key not in found or not np.isfinite(found[key]):
                raise NgspiceError(f"measure {name!r} missing from this run's output")
            out[key] = found[key]
        return out
