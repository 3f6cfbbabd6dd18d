.. ---------------------------------------------------------------------------
.. sizing.rst  Sizing of the cascade and its netlists
.. ---------------------------------------------------------------------------

1 Sizing
========

Every size of the cascade comes from ``bin/wranel size``, which reads the
targets in design/cochlea.tcl and the tt fits of tests/cases/fit and writes
the sizing dictionary build/sizing/cochlea.tcl. ``bin/wranel netlist`` writes
one SPICE file a cell from that dictionary, and the Magic generators in
layout/ draw from it, so a layout and its schematic share their sizes.
``make`` runs both. A refused sizing writes nothing.

1.1 Targets
-----------

The targets are the inputs of the sizing and the only sizes entered by hand.
Each of the first three can also be given on the command line
(``--peaks F1,FN``, ``--linear-range V``, ``--cap-budget F``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Target
     - Baseline
     - Meaning
   * - peaks
     - 7900 Hz, 470 Hz
     - velocity peaks of tap 1 and of the last tap
   * - stages
     - 16
     - sections on the fluid ladder
   * - linear_range
     - 29.2 mV
     - peak input of the transconductor at 1% HD3
   * - cap_budget
     - 66 pF
     - MiM capacitance of C1 and C2 of every stage and of C_t
   * - q, alpha
     - 1.0, 3
     - Q of every section and alpha = R g
   * - unit
     - 4/4 um, 22.21 um, 0.35/52.5 um
     - unit MOS, MiM unit side and bias-line resistor unit

1.2 Resonance map
-----------------

The section resonances f0 are spaced geometrically from stage 1 to the last
stage. lib/wranel/cascade.tcl solves the ideal ladder at each frequency, with
fluid resistors R_k = alpha/g_k, the section impedance
Z = 1/g2 + 1/(s C2) + g1/(s^2 C1 C2) on every fluid node, and R_t in series
with C_t at the apex. The admittance is built back from the apex and the
voltage forward from IN, and the tap is the velocity V(A_k) - V(B_k). A tap's
peak is its global maximum on a grid of 50 points a decade, refined by golden
section in log f.

wranel moves the two end resonances until the tap 1 and last-tap peaks lie
within 0.1% of the targets. The search uses the whole-unit alpha and the drawn
C_t of section 1.3, so the written peaks are those of the cascade as netlisted.

The model was compared once with ideal_ladder.py of the study at the sizing's
f0 of 12989 Hz and 1143.65 Hz, alpha = 3 and the matched C_t. The printout is
committed in tests/fixtures/ideal_ladder_baseline.txt with its command, and
tests/size.test holds the model's peaks of taps 1, 8 and 16 within 2% of it.
The table gives the peaks that the test printed in run P of
doc/ci_budget.rst.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Tap
     - wranel model (Hz)
     - ideal_ladder.py (Hz)
     - Difference
   * - 1
     - 7900.3
     - 7900
     - 0.00%
   * - 8
     - 1775.7
     - 1776
     - -0.02%
   * - 16
     - 470.12
     - 470
     - +0.03%

1.3 Currents, resistors and capacitors
--------------------------------------

Each stage's transconductance and currents follow from its f0 and the tt fit
of the nfet_01v8 (kappa = 0.7946, UT = 28.97 mV). The rules for g and R are
the models of ``bin/wranel predict`` (doc/predict.rst), so the agreement
check measures the rules that set every current.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Rule
   * - g1 = g2
     - 2 pi f0 sqrt(C1 C2)
   * - Tail current Ib
     - 3 g UT/kappa, the bump-linearised pair's g = (2/3) Ib kappa/(2 UT)
   * - R
     - alpha/g, made as Rn = Rp = 2R
   * - Fluid-resistor bias Ib,n = Ib,p
     - Ib m/n, a copy of twice the tail through a pfet mirror of 2n units
       into outputs of m = 2 units
   * - Sb/Sr, nfet
     - Rn Ib,n/UT = 6 alpha m/(n kappa)
   * - Sb/Sr, pfet
     - the nfet's ratio times UT(nfet)/UT(pfet)
   * - C1, C2
     - the most whole MiM units that the budget holds, C2 = Q^2 C1
   * - C_t
     - sqrt(C1 C2/alpha), drawn as equal plates of its own size
   * - R_t
     - one more cres on VB_16, so R_t = R_16

One cres cell serves every stage and the apex. In each cres an nfet of
twice the tail's units on VB_k copies twice the tail current into a pfet
mirror. Its output of two units feeds the nfet bias device on GN, and its
output of four units, turned round by an nfet mirror of eight to four
units, draws the pfet bias current from GP. The copy and the mirrors
behind it hold twice the least units because their mismatch set most of
R's spread (doc/cres.rst, section 6); the output into GN stays at two
units, since its drain loads GN. Every ratio is one of parallel units, so
the ratio of the fluid-resistor bias to the tail current, and with it
R_k g_k, is the same at every stage. The mirror's diode takes twice the
most units that keep the least stage at 0.2 nA or more. Sb and Sr are
parallel units of the unit device, the least counts within 1% of the
wanted ratio whose Sb keeps the stage with the greatest current at 0.25 nA
per unit W/L or less. The nfet pair and its diode sit in a p-well on T
isolated by deep n-well, and the pfet pair and its diode in an n-well on T
(``cres body``).

The bias line has one res_xhigh_po segment between neighbouring taps. Each
segment holds the least whole number of resistor units that makes the line
45 MOhm or more. A unit's resistance follows the kit's model: 2000 Ohm a
square over an effective width of 0.271 um for the drawn 0.35 um, and two
heads of 112 Ohm, so a unit of 150 drawn squares is 387.0 kOhm, not the
300 kOhm of its drawn squares. The line voltage is (UT/kappa) ln(Ib_1/Ib_N). Each
end diode is the least whole number of units, two or more, whose current at
its tap is at least 20 times the line current. IREF_HI is the top diode's
current plus the line current and IREF_LO the bottom diode's current less it.

C_t is not whole units of C1, because two units (2 pF against 2.31 pF) lower
the least peak step of the ideal ladder from 5.8% to 3.9% (test
size-apex-whole-units). It is drawn as the least count of equal square plates
no wider than 30 um, each side on the 10 nm grid.

1.4 Limits
----------

A sizing that breaks one of the limits below is refused with one line that
names it, and nothing is written. tests/size.test and tests/sizing.test hold
a case just past and one just inside each.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Limit
     - Where checked
   * - Tail current 1.5 nA or more
     - every stage, the least named
   * - Fluid-resistor bias current 0.2 nA or more
     - every stage, the least named
   * - Bias density 0.25 nA per unit W/L or less
     - every stage, nfet and pfet, the greatest named
   * - Gate area 32 um2 or more
     - ota tail, every mirror device of cres, end diodes
   * - Ratios of whole units
     - every unit count and string, C2 = Q^2 C1 within 1%, Sb/Sr within 1%
   * - Bodies of the fluid resistor on T or on their rail
     - ``cres body``, nfets on T or VSS and pfets on T or VDD
   * - One MiM unit a capacitor or more
     - the capacitor budget
   * - Linear range within the pair's
     - 1% HD3 of 2 sinh x/(4 + 2 cosh x) at the fit's UT/kappa, 61.37 mV
   * - Tap 1 peak above the last tap's
     - the targets
   * - Targets present and numeric
     - every target and unit size
   * - Fits present and readable
     - nfet_01v8 and pfet_01v8 at tt, of the targets' unit and kit
   * - Kit under PDK_ROOT
     - ``--pdk``, refused for a kit that is not installed

1.5 Baseline
------------

The table below is the committed baseline sizing, tests/cases/sizing/
baseline.tcl, written by ``bin/wranel size --out tests/cases/sizing/baseline.tcl``.
CI writes it again and compares it in test size-baseline-file. Ib,n is the
bias of each of the fluid resistor's two devices.

=====  =======  ========  =======  =======  ========  ========
Stage  f0, Hz   Peak, Hz  g, nS    Ib, nA   R, MOhm   Ib,n, nA
=====  =======  ========  =======  =======  ========  ========
1      12989    7910      163.21   17.853   18.29     2.380
2      11046    5796      138.80   15.183   21.50     2.024
3      9394     4556      118.03   12.912   25.29     1.722
4      7988     3691      100.38   10.980   29.73     1.464
5      6793     3038      85.36    9.338    34.96     1.245
6      5777     2525      72.59    7.941    41.11     1.059
7      4913     2114      61.73    6.753    48.34     0.900
8      4178     1777      52.50    5.743    56.85     0.766
9      3553     1500      44.65    4.884    66.85     0.651
10     3022     1268      37.97    4.153    78.61     0.554
11     2570     1073      32.29    3.532    92.43     0.471
12     2185     918       27.46    3.004    108.69    0.400
13     1858     733       23.35    2.554    127.81    0.341
14     1580     687       19.86    2.172    150.29    0.290
15     1344     498       16.89    1.847    176.73    0.246
16     1143     471       14.36    1.571    207.82    0.209
=====  =======  ========  =======  =======  ========  ========

Each stage row also holds ``swing``, wranel's estimate of the cres swing at
the stage's f0, which is 0.133% at every stage of the baseline (doc/cres.rst,
section 5).

The other sizes of the baseline are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - cres, nfet
     - Sb = 12, Sr = 4 units (3.000 against 3.020)
   * - cres, pfet
     - Sb = 13, Sr = 4 units (3.250 against 3.262)
   * - cres bias
     - copy of the tail 4 units, pfet mirror 30 to 2 and 4, nfet mirror 8 to 4
   * - cres bodies
     - nfets on T in deep n-well, pfets on T
   * - alpha of the whole-unit ratios
     - 2.9845
   * - Greatest bias density
     - 0.198 nA per unit W/L (nfet, stage 1)
   * - C1 = C2
     - 2 units, 1.99988 pF
   * - C_t
     - 1 plate of 23.91 um, 1.15777 pF
   * - Bias line
     - 15 segments of 8 units, 1200 squares and 3.096 MOhm each, 46.44 MOhm
   * - Line voltage and current
     - 88.62 mV, 1.908 nA
   * - End diodes
     - 5 units (44.63 nA) and 49 units (38.49 nA)
   * - IREF_HI, IREF_LO
     - 46.54 nA, 36.58 nA
   * - VB_1, VB_16 by the fit
     - 0.4033 V, 0.3147 V
   * - Linear range of the pair by the fit
     - 61.37 mV

1.6 Netlists
------------

``bin/wranel netlist`` writes the cells below to build/spice. Every device
is a kit device, no element is ideal, and no subcircuit of the project
carries m=. A series string is written as one instance a unit.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Cell
     - Contents
     - Ports
   * - ota
     - bump-linearised pair, pfet mirror, tail of 2 units on VB
     - INP INN OUT VB VDD VSS
   * - mimpair
     - C2 from A to B, C1 from E to VSS
     - A B E VSS
   * - section
     - g1, g2 and mimpair
     - A B E VB VDD VSS
   * - cres
     - nfet and pfet resistors, bias devices on T, pfet pair in its own
       n-well on T, sinks on VB, pfet mirror into the nfet bias
     - P N T VB VDD VSS
   * - biasseg
     - one segment of res_xhigh_po units in series
     - T0 T1 VSS
   * - stage
     - section, cres from the previous fluid node, two ota followers
       holding T at the middle of the resistor
     - AP A B VB VDD VSS
   * - cascade16
     - 16 stages, apex cres with its followers and C_t, bias line, end
       diodes
     - IN A_1 to A_16, B_1 to B_16, IREF_HI IREF_LO VDD VSS

The tracking followers are instances of the same ota as g1 and g2, at the
full tail current of the stage. A follower at half the tail current would
need a tail of one unit, under the 32 um2 gate area, or a second ota cell.
VB_1 is the IREF_HI net and VB_16 the IREF_LO net. C_t, like C1, has its
bottom plate on VSS.

1.7 Against ngspice
-------------------

tests/netlist.test runs the netlists of the committed baseline sizing in
ngspice at tt and prints the figures below. They are from run O of
doc/ci_budget.rst, on the C1 = 4 pF baseline with the first floors, and
were not run again for the 2 pF baseline.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Sizing
     - ngspice
     - Difference
   * - One biasseg
     - 3.0962 MOhm
     - 3.0955 MOhm
     - -0.02%
   * - cres with its followers, stage 1 bias
     - 9.193 MOhm
     - 8.339 MOhm
     - -9.3%
   * - cres with its followers, stage 16 bias
     - 104.41 MOhm
     - 90.37 MOhm
     - -13.4%

The test bounds the cres at 25%, the agreement bar. The cres comes out low
for two reasons, both seen in operating points of the same circuit run
outside CI. The copy of the tail sits at a drain near 1 V against the
tail's 0.45 V, and drain-induced barrier lowering makes it carry 7%
(stage 1) to 10% (stage 16) more than the tail unit. The ohmic devices
conduct about 4% more than UT over the bias current predicts.

The operating point of cascade16 in the same test bounds A_16 within 5 mV
of IN and the line's tilt within 20% of its design value. Run O gave
A_16 - IN = -0.59 mV and a tilt of 95.4 mV against 88.6 mV. The tilt is the
difference of the end diodes' gate voltages, whose slope at 18 nA a unit is
steeper than the fit's UT/kappa. In the review's run of the line (finding S5
of doc/design_review.rst) the tail currents kept their span within 1% of
the design while the tilt ran 9% high.
