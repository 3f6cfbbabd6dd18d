.. ---------------------------------------------------------------------------
.. layout.rst  Drawn leaves of the cascade and its area
.. ---------------------------------------------------------------------------

======
Layout
======

1 Leaf cells
============

Every leaf of the cascade is drawn by a Magic Tcl generator in layout/ that
takes its sizes from the sizing dictionary (build/sizing/cochlea.tcl), and
layout/build.tcl writes its GDS. Each generator is split into named steps
that place the devices, route them and add the ports, and layout/common.tcl
holds the painting, device, tap-ring and port helpers that they share. The
table below lists the cells with the area that sign-off reports for each
(``CELL.area_um2`` of the lvs check, run AT of doc/ci_budget.rst).

.. list-table::
   :header-rows: 1
   :widths: 15 25 15 15 30

   * - Cell
     - Generator
     - Area (um2)
     - Parasitics
     - Contents
   * - ota
     - layout/ota.tcl
     - 927.2
     - rc
     - bump-linearised transconductor
   * - mimpair
     - layout/mimpair.tcl
     - 2547.1
     - c
     - C1 and C2, 2 + 2 MiM units of 22.21 um
   * - section
     - layout/section.tcl
     - 3246
     - rc
     - g1 and g2 under the MiM pair
   * - cres
     - layout/cres.tcl
     - 7393.2
     - rc
     - fluid resistor, its bias and mirrors, 85 units and 18 dummies
   * - biasseg
     - layout/biasseg.tcl
     - 585.6
     - c
     - 8 units of res_xhigh_po_0p35 in series

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass
for all five in run AT.

2 Fluid resistor
================

2.1 Floorplan
-------------

The cell is 73.0 um wide and 101.3 um tall (run AX). It holds four blocks,
stacked from the bottom, each made of pairs of unit rows (W/L = 4/4, one finger)
that face a shared wiring channel. The lower row of a pair has its gate
contacts on top and the upper row below, so both reach the channel. The
blocks are listed below, with their sizes from run AX.

.. list-table::
   :header-rows: 1
   :widths: 12 30 16 22 20

   * - Block
     - Units
     - Rows
     - Body and well
     - Size (um)
   * - well
     - bias_p 13, res_p 4
     - 9 and 8
     - n-well on T
     - 62.7 x 17.8
   * - sub
     - down_d 8, down_o 4, sink 4
     - 8 and 8
     - substrate, VSS
     - 53.2 x 18.1
   * - iso
     - bias_n 12, res_n 4
     - 8 and 8
     - p-well on T in deep n-well
     - 57.6 x 21.3
   * - mirror
     - mirror_d 30, mirror_p 4, mirror_n 2
     - 9, 9, 9, 9
     - n-well on VDD
     - 62.7 x 33.7

The pfet resistor and its bias device sit in their own n-well on T at the
bottom, and the substrate block lies between that well and the deep n-well,
so their spacing (4.5 um from deep n-well to another n-well) is met with room
to spare. The deep n-well carries an n-well ring, 0.4 um outside its edge
and 1.2 um inside, with n-taps on T, and the p-well inside holds a p-tap
ring on T. Deep n-well, ring and p-well are therefore one node, and the
mirror's n-well on VDD stands 4.5 um off the deep n-well. Every block has a
tap ring on its body net, the mirror a tap bar between its two pairs so that
no device lies 15 um or more from a tap (LU.3), and a substrate ring on VSS
encloses the cell.

2.2 Ratios and dummies
----------------------

Every unit of the cell is drawn in one orientation, with its source on the
west strip and its drain on the east one. Within each block the units of a
ratio are spread over the rows by count, and within a row the minority roles
are placed evenly and mirrored about the row's middle. Rows in the upper
half of a block are the point reflection of those in the lower half, so a
linear gradient across the block moves both sides of a ratio alike. One
dummy unit ends each row, with its gate, source and drain on the block's
body net, so sign-off's LVS drops it. The patterns of the sizing in run AT
are listed below (B bias, R resistor, D diode, O output, S sink, N mirror_n,
P mirror_p, x dummy).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Rows, bottom up
   * - well
     - x B R B B B B B R B x, then x B R B B B B R B x
   * - sub
     - x S O D D D D O S x, twice
   * - iso
     - x B R B B B B R B x, twice
   * - mirror
     - x D D D N P D D D D x, x D D D D P D D D D x, its reflection, then
       x D D D D P N D D D x

The sink copies the tail of the followers and the sections, which lie in
other cells. It has the same unit and orientation, and its units sit
symmetric about the middle of the substrate block.

2.3 Wiring
----------

Each row's strips and gates run on met1 to met2 tracks in the channel, one
track a net for each row, at a pitch of 0.6 um. Every track runs to a met3
trunk at the west side (P, N, T, GN, GP) or the east side (VSS, VDD, VB,
MIRROR, DOWN), where a via2 joins it. A tap ring, the deep n-well's ring
among them, is joined by a via1 where a track of its own net crosses the
ring's met1 side. The ports P, N, T, VB,
VDD and VSS are met3 at the bottom edge of their trunks. A body of VSS for
the nfet pair (``cres body {nfet VSS}``) draws that block on the substrate
without the deep n-well; a pfet pair on any net other than T is refused.

3 Bias-line segment
===================

biasseg is 59.3 um by 9.6 um (run AX). The kit's generator draws the 8 units of
res_xhigh_po_0p35 (W = 0.35 um, L = 52.5 um) as one array, which the cell
turns so that each unit runs along x, and met1 straps join neighbouring
units into a serpentine. T0 leaves at the west end of the lowest unit and a
met1 track one pitch above the array carries T1 to the east edge, both at
the same distance from the cell's edges, so a segment flipped upside down
meets the next one at the same height. A p-tap ring on VSS encloses the
array, with met1 on its north and south sides, and VSS is its south side.

4 Extracted leaves
==================

tests/cres_layout.test runs the cres bench at tt on the extracted cres
(build/extracted/cres.spice from ``make extracted``, R and C) and on its
schematic, each with the schematic ota as both followers, and holds R at
stage 1 and stage 16 within 5%. tests/biasseg.test does the same for a DC
current through the extracted segment against its schematic and the
sizing's 3.096 MOhm. The figures of run AV are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Extracted
     - Schematic
     - Margin
   * - cres R, stage 1 (MOhm)
     - 15.4045
     - 15.4043
     - +0.001%
   * - cres R, stage 16 (MOhm)
     - 165.495
     - 165.52
     - -0.015%
   * - cres swing at f0, stage 1 (%)
     - 0.687
     - 0.217
     - 2.31 under the 3% aim
   * - cres swing at f0, stage 16 (%)
     - 0.195
     - 0.144
     - 2.81 under the 3% aim
   * - biasseg R (MOhm)
     - 3.0956
     - 3.0956
     - -0.019% from the sizing

R does not move, because the resistor's conductance is set by device ratios
that the extraction keeps. The swing at f0 triples at stage 1, and section 5
gives its cause.

5 Swing of the extracted cres
=============================

The swing of R at f0 comes from the lag of T behind the common mode, and the
extraction adds capacitance from T to the rails that the schematic lacks.
Run AW took the cres bench at tt with the schematic ota as followers through
copies of the extracted netlist of the first floorplan, in which the deep
n-well and its ring sat on VDD, each with one kind of parasitic removed, and
copies of the schematic with one kind added. The cases that decide it are
listed below (swing at f0, %).

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Netlist
     - Stage 1
     - Stage 16
   * - schematic
     - 0.217
     - 0.144
   * - extracted, deep n-well on VDD
     - 0.645
     - 0.190
   * - extracted, every resistor shorted
     - 0.638
     - 0.190
   * - extracted, no capacitance from T to VDD and VSS
     - 0.235
     - 0.253
   * - schematic with the extracted 254 fF from T to the rails
     - 0.668
     - 0.208
   * - extracted, the kit's p-well to deep n-well junction in place of
       Magic's capacitance
     - 1.100
     - 0.251
   * - extracted, deep n-well on T, the kit's junction to the substrate
     - 0.709
     - 0.192

The load on T is the area of its wells. Magic gave 129 fF from the n-well
on T to the substrate and 125 fF from T to VDD, 118 fF of it from the p-well
over the deep n-well at a fixed 0.12 fF/um2, where the kit's junction model
gives 370 fF at 0.9 V reverse bias (in run AW the drawn deep n-well was 1167 um2 with a
perimeter of 155 um). At stage 1 the swing rises by about 0.0018 points a
femtofarad on T. Wiring resistance, the source and drain junctions and the
wiring capacitance of GN and GP move it by a few hundredths of a point.

The cell as drawn therefore ties the deep n-well to T. The p-well junction
then carries no signal, and T sees the deep n-well's junction to the
substrate instead (282 fF from T to VSS in all in Magic's extraction, run AX). Its swing at f0
is 0.687% at stage 1 on the extraction (section 4), close to the 0.709% of
the kit's junction model, against 1.10% with the deep n-well on VDD. The
mirror's well then needs 4.5 um to the deep n-well, which costs 307 um2.
Placing the pfet pair in the same island on T and shrinking the wells on T
were not tried. wranel's swing estimate (doc/cres.rst, section 5) counts no
capacitance from T to the rails, so it reads 0.133% at stage 1 against
0.687% on the extraction; tests/cres.test holds it against the schematic
only.

6 Cascade area
==============

The estimate below adds the drawn leaves of cascade16. A stage holds its
section, its cres and two ota followers, and the apex holds one cres, two
followers and C_t. C_t, the end diodes, the guard ring and the wiring
between cells are not drawn yet and are estimated: C_t as one MiM unit of
23.91 um with the pair's margins, the 54 diode units as the iso block's
density, and the ring and the wiring as 10% of the rest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Count
     - Each (um2)
     - Total (um2)
   * - section
     - 16
     - 3246
     - 51936
   * - cres
     - 17
     - 7393
     - 125684
   * - ota follower
     - 34
     - 927
     - 31525
   * - biasseg
     - 15
     - 586
     - 8784
   * - C_t (estimate)
     - 1
     - 750
     - 750
   * - end diodes, 5 and 49 units (estimate)
     - 2
     -
     - 4100
   * - guard ring and wiring (estimate, 10%)
     -
     -
     - 22278
   * - cascade16
     -
     -
     - about 245000

The cascade comes to about 0.25 mm2, 2.5 times the stretch row cascade_area
of 0.1 mm2, which is therefore out of reach with this sizing. The 17 fluid
resistors alone take 0.13 mm2. Their largest block is the pfet mirror, whose
36 units copy the sink's current down by 15 to GN and by 7.5 to DOWN. The
wiring channels take about a quarter of each cres, and the trunks and the
space between blocks another quarter. The
plan's estimate of 75000 um2 to 90000 um2 (architecture, section 3.2) counted
about 2000 um2 of devices a stage for the transconductors and one fluid
resistor, before the repair of the fluid resistor doubled the copy of the
tail and its mirrors and moved the nfet pair into deep n-well.
