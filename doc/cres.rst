.. ---------------------------------------------------------------------------
.. cres.rst  Fluid resistor: common-mode tracking, bench and repair
.. ---------------------------------------------------------------------------

==============
Fluid resistor
==============

1 Circuit
=========

The fluid resistor (cell ``cres``) is an nfet_01v8 and a pfet_01v8 in
parallel between P and N, in subthreshold ohmic operation. Each has a
diode-connected bias device whose source is the tracking node T, which two
``ota`` followers hold at the middle of P and N. The pfet pair sits in its
own n-well on T, so its gate GP follows the common mode through its own
gate capacitance. The nfet pair and its diode now sit in a p-well on T,
isolated from the substrate by deep n-well, so GN follows the common mode
in the same way. Before this change the nfets stood on the substrate, and
GN had to move 1/kappa times the common mode through its diode alone. The
diode's pole lies near 2 f0 to 2.4 f0 at every stage (section 5), so R swung by about 10% peak
to peak at f0, and the velocity taps carried a large second harmonic.

The sizing dictionary names the body of each pair (``cres body {nfet T
pfet T}``). ``bin/wranel netlist`` puts the bodies of res_n and bias_n on
that net, and layout/cres.tcl draws the p-well and its deep n-well from
the same entry (doc/layout.rst). A body on VSS is still accepted, so that
the earlier cell can be rebuilt for comparison; the generator then draws
the nfet pair on the substrate. The resistor and its bias devices keep
their counts (nfet 21 to 7, pfet 23 to 7, the same at every stage), and
the copy of the tail and the mirrors behind it now hold twice their units
(section 6).

The deep n-well asks the following of the layout (rules of the kit's Magic
deck). By these rules the ring and the spacing add about 6 um on each side
of the p-well.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Requirement
   * - dnwell.2
     - deep n-well at least 3.0 um wide
   * - dnwell.3
     - 6.3 um between deep n-wells
   * - nwell.5a
     - an n-well ring over the deep n-well's edge, 0.4 um outside and
       1.03 um inside, with n-taps
   * - nwell.7
     - 4.5 um from the deep n-well to any other n-well, the pfet pair's
       well on T and the VDD wells of the mirror included
   * - dnwell.5
     - no p+ diffusion across the deep n-well's edge
   * - p-well taps
     - p-taps on T inside the ring, since the p-well is no longer the
       substrate

With the deep n-well on VDD, the p-well's junction to it would load T with
about 0.3 fF per um2 at 0.9 V reverse bias. On the repaired cell with the
copy of two units, 0.26 pF added from T to VDD raised the swing at f0 on
the cres bench from 0.167% to 0.44% at stage 1 and from 0.121% to 0.20% at
stage 16 (run AA). The drawn cell therefore ties the deep n-well and its
ring to T, so that junction sits at zero bias and T sees only the deep
n-well's junction to the substrate (doc/layout.rst, section 5). The
source and drain junctions of res_n now sit at zero bias to their well, so
the fluid nodes lose their leakage to the substrate: A_16 sits 0.07 mV
below IN against 0.59 mV before (run Z, and run V before).

Note that T must not start far above P and N, or the n+ junctions to the
p-well on T conduct. The cres bench sets a node guess of 0.9 V on T; the
cascade's operating point converged at every corner and sample from the
guesses of cascade16_bias.spice, which hold no guess on T.

2 Bench
=======

The cres bench (benches/cres.sp) runs cell ``cres`` with its two followers
at the stage 1 and stage 16 bias of the sizing. VB comes from a reference
of 16 units of the tail's device at the tail's current per unit, written
by ``bin/wranel netlist`` into build/spice/cres_bias.spice with the two
stages' f0. A reference of two units added about 1.5% sigma to R by
itself (section 6).

P is driven from one terminal with a 20 mV peak sine about 0.9 V at the
stage's f0 and at f0/10, and N is held at 0.9 V, so the common mode swings
10 mV. Each frequency takes four transients: the drive at both signs, each
with a probe of +1 mV on P and -1 mV on N at both signs. Each transient
runs five periods at 256 points a period with a fixed step, and the last
two periods are read. On the repaired cell, runs of 8, 12, 16 and 24
periods moved every figure by under 0.001 points from those of 5, because
GN's pole lies above f0, except the swing at stage 1 and f0, which read
0.132% to 0.154%. There the probe runs' glitches at the crossings of V(P)
and V(N) fall differently in the window, which is noise of about 0.02
points against the aim of 3%. benches/cres_post.tcl reads
the traces of I = (i_P - i_N)/2 and prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Figure
     - Unit
     - Definition
   * - r_s1_mohm, r_s16_mohm
     - MOhm
     - 4 mV over the change of I between the probe's two signs at DC
   * - gn_s1_v, gp_s1_v and the same at s16
     - V
     - the bias gates at the operating point
   * - gate_margin_mv
     - mV
     - least of VDD - V(GN) and V(GP) over both stages
   * - swing_f0_s1_pct and the same at f10 and s16
     - %
     - peak to peak of R's common-mode swing over R, see below
   * - hd2_f0_s1_pct, hd3_f0_s1_pct and the same at f10 and s16
     - %
     - second and third harmonic of the channel current over its
       fundamental
   * - swing_f0_pct, hd2_f0_pct, hd3_f0_pct
     - %
     - the greater of the two stages at f0

The two probe signs give the incremental resistance R(t) of each drive
sign. The probe leaves the common mode where it is, so a static error of
a bias gate is counted once. The part of R that the differential voltage
moves is the same at both drive signs, and the part that the common mode
moves changes sign with it, so half the difference of the two drive
signs is the common-mode swing. The swing figure is twice its
fundamental over the mean incremental R, which is the peak to peak of a
sinusoidal swing. The raw peak to peak is not used, because the kit's
devices give the two probe runs a narrow glitch each where V(P) crosses
V(N), which alone read 0.6% to 1.0% on the repaired cell and moved with
the time step (run AE).

The sum over the probe signs is the channel current of each drive sign.
Its sum over the drive signs is the even part, which holds no linear
capacitive current, and its difference is the odd part. HD2 is the second
harmonic of the even part and HD3 the third of the odd part, each over the
fundamental of the odd part in phase with the drive. Read off one
terminal's current, the capacitive current is about 0.7 of the channel
current at f0 (design review T5) and would inflate the fundamental.

tests/channel.test runs the bench on a behavioural resistor whose
conductance follows the common mode through a high-pass, beside 1 pF on
each terminal. A swing of 3.05% reads 3.0499%, one of 2.95% reads under
3%, a static part beside the high-pass is counted once, and HD2 and HD3
land within 1% of their closed forms. The worst of the two stages is
taken in both orders, and a missing, garbled, short or uneven trace prints
no figure and fails.

3 Figures before and after
==========================

The table gives the cres bench at tt, ss and ff and the worst of the 30
fixed-seed samples at tt (both ends of the range for R). Before the repair
the nfets stood on the substrate and the copy of the tail held two units
(run X). After it they sit on T, and the copy and the mirrors behind it
hold twice their units (section 6, run Y). The bench and the rest of the
sizing are the same.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12 12 12 12

   * - Figure
     - before tt
     - before ss
     - before ff
     - before worst
     - after tt
     - after ss
     - after ff
     - after worst
   * - R stage 1 (MOhm)
     - 8.309
     - 8.371
     - 8.250
     - 7.93 to 8.61
     - 7.847
     - 7.905
     - 7.790
     - 7.39 to 8.11
   * - R stage 16 (MOhm)
     - 89.27
     - 89.92
     - 88.61
     - 84.5 to 92.4
     - 84.04
     - 84.69
     - 83.37
     - 79.0 to 87.1
   * - swing at f0, stage 1 (%)
     - 10.25
     - 10.30
     - 10.20
     - 11.97
     - 0.133
     - 0.133
     - 0.137
     - 1.056
   * - swing at f0/10, stage 1 (%)
     - 1.168
     - 1.175
     - 1.161
     - 1.482
     - 0.078
     - 0.083
     - 0.074
     - 1.104
   * - swing at f0, stage 16 (%)
     - 9.874
     - 9.925
     - 9.816
     - 12.02
     - 0.115
     - 0.117
     - 0.115
     - 0.786
   * - swing at f0/10, stage 16 (%)
     - 1.098
     - 1.106
     - 1.091
     - 1.388
     - 0.105
     - 0.107
     - 0.103
     - 0.791
   * - HD2 at f0, stage 1 (%)
     - 2.490
     - 2.502
     - 2.478
     - 2.916
     - 0.039
     - 0.040
     - 0.038
     - 0.147
   * - HD3 at f0, stage 1 (%)
     - 0.525
     - 0.526
     - 0.524
     - 0.592
     - 0.449
     - 0.452
     - 0.445
     - 0.472
   * - HD2 at f0, stage 16 (%)
     - 2.411
     - 2.423
     - 2.398
     - 2.940
     - 0.031
     - 0.031
     - 0.030
     - 0.115
   * - HD3 at f0, stage 16 (%)
     - 0.840
     - 0.840
     - 0.840
     - 0.864
     - 0.685
     - 0.687
     - 0.683
     - 0.703
   * - GN, stage 1 (V)
     - 1.375
     - 1.390
     - 1.358
     - 1.379
     - 1.171
     - 1.187
     - 1.156
     - 1.177
   * - gate margin (mV)
     - 209.5
     - 199.3
     - 220.1
     - 205.5
     - 209.5
     - 199.1
     - 220.0
     - 206.0

The swing at f0 falls by a factor of 77 at stage 1 and 86 at stage 16 at
tt, and the worst sample stays at 1.06%, against the aim of 3%. Over the
samples the swing comes mostly from mismatch, which leaves GN, GP or T off
their nominal tracking by a static amount, so it no longer falls from f0
to f0/10. The gate margin is set by GP at stage 1 both before and after
(0.199 V at ss), so every bias gate stays 0.1 V or more inside the rails
at the three corners. GN drops by 0.2 V, because the nfets no longer carry
the body effect of a 0.9 V source over the substrate. R falls by 5.6% at
stage 1 and 5.9% at stage 16, which leaves it 14.5% and 19.1% under the
sizing's 9.19 MOhm and 104.4 MOhm (tests/netlist.test, within its 25%).
The diode now sits at about 0.27 V of drain-source voltage against 0.47 V,
so its drain-induced current gain is smaller against the resistor at zero
drain-source voltage. The sizing's R is the subject of the work order that
characterises R against Ib.

The third harmonic at stage 16, 0.84% before and 0.69% after (design
review S8), is the resistor's own sinh at 20 mV across it, not its common
mode: it is the same at f0 and at f0/10. It is larger at stage 16 than at
stage 1 because the kit's ohmic slope moves with the inversion level.

The sign-off run simulates the cres bench with the extracted ota as the
followers, since the ota is drawn, and reads slightly more swing there: at
stage 1 and f0 0.162% at tt, 0.168% at ss and 0.154% at ff, and 1.48% in
the worst of 30 samples (run AG). signoff runs no bench that no row uses,
so the aims of 3% swing and 100 mV of gate margin stand as stretch rows of
signoff/cochlea.toml (cres_swing, cres_gate_margin and their twins over
the samples), which gate nothing.

The cascade holds its ac rows with the repaired cell (run Z). The least
peak step is 6.42% at tt (6.33% before), 6.65% at ss and 6.20% at ff, and
3.81% in the worst of 30 samples (1.97% before). The roll-off at tap 12 is
46.5 dB/oct at tt and 45.8 dB/oct in the worst sample, and the phase at
tap 16 is 645 deg at tt and 638 deg in the worst sample. The tilt is
95.4 mV at tt and 94.6 mV to 96.4 mV over the samples. idd_ua rises from
1.301 uA to 1.579 uA at tt (1.608 uA in the worst sample), the cost of
the wider copy of the tail.

4 Attempts
==========

Two of the three ways out were compared on the cres bench at tt: a higher
density on the nfet side at two levels, and the nfet pair and its diode
in a p-well on T (run AA). Each had the copy of the tail at two units, as
built. Unit counts per stage alone gain at most 1.33 at stage 1, so none of
those was tried. The last row is the cell as chosen, with the copy widened
(run Y).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Attempt
     - swing f0 s1
     - swing f0 s16
     - HD2 f0 s1
     - GN s1
     - Result
   * - nfets on the substrate, as built
     - 10.25%
     - 9.87%
     - 2.49%
     - 1.375 V
     - the fault
   * - nfet density 3.5 times the limit (Sb 6, Sr 2, 0.79 nA per unit at
       stage 1)
     - 3.30%
     - 3.06%
     - 0.81%
     - 1.417 V
     - misses 3% at both stages
   * - nfet density 7 times the limit (Sb 3, Sr 1, 1.59 nA per unit)
     - 1.70%
     - 1.53%
     - 0.42%
     - 1.441 V
     - meets 3%, but R rests on one resistor unit, GN loses 0.07 V, and the
       swing is ten times the deep n-well's
   * - nfet pair and diode in a p-well on T (deep n-well)
     - 0.167%
     - 0.121%
     - 0.045%
     - 1.172 V
     - chosen
   * - the same, copy of the tail and its mirrors at twice the units
     - 0.133%
     - 0.115%
     - 0.039%
     - 1.171 V
     - as built now
   * - amplifier driving GN with the diode in its loop
     - not built
     - not built
     - not built
     - not built
     - not needed once the bootstrap met the aim

The higher density gains by raising the diode's conductance against the
same gate capacitance, and the gain is proportional, so 3% at stage 1
needs about 3.5 times the limit and 0.2% would need fifty. The bootstrap
removes the cause: GN's capacitance is to its own well, which moves with
the common mode.

5 Swing estimate
================

``bin/wranel size`` prints its estimate of the swing at f0 for every stage
(``swing_pct``, 0.136% at every stage of the baseline), and the sizing
dictionary keeps it as ``swing`` in each stage row. The estimate follows
the small-signal model of predict::cres_swing. Each bias gate's error
against T moves its device's conductance by kappa/UT of it, in the
device's share of R. T's error against the middle of P and N moves the
two devices' conductances in opposite senses, so only the difference of
their shares over UT counts. With the nfets on T, GN's error is the
output conductance of the pfet mirror's output against the diode and the
gate capacitance, and GP's is that of the nfet mirror's output. With the
nfets on the substrate, the part of GN's gate capacitance that is not
bootstrapped sets GN's lag. T lags by the followers' capacitance against
twice their transconductance, and sits off the middle by their gain error
and by the bias currents that they carry. The constants per 4/4 unit were
taken once from the kit's operating point at tt at the stage 1 and stage
16 bias (run AE).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Constant
     - Value
     - Meaning
   * - gate
     - 30 fF
     - capacitance of a gate node per bias or resistor unit
   * - gate_fixed
     - 21 fF
     - the same, not bootstrapped, with the nfets on the substrate
   * - follower
     - 23.7 fF
     - fixed part of a follower's input gate unit, three units a follower
   * - lambda_n, lambda_p
     - 0.17 /V, 0.017 /V
     - output conductance over current of down_o and mirror_n
   * - inverse_gain
     - 0.0054
     - gain error of the follower pair

The drain capacitance of the mirror outputs on GN and GP is left out.
With it the estimate rose from 0.147% to 0.183% when down_o went from two
units to four, while the bench fell from 0.167% to 0.133% at stage 1.

tests/cres.test runs the cres bench on the baseline's netlists and on
those of the same sizing with the nfets on the substrate, and holds the
estimate within 35% of the bench at stage 1 and stage 16, with the stages
taken in both orders (run AF).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Cell
     - estimate s1
     - bench s1
     - estimate s16
     - bench s16
   * - nfets on T
     - 0.136%
     - 0.133%
     - 0.136%
     - 0.115%
   * - nfets on the substrate
     - 10.68%
     - 10.16%
     - 10.68%
     - 9.76%

The swing at f0 was also compared once with a hand calculation for the
cell before the repair (run AE). GN must follow the common mode times
1/kappa, and charges through the diode, so its error is
e = -j omega C_eff v_cm/(g_m + j omega C_tot), with
C_eff = C_tot - kappa C_moving, and the swing is 2 |e| Gn/(Gn + Gp)/UT
with v_cm = 10 mV. From the operating point at
stage 1: gm 149.2 nS (21 units of bias_n with the mirror output's gds),
kappa 0.846, UT 28.82 mV (the channel slope of res_n), Gn/(Gn + Gp) 0.506,
C_tot 929 fF of which 428 fF move with the common mode, so C_eff 567 fF and
GN's pole at 25.6 kHz. That gives 9.71% at f0 against the bench's 10.25%,
and at stage 16 (gm 13.73 nS, C_tot 775 fF, C_eff 577 fF, pole 2.82 kHz)
10.07% against 9.87%. Taking all of GN's capacitance as fixed would give
15.8%, 1.5 times too high.

6 Mismatch of R
===============

Over 300 fixed-seed samples at tt on the cres bench, sigma of R over its
mean is listed below (runs X and Y). Thirty samples read 2.22% and 2.49% before
the repair and 2.31% and 2.61% after it (runs X and Y), within the scatter
of 30 draws, which also reorder when the unit counts change.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cell
     - stage 1
     - stage 16
   * - nfets on the substrate, copy of two units (as built)
     - 2.59%
     - 3.01%
   * - nfets on T, copy of two units
     - 2.56%
     - 2.96%
   * - nfets on T, copy of four units (as built now)
     - 2.14%
     - 2.46%

A review measured 2.63% and 3.10% on 30 samples with a VB reference of two
units, and the same decks give 2.97% and 3.48% on seeds 1 to 30 and 2.74%
and 3.15% on 300 seeds. The testbench's reference is the difference: in
the cascade VB comes from the bias line and moves g1, g2 and R of a stage
together, so the cres bench's reference holds 16 units.

The kit's mismatch is a threshold shift per unit, 0.87 mV sigma for a 4/4
nfet and 1.46 mV for a 4/4 pfet. Each group's share of the variance of R
was found in two ways on the cell as built (run AD): by the sensitivity of
ln R to an offset on the group's gates times the group's threshold sigma,
and by 30 samples with mismatch left in that group alone. The two agree,
and their sum is the measured variance within the scatter of 30 samples.
The shares at stage 1 are listed below, the reference of two units left
out; stage 16 is alike.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Group
     - Units
     - Share, by sensitivity
     - Share, alone
   * - sink, the copy of the tail
     - 2
     - 33%
     - 33%
   * - mirror_n, into GN
     - 2
     - 16%
     - 11%
   * - mirror_p
     - 2
     - 13%
     - 14%
   * - down_o, into GP
     - 2
     - 8%
     - 13%
   * - down_d
     - 2
     - 8%
     - 8%
   * - mirror_d
     - 15
     - 7%
     - 6%
   * - res_p, res_n
     - 7, 7
     - 10%
     - 11%
   * - bias_p, bias_n, followers
     - 23, 21
     - 4%
     - 4%

The copy of the tail and the mirrors behind it dominate. Every unit count
there is a ratio to the tail, so the sink and the pfet mirror's diode now
hold twice their units and carry twice the current, and the output into
GP and the nfet mirror follow (4, 30, 4, 8 and 4 units). The output into
GN stays at two units, because its drain loads GN, and the resistor and
bias devices were already large. A copy of four times the units would
take sigma at stage 1 to about 1.8% (by the sensitivities, and 1.80% on
300 samples with the reference left out in run AD) for 0.8 uA more supply,
against 0.28 uA for twice the units.

The sizing baseline study was run at the measured sigma (run AD),
``python3 ../shared/studies/ideal_ladder.py baseline --samples 60 --sigma
S``. The peak order holds in every sample at each sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sigma
     - Least step, nominal
     - Least step, worst of 60
     - Roll-off, worst
   * - 0.0301, as built
     - 5.8%
     - 2.8%
     - 45.5 dB/oct
   * - 0.0348, two-unit reference
     - 5.8%
     - 2.4%
     - not read
   * - 0.0246, as built now
     - 5.8%
     - 3.3%
     - 46.5 dB/oct

7 Tap 8 harmonics
=================

The second harmonic at the taps was read at tap 8 with
tests/studies/tap8_harmonics.tcl, a study outside CI. It runs cascade16 at
tt, finds tap 8's peak by an AC run and drives IN at that frequency with a
sine of 60, 90 and 120 mV peak. The transient settles eight periods at 400
points a period and reads the last whole period. With ``--variant ideal``
every cres, the apex's included, is replaced by an ideal resistor of the
sizing's R, and the followers stay, so the sections' own share is left.
Before the repair the study ran on a copy of the tree with the nfets of
cres on the substrate (run AB); after it on this tree (run AC).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level in
     - HD2 before
     - HD3 before
     - HD2 after
     - HD3 after
     - HD2, ideal R
     - HD3, ideal R
   * - 60 mV
     - 4.405%
     - 0.372%
     - 0.940%
     - 0.224%
     - 0.509%
     - 0.016%
   * - 90 mV
     - 6.315%
     - 0.405%
     - 1.084%
     - 0.208%
     - 0.763%
     - 0.031%
   * - 120 mV
     - 8.302%
     - 0.479%
     - 1.333%
     - 0.248%
     - 1.016%
     - 0.049%

Tap 8 peaks at 1668.5 Hz before, 1691.3 Hz after and 1657.4 Hz with ideal
resistors, and its fundamental is 18.4 mV, 18.9 mV and 17.9 mV peak at
90 mV in. At 90 mV tap 8 reads 1.08% HD2 against the aim of 1.5%, of which
the sections alone make 0.76%, so the cres adds about 0.3 points. The
sections' share grows in proportion to the level. The review put about
half of it on the transconductors' tails following the input's common
mode, which was not checked here. The third harmonic at tap 8 falls as
the cres's own did on its bench (section 3). The dynamic-range row counts
HD3 only, and is measured when the dr bench exists.
