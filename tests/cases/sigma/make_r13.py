"""Writes r13_between_points.json: the first landing's failure between index points (B rise transition at
1278 ps, 85.6 fF) with the first landing's table and the direct reference at the log-midpoint of the grid cell
that holds the point, taken from a results file of `python3 -m lithe_sigma run`.

    python3 tests/cases/sigma/make_r13.py build/results/nand3_1-std-tt_025C_1v80.json "<run that made it>"
"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

FIRST_LANDING = "3f0772f"
SAMPLE = "libs/samples/lithe_hd_std__tt_025C_1v80.lib"
POINT = (1278e-12, 85.6e-15)
ARC, PIN, KIND = "b_rise_a1c1", "B", "ocv_sigma_rise_transition"


def first_landing_table() -> dict:
    text = subprocess.run(["git", "show", f"{FIRST_LANDING}:{SAMPLE}"], capture_output=True, text=True, check=True).stdout
    lib = parse_liberty(text)
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') != PIN:
                    continue
                for group in timing.get_groups(KIND):
                    return {"index_1_ns": np.asarray(group.get_array("index_1"), float).ravel().tolist(),
                            "index_2_pf": np.asarray(group.get_array("index_2"), float).ravel().tolist(),
                            "values_ns": np.asarray(group.get_array("values"), float).tolist()}
    raise SystemExit(f"{SAMPLE} at {FIRST_LANDING} holds no {KIND} of pin {PIN}")


def main(results: str, run: str):
    summary = json.loads(Path(results).read_text())
    i1, i2 = summary["index_1_s"], summary["index_2_f"]
    a = max(k for k in range(len(i1) - 1) if i1[k] < POINT[0])
    b = max(k for k in range(len(i2) - 1) if i2[k] < POINT[1])
    mid = (float(np.sqrt(i1[a] * i1[a + 1])), float(np.sqrt(i2[b] * i2[b + 1])))
    refs = {}
    for r in summary["references"]:
        if r["arc"] == ARC and r["kind"].startswith(KIND + ".") and not r["on_grid"] \
                and abs(r["slew_s"] / mid[0] - 1) < 1e-9 and abs(r["load_f"] / mid[1] - 1) < 1e-9:
            refs[r["kind"].split(".")[1]] = r["sigma_reference_s"]
    if set(refs) != {"early", "late"}:
        raise SystemExit(f"{results} holds no direct reference of {ARC} {KIND} at {mid}")
    case = {"what": "design review R13: the first landing's B rise-transition sigma, +69 % (+2.36 ps) against "
                    "a direct run at 1278 ps, 85.6 fF, between index points",
            "point_s_f": list(POINT), "arc": ARC, "pin": PIN, "kind": KIND,
            "first_landing": {"commit": FIRST_LANDING, **first_landing_table()},
            "cell_midpoint_s_f": list(mid), "cell_index_1_s": [i1[a], i1[a + 1]], "cell_index_2_f": [i2[b], i2[b + 1]],
            "direct_reference_s": refs, "made_by": run,
            "expected": "the first landing's table misses the 5 % / 0.2 ps gate against the direct reference "
                        "at the cell's log-midpoint, so the between-point test fails it"}
    out = Path(__file__).with_name("r13_between_points.json")
    out.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
