# lithe-sigma

lithe-sigma writes Liberty Variation Format sigma tables (`ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`) for sky130_fd_sc_hd cells from its own ngspice
runs. Gate length is the variation source, as in *Modeling Process Variations Using a Compact Model*
(section 2): every device of the cell is lengthened together, L = L0 (1 + 0.04 z), and a written table
holds sigma_L |dT/d delta| at each index point. The slope dT/d delta comes from the point's one nominal
transient, with the cell's charge equations linearised along it and device tables of currents and
charges at L0, L0 + 2 % and L0 + 4 % (`lithe_sigma/surrogate/trajectory.py`). The paper's alpha-power
model is fitted and reported beside it, and never written.

Every table is judged against forward finite differences in ngspice at every index point that no fit
used. A table that misses 5 % or 0.2 ps, whichever is larger, is left out of the Liberty and listed in
`signoff/pending` with its measured error.

Built so far: nand3_1, flavour `std` (the kit's own netlist), corner tt_025C_1v80, written as a first-order
sigma. The early and late tables of the current architecture and everything else not built stand as
`todo:` rows in `signoff/pending`. The figures of the last committed run are in
`reports/nand3_1-std-tt.md`, and `doc/design_review.rst` maps each design-review finding to the test or
run that covers it.

## Commands

    make main    # set-up, then characterise the default sample (nand3_1, std, tt) and run the sigma gate
    make test    # set-up, then the unit tests

Both create a venv in `.venv` if it is missing, install `requirements.txt` into it, and run the package
from the checkout with its root on `PYTHONPATH`. CI is `.ci/run`. `make main` runs:

    python3 -m lithe_sigma run                           # nand3_1, std, tt_025C_1v80
    python3 -m lithe_sigma check                         # every cell with results for std at tt

`run` takes `--cell` once per cell (`--cell nand3_1 --cell nor3_1`), `--flavour` and `--corner`. The
Liberty of a flavour and corner, `build/lib/lithe_hd_<flavour>__<corner>.lib`, is written from every cell
whose results stand in `build/results/`, so a run of one cell keeps the cells characterised before it.
`run` prints each stage, with points done of the total and the elapsed time, on stderr. Bad input
(an unknown cell, flavour or corner, a wrong `PDK_ROOT`, a garbled kit Liberty) ends in one line on
stderr and exit status 2, with nothing written.

| machine | `make main` from an empty `build/` | CPU time | all of `.ci/run` | commit |
|---|---|---|---|---|
| 8 cores, 8 workers | 516 s | 1851 s | 1028 s | f7883de |
| 2 cores (`taskset -c 0,1`), 2 workers | 1016 s | 1862 s | 1712 s | 2418a4d |

Those times are the make-main and total wall times of `.ci/run` in a fresh clone with an empty HOME, so
the model cache was empty too. The two commits differ in `signoff/pending` only.
The pool runs one ngspice process a worker, min(cores, free memory / 725 MB) workers, and
`LITHE_WORKERS=N` caps it. Each worker runs in its own folder under `build/run/`.

A stage's result is cached under `build/cache/` by the hash of its inputs and its own source files, so a
second `make main` reads it. The run-time model library (the kit's cards of the devices in use, the
shortest bins lowered) is cached under `~/.cache/lithe-sigma/models/`, or `$LITHE_CACHE` or
`$XDG_CACHE_HOME/lithe-sigma` where set. It is keyed by its content, so another HOME rebuilds that file
and reads every stage from `build/cache/`.

A rendered deck runs on its own: `ngspice -b deck.sp` on a deck written by `ArcsBench.deck(slew, load)`
measures that point as the flow does.

## Sign-off

    signoff run signoff/hd-std.toml

`signoff` is a tool the project needs, and it is the project's sign-off. It reads the written Liberty,
simulates the cell again in ngspice, and judges logic, nominal delay and slew, the kit median, the
committed sample and the planted faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failure is listed in `signoff/pending`, which is not a sign-off.
`python3 -m lithe_sigma.pending check signoff/pending` fails if an accuracy gate stands on that list, a
row is garbled, or a part of the specification is neither built nor listed.

## Tools

ngspice 45, OpenSTA, Yosys, signoff and the kit come with the machine image. Debian's packages do not
have these versions, so CI only checks that they are there. CI installs `patch` and `make` with apt-get if
they are missing.

| tool | how the project starts it |
|---|---|
| ngspice 45 | `libngspice.so` through `ctypes`, one circuit per process (`lithe_sigma/spice/ngspice.py`) |
| OpenSTA | `sta -no_init -no_splash -exit script.tcl` |
| Yosys | `yosys -p '...'` |
| signoff | `signoff run signoff/hd-std.toml` |
| patch | signoff applies each `[[fault]]` patch with `patch -p1` |
| sky130A | the kit in `$PDK_ROOT` (device models `libs.tech/combined/sky130.lib.spice`, sky130_fd_sc_hd's SPICE and Liberty) |

## Outputs

| where | what |
|---|---|
| `build/lib/` | the written Liberty, one per flavour and corner |
| `build/results/` | each cell's figures, `<cell>-<flavour>-<corner>.json` (fits, floors, anchors, finite-difference references, verdicts, CPU time, the commit the run started from, the cell's Liberty group) |
| `build/cache/` | stage results keyed by the hash of their inputs and source files |
| `reports/` | short committed reports (`python3 -m lithe_sigma report`) |
| `libs/samples/` | the committed Liberty sample, which signoff compares with the fresh build |
| `studies/` | scripts that made figures quoted in comments and reports, each writing the command and commit it ran at (`reports/pin-capacitance.md` is one) |

## Python packages

| package | why |
|---|---|
| numpy | tables, vectors read from ngspice, the trajectory surrogate's linear solve |
| scipy | cubic-spline interpolation of the device tables (`scipy.ndimage`); bounded least squares for the start values of the V_t(L) fit; lmfit is built on it |
| lmfit | the device fits (K, alpha, V_t(L)) and the anchors' structural constants |
| liberty-parser (import `liberty`) | reading the kit's Liberty header and index grids, and the written Liberty back for the sigma gate |
| pytest | the tests |

Python 3.11 or later.
