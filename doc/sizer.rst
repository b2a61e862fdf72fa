=====================================
gm/ID tables and the sizer of DEFUZZ
=====================================

1 Design
========

The cells of DEFUZZ and of the controller tile are sized from gm/ID tables
of the kit's nfet_01v8 and pfet_01v8, made by ngspice sweeps at every
process and temperature of the specification. The sizer reads one targets
file (``sizing/targets.toml``), sets the width, length and bias of the
membership pair, the current-mode min cell and the multiplier MULT, and
writes for each cell a sizing file, a list of predictions and a report
(``build/sizing``). The netlists, benches and the MULT layout are rendered
from those sizing files. A check then runs the ngspice operating point of
every sized netlist at tt, ss and ff and holds each predicted drain current,
gm, K and cell current to it. A ratio of 2 or more either way fails.

The flow is run by make.

.. list-table::
   :header-rows: 1

   * - target
     - does
     - output
   * - ``make tables``
     - 18 sweeps, one for each device, process and temperature, in parallel
     - ``build/gmid/DEVICE_PROCESS_TEMP.npz``
   * - ``make sizing``
     - sizes the three cells from the targets and the tables
     - ``build/sizing/CELL.json``, ``CELL.predicted.json``, ``report.md``
   * - ``make sizing-check``
     - operating point of each sized netlist against its predictions
     - ``build/sizing/check.md``

The README's two commands run all three. On two cores (``.ci/run`` under
``taskset -c 0,1`` on a clean clone of commit a8f27fe, empty HOME, the
tables built from source) the whole of ``.ci/run`` took 328 s, of which the
tables are the larger part. On eight cores, ``.ci/run`` on a clean clone of
commit ec3663f took 160 s.

2 Tables
========

2.1 Sweep
---------

``tables/sweep.sp.j2`` is rendered once for each device. Each deck loads
the models of its process once, places one device with its source at 0 and
sweeps the grid below in ``.control`` loops, with ``alterparam`` and
``reset`` for the finger width and length. Every deck runs in its own
folder under ``build/gmid/run`` with one ngspice thread, and make runs as
many decks at once as there are cores. The grid is given below.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - finger width (um)
     - 0.42, 0.54, 0.55, 0.99, 1, 2.99, 3, 4.99, 5, 6.99, 7, 8
   * - L (um)
     - 0.15, 0.25, 0.5, 1, 2, 4, 8
   * - VSB (V)
     - 0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5
   * - VDS (V)
     - 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1, 1.2,
       1.5, 1.8
   * - VGS (V)
     - 0 to 1.8 in steps of 25 mV

The kit bins both devices by finger width at 0.55, 1, 3, 5 and 7 um, and a
multi-finger device behaves as that many single fingers (a device of
W = 1.06 um with two fingers gives exactly twice the gm of one 0.53 um
finger). Both ends of every bin are therefore tabulated, and the finger
width is interpolated in 1/W, as the binning equations are. The length is
not interpolated; a length outside the list is refused. Voltages of pfet_01v8
are stored as magnitudes.

2.2 Stored quantities
---------------------

Each table holds the quantities below at every grid point.

.. list-table::
   :header-rows: 1

   * - quantity
     - source
   * - ID/W
     - terminal drain current over the finger width
   * - gm/ID
     - d ln ID / dVGS of the terminal current, second-order differences
   * - gds/ID
     - dID/dVDS of the terminal current over the VDS grid
   * - vth, vdsat
     - the model's values
   * - cgg, cgs, cgd, cdd per um
     - the model's values, cgs and cgd with the sign of a capacitance

gm and gds are taken from the terminal current because the model's own
values leave out the resistance of the drain and source, which the kit adds
through ``nrd`` and ``nrs``. For a linear-region device at 10 mV the
difference is 3% of gm. With the model's values the tables gave a mobility
coefficient of ML of 0.242 /V against 0.268 /V from the ``ml_triode``
bench, and with the terminal values the two agree within 0.01 /V
(``tests/test_sizer.py``).

ID/W is interpolated as the logarithm of ID/VDS. Weak inversion is then
exact between VGS grid points, and the linear region, where ID/VDS is nearly
flat, stays within 0.5% of a fresh operating point between the coarse VDS
points. The logarithm of ID alone gave the geometric mean there, 10% low at
VDS = 17.5 mV between 10 mV and 25 mV, which the table models of the
architecture study could not carry. In saturation the same interpolation
bulges by 2% to 3% between VDS points (a pfet_01v8 at ss, L = 1 um, reads
28.38 uA at 0.25 V between 27.56 uA and 28.06 uA at 0.2 V and 0.3 V). Near
threshold at ss, where the device saturates between 50 mV and 150 mV, the
error reaches 5% to 6% with either form of interpolation, which only a finer
VDS grid would remove. A query outside the grid, a missing table, a table cut
short and a sweep output with a garbled or non-finite value, a short row or
a changed header all fail with a message.

2.3 Checks of the tables
------------------------

``tests/test_gmid.py`` holds the tables against simulations that do not use
them. The results are given below, for the tables that ``.ci/run`` made on
a clean clone of commit ec3663f.

.. list-table::
   :header-rows: 1

   * - check
     - reference
     - table
   * - ID/W and gm/W of nfet_01v8 at four points (1 um fingers in weak and
       strong inversion, a 2 um finger in strong inversion and a 0.53 um
       finger at 10 mV), and of pfet_01v8 at one, tt, 27 C, and in the
       linear region between VDS grid points (nfet_01v8 at 17.5 mV and
       35 mV, pfet_01v8 at 75 mV)
     - a fresh operating point, gm from 1 mV either side of the gate voltage
     - within 2% at every point
   * - peak gm/ID of nfet_01v8, L = 1 um, tt, 27 C
     - 1/(n UT) = 28.56 /V, with n = 1.354 from a second simulation of the
       drain current 60 mV apart in weak inversion
     - 28.89 /V
   * - ratio of the peak gm/ID at -40 C to that at 85 C
     - 358.15 K / 233.15 K = 1.536
     - 1.511 (36.72 /V and 24.30 /V)

The second check would catch a table whose gm/ID is off by any factor far
from 1, and the third a swap of the temperature labels.

3 Targets
=========

``sizing/targets.toml`` holds the window and one section for each cell.
Every device group names its type, its length (one of the tabulated ones),
its number of fingers, and the gm/ID it must reach at its sizing current. The
groups that the sizer sets from a cell's own requirement (the pair input
and ML) carry no gm/ID, and the bias leg of the output cascodes in the MULT
benches carries its drawn width. A file with a syntax error, a missing or unknown
section or key, a length that is not tabulated, a device type that is not of
the kit or a group that the cell does not have is refused.

The window is the plan's starting window, v' = 0.55 v + 0.38 vdd. Each cell
is sized at ss (1.62 V, 85 C) and predicted at tt, ss and ff.

4 Cells
=======

4.1 Membership pair
-------------------

The pair realises eq. 9 of the paper on the internal scale. An NMOS pair
(MI on the input, MW on Vw) shares a tail MT of 2 Iss. MW's drain current is
copied by a PMOS mirror (ML2 to MO) to ``out``, and a PMOS diode (ML1) keeps
MI's drain at the same voltage. Io is then Iss plus half the difference
current, as in eq. 9. The paper uses a PMOS pair, whose inputs would sit
between 0.84 V and 1.52 V on the internal scale. At 1.62 V that leaves no
room for the source and the tail, so the pair is NMOS here.

Eq. 9 has the slope sqrt(Kp Iss) at its centre, which is sqrt(2) Iss / w for
the half-width w = sqrt(2 Iss / Kp). One side of a pair gives gm/2, so the
input devices are sized for gm/ID = 2 sqrt(2) / w at Iss. With w = 0.55 x
0.25 V = 0.1375 V this is 20.6 /V, which is moderate inversion. The tail and
the PMOS loads are sized at gm/ID = 10.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - type
     - W (um)
     - L (um)
     - fingers
   * - input
     - MI, MW
     - nfet_01v8
     - 12.56
     - 1
     - 4
   * - tail
     - MT and the bias diode of the bench
     - nfet_01v8
     - 2.50
     - 4
     - 2
   * - load
     - ML1, ML2, MO
     - pfet_01v8
     - 2.62
     - 2
     - 2

Iss is 1 uA, so the Kp of eq. 9 is 2 Iss / w^2 = 105.8 uA/V^2. Because
the input pair works in moderate inversion, its gm/ID
and so the width of the set follow the temperature. The predicted slope is
10.3 uA/V at ss, 85 C (the half-width of eq. 9), 11.8 uA/V at tt and
13.6 uA/V at ff, -40 C, so the set is 13% narrower at tt and 24% narrower
at ff than at ss. The shape of eq. 9 away from the centre holds only in
strong inversion, and the membership-shape bench that would measure it is
not built yet.

4.2 Min cell
------------

The min cell forms min(ia, ib) = ib - max(ib - ia, 0). Both input currents
enter NMOS diodes (NA1, NB1). A copy of ib (NB2 into the PMOS diode P1) is
sourced by P2 into the node ``d``, where NA2 sinks a copy of ia. What ib
brings beyond ia flows into the diode ND1, and ND2 takes the same current
from ``out``, where P3 sources ib. When ia exceeds ib, NA2 leaves
saturation, ND1 carries nothing and ``out`` gets ib. The NMOS and PMOS
mirrors are sized at gm/ID = 10 at the full-scale current of 2 uA.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - type
     - W (um)
     - L (um)
     - fingers
   * - nmirror
     - NA1, NA2, NB1, NB2, ND1, ND2
     - nfet_01v8
     - 1.30
     - 2
     - 2
   * - pmirror
     - P1, P2, P3
     - pfet_01v8
     - 5.08
     - 2
     - 2

4.3 MULT
--------

The cell is described in the MULT note. The sizer sets its groups as
follows.

1. ML is sized so that its least full-scale weight
   g = gm(VDS = Vx0 + VCFS) - gm(VDS = Vx0) over the lowest, middle and
   highest taps reaches 20 uS at ss. Mobility makes the highest tap the
   least. The finger width is rounded up to 0.01 um.
2. MS, the output mirror and its cascode are sized at their gm/ID targets
   (15, 13 and 13 /V) at the largest branch and side currents, full scale at
   the top of the window at ss.
3. The drain loops are sized at a third of their 0.8 uA tail in each input
   and load device, and at the whole tail in the tail device.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - type
     - W (um)
     - L (um)
     - fingers
     - gm/ID target
   * - ml
     - ML1 to ML4
     - nfet_01v8
     - 1.08
     - 1
     - 2
     - (weight)
   * - ms
     - MS1 to MS4
     - nfet_01v8
     - 10.24
     - 0.5
     - 4
     - 15
   * - ota_tail
     - MTP, MTN
     - pfet_01v8
     - 2.12
     - 2
     - 1
     - 10
   * - ota_in
     - MRP, MA1 to MA4, MRN
     - pfet_01v8
     - 4.18
     - 2
     - 2
     - 14.5
   * - ota_load
     - MDP, MO1 to MO4, MDN
     - nfet_01v8
     - 0.92
     - 8
     - 1
     - 11
   * - mirror
     - MP1, MP2
     - pfet_01v8
     - 34.88
     - 0.5
     - 8
     - 13
   * - cascode
     - MC1, MC2
     - pfet_01v8
     - 35.12
     - 0.5
     - 8
     - 13

The loads of the drain loops are 8 um long. With 4 um, as at the starting
sizes, the sized cell weighed 0.969 of the ideal at a tenth of full scale
at ss, below the 0.97 that the starting sizes had met (a signoff run of the
extracted cell made while the targets were chosen, from a state that was not
committed). The systematic offset of each loop
moves with the cascode gate voltage through the output conductance of MO1 to
MO4, and the longer load lifts the weight to 0.983. It costs the activation
step, which settles more slowly (section 5 of the MULT note), and cell area.

5 Predictions against the operating point
==========================================

``make sizing-check`` runs ``benches/CELL_opcheck.sp.j2`` for each cell at
tt, ss and ff and prints every device's drain current and gm, the cell
currents and the weights. The states are the pair at balance (in = Vw, and
10 mV about it for the slope), the min cell with ib = 2 uA above ia = 1 uA
(every branch conducting, and the output in both orders), and MULT active
(taps in the middle of the window, c at full scale, and 20 mV of internal
difference for K) and idle (c = cz, consequent 1.1 V, out 1.4 V). In the
run of ``.ci/run`` on a clean clone of commit ec3663f, none of the 267
predictions is off by a factor of 2. The largest error of each kind is given
below.

.. list-table::
   :header-rows: 1

   * - kind
     - predicted / simulated
     - where
   * - drain current
     - 0.932
     - ML4 of MULT, active, ss (Vx- sits 1 mV above cz through the loop
       offset)
   * - gm
     - 0.929
     - ML4 of MULT, active, ss
   * - K and slope
     - 1.054
     - slope of the pair at ss
   * - cell current
     - 0.967
     - MULT idle, ss

``tests/test_opcheck.py`` runs the same check on all three cells at the
three corners and holds the ratio limits with cases at 2.01, 1.99, 0.501 and
0.499, and a prediction planted three times too high or too low must be the
only row to fail.

6 MULT at every corner and crossing
===================================

The sizer reports the figures of design review findings 1, 6 and 8 at the
three corners and at the two crossings, from the tables. The table below is
from ``build/sizing/report.md`` of the same run. The triode margin
is that of ML at the lowest tap at full scale, with the threshold read as
``mult_op`` reads it. K0 and theta are fitted as ``ml_triode`` fits them, the
active cell current is taken at full scale at the top of the window and the
idle current at the taps of (0.5, 0.5). The last column is the source-drain
voltage of the output cascode MC2 at the top of the window, negative where
it has left saturation.

.. list-table::
   :header-rows: 1

   * - point
     - margin (mV)
     - K0 (uA/V^2)
     - theta (1/V)
     - weight at the lowest / highest tap (uS)
     - cell current active / idle (uA)
     - MC2 VSD at the top (mV)
   * - tt, 1.80 V, 27 C
     - 150.4
     - 286
     - 0.272
     - 34.6 / 28.5
     - 59.9 / 8.65
     - 136
   * - ss, 1.62 V, 85 C
     - 116.9
     - 202
     - 0.283
     - 24.6 / 20.4
     - 40.5 / 6.28
     - -54
   * - ff, 1.98 V, -40 C
     - 178.8
     - 469
     - 0.328
     - 54.1 / 42.7
     - 95.1 / 13.1
     - 331
   * - ss, 1.62 V, -40 C
     - 0.6
     - 323
     - 0.157
     - 36.1 / 39.4
     - 63.7 / 9.09
     - 71
   * - ff, 1.62 V, 85 C
     - 153.7
     - 250
     - 0.282
     - 29.9 / 24.5
     - 51.5 / 7.66
     - -16

The table agrees with what the benches measured on the extracted cell (MULT
note, section 6). At the cold crossing the margin is gone for the plan's
window (0.6 mV predicted, 6.1 mV measured). The idle current is four times
the 3 uA of the plan at ff (13.1 uA predicted, 13.3 uA measured), and the
output cascode leaves saturation at the top of the ss window, where the
balance current is worst.
At the cold crossing theta reads low because the threshold is high and the
fit's two taps sit close to it.

7 Cells of the architecture study
=================================

The sizer is a package with one module for each cell. The pair, the min
cell and MULT are sized from ``sizing/targets.toml`` by
``python -m daysizer.sizer``. The cells of the architecture study have their
own targets files and commands, listed below, and are described with their
figures in the DEFUZZ architecture study note.

.. list-table::
   :header-rows: 1

   * - module
     - targets
     - cells
   * - ``daysizer.sizer.czgen``
     - ``sizing/czgen.toml``
     - CZGEN, the bias and activation-zero cell of the planned form
   * - ``daysizer.sizer.dividers``
     - ``sizing/dividers.toml``
     - the input dividers and reference strings of both forms
   * - ``daysizer.sizer.amplifier``
     - ``sizing/amplifier.toml``
     - the output amplifiers of both forms with their feedback networks,
       and the inverting stage of the pass form
   * - ``daysizer.sizer.passcell``
     - ``sizing/passcell.toml``
     - one rule of the pass-conductance form as the study chose it, with
       its two-stage servo
   * - ``daysizer.sizer.taps``
     - ``sizing/tap.toml``
     - the level amplifier, the tap stage of a rule and the reference
   * - ``daysizer.sizer.rule``
     - ``sizing/rule.toml``
     - the rule cell with its single-pole servo and the servo bias, which
       the DEFUZZ rule cell note describes
   * - ``daysizer.sizer.readout``
     - ``sizing/readout.toml``
     - the readout of the assembled DEFUZZ, a difference amplifier with
       two PMOS pairs, from its loop crossing, its driver's gate voltage and
       its own output bias

The amplifier module holds each loop gain as its DC gain and two lists of
corner frequencies, one factor (1 + s/corner) each, so that the AC sweep of
the loop is a product of factors. The closed loop is found as the roots of
its polynomial in s, formed in rad/ns, and its step runs over 600 ns with
time in ns. Relative to the constant term, the closed-loop coefficients of
the three amplifiers then lie between 1 and 3.7e3 at every point and level.
In rad/s they reach down to 1.8e-62 (sizing of the CI run on a clean clone
of 7d4c3af, read again by a script outside the repository). Under scipy
1.18.1 the former model in rad/s gave settlings of 0 ns, and time constants
of zero or up to 3% off. A system that is unstable, improper or not a
number, or that has not settled to 0.1% of its final value by the end of the
window, stops the sizer with its reason. So does a divider tail that leaves
the last sample outside the 1% band.

8 Not done
==========

The pair and the min cell are netlists only. They have no layout, no
signoff bench and no mismatch run, and the shape of the pair over its input
range is not simulated. The factor-of-2 check runs on the schematic
netlists only.
