"""Stage results cached by the hash of their inputs and of their own source files: computed once,
read after; a changed input or source recomputes."""
import json

import pytest

from lithe_sigma.spice import cache


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture
def source(tmp_path):
    path = tmp_path / "stage_source.py"
    path.write_text("def stage(x):\n    return 2 * x\n")
    return path


class Counter:
    def __init__(self, value):
        self.calls, self.value = 0, value

    def __call__(self):
        self.calls += 1
        return self.value


INPUTS = {"deck": "* deck\n.end\n", "runs": [[282.3e-12, 22.06e-15, {"l_x0": 0.153}]], "ngspice": "ngspice-45"}


def test_computes_once_and_reads_after(source, build):
    compute = Counter({"a_fall": [2.77e-10, 2.49e-10]})
    first = cache.cached("nominal", INPUTS, [source], compute)
    second = cache.cached("nominal", json.loads(json.dumps(INPUTS)), [source], compute)
    assert compute.calls == 1
    assert first == second == {"a_fall": [2.77e-10, 2.49e-10]}
    assert cache.lookup("nominal", INPUTS, [source]) == first
    (folder,) = (build / "cache" / "nominal").iterdir()
    assert {p.name for p in folder.iterdir()} == {"result.json", "inputs.json"}


def test_key_ignores_dict_order(source):
    reordered = dict(reversed(list(INPUTS.items())))
    assert cache.key("nominal", reordered, [source]) == cache.key("nominal", INPUTS, [source])
    compute = Counter([1.0])
    cache.cached("nominal", INPUTS, [source], compute)
    cache.cached("nominal", reordered, [source], compute)
    assert compute.calls == 1


@pytest.mark.parametrize("change", [
    lambda i: {**i, "deck": i["deck"].replace("deck", "deck2")},
    lambda i: {**i, "runs": [[282.3e-12, 22.06e-15, {"l_x0": 0.1530001}]]},
    lambda i: {**i, "ngspice": "ngspice-44"},
    lambda i: {k: v for k, v in i.items() if k != "ngspice"},
])
def test_a_changed_input_recomputes(source, change):
    compute = Counter([1.0])
    cache.cached("nominal", INPUTS, [source], compute)
    cache.cached("nominal", change(INPUTS), [source], compute)
    assert compute.calls == 2
    cache.cached("nominal", INPUTS, [source], compute)
    assert compute.calls == 2


def test_a_changed_stage_recomputes(source):
    compute = Counter([1.0])
    cache.cached("nominal", INPUTS, [source], compute)
    cache.cached("anchors", INPUTS, [source], compute)
    assert compute.calls == 2


def test_a_changed_source_file_recomputes(source):
    """A planted fault in the stage's own code (one byte) recomputes; putting it back reads again."""
    compute = Counter([1.0])
    cache.cached("nominal", INPUTS, [source], compute)
    original = source.read_text()
    source.write_text(original.replace("2 * x", "3 * x"))
    cache.cached("nominal", INPUTS, [source], compute)
    assert compute.calls == 2
    source.write_text(original)
    cache.cached("nominal", INPUTS, [source], compute)
    assert compute.calls == 2
    # a source added to the list is a different key too
    other = source.with_name("other_source.py")
    other.write_text("X = 1\n")
    cache.cached("nominal", INPUTS, [source, other], compute)
    assert compute.calls == 3


def test_a_module_is_keyed_by_its_file(source):
    from lithe_sigma.cell import bench
    assert cache.key("nominal", INPUTS, [bench]) == cache.key("nominal", INPUTS, [bench.__file__])
    assert cache.key("nominal", INPUTS, [bench]) != cache.key("nominal", INPUTS, [source])


def test_a_missing_source_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cache.cached("nominal", INPUTS, [tmp_path / "gone.py"], Counter([1.0]))


def test_a_raised_run_is_never_cached(source):
    def fails():
        raise RuntimeError("ngspice refused the run")
    with pytest.raises(RuntimeError):
        cache.cached("nominal", INPUTS, [source], fails)
    assert cache.lookup("nominal", INPUTS, [source]) is None
    compute = Counter([1.0])
    assert cache.cached("nominal", INPUTS, [source], compute) == [1.0]
    assert compute.calls == 1


def test_a_result_that_is_not_json_fails_and_is_not_stored(source):
    with pytest.raises(TypeError):
        cache.cached("nominal", INPUTS, [source], Counter({"x": object()}))
    assert cache.lookup("nominal", INPUTS, [source]) is None


def test_numpy_results_are_stored_as_lists(source):
    import numpy as np
    compute = Counter({"delay": np.array([[1.0, 2.0], [3.0, 4.0]]), "n": np.int64(3)})
    assert cache.cached("nominal", INPUTS, [source], compute) == {"delay": [[1.0, 2.0], [3.0, 4.0]], "n": 3}


def _bench_cache_key(common, ctx) -> str:
    return cache.key("nominal", {"bench": common._bench_key(ctx), "runs": []}, common.BENCH_SOURCES)


@pytest.fixture
def home(monkeypatch):
    for name in ("LITHE_CACHE", "XDG_CACHE_HOME"):
        monkeypatch.delenv(name, raising=False)

    def use(path):
        monkeypatch.setenv("HOME", str(path))
    return use


def test_the_same_inputs_under_another_home_read_the_cache(tmp_path, home):
    from lithe_sigma.stages import common
    home(tmp_path / "first")
    first = common.context("nand3_1")
    home(tmp_path / "second")
    second = common.context("nand3_1")
    assert first.models_path != second.models_path
    assert str(tmp_path / "second") in str(second.models_path)
    assert _bench_cache_key(common, first) == _bench_cache_key(common, second)
    assert common._kit_key(first) == common._kit_key(second)


def test_a_changed_deck_template_recomputes(tmp_path, monkeypatch):
    from lithe_sigma.cell import bench
    from lithe_sigma.stages import common
    ctx = common.context("nand3_1")
    before = _bench_cache_key(common, ctx)
    copy = tmp_path / "arcs.sp"
    copy.write_text(bench.DECK.read_text() + "* one more line\n")
    monkeypatch.setattr(bench, "DECK", copy)
    assert _bench_cache_key(common, ctx) != before


def test_every_deck_template_and_the_binding_are_sources():
    from lithe_sigma.spice import ngspice
    from lithe_sigma.stages import common
    assert cache.deck("arcs.sp") in common.BENCH_SOURCES and ngspice in common.BENCH_SOURCES
    with pytest.raises(FileNotFoundError):
        cache.deck("no_such_deck.sp")


def test_the_ngspice_key_is_the_library_own_version_string():
    from lithe_sigma.spice.ngspice import NgSpice
    from lithe_sigma.stages import common
    version = common._versions()["ngspice"]
    assert NgSpice.get().version.strip("* ") in version
    assert "Creation Date" in version and version != "ngspice-45"


def test_workers_start_with_one_thread_of_each_library():
    from lithe_sigma.spice import pool
    with pool.executor(1) as ex:
        seen = ex.submit(pool.call_task, _thread_settings).result()
    assert seen == {name: "1" for name in pool.THREAD_VARIABLES}


def _thread_settings():
    import os
    from lithe_sigma.spice import pool
    return {name: os.environ.get(name) for name in pool.THREAD_VARIABLES}
