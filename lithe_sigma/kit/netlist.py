"""A cell's transistor netlist from the kit's SPICE, with one length parameter per device."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import sky130

SIZE = re.compile(r"^([-+0-9.eE]+)(u?)$")


@dataclass(frozen=True)
class Device:
    name: str            # kit instance name (X0)
    nets: tuple          # d g s b
    model: str           # without sky130_fd_pr__ (pfet_01v8_hvt)
    w: float             # um
    l: float             # um
    extra: tuple = ()    # other parameters as (key, text)

    @property
    def param(self) -> str:
        # Lower case with a prefix, because ngspice lowercases names and `ln` is a function.
        return "l_" + self.name.lower()

    @property
    def polarity(self) -> str:
        return "p" if self.model.startswith("pfet") else "n"


@dataclass
class CellNetlist:
    name: str                        # subcircuit name
    ports: tuple
    devices: list = field(default_factory=list)
    header: list = field(default_factory=list)   # comments above the subcircuit

    def lengths(self) -> dict:
        return {d.param: d.l for d in self.devices}

    def render(self, name: str | None = None, params: bool = False) -> str:
        """The subcircuit with l={l_<device>}, for a deck that defines every l_* parameter, or with
        `params` for instances that pass their own (the nominal lengths are the defaults)."""
        lines = [f"* {line}" for line in self.header]
        declared = " params: " + " ".join(f"{d.param}={d.l:.12g}" for d in self.devices) if params else ""
        lines.append(f".subckt {name or self.name} {' '.join(self.ports)}{declared}")
        for d in self.devices:
            extra = "".join(f" {k}={v}" for k, v in d.extra)
            lines.append(f"{d.name} {' '.join(d.nets)} sky130_fd_pr__{d.model} w={d.w:.6g} l={{{d.param}}}{extra}")
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"

    def render_fixed(self, name: str | None = None) -> str:
        """The subcircuit with each device's own length written in, as signoff reads a netlist."""
        lines = [f"* {line}" for line in self.header]
        lines.append(f".subckt {name or self.name} {' '.join(self.ports)}")
        for d in self.devices:
            extra = "".join(f" {k}={v}" for k, v in d.extra)
            lines.append(f"{d.name} {' '.join(d.nets)} sky130_fd_pr__{d.model} w={d.w:.6g} l={d.l:.6g}{extra}")
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


def _size(text: str) -> float:
    # The kit writes 650000u under the models' `.option scale=1.0u`, so the number times 1e-6 is in um.
    m = SIZE.match(text)
    if not m:
        raise ValueError(f"cannot read size {text!r}")
    value = float(m.group(1))
    return value * 1e-6 if m.group(2) else value


def read_cell(cell: str, path: Path = sky130.CELL_SPICE) -> CellNetlist:
    """The kit's subcircuit of `cell` (short name like nand3_1 or the full name)."""
    full = cell if cell.startswith(sky130.CELL_PREFIX) else sky130.CELL_PREFIX + cell
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(full)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"no .subckt {full} in {path}")
    ports = tuple(m.group(1).split())
    devices = []
    for line in m.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"{full}: continuation lines are not read: {line!r}")
        words = line.split()
        if len(words) < 6 or not words[0][0] in "Xx":
            raise ValueError(f"{full}: cannot read device line {line!r}")
        name, nets, model = words[0], tuple(words[1:5]), words[5]
        if not model.startswith("sky130_fd_pr__"):
            raise ValueError(f"{full}: {name} is not a kit device: {model}")
        values = dict(w.split("=", 1) for w in words[6:])
        w, l = _size(values.pop("w")), _size(values.pop("l"))
        devices.append(Device(name, nets, model[len("sky130_fd_pr__"):], w, l, tuple(values.items())))
    if not devices:
        raise ValueError(f"{full} has no devices")
    return CellNetlist(full, ports, devices)
