"""Stage results under build/cache, keyed by the sha256 of their inputs and of their own source files.

A raised run is never cached. Inputs are keyed by content: a model library enters as its text, never
its path, so the same kit and code under another HOME read the same entries.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
from pathlib import Path

import numpy as np

BUILD = Path(os.environ.get("LITHE_BUILD", "build"))
DECKS = Path(__file__).resolve().parent.parent / "decks"


def _source_text(source) -> bytes:
    path = Path(getattr(source, "__file__", source))
    return path.read_bytes()


def file_hash(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@functools.cache
def ngspice_version() -> str:
    """libngspice's own full version text (`version -f`): release, build date and options."""
    from .ngspice import NgSpice
    ng = NgSpice.get()
    start = len(ng.lines)
    ng.command("version -f")
    lines = [line.strip("* ").strip() for line in ng.lines[start:]]
    version = " | ".join(line for line in lines if line)
    if "ngspice" not in version.lower():
        raise RuntimeError(f"libngspice gave no version string ({version!r})")
    return version


def deck(name: str) -> Path:
    """A deck template by name; the flow lists the templates a stage renders among its sources."""
    path = DECKS / name
    if not path.is_file():
        raise FileNotFoundError(f"no deck template {path}")
    return path


def key(stage: str, inputs, sources) -> str:
    h = hashlib.sha256()
    h.update(stage.encode())
    h.update(json.dumps(inputs, sort_keys=True, default=str).encode())
    for source in sources:
        h.update(b"\0" + _source_text(source))
    return h.hexdigest()


def folder(stage: str, inputs, sources) -> Path:
    return BUILD / "cache" / stage / key(stage, inputs, sources)[:20]


def lookup(stage: str, inputs, sources):
    """The cached result, or None."""
    result = folder(stage, inputs, sources) / "result.json"
    return json.loads(result.read_text()) if result.exists() else None


def store(stage: str, inputs, sources, value):
    where = folder(stage, inputs, sources)
    where.mkdir(parents=True, exist_ok=True)
    result = where / "result.json"
    tmp = where / f"result.json.{os.getpid()}"
    tmp.write_text(json.dumps(value, sort_keys=True, default=_plain))
    os.replace(tmp, result)
    (where / "inputs.json").write_text(json.dumps(inputs, sort_keys=True, default=str, indent=1))
    return json.loads(result.read_text())


def cached(stage: str, inputs, sources, compute):
    """compute() gives a JSON-able result, read from the cache when the key matches."""
    found = lookup(stage, inputs, sources)
    return found if found is not None else store(stage, inputs, sources, compute())


def _plain(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, np.generic):
        return x.item()
    raise TypeError(f"cannot store {type(x).__name__} in the cache")
