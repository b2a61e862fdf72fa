=====================================
DEFUZZ rule cell, taps and reference
=====================================

1 Design
========

Each rule of the pass-conductance form is a pair of nfet_01v8 pass devices,
P+ from the tap y+ to the summing node s+ and P- from y- to s-, whose common
gate ``c`` is set by a servo so that the pair's conductance follows the
rule's activation current. The activation current flows into ``c``, and a
replica of the pass devices, whose drain is held at ``rhi`` by a cascode and
a folded-cascode booster and whose source sits at ``rlo``, draws its own
current out of the same node through the cascode. The gate therefore
integrates the activation against the replica current, and settles where
the replica carries the activation across vr = rhi - rlo. This is the
single-pole servo of the DEFUZZ architecture, section 12.2, item 3, and its
static error comes from the booster alone, not from a standing source and
sink.

The cells of this note are the rule (``templates/rule.spice.j2``, subckt
``rule``), the servo bias shared by the nine rules (subckt ``servobias``),
and the taps, level amplifier and reference (``templates/tap.spice.j2``,
subckts ``tap``, ``tapamp`` and ``reference``). Their sizers are
``daysizer.sizer.rule`` and ``daysizer.sizer.taps``, and ``make study`` runs
their checks, ``daysizer.study.rule`` and ``daysizer.study.tap``.

2 Pins
======

The rule cell has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - pin
     - direction
     - function
   * - yp, ym
     - input
     - taps of the rule's consequent, driven by the rule's tap stage
   * - sp, sm
     - inout
     - summing nodes s+ and s-, shared by the nine rules
   * - c
     - input
     - activation current, 0 to 1 uA, sourced by the min cell's output
   * - rlo, rhi
     - input
     - ends of the replica window, from ``servobias``
   * - vbp, vbn, vbnc, vfl
     - input
     - bias of the booster and the idle floor, from the reference and
       ``servobias``
   * - vdd, vss
     - supply
     - 1.8 V and ground

3 Levels and the one reference
==============================

Every level is a tap of one resistor string from vdd to vss in the
reference, so every level is proportional to VDD. At 1.8 V the levels are
vcm = 0.30 V, vr = 40 mV about vcm, and the tap stages make
y+ = vcm + ALPHA (y - VDD/2) and y- = vcm - ALPHA (y - VDD/2) with
ALPHA = 0.1. The centre of the consequents is therefore VDD/2, not 0.9 V.

The choice is the second of item 1 of the architecture's section 12.2: the
output loop closes through a copy of the tap path. The readout of the next
block reads s+ - s- and drives ``out`` into a tenth tap stage, whose
y+ - y- it holds equal to s+ - s-. ``out`` then equals the consequent that
the taps would need, so the centre, ALPHA and every level of the string
cancel whatever VDD and the consequents, and only the mismatch of the
stages remains. A string hung on one buffered node would still leave the
centre at a level that moves with VDD or with the buffer's offset, which is
finding 25 of the design review. The network bench of section 6 closes the
same loop with an ideal difference and two copies of the tap stage.

``rlo`` and ``rhi`` carry current: the nine replicas sink up to 9 uA into
``rlo`` in steps of 1 uA. Each is driven in ``servobias`` by a flipped
follower, which sinks the steps at a low impedance, inside the loop of a
level amplifier that holds its output on the reference's level. A plain
follower of the reference moved ``rlo`` by 26 mV on one full-scale step at
ss, and a flipped follower with a matched level device left vr 1.4% high
and the window's centre a few mV off vcm, which moves the weight by about
3% a mV near a ninth.

Each level amplifier (``tapamps``) is compensated by the tap sizer for its
own use (``[servo]`` of the tap stage's targets): a 15.25 um Miller
capacitor, which puts its loop's crossing near 2.5 MHz at ss, and a zero
resistor of 1 / gm of its driver. The follower's own loop crosses at 60 MHz
to 110 MHz, set by the 8/1 um capacitor on the sink's gate, against a second
pole at its output, where the 2/1 um follower device drives the nine rules.
With the tap's compensation on the level amplifier, a 1/2 um follower device
and a 4/1 um capacitor, the loop of ``rhi`` rose back above unity near
33 MHz at -40 C with high passives, and DEFUZZ oscillated there.

The servo study (``python3 -m daysizer.study.servo``, part of ``make
study``) breaks each of the four loops by voltage and current injection,
the level loops at the amplifier's output and the followers at the sink's
gate, with the reference and the nine rules real, case R2's activations
(c5 and c9 at full scale) and the chip-test consequents. It holds the level
loops to 60 deg, the followers to 45 deg and the least distance of the loop
gain from -1 to 0.5. The table below gives its run on this design as phase
margin (deg) and that distance. The crossings are at -40 C with high
passives: ss at 1.62 V and 1.98 V, and ff at 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - loop
     - tt
     - ss
     - ff
     - ss, 1.62 V
     - ss, 1.98 V
     - ff, 1.98 V
   * - level loop of ``rlo``
     - 83 / 0.88
     - 85 / 0.90
     - 81 / 0.84
     - 86 / 0.83
     - 86 / 0.80
     - 86 / 0.79
   * - level loop of ``rhi``
     - 83 / 0.88
     - 85 / 0.90
     - 82 / 0.83
     - 87 / 0.84
     - 86 / 0.81
     - 86 / 0.79
   * - follower of ``rlo``
     - 63 / 0.73
     - 66 / 0.74
     - 60 / 0.72
     - 59 / 0.70
     - 58 / 0.70
     - 58 / 0.70
   * - follower of ``rhi``
     - 56 / 0.69
     - 55 / 0.68
     - 57 / 0.70
     - 52 / 0.64
     - 54 / 0.67
     - 54 / 0.67

4 Servo
=======

The pass devices are 0.43/0.5 um and the replica 0.42/0.5 um. The replica's
chord across vr reads 1% to 4% above the conductance of the pass devices at
their centre, through the body effect at full scale and the exponential
channel near a ninth, and the 10 nm step of width puts it back near zero.
vr = 40 mV keeps the weak-inversion part of that error within 3% at a
ninth; the full-scale activation current of 1 uA then gives 25 uS at 1.8 V.

The servo loop is the gate's integrator with the replica drain as its
second pole. In weak inversion the drain pole and the loop's crossing both
scale with the activation current, and their ratio is the ratio of the gate
capacitance to the drain's, so the booster's input pair, which sits on the
drain, must stay small (1/0.5 um). A 300 kOhm resistor in series with the
2/0.5 um gate capacitor puts a zero near the full-scale crossing, and a
1 MOhm resistor from the drain to ``rhi`` keeps the drain's pole up at small
activations without a standing current: only the booster's offset drives a
current through it. An idle floor of 0.3 nA to 0.8 nA (the tables at ss and
ff), two mirror ratios below the bias, holds an inactive gate near
threshold.

5 Results
=========

The table below gives the rule's figures against the targets of the
rule-cell issue, from ``make study`` in ``.ci/run`` on a clean clone of
d3d1a3c, with the activation from a copy of the min cell's output device at
the rule's full scale. The targets are those of the rule-cell issue; the
settling target is at ss.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14

   * - figure
     - tt
     - ss
     - ff
     - target
   * - servo margin at a hundredth / a ninth / full scale (deg)
     - 82 / 75 / 69
     - 83 / 73 / 66
     - 82 / 77 / 80
     - at least 60
   * - servo crossing at a hundredth / a ninth / full scale (MHz)
     - 3.0 / 25 / 44
     - 2.3 / 19 / 29
     - 3.8 / 34 / 74
     -
   * - booster loop margin, worst of the three levels (deg)
     - 46
     - 46
     - 45
     -
   * - conductance error at a ninth / full scale (%)
     - 0.0 / -1.0
     - -0.5 / +0.6
     - +2.9 / -2.2
     - within 3
   * - conductance sigma at a ninth / full scale, 40 samples (%)
     - 75 / 63
     - 104 / 49
     - 73 / 52
     - reported
   * - idle conductance over full scale (%)
     - 0.057
     - 0.031
     - 0.076
     - at most 0.1
   * - full-scale gate / servo range (V)
     - 1.13 / 1.60
     - 1.17 / 1.40
     - 1.12 / 1.80
     - under the range
   * - supply of one rule (uA)
     - 1.94
     - 1.93
     - 1.94
     -
   * - 1% settling 0 to full scale / 0 to a ninth / full scale to 0,
       min cell output device (ns)
     - 126 / 299 / 174
     - 140 / 296 / 185
     - 158 / 311 / 157
     - at most 60 at ss
   * - the same with an ideal pin current (ns)
     - 96 / 57 / 44
     - 112 / 71 / 54
     - 126 / 46 / 35
     - at most 60 at ss

The servo meets its margin, conductance and floor targets at the three
corners and misses its settling at ss. The conductance is within 3% of the
activation, where the activation is read against the design's vr at the
corner's supply, and the replica window holds vr within 0.03 mV. The nine
rules and their servo bias count 4,338 um2 with the instance counts of
their templates (452 um2 a rule, 273 um2 for the bias without its two level
amplifiers, which are counted with the tap stages). The servo bias
draws from vdd beside the rules, and its supply is not measured by these
benches.

The booster's pair is 1/0.5 um because its gate capacitance sits on the
replica drain. Larger pairs were tried (4/1 um and 8/1 um): the servo's
margin at a ninth fell to 19 deg and -63 deg at ff. The price is the
booster's offset, about 14 mV of sigma at ss against vr = 36 mV, which
gives the conductance sigma of the table. That sigma does not reach the
offset row of the block, whose consequents are all at the centre, but it
sets the spread of F at unequal consequents.

6 Network
=========

The network bench puts the nine rules on s+ and s- with their real tap
stages, the reference and the servo bias, and steps through the 121 points
of the chip-test surface in one transient, 1 us a point. s+ - s- is read by
an ideal difference and mapped back through two copies of the tap stage at
0.4 V and 1.4 V. The worst errors over the 121 points are below, with the table model of the
sizer beside them (the same run).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - figure
     - tt
     - ss
     - ff
     - share
   * - worst error, simulated (mV)
     - 12.3 at (0.3, 0.2)
     - 8.1 at (0.3, 0.2)
     - 18.9 at (-0.3, -0.2)
     - 12
   * - worst error, table model with ideal taps (mV)
     - 7.8 at (-0.2, -0.2)
     - 5.5 at (-0.2, -0.2)
     - 11.8 at (-0.2, -0.2)
     -
   * - supply of the nine rules, largest over the points (uA)
     - 17.5
     - 17.4
     - 17.5
     -

The share is the network's part of the surface budget that the study used
(12 mV); ff misses it. A point of one rule at full scale reads 3 mV to 4 mV
off at tt, the tap stages' own transfer error times 5, and the largest
errors sit where three rules below a tenth of full scale weigh in weak
inversion.

7 Attempts on the settling and the spread
=========================================

The settling of a rule is bounded by two things. The first is the
activation source: the min cell's output device, at L = 2 um, starves at
zero current, so its diode node takes about 280 ns to turn on to a ninth
and 124 ns to 165 ns to turn off to 1% of full scale on its own (a copy of
it alone into a fixed level, hand deck at tt, ss and ff). No rule can settle
faster than its source. The second is the booster's slew: an idle cascode
carries only the floor, and a rule turning on waits for the booster to
lift the cascode's gate by about 0.35 V, during which its own gate runs up
to about 1.7 V.

Three changes were tried beside the final design. The figures of the first
two come from hand decks of the rule with ideal rlo, rhi and bias, and those
of the third from the repository's benches with the clamp added; all three
were run while the design was chosen and are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - change
     - gain
     - loss
   * - no zero at the gate capacitor, booster of 1 uA
     - settling at ss with an ideal pin current 39 ns, 50 ns and 22 ns
     - servo margin at full scale 52 deg to 56 deg
   * - booster of 2 uA, with the zero
     - margins 68 deg to 89 deg; settling at ss with an ideal pin current
       53 ns, 67 ns and 55 ns
     - idle conductance 0.12% of full scale at ss, and 2 uA more a rule
   * - a clamp that holds an idle cascode's gate near its active level
     - settling 0 to full scale at ss with an ideal pin current 77 ns,
       against 112 ns
     - conductance at a hundredth pulled to zero and at a ninth by 7% to
       14%, so it was removed

The settling target therefore needs a faster activation source (a shorter
output device in the min cell, or a standing floor in it) and a booster
that does not slew from idle, and a replica drain whose pole stays above
the servo's crossing with a larger, better-matched booster pair. The first
lies in the min cell, the others in a servo with a feed-forward of the
cascode's gate, which is not built.
