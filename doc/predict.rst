.. ---------------------------------------------------------------------------
.. predict.rst  Predictions, ideal cascade and the agreement check
.. ---------------------------------------------------------------------------

1 Predictions
=============

``bin/wranel predict`` gives the transconductance of the ota, the resistance
of the cres and the velocity peak of every tap from a fit and the generated
sizing. The same models size the cascade in ``bin/wranel size``, so the
check of section 3 measures the rules that set every current. Every figure
below names the run that made it, from the runs of doc/ci_budget.rst.

1.1 Models
----------

The models are listed below. The fits are those of tests/cases/fit at the
corner given by ``--corner`` (tt by default).

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Command
     - Model
     - Input
   * - ``predict gm --ib A``
     - bump-linearised pair, g = 2 Ib kappa/((4 + w) UT) with w the middle
       branch over the input device, (2/3) Ib kappa/(2 UT) at w = 2
     - tail current, nfet_01v8 fit
   * - ``predict req --ib A``
     - ohmic nfet and pfet referred to T, Rn = (Sb,n/Sr,n) UT,n/Ib and
       Rp = (Sb,p/Sr,p) UT,p/Ib in parallel
     - bias current of each bias device, both fits
   * - ``predict peaks``
     - ideal ladder of the sized cascade with g and R of every stage from
       the two models above
     - sizing, nfet_01v8 and pfet_01v8 fits

For the peaks, the stage currents follow from the reference currents of the
sizing. Each end diode carries its reference less (IREF_HI) or plus
(IREF_LO) the line current, the line current is the tilt
(UT/kappa) ln(I_1/I_16) over the line's resistance, and the stages between
take geometric steps. The split is solved by substitution. C1, C2 and C_t
are the drawn values. The wiring capacitance of the extracted mimpair,
177 fF on C2 and 180 fF on C1 in ``signoff extract signoff/cochlea.toml
mimpair`` of commit c42fc29, is not counted, and ``predict peaks`` says so
in its last line.

At tt the predicted peaks equal the sizing's own within 0.1%
(tests/predict.test), and gm at 12 nA from the committed fit is the hand
figure 1.09702e-7 S.

2 Ideal cascade
===============

``bin/wranel ideal --stages N`` solves the cascade of ideal elements at the
sizing's map: f0 geometric from the sizing's first to last stage, the
realised alpha, Q, C1 and the drawn C_t. At 64 stages the same f0 range is
divided into 63 steps with the same elements per stage. The taps are swept
from 20 Hz to 40 kHz at 100 points a decade on ngspice's own grid. The
figures follow the ac bench. A peak is refined by a parabola in log f, the
-10 dB and -40 dB points on the high side are interpolated linearly in
log f, and the phase is unwrapped from 20 Hz to the -40 dB point. The
roll-off is read at tap 12 of 16 and, at other stage counts, at the tap
with the same place on the map (tap 47 of 64).

The figures of the baseline sizing are listed below beside the 64-stage
one-dimensional cascade of "A two-dimensional passive silicon cochlea",
section 3. They are from tests/ideal.test in run Q. The ideal mode gates
nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - 16 stages
     - 64 stages
     - Paper, 64 stages
   * - peak_step_min_pct
     - 5.85%
     - -0.32%
     - not given
   * - rolloff12_db_oct
     - 47.7 (tap 12)
     - 51.8 (tap 47)
     - over 100 dB/oct
   * - phase_last_deg
     - 685.9
     - 1599.0
     - over 1080 deg

Stretched to 64 stages at the same alpha per stage, the ladder keeps its
slope near 50 dB/oct and gains phase, but its last taps crowd onto a few
frequencies and taps 56 and 57 come out of order. The paper's slope is not
reached by adding stages alone.

The same ladders written as ngspice decks of R, C and G cards and swept at
the same points give the differences below (ngspice less wranel), which the
test bounds at 0.1 points, 2% and 5 deg.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stages
     - Step (points)
     - Slope (dB/oct)
     - Phase (deg)
   * - 16
     - +0.004
     - -0.022
     - -0.017
   * - 64
     - +0.001
     - -0.042
     - +0.012

At 16 stages the ideal mode also lies within 0.05 points, 0.20 dB/oct and
2.1 deg of the study printout in tests/fixtures/ideal_ladder_baseline.txt,
whose coarser crossings the test allows for.

``bin/wranel ideal --spice FILE`` writes the 16-stage ladder as a subcircuit
with the name and ports of cascade16, made of R, C and G cards, with a
resistor on each reference port that holds it at its end of the bias line.
The ac bench runs on it unchanged, and tests/ideal.test holds every figure
that the bench prints within 2% of wranel's own. doc/cascade_ac.rst gives
the comparison.

3 Agreement check
=================

checks/agreement.tcl (``make agreement``, and every ``make test``) runs
ngspice on the netlists of build/spice at tt, one thread a run, and holds
every prediction within 25% of the simulated value. The runs are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Circuit
     - Figure
   * - gm
     - ota, inputs at 0.9 V with 1 V differential AC at 1 Hz, OUT held at
       0.9 V, tail biased from a diode-connected unit
     - output current, at 2 nA and 12 nA
   * - req
     - cres, P and N at 0.9 V with 1 V differential AC at 1 Hz, T held at
       0.9 V, the reference set for the asked current in each bias device
     - 1/i(P), at 2 nA and 12 nA
   * - peaks
     - cascade16, IN at 0.9 V with AC, IREF_HI and IREF_LO at the sizing's
       values, AC from 20 Hz to 40 kHz at 100 points a decade
     - peak of V(A_k) - V(B_k) by the benches' peak step

The gm and req runs step their currents in the order 2 nA, 12 nA and again
in the order 12 nA, 2 nA, and every point of both runs is judged. A check
that cannot run (a missing netlist, fit or sizing, no ngspice, an unparsed
or missing figure) fails with one line and no verdict. The check prints
every row with its margin to the bar, then ``agreement worst_pct = X`` and
its verdict.

3.1 Results
-----------

The table gives every prediction of run Q against ngspice. Both orders of
the currents gave the same values to the printed digits.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Prediction
     - wranel
     - ngspice
     - Error
     - Margin (points)
   * - gm at 2 nA
     - 18.284 nS
     - 18.435 nS
     - -0.82%
     - 24.18
   * - gm at 12 nA
     - 109.70 nS
     - 103.91 nS
     - +5.58%
     - 19.42
   * - req at 2 nA
     - 21.883 MOhm
     - 19.487 MOhm
     - +12.30%
     - 12.70
   * - req at 12 nA
     - 3.6472 MOhm
     - 3.4025 MOhm
     - +7.19%
     - 17.81
   * - peak 1
     - 7899.8 Hz
     - 7199.1 Hz
     - +9.73%
     - 15.27
   * - peak 2
     - 5789.2 Hz
     - 5294.8 Hz
     - +9.34%
     - 15.66
   * - peak 3
     - 4550.0 Hz
     - 4180.7 Hz
     - +8.83%
     - 16.17
   * - peak 4
     - 3686.6 Hz
     - 3401.4 Hz
     - +8.38%
     - 16.62
   * - peak 5
     - 3034.1 Hz
     - 2813.4 Hz
     - +7.85%
     - 17.15
   * - peak 6
     - 2522.3 Hz
     - 2350.5 Hz
     - +7.31%
     - 17.69
   * - peak 7
     - 2111.3 Hz
     - 1976.6 Hz
     - +6.81%
     - 18.19
   * - peak 8
     - 1775.5 Hz
     - 1668.3 Hz
     - +6.43%
     - 18.57
   * - peak 9
     - 1498.1 Hz
     - 1411.6 Hz
     - +6.12%
     - 18.88
   * - peak 10
     - 1266.9 Hz
     - 1196.2 Hz
     - +5.91%
     - 19.09
   * - peak 11
     - 1072.2 Hz
     - 1013.1 Hz
     - +5.82%
     - 19.18
   * - peak 12
     - 916.86 Hz
     - 868.89 Hz
     - +5.52%
     - 19.48
   * - peak 13
     - 732.26 Hz
     - 697.80 Hz
     - +4.94%
     - 20.06
   * - peak 14
     - 686.60 Hz
     - 656.30 Hz
     - +4.62%
     - 20.38
   * - peak 15
     - 497.43 Hz
     - 486.92 Hz
     - +2.16%
     - 22.84
   * - peak 16
     - 470.12 Hz
     - 443.12 Hz
     - +6.09%
     - 18.91

The worst error is req at 2 nA, 12.30%. The cres comes out low for the
reasons of doc/sizing.rst, section 1.7: its copy of the tail carries more
than the tail unit at its higher drain voltage, and the ohmic devices
conduct a little more than UT over the bias current predicts. ngspice puts
every peak 2% to 9% below its prediction, and the gap grows with the stage
current, as the gm error does from 2 nA to 12 nA.

With the fluid resistor's nfets moved onto T (doc/cres.rst), the cres
conducts more, and run AH of doc/ci_budget.rst gives req +19.08% at 2 nA
and +13.61% at 12 nA, 5.92 points from the bar, and the peaks 0.4% to
8.5% below their predictions. The gm rows are unchanged.

3.2 Planted fault
-----------------

The fault ut_for_ut_over_kappa (tests/faults/ut_for_ut_over_kappa.patch)
writes the gm model with UT in place of UT/kappa, which raises every
predicted gm by 1/kappa = 1.258. The check prints the margin of that model
beside the clean one, which the table below repeats from run Q.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Current
     - Clean model
     - UT for UT/kappa
     - Margin with the patch
   * - 2 nA
     - -0.82%
     - +24.82%
     - 0.18 points
   * - 12 nA
     - +5.58%
     - +32.86%
     - -7.86 points

At 2 nA the patched model stays inside the bar by 0.18 points, so that point
alone would miss it. At 12 nA it fails, and so do all 16 peaks (+30.8% at
tap 1), so the faults check of ``signoff run`` counts it caught: the check
exits 1 and prints ``FAIL gm at 12 nA``. The fault runs the check on the
sizing and netlists built before the patch, because the patched
``wranel size`` refuses the baseline, whose stage 16 tail then falls to
about 1.25 nA, under the 1.5 nA limit.

``bin/wranel predict dr`` prints the input levels at which wranel's model
of the cascade reads 1% and 0.85% HD3 at tap 8, the second of which is the
dr bench's first level. doc/dr.rst, section 4, gives the model, its
characterised constant and its comparison with ngspice.
