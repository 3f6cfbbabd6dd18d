.. ---------------------------------------------------------------------------
.. hd3.rst  Section HD3 at resonance, measured and estimated
.. ---------------------------------------------------------------------------

1 Section HD3
=============

The third harmonic of the section is taken on its velocity V(A) - V(B), the
tap signal, for a sine on A at the section's own resonance. The rows
hd3_section and hd3_section_mc hold it to 1% at 20 mV peak, and the stretch
row hd3_section_29mv to 1% at 29.2 mV. Every figure below names the run that
made it, from the runs of doc/ci_budget.rst.

1.1 Bench
---------

benches/hd3.sp instantiates ``section`` and runs it at the tail currents of
stage 1 and stage 16 of the sizing, which ``bin/wranel netlist`` writes to
build/spice/section_bias.spice (17.85 nA and 1.571 nA at C1 = 2 pF). The
figures below were taken on the 4 pF section at the first fixed tails of
36 nA and 3.2 nA, and doc/dr.rst, section 5, gives the rows of the 2 pF
section. The bias comes from a diode-connected
nfet_01v8 unit (W/L = 4/4) of the testbench, fed at half the tail current,
since the tail holds two such units. At each bias an AC sweep from 100 Hz to
100 kHz at 100 points a decade finds the velocity peak f0, the global maximum
refined by a parabola in log frequency. Transients at f0 then drive A from a
voltage source at 0.9 V with 20 mV and 29.2 mV peak. Each runs 6 periods to
settle and 2 periods to measure at 400 samples a period, and HD3 is the third
harmonic over the fundamental of a Hann-windowed DFT of those 2 periods.

The bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - hd3_20mv_pct
     - HD3 at 20 mV peak, the larger of the two biases (%)
   * - hd3_29mv_pct
     - HD3 at 29.2 mV peak, the larger of the two biases (%)
   * - f0_stage1_hz, f0_stage16_hz
     - velocity peak at the tail of stage 1 and of stage 16
   * - hd3_20mv_stage1_pct and the like
     - HD3 at each level and bias

A figure is printed only where its runs gave one. A peak at the edge of the
sweep, a transient that stops early or a signal that the run lacks prints an
Error line and no figure, so the row fails.

1.2 Corners
-----------

The table below gives the extracted section at the three corners of the
specification, from the ``.ci/run`` of commit c428e23 on a fresh clone (run D
of doc/ci_budget.rst).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - f0, stage 1 (Hz)
     - f0, stage 16 (Hz)
     - 20 mV, stage 1 (%)
     - 20 mV, stage 16 (%)
     - 29.2 mV, stage 1 (%)
     - 29.2 mV, stage 16 (%)
   * - tt
     - 10780
     - 1061
     - 0.0189
     - 0.0151
     - 0.0328
     - 0.0237
   * - ss
     - 9624
     - 947
     - 0.0189
     - 0.0152
     - 0.0329
     - 0.0238
   * - ff
     - 12144
     - 1196
     - 0.0188
     - 0.0150
     - 0.0328
     - 0.0235

hd3_20mv_pct is at most 0.0189% and hd3_29mv_pct at most 0.0329%, both at ss,
against the limit of 1%. The stage 1 bias gives the larger figure at every
corner.

1.3 Mismatch
------------

The same run drew the 30 fixed-seed samples of hd3_section_mc at tt. Its
worst hd3_20mv_pct is 0.0243% (sample 21) and its least 0.0064% (sample 30).
The worst hd3_29mv_pct of those samples, read from their run logs, is 0.0425%,
also at sample 21.

``make mc`` on a clone of commit c428e23 (run F) ran 300 samples at tt in 6
minutes 20 seconds on 6 cores (36.6 CPU-minutes). Its worst hd3_20mv_pct is
0.0296% and its worst hd3_29mv_pct, read from the run logs of its samples,
0.0519%, both at sample 92, and the least
hd3_20mv_pct is 0.0064% (sample 30). Section 3.4 of the architecture plan
expects a mismatched bump ratio to bring back the cubic term. Over these 300
samples it raised hd3_20mv_pct by at most 1.6 times the nominal figure, and
the worst sample lies a factor of 33 below the limit.

1.4 Second calculation
----------------------

tests/hd3.test holds the bench against a Volterra estimate on the schematic
section at tt. Each transconductor is described by the third-over-first
harmonic ratio of its own DC transfer curve from ngspice (output held at
0.9 V, tests/cases/hd3/ota_transfer.sp), at the level it sees in the section.
The two third-harmonic currents are then solved in the linear section at
3 f0 (lib/wranel/hd3.tcl). With g1 = g2 and C1 = C2 the section passes
2/sqrt(73) = 0.234 of the transconductor's ratio. The test fails when the two
differ by more than 25% either way.

The table below gives the figures that the test printed in run G (commit
ff09bff). Run D gave the same bench and estimate figures.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - Bias
     - Level
     - Bench (%)
     - Estimate (%)
     - Bench over estimate
   * - stage 1
     - 20 mV
     - 0.02023
     - 0.01938
     - 1.044
   * - stage 1
     - 29.2 mV
     - 0.03478
     - 0.03305
     - 1.053
   * - stage 16
     - 20 mV
     - 0.01612
     - 0.01565
     - 1.030
   * - stage 16
     - 29.2 mV
     - 0.02468
     - 0.02329
     - 1.060

In the same run the transconductor's own ratio at 20 mV was 0.0828% at 36 nA
and 0.0669% at 3.2 nA. Section 3.4 of the plan bounds the section with a
transconductor at 1% HD3 for 29.2 mV, which is 0.47% at 20 mV and about six
times as much.

1.5 Accuracy of the measurement
-------------------------------

tests/measure.test runs the measurement include on ideal decks with known
answers. In the runs of those tests before commit c428e23, a polynomial
element y = x + a x^3 at 20 mV read 0.99010% against 0.98999% and 1.01014%
against 1.01004%, and the band-pass peak read 1000 Hz against 999.9999 Hz.
The bench was also run outside CI on the schematic section at tt, in copies
of the deck with its settling, window and samples changed. Going from 6 periods to settle, 2 to
measure and 400 samples a period to 12, 4 and 1000 moved every HD3 figure by
0.2% of itself or less. A reltol of 1e-5 in place of ngspice's 1e-3 moved
them by 0.03% or less.
