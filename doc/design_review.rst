.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings, fixes and their tests
.. ---------------------------------------------------------------------------

1 Design review
===============

The architecture plan was checked against the specification in one round of
design review that hunted failures in ordinary operation, in limits and
mismatch, and in budgets. A second round of cases came later from reading the
plan and the specification, and nothing was simulated for it.

The project has so far built the ota, mimpair and section cells (schematic
and layout, through DRC, LVS and extraction under the sign-off command), the
hd3 bench on the section with its Monte Carlo run (make mc), which covers O4,
the planted faults mim_spacing and ut_for_ut_over_kappa, wranel fit, wranel
size and netlist, which write the schematics of cres, biasseg, stage and
cascade16 from the sizing, wranel ideal and predict, the agreement check
(doc/predict.rst), the ac and supply benches on the schematic of cascade16
(doc/cascade_ac.rst), the cres bench (doc/cres.rst), and the dr and
noise benches with the crossing test of the bias gates (doc/dr.rst). The
mux bench, the guard-ring check, the cascade's layout and the crossings
study do not exist yet. A row whose test is missing names the open item in
signoff/pending that keeps it open. For O4 the figures are those of
doc/hd3.rst, from the CI run and make mc of commit c428e23. Section 1.3
holds the review of the sizing change of wranel size, section 1.4 that
of the fluid resistor's common mode, sections 1.5 and 1.6 the reviews
of the extracted cascade's cost and of C1 at 2 pF, and section 1.7 that of
the characterised models of wranel size and predict.

1.1 First round
---------------

The findings of the first round are listed below. Section numbers refer to the
architecture plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - O1
     - With the fluid-resistor gate bias referred to one terminal, the
       resistor follows 1 - exp(-V/UT). Tap 8 reached 1% HD3 at 6.5 mV to
       6.7 mV, which gives 31 dB to 37 dB of dynamic range against 40 dB.
     - serious
     - Two followers hold T at the middle of the resistor, so it follows
       sinh(V/(2 UT)), and alpha falls to 3 (sections 1.4 and 2).
     - The dr bench on the schematic of cascade16 (doc/dr.rst): 50.17 dB
       at tt and 49.09 dB in the worst of 30 samples at C1 = 2 pF (run AK).
       The row stays open as cochlea:spec:dynamic_range_tap8* until the
       cascade is drawn.
   * - O2
     - Line-end nfet followers at VB of 0.36 V to 0.5 V cannot stay in
       saturation and carry the 33 nA line current. The current span along
       the line fell to 5.8:1 instead of 32:1.
     - serious
     - The line has no followers. The end diodes drive a line of at least
       45 MOhm, so the line current is at most 5% of each diode current
       (section 1.5).
     - tests/netlist.test holds the tilt of the cascade16 schematic at tt
       within 20% of the design value (95.4 mV against 88.6 mV). The ac
       bench prints tilt_mv at every corner and sample (95.4 mV at tt,
       94.0 mV to 96.3 mV over 30 samples, run Z of doc/ci_budget.rst). It
       is a goal that signoff cannot read, open as cochlea:goals:ac.tilt_mv.
   * - O3
     - At the stage 1 current with Sb/Sr = 40, the pfet bias device needs a
       gate below 0 V.
     - moderate
     - wranel sizes Sb for at most 0.25 nA per unit W/L and refuses a sizing
       whose bias gate comes within 0.1 V of a rail at a crossing
       (section 1.4, item 4).
     - wranel size refuses a bias density just over 0.25 nA per unit W/L at
       the first or the last stage of a list (tests/size.test). Not built
       yet: the gate headroom at the crossings, open as
       unbuilt:study:crossings. Finding S3 of section 1.3 shows that the
       density limit alone does not keep the pfet bias gate 0.1 V from VSS
       at ss and -40 C.
   * - O4
     - The plan gave 0.23% HD3 for g2 at 28 mV, which its own square law
       contradicts (0.92% open loop).
     - moderate
     - Section 3.4 is rewritten for Q = 1 with Volterra figures for the
       closed section of 0.28% at 20 mV and 0.59% at 29.2 mV.
     - Covered by the hd3 bench (benches/hd3.sp) on the extracted section,
       rows hd3_section and hd3_section_mc and the stretch row
       hd3_section_29mv, all met. The worst figures are 0.0189% at 20 mV and
       0.0329% at 29.2 mV over the three corners, and 0.0296% and 0.0519%
       over 300 samples of make mc (doc/hd3.rst).
   * - L1
     - At Q = 1.4, alpha = 10 and 3.5% current mismatch, 13 of 300 samples
       had a hump of 1.3 dB to 2.2 dB that broke the peak order.
     - serious
     - The baseline Q = 1, alpha = 3 keeps the order over mismatch and over a
       Q and alpha scan. Every tail and current source has at least 32 um2 of
       gate area (sections 1.5 and 2).
     - The sizing dictionary refuses a tail or current source under 32 um2
       (tests/sizing.test, the ota tail and the cres bias sink).
       peaks_decrease_mc is met on the schematic of cascade16 (2.21% in the
       worst of 30 samples, run Z), and make mc ran 300 samples before the
       cres repair (1.97%, run W). Open as cochlea:spec:peaks_decrease*
       until the cascade is extracted.
   * - L2
     - A line-end follower of about 2.2 MOhm output resistance against a
       3.75 MOhm to 5 MOhm line kept only 46% of the tilt. The map moved with
       the resistor corner and temperature.
     - serious
     - As O2. The line is at least 20 times the small-signal resistance of an
       end diode.
     - tilt_mv is 95.4 mV at tt, 95.9 mV at ss and 94.8 mV at ff (run Z).
       Not built yet: the crossings, open as unbuilt:study:crossings.
   * - L3
     - A quarter C2 on stage 12 leaves 43.7 dB/oct and 659 deg in the ideal
       model, so neither the roll-off nor the phase row catches it. It does
       break the peak order (least step -1.7%).
     - serious
     - A c2_quarter_peaks entry is added. c2_quarter_rolloff and
       c2_quarter_phase stay as expected misses with pending rows that give
       the measured figure, and the design is not changed (section 7.3).
     - Not built yet: the three [[fault]] entries on the extracted cascade,
       open as unbuilt:fault:c2_quarter_peaks, unbuilt:fault:c2_quarter_rolloff
       and unbuilt:fault:c2_quarter_phase. The misses return as
       cochlea:faults:c2_quarter_rolloff and cochlea:faults:c2_quarter_phase.
   * - L4
     - At ss and -40 C a pfet bias device at 1 nA and W/L = 1/4 needs a gate
       of -0.02 V.
     - moderate
     - As O3.
     - Not built yet: the slow and cold crossing, open as
       unbuilt:study:crossings.
   * - B1
     - At the first plan's point (Q = 1.4, alpha = 10, C1 = 2 pF) a
       behavioural transient put 1% HD3 at 4.7 mV rms at the tap, over
       99 uV rms of noise. That is 33.5 dB.
     - serious
     - O1, and C1 = 4 pF with room up to 8 pF in the supply budget. The
       Volterra study gives 46.2 dB before the transient and noise allowances
       (section 3.3).
     - The dr bench, as for O1. The schematic gave far more than the
       Volterra study, 53.3 dB at 4 pF and 50.2 dB at 2 pF at tt, so C1 is
       2 pF (doc/dr.rst, section 5).
   * - B2
     - At 40 nA of line current each 50 nA follower sagged by 37.7 mV. The
       current span fell from 31.7 to 4.1 and the tap 1 peak moved from
       19.5 kHz to 7.0 kHz.
     - serious
     - As O2.
     - Not built yet: as for O2.
   * - B3
     - The CI steps of the plan summed to 123 CPU-minutes, about 68 minutes
       on two cores against the 60-minute limit.
     - serious
     - A budget of 86 CPU-minutes for the whole CI run, each step measured
       as it lands, and the whole run timed on two cores from build step 5 on
       (section 3.5).
     - doc/ci_budget.rst holds the per-step table of what exists now and
       the whole .ci/run on two cores at each issue that adds a bench. Not
       built yet: the dr and mux benches and the spec faults, each added as
       it lands.
   * - B4
     - ngspice's default gmin of 1e-12 draws about 1.8 pA from every fluid
       node and puts A_16 about 40 mV below IN in simulation only. The device
       leakage is 0.11 pA at tt and 27 C.
     - moderate
     - gmin = 1e-15 in the [spice] options (section 6). The sign-off
       configuration sets rshunt=1e15 gmin=1e-15 now.
     - a16_offset_mv of the ac bench is -0.07 mV at tt and -0.107 mV to
       -0.041 mV over 30 samples (run Z). It is a goal that signoff cannot
       read, open as cochlea:goals:ac.a16_offset_mv.
   * - F1
     - A bias-line tap opened in layout leaves the gates of one stage
       floating, and ngspice stops on a singular matrix. signoff counts the
       voided run as a crash, which catches no fault.
     - serious
     - rshunt = 1e15 in the [spice] options gives every node a DC path with
       under 1 fA at 0.9 V (section 6). The sign-off configuration sets it
       now.
     - Not built yet: bias_tap_open_peaks, which must fail its row with a
       figure and not with a crash. Open as unbuilt:fault:bias_tap_open_peaks,
       which waits for the cascade's layout.
   * - F2
     - Sb/Sr = 4 made by widths (W = 4 against W = 1) gave 23.9 MOhm against
       51.7 MOhm from the formula, because narrow devices conduct more per
       square. A wranel that sizes by W/L alone would fail the 25% agreement
       on Req.
     - serious
     - Every ratio of the bias network, the fluid resistor and the middle
       branch of the transconductor is made of unit devices of one width and
       length (sections 1.3 to 1.5).
     - The sizing dictionary refuses a ratio made by width ("a ratio made by
       width fails" in tests/sizing.test, on the ota middle branch). The cres
       schematic is made of parallel units of one device, and
       tests/netlist.test holds it within 25% of the sizing's R at the
       stage 1 and stage 16 bias. The agreement check holds the cres's Req
       with T at the middle within 25% at 2 nA and 12 nA in both orders
       (+19.08% and +13.61% with the nfets of the cres on T, run AH of
       doc/ci_budget.rst, and +12.30% and +7.19% before, doc/predict.rst).
   * - F3
     - A trial fit gives kappa = 0.80, so the planted UT-for-UT/kappa patch
       moves the predicted gm by 1.25, right at the 25% bar. It is caught
       (+36%) only while the wranel gm model does not err low by 10% or more.
     - moderate
     - The wranel gm model is kept within 10% of ngspice at both biases, and
       the agreement test prints its margin for the clean model and for the
       patch (section 5).
     - The agreement check prints both margins. The clean model lies -0.82%
       and +5.58% from ngspice at 2 nA and 12 nA, the patched one +24.82%
       and +32.86%, so the patch passes at 2 nA and fails at 12 nA and on
       every tap peak. The ut_for_ut_over_kappa entry of the faults check
       counts it caught (doc/predict.rst, section 3.2).

1.2 Second round
----------------

The case of the second round is listed below. The figures in it were
recomputed from the two transient points of section 3.3, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - D1
     - The CI form of the dr bench (section 6) accepts a confirmed level from
       0.7% to 1.4% HD3 as the 1% level. A bank of 38.8 dB whose estimate
       lands 17% high reads about 1.37% there, prints about 40.2 dB and passes
       dynamic_range_tap8 and dynamic_range_tap8_mc.

       A power law HD3 = a level^n through 0.82% at 80 mV and 1.54% at 120 mV
       gives n = ln(1.54/0.82)/ln(1.5) = 1.55, not the 2 that the estimate
       assumes. From 120 mV the square-law estimate is 120/sqrt(1.54) =
       96.7 mV, while the fit puts 1% at 80 (1/0.82)^(1/1.55) = 90.9 mV.
       A level 17% high adds 20 log10(1.17) = 1.36 dB, which takes 38.8 dB to
       40.2 dB, and reads 1.28% by the fit or 1.37% by a local square law.
     - serious
     - A level counts only where its confirming transient reads 1% HD3 or
       less. Above 1% the level is lowered and the transient run again before
       dr8_db is computed. This can take a third transient in a run, where
       the CI budget of section 3.5 allows two.
     - The level step of benches/measure.inc counts a level only where its
       own transient reads 1% or less. tests/dr.test holds it on decks with
       known HD3: a first level reading 1.37% is lowered and counted at
       0.863%, 1.005% at every level is never counted, and a search whose
       highest counted level reads 0.69% gives no figure (doc/dr.rst,
       section 2).

1.3 Sizing change
-----------------

wranel size fills in what the plan leaves open for the stage, the fluid
resistor, the bias line and the apex, and departs from it in three points:
the tracking followers run at the full tail current (the same ota cell as g1
and g2), the reference currents follow from the end diodes (55.5 nA and
37.4 nA at the baseline, not 40 nA each), and C_t is drawn as plates of its
own size. A fresh review, given only the plan and the change, hunted
faults with small ngspice runs on the kit's devices (about 8 CPU-minutes, tt and
27 C unless stated) and with hand calculations. The findings are listed
below. Rows marked open are named in the closing note of the issue that
built wranel size, and are not yet covered by a test that fails on them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The change built each resistor device as a string of series units
       (8 and 9), a W/L of 1/8 and 1/9. A run with ideal bias currents gave
       Rn = 1122 MOhm and Rp = 1419 MOhm at stage 1 against 18.2 MOhm, and
       the ladder would sum to about 41 GOhm. Series units alone cannot meet
       the plan either, since Sr of at most one unit and 0.25 nA per unit
       W/L give Rn of 116 MOhm or more.
     - serious
     - Sb and Sr are both parallel units of the unit device, so the ratio
       is a ratio of counts. This departs from the plan's "Sr as series
       units".
     - tests/netlist.test counts the parallel units of cres and holds cres
       in ngspice within 25% of the sizing's R at stage 1 and stage 16.
   * - S2
     - Sinks made as strings of three series units carried 1/2.68 of a unit,
       not 1/3, so the fluid-resistor bias ran 10% to 14% high. With the
       followers on T, R came out 16% (stage 1) and 17% (stage 16) under
       the sizing, and with the ota's g of 296.5 nS against 329 nS at stage 1
       R g fell to 2.28 and 2.48 against alpha = 3.
     - moderate
     - The cres bias is a copy of the tail (two parallel units on VB) through
       a pfet mirror of 15 units into outputs of 2, turned round by an nfet
       mirror of 2 to 2 for the pfet side, so every ratio is one of parallel
       units. The copy still sits at a drain near 1 V against the tail's
       0.45 V and carries 7% to 10% more than the tail unit.
     - Partly fixed. tests/netlist.test gives R 9.3% (stage 1) and 13.4%
       (stage 16) under the sizing (doc/sizing.rst, section 1.7). The
       agreement check puts the ota's gm 0.8% above the model at 2 nA and
       5.3% below it at 12 nA (doc/predict.rst).
   * - S3
     - At ss and -40 C the pfet bias gate GP of stage 1 sat at 0.055 V, and
       reached 0.1 V only near 0.05 nA per unit W/L. The 0.25 nA density
       limit does not keep the plan's 0.1 V from the rail there.
     - moderate
     - Open. A larger Sb,p or less pfet bias at the high-current stages,
       and a sizing refused at the crossings.
     - Not built yet: the slow and cold crossing, open as
       unbuilt:study:crossings.
   * - S4
     - T and the nfet bias gate lag the common mode at signal frequencies,
       because the bias gates carry the capacitance of many units and the
       followers' gm scales with the stage current. With 20 mV of common
       mode the resistance swung 6.9% at 8 kHz (stage 1) and 9.5% at 1 kHz
       (stage 16), against 0.2% slowly, and the resistor current showed
       2.2% to 2.9% HD2. The runs held no junction capacitance.
     - moderate
     - The nfet pair and its diode sit in a p-well on T inside deep n-well,
       so GN follows the common mode as GP does (section 1.4, T1 and T4).
     - The cres bench (benches/cres.sp) at tt, ss, ff and over 30 samples:
       the swing at f0 fell from 10.25% to 0.133% at stage 1 and from 9.87%
       to 0.115% at stage 16 at tt, 1.06% in the worst sample (doc/cres.rst,
       runs X and Y).
   * - S5
     - The line was sized at the kit's 2000 Ohm a square over the drawn
       width, 45 MOhm, but the kit's model takes an effective width of
       0.27 um for the drawn 0.35 um. ngspice gave 58 MOhm, a tilt of
       96.4 mV against 88 mV and 1.66 nA against 1.96 nA. The map span held
       (11.42 against 11.39 at tt, 11.52 and 11.28 at high and low
       resistors).
     - minor
     - wranel takes a unit's resistance from the kit model's effective width
       and heads (387.0 kOhm a unit of 150 squares), and sizes the line at
       46.44 MOhm in 8 units a segment.
     - tests/netlist.test holds one biasseg in ngspice within 1% of the
       sizing (-0.02%), and tests/size.test holds the unit against its hand
       calculation.
   * - S6
     - The change did not say which plate of C_t goes on AT.
     - minor
     - The top plate is on AT and the bottom plate on VSS, as for C1.
     - tests/netlist.test checks the C_t instances from AT to VSS.
   * - S7
     - The capacitor budget steps in whole units (every budget from 130.3 pF
       to 162.9 pF gives 4 units) and sets no floor for the dynamic range.
     - minor
     - The budget counts C2 = Q^2 C1 for any Q and refuses a C2 that is not
       whole units. C1 is settled against the dr row by measurement.
     - tests/size.test on C2 = Q^2 C1. Not built yet: the dr bench, open as
       unbuilt:bench:dr.
   * - S8
     - With one terminal driven at 20 mV the cres read 0.445% HD3 at stage 1
       and 0.92% at stage 16, so 1% falls near 21 mV at stage 16 against the
       plan's 23 mV to 25 mV. Strings of two units did not help.
     - minor
     - The cause is the kit's ohmic slope at low inversion, not the common
       mode: the HD3 is the same at f0 and at f0/10 and does not follow the
       repair. Not changed.
     - The cres bench prints the channel's HD3 at both stages: 0.84% at
       stage 16 and 0.52% at stage 1 before the repair, 0.69% and 0.45%
       after (doc/cres.rst, runs X and Y). The dynamic range at tap 8 is
       not built yet (unbuilt:bench:dr).

The review found sound, by simulation: the pfet mirror (6.84 nA against
its sink's 6.86 nA at tt), the nfet and pfet bias gates at tt and at ff,
85 C and 1.62 V (1.27 V to 1.37 V and 0.22 V to 0.35 V), T within 1.1 mV of
the middle of the resistor with two full-tail followers, the line current at
3.1% and 4.2% of the end diodes' currents, and C_t at 2.31 pF, where 2 pF
lowers the least peak step to 3.67% (3.28% over the plan's Q and alpha scan)
and 3 pF to 2.04% over the scan. Mismatch, layout parasitics, the apex cres
and the whole cascade's AC response were not checked.

1.4 Fluid resistor's common mode
--------------------------------

A fresh review of the cres as built and of the work order for its repair
ran small ngspice decks at tt and 27 C on the sign-off's continuous models.
Its findings and the test or run that now covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With 20 mV of common mode at stage 1 R swung 18.7% peak to peak at
       f0 and 2.16% at f0/10, because GN's diode pole lies near f0. The
       swing grows with frequency, so the first aim was out of reach.
     - serious
     - The aim is 3% at f0 for a one-terminal drive, and GN is bootstrapped
       in a p-well on T (doc/cres.rst, section 4).
     - The cres bench's swing figures at stage 1 and 16: 10.25% and 9.87%
       at f0 before the repair (a one-terminal drive, so 10 mV of common
       mode), 0.133% and 0.115% after, 1.06% in the worst of 30 samples
       (runs X and Y).
   * - T2
     - Over 30 samples R spread 2.63% (stage 1) and 3.10% (stage 16) sigma,
       against the 2% of the sizing study.
     - serious
     - The dominant devices are found and enlarged where they do not load
       GN, and the study is run at the measured sigma.
     - The cres bench over 300 samples (runs X and Y): sigma of R 2.14%
       at stage 1 and 2.46% at stage 16 as built, against 2.59% and 3.01%
       before the copy of the tail took twice its units (doc/cres.rst,
       section 6).
   * - T3
     - With ideal resistors in place of every cres, tap 8 still read 0.51%,
       0.76% and 1.01% HD2 at 60, 90 and 120 mV in.
     - serious
     - The tap 8 aim is 1.5% HD2 at 90 mV, and the sections' share is
       measured.
     - tests/studies/tap8_harmonics.tcl: 0.509%, 0.763% and 1.016% with
       ideal resistors; 0.943%, 1.075% and 1.319% with the repaired cres,
       against 4.40%, 6.31% and 8.30% before (doc/cres.rst, section 7).
   * - T4
     - GP follows T within 1.1%, and the whole first-order swing is GN
       lagging T. A follower from T with a level shift gives 10.6% even at
       DC, and a buffer between the diode and the resistor gates 15.4%.
     - serious
     - Any driver of GN keeps the diode inside its loop; the bootstrap needs
       none.
     - The cres bench (runs X and Y) and the estimate of
       predict::cres_swing, which tests/cres.test holds within 35% of the
       bench with the nfets on T and on the substrate.
   * - T5
     - Driven as plus and minus 10 mV with no common mode the cres showed
       0.0003% HD2, and read off one terminal's current the swing carries
       capacitive current of 0.7 of the channel current.
     - moderate
     - The bench drives one terminal and takes the channel current from
       runs at both drive signs and both probe signs.
     - tests/channel.test runs the bench on a behavioural resistor with
       1 pF on each terminal, with known swing, HD2 and HD3.

1.5 Extracted cascade and CI time
---------------------------------

A fresh review of the plan's change to the extraction of the composite
cells and the operating-point aids ran single-thread cases on the
cascade16 schematic of commit 5412700. Its findings and the test or run
that covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - R1
     - Two transients and a .noise in each of 33 runs came to 41
       CPU-minutes on the schematic and about 111 extracted, over the CI
       budget.
     - serious
     - wranel predicts the 1% level so that most runs take one transient,
       which runs the cycles that tap 8 needs to settle.
     - The dr bench runs 6 periods a transient at 64 points a period
       (doc/dr.rst, section 2), from wranel's first level (section 4).
       doc/ci_budget.rst gives its time.
   * - R2
     - With VB_9 floating, tap 9's maximum lies at the edge of the sweep,
       the ac bench prints no peak step, and the fault voids its run.
     - serious
     - The edge point stands as the peak, unrefined.
     - Not built yet: the peak step and bias_tap_open_peaks, open as
       unbuilt:fault:bias_tap_open_peaks.
   * - R3
     - KLU stops every .noise run.
     - serious
     - A bench with .noise sets the sparse solver first.
     - The dr and noise benches at every corner they run (doc/dr.rst,
       section 1); tests/noise.test fails the noise bench with KLU left on.
   * - R4
     - A false operating point of a late stage or of B, E and T moves the
       supply current by under 1%.
     - serious
     - A test holds the aided and the unaided solutions within 2 mV.
     - Not built yet, with the extracted cascade16. The aids gave a false
       point at the slow and cold crossing (doc/dr.rst, section 6).
   * - R5
     - The mux path's wiring and contact resistance reached no simulation.
     - moderate
     - mux16 keeps R and C.
     - Not built yet: unbuilt:cell:mux16 and unbuilt:bench:mux.

1.6 C1 of 2 pF and the halved floors
------------------------------------

A fresh review of the plan's change to the operating point and the
capacitor budget ran the cascade16 schematic sized at C1 = 2 pF against
4 pF. Its findings and the test or run that covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - P1
     - GP of stage 1 sat near 50 mV at ss, high R and C, -40 C, and DOWN of
       stage 16 fell to 100.5 mV at the fast and hot crossing.
     - serious
     - The floors stand only with the bias gates checked at both
       crossings; GP is mended or listed.
     - tests/crossings.test: GP of stage 1 at 51.4 mV is a listed miss,
       DOWN of stage 16 holds by 0.5 mV. A pfet density of its own raised
       GP to 110 mV and cost 2 dB of dr8_db and 50 deg of phase, so it was
       not kept (doc/dr.rst, section 6, run AM).
   * - P2
     - wranel's Req read +24.6% at 0.2 nA at tt.
     - serious
     - The agreement check also runs at the least fluid bias against
       12 nA in both orders.
     - The agreement check: +24.52% at 0.2095 nA, margin 0.48 points
       (run AN).
   * - P3
     - The 2 pF figure of 50.2 dB rested on two transients under 1%.
     - moderate
     - The dr bench brackets 1% at every corner.
     - The dr bench at tt, ss and ff and over 30 samples (run AK), and the
       five-level sweep of doc/dr.rst, section 7, which puts 1% at
       254.0 mV and 50.20 dB at tt.
   * - P4
     - The floors, not the 46 dB rule, set the least C1.
     - moderate
     - 4 pF and 2 pF are the two choices, and 2 pF is taken on its
       measured margin.
     - doc/dr.rst, section 5: 49.09 dB in the worst sample at 2 pF.

1.7 Characterised models in wranel
----------------------------------

A fresh review was given the plan and a change to its section 5. The change
replaces the formula models of ``wranel size`` and ``wranel predict`` by
admittances characterised in ngspice on the ota and the fluid resistor with
its followers, and counts the section's extracted wiring capacitance. The
review ran single-thread ngspice at tt on copies of the netlists of the new
sizing. It found the model within 0.70% of every peak of the cascade16
schematic, and the section's lumped wiring within 0.12% of the extracted
section's resonance. Its findings and what now covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The planted UT-for-UT/kappa patch read +25.77% against the 25% bar,
       because the characterised gm is within 0.1% of ngspice. A fit with
       kappa 0.61% higher, which the fit check accepts, would lose it.
     - moderate
     - The agreement check holds every row to 5%.
     - tests/agreement.test at 5.01% on both sides; the check prints the
       patched margin, -20.8 points.
   * - C2
     - A formula bug committed with a regenerated characterisation would
       cancel, since the file records the formula that the model scales by.
     - moderate
     - The recorded formulas are checked against the equations written out
       in the test.
     - tests/characterise.test, characterise-formula-tt, -ss and -ff.
   * - C3
     - At C1 = 4 pF the agreement check's 12 nA of fluid bias needs a tail
       of 186 nA, outside the characterised 1 nA to 100 nA.
     - moderate
     - The characterisation runs to 316 nA. A current outside it is
       refused with one line.
     - tests/ladder.test and tests/predict.test on currents 1% past each
       end.
   * - C4
     - The extracted view counts the section's wiring only. The drawn cres
       adds 281.5 fF from T to VSS and 21.4 fF from P to N, which moved the
       peaks a further 0.6% to 2.4% below the map in a lumped run, and no
       run in CI simulates the view that the sizing aims at.
     - moderate
     - Open. The cascade16 schematic with the extracted section lands
       within 0.56% of the map (doc/sizing.rst, section 1.8). The cres's
       wiring sits inside the characterised 2-port and needs a
       characterisation of the extracted cres; the extracted cascade
       comes with its layout.
     - tests/landing.test prints the schematic against the map, a listed
       miss at 5.26%.
   * - C5
     - The model's ss and ff are the library's process corners with
       nominal passives. Sign-off's ss has high resistors and capacitors
       and its ff low ones, which move tap 1 by -10.6% and +12.4%.
     - minor
     - ``--corner`` is the device corner; doc/predict.rst says so.
     - None; the shift of the map at sign-off's corners is a figure of
       the ac bench.
   * - C6
     - The realised R g runs from 2.345 (stage 1) to 2.426 (stage 16),
       under 0.8 times the baseline's alpha of 3 for stages 1 to 8.
     - minor
     - Open. The unit counts keep their formulas, so the ac rows met at
       this R g on the schematic stand; the stage table now prints it.
     - The ac bench at tt, ss and ff and over 30 samples.
