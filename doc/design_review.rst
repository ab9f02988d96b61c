Design review: cases of the second review of the plan
=====================================================

The cases below came from a second reading of the plan (issue 5). Each is entered here where it held,
with the shortest run that showed it and what the project does about it. Figures name the run that made
them.

1. Permanent kit-limit rows would block every release
-----------------------------------------------------
Held. The floor sweeps of ``python3 -m lithe_sigma run`` (nand3_1, std, tt_025C_1v80; device stage
``lithe_sigma.device.floor``, arc stage ``lithe_sigma.flow.floors``) put nfet_01v8 (W 0.65 um) at
0.150 um, its drawn length (``Eta0 = -0.00276 is negative`` at 0.149 um), and pfet_01v8_hvt (W 1.0 um)
at 0.147 um (I_dsat stops rising at 0.146 um). Both lie within 3 sigma_L (18 nm) of nominal, so section
3.2 would give every ``std`` library two rows that no work can remove.

Done: floors are recorded in the report (``reports/nand3_1-std-tt.md``) and in the header comment of the
written Liberty; signoff/pending keeps only parts not built and measured misses. The case stands as a
check of the project's own: ``python3 -m lithe_sigma.pending check``, which CI runs, refuses a ``kit:``
row (``tests/test_pending.py::test_kit_row_is_refused``). A miss on the truncated Monte Carlo comparison,
once built, is a ``miss:`` row like any other.

2. Nothing produces dfrtp_4's setup, hold, recovery and removal tables
-----------------------------------------------------------------------
Held for the plan: no module, bench or budget makes constraint tables; section 3.3 measures CLK->Q only.
Not built yet: dfrtp_4 is not characterised. Its row in signoff/pending (``todo:cell-dfrtp_4``) names the
rule: a constraint bench and module with a CPU budget for setup, hold, recovery and removal in every
flavour and corner, and the build fails if a written flip-flop lacks them.

3. The surrogate omits gate-load growth inside cells
----------------------------------------------------
Held, and larger than the case assumed. Charge over swing of nand3_1's inputs (arcs deck, slew 122.5 ps,
loads 0.5 and 8.56 fF, every device lengthened by 0, 2 and 4 %, forward second-order difference) grows
as d ln C_in / d delta = +0.70 on all three pins, against a relative delay sensitivity of the rise arc near
0.21 at the largest load (``reports/nand3_1-std-tt.md``, same run). An internal stage that drives gates
therefore gains a load term several times its current term. nand3_1 has one stage and a fixed load, so
it does not show it. Not built yet: the rule stands in the rows of the multi-stage cells (fa_1, dfrtp_4,
clkbuf_8, mux2i_2, a222oi_1). The tables are now written by the trajectory surrogate, whose unknowns are
the cell's internal nets: an internal net that drives gates enters with the gate terminals' charges, their
length derivative and the gate capacitances in the device tables, which carries the load growth; the
alpha-power surrogate reported beside it carries C(L)/C(L0) of each internal stage's gate load, per
flavour and corner, before kappa is fitted.

4. Whitening and rescaling push truncated draws below the floors
---------------------------------------------------------------
Held for the plan, and sharpened by case 1's figure: nfet_01v8's floor is its drawn length, so every
draw below nominal is cut, and any mixing or rescaling of the kept draws lands some of them below it.
Not built yet (``todo:montecarlo``). The rule in that row: truncated draws are used unchanged, each
asserted above its device's floor; the surrogate is evaluated on the same draws to remove seed error,
instead of whitening or standardising them.
