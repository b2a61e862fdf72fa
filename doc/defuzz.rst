============================
DEFUZZ assembled schematic
============================

1 Design
========

DEFUZZ is the pass-conductance form of the DEFUZZ architecture, section
12.2, built at transistor level with every part real. Nine rule cells sit
between their tap stages and the summing nodes s+ and s-, one servo bias
serves the nine, and every level is a tap of the reference's one string.
The readout is a difference amplifier with two PMOS pairs. Pair a compares
s+ with y+ of a tenth copy of the tap stage, whose consequent is ``out``,
and pair b compares y- of that copy with s-. The loop settles where the
copy's y+ - y- equals s+ - s-, so ``out`` equals the weighted mean of the
consequents whatever VDD, the string and ALPHA, and each pair works near
balance. ``out`` carries the 1 pF load (sky130_fd_pr__cap_mim_m3_1) on
chip. Every bias comes from ``ibias``, through the reference's NMOS diode.

The rule cell, its tap stages, the servo bias and the reference are those of
the DEFUZZ rule cell note. The netlist is ``build/netlist/defuzz.spice``,
written by ``daysizer.block`` from the tap stage, rule and readout templates
and ``templates/defuzz.spice.j2``.

2 Pins
======

The block has the pins below, in the order of its subckt.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - pin
     - direction
     - function
   * - c1 to c9
     - input
     - activation current of rule i, 0 to 1 uA (full scale), sourced into
       the rule's gate
   * - y1 to y9
     - input
     - consequent of rule i, 0.4 V to 1.4 V, into the rule's tap stage
       (two 1 MOhm chains)
   * - out
     - output
     - weighted mean of y1 to y9, 0.4 V to 1.4 V, with 1 pF on chip
   * - ibias
     - input
     - bias current of 2 uA, sunk into an NMOS diode
   * - vdd, vss
     - supply
     - 1.8 V and ground

Rule i is 3a + b + 1, with a the set of x1 and b the set of x2, each in the
order NB, ZE, PB. The pins cz of the planned form and the activation
voltages are gone, because activations are currents and an idle rule carries
no current at any consequent.

3 Readout
=========

The readout is sized by ``daysizer.sizer.readout`` from
``sizing/readout.toml``. Its devices are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 40

   * - group
     - W / L (um), fingers
     - role
   * - pair
     - 16 / 2, 4, four devices
     - pairs a and b, each in its own well
   * - tail
     - 8 / 4, 8, two devices
     - 4 uA a pair, a mirror of the reference's vbp
   * - load
     - 4 / 4, 2, two devices
     - NMOS mirror shared by both pairs
   * - driver
     - sized to the load diode's gate voltage, L = 1
     - NMOS common source into ``out``
   * - source, pdiode, nbias
     - 120 / 2, 30; 16 / 2, 4; 4 / 4, 2
     - 15 uA output source on its own weak-inversion diode, fed by a copy of
       the ibias diode
   * - compensation
     - Miller MIM with a zero resistor of 6 / gm of the driver
     - loop crossing of 3 MHz at ss

The output source has its own diode with wide fingers, because the tap
stage's bias finger leaves it out of saturation with ``out`` at 1.4 V and
1.62 V, where the readout's gain fell to 57 dB. The copy of the tap stage
in the loop runs its level amplifiers' first stage at four times the tail
current (``readout_scale`` of the tap stage's targets), because the copy's
lag of about 40 ns at ss rang the readout's loop (section 6).

4 Benches
=========

``daysizer.block`` writes the decks of the table below from
``benches/defuzz_*.sp.j2``, and ``signoff run signoff/defuzz.toml`` runs
them on the schematic at tt, ss and ff. Every deck drives the pins with
ideal sources: the supply, ``ibias``, the consequents and the activation
currents, which stand for the min cells of the next release and hang on a
supply of their own, so that I(vdd) is the current into vdd and ``ibias``.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - bench
     - what it runs
   * - surface
     - DC operating points at the 121 points of the chip-test surface, the
       offset state and the cases of the design review: unequal activations,
       the two-rule case, the transposed pair, case R2 at the corner's
       supply and at 1.62 V and 1.98 V, and rule 1 idle with y1 at 0.4 V,
       0.9 V and 1.4 V (finding 25)
   * - settle
     - c1 at full scale with y1 = 0.4 V while c9 steps on and off with
       y9 = 1.4 V, then the mirror of case R3 (c9 held, c1 stepping), 1 ns
       edges, each judged over 1.5 us to 1% of 0.5 V, the largest printed
   * - offset
     - every activation at a ninth of full scale, every consequent at
       0.9 V, and the same activations with the chip-test consequents
       (spread), over the locked 40 samples
   * - offset_one
     - case R1, c5 alone at full scale, 40 samples
   * - readout_gain
     - the readout alone, s+ swept against ideal levels, gain where ``out``
       crosses 1.4 V

An operating point of the block takes about 2,000 Newton iterations from
nothing, and a gmin step on a mismatch draw overflows the voltage
coefficient of the xhigh-poly resistors in the tap stages. The decks
therefore start every operating point from the block's own operating point
at tt (``build/benches/defuzz_nodesets.inc``, written by ``make benches``),
which takes 9 to 15 iterations. Case R1 has its own, from c5 alone at full
scale, because eight idle gates lie too far from the offset state's.
