import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lithe_sigma import cli, pending

ROOT = Path(__file__).resolve().parents[1]
ITEM = "sky130_fd_sc_hd__nand3_1/tt_025C_1v80"
MISS = cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.late", "std", "tt_025C_1v80")
FIGURE = "worst +32.5 % (12.570 ps against 9.483 ps), left out of the Liberty"

CLEAN = f"""# open items
todo:flavour-rvt  flavour netlists, fits, Liberty and signoff/hd-rvt.toml not built yet
todo:sta-chains  OpenSTA timing whole chains is not built yet

hd-std:liberty:{ITEM}/present  tool: the row stands for a signoff defect seen here
hd-std:arcs:{ITEM}/capacitance/A  capacitance is judged by the project's own bound
{MISS}  {FIGURE}
"""


@pytest.fixture
def project(tmp_path):
    """A copy of the project's signoff folder, its fault patch and the paths of the parts built so far."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    for name in ("hd-std.toml", "lvf.limits.toml", "pending"):
        shutil.copy(ROOT / "signoff" / name, folder / name)
    patch = tmp_path / "tests" / "faults" / "std_l_doubled.patch"
    patch.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "faults" / "std_l_doubled.patch", patch)
    for paths in pending.PARTS.values():
        for name in paths:
            if (ROOT / name).is_dir():
                (tmp_path / name).mkdir(parents=True, exist_ok=True)
            elif (ROOT / name).is_file():
                (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
                (tmp_path / name).touch()
    return folder / "pending"


def edit(path, drop=(), add=""):
    lines = [line for line in path.read_text().splitlines() if line.split(maxsplit=1)[:1] not in ([d] for d in drop)]
    path.write_text("\n".join(lines) + "\n" + add)
    return path


def judged(path, capsys):
    code = pending.check(path)
    return code, capsys.readouterr().out


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# project list

def test_project_list_passes():
    assert pending.check(ROOT / "signoff" / "pending") == 0


def test_copy_passes(project, capsys):
    code, out = judged(project, capsys)
    assert code == 0, out
    # nand3_1 std tt and the l-doubled-std fault, and each part whose file exists
    built = 2 + sum(any((ROOT / name).exists() for name in paths) for paths in pending.PARTS.values())
    total = len(pending.required())
    assert f"0 kit, 0 signoff); {total} parts, {built} built, {total - built} listed; 0 offending" in out


def test_signoff_checks_are_signoffs_own():
    assert shutil.which("signoff"), "signoff is not on PATH, so its checks can't be compared"
    text = subprocess.run(["signoff", "help", "checks"], capture_output=True, text=True, check=True).stdout
    listed, kind = {}, None
    for line in text.splitlines():
        if re.fullmatch(r"[a-z]+:", line):
            kind = line[:-1]
            listed[kind] = []
        elif kind and re.match(r"\s+[a-z]+\s+\(", line):
            listed[kind].append(line.split()[0])
    assert {k: tuple(v) for k, v in listed.items()} == pending.CHECKS


# garbled rows

@pytest.mark.parametrize("line", [
    "tdo:release  the release set is not built",
    "todo:release",
    "todo:release   ",
    "todo: release the release set is not built",
    "todo:release  not built",
    "  todo:release  an indented row here",
    "todo  release the release set is not built",
    "todo:release\u00a0set  is not built yet",
    "hd-std:liberties  the check is misspelt here",
])
def test_garbled_line_fails(project, line):
    with pytest.raises(pending.PendingError):
        pending.parse(project.read_text() + line + "\n")
    assert pending.check(edit(project, add=line + "\n")) == 1


def test_three_word_reason_passes():
    assert pending.parse("todo:flavour-lvt  not built yet\n")[0].reason == "not built yet"


def test_duplicate_key_fails(project):
    assert pending.check(edit(project, add="todo:flavour-rvt  listed a second time\n")) == 1


def test_key_and_reason_run_together_fail(project, capsys):
    inv = "todo:cell-inv_1not characterised yet, inv_1 joins every library"
    code, out = judged(edit(project, drop=["todo:cell-inv_1"], add=inv + "\n"), capsys)
    assert code == 1 and "todo:cell-inv_1not names no known part" in out
    assert "inv_1 std tt_025C_1v80 is neither built" in out
    code, out = judged(edit(project, add=f"{MISS}worst +32.5 % (12.570 ps against 9.483 ps)\n"), capsys)
    assert code == 1 and "is no corner" in out


@pytest.mark.parametrize("key", ["todo:montecarl", "todo:cell-nor3_1", "todo:flavour-hvt",
                                 "todo:corner-tt_025C_1v8", "todo:fault-l-doubled", "todo:corner/ss_100C_1v60"])
def test_todo_naming_no_known_part_fails(project, capsys, key):
    code, out = judged(edit(project, add=f"{key}  a part not built yet\n"), capsys)
    assert code == 1 and "names no known part" in out


def test_missing_file_fails(tmp_path, capsys):
    assert pending.check(tmp_path / "absent") == 1
    assert "no such file" in capsys.readouterr().out
    assert pending.list_rows(tmp_path / "absent") == 1


def test_not_text_fails(project):
    project.write_bytes(project.read_bytes() + b"todo:release  not built \xff yet\n")
    assert pending.check(project) == 1


def test_list_without_configurations_fails(tmp_path, capsys):
    code, out = judged(write(tmp_path, CLEAN), capsys)
    assert code == 1 and "no signoff configuration beside the list" in out


def test_garbled_configuration_fails(project, capsys):
    (project.parent / "hd-std.toml").write_text('name = "hd-std\n')
    code, out = judged(project, capsys)
    assert code == 1 and "can't be read as TOML" in out


# signoff rows

@pytest.mark.parametrize("key,ok", [
    (f"hd-std:liberty:{ITEM}/present", True),
    (f"hd-std:arcs:{ITEM}/capacitance/A", True),
    ("hd-*:rebuilt", True),
    ("lvf-extra:faults", True),
    ("extra:spec:nand3_1", True),
    ("hd-rvt:liberty", False),
    ("xx-*:liberty", False),
    ("lvf.limits:liberty", False),
    ("hd-std:drc", False),
    ("bare:liberty", False),
])
def test_signoff_row_names_a_configuration_and_its_check(project, capsys, key, ok):
    (project.parent / "extra.toml").write_text('include = "signoff/lvf.limits.toml"\nname = "lvf-extra"\n')
    (project.parent / "bare.toml").write_text('name = "bare"\n')
    code, out = judged(edit(project, add=f"{key}  tool: a signoff defect seen here\n"), capsys)
    assert code == (0 if ok else 1), out


# parts neither built nor listed, and parts built but listed

@pytest.mark.parametrize("row,missing", [
    ("todo:cell-inv_1", ["inv_1 std tt_025C_1v80"]),
    ("todo:window", ["window"]),
    ("todo:fault-dvt-sign", ["fault dvt-sign"]),
    ("todo:flavour-rvt", ["nand3_1 rvt tt_025C_1v80", "fault l-doubled-rvt"]),
    ("todo:corner-ss_100C_1v60", ["nand3_1 std ss_100C_1v60"]),
    ("todo:sdf", ["sdf"]),
])
def test_part_neither_built_nor_listed_fails(project, capsys, row, missing):
    code, out = judged(edit(project, drop=[row]), capsys)
    assert code == 1
    failed = [line for line in out.splitlines() if line.startswith("pending: FAIL: ") and "neither built" in line]
    assert [line.split(": ", 2)[2].split(" is neither built")[0] for line in failed] == missing
    assert f"; {len(missing)} offending" in out


def test_fault_without_its_patch_must_be_listed(project, capsys):
    (project.parent.parent / "tests" / "faults" / "std_l_doubled.patch").unlink()
    code, out = judged(project, capsys)
    assert code == 1 and "fault l-doubled-std is neither built" in out
    assert pending.check(edit(project, add="todo:fault-l-doubled-std  the patch is not written yet\n")) == 0


def test_built_part_listed_fails(project, capsys):
    code, out = judged(edit(project, add="todo:liberty  the Liberty writer is not built\n"), capsys)
    assert code == 1 and "liberty is built (lithe_sigma/liberty/write.py), so the row must go" in out
    edit(project, drop=["todo:liberty"])
    code, out = judged(edit(project, add="todo:fault-l-doubled-std  the patch is not written yet\n"), capsys)
    assert code == 1 and "l-doubled-std is built (tests/faults/std_l_doubled.patch)" in out
    edit(project, drop=["todo:fault-l-doubled-std"])
    window = project.parent.parent / "lithe_sigma" / "report" / "window.py"
    window.parent.mkdir(parents=True, exist_ok=True)
    window.touch()
    code, out = judged(project, capsys)
    assert code == 1 and "window is built" in out
    assert pending.check(edit(project, drop=["todo:window"])) == 0


def test_partly_built_row_stands_and_wholly_built_row_fails(project, capsys):
    assert pending.check(edit(project, add="todo:cell-nand3_1  other flavours and corners not built\n")) == 0
    edit(project, drop=["todo:cell-nand3_1"])
    config = project.parent / "hd-std.toml"
    cells = ", ".join(f'"sky130_fd_sc_hd__{c}"' for c in pending.CELLS)
    text = config.read_text().replace('cells = ["sky130_fd_sc_hd__nand3_1"]', f"cells = [{cells}]")
    for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
        text += f'\n[[corner]]\nname = "{corner}"\nlib = ["build/lib/lithe_hd_std__{corner}.lib"]\n'
    config.write_text(text)
    assert pending.check(project) == 0
    code, out = judged(edit(project, add="todo:flavour-std  a row for a flavour that is built\n"), capsys)
    assert code == 1 and "flavour-std is built (hd-std.toml, tests/faults/std_l_doubled.patch)" in out


# miss rows

@pytest.mark.parametrize("key,ok", [
    (MISS, True),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.early", "std", "tt_025C_1v80"), True),
    (cli.miss_key("nor3_1", "C", "ocv_sigma_fall_transition.early", "lvt", "ff_n40C_1v95"), True),
    (cli.miss_key("nand4_1", "D", "ocv_sigma_rise_transition.late", "rvt", "ss_100C_1v60"), True),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.late", "std", "tt_025C_1v8"), False),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.late", "hvt", "tt_025C_1v80"), False),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rse.late", "std", "tt_025C_1v80"), False),
    (cli.miss_key("nand9_1", "A", "ocv_sigma_cell_rise.late", "std", "tt_025C_1v80"), False),
    (cli.miss_key("nand3_1", "D", "ocv_sigma_cell_rise.late", "std", "tt_025C_1v80"), False),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise", "std", "tt_025C_1v80"), False),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.early_and_late", "std", "tt_025C_1v80"), False),
    (cli.miss_key("nand3_1", "A", "ocv_sigma_cell_rise.Late", "std", "tt_025C_1v80"), False),
    ("miss:nand3_1/ocv_sigma_cell_rise.late/std/tt_025C_1v80", False),
    ("miss:nand3_1/A.ocv_sigma_cell_rise.late/std", False),
])
def test_miss_row_names_known_parts(project, key, ok):
    # the list may hold the same key already, as a miss of the last run
    assert pending.check(edit(project, drop=[key], add=f"{key}  {FIGURE}\n")) == (0 if ok else 1)


@pytest.mark.parametrize("reason,ok", [
    ("left out of the Liberty, worst error large", False),
    ("left out of the Liberty, 71 of 116 points miss", False),
    ("left out of the Liberty, worst +5.1 %", True),
    ("left out of the Liberty, worst 0.21 ps off", True),
])
def test_miss_row_needs_a_figure(project, reason, ok):
    assert pending.check(edit(project, add=f"{MISS}  {reason}\n")) == (0 if ok else 1)


@pytest.mark.parametrize("key,reason,ok", [
    ("miss:budget/solve", "measured 0.82 nominal transients a point against 0.5", False),
    ("miss:budget/solve", "measured 0.82 nominal transients a point against 0.5 (82 % of one)", True),
    ("miss:budget/judged-point", "5.1 nominal transients a point, 1.02 ps", True),
    ("miss:budget/sensitivity", "82 % of a nominal transient", False),
    ("miss:budget/", "82 % of a nominal transient", False),
    ("miss:budget/Solve", "82 % of a nominal transient", False),
])
def test_budget_miss_row_names_a_budget_and_a_figure(project, key, reason, ok):
    # the list may hold the same key already, as a budget the last run missed
    assert pending.check(edit(project, drop=[key], add=f"{key}  {reason}\n")) == (0 if ok else 1)


def test_miss_rows_as_the_command_writes_them_pass(project):
    assert cli.MISS_HEADER in project.read_text().splitlines()
    assert pending.check(edit(project, add=f"{MISS}  {FIGURE}\n")) == 0


def test_miss_row_without_the_kit_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(pending.sky130, "CELL_SPICE", project.parent / "absent.spice")
    code, out = judged(edit(project, add=f"{MISS}  {FIGURE}\n"), capsys)
    assert code == 1 and "is PDK_ROOT right?" in out


# accuracy gates and kit rows

GATES = [
    "hd-std:reference",
    "hd-std:reference:tt_025C_1v80/median",
    f"hd-std:arcs:{ITEM}/delay/A",
    f"hd-std:arcs:{ITEM}/slew/B",
    "hd-std:arcs",
    f"hd-std:arcs:{ITEM}/*",
    "gate:arcs",
    "hd-std:spec:sigma/nand3_1",
    "todo:nand3_1-sigma-gate",
    "todo:timed-paths-sta",
    "todo:chain-accuracy-16",
]

NEAR = [
    ("hd-std:rebuilt", True),
    ("hd-std:liberty:tt_025C_1v80/median", True),
    (f"hd-std:arcs:{ITEM}/capacitance/A", True),
    (f"hd-std:arcs:{ITEM}/energy/B", True),
    (f"hd-std:liberty:{ITEM}/*", True),
    ("todo:nand3_1-sigma-gat", False),
    ("todo:direct-reference", False),
    ("todo:sta-chains", False),
    ("todo:chains", False),
]


@pytest.mark.parametrize("key", GATES)
def test_accuracy_gate_fails(project, capsys, key):
    assert pending.gates(key), key
    code, out = judged(edit(project, add=f"{key}  a part not built yet\n"), capsys)
    assert code == 1 and "an accuracy gate stands on the list" in out


@pytest.mark.parametrize("key,add", NEAR)
def test_near_name_is_no_gate(project, capsys, key, add):
    assert not pending.gates(key), key
    if add:
        code, out = judged(edit(project, add=f"{key}  tool: a signoff defect seen here\n"), capsys)
        assert code == 0, out


@pytest.mark.parametrize("name", list(pending.PARTS) + [f"fault-{f}" for f in pending.FAULTS])
def test_no_known_part_is_a_gate(name):
    assert not pending.gates(f"todo:{name}")


def test_kit_row_is_refused(project, capsys):
    code, out = judged(edit(project, add="kit:pfet_01v8_hvt  floor 0.147 um, within three sigma\n"), capsys)
    assert code == 1 and "a kit limit is no pending row" in out


# commands

def test_offending_row_is_printed(project, capsys):
    code, out = judged(edit(project, add="hd-std:reference  kit median 27 % over\n"), capsys)
    assert code == 1 and "hd-std:reference  kit median 27 % over" in out and "1 offending" in out


def test_list_prints_rows(tmp_path, capsys):
    assert pending.list_rows(write(tmp_path, CLEAN)) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 5 and out[0].split()[:2] == ["todo", "todo:flavour-rvt"]
    assert [line.split()[0] for line in out] == ["todo", "todo", "signoff", "signoff", "miss"]


def test_command_line_exit_codes(project, tmp_path):
    def run(*args):
        return subprocess.run([sys.executable, "-m", "lithe_sigma.pending", *args], cwd=ROOT,
                              capture_output=True, text=True).returncode
    assert run("check", str(project)) == 0
    assert run("check", str(edit(project, add="tdo:release  the release set is not built\n"))) == 1
    assert run("check", str(tmp_path / "absent")) == 1
    assert run("judge") == 2
