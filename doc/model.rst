=====================================================
Reference model of the fuzzy controller core
=====================================================

1 Design
========

``daysizer.model`` computes the control surface that DEFUZZ must produce,
on the external scale in volts, from eqs. 2, 7, 9, 11 and 12 of "Variable
Universe Adaptive Fuzzy Logic Controller CMOS Analog Chip Implementation"
(sections 2.1, 2.2, 3.2 and 3.4). Each input x1, x2 has three sets NB, ZE
and PB. Rule i = 3a + b + 1 takes set a of x1 and set b of x2, its
activation is the min of the two memberships, and the output is the centre
of gravity of the nine consequents. Every bench of DEFUZZ takes its expected
values from this model, through the points file of section 5.

The model holds no circuit. It is held to hand values that are worked in the
tests from the equations alone (section 6), so that a fault in the model
cannot pass the benches that read it.

2 Sets of one input
===================

The sets are defined below. h is the half-width sqrt(2 Iss/Kp) of the
membership pair.

.. list-table::
   :header-rows: 1

   * - set
     - equation
     - parameters
     - value at -0.5 V, 0 V, +0.5 V
   * - NB
     - eq. 9, Io / (2 Iss)
     - Vw = -0.25 V, h = 0.25 V
     - 1, 0, 0
   * - ZE (variable universe)
     - eq. 7
     - x0 = 0, support +-0.5 V, gamma = 4
     - 0, 1, 0
   * - PB
     - eq. 9, complementary output, 1 - Io / (2 Iss)
     - Vw = +0.25 V, h = 0.25 V
     - 0, 0, 1
   * - ZE (conventional)
     - two pairs of eq. 9
     - Vw- = -0.15 V, Vw+ = +0.15 V
     - 0, 0.768, 0

Eq. 9 survives in the paper only as flattened text. The model reads it as
the output current of one pair, Iss plus or minus half of the pair's
differential current, so that it runs from 2 Iss below the window to 0 above
it and passes Iss at Vw. Where Vi - Vw passes -h or +h the current is held at 0 or
2 Iss, where the square root of eq. 9 would otherwise turn imaginary. With
this reading NB spans -0.5 V to 0 V and PB spans 0 V to 0.5 V, as the
architecture places them.

The conventional ZE is the difference of two such pairs, centred 0.3 V
apart. Its peak is 0.768, not 1, as the chip's circuit gives it. The centre
of gravity does not need normalised sets, so the peak is left as it is.

Eq. 7 stands in for the triangle rescaled by the universe factor,
mu(x / alpha(x)) with alpha(x) = 1 - 0.65 exp(-4 x^2) (eq. 4). Figure 1 shows
the three ZE shapes and the sets of both modes.

.. figure:: figures/model_membership.png

   Figure 1. ZE of eq. 7 against the rescaled triangle, their difference,
   and the sets of one input in both modes (``make model-figures``).

The difference of eq. 7 from the rescaled triangle, printed by
``make model-figures``, is listed below. It is symmetric in x.

.. list-table::
   :header-rows: 1

   * - where
     - eq. 7 minus rescaled triangle
   * - largest, 1 mV steps
     - +0.0687 at x = +-0.244 V, where the rescaled triangle reaches 0
   * - x = +-0.1 V
     - -0.0578
   * - x = +-0.2 V
     - +0.0262
   * - x = +-0.3 V
     - +0.0256
   * - x = +-0.4 V
     - +0.0016
   * - x = 0 and +-0.5 V
     - 0

3 Rule table
============

The consequents are those of the chip test of section 3.5 of the paper, in
volts about the 0.9 V reference of DEFUZZ.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - x1 \\ x2
     - NB
     - ZE
     - PB
   * - NB
     - y1 = -0.5
     - y2 = -0.2
     - y3 = 0
   * - ZE
     - y4 = -0.2
     - y5 = 0
     - y6 = 0.2
   * - PB
     - y7 = 0
     - y8 = 0.2
     - y9 = 0.5

Eq. 2 gives the output with equal weights. Eq. 12 gives the node voltage at
which the multiplier currents of eq. 11 sum to zero, sum K_i c_i (y_i - Vo)
= 0, which is the mean weighted by K_i c_i. With equal K both are the same,
and a cell whose K differs moves the mean (two rules at full scale at 0.5 V
and 0 V give 0.25 V, and 0.333 V with K9 doubled).

4 Control surface
=================

Both inputs run from -0.5 V to 0.5 V in 0.1 V steps, 121 points. Figure 2
shows the ideal surface of the variable-universe mode beside the
conventional mode.

.. figure:: figures/model_surface.png

   Figure 2. Ideal control surface, variable universe (left) and
   conventional (right) (``make model-figures``).

The figures of the 121 points, printed by ``make model-figures``, are listed
below.

.. list-table::
   :header-rows: 1

   * - figure
     - variable universe
     - conventional
     - rescaled triangle
   * - least activation sum
     - 0.4896 at (-0.5, -0.2)
     - 0.7200 at (-0.5, -0.2)
     - 0.4634 at (-0.5, -0.2)
   * - greatest activation sum
     - 1.0000
     - 1.4400 at (0.2, 0.2)
     - 1.0000
   * - largest difference of F from the variable-universe surface
     - 0
     - +101.1 mV at (-0.3, -0.2)
     - -42.8 mV at (-0.2, -0.3)

The activation sum stays above 0.46 in every mode, so the centre of gravity
is defined at every point. Eq. 7 moves the surface by up to 43 mV from the
exact rescaling that it approximates, which the paper accepts because the
circuit then needs neither alpha(x) nor x / alpha(x) (section 2.2). That
difference belongs to the algorithm, not to the block, and the benches hold
DEFUZZ to the eq. 7 surface.

5 Points file
=============

``make surface-points`` writes ``tests/cases/surface_points.csv``: a first
line that names its generator, a header, and one row per point with x1, x2,
c1 to c9 and F (six decimals). The writer reads its own output back and
fails unless the reader accepts it. The reader, which the surface bench
generator also uses, fails on any of the following:

- a missing file, a file that is not text, or no generator line;
- a header other than ``x1,x2,c1,...,c9,F``;
- a row with another number of fields, a field that is not a number, or a
  value that is not finite;
- x1 or x2 off the grid of -0.5 V to 0.5 V in 0.1 V steps;
- an activation outside 0 to 1, or nine zero activations;
- F more than 1e-5 V away from eq. 2 of the row's activations;
- a point that stands twice, or any number of points other than 121.

``make surface-check`` regenerates the file under ``build/model/`` and fails
on any difference from the committed copy. CI runs it before the tests.

6 Hand values
=============

The tests hold the model to the values below, each worked from the equations
in ``tests/test_model.py``.

.. list-table::
   :header-rows: 1

   * - case
     - hand value
   * - F(0.5, 0.5), F(-0.5, -0.5), F(0.5, 0)
     - +0.5 V, -0.5 V, +0.2 V
   * - F(-0.1, 0.2), activations c2 = c3 = 0.1158, c5 = 0.1296, c6 = 0.36
     - 0.06771 V
   * - eq. 9 at Vi - Vw = -h, 0, +h, and past +-h
     - 2 Iss, Iss, 0, held at 2 Iss and 0
   * - conventional ZE at 0
     - 0.7684
   * - two rules at full scale, 0.5 V and 0 V (eq. 12)
     - 0.25 V, and 0.333 V with K9 doubled

A copy of the model with NB and PB swapped (``tests/faults``) inverts the
surface and must fail the hand values. It reads F(0.5, 0.5) = -0.5 V.
