# lithe-sigma

lithe-sigma writes Liberty Variation Format sigma tables (`ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`) for sky130_fd_sc_hd cells from its own ngspice
runs. Gate length is the variation source, as in *Modeling Process Variations Using a Compact Model*
(section 2). Every device of the cell is lengthened together, L = L0 (1 + 0.04 z) with z ~ N(0, 1), and
for each arc and index point the delay or slew T(z) has 15.9, 50 and 84.1 % quantiles Q-, Q0 and Q+.
Each kind is written twice, `sigma_type : "late"` holding Q+ - Q0 and `sigma_type : "early"` holding
Q0 - Q-. OpenSTA takes the late table on max paths and the early one on min paths.

T is needed at the length nodes z = 0, +-0.5, +-1, +-1.5 and +-2. It comes from the point's one nominal
transient, whose waveforms are saved by net name. For each node the cell's charge equations are solved
for the shift of its nets from those waveforms, with device currents and charges read from tables at
every node and capacitances at L0 (`lithe_sigma/surrogate/trajectory.py`,
`lithe_sigma/surrogate/nonlinear.py`, `lithe_sigma/device/tables.py`). The solve takes one time point at
a time by Newton's method from the last point's solution, and stops once the output has crossed its
last threshold. Its table reads and Newton steps are compiled by numba (`lithe_sigma/surrogate/stepwise.py`),
and the spline coefficients it reads are written once beside each device table and mapped from disk by
every worker. The quantiles follow by
integrating a spline of T(z) over the normal distribution (`lithe_sigma/surrogate/quantiles.py`).
No length below a device's floor is simulated. A floor is the shortest drawn length at which the kit's
cards run with no Fatal and no warning outside a short accepted list (`lithe_sigma/device/floor.py`,
`lithe_sigma/spice/accepted.py`). The paper's alpha-power model is fitted and reported beside the
tables, and never written.

Every table is judged against a direct reference, transistor-level runs of every arc at z = -1 and +1
and, for the arcs where T turns, at every other node, with the quantiles taken the same way
(`lithe_sigma/cell/reference.py`). At each point one deck holds every arc at z = -1, 0 and +1, and a second
one the other nodes and z = 0 of the arcs that turn there, one DUT per arc and node with its own lengths.
T(z) is the nominal T(0) plus the deck's own T(z) - T(0), so the deck's step, which follows the output
edge (`NodesBench` in `lithe_sigma/cell/bench.py`), enters only through differences. The reference runs
at every index point and at every grid cell's log-midpoint, where the written table is interpolated
bilinearly as OpenSTA does, and the grid gains points where that interpolation misses half the bound.
A table that misses 5 % or 0.2 ps, whichever is larger, at any of those points is left out of the
Liberty and listed in `signoff/pending` with its measured error.

A fixed-seed Monte Carlo judges the written tables a second way (`lithe_sigma/cell/montecarlo.py`,
`lithe_sigma/sampling.py`). It draws 200 values of z, one in each of 200 equal-probability strata, in
shuffled order, with the seed taken from the cell, flavour and corner. Each sample is one deck with one DUT
per arc at three check points (the kit grid's centre, its slowest input into its lightest load and its
fastest input into its heaviest load), loaded once per worker and measured on every arc in one transient.
A draw below the cell's floor is never simulated. It is counted as censored, on the side to which T heads
there. Early and late come from the sample quantiles (Hazen's plotting positions), and 1000 resamples
within pairs of neighbouring strata give their 95 % interval. A written table must lie within 10 % or
0.5 ps of the Monte Carlo at every check point, or it is left out and listed like a miss of the direct
reference. One sample per run is rendered again as a deck of its own and run by `ngspice -b`, and must match.
`check` reads the written Liberty back and takes early and late again from the T per draw that the run
recorded, and it fails unless every written table was judged at every grid point, every midpoint and
every check point that the results name.

Built so far: nand3_1, flavour `std` (the kit's own netlist), corner tt_025C_1v80. Everything else not
built stands as `todo:` rows in `signoff/pending`. The figures of the last committed run are in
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

| machine | `make main` from an empty `build/` | CPU time of `.ci/run` | all of `.ci/run` | commit |
|---|---|---|---|---|
| 2 cores (`taskset -c 0,1`), 2 workers | 1214 s | 3200 s | 1954 s | 2b932f0 |
| 2 cores (`taskset -c 0,1`), 2 workers | 2449 s | 5473 s | 3072 s | ae49749 |

Those times are the make-main and total wall times of `.ci/run` in a fresh clone with an empty HOME, so
the model cache was empty too, and `reports/nand3_1-std-tt.md` gives the CPU time of each stage of the
run at 2b932f0. There the direct reference took 984 CPU-s (3.48 a judged point, 2.67 times a point's
nominal transient), the sensitivity stage 157 (1.09 a point, 0.84 times), the Monte Carlo 351 and the
device tables 243, against 2437, 1197, 389 and 247 at ae49749. The sensitivity stage's own work once a
build, numba compiling the solve and the solve tables written, is about 34 CPU-s of it (an uncommitted
probe on one core with the code of a635d39). The same work's
CPU and wall time move by tens of percent with the load of the machine it shares (the run at a635d39
took 1.12 CPU-s a point for the solve and 2.52 a judged point). The sigma tables' between-point test adds
at most one point per axis (`MOST_ADDED` in `lithe_sigma/cell/reference.py`).

The pool runs one ngspice process a worker, min(cores, free memory / 725 MB) workers, and
`LITHE_WORKERS=N` caps it. Each worker runs in its own folder under `build/run/`. The sensitivity stage
solves its first point in the main process, which compiles the solve and writes the solve tables once,
and then gives each worker one share of the other points.

A stage's result is cached under `build/cache/` by the hash of its inputs and its own source files, so a
second `make main` reads it. The run-time model library (the kit's cards of the devices in use, the
shortest bins lowered) is cached under `~/.cache/lithe-sigma/models/`, or `$LITHE_CACHE` or
`$XDG_CACHE_HOME/lithe-sigma` where set. It is keyed by its content, so another HOME rebuilds that file
and reads every stage from `build/cache/`.

A rendered deck runs on its own: `ngspice -b deck.sp` on a deck written by `ArcsBench.deck(slew, load)`
or `NodesBench.deck(slew, load)` measures that point as the flow does.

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
| numba 0.68 | compiles `lithe_sigma/surrogate/stepwise.py` on first use into `__pycache__` beside it; installed from `requirements.txt` |

numba earns its place in the trajectory solve, whose cost is about 18 tricubic B-spline reads of four
quantities for each time point, node and arc. At six index points of nand3_1 (`studies/solve_cost.py` at
9e7f6fc) the compiled solve took 0.76 to 1.43 CPU-s a point against 5.0 to 16.2 CPU-s for the numpy
solve it replaced, with T the same to 0.003 ps.

## Outputs

| where | what |
|---|---|
| `build/lib/` | the written Liberty, one per flavour and corner |
| `build/results/` | each cell's figures, `<cell>-<flavour>-<corner>.json` (fits, floors, direct references, verdicts on and between points, the Monte Carlo rows with their intervals and every DUT's T per draw, CPU time, the commit the run started from, the cell's Liberty group) |
| `build/cache/` | stage results keyed by the hash of their inputs and source files, and the nominal runs' waveforms that the sensitivity stage reads |
| `reports/` | short committed reports (`python3 -m lithe_sigma report`) |
| `libs/samples/` | the committed Liberty sample, which signoff compares with the fresh build |
| `studies/` | scripts that made figures quoted in comments and reports, each writing the command and commit it ran at (`reports/pin-capacitance.md` is one) |

## Python packages

| package | why |
|---|---|
| numpy | tables, vectors read from ngspice, the node response's Newton solve |
| scipy | cubic-spline interpolation of the device tables (`scipy.ndimage`) and of T(z), the normal distribution (`scipy.special.ndtr`) and root finding for the quantiles; bounded least squares for the start values of the V_t(L) fit; lmfit is built on it |
| lmfit | the device fits (K, alpha, V_t(L)) and the anchors' structural constants |
| liberty-parser (import `liberty`) | reading the kit's Liberty header and index grids, and the written Liberty back for the sigma gate |
| matplotlib | the error histograms of the report (PNG) |
| pytest | the tests |

Python 3.11 or later.
