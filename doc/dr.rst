.. ---------------------------------------------------------------------------
.. dr.rst  Tap 8 dynamic range, tap noise and the choice of C1
.. ---------------------------------------------------------------------------

==================================
Dynamic range and the choice of C1
==================================

1 Benches
=========

The dr bench (benches/dr.sp) drives IN of cascade16 as the ac bench does.
An AC run from 300 Hz to 10 kHz finds tap 8's peak, a .noise sweep of
V(A_8) - V(B_8) from 100 Hz to 10 kHz writes the tap's noise spectrum, and
the level step of benches/measure.inc runs transients with a sine on IN at
the peak until one reads between 0.7% and 1% HD3 at the tap.
benches/dr_post.tcl integrates the spectrum and prints dr8_db. The noise
bench (benches/noise.sp) runs the same .noise sweep on each of the 16 taps,
and benches/noise_post.tcl integrates every spectrum. Both benches run on
cascade16 alone, so the readout's noise is not counted yet. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Figure
     - Unit
     - Definition
   * - fpk8
     - Hz
     - peak of tap 8 by the peak step, the frequency of every transient
   * - level8_mv
     - mV
     - peak input level of the counted transient
   * - tap8_mv
     - mV
     - fundamental of tap 8 at that level, peak
   * - hd3_8_pct
     - %
     - HD3 of tap 8 at that level
   * - transients8
     - count
     - transients that the search ran
   * - noise8_uv, noiseK_uv
     - uV
     - output noise of the tap, rms over 100 Hz to 10 kHz
   * - noise_max_uv
     - uV
     - the greatest of the 16 taps' noise
   * - dr8_db
     - dB
     - 20 log10 of tap8_mv/sqrt 2 over noise8_uv

ngspice's .noise does not run with KLU, which the testbench values select,
so both decks set the sparse solver before each sweep and return to KLU for
the transients. A .noise sweep also finds no data where a save list names
only some nodes, so the decks drop their save list before it. The noise
bench runs at tt alone (stretch row noise_taps), because the dr bench holds
tap 8's noise at every corner and over the samples.

2 Level search
==============

A level counts only where its own transient reads 1% HD3 or less, and the
search stops at the first counted level that reads 0.7% or more. The
figure is taken at that level, not extrapolated to 1%, so dr8_db lies under
the 1% figure by at most 1.5 dB (the counted window at HD3 growing as the
square of the level) and never above it. The first transient runs at the
level that wranel writes into the testbench values (section 4). Each move
aims at 0.85%, the middle of the window in log: by the square law while
every reading lies on one side of the window, and by the power law through
the highest counted level and the lowest level over 1% once both are known,
so that a move never leaves that bracket. The search runs at most 4
transients and never drives IN above 0.8 V peak. Where no counted level
reads 0.7% or more, it prints an Error line and no level, and the run gives
no dr8_db.

Each transient runs 4 periods to settle and reads a Hann window of the 2
periods after them, at 64 points a period. The settling and the grid were
read from transients at 216 mV on the C1 = 4 pF schematic (run AJ), listed
below. A window of 1 period lets the tap's second harmonic of about 2.4%
into the third's bin and reads 2.04%. The coarse grid reads HD3 about 2%
low, which moves the counted level by under 1% (0.07 dB).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transient
     - HD3 after 4 periods
     - HD3 after 12 periods
     - HD3 after 20 periods
   * - 200 points a period, 2-period window
     - 0.9821%
     - 0.9821%
     - 0.9829%
   * - 64 points a period, 2-period window
     - 0.9614%
     - 0.9596%
     - not run
   * - 64 points a period, 1-period window
     - 2.0401%
     - 2.0471%
     - not run

tests/dr.test runs the level step on decks of ideal elements whose HD3 is
known in closed form: a cubic y = x + k x^3 with its 1% point at 0.2 V, and
an element y = x + c x^3/P^2, with P the input's peak held on a capacitor,
whose HD3 does not follow the level. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Result
   * - cubic, first level 0.18 V (0.815%)
     - counted at once; HD3 and fundamental within 0.5% and 0.05% of exact
   * - cubic, first level 0.1 V (0.257%)
     - the square law moves to 0.1821 V, counted at 0.835%
   * - cubic, first level 0.2354 V (1.37%)
     - lowered to 0.1852 V and counted there; 1.37% never counted
   * - 0.995% and 0.705% at every level
     - counted at the first level
   * - 1.005% and 0.695% at every level
     - no level after 4 transients
   * - 0.69% up to 0.2 V and 1.37% above
     - no level: the highest counted level reads 0.69%
   * - 0.3% at every level
     - no level: the search runs out of its 4 transients
   * - first level over 0.8 V
     - no level and no transient

3 Noise
=======

The noise post scripts read the spectra that the decks write and integrate
the density squared between points as a power law, which is exact for a
power law and takes the logarithmic form where the exponent is -1. A
spectrum that does not span 100 Hz to 10 kHz, a line that is not two
numbers, a frequency that does not rise or a negative density fails with
one Error line and no figure (tests/noise.test). The sweeps take 20 points
a decade, the least of 10, 20 and 50 whose tap 8 figure lies within 0.5%
of a sweep of 200 a decade at tt (10 read -0.51%, 20 -0.13%, 50 -0.02%).

The integral was compared once with a hand calculation. One resistor of
1 MOhm with 159 pF to ground at 27 C, swept by .noise and integrated by the
post script's routine, gave 4.77004 uV rms, against 4.77028 uV from
sqrt(4kTR/(2 pi R C) (atan(2 pi f2 R C) - atan(2 pi f1 R C))), an error of
-0.005%.

The noise of every tap of the chosen cascade at tt is listed below (noise
bench on the schematic, run AO).

.. list-table::
   :header-rows: 1
   :widths: 11 11 11 11 11 11 11 11 12

   * - Tap
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - uV rms
     - 88.41
     - 88.29
     - 89.40
     - 90.44
     - 91.26
     - 91.91
     - 92.42
     - 92.85
   * - Tap
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - uV rms
     - 93.22
     - 93.53
     - 93.77
     - 93.95
     - 94.00
     - 93.79
     - 92.72
     - 87.31

4 First level
=============

``bin/wranel size`` predicts the input level of 1% HD3 at tap 8
(figures ``dr_1pct_v``) and of 0.85% (``dr_aim_v``), and ``bin/wranel
netlist`` writes the second into the testbench values as ``dr_level``, so
that the first transient runs at the middle of the counted window.
``bin/wranel predict dr`` prints both. lib/wranel/volterra.tcl solves the
ideal ladder of the sizing (nodes A, B and E of every stage and the apex)
at the model's tap 8 peak and at three times it. Each fluid resistor
(Rn and Rp, each on the sinh law of its fit's UT) and each transconductor
(the bump-linearised pair's law) is described by the third harmonic of its
current at the amplitude that it sees, and the harmonics are solved at the
tap.

On the sinh law alone the model reads 8.5% HD3 at 217 mV in, where the
4 pF schematic reads 1.01%. The cres bench shows why: the channel of the
fluid resistor reads 0.094% HD3 at 20 mV at f0/10, against about 0.5% for
the sinh law. The model therefore carries one characterised constant, the
fluid resistors' third-harmonic current over the sinh law's, 0.1035, which
puts it on the dr bench's reading at tt on the 2 pF schematic (0.964% at
254 mV, run AK). With it the model predicts 1% at 257.9 mV, where the sweep
of section 7 puts it at 254.0 mV (+1.5%). The model's HD3 grows about as
the level to the power 2.1 and the schematic's as 2.8 to 3.2, and the
model's level does not follow C1 where the schematic's does (216 mV at
4 pF), so the constant holds at this point alone.

The model was compared once with a second simulation. An ngspice
transient of the same ideal ladder with behavioural B-source resistors on
the sinh law and B-source pairs on the bump law, at 80 mV in, read 0.877%
HD3 at tap 8, where the model gives 1.001% (12.4% high). The difference is
the first-order method's own and grows as the square of the level (1.0% at
20 mV, 3.5% at 40 mV). tests/volterra.test holds it within 15%.

5 Choice of C1
==============

C1 sets the current and the MiM area of every stage. With whole MiM units
and the floors of section 6, 4 pF (cap_budget 132 pF) and 2 pF (66 pF) are
the two choices at the baseline map, since 1 pF puts the stage 16 tail
under 1.5 nA. Both were sized with the halved floors and run on the
schematic of cascade16 at tt, ss and ff and over 30 samples (run AK). The
figures are listed below, each worst sample with its number.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 17 17

   * - Figure
     - C1
     - tt
     - ss
     - ff
     - Worst sample
     - Limit
   * - dr8_db
     - 4 pF
     - 53.34
     - 53.98
     - 52.63
     - 52.02 (14)
     - >= 40
   * - dr8_db
     - 2 pF
     - 50.17
     - 50.00
     - 49.22
     - 49.09 (10)
     - >= 40
   * - idd_ua
     - 4 pF
     - 1.530
     - 1.527
     - 1.533
     - 1.549 (5)
     - <= 5
   * - idd_ua
     - 2 pF
     - 0.830
     - 0.829
     - 0.831
     - 0.839 (5)
     - <= 5
   * - peak_step_min_pct
     - 4 pF
     - 6.19
     - 6.42
     - 5.92
     - 3.90 (1)
     - >= 0.1
   * - peak_step_min_pct
     - 2 pF
     - 5.96
     - 6.25
     - 5.69
     - 3.09 (22)
     - >= 0.1
   * - rolloff12_db_oct
     - 4 pF
     - 46.40
     - 46.31
     - 46.54
     - 45.26 (3)
     - >= 40
   * - rolloff12_db_oct
     - 2 pF
     - 46.67
     - 46.55
     - 46.81
     - 45.80 (6)
     - >= 40
   * - phase16_deg
     - 4 pF
     - 649.0
     - 646.9
     - 651.4
     - 640.3 (29)
     - >= 540
   * - phase16_deg
     - 2 pF
     - 652.7
     - 649.9
     - 655.7
     - 644.0 (15)
     - >= 540

C1 = 2 pF is taken, because its dr8_db holds 46 dB at every corner and in
every sample with every ac row met, and it draws 0.83 uA against 1.53 uA
with half the MiM area. design/cochlea.tcl holds cap_budget 66e-12. In
these runs the first levels (216 mV and 254 mV) were appended to the
copies' testbench values, and dr8_db came from benches/dr_post.tcl run on
each run's files afterwards. 16 of the 33 runs at 2 pF took two
transients, because the first level read over 1%; at the chosen point the
first level is wranel's (240.8 mV), and every one of the 33 runs of
``.ci/run`` took one transient (run AQ). Its figures are listed below; the
ac and supply rows equal those of run AK, whose sizing is the same.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 20 16

   * - Figure
     - tt
     - ss
     - ff
     - Worst sample
     - Limit
   * - dr8_db
     - 49.70
     - 50.54
     - 48.74
     - 48.95 (28)
     - >= 40
   * - noise8_uv
     - 92.85
     - 88.44
     - 97.77
     - 93.55 (4)
     - none
   * - hd3_8_pct at 240.8 mV
     - 0.812
     - 0.904
     - 0.719
     - 0.706 to 0.916
     - 0.7 to 1

The same bench over 300 fixed-seed samples at tt, as ``make mc`` runs it
(run AR), gave dr8_db from 48.95 dB (sample 28, the worst of the CI's 30
too) to 50.96 dB with a sigma of 0.26 dB, and noise8_uv from 91.78 uV to
93.89 uV. 294 runs took one transient and 6 took two.

The hd3 bench of the 2 pF section, at the tails that the sizing now gives
it, read 0.0190% at 20 mV at its worst corner (ff), 0.0269% in the worst
sample and 0.0325% at 29.2 mV (run AQ).


6 Floors and the crossings
==========================

The floors are 1.5 nA for every tail and 0.2 nA for every fluid-resistor
bias. A lower current moves the diode-connected bias gates, so
tests/crossings.test holds GN, MIRROR, GP and DOWN of the fluid resistors of
stages 1 and 16, and VB_1 and VB_16, 0.1 V or more inside their rails at
the two crossings of the architecture's section 12. The figures of the
chosen point are listed below (run AN).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Node, distance to its rail
     - Stage 1, slow and cold
     - Stage 16, slow and cold
     - Stage 1, fast and hot
     - Stage 16, fast and hot
   * - GN, under VDD
     - 508.7 mV
     - 578.7 mV
     - 565.0 mV
     - 665.0 mV
   * - MIRROR, under VDD
     - 939.0 mV
     - 831.9 mV
     - 636.7 mV
     - 529.2 mV
   * - GP, over VSS
     - 51.4 mV (fails)
     - 135.1 mV
     - 348.4 mV
     - 444.9 mV
   * - DOWN, over VSS
     - 423.6 mV
     - 353.0 mV
     - 204.6 mV
     - 100.5 mV
   * - VB, over VSS
     - 504.2 mV
     - 429.3 mV
     - 325.3 mV
     - 215.4 mV

GP of stage 1 at ss, high R and C and -40 C is the one miss
(tests/misses.txt). One mend was built and measured (run AM): a current
density of its own for the pfet bias device, 0.035 nA a unit against the
common 0.25 nA, which took Sb,p and Sr,p to 72 and 22 units and GP to
110 mV. It cost about 2 dB of dr8_db (47.62 dB at ff, 47.67 dB in the worst
sample), 50 deg of phase16_deg (599.8 deg at ff) and nearly doubled the
cres (162 device units against 85), so the cell keeps the common density
and the miss stays listed. DOWN of stage 16 at the fast and hot crossing
holds by 0.5 mV.

At the slow and cold crossing the testbench values' aids (KLU, no gmin
stepping, guesses at the ports) converge on a false operating point, with
A_1 at 0.317 V and A_16 at 0.06 V, after ngspice falls back on a transient
operating point (run AL). The test turns on gmin stepping, which finds A_1
and A_16 at 0.900 V. The sign-off corners at 27 C solve the true point.

At the fast and hot crossing (ff, low R and C, 1.62 V, 85 C) the dr bench
reads tap 8's noise as 111.34 uV rms and dr8_db as 49.25 dB at 279.5 mV in,
after three transients, and the ac bench reads V(A_16) - V(IN) as
-0.105 mV, the least peak step as 5.00%, 46.49 dB/oct and 647.8 deg
(run AO). tests/crossings.test holds V(A_16) - V(IN) there within 5 mV
(-0.106 mV).

Halving the currents also moved the cres bench's swing with the common
mode. At f0 it reads 0.2167% at stage 1 and 0.1439% at stage 16, inside the
3% aim, where wranel's estimate gives 0.1334% at both. The ratio of 1.625
at stage 1 leaves the 35% band of tests/cres.test, a listed miss. In an AC
run with P and N driven together, GP's error against T at stage 1 and f0
reads 1.38% and GN's 0.49%, against the estimate's 0.39% and 0.04%, so the
gate errors grow as the diode conductance halves. Capacitance on GP and GN
that does not follow T, such as the drains of the mirror outputs, which the
estimate leaves out, is the likely cause; a run with 10 fF added from GP
to VSS did not settle it.

The agreement check also runs the cres at the least fluid bias of the
sizing, stage 16's 0.2095 nA, against 12 nA in both orders. wranel's Req
reads +24.52% there, 0.48 points inside the 25% bar, and +12.75% at 12 nA
(run AN).

7 Second simulation
===================

dr8_db was compared once with a sweep of five levels of the same cascade at
tt (tests/studies/tap8_harmonics.tcl, 8 periods to settle, one whole period
read on 400 points a period, run AP). The sweep and the bench are listed
below; tests/dr.test reads both printouts from tests/cases/dr.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input, mV peak
     - Tap 8, mV peak
     - HD2
     - HD3
   * - 220
     - 36.640
     - 2.302%
     - 0.633%
   * - 240
     - 40.061
     - 2.578%
     - 0.832%
   * - 260
     - 43.524
     - 2.837%
     - 1.078%
   * - 280
     - 47.030
     - 3.114%
     - 1.353%
   * - 300
     - 50.616
     - 3.404%
     - 1.647%

The bench counted 240.8 mV at 0.812% and 40.102 mV at the tap, where the
sweep gives 0.841% and 40.199 mV at the same level. The sweep puts 1% at
254.0 mV with 42.49 mV at the tap, 50.20 dB over the bench's 92.854 uV,
and the bench prints 49.70 dB, 0.50 dB under it as the counted window
allows.

8 Runs
======

The runs behind the figures are listed below, all on this machine with
one thread a simulation.

- Run AI: tests/studies/tap8_harmonics.tcl ``--levels
  0.15,0.2,0.217,0.25`` on the C1 = 4 pF schematic of commit 5412700 (old
  floors): HD3 0.355%, 0.781%, 1.011% and 1.507%, tap 8 at 31.5 mV to
  52.5 mV, 134 s a transient.
- Run AJ: ngspice decks of the same netlists at 216 mV, 20 periods at 200
  points a period and 12 periods at 64, read by windows ending at every
  period; and the dr deck at 100 points a period (0.962%).
- Run AK: ``signoff sim signoff/cochlea.toml dr|ac|supply --schematic`` on
  copies of the tree sized with ``--cap-budget 132e-12`` and ``66e-12`` and
  the halved floors, 3 corners and 30 samples. The 4 pF dr run was made
  twice, because 12 of its runs were killed for lack of memory the first
  time.
- Run AL: the operating point of the 2 pF cascade at ss, high R and C and
  -40 C through lib/wranel/ngspice.tcl, with and without the testbench
  values' aids, and with 13, 26 and 52 pfet bias units.
- Run AM: the runs of AK on a copy sized with the pfet density of 0.035 nA.
- Run AN: tests/crossings.test and ``tclsh checks/agreement.tcl`` on this
  tree.
- Run AO: ``signoff sim`` of the noise bench at tt, and of the dr and ac
  benches with ``--corner ff --at temp=85 --at vdd=1.62``, on this tree.
- Run AP: the sweep of section 7 and ``signoff sim signoff/cochlea.toml dr
  --corner tt --schematic --samples 0`` on this tree.
- Run AQ: ``.ci/run`` on a fresh clone of commit 0fd2934 on two cores
  (doc/ci_budget.rst).
- Run AR: ``signoff sim signoff/cochlea.toml dr --corner tt --samples 300
  -j 3`` on this tree, as ``make mc`` runs it, on three cores beside run AQ:
  63.8 minutes, 185 minutes of user time.
