.. ---------------------------------------------------------------------------
.. cascade_ac.rst  ac and supply benches of cascade16
.. ---------------------------------------------------------------------------

==========================
Cascade ac and supply data
==========================

1 Benches
=========

The ac bench (benches/ac.sp) drives IN of cascade16 at 0.9 V with a unit AC
source and feeds IREF_HI and IREF_LO from current sources of the testbench
at the sizing's values, which "Sizing of the cascade" lists in the table of
other sizes of section 1.6. It reads the operating point, then the velocity
V(A_k) - V(B_k) of all 16 taps in one AC run from 20 Hz to 40 kHz at 100
points a decade. The supply bench (benches/supply.sp) reads the operating
point alone. Until the top cell exists it covers cascade16 alone, so its
figure lacks the mux, the readout followers and IREF_RD (about 400 nA in
the architecture's section 3.1).

The figures that the two benches print are listed below. The tap figures
come from the steps of benches/measure.inc and follow the definitions of
the architecture's section 6.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Figure
     - Unit
     - Definition
   * - fpk1 to fpk16
     - Hz
     - peak of each tap, the greatest point refined by a parabola in log f
       through it and its two neighbours
   * - peak_step_min_pct
     - %
     - least of 100 (f_k/f_(k+1) - 1) over k = 1 to 15, printed only when
       all 16 peaks were found
   * - rolloff12_db_oct
     - dB/oct
     - 30 dB over the octaves between the first points 10 dB and 40 dB under
       the peak of tap 12 on the high side, each interpolated in log f
   * - phase16_deg
     - deg
     - lag of tap 16 from 20 Hz to its 40 dB point, unwrapped
   * - tilt_mv
     - mV
     - V(IREF_HI) - V(IREF_LO), that is VB_1 - VB_16, at the operating point
   * - a16_offset_mv
     - mV
     - V(A_16) - V(IN) at the operating point
   * - idd_ua
     - uA
     - current from VDD plus the two reference currents
   * - vdd_ua, iref_ua
     - uA
     - the two parts of idd_ua
   * - in_pa
     - pA
     - current that IN delivers at DC

A figure that cannot be found prints nothing, so that signoff fails its
row. That covers a peak at the edge of the sweep, a tap with no point
40 dB under its peak inside the sweep, a phase step of more than 90 deg
between neighbouring points (too coarse a grid to tell a lag from a lead)
and a peak order with a tap missing. Each case prints an Error line, which
voids the run.

2 Operating point
=================

``bin/wranel netlist`` writes build/spice/cascade16_bias.spice beside the
cells, and both benches include it. It holds the reference currents as
parameters, a starting guess at every port (IN, A_k and B_k at 0.9 V, the
line ends at the sizing's VB_1 and VB_16) and the options ``klu`` and
``gminsteps=0``. In run T Newton's method converged directly from the
guesses at tt and ff. At ss and in the mismatch samples it did not, and
ngspice fell back to a homotopy. The times below are from ``signoff sim``
of the ac bench in run T, one run on an otherwise idle machine. Each run
solves the operating point twice, once for ``op`` and again for ``ac``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Operating point
     - Corner
     - Both solutions (s)
     - Whole run (s)
   * - no guesses, gmin stepping
     - tt
     - 38.3
     - 47.0
   * - guesses, Newton's method
     - tt
     - 3.7
     - 9.8
   * - guesses, gmin stepping
     - ss
     - not read
     - 53.0
   * - guesses, gmin stepping with KLU
     - ss
     - 45.2
     - 52.4
   * - guesses, source stepping
     - ss
     - 19.3
     - 26.8
   * - guesses, source stepping with KLU
     - ss
     - 11.9
     - 19.2

Gmin stepping must walk down to the gmin of 1e-15 that every deck carries,
which is the slow part. In run T the two homotopies ended on operating
points whose tap peaks differed by up to 0.03% (fpk1 6411.1 Hz against
6413.1 Hz at ss), which is within ngspice's default reltol of 1e-3 on the
bias currents and far below the 0.1% that the peak-order row resolves.

3 Figures
=========

The rows below are from the signoff run of ``.ci/run`` in run AY, on the
schematic of cascade16 at the baseline sizing (C1 = 2 pF, sized by the
characterised models). The worst sample is the worst of the 30 fixed-seed
mismatch samples at tt. Every binding row is met on the schematic, and
stays open in signoff/pending until the layout of cascade16 is extracted.
"Sizing of the cascade", section 1.8, gives the peaks of taps 1 and 16.

.. list-table::
   :header-rows: 1
   :widths: 26 12 22 20 20

   * - Figure
     - Limit
     - Worst corner
     - Worst sample
     - Margin
   * - peak_step_min_pct
     - >= 0.1
     - 5.55 (ff)
     - 2.98
     - 2.88 points
   * - rolloff12_db_oct
     - >= 40
     - 46.78 (ss)
     - 46.04
     - 6.04 dB/oct
   * - phase16_deg
     - >= 540
     - 652.4 (ss)
     - 645.6
     - 105.6 deg
   * - idd_ua
     - <= 5
     - 0.935 (ff)
     - 0.949
     - 4.05 uA

3.1 First sizing
----------------

The rows below were read in the signoff run of ``.ci/run`` in run V (run U
gave the same figures), on the schematic of cascade16 with the fluid
resistor as first built, C1 = 4 pF and the formula sizing. "Fluid
resistor", section 3, gives the same rows for the repaired fluid resistor,
and "Dynamic range and the choice of C1", section 5, for C1 = 2 pF with the
halved floors. The samples are the 30 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 22 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Worst sample
     - Margin
   * - peak_step_min_pct
     - >= 0.1
     - 6.33
     - 6.58
     - 6.08
     - 1.97 (sample 14)
     - 1.87 points
   * - rolloff12_db_oct
     - >= 40
     - 46.71
     - 46.62
     - 46.78
     - 45.53 (sample 17)
     - 5.53 dB/oct
   * - phase16_deg
     - >= 540
     - 660.8
     - 657.8
     - 664.1
     - 655.3 (sample 8)
     - 115.3 deg
   * - idd_ua
     - <= 5
     - 1.301
     - 1.298
     - 1.304
     - 1.320 (sample 17)
     - 3.68 uA

The stretch rows of 100 dB/oct and 1080 deg were missed by about half, as
the ideal cascade of 16 stages predicts (47.7 dB/oct and 686 deg in
"Predictions", section 2).

The figures with no bound are listed below. The design value of the tilt on
that sizing was 88.6 mV, which took the slope UT/kappa of the tt fit. The
simulated tilt was 7.7% above it at tt, which moved the ends of the map but
not its order.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - tt
     - ss
     - ff
     - Samples
   * - tilt_mv
     - 95.42
     - 95.93
     - 94.76
     - 94.00 to 96.30
   * - a16_offset_mv
     - -0.588
     - -0.592
     - -0.583
     - -0.612 to -0.574
   * - in_pa
     - 3.02
     - 3.02
     - 3.02
     - 2.99 to 3.06

The peaks ran from 7199 Hz at tap 1 to 443 Hz at tap 16 at tt, 9% and 6%
under the sizing's 7900 Hz and 470 Hz, as the agreement check then found
("Predictions", section 3). The weakest step was the one from tap 13 to
tap 14 at every corner (697.9 Hz to 656.3 Hz at tt) and in the worst sample
(674.3 Hz to 661.3 Hz). There the taps near the apex pair up, as the
architecture's section 2 warns, and the ideal cascade of that sizing gave
6.7% for the same pair. The samples spread the least step with a sigma of
1.77 points about its mean.

The same benches at tt over 300 fixed-seed samples (run W, as ``make mc``
runs them) gave the worst figures below. The least step of the first 30
samples was also the least of all 300.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Figure
     - Limit
     - Worst of 300
     - Range
   * - peak_step_min_pct
     - >= 0.1
     - 1.97 (sample 14)
     - 1.97 to 13.96
   * - rolloff12_db_oct
     - >= 40
     - 44.92 (sample 166)
     - 44.92 to 48.07
   * - phase16_deg
     - >= 540
     - 650.6 (sample 126)
     - 650.6 to 669.2
   * - idd_ua
     - <= 5
     - 1.332 (sample 44)
     - 1.269 to 1.332

4 Checks of the measurement
===========================

The steps of benches/measure.inc are run in tests/measure.test on decks of
ideal elements whose answers are worked out in Tcl from the elements, never
read from a printout. The cases and their readings from run T are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 44 20 20 16

   * - Case
     - Exact
     - Read
     - Bound
   * - least step 0.09%, first of three steps
     - 0.09006
     - 0.09002
     - 0.005
   * - least step 0.09%, last of three steps
     - 0.08991
     - 0.09001
     - 0.005
   * - least step 0.11%, first
     - 0.10994
     - 0.10989
     - 0.005
   * - least step 0.11%, last
     - 0.11005
     - 0.11018
     - 0.005
   * - two equal peaks (Q of 0.9 and 1.8)
     - 0
     - 0.00075
     - 0.005
   * - reversed peaks
     - -0.45004
     - -0.44996
     - 0.005
   * - roll-off under 40 dB/oct
     - 39.50
     - 39.50
     - 0.2
   * - roll-off over 40 dB/oct
     - 40.50
     - 40.50
     - 0.2
   * - phase lag past 180 deg
     - 314.57
     - 314.57
     - 1

Seven more cases must give no figure, and do: a sweep that ends before the
40 dB point, a tap peaking at the sweep's edge, a single tap, a peak order
with no peaks vector, a phase grid of 3 points a decade (205 deg between
points), a skirt step after a peak step that found nothing, and a skirt
step with no peak step before it. A
printed figure that is no number is refused by the reader of the runs.

On a response that is not symmetric in log f the parabola reads the peak
about 0.1% low (969.3 Hz against 970.2 Hz on the six-pole case, run T).
Between neighbouring taps of like shape the error cancels in the step, and
the cascade's taps differ in shape most near the apex.

In run T the ac bench was also run, unchanged, on the ideal cascade that
``bin/wranel ideal --spice`` wrote at the baseline sizing of commit 364af90,
and its figures were compared with wranel's own (tests/ideal.test). The
largest difference of the 19 figures was 4.6e-6 of fpk11, against a bound
of 2%. The main figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - wranel
     - ac bench
     - Difference
   * - peak_step_min_pct
     - 5.85419
     - 5.8542
     - 9e-7
   * - rolloff12_db_oct
     - 47.6784
     - 47.6784
     - -1e-7
   * - phase16_deg
     - 685.883
     - 685.883
     - -2e-9
   * - fpk1
     - 7898.19
     - 7898.19
     - 4e-7
   * - fpk16
     - 470.004
     - 470.004
     - -8e-8

5 Supply current by hand
========================

On the first sizing of section 3.1, with the fluid resistor as first
built, every stage carried four ota tails at its Ib (g1, g2 and the two
tracking followers) and its cres, whose sink copied
the tail and whose pfet mirror added two fifteenths of it for each bias
device, 5.27 Ib in all. The Ib of the 16 stages added up to 220.9 nA, and
the apex resistor with its followers added 3.27 times stage 16's 3.14 nA,
so VDD carried 1.174 uA. The supply bench read 1.208 uA from VDD at tt in
run T, 3% more, and 0.093 uA of references, 1.301 uA in all. The count has
not been repeated for the repaired fluid resistor or the characterised
sizing.
