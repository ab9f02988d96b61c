# Design-review findings and what handles them

Each finding of *lithe-sigma: design review of the architecture* (R1–R11, its table) with the test
or run that handles it in the project now, and the `signoff/pending` row of what is not built yet.
"Done" means the named test or run exists and exercises the fix; "part" means some of the fix is built
and the rest stands as a `todo:` row; "not built" means only the row exists.

| # | finding | status | handled now by | still to come |
|---|---|---|---|---|
| R1 | length draws fall below where the kit's cards are physical | part | Floors found by a sweep per device, width and corner (`lithe_sigma/device/floor.py`, `tests/test_floor.py`), run in `python3 -m lithe_sigma run` and recorded in the report for nand3_1, std, tt: nfet_01v8 at W 0.65 µm has its floor at 0.150 µm (model warning `Eta0 … is negative` at 0.149 µm); pfet_01v8_hvt at W 1.0 µm at 0.147 µm (I_dsat non-monotonic at 0.146 µm); both lie within 3 σ_L of nominal. The floors are recorded in `reports/nand3_1-std-tt.md` and in the header comment of the written Liberty; by case 1 of *Design review: cases of the second review of the plan*, no permanent kit row stands in `signoff/pending`. Finite differences step only upward, from L0 to L0 + 2h (`lithe_sigma/cell/sensitivity.py`). The binding keeps the model check on (no `ng_nomodcheck`), so a model warning in a perturbed run raises (`tests/test_ngspice.py::test_model_warning_in_a_perturbed_run_raises`). | Monte Carlo truncated at the floors, the surrogate taken on the same truncation: `todo:montecarlo`; the floors of the other devices and corners: `todo:device-fits`, `todo:flavour-rvt`, `todo:flavour-lvt`, `todo:corner-*` |
| R2 | anchors absorb the device fits, so two planted faults can't fail | part | `lithe_sigma/surrogate/anchors.py` fits only the structural constants (κ, β) per arc and table kind, by lmfit, on std at tt; the device's sensitivity comes from the device fits. The constants of each run are in the report's anchors section. | Holding std's constants for other flavours and corners, and their own anchors as judges: `todo:flavour-rvt`, `todo:flavour-lvt`, `todo:corner-*`; the two faults that show it: `todo:fault-dvt-sign`, `todo:fault-nmos-for-pmos` |
| R3 | 200-sample Monte Carlo error fills the 10 % bound | not built | — | `todo:montecarlo`: by case 4 of the second review, truncated draws are used unchanged and the surrogate is taken on the same draws, which removes the seed's error, in place of moment matching and whitening; the bootstrap interval is printed. Chains: `todo:chains` |
| R4 | `alterparam` sets only its first assignment, and values survive `reset` | done | `tests/test_ngspice.py`: one `alterparam` per parameter (`test_alter_sends_one_alterparam_per_parameter`, `test_alterparam_with_two_assignments_sets_only_the_first`), every length sent on every run (`test_bench_sends_every_length_on_every_run`, `test_alterparam_values_persist_across_reset`), the read-back `.meas` of a weighted sum of the lengths (`test_read_back_catches_a_length_that_did_not_take`), a sample rerun as a freshly rendered deck in another process (`test_alterparam_sample_matches_a_fresh_deck`) | The same checks on the chain decks: `todo:chains` |
| R5 | chain sums leave out load and slew coupling | not built | — | `todo:chains`, `todo:fault-wid-linear-sum`, `todo:sta-chains` |
| R6 | a cache keyed only on inputs hides planted code faults | done | `lithe_sigma/spice/cache.py` keys each stage by its inputs and the stage's own source files (`tests/test_cache.py`); the `[[fault]]` of `signoff/hd-std.toml` (`tests/faults/std_l_doubled.patch`) rebuilds in signoff's copy of the project with `python3 -m lithe_sigma run` | — |
| R7 | one transient over every point: a fine global step or imprecise finite differences | done | `tests/test_bench.py::test_step_convergence`: halving the step moves no finite-difference sigma by more than max(1 %, 0.01 ps); each index point has its own step and stop time (`bench.tran` in `lithe_sigma/cell/bench.py`) | — |
| R8 | one deck for every (arc, state, point) does not fit in memory | part | One DUT per arc and side state in the arcs deck (`lithe_sigma/cell/bench.py`); the trimmed run-time model library (`lithe_sigma/kit/models.py`, `tests/test_models.py`); one process per deck, workers bounded by cores and free memory (`lithe_sigma/spice/pool.py`) | Reference decks of ≤ 3 check points per arc and ≤ ~1,000 devices for Monte Carlo and the larger cells: `todo:montecarlo`, `todo:cell-a222oi_1`, `todo:cell-mux2i_2` and the other cells |
| R9 | budgets wrong by 10–50×; CI too long | part | CPU time per stage of each run in `reports/nand3_1-std-tt.md`; `.ci/run` prints the CPU time of each of its steps and fails past 60 minutes | The CI figure with three flavours and the release budget: `todo:flavour-rvt`, `todo:flavour-lvt`, `todo:release` |
| R10 | anchors over budget and not unseen | done for std at tt | `anchors.anchor_plan`: the grid's 4 corners and its centre at +h, and the centre at +2h, six per arc, each run at its own point only; the sigma gate (`python3 -m lithe_sigma check`) judges only the other points (116 of the 11 × 11 grid in the nand3_1 std tt run) | Six per arc and flavour in total over corners, device-group anchors inside: `todo:corner-*`, `todo:per-device-split` |
| R11 | Yosys cannot map with the libraries planned | not built | `tests/test_liberty_write.py::test_yosys_reads` shows only that Yosys reads a written Liberty | `todo:cell-inv_1`, `todo:cell-nand2_1`, `todo:yosys-map` |

## The surrogate that writes the sigma tables

Architecture 4.3's alpha-power surrogate, `T = T_nom [I_dsat(L0)/I_dsat(L)]^kappa + s beta (V_t(L) - V_t(L0))/V_DD`
with (kappa, beta) fitted to six anchors per arc, misses the 5 % / 0.2 ps gate on every nand3_1 arc at std
and tt: 53 to 111 of the 116 unseen points per table miss (`reports/nand3_1-std-tt.md`, "alpha-power
surrogate"). A study on the 7 x 7 kit grid (delay and slew at delta = 0, 0.02, 0.04 at every point) found
that no linear combination of the nominal tables' own features (T, slew, c dT/dc, s dT/ds, the other
table) nor a five-constant blend of a fast-input and a slow-input regime meets the gate even when fitted
to every point: relative delay sensitivities run from 0.2 to 2.1 across the grid and rise transitions
change sign at slow inputs, where the output follows the input through both devices' contention. The
device fits also miss the local slope: S = -d ln I_dsat/dL at L_min is 6.96 /um from the pfet_01v8_hvt fit
against 2.55 /um from an ngspice finite difference (`tests/test_fit.py` prints both).

The tables are therefore written from a first-order sensitivity along each point's own nominal
transient (`lithe_sigma/surrogate/trajectory.py`): the cell's charge equations linearised about the
nominal waveforms, with device tables of currents and charges at L0, L0 + 2 % and L0 + 4 % and of the
small-signal capacitances (`lithe_sigma/device/tables.py`). It fits no constant, adds no transient per
index point, and uses the same upward stencil as the reference, because pfet_01v8_hvt's current is
strongly curved in L at its drawn length. The capacitance tables are read folded into each device's
forward mode, because BSIM4's capacitance matrix jumps where a device changes mode (nfet_01v8 at
vg = 1.8 V: C_dd 0.652 fF for vds -> 0+, 0.408 fF for vds -> 0-), and a spline across the jump had
left nand3_1's A->Y rise transition 6-9 % low at slow inputs and small loads
(`tests/test_trajectory.py::test_capacitance_jump_at_zero_vds_is_kept`). With it, all twelve nand3_1
tables meet the gate at all 116 unseen points (`reports/nand3_1-std-tt.md`). Anchors remain for the alpha-power surrogate, which is
reported beside it. The same finite-difference gate judges the written tables (`python3 -m lithe_sigma
check`); a table that misses is left out and listed. Consequences for the plan: R2's planted faults on
the device fits (`todo:fault-dvt-sign`, `todo:fault-nmos-for-pmos`) must be planted where the written
tables come from, the device tables of a flavour's devices.
