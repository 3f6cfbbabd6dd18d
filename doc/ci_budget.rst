.. ---------------------------------------------------------------------------
.. ci_budget.rst  Measured time of each CI step
.. ---------------------------------------------------------------------------

1 CI budget
===========

CI must end within 60 minutes on 2 cores as on 8. The architecture plan
(section 3.5, CI time) gives a budget of 86 CPU-minutes for the whole of
.ci/run. This file records what each step took on this machine, with the run
that measured it. A step that does not exist yet has no figure.

1.1 Runs
--------

The figures come from runs of commits 634d110 and c428e23 on 2026-12-22, on
this machine (8 cores, Debian with every tool installed, so the package check
installed nothing). Runs A to C are of commit 634d110, before any bench
existed, runs D to F of commit c428e23, which added the hd3 bench, run G
of commit ff09bff, runs H to J of commit f9304d1, which added wranel fit, and
run K of commit 569b826, which added the fits' nanoampere cases, runs M and
N of commit b9dd9be, which added wranel size and netlist, run O of
commit c7229cd, run P of commit 2676ed8, and runs Q and R of commit
4fc3607, which added wranel ideal and predict, the agreement check and the
fault ut_for_ut_over_kappa, run S, a timing of the peak step outside
CI, runs T and U of commit 364af90, which added the ac and supply benches of
cascade16, run V of commit d53ac5d, and run W, their Monte Carlo outside
CI. Runs X to AG belong to the cres bench and the repair of the fluid
resistor (doc/cres.rst), on the tree of its commit unless stated.

- Run A: ``.ci/run`` on a fresh clone of main, with an empty HOME and
  ``taskset -c 0,1`` (2 cores). Wall time from bash ``time``.
- Run B: each make target alone under ``taskset -c 2-7`` (6 cores) after
  ``rm -rf build``, wall time of each command.
- Run C: ``signoff run signoff/cochlea.toml`` alone under ``taskset -c 2-7``;
  the time of each check is its ``seconds`` in
  build/signoff/cochlea/report.json. Run A's report.json gives the 2-core
  times of the same checks.
- Run D: ``.ci/run`` on a fresh clone of commit c428e23, with an empty HOME
  and ``taskset -c 0,1``, as run A. Check times from its report.json.
- Run E: ``tclsh tests/all.tcl`` in the clone of run D, after it, under
  ``taskset -c 0,1``.
- Run F: ``make mc`` on another clone of commit c428e23 under
  ``taskset -c 2-7``, outside CI.
- Run G: ``.ci/run`` on a fresh clone of commit ff09bff, as run D.
- Run H: ``.ci/run`` on a fresh clone of commit f9304d1, as run D.
- Run I: ``tclsh tests/all.tcl`` in the clone of run H, after it, under
  ``taskset -c 0,1``.
- Run J: ``make -j2 fit`` in the clone of run H under ``taskset -c 0,1``,
  then ``make -j6 fit`` under ``taskset -c 2-7``. Both times the six
  rewritten fits equal the committed ones (``git status`` clean).
- Run K: ``.ci/run`` on a fresh clone of commit 569b826, as run D.
- Run M: ``.ci/run`` on a fresh clone of commit b9dd9be, as run D. The
  tcltest step is timed from the start and end lines of its report.
- Run N: on the tree of commit b9dd9be, ``make sizing`` and then
  ``make netlists`` under ``taskset -c 2-7`` after removing build/sizing and
  build/spice, and tests/size.test and tests/netlist.test alone under
  ``taskset -c 2,3``, each timed by /usr/bin/time.
- Run O: ``.ci/run`` on a fresh clone of commit c7229cd, as run M.
- Run P: ``.ci/run`` on a fresh clone of commit 2676ed8, as run M.
- Run Q: ``.ci/run`` on a fresh clone of commit 4fc3607, as run M. Check
  times from its report.json.
- Run R: ``tclsh checks/agreement.tcl`` alone in the clone of run Q, after
  it, under ``taskset -c 0,1``, timed by bash ``time``.
- Run S: on the netlists of commit c42fc29, one ngspice deck of cascade16
  with an AC run from 20 Hz to 40 kHz at 100 points a decade and the peak
  step of all 16 taps, run by ``ngspice -b`` with nothing else running,
  once with the loop of that commit's peak step and once in vector form,
  timed by bash ``time``.
- Run T: on the tree that became commit 364af90, ``signoff sim
  signoff/cochlea.toml ac --schematic`` and the same of the supply bench
  (3 corners and 30 samples, 8 cores), timed by bash ``time``; single runs
  of the ac bench at tt and ss with and without each of its operating-point
  aids, timed the same way and by ngspice's ``rusage``; tests/measure.test
  and tests/ideal.test; and ``tclsh checks/agreement.tcl`` under
  ``taskset -c 2,3`` on the tree that became commit d53ac5d.
- Run U: ``.ci/run`` on a fresh clone of commit 364af90, as run M, while
  run W used the other six cores. Its sign-off ended SIGNOFF FAIL, because
  the goals of the bench figures erred (commit d53ac5d lists them as open).
- Run V: ``.ci/run`` on a fresh clone of commit d53ac5d, as run M. Its
  spec figures equal run U's.
- Run X: ``signoff sim signoff/cochlea.toml cres --schematic`` with
  ``--corner`` tt, ss and ff and ``--samples 30``, and once with
  ``--samples 300``, on a copy of the tree whose netlists were written from
  the sizing with ``cres body {nfet VSS pfet T}`` and the copy of the tail
  at two units, the fluid resistor as first built (8 cores).
- Run Y: the same on this tree, 3 corners and 30 samples, and one run at
  tt alone timed by bash ``time``; and with ``--samples 300`` on copies of
  the tree with the copy of the tail at two and at four units.
- Run Z: ``signoff sim`` of the ac and supply benches on this tree, 3
  corners and 30 samples, schematic.
- Run AA: the cres bench through ngspice::bench at tt on copies of
  cres.spice with the nfets on the substrate at 6 to 2 and 3 to 1 units,
  with the nfets on T and the copy of two units, and the same with 0.26 pF
  from T to VDD; and an AC run of the p-well to deep n-well junction.
- Run AB: tests/studies/tap8_harmonics.tcl ``--variant schematic`` on the
  copy of run X.
- Run AC: tests/studies/tap8_harmonics.tcl ``--variant schematic`` and
  ``--variant ideal`` on this tree.
- Run AD: the mismatch study of the fluid resistor, decks with a VB
  reference of two units, sensitivities of ln R to each group's gates and
  Monte Carlo with mismatch in one group alone, seeds 1 to 30 and 1 to 300,
  on the cell as first built; and ``ideal_ladder.py baseline --samples 60``
  at the sigmas of doc/cres.rst, section 6.
- Run AE: the kit's operating point of the cres with its followers at the
  stage 1 and stage 16 bias, its capacitance matrix and the transients of
  the hand calculation and the swing constants (doc/cres.rst, section 5).
- Run AF: tests/cres.test and tests/channel.test on this tree.
- Run AG: ``signoff run signoff/cochlea.toml --only spec`` on this tree
  (8 cores), timed by bash ``time``.
- Run AH: ``.ci/run`` on a fresh clone of commit 7b0b915, as run M.
- Runs AI to AP: the dr bench, the noise bench and the choice of C1, listed
  in doc/dr.rst, section 8.
- Run AQ: ``.ci/run`` on a fresh clone of commit 0fd2934, as run M, while
  the 300-sample dr run of ``make mc`` used three of the other six cores.
- Run AR: the dr bench's 300 samples of ``make mc`` (doc/dr.rst, section 8).
- Run AS: ``.ci/run`` on a fresh clone of commit efaa255, which drew cres
  and biasseg, as run M.
- Run AT: ``.ci/run`` on a fresh clone of commit b7a505d, which tied the
  deep n-well of cres to T, as run M.
- Run AU: ``signoff sim signoff/cochlea.toml cres --corner tt``, on the
  extracted cres and ota, and the same with ``--schematic``, each at tt and
  over the 30 samples on 8 cores, on the tree of commit efaa255, timed by
  bash ``time``.
- Run AV: tests/cres_layout.test and tests/biasseg.test alone, on the tree
  of run AT.
- Run AW: the cres bench at tt through ngspice::bench on copies of the
  extracted cres of commit efaa255 with one kind of parasitic removed or
  added (doc/layout.rst, section 5).
- Run AX: on the tree of run AT, the outlines of cres and biasseg from
  their GDS in KLayout, the size of each block of cres from
  ``cres::block_size`` in Magic, and the capacitance between each pair of
  nets in build/extracted/cres.spice, summed by a script outside the tree.
- Run AY: ``.ci/run`` on a fresh clone of commit c8d5ed2, which sized the
  cascade by its characterised models, as run M.
- Run AZ: ``signoff sim signoff/cochlea.toml ac --corner C --samples 0`` at
  tt, ss and ff, on the tree of commit 26f805c (the formula sizing) and on
  that of commit dc87a85 (the characterised sizing).
- Run BA: the ac bench through ngspice::bench at tt on the netlists of
  commit dc87a85 with build/extracted/section.spice in place of the
  schematic section and the operating-point aids of the testbench values
  removed, one thread, outside CI (doc/sizing.rst, section 1.8).
- Run BB: decks and a Python copy of the characterised model outside the
  tree, on the netlists of commit 26f805c at tt: the ac bench with 1 uF on
  every bias-line tap, the fluid resistor's 2-port read from the AC
  current of voltage sources with the sparse and KLU solvers and with other
  circuits in the same deck, and the model read between four currents a
  decade at the same f and at the same f/Ib.
- Run W: ``signoff sim signoff/cochlea.toml ac --corner tt --samples 300``
  and the same of the supply bench, as ``make mc`` runs them, on the tree
  of commit 364af90 under ``taskset -c 2-7``, timed by /usr/bin/time.

1.2 Steps
---------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - 6 cores (s)
     - 2 cores (s)
     - Run
   * - Netlists (``make netlists``)
     - 0.02
     - not timed alone
     - B
   * - Layout of ota (``make build/gds/ota.gds``)
     - 0.5
     - not timed alone
     - B
   * - Layout of mimpair
     - 0.3
     - not timed alone
     - B
   * - Layout of section
     - 0.5
     - not timed alone
     - B
   * - tcltest, 34 cases (``tclsh tests/all.tcl``)
     - 0.4
     - not timed alone
     - B
   * - signoff lock
     - 0.1
     - 0.0
     - C, A
   * - signoff drc, three cells, Magic and KLayout decks
     - 5.6
     - 6.0
     - C, A
   * - signoff lvs, three cells
     - 1.0
     - 2.3
     - C, A
   * - signoff pex, three cells
     - 2.1
     - 3.4
     - C, A
   * - signoff faults, mim_spacing (copy, layout, drc)
     - 6.9
     - 6.3
     - C, A
   * - signoff run, whole
     - 13.0
     - not timed alone
     - C
   * - ``.ci/run``, whole
     - not timed
     - 14.3
     - A
   * - tcltest, 65 cases, with the hd3 second calculation
     - not timed
     - 10.1
     - E
   * - signoff lock, with the hd3 bench
     - not timed
     - 0.1
     - D
   * - signoff drc, three cells, with the hd3 bench
     - not timed
     - 7.1
     - D
   * - signoff lvs, three cells, with the hd3 bench
     - not timed
     - 1.2
     - D
   * - signoff pex, three cells, with the hd3 bench
     - not timed
     - 4.5
     - D
   * - signoff spec, hd3 bench at 3 corners and 30 samples
     - not timed
     - 128.9
     - D
   * - signoff faults, mim_spacing
     - not timed
     - 6.8
     - D
   * - ``.ci/run``, whole, with the hd3 bench
     - not timed
     - 148.7
     - D
   * - signoff spec, hd3 bench at 3 corners and 30 samples
     - not timed
     - 139.0
     - G
   * - ``.ci/run``, whole, with the hd3 bench
     - not timed
     - 159.0
     - G
   * - signoff spec, hd3 bench at 3 corners and 30 samples
     - not timed
     - 135
     - H
   * - tcltest, 116 cases, with eight fits (six regenerated, two at 85 C)
     - not timed
     - 85.3
     - I
   * - ``make fit``, six fits, outside CI
     - 10.7
     - 25.8
     - J
   * - ``.ci/run``, whole, with wranel fit
     - not timed
     - 226.9
     - H
   * - ``.ci/run``, whole, with the nanoampere cases
     - not timed
     - 252.5
     - K
   * - ``make sizing`` (``bin/wranel size``)
     - 0.35
     - not timed
     - N
   * - ``make netlists``, seven cells (``bin/wranel netlist``)
     - 0.05
     - not timed
     - N
   * - tests/size.test, 48 cases
     - not timed
     - 2.3
     - N
   * - tests/netlist.test, 22 cases with four ngspice runs
     - not timed
     - 45.1
     - N
   * - tcltest, 186 cases
     - not timed
     - 112
     - M
   * - ``.ci/run``, whole, with wranel size and netlist
     - not timed
     - 259.5
     - M
   * - signoff spec, hd3 bench at 3 corners and 30 samples
     - not timed
     - 138
     - O
   * - tcltest, 186 cases
     - not timed
     - 133
     - O
   * - ``.ci/run``, whole
     - not timed
     - 282.8
     - O
   * - tcltest, 188 cases
     - not timed
     - 113
     - P
   * - ``.ci/run``, whole
     - not timed
     - 250.0
     - P
   * - agreement check, five ngspice runs (``tclsh checks/agreement.tcl``)
     - not timed
     - 49.9
     - R
   * - signoff faults, mim_spacing and ut_for_ut_over_kappa
     - not timed
     - 96.1
     - Q
   * - signoff spec, hd3 bench at 3 corners and 30 samples
     - not timed
     - 130.4
     - Q
   * - tcltest, 284 cases
     - not timed
     - 152
     - Q
   * - ``.ci/run``, whole, with the agreement check
     - not timed
     - 431.2
     - Q
   * - ``make mc``, dr bench, 300 samples, 3 at once (outside CI)
     - 3826 on 3 cores
     - not timed
     - AR
   * - ``make mc``, hd3 bench, 300 samples (outside CI)
     - 380
     - not timed
     - F
   * - ac bench, 3 corners and 30 samples, schematic (8 cores)
     - 103
     - not timed
     - T
   * - supply bench, 3 corners and 30 samples, schematic (8 cores)
     - 60
     - not timed
     - T
   * - agreement check, with the cascade's testbench values
     - not timed
     - 33.3
     - T
   * - signoff spec, hd3, ac and supply benches at 3 corners and 30 samples
     - not timed
     - 634
     - U
   * - tcltest, 305 cases
     - not timed
     - 143
     - U
   * - ``.ci/run``, whole, with the ac and supply benches
     - not timed
     - 940.7
     - U
   * - signoff spec, hd3, ac and supply benches at 3 corners and 30 samples
     - not timed
     - 673
     - V
   * - signoff faults, mim_spacing and ut_for_ut_over_kappa
     - not timed
     - 71
     - V
   * - tcltest, 305 cases
     - not timed
     - 162
     - V
   * - ``.ci/run``, whole, with the ac and supply benches
     - not timed
     - 944.1
     - V
   * - ac bench, 300 samples at tt (outside CI)
     - 1000
     - not timed
     - W
   * - supply bench, 300 samples at tt (outside CI)
     - 638
     - not timed
     - W
   * - cres bench, one run at tt, schematic (1 core)
     - 12.6
     - not timed
     - Y
   * - signoff spec, hd3, ac, supply and cres benches at 3 corners and 30
       samples (8 cores)
     - 268
     - not timed
     - AG
   * - tests/channel.test and tests/cres.test (1 core)
     - 50
     - not timed
     - AF
   * - signoff spec, hd3, ac, supply and cres benches at 3 corners and 30
       samples
     - not timed
     - 950
     - AH
   * - signoff faults, mim_spacing and ut_for_ut_over_kappa
     - not timed
     - 75
     - AH
   * - tcltest, 334 cases
     - not timed
     - 194
     - AH
   * - ``.ci/run``, whole, with the cres bench
     - not timed
     - 1255
     - AH
   * - dr bench, 3 corners and 30 samples, one transient in each run
     - not timed
     - 1282 (38.8 a run)
     - AQ
   * - noise bench, 16 sweeps at tt
     - not timed
     - 165
     - AQ
   * - signoff spec, hd3, ac, supply, cres, dr and noise benches
     - not timed
     - 1647
     - AQ
   * - signoff faults, mim_spacing and ut_for_ut_over_kappa
     - not timed
     - 91
     - AQ
   * - ``.ci/run``, whole, with the dr and noise benches
     - not timed
     - 1998
     - AQ
   * - cres bench, 31 runs at tt and over the samples, extracted cres and
       ota (8 cores, user time over the runs)
     - 2144 (69 a run)
     - not timed
     - AU
   * - the same on the schematics
     - 301 (9.7 a run)
     - not timed
     - AU
   * - signoff drc, lvs and pex, five cells
     - not timed
     - 26, 28 and 33
     - AS
   * - signoff spec, cres bench at 3 corners on the extracted cres
     - not timed
     - 1496
     - AS
   * - tcltest, 471 cases, with tests/cres_layout.test
     - not timed
     - 292
     - AS
   * - ``.ci/run``, whole, with cres and biasseg drawn
     - not timed
     - 1906
     - AS
   * - signoff drc, lvs and pex, five cells
     - not timed
     - 18, 19 and 24
     - AT
   * - signoff spec, cres bench at 3 corners on the extracted cres
     - not timed
     - 1241
     - AT
   * - tcltest, 471 cases
     - not timed
     - 273
     - AT
   * - ``.ci/run``, whole, with the deep n-well of cres on T
     - not timed
     - 1636
     - AT

signoff runs its checks side by side, so the whole run is shorter than the sum
of its checks. Run A used 16.6 s of user time and 1.8 s of system time, about
0.31 CPU-minutes of the 86 in the plan's budget.

Run D used 266 s of user time and 6 s of system time, about 4.5 CPU-minutes.
The hd3 bench takes most of it. Each of its 33 runs simulates the extracted
section, whose 665 wiring resistors make a transient about six times slower
than on the schematic, and run F's 301 runs took 36.6 CPU-minutes, or 7.3 s a
run. The plan's budget gives 6 CPU-minutes to the hd3, supply and mux benches
together, of which hd3 now takes about 4. No wranel step, no other bench and
no spec fault exists yet, and those steps of the plan's table have no figure
here.

Run H used 349 s of user time and 9 s of system time, about 6.0 CPU-minutes.
The fit adds about 80 s of one core to the tcltest step. Each fit is two
ngspice runs (the sweep and the gm/ID point), and most of a run is the
loading of the kit's combined library, so the six fits of run J took 48 s of
user time, or 8 s a fit. Run K, with two more ngspice runs in tcltest, took
381 s of user time and 10 s of system time, about 6.5 CPU-minutes. The tcltest step runs its fits one after another on
one core, so it does not shorten on more cores.

Run M used 379 s of user time and 12 s of system time, about 6.5
CPU-minutes, and run O 405 s and 13 s, about 7.0 CPU-minutes. wranel size
itself takes a third of a second, because its ladder model is solved in
Tcl without ngspice. Most of the new time is tests/netlist.test, whose
operating point of the whole cascade16 (2,349 kit devices) takes
about 30 s of one core.

Run Q used 540 s of user time and 24 s of system time, about 9.4
CPU-minutes, and took 181 s longer than run P. The agreement check runs
three times in it: once in ``make test`` and twice in the faults check,
on a clean copy and on the patched one, about 47 s of one core each (run
R). Most of each run is the operating point of cascade16. In run S the
tap peaks took 112.5 s, because the peak step of benches/measure.inc
looped over the sweep in ngspice's control language, about 15 ms a point
on a plot of the whole cascade. In vector form the same deck took 36.1 s.
tcltest took 152 s, against 113 s in run P and 133 s in run O.

Run V used 1511 s of user time and 105 s of system time, about 27
CPU-minutes, and took 944 s on two cores, against 431 s for run Q. The ac
and supply benches add 66 runs of the whole cascade16 to the spec check. In
run T the 33 runs of the ac bench used 659 s of user time, about 20 s a run
or 11 CPU-minutes, against the 20 of the plan's table. The 33 runs of the
supply bench used 362 s, about 6 CPU-minutes, which with hd3's 4 is over the
6 that the plan gives the hd3, supply and mux benches together. Most of a
run is the operating point at ss and in the samples, where Newton's method
fails from the ports' guesses and source stepping takes over
(doc/cascade_ac.rst). Before the testbench values carried their guesses and
options, gmin stepping took about 50 s a run. The agreement check feeds its
cascade from the same values and saves only the ports, and took 33.3 s in
run T against 49.9 s in run R, so the faults check fell from 96 s in run Q
to 71 s in run V.

Run AH used 2077 s of user time and 114 s of system time, about 37
CPU-minutes, and took 1255 s on two cores, against 944 s for run V. The
cres bench adds 33 runs of about 12 s each to the spec check, and the
project rows that make the spec check run it, and tests/channel.test and
tests/cres.test take about 50 s of one core. The rest of the rise was not
split by step. The wider copy of the tail adds 27 kit devices to each of
the 17 cres of cascade16, 459 in all, to every run of the ac and supply
benches. The whole run stays inside the 60 minutes on two cores.

Run AQ used 3353 s of user time and 153 s of system time, about 58
CPU-minutes, against 92 in the plan's budget and 37 in run AH, and took
33.3 minutes on two cores. The dr bench took 21.4 CPU-minutes of its 30:
each of its 33 runs ran one transient, because wranel's first level read
between 0.71% and 0.92% HD3 in every run. One run is an AC sweep, a .noise
sweep and a transient of 6 periods, each with its own operating point.
The noise bench adds 2.8 CPU-minutes. Each run of either bench holds about
2.3 GB, and 3.6 GB during .noise, so two cores need about 7 GB; on this
machine eight at once ran out of memory (doc/dr.rst, run AK). The
tcltest step now holds 450 cases, among them the crossing test (about a
minute of one core) and the level search's decks.

Run AS used 3190 s of user time and 153 s of system time, about 56
CPU-minutes, and took 31.8 minutes on two cores. The cres bench now runs on
the extracted cres and ota, whose 3,400 wiring and well resistors make a run
about seven times slower than on the schematics (run AU: 69 s against 9.7 s
of one core). Its 30 samples would have cost about 35 CPU-minutes, so the
two project rows that ran them moved to signoff/mc.toml, which ``make mc``
reads, as the plan's budget for the cres bench already asked. The three
corners cost about 3.5 CPU-minutes, against the plan's 1, and the four
transients at f0/10 in each run, which no row reads, are the cut to take
before the next bench is added. The spec check
took 1496 s against 1647 s in run AQ. tests/cres_layout.test runs the cres
bench twice more (about 70 s of one core) and tests/biasseg.test about 8 s.

Run AT used 2677 s of user time and 137 s of system time, about 47
CPU-minutes, and took 27.3 minutes on two cores. Run AS shared the machine
with runs of the cres bench on the other cores and took longer for the same
work; run AT ran with less beside it, so its figures are the ones to compare
with later runs.

Run AY used 3186 s of user time and 156 s of system time, about 56
CPU-minutes, and took 33.2 minutes on two cores, 9 CPU-minutes more than run
AT. The characterised sizing added these steps: tests/characterise.test
regenerates the three corners (about 20 s of one core each), tests/size.test
characterises two more maps for its tail cases (about 45 s),
tests/landing.test runs the hd3 bench on the extracted and the schematic
section and the ac bench once (about 47 s), and ``make extracted`` now also
extracts the section. The characterisation belongs to the plan's first
step, wranel fit, size and netlists, which now takes about 2.5 CPU-minutes
against its 3. The spec check took 1429 s, against 1496 s in run AS. The
stage currents rose by 13% to 17%, which slows no bench measurably.
