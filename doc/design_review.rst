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
     - Built for the study: ``amp_loop`` breaks the loop at the inverting
       input with the compensated divider in place, at tt, ss and ff in CI
       (58 deg to 64 deg in the planned form, 52 deg to 58 deg in the pass
       form, on the schematic). The extracted netlist is not drawn yet.
   * - 4
     - The cell offsets were added at ``out`` without the 1/ALPHA gain, and
       one set of 40 samples reads up to 1.18 times the true sigma.
     - high
     - Every offset term budgeted at ``out`` with a true 3 sigma of at most
       12.7 mV.
     - Not built yet (offset bench). The study's ``mult_mc`` runs 40
       samples of one MULT in CI (and 200 once outside it), and refers
       each offset term at ``out`` with 1/ALPHA.
   * - 5
     - The node budget assumed two active cells, but the return edge of the
       settle bench leaves one.
     - high
     - Node budgeted with one cell at full scale at ss 85 C, C_sum counted
       from the sized devices, faster amplifier.
     - Not built yet (settle bench). ``mult_step`` prints the cell's own
       settling after an activation step, and the study's
       ``defuzz_planned`` holds the AC pole of ``sum`` with c1 alone against
       C_sum/g from the sized devices. It misses by ten times (a listed
       miss), because the cells' drain loops set the node's speed.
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
     - Built: ``mult_idle`` (missed), the MULT benches at ss and ff, and
       the architecture study (``make study``), which chose the
       pass-conductance form and whose review stands in section 5.
   * - 17
     - A cascode threshold shift in an idle cell moves its branch current as
       in an active cell, so nine cells inject error against one rule.
     - high
     - Offset budgeted with idle cells included, scaling with the inverse of
       the activation sum.
     - Not built yet (offset bench). The study's ``mult_mc`` gives the
       injection of one idle MULT over 40 samples in CI, 544 nA of sigma
       at ss at the highest tap.
   * - 18
     - A capacitor-compensated feedback divider leaves a 230 ns tail, and a
       fast resistive one draws 34 uA to 40 uA at ff.
     - high
     - One option paid for in the budgets before sizing.
     - Built for the study: the compensated divider (200 kOhm, MIM
       capacitors at 15 times the tap capacitance) with VB decoupled, in
       ``amp_step`` over 1 us at tt, ss and ff. The settle bench is not
       built yet.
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
     - Not built yet (surface cases at cz +- 1 mV). The pass form takes its
       activations as currents, so its zero is exact (``pass_cell`` reads
       0.0003% of full-scale conductance at zero activation).
   * - 21
     - The built MULT injects 0.64 uA to 0.84 uA of sigma with Vy+ near
       Vy-, 25 to 40 times what the offset allows, from separate drain
       nodes of the subtracted pair and the mirror on the common-mode
       current, in idle cells too.
     - high
     - Every form's per-cell injection reported over 40 samples before
       other budgets, and a form in which it vanishes by construction.
     - Built: ``mult_mc`` (183 nA to 774 nA at ss, resized cell) and
       ``pass_cell`` (0.36 pA) in CI.
   * - 22
     - A pass form reads zero on the offset bench by construction, but 8.4 mV
       of sigma at equal activations with the consequents of the chip test,
       and its full-scale gate and weak-inversion error bind at ss 1.62 V.
     - high
     - Every form reports the spread of F beside the offset, and the pass
       form is sized for its gate range and its weak-inversion error at
       once.
     - Built: ``pass_network`` (3.9 mV of spread over 40 samples at tt,
       surface error of the rules 1.9 mV to 5.3 mV), ``mult_mc`` for the
       planned form, and ``pass_cell`` for the gate at ss 1.62 V.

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
     - Built: the ``offset_one`` bench, stretch row ``offset_one`` (3 sigma
       of 40 samples at tt, ss and ff, held to the specification's offset
       limit), reached from the offset state by a transient. It misses
       (DEFUZZ assembled schematic note, section 5).
   * - R2
     - A netlist writer that swaps c6 with c8 (or c3 with c7) passes LVS and
       every planned bench, because those consequents are equal on the
       surface.
     - high
     - Nine DC cases: for each i, c_i at full scale with y_i = 1.4 V, every
       other activation at cz and every other consequent at 0.4 V.
     - Built: the ``surface`` bench, stretch row ``surface_r2``, and
       ``surface_supply`` at 1.62 V and 1.98 V.
   * - R3
     - The settle bench leaves cell 1 at the bottom of the window, where the
       conductance is highest, so it measures only the faster polarity.
     - high
     - The settle bench also runs the mirrored sequence (c9 held at full
       scale with y9 = 1.4 V, c1 stepping with y1 = 0.4 V), and the largest
       of the four edges is judged.
     - Built: the ``settle`` bench judges all four edges.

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


5 Review of the chosen form
===========================

The architecture study (DEFUZZ architecture study note, section 5) chose
the pass-conductance form over the planned one, whose cells inject 10 to 40
times the error current that the offset allows, and would need about
150,000 um2 of gate a cell to stop it. The findings below hold the pass
form's sizes and the study's simulations against every binding row, before
the block is drawn. Each names the check that covers it, which
``make study`` runs in CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - A1
     - The servo of a rule is unstable at small activations. Its
       activation node has a conductance of I_a/Vr against a fixed 65 fF
       to 75 fF, so the loop has -61 deg to -94 deg of phase margin at a
       ninth of full scale, and the gate swings by 1.1 V to 1.9 V after a
       10% step of the activation at tt, ss and ff. A rule that turns on
       from zero also winds the servo up to the rail, and takes 850 ns at
       tt and 958 ns at ss to settle against 80 ns. Every operating point
       of the form at a small activation (surface points, spread, weight at
       a ninth) is one that the rule does not hold.
     - high
     - A servo whose loop does not depend on the activation. A common-gate
       device with a standing current holding the replica drain, with the
       replica error mirrored onto the gate and the precise pair trimming
       at DC, was stable at every activation and corner in a trial, with a
       fall edge of 40 ns at tt, but its rise did not settle within 1.2 us.
       About 10 uA to 20 uA a rule would be needed for 80 ns with the
       present loads. Four other changes were tried and did not help
       (study, section 4.4).
     - ``pass_loop`` and ``pass_hold`` at tt, ss and ff, ``pass_settle``
       at tt, ss and both crossings. Not fixed.
   * - A2
     - The offset at ``out`` is set by what follows the rules. The
       difference amplifier gives 13.0 mV of sigma at ``out`` (40 samples,
       tt) against its 2.2 mV share, because its offset reaches ``out``
       times 5 and its input pairs sit on nodes driven by 20 uS. The nine
       inverting stages give 5.4 mV and the dividers at ALPHA = 0.1 give
       3.7 mV (40 samples, ff) against 1.5 mV. 3 sigma is 44 mV against
       15 mV. With ``out`` at 1.4 V the gain mismatch of the two pairs adds
       26 mV of sigma, which the offset bench cannot see.
     - high
     - Trim codes in the configuration register with a calibration step in
       the offset bench, or a wider internal swing, which lowers every term
       at the cost of the weak-inversion error of finding A6. Input pairs
       large enough for 2 mV (about 860 um2 a device) load each node with
       3.7 pF.
     - ``amp_offset`` and ``dividers_mc``; the offset bench once the block
       is drawn.
   * - A3
     - At a feedback factor of 0.2 the difference amplifier draws 62.5 uA at
       ff against its 60 uA share, has 51.5 deg of phase margin at ff, a
       closed-loop time constant of 8.1 ns at ss against 6 ns, 1% settling
       of 118 ns at ss and 156 ns at ff, and 65.5 dB of gain at ss with
       ``out`` at 1.4 V against 70 dB.
     - high
     - More current in the output stage (the block's supply has room:
       126 uA of 200 uA), and a first stage that does not carry the full
       difference at the edge of the range.
     - ``amp_loop``, ``amp_step`` and ``amp_op`` at tt, ss and ff, and the
       crossings outside CI (``--crossings``).
   * - A4
     - The ten dividers need 9,828 um2 of xhigh poly, and the block adds up
       to 19,962 um2 of 20,000 um2 with the architecture's 2,500 um2 of ring
       and routing, so there is no margin.
     - medium
     - A divider scheme whose matching does not scale with 1/ALPHA, or a
       larger offset share for the dividers paid from the rules, which
       inject nothing.
     - Area counted by the sizers from device areas and squares. The layout
       is not drawn yet.
   * - A5
     - Each inverting stage has 47.7 deg of phase margin at ff with the
       load of one rule, and 3.2 mV of offset sigma on y- (40 samples, tt),
       6.0 mV with the consequent at 1.4 V. Its offset reaches s- directly.
     - medium
     - Compensation for the rule load, and the stage's offset in the trim
       of finding A2.
     - ``amp_loop``, ``amp_step`` and ``amp_offset`` for the stage.
   * - A6
     - The replica averages its conductance over its 50 mV, so a rule at a
       ninth of full scale weighs 4% to 7% less than its share, and three
       rules at 0.0256 sit in weak inversion at (-0.3, -0.3). The rules'
       surface error is 1.9 mV to 5.3 mV at the CI corners.
     - medium
     - None needed at this error, once finding A1 is fixed. A smaller Vr
       halves the weight error and doubles the spread of finding A7.
     - ``pass_network`` (table model on the 121 points, transistors at four)
       and ``pass_cell``.
   * - A7
     - The offset bench reads zero in this form by construction, but equal
       activations with the consequents of the chip test read 3.9 mV of
       sigma of F (40 samples, tt) from the rules' conductance error. A
       200-sample run outside CI reads 11.1% of conductance sigma at a ninth
       at ss against 4.3% predicted, which finding A1 explains.
     - medium
     - The datasheet states the spread beside the offset.
     - ``pass_network`` and ``pass_cell``, 40 samples.
   * - A8
     - ngspice applies no temperature coefficient to
       sky130_fd_pr__res_xhigh_po, so every simulated resistor figure is at
       the corner's sheet resistance alone.
     - medium
     - Figures that depend on temperature are also given by hand with the
       model's coefficient.
     - ``dividers_dc`` beside the hand rows.
   * - A9
     - The servo's tail keeps 0.125 V of VSD at ss 1.62 V -40 C against a
       VDSAT of about 0.07 V, and the resistive VBp lets Vcm move from
       0.286 V to 0.313 V with VDD.
     - medium
     - A buffered Vcm and a tail with a lower VDSAT.
     - ``pass_cell`` at ss and ss_cold, ``dividers_dc``.


6 Findings between the parts
============================

The second round of the plan (DEFUZZ architecture, section 12.2) read the
chosen form as a whole block and found the faults below, which lie between
the parts that the study measured on ideal stand-ins. The rule cell, its
tap stages and the one reference of the DEFUZZ rule cell note answer them.
Each row names the check that covers it; ``make study`` runs the checks
``tap`` and ``rule`` in CI, and the figures are those of ``.ci/run`` on a
clean clone of d3d1a3c. The block itself, with its readout, is not
assembled yet, so every row of the block's own benches stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - 23
     - The + tap of each rule was a divider tap of about 212 kOhm in series
       with a 50 kOhm pass device; with the real tap the worst surface error
       of the sized rules went from 2.8 mV to 45 mV at tt, and to 65 mV
       with it on both sides.
     - high
     - Both taps of a rule come from a tap stage: y+ from a divider into a
       unity follower, y- from an inverting stage, each a level amplifier
       in closed loop. Their output resistance is 48 Ohm to 89 Ohm, equal
       on both sides within 7% (``tap_rout``).
     - ``rule_network``: nine rules on their real tap stages at the 121
       points, worst error 12.3 mV at tt, 8.1 mV at ss and 18.9 mV at ff.
       The block's surface bench is not built yet.
   * - 24
     - A wider internal swing would lower the gain of 5 after the nodes,
       but the rules' surface error grows about as the square of the swing.
     - high
     - ALPHA stays at 0.1, so every stage after the nodes is budgeted at 5
       times its offset. The tap stages read 11 mV to 13 mV of 3 sigma on
       y+ - y- at their outputs over 40 samples (``tap_offset``).
     - ``rule_network`` at ff; the offset bench of the block is not built
       yet.
   * - 25
     - The zero of ``out`` rested on VBp, Vcm and the feedback reference
       made apart: -134 mV at 1.62 V, and about 84 mV a volt of any
       consequent.
     - high
     - Every level is a tap of one string, and the readout's loop closes
       through a copy of the tap stage, so the centre, ALPHA and the string
       cancel at ``out``. The network bench maps s+ - s- back through two
       such copies.
     - ``rule_network`` at tt, ss and ff (1.62 V and 1.98 V at ss and ff).
       The block at 1.62 V and 1.98 V with the R2 cases
       (``surface_supply``) and rule 1 idle with y1 swept (``surface``,
       stretch row ``surface_idle_consequent``) run in ``signoff``.
   * - 26
     - The feedback divider's reference was a 10 kOhm and 2 pF stand-in that
       took 21% of every output step.
     - high
     - No feedback divider: the loop of finding 25 closes through a tap
       stage, whose input is a gate and a 1 MOhm chain.
     - The block's ``settle`` bench; section 7 gives what the copy of the
       tap stage does inside the readout's loop.
   * - 27
     - The 0.92/4 um pass devices kicked about 12 fC into the 212 kOhm tap
       at turn-on, 40 mV differential for 70 ns to 90 ns.
     - high
     - Low-impedance taps on both sides and 0.43/0.5 um pass devices, about
       a seventeenth of the gate charge. The tap stage's response to the
       rule's load step now dominates: y9+ moves by 36 mV to 38 mV and is back
       within 0.1 mV in 283 ns to 349 ns, and F settles in 66 ns to 74 ns (66 ns to 126 ns with
       the gate driven by an ideal ramp).
     - ``rule_kick`` at tt, ss and ff, with the servo and with a ramped
       gate; ``tap_kick`` with ideal charge pulses. The block's settle
       bench is not built yet.
   * - 28
     - The pass sizer counted each servo group once and bare W x L, unlike
       the amplifiers.
     - high
     - One roll-up with instance counts for every sized cell
       (``area_rollup`` of the sizer); the nine rule cells and their bias
       count 4,338 um2 on it.
     - ``tests/test_area.py`` holds the roll-up and every template's
       instance counts; the drawn area replaces it once the layout exists.
   * - 29
     - The servo of 1.5 uA a rule was the unstable one, and a single-pole
       servo with a separate standing source and sink left 8% to 15% of
       conductance error at a ninth.
     - high
     - The single-pole servo of the rule cell note: the gate integrates the
       activation against the replica current, with no standing current.
       1.94 uA a rule, servo margins 66 deg to 83 deg, conductance within 3% of the
       activation at a ninth and at full scale, idle floor 0.03% to 0.08% of full
       scale.
     - ``rule_loop``, ``rule_op`` (40 samples) and ``rule_settle`` at tt,
       ss and ff. The settling misses 60 ns at ss (section 7 of the rule
       cell note), and the 40-sample conductance sigma is 49% to 63% at full scale and 73% to 104% at a ninth, from the booster's offset.


7 Found in the assembled block
==============================

Assembling DEFUZZ with the readout found the faults below. The figures are
those of the DEFUZZ assembled schematic note, section 5, and of the hand
runs that its section 6 names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run, and where it stands
   * - 30
     - The copy of the tap stage inside the readout's loop lags ``out`` by
       about 40 ns at ss, its level amplifiers' closed-loop poles at 5 MHz
       to 7 MHz. With the readout crossing at 5 MHz, ``out`` rang for more
       than 1.3 us after every activation step.
     - high
     - The copy's first stage runs at four times the tail current, and the
       readout crosses at 3 MHz with a zero resistor of 6 / gm of its
       driver.
     - The block's ``settle`` bench. The settling row is still missed
       (DEFUZZ note, section 6).
   * - 31
     - An operating point of the block under mismatch, or in a state far from
       the first guess, falls to gmin stepping, which overflows the voltage
       coefficient of the xhigh-poly resistors in the tap stages. ngspice
       prints an error, and ``signoff`` voids the run (11 of 120 offset
       runs, all at ff, and the R2 cases at 1.62 V from the corner's guess;
       later 2 of 120 in the spread's DC sweep, at ss samples 6 and 24,
       where a rule's replica window nearly closes).
     - high
     - Every deck starts from the block's operating point at the corner it
       runs at (tt, ss or ff, found when the decks are written). The spread,
       case R1 and the R2 cases at the supply's ends are reached from the
       offset state by transients, each read with its drift over the last
       100 ns.
     - ``offset`` and ``offset_one`` at tt, ss and ff with 40 samples each,
       and ``surface_supply``; ``tests/test_block.py`` holds the guesses
       and works the transient reads by hand on a lagging stand-in.
   * - 32
     - The readout's output source, a mirror of the tap stage's bias finger,
       leaves saturation with ``out`` at 1.4 V and 1.62 V; the readout's gain
       there was 57 dB against 70 dB.
     - medium
     - The output source mirrors a weak-inversion diode of its own with wide
       fingers, fed by a copy of the ibias diode.
     - ``readout_gain`` at ss, stretch row ``readout_gain``.
   * - 33
     - The copy's amplifiers repeat the tap's compensation at four times its
       current; its follower oscillates at 31 MHz at ss, 1.62 V, -40 C.
     - high
     - Their own Miller capacitors and zero resistors, sized by the tap
       sizer.
     - Tap study; ``ringing_cold``.
   * - 34
     - The servo bias's level amplifiers repeat the tap's compensation and
       oscillate at 33 MHz with the rules at -40 C.
     - high
     - Their own compensation from the tap sizer, with a larger follower
       device and gate capacitor.
     - Servo study, ``ringing_cold``.
