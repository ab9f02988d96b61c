Design review
=============

lithe-sigma writes LVF sigma tables for sky130_fd_sc_hd cells from its own ngspice runs, to the
architecture as it stands in revision 2. nand3_1 is built for flavour ``std`` at tt_025C_1v80, and its
tables are written by the first-order trajectory surrogate described below the table. The plan was
reviewed in the first round of *lithe-sigma: design review of the architecture* (R1 to R11), in a
second review of the plan (cases C1 to C4) and in round 2 of the same review, after the first landing
(R12 to R18).

For each finding the table gives the failing case in short, its severity, the fix as it now stands in
the architecture, the test or run that covers it, and the ``todo:`` row of signoff/pending for what is
not built yet. Round 2 gives the severity of R12 to R18. For the other findings it follows from the
failing case. It is high where a written table or a planted fault would go wrong, and medium where only
a budget or a release rule is at stake. Figures in the failing cases are those of the reviews. Every
other figure is from the CI run at dbd5023 unless the row names another run. That run is ``.ci/run`` on
2 cores at commit dbd5023, and its make-main step made ``reports/nand3_1-std-tt.md``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 28 14

   * - #
     - failing case
     - severity
     - fix (architecture section)
     - covered by
     - still to come
   * - R1
     - Below nominal length the kit's cards warn (nfet_01v8 ``Eta0 … is negative``) and then stop
       (pfet_01v8_hvt ``Vsat … not positive``), and pfet_01v8_hvt's current peaks just below nominal.
       Draws of a 4 % σ_L reach that range, and a 16-stage within-die chain has about 80 % odds of a
       fatal sample.
     - high
     - A floor per device, width and corner is found by a sweep and recorded. The binding raises on a
       model warning and on ``Fatal``. No draw below a floor is simulated as if valid (3.1, 3.2).
     - ``lithe_sigma/device/floor.py`` and ``tests/test_floor.py``. For nand3_1 the floors are
       0.150 µm for nfet_01v8 (W 0.65 µm) and 0.147 µm for pfet_01v8_hvt (W 1.0 µm), both within
       3 σ_L of nominal, recorded in the report and in the Liberty header.
       ``tests/test_ngspice.py::test_model_warning_in_a_perturbed_run_raises``. The finite differences
       step only upward (``lithe_sigma/cell/sensitivity.py``).
     - ``todo:montecarlo``, ``todo:accepted-warnings``, ``todo:flavour-rvt``, ``todo:flavour-lvt``,
       ``todo:corner-ss_100C_1v60``, ``todo:corner-ff_n40C_1v95``
   * - R2
     - On rvt nand3_1 A→Y rise, free per-arc coefficients absorb a flipped dV_t/dL or an NMOS fit for
       the pull-up, every prediction is unchanged, and the two planted faults cannot fail.
     - high
     - The written tables come from the trajectory method, which fits no constant. Anchors fit only the
       structural constants (κ, β) of the alpha-power comparison, on ``std`` at tt, held for every other
       flavour and corner. The two faults are planted in the device tables (4.3, 7).
     - ``lithe_sigma/surrogate/anchors.py`` and its tests in ``tests/test_units.py``. The constants of
       the run are in the report's anchors section.
     - ``todo:fault-dvt-sign``, ``todo:fault-nmos-for-pmos``, ``todo:flavour-rvt``,
       ``todo:flavour-lvt``
   * - R3
     - The relative standard error of σ at 200 samples is 5 %, so over 18 seeds a correct surrogate
       passes all with probability about 0.43.
     - high
     - Stratified draws, the tables' own quantile estimator, the surrogate taken on the same draws, and
       the bootstrap interval printed beside the 10 % bound (4.4). Moment matching and whitening were
       dropped (C4).
     - Not built.
     - ``todo:montecarlo``, ``todo:chains``
   * - R4
     - ``alterparam la=… lb=…`` on a chain changed only ``la``, silently, and values survive
       ``reset``, so finite differences, anchors and Monte Carlo would agree on the wrong circuit.
     - high
     - One ``alterparam`` per parameter, every length sent on every run, a read-back ``.meas`` of a
       weighted sum of the lengths checked on every run, and one sample per deck rerun as a fresh deck
       in another process (3.1).
     - ``tests/test_ngspice.py``: ``test_alter_sends_one_alterparam_per_parameter``,
       ``test_alterparam_with_two_assignments_sets_only_the_first``,
       ``test_alterparam_values_persist_across_reset``, ``test_bench_sends_every_length_on_every_run``,
       ``test_read_back_catches_a_length_that_did_not_take``,
       ``test_alterparam_sample_matches_a_fresh_deck``. The read-back is checked on every run of the
       arcs deck (``lithe_sigma/cell/bench.py``). Each run of ``python3 -m lithe_sigma run`` reruns one
       lengthened finite-difference point as a freshly rendered deck under the ngspice program, and
       fails unless delay and transition match the pooled run to 1e-5 (``lithe_sigma.flow.fresh_deck``,
       ``tests/test_fresh_deck.py``).
     - The same checks on the chain decks come with ``todo:chains``.
   * - R5
     - Lengthening a whole 3-stage chain by 6 nm moved stage 2's rise by +2.89 ps, its own devices
       alone by +1.86 ps, so gate-level sums of σ are about 35 % low.
     - high
     - The trajectory method runs on the whole chain's nominal transient and gives each device's path
       response with its load and slew coupling. d2d follows from the common draw, wid from the
       root-sum-square of the devices' responses (5).
     - Not built.
     - ``todo:chains``, ``todo:fault-wid-linear-sum``, ``todo:sta-chains``
   * - R6
     - signoff plants a fault in a copy of the project and its build. A cache keyed only on inputs
       would hand back the cached result, and the fault would not fail.
     - high
     - Stage keys include the hash of the stage's own source files (3).
     - ``lithe_sigma/spice/cache.py`` and ``tests/test_cache.py`` (a changed source file recomputes).
       The ``[[fault]]`` of ``signoff/hd-std.toml`` rebuilds with ``python3 -m lithe_sigma run
       --nominal-only`` in signoff's copy and is caught (signoff-run step of the CI run at dbd5023,
       PASS).
     - None.
   * - R7
     - One transient over 147 DUTs at a 1 ps step takes 133 s. At a 50 ps step delays move by up to
       4.7 ps, and the finite-difference σ misses the fine-step σ by up to 7.8 times the bound.
     - high
     - Points are deck parameters with a step and stop time each, and the step is fixed by a
       convergence test over the grid's extremes (3.3).
     - ``lithe_sigma/cell/bench.py`` sets the step per index point and runs each point on until every
       output has crossed and settled (at most 8 runs). ``tests/test_bench.py::test_step_convergence``
       holds the finite-difference σ within max(1 %, 0.01 ps) when the step is halved, at the kit
       grid's four corners and its centre. It failed at 1500 ps and 146.5 fF with the 11 ps step of the
       step rule there (a_rise transition σ moved 4 %), so the step is capped at 2.5 ps, where the
       largest share of the limit over the five points is 0.34 (``pytest -s tests/test_bench.py -k
       step_convergence`` on the tree committed as 79e5f46). Delay and transition are read from the
       run's vectors, because the 6 digits that ``.meas`` prints are 10 fs at a 1 ns transition.
     - None.
   * - R8
     - One deck for every arc, side state and point of a222oi_1 holds about 32,000 devices and needs
       about 28 GB. mux2i_2 needs 4.7 GB.
     - medium
     - One DUT per arc and side state with the point as a deck parameter. Reference and Monte Carlo
       decks carry the slowest side state at up to 3 check points per arc. Decks stay under about
       1,000 devices, model bins are trimmed, and workers are bounded by memory (3.2, 3.3).
     - The arcs deck of ``lithe_sigma/cell/bench.py``. The trimmed model library of
       ``lithe_sigma/kit/models.py``, held equal to the kit's in ``tests/test_models.py``. Workers from
       cores and free memory, or ``LITHE_WORKERS``, in ``lithe_sigma/spice/pool.py``.
     - ``todo:montecarlo``, ``todo:direct-reference``, ``todo:cell-a222oi_1``, ``todo:cell-mux2i_2``
   * - R9
     - nand3_1 Monte Carlo on the all-point deck takes 53 CPU-min per flavour, the release about
       65 CPU-h per flavour and corner, and CI 190 to 200 CPU-min before signoff.
     - medium
     - Budgets restated per stage from measured runs and bounded by counts. CI stays under
       100 CPU-min, and fault builds never rerun references (8).
     - CPU time per stage in the report. ``.ci/run`` prints the CPU time of each step and fails past
       60 minutes. The CI run at dbd5023 took 551.8 CPU-s (user) and 333 s in all. The fault build
       makes the nominal tables only (``signoff/hd-std.toml``).
     - ``todo:release``, ``todo:flavour-rvt``, ``todo:flavour-lvt``
   * - R10
     - Six anchors per arc and flavour at each corner make 18, device-group anchors are not counted,
       and an anchor on the all-point deck measures every point, so the gate would judge on fitted
       points.
     - high
     - Six anchors per arc and flavour in total, device-group anchors among them, each run at its own
       point only (1, 3.3, 4.3).
     - ``anchor_plan`` in ``lithe_sigma/surrogate/anchors.py`` and
       ``tests/test_units.py::test_anchor_plan`` place the grid's four corners and centre at +2 % and
       the centre at +4 %. The gate judges the other 116 points of the 11 × 11 grid.
     - ``todo:corner-ss_100C_1v60``, ``todo:corner-ff_n40C_1v95``, ``todo:per-device-split``
   * - R11
     - With the six cells alone ABC fails. With inv_1 added, ``map`` still needs AND2 or NAND2. With
       inv_1 and nand2_1 a 4-bit registered design maps.
     - high
     - inv_1 and nand2_1 join every library, nominal and LVF (1).
     - ``tests/test_liberty_write.py::test_yosys_reads`` shows only that Yosys reads a written Liberty.
     - ``todo:cell-inv_1``, ``todo:cell-nand2_1``, ``todo:yosys-map``
   * - C1
     - The floors put nfet_01v8 at its drawn length and pfet_01v8_hvt 3 nm below it, both within
       3 σ_L. A kit-limit row in signoff/pending would then stand in every ``std`` library, and no work
       could remove it.
     - medium
     - The kit's validated range is stated in the report and the Liberty header, never in the pending
       list (7).
     - ``tests/test_pending.py::test_kit_row_is_refused``. The pending check that ``.ci/run`` runs
       refuses a ``kit:`` row. The floors are in the report and in the written Liberty's header.
     - None.
   * - C2
     - Nothing in the plan produced dfrtp_4's setup, hold, recovery and removal tables, because it
       measured CLK→Q only.
     - high
     - A bisection bench of their own, in every flavour and corner, and the build fails if a written
       flip-flop lacks them (3.3).
     - Not built.
     - ``todo:cell-dfrtp_4``
   * - C3
     - The plan's surrogate left out the growth of an internal stage's gate load with length, which
       every multi-stage cell has.
     - high
     - The trajectory method's node charges include every device terminal, so a net that drives gates
       carries the gate charges and their change with length. The drawn length moves DC and CV together
       (3.2, 4.3).
     - Not built. nand3_1 has one stage driven by ideal sources, so it cannot show the case. The device
       tables of ``lithe_sigma/device/tables.py`` hold drain and source charges and capacitances only.
       No measurement of the size of the growth was kept with its script, so none is quoted.
     - ``todo:cell-a222oi_1``, ``todo:cell-mux2i_2``, ``todo:cell-fa_1``, ``todo:cell-dfrtp_4``,
       ``todo:cell-clkbuf_8``
   * - C4
     - nfet_01v8's floor is its drawn length, so every draw below nominal is cut, and whitening or
       rescaling the kept draws lands some of them below the floor.
     - high
     - Draws are used as drawn. A draw below a floor is recorded as censored and counted, never
       simulated as if valid, and the surrogate is evaluated on the same draws (3.2, 4.4).
     - Not built.
     - ``todo:montecarlo``
   * - R12
     - A fresh 200-sample Monte Carlo (seed 8675309) at three nand3_1 points put 7 of 36 table-points
       within 10 % of the first-order upward σ. Rise transitions were 4 to 6 times too small, because
       pfet_01v8_hvt's current peaks 4 nm of L_eff below nominal.
     - high
     - Early and late tables from the 15.9, 50 and 84.1 % quantiles of T (4.2), with lengths below
       nominal simulated down to the floor (3.2).
     - Not built. The written tables are still ``σ_L·|dT/dδ|`` taken upward only
       (``lithe_sigma/surrogate/trajectory.py``).
     - ``todo:early-late-tables``
   * - R13
     - Direct runs at 15 random off-grid points (seed 20261220) failed at 4 of 60, worst +69 %
       (+2.36 ps) on B's rise transition at 1278 ps and 85.6 fF, where the sensitivity changes sign
       inside a wide grid cell.
     - high
     - A direct reference at every grid cell's log-midpoint, and refinement of the grid where the sigma
       tables interpolate badly (3.4, 4.4).
     - Not built for sigma. The between-point test and refinement of ``lithe_sigma/cell/nominal.py``
       cover the nominal tables only (``tests/test_units.py``). In the CI run at dbd5023, 4 of its
       1200 comparisons were over half the bound.
     - ``todo:direct-reference``
   * - R14
     - pfet_01v8_hvt prints ``Pdibl1`` warnings from z = −3.5 and stops with a ``Vsat`` Fatal from
       z = −3.75 at tt, and from z = −1.5 and −2.0 at ff_n40C_1v95. About 4.6 of 200 ff draws and the
       outer node of a 5-node rule are Fatal.
     - high
     - A floor per device, width and corner, corner offset included. Nodes never lie below it,
       Monte Carlo draws below it are censored and counted, and only listed warnings are accepted
       (3.1, 3.2, 4.4).
     - Floors per device and width for ``std`` at tt, as in R1. The binding raises on every model
       warning, because no accepted-warning list exists yet.
     - ``todo:accepted-warnings``, ``todo:corner-ss_100C_1v60``, ``todo:corner-ff_n40C_1v95``,
       ``todo:length-nodes``, ``todo:montecarlo``
   * - R15
     - At 122 ps and 8.56 fF, 86 to 94 % of the rise transition's variance lies beyond ±11 nm. A
       3-node Gauss–Hermite rule is off by −56 to −59 %, and a 200-sample Monte Carlo has 73 to 82 %
       relative error on the standard deviation.
     - high
     - Early and late σ from quantiles, which lie inside the cards' range, and the same estimator in a
       stratified Monte Carlo with bootstrap (4.2, 4.4).
     - Not built.
     - ``todo:early-late-tables``, ``todo:montecarlo``
   * - R16
     - The kit's ``sw_polycd`` moves only ``lint``, not ``dlc``, and special_nfet_01v8 lacks it. An FO1
       stage at +6 nm moved +0.86 / +2.76 ps by drawn length and +0.20 / +1.80 ps by poly-CD, at equal
       currents.
     - high
     - The drawn length moves DC and CV together. Poly-CD stays only as a second route for the DC
       current (3.2).
     - Every length the project varies is the device's drawn length, sent as the deck parameter
       ``l_<device>`` of the kit's netlist (``lithe_sigma/kit/netlist.py``,
       ``lithe_sigma/cell/bench.py``).
     - ``todo:polycd-check``, and ``todo:cell-dfrtp_4`` for special_nfet_01v8
   * - R17
     - At z = −2.857 (186 ps, 8.56 fF) the first-order shift −x/V' gives −6.8 / +8.4 / +31.1 ps at
       the 20 / 50 / 80 % crossings against −8.9 / +12.1 / +34.3 ps, and the rise-transition σ is
       10.9 % low.
     - high
     - Crossings solved on V_nom + x, nodes within ±2, and anchors where the linear response misses
       (4.3).
     - Not built. ``crossing_shift`` in ``lithe_sigma/surrogate/trajectory.py`` still takes −x/V'.
     - ``todo:length-nodes``
   * - R18
     - 24 cell-flavours at 3 + 5 + 15 min, device tables at 11 lengths and chains add up to 11.6 CPU-h
       against 6. A reset re-expands the deck (3.5 s at 900 devices), so a 1,000-device Monte Carlo
       spends 13 of its 15 min expanding.
     - medium
     - Two direct transients per judged point, Monte Carlo decks of at most about 150 devices, and
       budgets restated (8).
     - CPU time per stage in the report. The device tables took 146.1 CPU-s and the finite
       differences 80.3 CPU-s.
     - ``todo:release``, with ``todo:direct-reference`` and ``todo:montecarlo`` for the deck sizes

The surrogate that writes the tables
------------------------------------

nand3_1's tables are written from a first-order sensitivity along each index point's own nominal
transient (``lithe_sigma/surrogate/trajectory.py``). The cell's charge equations are linearised about
the nominal waveforms, with device tables of currents and charges at L0, L0 + 2 % and L0 + 4 % and of
the small-signal capacitances (``lithe_sigma/device/tables.py``). No constant is fitted and no transient
is added per index point, and the length steps are those of the finite-difference reference. The
capacitance tables are read folded into each device's forward mode, because BSIM4's capacitance matrix
jumps where a device changes mode (vds = 0) and a spline across the jump is wrong on both sides of it.
``tests/test_trajectory.py`` holds a jump on either side. In the CI run at dbd5023 all twelve tables
meet the 5 % / 0.2 ps gate at all 116 unseen points.

The alpha-power surrogate of the architecture, section 4.3, with (κ, β) fitted to six anchors per arc,
is reported beside it and never written. In the same run it misses the gate at 53 to 111 of the 116
unseen points per table. The device fits behind it also miss the local slope. For pfet_01v8_hvt,
S = −d ln I_dsat/dL at L_min and 1.8 V is 6.965 /µm from the fit (the CI run at dbd5023) against
2.551 /µm from an ngspice forward difference (``python -m pytest -q -s tests/test_fit.py -k real_S`` at
commit 7ca4f9d). A study on the kit's 7 × 7 grid was once cited for the claim that no linear blend of
the nominal tables' own features meets the gate. Its script and output were not kept, so the claim is
not relied on here.

R2's planted faults therefore go where the written tables come from, the device tables of a flavour's
devices (the architecture, section 7). Revision 2 replaces these first-order tables by early and late
tables (R12 and R15).
