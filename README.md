# lithe-sigma

lithe-sigma writes Liberty Variation Format sigma tables (`ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`) for sky130_fd_sc_hd cells from its own ngspice
runs, on the compact model of *Modeling Process Variations Using a Compact Model* (gate length as the
variation source, sigma_T = sigma_L |dT/dL|, section 2). A sigma table is the standard deviation of the
delay or slew when every device of the cell is lengthened together (sigma_L = 4 % of each drawn length).
dT/dL comes from each index point's one nominal transient: the cell's charge equations are linearised
along that transient, with device tables (currents and charges at L0, L0 + 2 % and L0 + 4 %, and the
small-signal capacitances) of each device in the cell (`lithe_sigma/surrogate/trajectory.py`). The
alpha-power surrogate of the architecture (section 4.3, with anchor-fitted constants) is computed and
reported beside it. Every table is judged against forward finite differences in ngspice at every index
point that no fit used; a table that misses (5 % or 0.2 ps, whichever is larger) is left out of the
Liberty and listed in `signoff/pending` with its measured error.

Built so far: nand3_1, flavour `std` (the kit's own netlist), corner tt_025C_1v80. The figures of the
last committed run are in `reports/nand3_1-std-tt.md`. What is not built yet is listed as `todo:` rows in
`signoff/pending`; `docs/review.md` maps the design review's findings to the tests and runs that handle
them, and `doc/design_review.rst` the cases of the second review.

## Commands

    make main    # set-up, then characterise the sample and run the sigma gate on what was written
    make test    # set-up, then the unit tests (python -m pytest -q)

Both create a venv in `.venv` if it is missing and install `requirements.txt` into it; the package runs
from the checkout (its root is on `PYTHONPATH`). `make main` runs `python3 -m lithe_sigma run` (nand3_1,
std, tt_025C_1v80) and `python3 -m lithe_sigma check`. CI is `.ci/run`.

## Sign-off

    signoff run signoff/hd-std.toml

`signoff` is the project's sign-off: it reads the written Liberty, simulates the cell again in ngspice
and judges logic, nominal delay and slew, the kit median and the planted faults. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`; that is
not a sign-off. `python3 -m lithe_sigma.pending check signoff/pending` fails if an accuracy gate stands
on that list.

## Tools

ngspice 45, OpenSTA, Yosys, signoff and the kit come with the machine image: Debian's packages do not
have these versions, so they cannot be installed from them, and CI only checks that they are there.
CI installs `patch` (and `make`) with apt-get if missing.

| tool | how the project starts it |
|---|---|
| ngspice 45 | `libngspice.so` (`/usr/local/lib`) through `ctypes`, one circuit per process (`lithe_sigma/spice/ngspice.py`) |
| OpenSTA | `sta -no_init -no_splash -exit script.tcl` |
| Yosys | `yosys -p '...'` |
| signoff | `signoff run signoff/hd-std.toml` |
| patch | signoff applies each `[[fault]]` patch with `patch -p1` |
| sky130A | the kit in `$PDK_ROOT` (device models `libs.tech/combined/sky130.lib.spice`, sky130_fd_sc_hd's SPICE and Liberty) |

## Outputs

| where | what |
|---|---|
| `build/lib/` | the written Liberty, `lithe_hd_<flavour>__<corner>.lib` |
| `build/results/` | each run's figures, `<cell>-<flavour>-<corner>.json` (fits, floors, anchors, finite-difference references, verdicts, CPU time) |
| `build/cache/` | stage results keyed by the hash of their inputs and source files |
| `reports/` | short committed reports (`python3 -m lithe_sigma report`) |
| `libs/samples/` | the committed Liberty sample, which signoff compares with the fresh build |

## Python packages

| package | why |
|---|---|
| numpy | tables, vectors read from ngspice, Gauss–Hermite quadrature of the alpha-power surrogate's sigma, the trajectory surrogate's linear solve |
| scipy | cubic-spline interpolation of the device tables (`scipy.ndimage`) and of the nominal waveforms (`PchipInterpolator`); bounded linear least squares for the start values of the V_t(L) fit; lmfit is built on it |
| lmfit | the device fits (K, α, V_t(L)) and the anchors' structural constants |
| liberty-parser (import `liberty`) | reading the kit's Liberty header and index grids, and the written Liberty back for the sigma gate |
| pytest | the tests |

Python 3.11 or later.
