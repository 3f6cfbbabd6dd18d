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

Each model is a formula of the fit times its characterised ratio, read from
tests/cases/characterise at the corner given by ``--corner`` (tt by
default). The corner is the device corner of the kit's library with nominal
resistors and capacitors; sign-off's ss and ff also move the MiM
capacitance, which no model here follows.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Command
     - Model
     - Input
   * - ``predict gm --ib A``
     - g = 2 Ib kappa/((4 + w) UT), w the middle branch over the input
       device, times the characterised g/Ib over that formula at Ib
     - tail current, nfet_01v8 fit, characterisation
   * - ``predict req --ib A``
     - Rn = (Sb,n/Sr,n) UT,n/Ib in parallel with Rp = (Sb,p/Sr,p) UT,p/Ib,
       times the characterised R Ib,n over that formula at the tail that
       gives Ib
     - bias current of each bias device, both fits, characterisation
   * - ``predict peaks``
     - characterised cascade of doc/sizing.rst, section 1.2, at the
       sizing's reference currents
     - sizing, fits, characterisation, ``--view`` and the parasitics file

For the peaks, each end diode carries its reference less (IREF_HI) or plus
(IREF_LO) the line current, the line current is the difference of the end
diodes' characterised gate voltages over the line's resistance, and the
taps lie on a straight line between them. The split is solved by
substitution. ``--view extracted`` (the default, the view that the sizing
aims at) adds the section's extracted wiring of
tests/cases/parasitics/section.tcl to C1 and C2 as drawn, and
``--view schematic`` leaves it out. The last line of ``predict peaks`` names
the view and the wiring. A current outside the characterised 1 nA to
316 nA of tail is refused with one line.

The ota's conductances are scaled by the gm formula of the fit over the
formula that the characterisation recorded, which is 1 unless the formula
or the fit has moved, so the planted fault of section 3.2 moves every model.
At tt the predicted peaks in the extracted view equal the sizing's own
within 0.1% (tests/predict.test), and gm at 12 nA is the hand figure
1.03886e-7 S, 0.947 of the formula's 1.09702e-7 S.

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
every prediction within 5% of the simulated value. The bar was 25% while the
models were formulas; the characterised models sit within 1%, and 5% keeps
the factor 1/kappa of the planted fault 20 points clear (finding C1 of
doc/design_review.rst). The peaks are predicted in the schematic view. The
runs are listed below.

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
``peaks worst_pct = X``, the worst distance of the simulated peaks from
the sizing's map, and its verdict.

3.1 Results
-----------

The table gives the predictions of run AY of doc/ci_budget.rst against
ngspice. Both orders of the currents gave the same values to the printed
digits, and every peak lay within 0.70% of its prediction.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Prediction
     - wranel
     - ngspice
     - Error
     - Margin (points)
   * - gm at 2 nA
     - 18.423 nS
     - 18.435 nS
     - -0.06%
     - 4.94
   * - gm at 12 nA
     - 103.89 nS
     - 103.91 nS
     - -0.02%
     - 4.98
   * - req at 2 nA
     - 18.342 MOhm
     - 18.360 MOhm
     - -0.10%
     - 4.90
   * - req at 12 nA
     - 3.2175 MOhm
     - 3.2172 MOhm
     - +0.01%
     - 4.99
   * - req at 0.2442 nA
     - 143.47 MOhm
     - 143.62 MOhm
     - -0.11%
     - 4.89
   * - peak 1
     - 8337.3 Hz
     - 8313.2 Hz
     - +0.29%
     - 4.71
   * - peak 13, the worst
     - 789.05 Hz
     - 783.55 Hz
     - +0.70%
     - 4.30
   * - peak 16
     - 491.93 Hz
     - 491.69 Hz
     - +0.05%
     - 4.95

The check printed ``peaks worst_pct = 5.26``, because the schematic has no
section wiring and the sizing counts it (doc/sizing.rst, section 1.8). With
the formula models (run AH) req read up to +19.08% and the peaks up to 8.5%
below their predictions.

3.2 Planted fault
-----------------

The fault ut_for_ut_over_kappa (tests/faults/ut_for_ut_over_kappa.patch)
writes the gm formula with UT in place of UT/kappa, which raises the
formula and with it every characterised gm by 1/kappa = 1.258. The check
prints the margin of that model beside the clean one. In run AY the patch
read +25.77% at 2 nA and +25.82% at 12 nA, 20.8 points past the bar, and
the check exits 1 and prints ``FAIL gm at 2 nA``. The fault runs the check
on the sizing and netlists built before the patch.

``bin/wranel predict dr`` prints the input levels at which wranel's model
of the cascade reads 1% and 0.85% HD3 at tap 8, the second of which is the
dr bench's first level. doc/dr.rst, section 4, gives the model, its
characterised constant and its comparison with ngspice.
