"""signoff/pending: no accuracy gate stands on the list; a garbled or missing list fails."""
import subprocess
import sys
from pathlib import Path

import pytest

from lithe_sigma import pending

ROOT = Path(__file__).resolve().parents[1]
ITEM = "sky130_fd_sc_hd__nand3_1/tt_025C_1v80"
MISS = "miss:nand3_1/A.ocv_sigma_cell_rise/std/tt_025C_1v80"

CLEAN = f"""# open items
todo:flavour-rvt  flavour netlists, fits, Liberty and signoff/hd-rvt.toml not built yet
todo:sta-chains  OpenSTA timing whole chains is not built yet

hd-std:liberty:{ITEM}/present  tool: the row stands for a signoff defect seen here
hd-std:arcs:{ITEM}/capacitance/A  capacitance is judged by the project's own bound
{MISS}  worst +32.5 % (12.570 ps against 9.483 ps); left out of the Liberty
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# (a key that holds an accuracy gate open, a near key that does not)
GATES = [
    ("hd-std:reference", "hd-std:preference"),
    ("hd-std:reference:tt_025C_1v80/median", "hd-std:kit-reference:tt_025C_1v80/median"),
    (f"hd-std:arcs:{ITEM}/delay/A", f"hd-std:arcs:{ITEM}/capacitance/A"),
    (f"hd-std:arcs:{ITEM}/slew/B", f"hd-std:arcs:{ITEM}/energy/B"),
    ("hd-std:arcs", "hd-std:liberty"),
    (f"hd-std:arcs:{ITEM}/*", f"hd-std:liberty:{ITEM}/*"),
    ("gate:nand3_1", "todo:gate-level-netlist"),
    ("project:sigma-fd", MISS),
    ("todo:nand3_1-sigma-gate", "todo:nand3_1-sigma-gat"),
    ("todo:timed-paths-sta", "todo:sta-chains"),
    ("todo:chain-accuracy-16", "todo:chains"),
]


@pytest.mark.parametrize("key,near", GATES)
def test_accuracy_gate_fails_and_near_name_passes(tmp_path, key, near):
    reason = "worst +12.0 % measured here" if near.startswith("miss:") else "a part not built yet"
    assert pending.gates(key), key
    assert pending.check(write(tmp_path, f"{key}  a part not built yet\n")) == 1
    assert not pending.gates(near), near
    assert pending.check(write(tmp_path, f"{near}  {reason}\n")) == 0


def test_clean_list_passes(tmp_path, capsys):
    assert pending.check(write(tmp_path, CLEAN)) == 0
    assert "pass: 5 rows (2 todo, 1 miss, 0 kit, 2 signoff), 0 offending" in capsys.readouterr().out


def test_offending_row_is_printed(tmp_path, capsys):
    assert pending.check(write(tmp_path, CLEAN + "hd-std:reference  kit median 27 % over\n")) == 1
    out = capsys.readouterr().out
    assert "hd-std:reference  kit median 27 % over" in out and "1 offending" in out


@pytest.mark.parametrize("line", [
    "todo:flavour-lvt",                          # key only, no reason
    "todo:flavour-lvt   ",                       # key and trailing blanks
    "todo: flavour-lvt not built yet",           # a space after the colon
    "todo:flavour-lvt  not built",               # two words: one short of signoff's three
    "  todo:flavour-lvt  an indented row here",  # read by signoff as a row keyed 'todo:flavour-lvt'
    "todo  flavour-lvt not built yet",           # no colon
    "todo:flavour\u00a0lvt  not built yet",      # a no-break space inside the key
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(pending.PendingError):
        pending.parse(CLEAN + line + "\n")
    assert pending.check(write(tmp_path, CLEAN + line + "\n")) == 1


def test_three_word_reason_passes():
    assert pending.parse("todo:flavour-lvt  not built yet\n")[0].reason == "not built yet"


def test_duplicate_key_fails(tmp_path):
    assert pending.check(write(tmp_path, CLEAN + "todo:flavour-rvt  listed a second time\n")) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert pending.check(tmp_path / "absent") == 1
    assert "no such file" in capsys.readouterr().out
    assert pending.list_rows(tmp_path / "absent") == 1


def test_not_text_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"todo:flavour-rvt  not built \xff yet\n")
    assert pending.check(path) == 1


@pytest.mark.parametrize("reason,ok", [
    ("left out of the Liberty, worst error large", False),
    ("left out of the Liberty, 71 of 116 points miss", False),
    ("left out of the Liberty, worst +5.1 %", True),
    ("left out of the Liberty, worst 0.21 ps off", True),
])
def test_miss_row_needs_a_figure(tmp_path, reason, ok):
    assert pending.check(write(tmp_path, f"{MISS}  {reason}\n")) == (0 if ok else 1)


@pytest.mark.parametrize("key", [
    "miss:nand3_1/ocv_sigma_cell_rise/std/tt_025C_1v80",   # no pin
    "miss:nand3_1/A.ocv_sigma_cell_rise/std",               # no corner
])
def test_miss_key_shape(tmp_path, key):
    assert pending.check(write(tmp_path, f"{key}  worst +32.5 % measured\n")) == 1


def test_todo_key_shape(tmp_path):
    assert pending.check(write(tmp_path, "todo:corner/ss_100C_1v60  the ss corner is not built\n")) == 1
    assert pending.check(write(tmp_path, "todo:corner-ss_100C_1v60  the ss corner is not built\n")) == 0


def test_kit_row_is_refused(tmp_path):
    """Second design review, case 1: a kit limit would block every release; its floor goes to the report."""
    assert pending.check(write(tmp_path, "kit:pfet_01v8_hvt  floor within three sigma\n")) == 1
    assert pending.check(write(tmp_path, "kit:pfet_01v8_hvt  floor 0.147 um, within three sigma\n")) == 1
    assert pending.check(write(tmp_path, "todo:montecarlo  the Monte Carlo reference is not built yet\n")) == 0


def test_list_prints_rows(tmp_path, capsys):
    assert pending.list_rows(write(tmp_path, CLEAN)) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 5 and out[0].split()[:2] == ["todo", "todo:flavour-rvt"]


def test_command_line_exit_codes(tmp_path):
    def run(*args):
        return subprocess.run([sys.executable, "-m", "lithe_sigma.pending", *args], cwd=ROOT,
                              capture_output=True, text=True).returncode
    assert run("check", str(write(tmp_path, CLEAN))) == 0
    assert run("check", str(tmp_path / "absent")) == 1
    assert run("judge") == 2


def test_project_list_passes():
    assert pending.check(ROOT / "signoff" / "pending") == 0
