=========================================
MULT, two-quadrant multiplier of DEFUZZ
=========================================

1 Design
========

MULT is the weighting cell of DEFUZZ. Four NMOS devices ML1 to ML4 work in
the linear region with their sources at vss. ML1 and ML4 take the tap of the
cell's consequent (``yp``), ML2 and ML3 the shared node ``sum``. The drains
of ML1 and ML2 are held at Vx+ and those of ML3 and ML4 at Vx-, and the
output stage returns I1 - I2 + I3 - I4 to ``sum``. In the square law the
output current is

.. math::

   I_o = K \,(V_{x+} - V_{x-})\,(V_{y+} - V_{y-}), \qquad K = \mu_n C_{ox} W/L

so that the activation c - cz sets the weight of the rule. With c = cz the
cell is symmetric and delivers no current, up to mismatch.

Each drain is held by a regulated cascode. The cascode MS1 to MS4 passes the
branch current to the output stage, and a local loop drives its gate so that
the drain of the ML device follows a reference: ``c`` for ML1 and ML2, ``cz``
for ML3 and ML4. The loop amplifier of each side is a PMOS pair sharing one
tail (MTP, MTN) with three inputs: the reference device (MRP, MRN) feeds the
diode of an NMOS mirror, and the two drain devices (MA1 to MA4) drive the
cascode gates from the mirror outputs. The PMOS inputs work with the drains
near vss, so no level shifter is needed, and Vx+ - Vx- equals c - cz up to
the loop offsets. The activation pins therefore sit near vss: cz is the
standing drain voltage Vx0 itself (10 mV) and c spans cz to cz + VCFS.

The output stage is a PMOS mirror with cascodes on both sides (MP1, MC1 on
the input side at node ``a``, MP2, MC2 on the output side at ``sum``). At
balance both mirror devices carry the same current through cascodes with a
common gate ``vcp``, so they see the same source-drain voltage, up to the
finite output resistance of the cascodes. The cascode needs room between
``sum`` and vdd, which the window of the plan leaves only in part at ss (see
section 7).

1.1 Choice of remedy
--------------------

The plan offers three ways to remove the degeneration of a plain cascode,
whose gain Vx/(Vx + n UT) leaves the weight at a tenth of full scale at 0.46
of the ideal (design review, finding 15). A replica of the branch alone keeps
that degeneration. A replica cell servoed to an activation current linearises
the weight only at the tap voltage of the replica, because the cascode's
gate-source voltage follows the branch current, which grows with the tap.
The regulated drain removes the degeneration and the compression of
n UT ln(I1/I3) at every tap at once, so it was chosen. Its cost is the one the
design review names (finding 16): the loop offsets move Vx one to one, and
every branch current error K u dVx reaches the output at the full overdrive
u of the branch (section 8).

2 Pins
======

The cell has the pins below. The bias pins are fed by CZGEN in the block and
by bias legs of real devices in the testbenches.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - c
     - input
     - activation, c - cz from 0 to VCFS, gate load only
   * - cz
     - input
     - activation zero, the standing drain voltage Vx0
   * - yp
     - input
     - tap of the cell's consequent (Vy+)
   * - sum
     - output
     - shared floating node (Vy-), receives Io
   * - vbp
     - input
     - gate bias of the loop tails (PMOS diode voltage)
   * - vcp
     - input
     - gate bias of the output cascodes
   * - vdd, vss
     - supply
     - 1.8 V and ground

3 Sizes
=======

The sizes are set by the sizer from the gm/ID tables and
``sizing/targets.toml`` (gm/ID tables and sizer note, section 4.3), written
to ``build/sizing/mult.json`` and rendered into ``templates/mult.spice.j2``,
the benches and the layout. They are listed below with the starting sizes
of the hand calculation that they replaced.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - type
     - W (um)
     - L (um)
     - fingers
     - starting W / L (um)
   * - ml
     - ML1 to ML4
     - nfet_01v8
     - 1.08
     - 1
     - 2
     - 1.0 / 1
   * - ms
     - MS1 to MS4
     - nfet_01v8
     - 10.24
     - 0.5
     - 4
     - 8.0 / 0.5
   * - ota_tail
     - MTP, MTN
     - pfet_01v8
     - 2.12
     - 2
     - 1
     - 2.0 / 2
   * - ota_in
     - MRP, MA1, MA2, MRN, MA3, MA4
     - pfet_01v8
     - 4.18
     - 2
     - 2
     - 4.0 / 2
   * - ota_load
     - MDP, MO1, MO2, MDN, MO3, MO4
     - nfet_01v8
     - 0.92
     - 8
     - 1
     - 0.5 / 4
   * - mirror
     - MP1, MP2
     - pfet_01v8
     - 34.88
     - 0.5
     - 8
     - 40 / 0.5
   * - cascode
     - MC1, MC2
     - pfet_01v8
     - 35.12
     - 0.5
     - 8
     - 40 / 0.5

The operating values are Vx0 = 10 mV, VCFS = 0.15 V, a loop tail current of
0.8 uA a side and a cascode bias current of 0.6 uA in the bench bias leg
(pfet_01v8, W = 0.42 um, L = 4 um).

4 Hand calculation
==================

The hand calculation below was made for the starting sizes, with ML at one
square (W/L = 1). The sized ML has 1.08 squares, so K, the branch currents
and the idle current scale by 1.08. The sizer reports the same figures from
the tables at every corner and crossing (gm/ID tables and sizer note,
section 6).

4.1 K
-----

The linear-region conductance of ML at a small drain voltage is
g = K0 u / (1 + theta u), with u = V - Vt, so the weight of the cell, which
is its derivative, follows K = K0 / (1 + theta u)^2. K0 and theta come from a
sweep of the bare ML device (``benches/ml_triode.sp.j2``, fitted at the lowest
and highest taps of the window; ``tests/test_mult_k.py`` reruns it at tt).
The values are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - K0 (uA/V^2)
     - theta (1/V)
     - u at mid-window (V)
     - K at mid-window (uA/V^2)
   * - tt, 1.80 V, 27 C
     - 261
     - 0.26
     - 0.575
     - 197.5
   * - ss, 1.62 V, 85 C
     - 186
     - 0.28
     - 0.524
     - 141
   * - ff, 1.98 V, -40 C
     - 431
     - 0.32
     - 0.608
     - 314

4.2 Full scale and the triode margin
------------------------------------

The lowest tap of the plan's starting window (0.4 V through
v' = 0.55 v + 0.38 vdd) is 0.836 V at ss and 0.972 V at ff. With the model
threshold of ML read at that tap (0.547 V at ss, 85 C and 0.636 V at ff,
-40 C), the margin Vy - Vt - Vx+ at full scale is
0.836 - 0.547 - (0.010 + VCFS) at ss and 0.972 - 0.636 - (0.010 + VCFS) at ff.
VCFS = 0.15 V leaves 129 mV at ss and 176 mV at ff against the 50 mV of the
window limit. At the crossing ss, 1.62 V, -40 C the threshold is 0.666 V and
the margin falls to 10 mV, so no useful full scale meets the limit there with
this window. A larger VCFS would lower K, and with it the idle current, for
the same conductance, but the mobility term below grows with it.

4.3 Activation linearity
------------------------

With the drains regulated, the mobility term is what is left. Differentiating
I = K0 (u X - X^2/2) / (1 + theta u) gives a weight K X (1 + theta X / 2) for
each branch, so the cell's weight at a fraction f of full scale is

.. math::

   \frac{w(f)}{f\,w(1)} = \frac{1 + \theta (2 V_{x0} + f\,V_{CFS})/2}
                               {1 + \theta (2 V_{x0} + V_{CFS})/2}

which is 0.983 at f = 0.1 and 0.990 at f = 0.5 at tt. The loop offsets that
change with the cascode gate voltage take about another 1% at f = 0.1.

4.4 Branch, cell and idle currents
----------------------------------

A branch carries I = K0 (u X - X^2/2) / (1 + theta u). At tt in the middle of
the window at full scale, I1 = 17.9 uA and I3 = 1.3 uA, and the cell draws
2 (I1 + I3) plus the two loop tails of 0.8 uA, 40 uA in all. At the lowest
tap the same sum gives 20 uA.

An idle cell draws 2 K Vx0 (u_y + u_sum) in the large-signal form above, plus
1.6 uA of loop tails. At ff, 1.98 V, -40 C with out at 1.4 V (tap 1.522 V,
u = 0.886 V) and the highest idle consequent of the point (0.5, 0.5), 1.1 V
(tap 1.357 V, u = 0.721 V), the four branches carry 2 x 2.52 uA + 2 x 2.98 uA,
so the cell draws 12.6 uA against the 3 uA of the plan. Meeting 3 uA needs
K Vx0 about four times smaller, which the node settling budget does not allow
at this full scale (design review, finding 16).

5 Testbenches
=============

Every bench is a Jinja2 template in ``benches/``, rendered from the sizing
file, and runs at tt, ss and ff on the extracted netlist through
``signoff run signoff/defuzz.toml``. The bias legs of the benches stand in for
CZGEN. The external levels map onto taps through v' = 0.55 v + 0.38 vdd.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figures
   * - mult_op
     - y = 0.4 V on both gates, c = cz and full scale
     - Vx+, Vx-, margin of ML1 to ML4, cell current, ``margin_min_mv``
   * - mult_dc
     - Vy+ = Vsum swept from 0.4 V to 1.4 V, c = cz and full scale
     - largest \|Io\| (``balance_cz_na``, ``balance_fs_na``)
   * - mult_lin
     - Vy+ - Vy- = 50 mV at mid-window, c swept to full scale
     - ``k_eff_uav2``, ``weight_050``, ``weight_025``, ``weight_010``
   * - mult_flat
     - Vy+ = Vy- from 0.4 V to 1.4 V, a 4 mV difference, full and half scale
     - largest deviation of the weight from its mean (``flat_fs_pct``, ``flat_half_pct``)
   * - mult_idle
     - c = cz, out at 1.4 V, consequents 0.4 V, 0.7 V, 0.9 V and 1.1 V
     - largest cell current (``idle_ua``)
   * - mult_step
     - 50 mV difference, c steps from cz to full scale and back
     - 1% settling of Io on each edge (no row)

The targets of the plan stand as stretch rows of ``signoff/defuzz.toml``:
weight within 0.97 to 1.03 of the ideal, flatness within 10%, idle current at
most 3 uA, balance current at most 3.4 nA at ss and triode margin at least
50 mV.

6 Measured figures
==================

The figures below come from ``signoff run signoff/defuzz.toml`` in
``.ci/run`` on a clean clone of commit ec3663f, with the sizes of section 3,
on the netlist that Magic extracts from the layout (parasitic capacitance
only). The cell measures 29.4 um by 39.2 um (1155 um2) and carries 286 fF of
wiring capacitance. The balance bench runs at ss only, where its limit is
stated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - target
   * - Vx+ at full scale, y = 0.4 V (mV)
     - 159.5
     - 159.6
     - 159.4
     - 160
   * - Vx- at c = cz (mV)
     - 10.5
     - 10.8
     - 10.2
     - 10
   * - smallest ML margin at y = 0.4 V (mV)
     - 150.9
     - 122.9
     - 174.1
     - at least 50
   * - cell current, y = 0.4 V, c = cz / full scale (uA)
     - 4.63 / 19.7
     - 3.43 / 12.1
     - 6.82 / 33.5
     - 
   * - balance current, c = cz / full scale (nA)
     - 
     - 84 / 433
     - 
     - at most 3.4
   * - the same at mid-window, 0.9 V (nA)
     - 
     - 2.4 / 11.0
     - 
     - at most 3.4
   * - effective K at mid-window (uA/V^2)
     - 214.7
     - 151.3
     - 323.1
     - 
   * - weight at 0.5 / 0.25 / 0.1 of full scale
     - 1.000 / 0.996 / 0.985
     - 1.000 / 0.996 / 0.983
     - 1.016 / 1.016 / 1.004
     - 0.97 to 1.03
   * - weight flatness, full / half scale (%)
     - 10.6 / 11.5
     - 6.4 / 8.4
     - 14.1 / 14.9
     - at most 10
   * - full-scale weight at the lowest / highest tap (uS)
     - 34.5 / 28.8
     - 24.5 / 22.6
     - 54.1 / 42.4
     - 
   * - idle current, taps of (0.5, 0.5) (uA)
     - 8.87
     - 6.45
     - 13.26
     - at most 3
   * - 1% settling after a step on / off (ns)
     - 197 / 249
     - 230 / 191
     - 166 / 231
     - at most 100

The hand value of K at tt (197.5 uA/V^2 a square, section 4, so 213.3 uA/V^2
for the 1.08 squares of the sized ML) and the measured 214.7 uA/V^2 agree
within 0.7%, and ``tests/test_mult_k.py`` holds the schematic to it within
15%. The hand idle current at ff (11.0 uA of branch current at one square,
11.9 uA at 1.08 squares, and 13.5 uA with the tails) is within 2% of the
measured 13.26 uA.

The operating-point and balance benches were also run once outside CI at the
crossing ss, 1.62 V, -40 C (``signoff sim signoff/defuzz.toml mult_op mult_dc
--corner ss --at temp=-40``, extracted netlist, clean clone of commit
ec3663f). The threshold of ML reads 670 mV there, and the figures are given
below.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.62 V, -40 C
     - target
   * - Vx+ at full scale / Vx- at cz (mV)
     - 159.6 / 10.4
     -
   * - smallest ML margin at y = 0.4 V (mV)
     - 6.1
     - at least 50
   * - cell current at c = cz / full scale (uA)
     - 3.54 / 10.5
     -
   * - balance current at c = cz / full scale (nA)
     - 42 / 361
     - at most 3.4

7 Misses
========

The cell meets the activation linearity and the triode margin at the three CI
corners. It misses the rows below, each for a reason that sizing alone does
not remove at the plan's window.

Weight flatness. The weight follows the mobility term 1/(1 + theta u)^2, which
the bare device shows by itself (``ml_triode``: 224 to 174 uA/V^2 from the
lowest to the highest tap at tt, 352 to 261 uA/V^2 at ff). Across a window of
0.55 V this is 11% to 15% about the mean at any sizing, so the flatness needs
a narrower window (a lower ALPHA) or a weight that rises with the tap, as
finding 16 of the design review expects.

Idle current. 2 K Vx0 (u_y + u_sum) plus the loop tails is 13.3 uA at ff. K is
set by the node conductance of about 20 uS that the plan asks for at ss, Vx0
by the loop offsets, and the tails by the loop bandwidth, so the 3 uA bound is
not met by this form.

Balance current. The cascode mirror leaves the output-side device with the
source-drain voltage of the input side only up to the output resistance of
the cascodes. In the middle of the window (0.9 V) the error is 2.4 nA at
c = cz and 11 nA at full scale at ss (``balance_cz_mid_na``,
``balance_fs_mid_na``). Toward the top of the ss window ``sum`` comes within
0.23 V of vdd, the output cascode leaves saturation and the error reaches
84 nA and 433 nA. The sizer predicts the source-drain voltage of the output
cascode at the top of the window to be -54 mV at ss. A
mirror held at the same voltage by a loop, or a window with room for the
cascode, is left to the architecture study.

Triode margin at the cold crossing. At ss, 1.62 V, -40 C the lowest tap of the
plan's window is only 166 mV above the threshold of ML, so 160 mV of drain
voltage leaves 6 mV. The window limit of the plan fails there for any useful
full scale.

Step settling. The drain loops ring after an activation step and take
166 ns to 249 ns to settle within 1% on the extracted netlist. At the
starting sizes they took 108 ns to 190 ns (commit e399d5d). The loop
bandwidth is set by the 0.8 uA tails against the cascode gates and their
wiring, and the 8 um loads of the sized cell, which keep the weight at a
tenth of full scale within its bound (gm/ID tables and sizer note, section
4.3), add gate capacitance on the reference side of each loop. A faster loop
costs idle current.

Area. The sized cell measures 1155 um2 against the 1000 um2 that the plan's
area budget gives a cell. At the starting sizes it measured 854 um2, and
most of the growth is the 8 um loop loads.

8 Mismatch and the time of a Monte Carlo run
============================================

One 40-sample mismatch run of ``mult_lin`` at tt on the extracted netlist
(``signoff sim signoff/defuzz.toml mult_lin --corner tt --samples 40``,
commit bd52022, at the starting sizes of section 3) took 2 min 41 s of wall time on 8 cores and 18 min 55 s of
processor time, about 28 s a sample. On the 2 cores of a CI machine one such
run takes about 10 minutes, so the CI budget of 60 minutes holds about five
40-sample runs of a bench of this size besides the rest. The same run on the
schematic took 45 s of wall time and 4 min 42 s of processor time.

The run also shows the size of the offset problem. With a 50 mV internal
difference the output current at full scale has a sigma of 0.72 uA against a
nominal 1.48 uA, and at a tenth of full scale a sigma of 0.64 uA against
0.14 uA. Most of it is independent of the activation: the loop offsets enter
each branch as K u dVx at the full overdrive of the branch, and the mirror
mismatch acts on the common-mode current I1 + I3. Referred to the full-scale
conductance of the cell (29.5 uS at tt) this is about 22 mV at ``sum`` for one
active cell, against the 4.2 mV sigma that the plan allows at ``out`` for the
whole block. The offset bench and the architecture study must start from this
figure.
