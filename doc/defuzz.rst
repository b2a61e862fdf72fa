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
       (two 1 MOhm chains), from a low-impedance source. The figures of
       section 5 hold with ideal sources, and a source of a few kOhm fails
       the surface row at ff.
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
1.62 V, where the readout's gain fell to 57 dB.

The copy of the tap stage in the loop runs its level amplifiers' first stage
at four times the tail current (``readout_scale`` of the tap stage's
targets), because a plain copy lagged ``out`` by about 40 ns at ss and rang
the readout's loop (section 6). Each of its two amplifiers drives one gate
of a readout pair (about 70 fF) and has its own Miller capacitor and zero
resistor, sized by the tap sizer from its own gm1 and gm6 (``[copy]`` of
the tap stage's targets). The follower of y+ (``tapampf``) closes its loop
in full and takes a 13.84 um capacitor with a zero resistor of 3 / gm6; the
inverting stage of y- (``tapampfm``) returns two thirds of its output at
high frequency and takes 10.74 um with 4.5 / gm6. With the tap's own
compensation (7.77 um, 5 / gm6) the follower had no margin and oscillated
at 31 MHz at ss, 1.62 V, -40 C.

The loops of the copy are checked by the tap study (``tap_copy_loop``):
each is broken at its amplifier by voltage and current injection, with the
reference, the readout, its 1 pF load and the outer loop through the copy
all real and ``out`` held at 1.4 V by ideal sources on s+ and s-. The table
below gives the run of ``python3 -m daysizer.study.tap`` on this design,
beside the sizer's prediction. The study holds the copy to 45 deg, below the
tap's 60 deg, because a slower copy slows the readout (section 6).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13

   * - loop of the copy, out at 1.4 V
     - tt
     - ss
     - ff
     - ss, -40 C
   * - follower of y+: crossing (MHz) / margin (deg)
     - 13.9 / 62
     - 11.4 / 71
     - 17.9 / 50
     - 14.8 / 70
   * - the same, predicted by the sizer
     - 17.9 / 58
     - 14.5 / 69
     - 22.3 / 46
     - 19.6 / 61
   * - inverting stage of y-: crossing (MHz) / margin (deg)
     - 11.8 / 83
     - 9.6 / 86
     - 16.6 / 79
     - 13.5 / 80
   * - the same, predicted by the sizer
     - 12.6 / 62
     - 10.4 / 69
     - 15.6 / 53
     - 13.5 / 70

The sizer reads the inverting stage's margin 17 deg to 26 deg below the
bench at tt, ss and ff, and the cause is not found. The study lists these
three rows as known misses.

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
       0.9 V, over the locked 40 samples; then a transient carries the
       consequents in 100 ns to those of the chip test at the same
       activations, and the spread of F is read 680 ns later, with its
       change over the last 100 ns (``spread_drift_mv``)
   * - offset_one
     - design review case R1, 40 samples: from the offset state a
       transient ramps c5 to full scale and the other activations to 0 in
       100 ns, and out - 0.9 V is read 680 ns later, with its change over
       the last 100 ns
   * - readout_gain
     - the readout alone, with the reference and a tap stage on ``out``:
       a servo of ideal elements sets s+ - s- so that ``out`` sits at
       1.4 V (then 0.9 V), and an AC run at 1 Hz, where the servo is open,
       reads the gain from s+ - s- to ``out``
   * - surface_supply
     - case R2 with vdd at 1.62 V and at 1.98 V, carried through the nine
       cases by one transient, 1 us a case
   * - ringing
     - at ss, -40 C, 1.62 V and 1.98 V only (row ``ringing_cold``): from
       the offset state a transient carries c9 to full scale and the other
       activations to 0 with the chip-test consequents (y9 = 1.4 V), and
       2.3 us later c5 joins it at full scale (case R2, y5 = 0.9 V). 300 ns
       into each state c9 steps to 0.95 of full scale in 1 ns, and the
       peak-to-peak of ``out`` over the state's last 1 us is read. The
       larger of the two is held to 5 mV (1% of 0.5 V). The mean over the
       same windows is read against each state's centre of gravity, and a
       state more than 50 mV from it prints no peak-to-peak

An operating point of the block takes about 2,000 Newton iterations from
nothing, and a gmin step on a mismatch draw overflows the voltage
coefficient of the xhigh-poly resistors in the tap stages, which ngspice
reports as an error. The decks therefore start every operating point from
the block's own operating point at the corner they run at
(``build/benches/defuzz_nodesets.inc``, written by ``make benches`` from
three ngspice runs), which takes 9 to 15 iterations. States far from the
offset state are reached by a transient (the spread, case R1 and case R2 at
the ends of the supply), not by a fresh operating point. A DC sweep of the
consequents in place of the spread's transient failed to converge on two of
the 120 draws, at every step from 0.125 down to 0.025 of the way: on those
draws a rule's replica window nearly closes (in ss sample 6 rule 4's replica
has about 1 mV across it and its gate sits 0.18 V above the others), so
Newton's method stalls, gmin stepping takes over and overflows the
xhigh-poly model. A transient of the same draw settles without trouble.

The ringing deck runs at ss, -40 C, and starts from the block's operating
points there at 1.62 V and 1.98 V (``build/benches/defuzz_nodesets_cold.inc``,
found from the ss and ff guesses when the decks are written, with every
node checked to lie within the supply). From the ss guess itself, gmin
stepping ended on a false state, with the copy's inverting stage at 142 V
and ``out`` at -0.96 V, which sat still and read 0.001 mV of ringing, and
source stepping with ngspice's transient operating point ended with
``out`` at 2.36 V. The deck's check of each state's mean against its centre
of gravity refuses such a state.

The readout of the transient was compared with the DC sweep on the 118
draws where both ran (the clean clone of 4e685e6 and ``signoff sim`` of the
offset bench on this design): the spread differs by at most 0.89 mV (ff
sample 2), within ngspice's default tolerance at ``out`` (section 7).
Case R1 by the transient reads -19.91 mV and -13.38 mV at tt samples 4 and 9,
where operating points of that state gave -19.9 mV and -13.3 mV.
The readout's gain by the servo and AC run reads 70.22 dB at ss, where a
DC sweep of s+ over 8 mV in 10 uV steps on the same readout gave 70.3 dB.

5 Results
=========

The table below gives the binding rows on the schematic at tt, ss and ff,
from ``signoff run signoff/defuzz.toml`` in ``.ci/run`` on a clean clone of
bc65128 (2,077 s). In that run ss sample 24 of the offset bench, and ss
sample 6 of case R1, ended in the xhigh-poly overflow error, so signoff
voids the row and gives no figure (section 7). The offset, spread and case
R1 figures below are computed from that run's logs, over the 39 samples
that gave a value at ss. The layout rows stay in ``signoff/pending`` until
DEFUZZ is drawn. The margin is the limit less the worst corner. For the
offset, signoff judges the mean plus 3 sigma of the 40 samples against the
specification's limit.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 12

   * - row
     - tt
     - ss
     - ff
     - limit
     - margin
   * - worst surface error over the 121 points (mV)
     - 12.9
     - 8.8
     - 19.1
     - 20
     - 0.9
   * - largest supply over the points and the offset state (uA)
     - 171.7
     - 170.5
     - 172.7
     - 200
     - 27.3
   * - settling, worst of four edges (ns)
     - 245
     - 222
     - 197
     - 100
     - -145
   * - offset, mean + 3 sigma over 40 samples (mV)
     - 66.9
     - 68.1
     - 65.9
     - 15
     - -53.1

The project's own rows on the same run are below. They gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 11 11 11 11

   * - row
     - tt
     - ss
     - ff
     - bound
   * - c9 full, c5 at a quarter, out - F (mV)
     - -7.3
     - -4.2
     - -11.8
     - +/-20
   * - c9 full, c5 at a tenth, out - F (mV)
     - -6.3
     - -4.5
     - -9.2
     - +/-20
   * - two-rule case, out - 1.15 V (mV)
     - -5.2
     - -3.8
     - -6.3
     - +/-20
   * - transposed pair, out - 0.4 V (mV)
     - 3.4
     - 1.8
     - 5.7
     - +/-20
   * - case R2, worst of nine (mV)
     - 7.5
     - 3.8
     - 15.3
     - 20
   * - case R2 at 1.62 V / 1.98 V (mV)
     - 10.3 / 7.8
     - 7.0 / 3.7
     - 15.8 / 15.5
     - 20
   * - idle rule 1, change of out over y1 (mV)
     - 0.8
     - 0.4
     - 1.3
     - 5
   * - offset state without mismatch (mV)
     - -0.3
     - -0.3
     - -0.1
     - +/-15
   * - spread of F, mean + 3 sigma over 40 samples (mV)
     - 140.5
     - 184.5
     - 138.5
     - 20
   * - largest drift of the spread's read over its last 100 ns (mV)
     - 0.16
     - 0.65
     - 0.06
     - 0.5
   * - case R1, c5 alone at full scale, mean + 3 sigma over 40 samples (mV)
     - 87.1
     - 89.5
     - 84.4
     - 15
   * - largest drift of case R1's read over its last 100 ns (mV)
     - 0.30
     - 0.16
     - 0.30
     - 0.5
   * - readout's open-loop gain with ``out`` at 1.4 V (dB)
     - 74.9
     - 70.2
     - 76.8
     - at least 70 at ss

The offsets are signed, and their means lie between -4.4 mV and -2.5 mV,
so the mean less
3 sigma reaches -74.9 mV, -73.2 mV and -74.7 mV at tt, ss and ff. Case R1
carries the offsets of one rule and its tap stage unaveraged, and its sigma
is 28 mV to 30 mV against 23 mV to 24 mV for the offset state. The drift of
the spread's read misses its 0.5 mV at ss in sample 17 alone (0.65 mV,
section 7).

The project's binding row ``ringing_cold`` reads 0.15 mV at ss, -40 C,
1.62 V and 0.17 mV at 1.98 V, both in the state with c9 alone, against
5 mV, and ``out`` sits 10.0 mV and 9.0 mV below its centre of gravity there
(the same CI run). In case R2 the swing is below 0.01 mV. Outside CI the same deck reads 0.37 mV at ff, -40 C, 1.98 V
with high passives and 0.74 mV at ff, 1.62 V, 85 C (hand runs with
``daysizer.spice``'s models).

The surface error peaks at (0.3, 0.2) and (-0.3, -0.2), where rules below a
tenth of full scale weigh in weak inversion, as in the rule cell note's
network bench. The readout adds little to it: the offset state reads
within 0.4 mV of 0.9 V without mismatch.

6 Rows that do not close
========================

Settling and offset miss on the schematic. Each was tried three times
beside the final design. The attempts ran the block's own decks with
``daysizer.spice`` on variant netlists written by the sizers from edited
targets; they are not in the repository.

Settling is judged at ss, where the worst edge of the final design is the
figure of section 5.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - change from the readout as first sized (crossing 5 MHz, zero
       2.5 / gm, load 8/8 um, plain copy of the tap stage)
     - ss (ns)
     - tt (ns)
   * - none: ``out`` rings for the whole window
     - 1,362
     - 1,486
   * - crossing 3 MHz, zero 6 / gm, load 4/4 um
     - 348
     - 255
   * - the same with the copy at four times the tail current
     - 207
     - 177
   * - the same with the copy's resistors at a quarter of their value
     - 255
     - 217
   * - the final copy with the readout's crossing raised by a smaller
       Miller capacitor (8.2 um side)
     - 344
     - 396
   * - the copy with its own compensation, stable at every corner and at
       ss, -40 C (final)
     - 222
     - 245

The rules settle within about 40 ns of a step at ss (s+ - s- in the settle
bench), so the readout's loop sets the figure. Its crossing must stay
below the copy's closed-loop poles, 5 MHz to 7 MHz at ss, and a 3 MHz
crossing gives a time constant near 50 ns, about 230 ns to 1%. Reaching
100 ns needs a copy above about 30 MHz and a readout crossing near 10 MHz,
and the rule's own rise from zero with an ideal pin current is 112 ns at ss
(DEFUZZ rule cell note, section 5), which the rule's second round takes up.

The offset attempts ran the ``offset`` deck at tt over seeds 1 to 40.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - change
     - offset, 3 sigma (mV)
     - spread, 3 sigma (mV)
   * - none (final design)
     - 70.9
     - 137
   * - readout pairs 32/4 um, four times the gate
     - 62.4
     - 134
   * - pairs 24/2 um and loads 1/8 um in every level amplifier of the tap
       stages, twice the gate
     - 60.2
     - 126

Four times the gate in the tap stages' level amplifiers was refused by the
tap sizer, whose follower no longer recovers from a 2 fC kick within 5 us.
By hand the offset at ``out`` is five times the sum of the readout's input
offset (2.7 mV of sigma from the sizer), y+ - y- of the copy of the tap
stage (about 4 mV) and a third of that of the nine rules' tap stages,
about 25 mV of sigma, 75 mV at 3 sigma, against the 71 mV measured. The
limit of 15 mV needs each term about five times smaller, or 25 times the
gate, which the summing nodes' capacitance and the tap stages' loops cannot
carry. A trim of the readout, found at 1.8 V and 27 C and held over the
corners, is the feature that the architecture allows beside the binding
row, and it is not built. The spread of F is set by the rule's conductance
sigma (DEFUZZ rule cell note, section 5), which the rule's second round
takes up.

7 Not done
==========

- The surface misses the specification's 20 mV at ss, -40 C: 22.9 mV at
  (0.3, 0.2) at 1.62 V and 24.2 mV at (-0.3, -0.2) at 1.98 V, with case R2
  at 18.0 mV and 21.4 mV. These are operating points of the surface deck
  from the block's offset state found at each crossing, and a transient
  from the offset state to the worst point of each reads -23.0 mV and
  24.3 mV. The error peaks at the points where it peaks at ff (section 5),
  and it is not mended. At ff, -40 C,
  1.98 V with high passives the surface reads 19.0 mV (19.3 mV by the
  transient), at ff, 1.62 V, 85 C 11.0 mV and at ss, 1.62 V, 85 C with low
  passives 9.1 mV. These crossings are hand runs of the decks with
  ``daysizer.spice``'s models, not signoff's.
- In the CI run on bc65128, ss sample 24 of the offset bench and ss sample 6
  of case R1 ended in the xhigh-poly overflow error of a Newton step from
  the block's guess, so the offset row has no signoff figure and the
  spread and case R1 rows read as not measured. With the previous servo
  bias (the tap's compensation, a 1/2 um follower device, a 4/1 um
  capacitor) the same draw of the offset bench converges and reads
  -45.7 mV. The offsets of section 5 are computed from the 39 samples
  that gave a value. This is not mended.
- The drift of the spread's read reaches 0.65 mV against 0.5 mV at ss in
  sample 17 of the same run. There ``out`` rings slowly after the
  consequents' ramp, 1.2 mV peak to peak from 500 ns to 800 ns, and is
  moves by 0.04 mV from 1.2 us to 1.4 us. With the previous servo bias the
  same draw rings 1.5 mV peak to peak and its drift reads 0.26 mV, at
  another phase of the ring. The read time is not moved.
- The trim of the readout (issue's item 4, a feature) is not built, so no
  trimmed offset row exists.
- The planted fault of the doubled pass W of rule 9 is not built; the
  surface bench prints its clean two-rule figure.
- ngspice's default relative tolerance (1e-3) allows about 0.3 mV on the
  summing nodes, up to 1.5 mV at ``out``; the offset runs were not repeated
  with a tighter one.
- Area: the readout counts 2,095 um2 with its 1 pF load, and the nine rules
  with their servo bias 4,338 um2 on the sizer's roll-up. The tap stages,
  the reference and the block total are not rolled up, and the area row
  waits for the layout.
