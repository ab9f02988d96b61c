from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
MODEL_LIBRARY = COMBINED / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd"
CELL_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
FLAVOURS = ("std", "rvt", "lvt")


def cell_name(cell: str, flavour: str) -> str:
    """std keeps the kit's names; written flavours are renamed so that flavours load together."""
    return CELL_PREFIX + cell if flavour == "std" else f"lithe_hd_{flavour}__{cell}"


@dataclass(frozen=True)
class Corner:
    name: str          # the kit's Liberty corner name
    process: str       # section of sky130.lib.spice
    vdd: float
    temp: float

    @property
    def liberty(self) -> Path:
        return CELLS / "lib" / f"sky130_fd_sc_hd__{self.name}.lib"


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.6, 100.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]
