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

The figures come from three runs of commit 634d110 on 2026-12-22, on this
machine (8 cores, Debian with every tool installed, so the package check
installed nothing).

- Run A: ``.ci/run`` on a fresh clone of main, with an empty HOME and
  ``taskset -c 0,1`` (2 cores). Wall time from bash ``time``.
- Run B: each make target alone under ``taskset -c 2-7`` (6 cores) after
  ``rm -rf build``, wall time of each command.
- Run C: ``signoff run signoff/cochlea.toml`` alone under ``taskset -c 2-7``;
  the time of each check is its ``seconds`` in
  build/signoff/cochlea/report.json. Run A's report.json gives the 2-core
  times of the same checks.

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

signoff runs its checks side by side, so the whole run is shorter than the sum
of its checks. Run A used 16.6 s of user time and 1.8 s of system time, about
0.31 CPU-minutes of the 86 in the plan's budget. No bench, wranel step,
Monte Carlo sample or spec fault exists yet, and those steps of the plan's
table have no figure here.
