===========================
DEFUZZ architecture study
===========================

1 Design
========

Two forms of DEFUZZ were sized from the gm/ID tables and held against
simulations of the sized cells. Both keep the structure of the reference
chip: nine two-quadrant multipliers of saturated and linear-region devices
whose shared floating output settles to the weighted mean of the
consequents, read out by an output amplifier.

The planned form is the one of the architecture, sections 3 to 6. Every
consequent is attenuated onto the internal scale v' = 0.55 v + 0.38 VDD by a
divider on a shared reference VB. Each rule is a MULT cell (MULT note), whose
linear-region quad ML1 to ML4 takes the tap and the node ``sum`` on its gates
and whose regulated drains take the activation. CZGEN biases the nine cells
and gives cz. A two-stage amplifier with an NMOS input pair restores the
external scale with a gain of 1/0.55.

The pass form follows the direction of the architecture, section 12.1, that
puts the consequents on the channels of the linear-region devices instead of
their gates. Every rule is a pair of nfet_01v8 pass devices, P+ between the
tap y+ and the node s+ and P- between y- and s-, where
y+/- = Vcm +/- 0.1 (y - 0.9) and Vcm = 0.30 V. A replica of the same size
carries the rule's activation as a current (a I_fs, from the min cell)
across 50 mV centred on Vcm, and a two-stage servo drives the common gate of
the replica and the pass pair, so that the conductance of the pair follows
the activation. With y = s no current flows, whatever the mismatch, and the
even-order error of a single pass device cancels in s+ - s-. A differential
difference amplifier reads s+ - s- against its feedback tap with a feedback
factor of 0.2, and nine unity-gain stages of the same kind make
y- = 2 Vcm - y+.

The current-mode form of the architecture, section 12, was not sized. Its
multipliers subtract the currents of separate devices as MULT does, so it
carries the same injection at Vy+ = Vy- (architecture, section 12.1), which
section 4.1 shows to bind the planned form. The pass form is the one
direction in which that current vanishes by construction.

The pass form is chosen (section 5). Neither form closes every binding row
(section 6).

2 Figures and checks
====================

Every figure below is a prediction, from the sizer's tables or from a hand
model over the sized devices, and the simulation that checked it, written
as *predicted / simulated*, or *predicted / hand* where no simulation
checks it. ``make study`` runs the checks, and ``make test`` and therefore
CI run it too. Each check writes its rows, and ``build/study/study.md``
gathers them into tables with the margin of every row to its limit. A
check fails when a simulation misses its prediction beyond the tolerance of
its row (a ratio of 2 for currents, gains and time constants, 3 mV at
``out`` for surface figures, 10 deg for phase margins), unless the miss is
listed with its reason in ``daysizer/study/misses.toml``. A listed miss that
stops missing fails as well. The listed misses are named in the tables
below.

The checks run the CI corners tt (1.80 V, 27 C), ss (1.62 V, 85 C,
resistors and capacitors high) and ff (1.98 V, -40 C, low), and, where the
check is cheap, the crossings ss_cold (ss models, 1.62 V, -40 C) and ff_hot
(ff models, 1.62 V, 85 C). The amplifiers' crossings run outside CI
(``python -m daysizer.study.amplifier --crossings``). The Monte Carlo runs
draw the kit's device mismatch with the fixed seeds 1 to 40, one ngspice
run a sample. The kit's mismatch models carry a threshold term only (their
mobility and oxide terms are commented out), so every mismatch figure here
is a threshold figure. ngspice applies no temperature coefficient to
sky130_fd_pr__res_xhigh_po, whose resistance the kit writes as a
voltage-dependent expression, so the figures that depend on the temperature
of a resistor are also given by hand with the model's coefficient.

All figures are those of ``make test`` on commit fa92dbe on eight cores,
which took 325 s (734 s of processor time for all of it, of which the
study is the larger part). The same figures came out of ``.ci/run`` on a
clean clone of commit fa89e4a.

3 Sizes
=======

3.1 Planned form
----------------

MULT is the cell of the MULT note, resized by the sizer (ML 1.06/1 um with
two fingers, MS 10/0.5 um with four) and drawn in 1145 um2. The other cells
are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
     - reason
   * - CZGEN
     - NMOS diode 8.9/2 um with ten fingers for ibias, sinks of whole
       fingers, copies of the loop tail and the cascode leg, a 2 uA
       amplifier bias, and cz from a tail copy into 12.6 kOhm of xhigh poly
     - whole-finger ratios, cz at 10 mV at ss
   * - dividers
     - strings of identical xhigh-poly units 0.69 x 37.5 um (118 kOhm at
       tt), 9 units from y to the tap and 11 from the tap to VB
       (ALPHA = 11/20), and a resistive VB from vdd
     - the ratio is a count of units, and the body area meets the 1.5 mV
       share of the offset
   * - amplifier
     - NMOS pair 40/1 um into a folded cascode with an NMOS mirror, NMOS
       driver 12.8/0.5 um, PMOS source 68.4/1 um (29 uA), Cc 0.25 pF with
       a poly zero resistor, and a feedback divider of 200 kOhm Thevenin
       resistance compensated by MIM capacitors at 15 times the tap's own
       capacitance
     - a PMOS diode load leaves the input pair without room at ss 1.62 V
       -40 C, and the 13 kOhm option of the architecture, section 6, draws
       25 uA at ff against the 20 uA share of the dividers

3.2 Pass form
-------------

.. list-table::
   :header-rows: 1

   * - part
     - sizes
     - reason
   * - pass pair and replica
     - nfet_01v8 0.92/4 um, full-scale conductance 20 uS, I_fs = 1 uA,
       replica from 0.275 V to 0.325 V
     - the full-scale gate sits 50 mV under the servo's top at ss
       (1.429 V against 1.486 V), which keeps small rules out of deep weak
       inversion
   * - servo of each rule
     - PMOS pair 8/4 um in its own well, NMOS loads 2/8 um, second stage
       1/1 um, tail 0.5 uA, output source 1 uA, 3 x 3 um MIM Miller
       capacitor
     - inputs near 0.3 V and a gate up to 1.486 V at ss 1.62 V
   * - dividers
     - the same unit, 18 units to the tap and 2 to VBp (ALPHA = 0.1), and a
       resistive VBp from vdd
     - Vcm = 0.30 V at tt
   * - amplifier
     - two PMOS pairs 40/0.5 um, each in its own well with its own tail,
       into one NMOS mirror, the output stage of the planned form, Cc 0.1 pF,
       and a compensated feedback divider as in the planned form
     - a difference amplifier reads s+ - s-, so the even-order error of
       the rules cancels
   * - inverting stage, one a rule
     - the difference amplifier at 0.5 uA of bias with 10/1 um pairs, in
       unity feedback about Vcm
     - no resistor loads the divider tap

Centring the replica's 50 mV on Vcm halves its error at small activations.
Run from Vcm upwards, a rule at a tenth of full scale weighed 27% to 46%
over its share and the surface error of the rules reached 19 mV to 27 mV.

4 Binding rows
==============

4.1 Injection at Vy+ = Vy-
--------------------------

The current that one cell injects into its node with its tap equal to the
node binds first (architecture, section 12.1). The table gives its sigma
over 40 samples at the highest tap, where it is largest, against 27 nA at
tt and 19 nA at ss.

.. list-table::
   :header-rows: 1

   * - form
     - state
     - tt (nA)
     - ss (nA)
     - margin at ss (nA)
     - checked by
   * - planned
     - c = cz
     - 883 / 817
     - 589 / 544
     - -525
     - ``mult_mc``, one MULT
   * - planned
     - c at VCFS/9
     - 906 / 844
     - 602 / 560
     - -541
     - ``mult_mc``
   * - planned
     - c at full scale
     - 1126 / 1169
     - 738 / 774
     - -755
     - ``mult_mc``
   * - pass
     - idle, a ninth and full scale
     - 0 / 0.0004
     - 0 / 0.0004
     - 19
     - ``pass_cell``, one rule

In the planned form the drain loops carry 94% to 98% of the variance at cz
and at a ninth of full scale, as K u d with the 3.3 mV offset of each loop,
and the output mirror half of it at full scale. The hand model of these
terms from the kit's threshold mismatch agrees with the Monte Carlo within
20% at every state, tap and corner, and bare pairs of each sized group
check its reading of the model (1.7 mV to 6.9 mV of threshold
difference). A 200-sample run at ss outside CI gives 203 nA to 737 nA.
Meeting 19 nA would take about 148,000 um2 of gate a cell and 14 pF on
``sum``, which puts the time constant of one full rule at 625 ns against
12 ns, so no sizing of the planned cell closes this row. In the pass form
the largest current over 40 samples, and over 200 outside CI, is 0.36 pA,
the leakage of the pass devices.

4.2 Output offset and the spread of F
-------------------------------------

The offset bench sets every rule at a ninth of full scale with every
consequent at 0.9 V. The table gives the sigma at ``out`` of each
contributor, against the shares of the architecture, section 8, whose total
is 4.2 mV of sigma for the limit of 15 mV at 3 sigma.

.. list-table::
   :header-rows: 1

   * - form
     - contributor
     - sigma at ``out`` (mV)
     - share (mV)
     - checked by
   * - planned
     - nine cells
     - 99 / 111 at ss, 108 / 123 at tt
     - 3.2
     - ``mult_mc``, nine cells on a node read by an ideal divider relation
   * - planned
     - dividers with the feedback copy
     - 1.50 / 1.59 at ff
     - 1.5
     - ``dividers_mc``
   * - planned
     - amplifier
     - 2.12 / 2.18 at tt
     - 2.2
     - ``amp_offset``
   * - pass
     - nine rules
     - 0 / 0.00004 at tt (3 sigma)
     - 3.2
     - ``pass_network``
   * - pass
     - dividers
     - 4.20 / 3.68 at ff
     - 1.5
     - ``dividers_mc``
   * - pass
     - difference amplifier
     - 13.7 / 13.0 at tt
     - 2.2
     - ``amp_offset``
   * - pass
     - nine inverting stages
     - 6.5 / 5.4 at tt
     -
     - ``amp_offset``, one stage scaled to nine at a ninth

The planned form reads about 330 mV at 3 sigma from its cells alone. The
pass form reads zero from its rules by construction, and its offset is that
of what follows them: 14.6 mV of sigma, 44 mV at 3 sigma, from the
simulated figures. Its amplifier's offset reaches ``out`` times 5, and its
input pairs hang on summing nodes driven by 20 uS, so that every um2 of gate
spent on offset slows the node. The sizer's trade for the difference
amplifier at ss gives 19.0 mV of sigma at 20/0.5 um (node time constant
3.0 ns), 13.7 mV at 40/0.5 um (4.8 ns), 8.4 mV at 64/1 um (13.7 ns) and
6.7 mV at 64/2 um (27.8 ns, 42 deg of phase margin), and 2 mV would need
about 860 um2 a device and 3.7 pF on each node. With ``out`` at 1.4 V the
gain mismatch of its two pairs adds to the offset, 26 mV of sigma at tt
(40 samples), which the offset bench cannot see.

Because the rules' zero holds only for equal consequents, the spread of F
at equal activations with the consequents of the chip test is given beside
it.

.. list-table::
   :header-rows: 1

   * - form
     - spread of F, sigma at ``out``
     - checked by
   * - planned
     - 110 / 125 mV at tt, 101 / 114 mV at ss
     - ``mult_mc``, nine cells
   * - pass
     - 4.1 / 3.9 mV at tt, 4.1 / 3.8 mV over 200 samples
     - ``pass_network``, nine rules

The spread of the pass form comes from the conductance error of each rule,
4.4% to 4.7% at a ninth of full scale and 3.9% to 4.0% at full scale (40
samples), of which about 60% is common to the pair (replica threshold and
servo offset). The 200-sample run outside CI reads 11.1% at a ninth at ss,
against 4.3% predicted, which section 4.4 explains.

4.3 Supply current
------------------

The supply is judged at ff with the ss sizing over the 121 points and the
offset state, against 200 uA. The table gives each part at ff and the share
of the architecture, section 8.

.. list-table::
   :header-rows: 1

   * - form
     - part
     - ff (uA)
     - share (uA)
     - checked by
   * - planned
     - nine cells, worst of the 121 points and the offset state
     - 190 / 188
     - 80
     - ``defuzz_planned``, nine MULT cells
   * - planned
     - CZGEN with ibias
     - 6.2 / 6.2
     - 15
     - ``czgen_opcheck``
   * - planned
     - dividers and resistive VB, all inputs at one end
     - 13.3 / 13.3
     - 20
     - ``dividers_dc``
   * - planned
     - amplifier
     - 56.9 / 57.0
     - 60
     - ``amp_op``
   * - planned
     - total
     - 265
     - 200
     -
   * - pass
     - nine servos at full scale
     - 13.5 / 13.3
     - 80
     - ``pass_cell``
   * - pass
     - nine inverting stages
     - 36.1 / hand (4.04 uA simulated for one)
     -
     - ``amp_op``
   * - pass
     - dividers and resistive VBp
     - 7.9 / 7.9
     - 20
     - ``dividers_dc``
   * - pass
     - bias, taken as CZGEN's
     - 6.2 / hand
     - 15
     -
   * - pass
     - difference amplifier
     - 62.0 / 62.5
     - 60
     - ``amp_op``
   * - pass
     - total
     - 126
     - 200
     -

The cells of the planned form draw 123 uA at tt and 188 uA at ff, because
the cell current is K (Vy - Vt) Vx and not a bias current (design review,
finding 6). The pass form's activation currents (up to 1 uA a rule) come
from the min cells and are not counted here.

4.4 Settling
------------

The settle bench leaves one rule at full scale and steps another, and 1% of
each edge must settle within 100 ns at ss, 85 C, of which the architecture,
section 5, gives 80 ns to the node and amplifier. Neither form has been
assembled, so the table gives the node and the amplifier separately.

.. list-table::
   :header-rows: 1

   * - form
     - figure
     - tt
     - ss
     - ff
     - checked by
   * - planned
     - node time constant, one full rule (ns)
     - 4.0 / 54
     - 5.4 / 62
     - 2.6 / 44
     - ``defuzz_planned``, AC of ``sum`` with c1 alone (listed miss)
   * - planned
     - node 1% settling, worse edge (ns)
     - 18 / 282
     - 25 / 321
     - 12 / 229
     - ``defuzz_planned``, c9 stepped beside c1 (listed miss)
   * - planned
     - amplifier 1% settling behind the node, worse edge (ns)
     - 76 / 75
     - 88 / 85
     - 67 / 66
     - ``amp_step``
   * - planned
     - amplifier phase margin (deg)
     - 60 / 61
     - 65 / 64
     - 56 / 58
     - ``amp_loop``
   * - pass
     - node time constant, one full rule (ns)
     - 2.8 / 3.1
     - 3.0 / 3.1
     -
     - ``pass_settle``
   * - pass
     - rule 9 stepped on beside rule 1, 1% (ns)
     - 640 / 850
     - 713 / 958
     -
     - ``pass_settle``
   * - pass
     - rule 9 stepped off, 1% (ns)
     - 64 / 100
     - 90 / 142
     -
     - ``pass_settle``
   * - pass
     - servo phase margin at a ninth of full scale (deg)
     - -17 / -77
     - -9 / -61
     - -25 / -94
     - ``pass_loop`` (listed miss)
   * - pass
     - servo phase margin at full scale (deg)
     - 57 / 31
     - 65 / 51
     - 46 / 1
     - ``pass_loop`` (listed miss at tt and ff)
   * - pass
     - amplifier 1% settling behind the node, worse edge (ns)
     - 91 / 78
     - 152 / 118
     - 61 / 156
     - ``amp_step`` (listed miss at ff)
   * - pass
     - amplifier phase margin (deg)
     - 58 / 55
     - 61 / 58
     - 53 / 52
     - ``amp_loop``

The node of the planned form is ten times slower than C_sum/g, because the
cells' regulated drain loops, not the node capacitance, set its speed. 1 pF
more on ``sum`` moves its pole only from 2.9 MHz to 2.0 MHz at tt. The pass
node itself is fast, but its servo is not stable. The activation node of the
servo has a conductance of I_a/Vr, which falls with the activation, against
a fixed 65 fF to 75 fF of input pair, so the loop has no phase margin at a
ninth of full scale at any corner, and the gate swings between about ground
and the supply 2 us after a 10% step of the activation (1.1 V to 1.9 V of
swing at tt, ss and ff, ``pass_hold``). Every figure of the pass form that
an operating point gives at a small activation is therefore taken at a
point that the rule does not hold: the surface points, the spread and the
weight at a ninth. A rule that turns on from zero also winds its servo up
to the rail first. Five changes of the servo were tried (a clamp diode, more
output current and Miller capacitance, a follower clamp, a larger Miller
capacitor with an RC shunt, and a current-mode servo). Only the last, a
common-gate device with a standing current holding the replica drain, was
stable at every activation and corner (fall edge 40 ns at tt, 278 ns at ss),
and its rise did not settle within 1.2 us. The loop at full scale is held
near 2 MHz of crossover by the 4 MHz doublet of the long mirror loads, so
80 ns would need about 10 uA to 20 uA a rule.

4.5 Surface error
-----------------

The table gives the terms of the architecture, section 8, that the study
can separate, as the largest error at ``out`` over the 121 points, against
the 20 mV of the specification.

.. list-table::
   :header-rows: 1

   * - form
     - term
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - checked by
   * - planned
     - cells on their node (mV)
     - 5.6 / 13.7
     - 5.2 / 78.5
     - 6.6 / 25.0
     - 5.2 / 24.4
     - 5.5 / 72.0
     - ``defuzz_planned``, 121 points (listed miss)
   * - planned
     - flatness of the full-scale weight across the window (%)
     - 11.4 / 10.6
     - 11.1 / 6.5
     - 13.7 / 14.2
     - 13.8 / 12.4
     - 11.2 / 6.2
     - ``mult_flat`` (listed miss at ss and ff_hot)
   * - planned
     - weight at a tenth of full scale
     - 1.003 / 0.985
     - 1.006 / 0.983
     - 1.004 / 1.002
     - 1.014 / 0.992
     - 1.008 / 0.984
     - ``mult_lin``
   * - planned
     - amplifier gain at ``out`` = 1.4 V (dB)
     - 94.9 / 95.7
     - 83.6 / 89.7
     - 99.0 / 97.0
     -
     -
     - ``amp_op`` (listed miss at ss)
   * - pass
     - rules on their nodes (mV)
     - 2.7 / 2.8
     - 1.9 / 1.9
     - 5.0 / 5.3
     - 4.3 / hand
     - 2.2 / hand
     - ``pass_network``, table model on the 121 points, transistors at four
   * - pass
     - weight at a ninth of full scale, less one (%)
     - -6.1 / -6.3
     - -6.6 / -6.7
     - -3.7 / -4.4
     - -4.2 / -4.6
     - -6.4 / -6.6
     - ``pass_cell``
   * - pass
     - amplifier gain at ``out`` = 1.4 V (dB)
     - 64.1 / 68.9
     - 55.7 / 65.5
     - 64.1 / 69.7
     -
     -
     - ``amp_op`` (listed miss at ss)

In the planned form the table model, which holds the drains and the output
mirror ideal, gives 5 mV to 7 mV. The simulated cells reach 78 mV at ss and
72 mV at ff_hot, at (0.3, 0.5) and (0.5, 0.5), where the taps are at the top
of the 1.62 V window and the output cascode has left saturation, and 14 mV
to 25 mV elsewhere from the cells' balance currents. In the pass form a rule
at a ninth of full scale weighs 4% to 7% less than its share, because the
replica averages its conductance over 50 mV, and the error peaks at
(-0.3, -0.3) and (-0.2, -0.2), where three rules at small activations sit in
weak inversion. The table model and the transistor network agree within
0.35 mV at the four points simulated, but both are operating points that the
unstable servo does not hold (section 4.4). The difference amplifier has
65.5 dB at ss with ``out`` at 1.4 V, less than the 70 dB of the
architecture, section 6, which leaves about 1.3 mV of gain error.

4.6 Area
--------

Every cell is counted one way from its sizing file, with the instance
counts of its template, until the drawn area replaces the count. A device
counts W x (L + 0.7 um) and an xhigh-poly resistor (W + 0.5 um) x
(L + 2 um), both times a layout factor of 2, and a MIM plate
(side + 1 um)^2 without the factor. The rules are counted nine times and the
dividers ten times. MULT is the exception, because its figure is that of its
drawn layout. The block is held against 20,000 um2 with the architecture's
allowance of 2,500 um2 for the ring and routing. The figures below are those
of the sizers' run on the targets of the repository (``daysizer.sizer``
modules ``passcell``, ``amplifier``, ``czgen`` and ``dividers``).

.. list-table::
   :header-rows: 1

   * - part
     - planned (um2)
     - pass (um2)
     - share (um2)
   * - nine rules, as drawn for MULT
     - 10,306
     - 3,554
     - 9,000
   * - ten dividers and the reference string
     - 19,031
     - 19,031
     - 1,500
   * - nine inverting stages
     -
     - 3,410
     -
   * - amplifier devices and compensation
     - 1,244
     - 1,058
     - 1,500
   * - 1 pF MIM load
     - 539
     - 539
     - 500
   * - feedback capacitors and resistors
     - 1,176
     - 1,450
     - 600
   * - CZGEN or bias
     - 154
     - 154
     - 200
   * - ring and routing
     - 2,500
     - 2,500
     - 2,500
   * - total
     - 34,949
     - 31,696
     - 20,000

The dividers set the area in both forms. Their xhigh-poly mismatch
(4.64 %um) needs about 520 um2 of body a divider for the 1.5 mV share of the
offset in the planned form. In the pass form, whose ALPHA is 0.1, the same
dividers give 3.7 mV, and the 1.5 mV share would need about six times the
area.

4.7 Headroom
------------

The table gives the smallest margin of every stage that the study found to
bind, at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - form
     - margin
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - checked by
   * - planned
     - triode margin of ML at the lowest tap (mV, at least 50)
     - 152 / 152
     - 118 / 124
     - 180 / 175
     - 1 / 7
     - 155 / 150
     - ``mult_op``
   * - planned
     - lowest tap with the resistive VB shifted by the divider currents
       (mV, at least 50)
     - 127 / 127
     - 98 / 98
     - 151 / 151
     - -19 / -19
     - 135 / 135
     - ``dividers_dc``
   * - planned
     - room to the output cascode at the highest tap, resistive VB (mV)
     - -7 / hand
     - -198 / hand
     - 187 / hand
     - -66 / hand
     - -168 / hand
     -
   * - planned
     - amplifier, least VDS - VDSAT (mV)
     - 69 / 67
     - 83 / 76
     - 55 / 52
     - 15 / hand
     - 87 / hand
     - ``amp_op``
   * - pass
     - full-scale gate (V, under 1.486 V at ss)
     - 1.309 / 1.310
     - 1.429 / 1.430
     - 1.219 / 1.218
     - 1.286 / 1.286
     - 1.329 / 1.329
     - ``pass_cell``
   * - pass
     - servo tail VSD (V, its VDSAT about 0.07 V)
     - 0.430 / 0.431
     - 0.341 / 0.342
     - 0.504 / 0.505
     - 0.123 / 0.125
     - 0.363 / 0.363
     - ``pass_cell``
   * - pass
     - difference amplifier, least VDS - VDSAT (mV)
     - 267 / 262
     - 88 / 147
     - 324 / 300
     - 88 / hand
     - 91 / hand
     - ``amp_op``

5 Choice of form
================

The pass form is chosen, for the reasons below.

1. The row that binds first is structural in the planned form. Its cells
   inject 183 nA to 774 nA of sigma at ss against 19 nA, from the drain
   loops' offsets and the mirror on the common-mode current, and idle cells
   inject it too. No sizing within the area closes it. The pass form has no
   such current, and it moves its offset to the amplifier, the dividers and
   the inverting stages, which are ordinary circuits that can be sized,
   trimmed or replaced.
2. The planned form's cells alone draw 188 uA at ff against 200 uA for the
   block, and the form totals 265 uA. The pass form totals 126 uA.
3. The planned node settles with the cells' own loops in 229 ns to 339 ns,
   and its cells reach 78 mV of surface error at ss. The pass node has a
   time constant of 3 ns, and its rules 1.9 mV to 5.3 mV of surface error.
4. The planned form needs 34,900 um2, the pass form 31,700 um2.

The cost of the pass form is a servo in every rule that must be made stable
at small activations and fast at turn-on, a difference amplifier whose
offset reaches ``out`` times 5, nine inverting stages, and dividers whose
mismatch reaches ``out`` times 10. These are the findings of its review
(design review, section 5), and the block is not drawn until they are
answered.

6 Rows that no form closes
==========================

The rows below close in neither form. Each is given with the best figure
and what limits it.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - best figure
     - analysis
   * - output offset
     - 15 mV at 3 sigma
     - pass form, 44 mV from the simulated parts (amplifier 13.0 mV,
       inverting stages 5.4 mV, dividers 3.7 mV of sigma); planned form
       about 330 mV
     - the pass form's amplifier and inverting stages trade offset against
       the speed of 20 uS nodes, and its dividers scale with 1/ALPHA; trim
       codes or a wider swing are the open directions
   * - settling
     - 100 ns, 80 ns for node and amplifier
     - amplifier of the planned form, 85 ns at ss; the pass rule 958 ns at
       ss and unstable at a ninth of full scale
     - the pass servo needs a new loop (a current-mode servo was stable but
       slow to rise), and the difference amplifier 118 ns to 156 ns at ss
       and ff
   * - output amplifier gain at 1.4 V
     - 70 dB at ss
     - planned form 89.7 dB; pass form 65.5 dB
     - each pair of the difference amplifier carries 0.1 V of difference at
       the edge of the range and compresses
   * - area
     - 20,000 um2
     - pass form 31,696 um2, counted with instance counts
     - the ten dividers take 19,031 um2 of it for their matching
       (section 4.6)

The pass form closes the injection at Vy+ = Vy- and the supply current
(126 uA of 200 uA), and its rules' surface error of 5.3 mV leaves room in
the 20 mV, once the servo holds the operating points at which it was
computed.
