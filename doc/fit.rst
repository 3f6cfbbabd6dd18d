.. ---------------------------------------------------------------------------
.. fit.rst  Subthreshold fit of the unit devices
.. ---------------------------------------------------------------------------

1 Device fit
============

Every size and prediction of wranel rests on the weak-inversion model of the
unit devices, the nfet_01v8 and pfet_01v8 of W/L = 4/4 that every cell is made
of. ``bin/wranel fit`` takes kappa, I0 and UT for one device at one corner
from a single ngspice sweep and writes them to tests/cases/fit/DEVICE_CORNER.tcl,
which CI regenerates and compares.

1.1 Model and sweep
-------------------

The model is that of the weak-inversion device with its voltages taken from
the bulk,

    ln ID = ln(I0 W/L) + (kappa VG - VS) / UT,

so a least-squares plane through ln ID over VG and VS gives 1/UT from the
source coefficient, kappa from the ratio of the two, and I0 per square from
the intercept. The pfet is mirrored about VDD, with the bulk at 1.8 V and
voltages and current taken as magnitudes.

One ngspice DC run steps the gate and the source together over the grid below.
The drain is held 0.5 V past the source by a voltage source between them, so
drain-induced barrier lowering does not enter the source coefficient. The run
loads the kit's combined library at the corner and runs one thread.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Gate from the bulk
     - 0 V to 1.5 V in 10 mV steps
   * - Source from the bulk
     - 0 V to 0.4 V in 50 mV steps
   * - Drain past the source
     - 0.5 V
   * - Points of the grid
     - 1359
   * - Window, nfet_01v8
     - 10 pA to 2 nA
   * - Window, pfet_01v8
     - 1 pA to 30 pA
   * - Fewest points in the window
     - 20

Only points whose current lies inside the window enter the fit. The pfet
window sits lower because the kit's pfet_01v8 leaves the exponential above
about 30 pA at 27 C (section 1.5).

1.2 Checks
----------

A fit is written only after the checks below pass, and a refused fit leaves
no file. The second simulation is an ngspice operating point of the same
device at one bias of the sweep, the source nearest 0.2 V and the gate whose
current is nearest the middle of the window on a log scale, and its figure is
ngspice's own gm over ID.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Check
     - Bound
     - Where
   * - UT against kT/q at the sweep temperature
     - 15%
     - every fit
   * - kappa/UT against ngspice's gm/ID at one point
     - 10%
     - every fit
   * - Regenerated kappa, I0 and UT against the committed fit
     - 1% each
     - CI, six fits
   * - UT at 85 C above UT at 27 C
     - larger
     - CI, tt, both devices

1.3 Fits at 27 C
----------------

The table below gives the six committed fits. They were written by
``make -j6 fit`` on the tree of commit f9304d1. tests/fit.test regenerated
them within its 1% tolerance in run H of doc/ci_budget.rst, and run J wrote
them again unchanged. I0 is per square
of the unit device, and the last column is the gm/ID check of section 1.2.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 14 11 11 10 14

   * - Device
     - Corner
     - kappa
     - I0 (A)
     - UT (mV)
     - UT/(kT/q)
     - Points
     - kappa/UT vs gm/ID
   * - nfet_01v8
     - tt
     - 0.7946
     - 1.403e-13
     - 28.97
     - 1.120
     - 173
     - -0.60%
   * - nfet_01v8
     - ss
     - 0.7946
     - 9.070e-14
     - 28.99
     - 1.121
     - 175
     - -0.57%
   * - nfet_01v8
     - ff
     - 0.7947
     - 2.171e-13
     - 28.96
     - 1.120
     - 174
     - -0.45%
   * - pfet_01v8
     - tt
     - 0.7980
     - 3.360e-19
     - 26.83
     - 1.037
     - 103
     - -0.81%
   * - pfet_01v8
     - ss
     - 0.7979
     - 2.464e-19
     - 26.83
     - 1.038
     - 103
     - -0.81%
   * - pfet_01v8
     - ff
     - 0.7981
     - 4.530e-19
     - 26.80
     - 1.036
     - 102
     - -0.73%

Only I0 moves with the corner. The nfet's UT is an effective slope 12% above
kT/q, because the kit's slope factor also moves with the source voltage. The
pfet's I0 is small because its threshold is near 1 V, and I0 is the current
extrapolated to VG = VS = 0.

1.4 Temperature
---------------

The fits at 85 C of tests/fit.test in run H give the UT below, against the
27 C fits of section 1.3.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device, tt
     - UT at 27 C (mV)
     - UT at 85 C (mV)
     - kT/q at 85 C (mV)
   * - nfet_01v8
     - 28.97
     - 34.20
     - 30.86
   * - pfet_01v8
     - 26.83
     - 30.87
     - 30.86

1.5 The pfet above its window
-----------------------------

In a trial run of ``bin/wranel fit`` before commit f9304d1, with the pfet's
window set to the nfet's 10 pA to 2 nA, every pfet fit was refused by the
thermal check, at UT 32.44 mV (tt), 32.51 mV (ss) and 32.37 mV (ff), 25% above
kT/q. Central differences of the tt sweep at 0.2 V source, taken outside the
repository, show why. The slope d ln ID / d VG of the pfet falls from 30.1 /V
at 4 pA to 26.9 /V at 73 pA, 21.2 /V at 0.81 nA and 19.0 /V at 2.2 nA, while
the nfet's stays between 27.6 /V at 0.12 nA and 26.7 /V at 1.9 nA.

The cells bias their pfets at 0.4 nA and above, so the weak-inversion fit does
not describe the pfet at its working current. tests/fit.test holds both fits
to ngspice's gm/ID near a nanoampere, in run K. The nfet passes, at 27.43 /V fitted
against 26.71 /V at 1.88 nA. The pfet misses by 40.4%, at 29.74 /V against
21.18 /V at 0.81 nA, and the case is listed in tests/misses.txt. A prediction
that depends on a pfet's slope at these currents needs its own model.

1.6 Command
-----------

The command is run from the project's root. Its options are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Option
     - Default
     - Meaning
   * - ``--device``
     - none
     - nfet_01v8 or pfet_01v8
   * - ``--corner``
     - tt
     - a section of the kit's combined library
   * - ``--temp``
     - 27
     - temperature (C)
   * - ``--pdk``
     - PDK, else sky130A
     - kit under PDK_ROOT
   * - ``--out``
     - tests/cases/fit/DEVICE_CORNER.tcl
     - fit file; at another temperature the name ends in _TEMPc
   * - ``--run``
     - build/wranel/fit/NAME
     - run folder of the sweep and the point

It prints ``kappa``, ``i0``, ``ut`` and ``points`` as ``name = value`` lines.
A refusal prints one line on stderr and exits 1. The refusals that
tests/fit.test runs are an unknown device, the made-up kit nokit, a corner
that the kit lacks, ngspice missing from PATH, a temperature or option that
cannot be read, a run that left no sweep output, a garbled sweep output, too
few weak-inversion points and a UT far from kT/q. The last three use a
stand-in ngspice in tests/cases/fit_ngspice that copies a prepared sweep.
