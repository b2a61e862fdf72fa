======================
DEFUZZ design review
======================

1 Findings of the plan
======================

The plan of DEFUZZ was reviewed twice before design work. The findings are
restated below with the test or run that covers each and where that test
stands. "Built" names the bench, test or run; "not built yet" means the part
or bench does not exist and the item stands in ``signoff/pending``. High
severity means the block could not meet a binding row or could not work;
medium means a row was at risk or a check could not catch what it must.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - 1
     - PMOS level shifters leave Vx- at 0.10 V to 0.33 V, so ML1 and ML4 of
       the 0.4 V rule leave the linear region at ss 1.62 V -40 C and idle
       cells draw 57 uA to 167 uA.
     - high
     - No level shifter. The cascodes take c and cz (in MULT through the
       drain regulators of section 3 below), and the triode margin at
       y = 0.4 V is printed at every corner.
     - Built: ``mult_op`` at tt, ss and ff in CI, and once at ss 1.62 V
       -40 C outside CI. The sizer reports the margin from the tables at
       the three corners and both crossings. The bench has not been run at
       ff 1.62 V 85 C.
   * - 2
     - The output mirror of a cell at the top of the window has 0.20 V of
       source-drain voltage against 0.90 V on its diode side, an error of
       56 mV to 113 mV at ``out``.
     - high
     - Both mirror devices at the same source-drain voltage at balance, or
       a window with room for a cascode. MULT uses cascodes on both sides.
     - Built: ``mult_dc`` (the cell alone). The surface bench at (0.5, 0.5)
       is not built yet.
   * - 3
     - The feedback tap loaded by a large input pair puts a pole inside the
       amplifier loop, 19 degrees of phase margin.
     - high
     - Compensated or low-resistance feedback divider, 55 degrees with the
       real tap load.
     - Not built yet (amplifier and dividers).
   * - 4
     - The cell offsets were added at ``out`` without the 1/ALPHA gain, and
       one set of 40 samples reads up to 1.18 times the true sigma.
     - high
     - Every offset term budgeted at ``out`` with a true 3 sigma of at most
       12.7 mV.
     - Not built yet (offset bench). A 40-sample run of one MULT is
       recorded in the MULT note, section 8.
   * - 5
     - The node budget assumed two active cells, but the return edge of the
       settle bench leaves one.
     - high
     - Node budgeted with one cell at full scale at ss 85 C, C_sum counted
       from the sized devices, faster amplifier.
     - Not built yet (settle bench). ``mult_step`` prints the cell's own
       settling after an activation step.
   * - 6
     - Cell current is K (Vy - Vt) Vx, not a bias current, so the block
       draws 228 uA at tt and 303 uA at ff.
     - high
     - Cell current modelled as g (2u - dVx) active and 2 K Vx0 (u_y +
       u_sum) idle, budgeted at ff with the ss sizing.
     - Partly built: ``mult_op`` and ``mult_idle`` print the cell current,
       and the sizer's predicted cell current active and idle is held to the
       operating point at tt, ss and ff by ``make sizing-check``. The supply
       figure of the surface bench is not built yet.
   * - 7
     - The cascode holds Vx only to n UT ln of its current ratio, so a rule
       at a quarter of full scale weighs 0.85 of its ideal.
     - medium
     - Predicted by the sizer, and removed in MULT by the regulated drains.
     - Built: ``mult_lin`` at tt, ss and ff. The surface cases with c5 at
       0.25 and 0.1 of full scale are not built yet.
   * - 8
     - The surface budget left out the gain error, mobility degradation and
       the unaveraged offset at single-rule points.
     - medium
     - 70 dB of open-loop gain, theta measured, single-rule offset stated.
     - Partly built: ``benches/ml_triode.sp.j2`` measures theta of ML,
       ``tests/test_mult_k.py`` runs it, and the sizer fits theta from the
       tables at every corner and crossing (``tests/test_sizer.py`` holds
       the two within 0.01 /V at tt). The gain check is not built yet.
   * - 9
     - Doubling one shared ML entry leaves the mean unchanged, and cell 5
       carries the 0 V consequent.
     - medium
     - The fault doubles ML of instance 9 alone by a patch of a copy.
     - Not built yet (fault entry).
   * - 10
     - The surface bench read its ideal from the same model, so an inverted
       surface, a transposed pin map, a stale file or a short grid passed.
     - medium
     - Model held to hand values, regenerated in CI, 121 rows required.
     - Partly built: ``tests/test_model.py`` holds the model to hand values
       and fails a copy with NB and PB swapped; ``make surface-check`` in CI
       regenerates the points file and fails on a difference; the reader
       fails on a 120-row, garbled or off-grid file (``tests/test_surface.py``).
       The surface bench generator and the transposed-pair case are not
       built yet (surface bench).
   * - 11
     - Ten three-resistor dividers need 4,000 um2 to 7,000 um2.
     - medium
     - Shared VB or an area budget of 4,500 um2, area from square counts.
     - Not built yet (dividers).
   * - 12
     - With c5 alone the node pole is near 10 MHz, under the 20 MHz
       bandwidth row.
     - medium
     - Stretch row kept and recorded as limited by the node pole.
     - Not built yet (ac bench).
   * - 13
     - Magic may join identically named labels, so a second ``out`` label
       could hide the planted open.
     - medium
     - Exactly one label per pin in the top cell.
     - Partly built: the MULT layout tests count one label per port. The
       output-open fault is not built yet.
   * - 14
     - The CI time of the Monte Carlo runs was not known.
     - medium
     - One 40-sample run timed in the first issue.
     - Built: timed in the MULT note, section 8.
   * - 15
     - The cell's conductance falls from 37 uS to 25 uS across the window,
       and the weight at a tenth of full scale is 0.46 of the ideal.
     - high
     - Weight linear within 3% from 0.1 of full scale and flat within 10%,
       idle current at most 3 uA, through a regulated drain or a current
       activation.
     - Built: ``mult_lin`` and ``mult_flat`` at tt, ss and ff. Flatness is
       missed (MULT note, section 7).
   * - 16
     - No remedy meets the MULT bounds together: idle current at ff, the
       replica's degeneration, the regulated drain's offset, and the
       mobility-limited flatness.
     - high
     - Architecture study of the plan's form and an alternative before the
       block is built.
     - Built: ``mult_idle`` (missed) and the MULT benches at ss and ff. The
       architecture study is not made yet.
   * - 17
     - A cascode threshold shift in an idle cell moves its branch current as
       in an active cell, so nine cells inject error against one rule.
     - high
     - Offset budgeted with idle cells included, scaling with the inverse of
       the activation sum.
     - Not built yet (offset bench). The 40-sample run of section 8 of the
       MULT note shows the size of the effect in one cell.
   * - 18
     - A capacitor-compensated feedback divider leaves a 230 ns tail, and a
       fast resistive one draws 34 uA to 40 uA at ff.
     - high
     - One option paid for in the budgets before sizing.
     - Not built yet (amplifier and dividers).
   * - 19
     - The 70 nA balance limit gives 6.8 mV at ``out`` at (0.5, 0.5) on ss.
     - medium
     - Balance limit of 3.4 nA a cell at ss.
     - Built: ``mult_dc`` with a stretch row at ss (missed). The cold
       crossing and the surface bench are not run yet.
   * - 20
     - An activation a few mV off cz gives an idle cell a weight of either
       sign, 15 mV at ``out`` for 1 mV.
     - medium
     - Zero accuracy at the c pins stated, or an exact zero.
     - Not built yet (surface cases at cz +- 1 mV).

2 Changes made in MULT
======================

The table below records the changes of the first cell against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - M1
     - The plain cascode of the plan degenerates each branch to
       K Vx^2 / (Vx + n UT), so the weight is not linear in c - cz (findings
       7 and 15).
     - high
     - Each ML drain is regulated to c or cz by a PMOS-input loop. cz is the
       standing drain voltage Vx0 = 10 mV itself, and c spans cz to
       cz + VCFS, so the c pins and CZGEN move near vss.
     - Built: ``mult_lin`` and ``mult_op``. The loop offsets enter every
       branch as K u dVx (finding 16), which the architecture study must
       carry, not built yet.
   * - M2
     - At the starting sizes the regulation loop rings after an activation
       step, and the output current takes 70 ns to 115 ns to settle within
       1% (``mult_step`` on the schematic), most of the 100 ns of the block.
     - medium
     - To be sized with the loop bandwidth against the settle budget.
     - Built: ``mult_step`` prints both edges (no row).
   * - M3
     - One mirror carries the common-mode current I1 + I3 of the active
       branches, so its mismatch reaches ``sum`` as an error current of
       several percent of that current, even at balance.
     - high
     - Not fixed. The architecture study must compare a mirror of larger
       area and longer channel, or a form whose output current does not
       pass a single mirror.
     - Measured once outside CI, MULT note, section 8. Not a CI row yet.
   * - M4
     - Sized from the tables with the loop loads at 4 um, as at the starting
       sizes, the cell weighed 0.969 of the ideal at a tenth of full scale at
       ss, below the 0.97 that the starting sizes met. The systematic offset
       of each drain loop follows the cascode gate voltage through the output
       conductance of its load.
     - medium
     - Loop loads of 8 um in the targets. The weight reads 0.983 at ss. It
       costs step settling (166 ns to 249 ns against 108 ns to 190 ns) and
       area (1155 um2 against 854 um2).
     - Built: ``mult_lin`` in CI. Step and area are stated in the MULT note.

3 Cases of the second review of the plan
========================================

Three more cases were found by reading the plan. None can run yet because the
DEFUZZ benches do not exist, so each is a rule of the bench it names. The
pending rows of those benches stand until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - R1
     - With c5 alone at full scale nothing averages, so the cells give three
       times the offset of the equal-activation bench, near 30 mV at
       ``out``, while every row passes.
     - high
     - The offset bench adds a 40-sample run with c5 alone at full scale as a
       project row, and the datasheet scales the offset with how the
       activation is distributed, not only with its sum.
     - Not built yet (offset bench, pending defuzz:spec:offset).
   * - R2
     - A netlist writer that swaps c6 with c8 (or c3 with c7) passes LVS and
       every planned bench, because those consequents are equal on the
       surface.
     - high
     - Nine DC cases: for each i, c_i at full scale with y_i = 1.4 V, every
       other activation at cz and every other consequent at 0.4 V.
     - Not built yet (surface bench, pending defuzz:spec:surface_error).
   * - R3
     - The settle bench leaves cell 1 at the bottom of the window, where the
       conductance is highest, so it measures only the faster polarity.
     - high
     - The settle bench also runs the mirrored sequence (c9 held at full
       scale with y9 = 1.4 V, c1 stepping with y1 = 0.4 V), and the largest
       of the four edges is judged.
     - Not built yet (settle bench, pending defuzz:spec:settling).

4 Found by the sizer
====================

The table below records what the gm/ID tables showed about cells that are
sized but not yet drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - S1
     - The membership pair needs gm/ID = 2 sqrt(2) / w = 20.6 /V for the
       half-width w = 0.1375 V of eq. 9 on the internal scale, which is
       moderate inversion. Its slope then follows 1/(n UT), and the set is
       13% narrower at tt and 24% narrower at ff, -40 C than at ss, 85 C,
       where it is sized.
     - medium
     - Not fixed. Source degeneration of the pair, or a wider internal
       window for the memberships, is left to the membership cell.
     - ``make sizing-check`` holds the predicted slope at tt, ss and ff.
       The membership-shape bench is not built yet.

