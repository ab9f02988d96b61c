import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from lithe_sigma.spice import cache, pool
from lithe_sigma.stages import common


def test_waveforms_are_named_by_absolute_path_under_a_relative_build(tmp_path, monkeypatch):
    """Workers change to run folders of their own, so a waveform file named relative to the build
    folder would not be found there."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cache, "BUILD", Path("build"))
    monkeypatch.setattr(common, "_bench_key", lambda ctx, bench=None: {"deck": "test"})

    def measure(bench, runs, save=None, report=None):
        for i, _run in enumerate(runs):
            np.savez(Path(save) / f"{i}.npz", time=np.arange(3.0))
        return [{"a": (1.0, 2.0, 3.0, 4.0)} for _run in runs]
    monkeypatch.setattr(pool, "measure", measure)
    ctx = SimpleNamespace(bench=object(), cell="x", started=0.0)
    nominal, files = common.nominal_grid(ctx, [1e-10, 2e-10], [1e-15])
    assert len(files) == 2
    os.chdir(tmp_path.parent)
    for path in files.values():
        assert Path(path).is_absolute() and Path(path).is_file(), path
