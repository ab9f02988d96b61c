"""Bad input to `lithe-sigma run`: one line on stderr naming what is wrong and what is expected, exit 2,
and nothing written under the build folder."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def run(tmp_path, args, **env_changes):
    env = dict(os.environ, PYTHONPATH=str(ROOT), LITHE_BUILD=str(tmp_path / "build"), HOME=str(tmp_path / "home"))
    env.update(env_changes)
    done = subprocess.run([sys.executable, "-m", "lithe_sigma", *args], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=300)
    return done


def one_line_exit_2(done, *words):
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert done.returncode == 2, done.stderr[-2000:]
    assert len(lines) == 1, done.stderr[-2000:]
    assert "Traceback" not in done.stderr
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def nothing_written(tmp_path):
    build = tmp_path / "build"
    assert not (build / "lib").exists() and not (build / "results").exists()


@pytest.mark.parametrize("args,words", [
    (["run", "--cell", "nand9_7"], ["unknown cell 'nand9_7'", "nand3_1"]),
    (["run", "--cell", "sky130_fd_sc_hd__nand3_1"], ["unknown cell", "short name"]),
    (["run", "--cell", "nand3_1", "--cell", "nand9_7"], ["unknown cell 'nand9_7'"]),
    (["run", "--corner", "tt_027C_1v80"], ["unknown corner 'tt_027C_1v80'", "tt_025C_1v80"]),
    (["run", "--flavour", "hvt"], ["unknown flavour 'hvt'", "std, rvt, lvt"]),
    (["run", "--flavour", "rvt"], ["not built yet", "todo:flavour-rvt"]),
    (["run", "--cell", "dfrtp_4"], ["dfrtp_4", "combinational"]),
])
def test_unknown_cell_corner_or_flavour(tmp_path, args, words):
    one_line_exit_2(run(tmp_path, args), *words)
    nothing_written(tmp_path)


def test_an_empty_pdk_root(tmp_path):
    one_line_exit_2(run(tmp_path, ["run"], PDK_ROOT=""), "PDK_ROOT", "empty")
    nothing_written(tmp_path)


def test_a_pdk_root_without_the_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    line = one_line_exit_2(run(tmp_path, ["run"], PDK_ROOT=str(tmp_path / "nokit")), "PDK_ROOT", "is wrong", "sky130A")
    assert "Liberty" not in line.split("is wrong")[0]
    nothing_written(tmp_path)


def test_a_garbled_kit_header(tmp_path):
    """A kit tree whose tt Liberty lost its header's units: the rest links to the real kit."""
    fake = tmp_path / "pdk" / "sky130A"
    (fake / "libs.tech").mkdir(parents=True)
    (fake / "libs.tech" / "combined").symlink_to(KIT / "libs.tech" / "combined")
    cells = fake / "libs.ref" / "sky130_fd_sc_hd"
    (cells / "lib").mkdir(parents=True)
    (cells / "spice").symlink_to(KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice")
    name = "sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = (KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name).read_text()
    assert "time_unit" in text
    (cells / "lib" / name).write_text(text.replace("time_unit", "tiem_unit", 1))
    one_line_exit_2(run(tmp_path, ["run"], PDK_ROOT=str(tmp_path / "pdk")), "kit's Liberty", "time_unit")
    nothing_written(tmp_path)


def test_check_without_results(tmp_path):
    one_line_exit_2(run(tmp_path, ["check"]), "no results")
