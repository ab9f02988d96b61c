"""Stage results cached by hash (architecture 3, design-review R6).

A stage's folder under build/ is named by the sha256 of its inputs (rendered deck, parameter values,
model library, ngspice version, upstream results) and of its own source files, so a rerun with the
same inputs and code reads the cache, and a planted fault in a copy of the project recomputes what it
touches. A raised run is never cached.
"""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

import numpy as np

BUILD = Path(os.environ.get("LITHE_BUILD", "build"))


def _source_text(source) -> bytes:
    path = Path(getattr(source, "__file__", source))
    return path.read_bytes()


def file_hash(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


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
    """compute() -> a JSON-able result, read from the cache when the key matches."""
    found = lookup(stage, inputs, sources)
    return found if found is not None else store(stage, inputs, sources, compute())


def _plain(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, np.generic):
        return x.item()
    raise TypeError(f"cannot store {type(x).__name__} in the cache")
