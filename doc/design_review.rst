Design review
=============

lithe-sigma writes LVF sigma tables for sky130_fd_sc_hd cells from its own ngspice runs, to the
architecture as it stands in revision 3. nand3_1 is built for flavour ``std`` at tt_025C_1v80, and its
early and late tables are written by the method described below the table. The plan was reviewed in
the first round of *lithe-sigma: design review of the architecture* (R1 to R11), in a second review of
the plan (cases C1 to C4) and in round 2 of the same review, after the first landing (R12 to R18).
Round 3 (R19 to R23) sets the method's cost, the sigma grid's rounds and CI's fixed list. Its findings
get their rows with the parts that build them, R19 so far.

For each finding the table gives the failing case in short, its severity, the fix as it now stands in
the architecture, the test or run that covers it, and the ``todo:`` row of signoff/pending for what is
not built yet. Round 2 gives the severity of R12 to R18. For the other findings it follows from the
failing case. It is high where a written table or a planted fault would go wrong, and medium where only
a budget or a release rule is at stake. Figures in the failing cases are those of the reviews. Every
other figure is from the CI run at ae49749 unless the row names another run. That run is ``.ci/run`` on
2 cores at commit ae49749, and its make-main step made ``reports/nand3_1-std-tt.md``.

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
       model warning outside a short accepted list and on every ``Fatal``. No length below a floor is
       simulated as if valid (3.1, 3.2).
     - ``lithe_sigma/device/floor.py`` and ``tests/test_floor.py``, ``lithe_sigma/spice/accepted.py`` and
       ``tests/test_accepted.py``. At tt the floors are 0.103 µm for nfet_01v8 (W 0.65 µm, Eta0 accepted
       down to there, ``Pclm`` Fatal at 0.102 µm) and 0.130 µm for pfet_01v8_hvt (W 1.0 µm, ``Pdibl1``
       at 0.129 µm), so the cell's floor is z = −3.33 and 0.043 % of the distribution lies below it. They
       stand in the report and the Liberty header. pfet_01v8_hvt's I_dsat peaks at 0.147 µm.
     - ``todo:flavour-rvt``, ``todo:flavour-lvt``, ``todo:corner-ss_100C_1v60``,
       ``todo:corner-ff_n40C_1v95``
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
     - ``lithe_sigma/sampling.py`` and ``tests/test_sampling.py`` (stratification, Hazen's sample
       quantiles on distributions with known quantiles, censoring, and a bootstrap that resamples within
       pairs of neighbouring strata, and a skewed T = exp(z) whose early and late intervals lie apart, each
       around its own estimate). ``lithe_sigma/cell/montecarlo.py`` runs nand3_1 with one seed per
       cell, flavour and corner. At the three check points the 95 % half-width is 1.0 to 3.9 % of the
       estimate for all 72 early and late values, so no arc class comes near the 10 % bound. Every
       written table meets 10 % or 0.5 ps at every check point (worst share of the bound 0.32, A
       cell_rise late at 10 ps and 146.5 fF). ``tests/test_montecarlo_gate.py`` builds the gate rows from
       draws whose early and late differ and holds each type to its own quantiles, through to the written
       set and the miss rows of ``run``. The run records every DUT's T per draw, and ``python3 -m
       lithe_sigma check`` takes early and late from those draws again, judges the written Liberty against
       them at every check point the results name, and fails where a recorded value differs from its
       draws or a check point is missing (``tests/test_cli_check.py``, just inside and just past 10 % and
       0.5 ps, and a row that holds the table's own value over draws 20 % below it).
     - ``todo:chains``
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
       arcs deck (``lithe_sigma/cell/bench.py``). Each run of ``python3 -m lithe_sigma run`` reruns every
       direct-reference node of the grid's centre as a freshly rendered deck under the ngspice program,
       and fails unless each node's delay and transition match the pooled run to 1e-5 and the early,
       late and median shift taken from them agree within twice 1e-5 of the largest T
       (``lithe_sigma.stages.direct.fresh_reference``). ``tests/test_fresh_deck.py`` fails mirrored node values on
       the per-node message, and a swap of early and late in the fresh spread of an arc whose early and
       late differ by about 1100 times that limit, with every node within 1e-5, on the spread comparison
       alone. Early, late and median shift each pass at 0.99 of the limit and fail at 1.01. With that
       comparison taken out of a copy of the product, those four cases fail.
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
       --nominal-only`` in signoff's copy and is caught (signoff-run step of the CI run at ae49749,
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
       grid's four corners and its centre. The step is capped at 2.5 ps, and the output edge that sets
       it is never taken shorter than a tenth of the input ramp, because a slow input drags the output
       with it (a 0.1 ps step at 1500 ps and 0.5 fF cost 15 CPU-s a run). The largest share of the limit
       over the five points is 0.90, c_fall_a1b1 transition at 1500 ps and 0.5 fF (``pytest -s
       tests/test_bench.py -k step_convergence`` at 9420723). Delay and transition are read from the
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
       cores and free memory, or ``LITHE_WORKERS``, in ``lithe_sigma/spice/pool.py``. The Monte Carlo
       deck takes the slowest side state of each pin and output edge at each check point
       (``montecarlo.slowest_side``), tested with two edges of two side states each at two points whose
       slower state differs, in both orders.
     - ``todo:cell-a222oi_1``, ``todo:cell-mux2i_2``
   * - R9
     - nand3_1 Monte Carlo on the all-point deck takes 53 CPU-min per flavour, the release about
       65 CPU-h per flavour and corner, and CI 190 to 200 CPU-min before signoff.
     - medium
     - Budgets restated per stage from measured runs and bounded by counts. CI stays under
       100 CPU-min, and fault builds never rerun references (8).
     - CPU time per stage in the report. ``.ci/run`` prints the CPU time of each step and fails past
       60 minutes. The CI run at ae49749, pinned to 2 cores, took 5473 CPU-s (user and system) and
       3072 s in all, of which make-main took 2449 s and its Monte Carlo 207 s. The run at 8b115c4, with
       the same work but pool workers that imported the whole flow and fresh decks that ran two OpenMP
       threads each, took 6164 CPU-s and 3442 s while other work ran on the machine's other cores. The
       fault build makes the nominal tables only (``signoff/hd-std.toml``). The CI run at 2b932f0, with
       the compiled solve and the direct reference of R19, took 3200 CPU-s and 1954 s on 2 cores, of
       which make-main took 1214 s.
     - ``todo:release``, ``todo:flavour-rvt``, ``todo:flavour-lvt``
   * - R10
     - Six anchors per arc and flavour at each corner make 18, device-group anchors are not counted,
       and an anchor on the all-point deck measures every point, so the gate would judge on fitted
       points.
     - high
     - Six anchors per arc and flavour in total, device-group anchors among them, each run at its own
       point only (1, 3.3, 4.3).
     - The written tables use no anchor, so the gate judges every grid point and every cell's
       log-midpoint. ``anchor_plan`` in ``lithe_sigma/surrogate/anchors.py`` and
       ``tests/test_units.py::test_anchor_plan`` place six runs, the grid's four corners and centre at
       +2 % and the centre at +4 %, for the alpha-power comparison only, which is judged at the other
       grid points.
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
     - The floor no longer sits at the drawn length. nfet_01v8's ``Eta0`` warning is on the accepted
       list down to 0.103 µm, because I_dsat rises smoothly through it (``lithe_sigma/spice/accepted.py``
       gives the sweep), so nand3_1's floor is pfet_01v8_hvt's, z = −3.33. The Monte Carlo uses its draws as
       drawn, never simulates one below the floor and counts it on the side to which T heads
       (``montecarlo.censor``, ``sampling.estimate`` and their tests). nand3_1's seed at tt put no draw
       below z = −3.33, so the run has no censored draw. The surrogate is evaluated on the same draws.
     - None.
   * - R12
     - A fresh 200-sample Monte Carlo (seed 8675309) at three nand3_1 points put 7 of 36 table-points
       within 10 % of the first-order upward σ. Rise transitions were 4 to 6 times too small, because
       pfet_01v8_hvt's current peaks 4 nm of L_eff below nominal.
     - high
     - Early and late tables from the 15.9, 50 and 84.1 % quantiles of T (4.2), with lengths below
       nominal simulated down to the floor (3.2).
     - ``lithe_sigma/surrogate/quantiles.py`` and ``tests/test_quantiles.py`` (a monotonic T gives
       T(±1) − T(0), a T with a minimum gives the quantiles of the integrated distribution). Both types
       are written (``tests/test_liberty_write.py``), and OpenSTA takes late on max and early on min
       paths (``tests/test_sta_pocv.py``, ``tests/test_pocv_sample.py``). The 200-sample Monte Carlo
       at the three check points puts all 72 early and late table values within 10 % or 0.5 ps, and 71
       within 5 %. The largest relative error, +12.5 % (+0.063 ps), is C fall_transition early at 1500 ps
       and 0.5 fF, where the sigma is 0.51 ps.
     - None.
   * - R13
     - Direct runs at 15 random off-grid points (seed 20261220) failed at 4 of 60, worst +69 %
       (+2.36 ps) on B's rise transition at 1278 ps and 85.6 fF, where the sensitivity changes sign
       inside a wide grid cell.
     - high
     - A direct reference at every grid cell's log-midpoint, and refinement of the grid where the sigma
       tables interpolate badly (3.4, 4.4).
     - ``lithe_sigma/cell/reference.py`` and ``tests/test_reference.py`` (the refinement just either
       side of half the bound, the largest misses first in both orders). The case is kept in
       ``tests/cases/sigma/r13_between_points.json`` and ``tests/test_r13_case.py``: the first landing's table
       fails at the log-midpoint of the cell that holds the point, and the table written now there
       either meets the gate or is listed. Today it is listed (B early rise transition, +38.6 % at
       1351 ps, 72.0 fF).
     - the ``miss:`` rows of signoff/pending
   * - R14
     - pfet_01v8_hvt prints ``Pdibl1`` warnings from z = −3.5 and stops with a ``Vsat`` Fatal from
       z = −3.75 at tt, and from z = −1.5 and −2.0 at ff_n40C_1v95. About 4.6 of 200 ff draws and the
       outer node of a 5-node rule are Fatal.
     - high
     - A floor per device, width and corner, corner offset included. Nodes never lie below it,
       Monte Carlo draws below it are censored and counted, and only listed warnings are accepted
       (3.1, 3.2, 4.4).
     - Floors and accepted warnings as in R1. ``quantiles.nodes`` drops every node below the cell's
       floor, and ``quantiles.spread`` never gives a draw below it a value of T
       (``tests/test_quantiles.py``). At tt the floor lies below every node. At ff_n40C_1v95 the sweep
       puts pfet_01v8_hvt's floor (W 1.0 µm) at 0.142 µm, z = −1.33, stopped at 0.141 µm by ``Pdibl1 …
       is negative`` (``device_floor('ff_n40C_1v95', 'pfet_01v8_hvt', 1.0, 0.15)`` of
       ``lithe_sigma.device.floor`` at 50fadcf), but the corner is not built. Monte Carlo draws below the
       floor are censored as in C4.
     - ``todo:corner-ss_100C_1v60``, ``todo:corner-ff_n40C_1v95``
   * - R15
     - At 122 ps and 8.56 fF, 86 to 94 % of the rise transition's variance lies beyond ±11 nm. A
       3-node Gauss–Hermite rule is off by −56 to −59 %, and a 200-sample Monte Carlo has 73 to 82 %
       relative error on the standard deviation.
     - high
     - Early and late σ from quantiles, which lie inside the cards' range, and the same estimator in a
       stratified Monte Carlo with bootstrap (4.2, 4.4).
     - The written tables and the direct reference use the same estimator on T at the nodes
       (``lithe_sigma/surrogate/quantiles.py``, ``lithe_sigma/cell/reference.py``). The stratified
       Monte Carlo takes the sample quantiles of its 200 draws and gives 95 % half-widths of 1.0 to
       3.9 % for early and late, rise transitions included, against the 73 to 82 % of the standard
       deviation in the failing case.
     - None.
   * - R16
     - The kit's ``sw_polycd`` moves only ``lint``, not ``dlc``, and special_nfet_01v8 lacks it. An FO1
       stage at +6 nm moved +0.86 / +2.76 ps by drawn length and +0.20 / +1.80 ps by poly-CD, at equal
       currents.
     - high
     - The drawn length moves DC and CV together. Poly-CD stays only as a second route for the DC
       current (3.2).
     - Every length the project varies is the device's drawn length (``lithe_sigma/kit/netlist.py``,
       ``lithe_sigma/cell/bench.py``). ``lithe_sigma/device/polycd.py`` and ``tests/test_polycd.py``
       hold I_dsat by drawn length within 1 % of the ``sw_polycd`` route down to −11 nm. The largest
       difference is +0.1403 % (pfet_01v8_hvt at −11 nm), and nfet_01v8 shows none at the 1e-4 % printed
       (``pytest -q -s tests/test_polycd.py`` at 50fadcf).
     - ``todo:cell-dfrtp_4`` for special_nfet_01v8
   * - R17
     - At z = −2.857 (186 ps, 8.56 fF) the first-order shift −x/V' gives −6.8 / +8.4 / +31.1 ps at
       the 20 / 50 / 80 % crossings against −8.9 / +12.1 / +34.3 ps, and the rise-transition σ is
       10.9 % low.
     - high
     - Crossings solved on V_nom + x, nodes within ±2, and anchors where the linear response misses
       (4.3).
     - Crossings are taken on V_nom + x at every node (``lithe_sigma/surrogate/trajectory.py``). The
       linear response still missed by up to 654 % at slow inputs into light loads, so the shift is
       solved by Newton's method at each time point (``lithe_sigma/surrogate/nonlinear.py``,
       ``lithe_sigma/surrogate/stepwise.py``, ``tests/test_nonlinear.py``). With it no early or late
       table misses at any grid point, and every miss is between points. Node values still miss at one
       point, 1500 ps and 0.5 fF, for B and C rise transitions at z = +2 and −2 (1.37 and 1.47 times
       the bound, "T at the nodes" in the report). The anchors that would correct them are not built.
     - ``todo:node-anchors``
   * - R18
     - 24 cell-flavours at 3 + 5 + 15 min, device tables at 11 lengths and chains add up to 11.6 CPU-h
       against 6. A reset re-expands the deck (3.5 s at 900 devices), so a 1,000-device Monte Carlo
       spends 13 of its 15 min expanding.
     - medium
     - Two direct transients per judged point, Monte Carlo decks of at most about 150 devices, and
       budgets restated (8).
     - CPU time per stage in the report. In the CI run at ae49749 the device tables (two devices,
       nine length nodes) took 247 CPU-s, the sigma stages 1469 CPU-s (R = 9.21 times the nominal
       tables' 159 CPU-s) and the direct reference 2437 CPU-s, at two transients per point where T is
       monotonic and eight where it turns. The CI run at 60546af, on 8 cores, added the same sigma
       refinement points and wrote the same 7 tables. Its direct reference ran 2258 runs at 283 points,
       of which 265 are judged on the final grid (442 and 124 first-pass runs
       and 1320 and 372 second-pass runs in its two rounds, counted from the runs of its
       ``reference_first`` and ``reference_second`` stages under ``build/cache``). These exceed the
       stage targets of the architecture, section 8, on this machine. The Monte Carlo deck holds 18 DUTs
       (six arcs at three check points) and 108 devices, is loaded once per worker, and runs every
       sample in one transient at a 2.5 ps step, which ``tests/test_montecarlo.py::test_step_convergence``
       holds against half of it. Its 200 samples took 389 CPU-s, under the 8-minute target.
     - ``todo:release``
   * - R19
     - The direct reference's target was out of reach, and refinement multiplies it. 12 min holds 78
       judged points at 9.2 CPU-s, but the 7 × 7 kit grid with its midpoints is already 85 and the
       12 × 12 grid 265.
     - high
     - A judged point costs less than four nominal transients, the other nodes run only for the arcs
       that turn, and the step is set by the convergence test of the differences. The solve of 4.3
       costs less than half a nominal transient a point (4.3, 8).
     - The report's cost per point. In the 2-core CI run at 2b932f0 (``reports/nand3_1-std-tt.md``) the
       nominal transient took 1.30 CPU-s a point, the solve 1.09 (0.84 nominal transients) and a judged
       point 3.48 (2.67), against 8.3 and 9.2 CPU-s at ae49749; R is 1.68 against 9.21. The run at
       a635d39 measured 1.10, 1.12 (1.02) and 2.52 (2.29) on the same machine under other load. The
       solve's first point also compiles it and writes the solve tables, about 34 CPU-s once a build by
       an uncommitted probe on one core with the code of a635d39.
       The direct reference runs one deck a point for every arc at z = −1, 0, +1 and one for the other nodes of the
       arcs that turn there, one DUT per arc and node with its own lengths, at a step of the output edge
       over 80 up to 10 ps (``lithe_sigma/cell/bench.py``, ``lithe_sigma/stages/direct.py``).
       ``tests/test_bench.py::test_nodes_step_convergence`` holds that halving the step moves no
       difference T(z) − T(0) by more than a fifth of the bound at the kit grid's corners, centre and
       one more point (``studies/node_step.py`` found 0.15 at most over the kit grid). Against the
       reference it replaced, node values moved by up to
       0.20 of the bound on the first round's 221 points (``studies/direct_reference_cost.py``), and one
       table, C fall_transition early, went from 0.1996 ps under the 0.2 ps bound to 0.2011 ps over it
       at 1351 ps, 17.41 fF, so it is now left out. The solve (``lithe_sigma/surrogate/stepwise.py``)
       takes one time point at a time, compiled, and stops past the output's last crossing. It is held
       to the whole-waveform solve it replaced within 1e-6 ps at tight tolerances
       (``tests/test_stepwise.py``) and gave the same T to 0.003 ps at six grid points
       (``studies/solve_cost.py``). It settles at nor3_1's slow, light points
       (``tests/test_settle.py``).
     - ``miss:budget/solve``. The sigma grid's rounds of at most 14 per axis are not built yet.

The method that writes the tables
--------------------------------

For each index point the nominal transient of the arcs deck is run once and its waveforms are kept by
net name. The sensitivity stage reads them and, for each length node z = 0, ±0.5, ±1, ±1.5, ±2, solves
the cell's charge equations for the shift x of its nets from the nominal waveforms, with every device
at L0 (1 + 0.04 z). Currents and BSIM4's drain and source charges come from device tables at every
node, and the capacitances from AC tables at L0 (``lithe_sigma/device/tables.py``). The equations are
taken one time point at a time, each by Newton's method from the line through the last two solutions,
and only as far as the output's last crossing (``lithe_sigma/surrogate/nonlinear.py``, compiled in
``lithe_sigma/surrogate/stepwise.py``). A time point that has not settled after six iterations goes on
with a Jacobian taken by differences, because the one built from the tables leaves out the slope of the
capacitances where a device changes mode. Each crossing is taken on V_nom + x. The capacitance tables are read folded into each device's forward mode and blended over
5 mV across vds = 0, because BSIM4's capacitance matrix jumps where a device changes mode
(``tests/test_trajectory.py``, ``tests/test_nonlinear.py``). No constant is fitted. The quantiles of
T over z ~ N(0, 1) come from a not-a-knot spline through the nodes with straight tails
(``lithe_sigma/surrogate/quantiles.py``).

The alpha-power surrogate of the architecture, section 4.3, with (κ, β) fitted to six anchors per arc,
is reported beside the written tables against the direct late σ and is never written. The device fits
behind it miss the local slope. For pfet_01v8_hvt, S = −d ln I_dsat/dL at L_min and 1.8 V is 6.965 /µm
from the fit (the CI runs at 11f4eea and ae49749) against 2.551 /µm from an ngspice forward difference
(``python -m pytest -q -s tests/test_fit.py -k real_S`` at commit 7ca4f9d). R2's planted faults
therefore go where the written tables come from, the device tables of a flavour's devices (the
architecture, section 7).
