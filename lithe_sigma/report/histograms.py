from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.style import context

from ..check import MC_ABS_S, MC_PCT, SIGMA_ABS_S, SIGMA_PCT, allowed

PS, FF = 1e12, 1e15
CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TYPES = ("early", "late")
REFERENCES = {"direct": "the direct reference, on and between the grid points",
              "montecarlo": "the Monte Carlo at its check points"}
BOUNDS = {"direct": (SIGMA_PCT, SIGMA_ABS_S), "montecarlo": (MC_PCT, MC_ABS_S)}
BINS = 30
SIZE_IN = (18.0, 8.5)
DPI = 100


def _field(row, key, where: str):
    if key not in row:
        raise ValueError(f"histograms: {where} holds no {key}")
    return row[key]


def _number(row, key, where: str) -> float:
    value = _field(row, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"histograms: {key} of {where} is not a finite number ({value!r})")
    return float(value)


def table_class(kind, where: str) -> tuple:
    """(arc class, sigma type) of an ocv_sigma kind such as ocv_sigma_cell_rise.late."""
    if isinstance(kind, str) and kind.startswith("ocv_sigma_") and kind.count(".") == 1:
        arc_class, sigma_type = kind[len("ocv_sigma_"):].split(".")
        if arc_class in CLASSES and sigma_type in TYPES:
            return arc_class, sigma_type
    raise ValueError(f"histograms: {where} has kind {kind!r}, which is no ocv_sigma table of "
                     f"{', '.join(CLASSES)} with sigma type early or late")


def _relative(table: float, reference: float, key: str, where: str) -> float | None:
    if table < 0 or reference < 0:
        raise ValueError(f"histograms: {where} holds a negative sigma ({key} = {reference!r}, table {table!r})")
    return 100.0 * (table - reference) / reference if reference else None


def errors(summary: dict, reference: str) -> list:
    """One entry per compared value: class, type, pin, slew, load, written and the table's error in %, which
    is None where the reference is zero."""
    if reference == "direct":
        rows = _field(summary, "references", "the results")
        written = set()
        for i, entry in enumerate(_field(summary, "written", "the results")):
            if not (isinstance(entry, (list, tuple)) and len(entry) == 2 and all(isinstance(x, str) for x in entry)):
                raise ValueError(f"histograms: written[{i}] of the results is not [arc, kind] ({entry!r})")
            table_class(entry[1], f"written[{i}]")
            written.add(tuple(entry))
        table_key, reference_key, where = "sigma_surrogate_s", "sigma_reference_s", "references"
    elif reference == "montecarlo":
        montecarlo = _field(summary, "montecarlo", "the results")
        rows = _field(montecarlo, "rows", "montecarlo")
        table_key, reference_key, where = "table_s", "mc_s", "montecarlo.rows"
    else:
        raise ValueError(f"histograms: no reference {reference!r} ({', '.join(REFERENCES)})")
    if not rows:
        raise ValueError(f"histograms: {where} of the results is empty")

    out = []
    for i, row in enumerate(rows):
        at = f"{where}[{i}]"
        arc_class, sigma_type = table_class(_field(row, "kind", at), at)
        arc, pin = _field(row, "arc", at), _field(row, "related", at)
        if reference == "direct":
            is_written = (arc, row["kind"]) in written
        else:
            is_written = _field(row, "written", at)
            if not isinstance(is_written, bool):
                raise ValueError(f"histograms: written of {at} is not true or false ({is_written!r})")
        table, value = _number(row, table_key, at), _number(row, reference_key, at)
        out.append({"class": arc_class, "type": sigma_type, "arc": arc, "pin": pin,
                    "slew_s": _number(row, "slew_s", at), "load_f": _number(row, "load_f", at), "written": is_written,
                    "error_pct": _relative(table, value, reference_key, at), "error_ps": (table - value) * PS,
                    "share": abs(table - value) / allowed(value, *BOUNDS[reference])})
    return out


def classes(summary: dict, reference: str) -> dict:
    """{(sigma type, arc class): {written, left_out, zero_reference, worst}} where worst is the written entry that
    uses most of its gate's bound (5 % or 0.2 ps against the direct reference, 10 % or 0.5 ps against the Monte
    Carlo), or None when no written table of that class and type was compared. An entry whose reference is
    zero has no relative error and is only counted."""
    out = {(t, c): {"written": [], "left_out": [], "zero_reference": [], "worst": None} for t in TYPES for c in CLASSES}
    for entry in errors(summary, reference):
        panel = out[(entry["type"], entry["class"])]
        if entry["error_pct"] is None:
            panel["zero_reference"].append(entry)
        else:
            panel["written" if entry["written"] else "left_out"].append(entry)
    for panel in out.values():
        if panel["written"]:
            panel["worst"] = max(panel["written"], key=lambda e: e["share"])
    return out


def _title(arc_class: str, sigma_type: str, panel: dict) -> str:
    worst, zero = panel["worst"], len(panel["zero_reference"])
    if worst is None:
        title = f"{arc_class} {sigma_type}\nno written table"
    else:
        count = len(panel["written"])
        title = (f"{arc_class} {sigma_type}, {count} error{'' if count == 1 else 's'} of written tables\n"
                 f"worst {worst['error_pct']:+.1f} % ({worst['error_ps']:+.3f} ps, {worst['share']:.2f} of the bound) "
                 f"at {worst['slew_s'] * PS:.1f} ps / {worst['load_f'] * FF:.2f} fF, pin {worst['pin']}")
    if zero:
        title += f"\n{zero} with a zero reference, not drawn"
    return title


def _figure(summary: dict, reference: str, panels: dict) -> Figure:
    commit = _field(_field(summary, "source", "the results"), "commit", "source")
    run = (f"{_field(summary, 'cell', 'the results')} ({_field(summary, 'flavour', 'the results')}, "
           f"{_field(summary, 'corner', 'the results')}), run at commit {str(commit)[:7]}")

    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(TYPES), len(CLASSES), squeeze=False)
    for row, sigma_type in enumerate(TYPES):
        for column, arc_class in enumerate(CLASSES):
            ax, panel = axes[row][column], panels[(sigma_type, arc_class)]
            written = [e["error_pct"] for e in panel["written"]]
            left_out = [e["error_pct"] for e in panel["left_out"]]
            if written or left_out:
                low, high = min(written + left_out + [0.0]), max(written + left_out + [0.0])
                edges = np.linspace(low, high, BINS + 1) if high > low else np.linspace(-1.0, 1.0, BINS + 1)
                ax.hist([written, left_out], bins=edges, color=["#1f4e79", "#a9c4de"],
                        label=[f"written tables, {len(written)}", f"tables left out, {len(left_out)}"])
                ax.legend(fontsize=8, loc="upper right")
            else:
                ax.text(0.5, 0.5, "nothing compared", ha="center", va="center", transform=ax.transAxes)
            ax.axvline(0.0, color="black", linewidth=0.6)
            ax.set_title(_title(arc_class, sigma_type, panel), fontsize=9)
            ax.set_xlabel("table error %", fontsize=8)
            ax.set_ylabel("count", fontsize=8)
            ax.tick_params(labelsize=8)
    figure.suptitle(f"{run}: sigma tables against {REFERENCES[reference]}", fontsize=11)
    figure.tight_layout()
    return figure


def write(summary: dict, out_stem: Path) -> list:
    """<stem>-direct.png and <stem>-montecarlo.png, both drawn before either is written."""
    out_stem = Path(out_stem)
    panels = {reference: classes(summary, reference) for reference in REFERENCES}
    with context("default"):
        figures = {reference: _figure(summary, reference, panels[reference]) for reference in REFERENCES}
        paths = []
        for reference, figure in figures.items():
            path = out_stem.parent / f"{out_stem.name}-{reference}.png"
            path.parent.mkdir(parents=True, exist_ok=True)
            # leave out the Software entry, which carries matplotlib's version, so a rerun writes the same bytes
            figure.savefig(path, format="png", dpi=DPI, metadata={"Software": None})
            paths.append(path)
    return paths
