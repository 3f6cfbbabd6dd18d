.. ---------------------------------------------------------------------------
.. sizing.rst  Sizing of the cascade and its netlists
.. ---------------------------------------------------------------------------

1 Sizing
========

Every size of the cascade comes from ``bin/wranel size``, which reads the
targets in design/cochlea.tcl, the tt fits of tests/cases/fit, the tt
characterisation of tests/cases/characterise and the section's wiring
capacitance in tests/cases/parasitics/section.tcl, and writes the sizing
dictionary build/sizing/cochlea.tcl. ``bin/wranel netlist`` writes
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

The formulas of section 1.3 set every unit count and a first map, whose
section resonances f0 are spaced geometrically from stage 1 to the last
stage. lib/wranel/cascade.tcl solves that ideal ladder at each frequency,
with fluid resistors R_k = alpha/g_k, the section impedance
Z = 1/g2 + 1/(s C2) + g1/(s^2 C1 C2) on every fluid node, and R_t in series
with C_t at the apex. The admittance is built back from the apex and the
voltage forward from IN, and the tap is the velocity V(A_k) - V(B_k). A tap's
peak is its global maximum on a grid of 50 points a decade, refined by golden
section in log f. wranel moves the two end resonances until the tap 1 and
last-tap peaks of this ladder lie within 0.1% of the targets, and its tails
are the guesses of the characterised search.

The characterised cascade (lib/wranel/ladder.tcl) then sets the currents.
Each section is solved at A, B and E from two characterised ota admittance
matrices, C1 and C2 as drawn and the section's extracted wiring. Each fluid
resistor with its two followers is its characterised 2-port, and the apex
is one more at the stage 16 bias into C_t. Between characterised currents
every admittance is read at the same f/Ib and its conductance over Ib,
because the time constants of the weak-inversion cells scale as 1/Ib; read
at the same f the model missed the schematic by up to 4.6% (run BB of
doc/ci_budget.rst). The stages'
tails lie on the straight bias line between the end diodes' characterised
gate voltages. wranel moves the stage 1 and stage 16 tails until the tap 1
and last-tap peaks of this model lie within 0.1% of the targets. The map
between them follows the line and is nearly geometric.

The ideal model was compared once with ideal_ladder.py of the study at the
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

The unit counts follow from the tt fit of the nfet_01v8 (kappa = 0.7946,
UT = 28.97 mV) and the formulas below, at the first map of section 1.2.
The stage currents, g and R come from the characterisation (section 1.4).
A stage's g is g/Ib of the ota at its tail, and R is R Ib,n of the fluid
resistor over its bias.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Rule
   * - g1 = g2, first map
     - 2 pi f0 sqrt(C1 C2)
   * - Tail current Ib, first map
     - 3 g UT/kappa, the bump-linearised pair's g = (2/3) Ib kappa/(2 UT)
   * - R, first map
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
     - sqrt(C1 C2/alpha) at the formulas' realised alpha, drawn as equal
       plates of its own size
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
300 kOhm of its drawn squares. The line voltage is the difference of the
characterised diode voltages at the end tails. Each
end diode is the least whole number of units, two or more, whose current at
its tap is at least 20 times the line current. IREF_HI is the top diode's
current plus the line current and IREF_LO the bottom diode's current less it.

C_t is not whole units of C1, because two units (2 pF against 2.31 pF) lower
the least peak step of the ideal ladder from 5.8% to 3.9% (test
size-apex-whole-units). It is drawn as the least count of equal square plates
no wider than 30 um, each side on the 10 nm grid.

1.4 Characterisation
--------------------

``bin/wranel characterise --corner CORNER`` writes the ota and cres
netlists of the targets' unit counts with the writer of ``wranel netlist``
and runs ngspice on them, one thread a deck and one deck a driven port, at
eleven tail currents from 1 nA to 316 nA, four a decade. It writes
tests/cases/characterise/CORNER.tcl, whose first line names the command.
``make characterise`` writes tt, ss and ff, and tests/characterise.test
regenerates all three in CI and holds every entry within 1% of the largest
of its group. CORNER is the device corner of the kit's library, with
nominal resistors and capacitors.

Each deck holds VB at the gate voltage of one diode-connected tail unit
carrying Ib over the tail's units, copied by a controlled source so that VB
is an AC ground, as a bias-line tap is (1 uF on every tap of the cascade
moved no peak by more than 0.04%, run BB). Every port sits at 0.9 V behind a
1 kOhm sense resistor, and its current is read from node voltages, because
ngspice's AC current of a voltage source on these nodes came out up to 40%
apart between solvers and deck contents (run BB). The file holds, for each current,
the diode's gate voltage vb, the ota's admittance at INP, INN and OUT at
1 kHz, the fluid resistor with its followers as a 2-port at P and N at ten
points a decade from 10 Hz to 200 kHz, g/Ib and R Ib,n, and their ratios to
the formulas, whose values at the corner's fits it records.

The table gives the ratios to the formulas at the baseline's stage 1 and
stage 16 tails (20.23 nA and 1.831 nA), which tests/characterise.test prints
(run AY of doc/ci_budget.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - g/Ib, stage 1
     - g/Ib, stage 16
     - R Ib,n, stage 1
     - R Ib,n, stage 16
   * - tt
     - 0.926
     - 1.010
     - 0.849
     - 0.805
   * - ss
     - 0.921
     - 1.005
     - 0.855
     - 0.811
   * - ff
     - 0.930
     - 1.015
     - 0.843
     - 0.799

The section's wiring capacitance comes from its extraction.
``make parasitics`` extracts the section with ``signoff extract`` and runs
``bin/wranel parasitics``, which sums the capacitors of
build/extracted/section.spice by pair of A, B and E and from each to every
other net, and writes tests/cases/parasitics/section.tcl. The junctions of
the extracted devices are not counted. tests/parasitics.test regenerates it
from the extraction of the run and holds it within 1%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Wiring
     - Capacitance
     - Beside
   * - A to B
     - 93.93 fF
     - C2
   * - E to the rest
     - 116.67 fF
     - C1
   * - B to the rest
     - 82.77 fF
     -
   * - A to the rest
     - 15.80 fF
     -
   * - B to E
     - 11.56 fF
     -
   * - A to E
     - 1.05 fF
     -

1.5 Limits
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
     - every stage, the least named, with the least capacitor budget that
       meets it
   * - Characterisation of the sizing's unit counts, kit and corner
     - tests/cases/characterise/tt.tcl
   * - Currents inside the characterised 1 nA to 316 nA
     - every stage's tail and every prediction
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

1.6 Baseline
------------

The table below is the committed baseline sizing, tests/cases/sizing/
baseline.tcl, written by ``bin/wranel size --out tests/cases/sizing/baseline.tcl``.
CI writes it again and compares it in test size-baseline-file. f0 is the
section's resonance in the extracted view as the hd3 bench finds it, the
peak that of the characterised cascade in the same view, R g the realised
alpha and Ib,n the bias of each of the fluid resistor's two devices.

=====  =======  ========  =======  =======  ========  =====  ========
Stage  f0, Hz   Peak, Hz  g, nS    Ib, nA   R, MOhm   R g    Ib,n, nA
=====  =======  ========  =======  =======  ========  =====  ========
1      11956    7898      171.20   20.231   13.70     2.345  2.698
2      10315    5881      147.64   17.324   15.94     2.353  2.310
3      8876     4667      127.00   14.802   18.58     2.360  1.974
4      7638     3803      109.25   12.647   21.67     2.367  1.686
5      6572     3138      93.97    10.806   25.26     2.374  1.441
6      5646     2613      80.71    9.222    29.49     2.380  1.230
7      4844     2183      69.22    7.861    34.48     2.387  1.048
8      4156     1837      59.36    6.701    40.30     2.393  0.893
9      3565     1549      50.91    5.712    47.11     2.399  0.762
10     3051     1310      43.55    4.860    55.18     2.404  0.648
11     2610     1108      37.25    4.134    64.65     2.408  0.551
12     2233     948       31.86    3.517    75.73     2.413  0.469
13     1909     753       27.23    2.990    88.77     2.417  0.399
14     1630     717       23.23    2.539    104.18    2.420  0.339
15     1391     526       19.82    2.157    122.26    2.423  0.288
16     1187     470       16.91    1.831    143.47    2.426  0.244
=====  =======  ========  =======  =======  ========  =====  ========

The realised R g sits near 2.4 against the target alpha of 3, because the
unit counts keep their formulas while the characterised R is 15% to 20%
under them (finding C6 of doc/design_review.rst). Each stage row also holds
``swing``, wranel's estimate of the cres swing at the stage's f0.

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
   * - alpha of the whole-unit ratios by the formulas
     - 2.9845
   * - Greatest bias density
     - 0.225 nA per unit W/L (nfet, stage 1)
   * - C1 = C2
     - 2 units, 1.99988 pF
   * - C_t
     - 1 plate of 23.91 um, 1.15777 pF
   * - Bias line
     - 15 segments of 8 units, 1200 squares and 3.096 MOhm each, 46.44 MOhm
   * - Line voltage and current
     - 93.35 mV, 2.010 nA
   * - End diodes
     - 4 units (40.46 nA) and 44 units (40.29 nA)
   * - IREF_HI, IREF_LO
     - 42.47 nA, 38.28 nA
   * - VB_1, VB_16 by the characterisation
     - 0.4146 V, 0.3213 V
   * - Linear range of the pair by the fit
     - 61.37 mV

1.7 Netlists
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

1.8 Against ngspice
-------------------

The characterised models are measured by the agreement check
(doc/predict.rst, section 3) and by tests/landing.test, which runs the hd3
bench and the ac bench at tt on the netlists of the sizing. The table gives
the figures of run AY of doc/ci_budget.rst; the tilt is printed by
tests/netlist.test.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - wranel
     - ngspice
     - Difference
   * - Section f0, stage 1 tail, extracted section
     - 11956.5 Hz
     - 11939.7 Hz
     - -0.14%
   * - Section f0, stage 16 tail, extracted section
     - 1187.05 Hz
     - 1188.53 Hz
     - +0.12%
   * - Section f0, stage 1 tail, schematic section
     - 12834.3 Hz
     - 12795.5 Hz
     - -0.30%
   * - Section f0, stage 16 tail, schematic section
     - 1274.35 Hz
     - 1274.22 Hz
     - -0.01%
   * - Tilt of the bias line
     - 93.35 mV
     - 93.32 mV
     - -0.03%

The sizing aims at the extracted view, in which the section carries its
wiring. On the cascade16 schematic, which has none of it, the ac bench puts
every peak 3.3% to 5.3% above the map (8313.3 Hz at tap 1 and 491.7 Hz at
tap 16 against 7897.7 Hz and 469.8 Hz), so the test's 3% is a listed miss.
A run outside CI of the same cascade with the extracted section in place of
the schematic one (run BA, tt, unaided operating point, 100 s of one core)
put every peak
within 0.56% of the map, 7882.4 Hz at tap 1 and 470.55 Hz at tap 16, with a
least step of 4.76%. The drawn cres adds wiring on T that the model does
not count, which a lumped run of the review put at a further 0.6% to 2.4%
below the map (finding C4 of doc/design_review.rst).

Before this sizing, with the formulas alone, the same schematic read 7361.7
Hz at tap 1 and 426.7 Hz at tap 16 against the map's 7909.7 Hz and
470.6 Hz (run AZ). At sign-off's ss and ff, which also move the MiM
capacitance, the characterised sizing's schematic puts tap 1 at 7429.4 Hz
and 9346.7 Hz and tap 16 at 441.5 Hz and 549.6 Hz (run AZ).

The earlier comparison below is from run O of doc/ci_budget.rst, on the
C1 = 4 pF baseline sized by the formulas.


tests/netlist.test runs the netlists of the committed baseline sizing in
ngspice at tt. On the characterised sizing it gives the cres with its
followers 0.2% (stage 1) and 0.3% (stage 16) under the sizing's R. The
figures below are from run O of doc/ci_budget.rst, on the C1 = 4 pF
baseline sized by the formulas with the first floors.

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
