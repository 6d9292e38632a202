Bolt-Pass design review
=======================

The plan was reviewed before any circuit was designed, and a second reading
of the plan and the specification added three cases later. The first cut,
revision 2 of the plan, the corners build and revision 3 were each reviewed
in turn. Every finding is listed below with the fix that the project
carries and the test or run that covers it. A finding whose cover is not
built yet says so, and says whether its part stands in the pending list
that sign-off prints.

1. Findings of the first review
-------------------------------

The table gives each finding of the first review in the project's own
words.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With temperature-flat bias the gyrator's negative series resistance
       grows as 1/T squared, so resonator 1 oscillated cold and fell to Q 2
       hot.
     - blocker
     - Constant-gm core on rppd, the material of R_L, Rf and the
       degeneration. The cross-coupled pair has its own PMOS sources.
     - Bench ``section`` prints centre and Q of resonator 1 at all 16 codes.
       ``trim`` and ``kick`` run at the four corners in CI. Own row
       ``centre_tempco`` holds the centre at -20, 27 and 85 C at the typical
       process.
   * - DR-2
     - M2's current as the difference of a folded source and a 0.6 mA pair
       current moved by 19% for a 5% mirror skew.
     - blocker
     - M2 has its own sink. Every source and sink at X is a whole number of
       units, and the PMOS unit's gate comes from a replica loop that holds
       its drain at a copy of the tank node. The first cut still shows M2's
       current off by more than 20% under mismatch, so the common-mode loop
       that the plan names as the fallback is needed and is pending.
     - ``trim`` and ``kick`` print M2's current per section.
       ``stability_mismatch`` runs 8 samples.
   * - DR-3
     - Z recharged through rhigh times a capacitance multiplied by the loop
       gain, so wake-up took 400 to 770 ns.
     - blocker
     - Hold switches tie every rhigh-biased gate to its bias line while the
       hold signal is high. R_L sits behind a PMOS header, and the core
       starts at the enable edge.
     - ``wake`` prints the hold width and the time for Z to settle within
       2 mV.
   * - DR-4
     - Ring-up of two sections at Q 25 took 77 ns, not 16 ns.
     - major
     - Loaded Q held below 20 at the best code.
     - ``wake``.
   * - DR-5
     - A late window of periods 20 to 24 failed a stable filter of Q 25.
     - major
     - Late window moved to periods 60 to 64.
     - Tests of the kick measurement on two-section responses of Q 25
       (below 0.5), Q 20 (below 0.05) and Q -50 (above 1).
   * - DR-6
     - A common-mode input kick reaches no output without mismatch, and a
       dead stage simply decays.
     - major
     - Differential kick judged on the outputs, supply step on the common
       mode of X1 and X2, an early-response floor of 100 uV and a DC window
       on the tank nodes. The supply step leaves the common mode at a new
       level, so its late deviation is taken about the mean of the late
       window.
     - ``kick`` and the kick measurement's tests, including a step that
       settles and one that grows. The planted fault neg_gm_pair_wide types
       neg_gm's cross-coupled pair at twice its width, and the stability
       row must fail on it. On a copy with the fault applied, the kick
       bench at typical reads 1.209 against 0.0022 on the design
       (schematic, ``signoff sim signoff/boltpass.toml kick --corner
       typical --samples 0``).
   * - DR-7
     - Equal Rf steps give shrinking frequency steps and too little range.
     - major
     - Thermometer decoder and fifteen rppd segments sized from simulation
       for equal 3.2% steps.
     - ``trim`` prints every step and the best code. Own row ``trim_gap``
       holds the widest step to 4%.
   * - DR-8
     - Ladder switches and segments add 10 to 15 fF a node and shift the
       centre by up to 14%.
     - major
     - Segment lengths taken from the whole filter with the ladder drawn in
       full, switch resistance included.
     - ``trim``. The model's ladder admittances belong to the model work and
       are pending.
   * - DR-9
     - At 10 mV input X2 swung 93 mV and the wake rows timed a limiter.
     - major
     - The coupling stage was to be degenerated to unity gain. In the first
       cut this cost too much noise, because resonator 2 then dominates it,
       and the transient gain still differs from the AC gain by more than
       1 dB.
     - ``wake`` prints the X2 swing and the gain difference. Own row
       ``wake_linear`` holds the difference to 1 dB and is pending.
   * - DR-10
     - The input pair's tail sinks were missing from the noise table.
     - minor
     - Counted.
     - ``trim`` prints the five largest noise contributors and the kit
       resistors' thermal noise.

2. Cases of the second reading
------------------------------

The three cases below were found later by reading the plan against the
specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The centre row judges only the best code, so a 6% step between two
       codes that no corner lands on would pass while a part between them
       missed 2%. A signed error would also pass a max-only limit.
     - major
     - The centre error is printed as an absolute value, and the widest
       adjacent step is a row of its own.
     - Own row ``trim_gap``: the widest step at most 4%, so half of it
       stays within the 2% limit.
   * - R2-2
     - After a short off time an RC one-shot gives a short pulse or none.
     - major
     - The hold signal is high whenever en is low, and both timing
       capacitors are emptied by switches within a few ns of en falling.
     - ``wake`` re-enables after 150 ns off and prints the second hold
       width and wake time. Own row ``wake_short`` holds the second wake
       time to 400 ns.
   * - R2-3
     - The hold delay ran from the enable edge while the core might still
       be starting, so fast passives with slow transistors released the
       gates early.
     - major
     - The hold delay starts only when a detector sees vbn at its operating
       level.
     - ``wake`` prints the hold width at every corner, slow_fast_rc (slow
       transistors with fast passives) included.

3. Findings on the first cut
----------------------------

The first cut met every binding row at typical and was then measured over
temperature, the corners and mismatch. The table gives each finding, the
change that the project carries for it and the bench or row that covers it.
The figures that these rows reach are in the results of the README, and a
row that is still missed stands in signoff/pending with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC-1
     - The centre at code 8, typical process, moved by about +1700 ppm/K,
       so the corners sat at -24% and +32%, beyond the tuning range.
     - blocker
     - The term was M2's current, set as the difference of the tank node's
       sinks, the pairs and the folded sources, which grew from 32 to
       78 uA between -20 and 85 C. A common-mode loop per section now sets
       M2's current from a copy of M2, and M2 and its copies are 0.5 um
       long.
     - Own row ``centre_tempco`` (centre bench at -20, 27 and 85 C, typical
       process). ``section`` prints gm1, gm2, G_Y and its parts, the
       device parts of C_Y and C_Z, Rf, the ladder's capacitance and C_X
       per code. ``code_margin`` at every corner.
   * - FC-2
     - Over 30 mismatch samples at code 8 the peak gain ran from -4 to
       +42 dB and the centre's sigma/mean was 6.6%.
     - blocker
     - M2's current is held by the common-mode loop against a copy of M2.
       neg_gm's share of the loss is bounded by the enhancement factor F.
     - Own rows ``centre_mismatch``, ``gain_mismatch`` and
       ``rejection_mismatch`` over 30 samples, each trimmed to its own best
       code. ``stability_mismatch``, ``centre_sigma``, and the section's own
       rows on F and on M2's current under mismatch.
   * - FC-3
     - Loaded Q collapsed to 3.5 to 4.7 at fast_hot, with rejection
       25.2 dB and noise 22.9 nV/rtHz there, because M2's current was
       104 uA.
     - blocker
     - As FC-2.
     - ``trim`` at every corner, ``section`` Q and F at every code and
       corner.
   * - FC-4
     - The wake took 820 to 850 ns at both extreme corners, because Z and
       X re-settled through rhigh after the hold.
     - blocker
     - During the hold a small amplifier in each active inductor drives Z
       onto vz through a PMOS switch and senses Z itself, so Z is released
       within 1 to 19 mV of its final level at every corner, and the
       common-mode loops run through the hold, so they hold X's plate of Cc
       within 0.4 to 16 mV. Two attempts at a separate hold of the ladder
       end of Cc made the wake worse and were not kept. The wake now takes
       190 to 292 ns at the four corners (design notes, notes 41 to 43).
     - ``wake`` and own row ``wake_short`` at every corner, printing Z's
       and X's error at the fall of the hold.
   * - FC-5
     - The wake bench timed a final that was still drifting by 0.6 dB.
     - major
     - The bench takes the settled operating point as the reference and
       prints the envelope's spread over its last 500 ns. The drift came
       from vz sagging by about 14 mV during the hold, with X unheld, so Z
       settled through rhigh with Cc multiplied by X's gain (about 1.35 us
       at typical). With Z held by its amplifier the drift is 0.003 to
       0.053 dB at the four corners.
     - Own row ``wake_drift`` at every corner.
   * - FC-6
     - A code step from 8 to 0 while enabled started a 307 MHz oscillation
       that the kick bench never found.
     - blocker
     - The enhancement factor F is held to 3. The codestep bench wakes the
       filter before each step, because the same step from the enabled
       operating point decays.
     - Own row ``codestep`` at every corner.
   * - FC-7
     - Gain 19.4 dB against a budget of 12 dB, X2 at 99 mV per side for
       10 mV in, and the transient gain 2.7 to 9.6 dB away from the AC gain.
     - major
     - The input pair, which sat in triode, is saturated on its own gate
       replica, and half of the coupling stage's fingers carry DC only. A
       swing of 30 mV per side at X2 costs more noise than the limit allows
       with today's resonator 2 (see the pending list).
     - ``wake`` prints the X1 and X2 swings. Own row ``wake_linear`` at
       every corner.
   * - FC-8
     - The bias was one generated schematic of label stubs, and every leaf
       was drawn without wires. The bias drew 235 uA.
     - major
     - The bias is three hand-drawn leaves (bias_core, bias_lines,
       wake_hold), and every leaf is drawn with wires. The bias draws
       184.6 uA at typical.
     - Reading the schematics. ``power``.
   * - FC-9
     - Power-down current 2.91 uA against 3 uA.
     - minor
     - The pd bench names the largest leaking branches. M2 and its sink in
       each active inductor leaked because Y rested near vdd while
       disabled, so Y is now pulled to vss with enb. The Z hold amplifiers
       are held off while disabled by a local enable. The current is
       1.892 uA, above the plan's 1.5 uA budget (see the pending list).
     - ``pd`` at fast_hot.

4. Findings on revision 2 of the plan
-------------------------------------

Revision 2 of the plan was read once more before it was built. The table
gives each finding with the change and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - Holding X on a replica level leaves M2's current on Y - X, and Y
       carries M1's error.
     - blocker
     - Two copies of M2 sense Y - X themselves and set neg_gm's folded
       sources, and a second loop holds Y's common mode on a replica
       through M1's PMOS sources.
     - ``section`` prints M2's current per side and its mean, with own rows
       at every corner and over 30 samples. ``cmloop`` prints both loops'
       unity-gain frequency and phase margin.
   * - RV-2
     - Switches under a tenth of each segment hang about 0.6 pF on each
       ladder.
     - major
     - The switches are kept, and the ladder was redrawn with the whole
       filter in place, so their capacitance is part of every step.
     - ``centre_tempco``, ``trim_gap``. The section bench prints Rf, the
       ladder's node capacitance and C_X per code from node admittances.
   * - RV-3
     - With the fourth corner the untrimmed span is about -19% to +27%.
     - major
     - C_Y and the tank cap were made smaller and M1 wider, so the centre
       follows Rf further, and the ladder was redrawn for steps near 3.8%.
       Every corner is trimmed, and the best code must lie one code from
       either end.
     - ``trim`` at four corners, ``trim_gap``, ``code_margin``.
   * - RV-4
     - Slow transistors with fast passives are the headroom corner.
     - major
     - The configuration carries the fourth corner slow_fast_rc, where
       every row runs.
     - Every row at slow_fast_rc.
   * - RV-5
     - A code step at zero input disturbs only the common mode.
     - major
     - Each step is followed 5 ns later by a 20 mV differential kick.
     - ``codestep``.
   * - RV-6
     - The wake budget had no line for the loops, and F bounds only
       neg_gm's share of Q's spread.
     - minor
     - The loops run through the hold and settle within it, and the
       section bench prints Q's spread over 30 samples at the highest-Q
       code.
     - ``wake`` at every corner, ``cmloop``, ``section`` over samples.

5. Findings on the corners build
--------------------------------

Revision 2 was built over the four corners, the crossings and 30 mismatch
samples, and one section was drawn. The build was then measured on a
clean-clone CI run, its netlists and notes, and transients outside CI at
the four corners, and the findings changed the plan to revision 3 (Bolt-Pass
architecture). The table gives each finding with the fix that the plan
carries and its cover. Most covers belong to revision 3, which is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-1
     - The filter is fourth-order in name only. Resonator 1's loaded Q is
       1.36 to 2.03 at every corner, and resonator 2 carries the
       selectivity on a near-cancellation, so the filter's Q is about 4 to
       5 at the slow and typical corners and 27.3 at fast_hot. Gain runs
       from 5.79 to 35.67 dB, rejection misses at three corners and noise
       at two.
     - blocker
     - Revision 3 bounds the gyrator's own Q and takes Q from an r held at
       0.65 to 0.8 by a neg_gm tail mirrored at M2's density and switched
       with the code. The two sections are loaded equally, and every stage
       under X stays in saturation (Bolt-Pass architecture, section 2).
     - ``section`` is to print s, A1, eta, Q0, r and Q of both sections at
       every code and corner, with own Q and r rows for each section. These
       are not built yet. ``trim`` runs at the four corners, and its gain,
       rejection and noise rows stand in the pending list.
   * - CR-2
     - The section alone on its schematic reads a Q of 894 at typical
       against the row's 80. 5 fF from Z to Y takes it to 19, and a 4.0u
       against a 4.1u neg_gm pair takes fast_hot's Q from 52 to 1174 (r
       near 0.998 and 0.975).
     - blocker
     - As CR-1, with r at most 0.85 at every code, corner and sample.
     - ``section_alone_q`` runs on the extracted section at every corner
       and stands in the pending list at the slow corners. The own r rows
       are not built yet.
   * - CR-3
     - The drawn section hangs about 132 fF on each of X, Y, Z and the Rf
       node, so it resonates 15 % low (387.4 against 457.1 MHz at typical).
       Its stacked rows join through channels and full-height spines, and
       the schematic carries wire estimates on X1 and X2 alone.
     - major
     - Each side's X and Y devices stand in one tile beside the axis, with
       the holds and loops outside. Each node carries at most 20 fF and
       each coupling 1 fF, the schematic's wire estimates come from the
       extraction, and the layout script reads its sizes from the netlist
       (Bolt-Pass architecture, section 8).
     - Own rows on the extracted netlist's node and coupling capacitances.
       Not built yet. The drawn section stands in the pending list as
       ``section_extracted``.
   * - CR-4
     - The filter's rows never simulate the drawn section, because its
       layout key is left empty. With the key set, each row's
       ROW/schematic item simulates the extracted section with the other
       leaves' schematics. As drawn, trim then reads 10.24 and 16.09 dB of
       gain and 26.58 and 26.75 dB of rejection at typical and fast_hot.
     - major
     - The key is set, each row's main item stands pending for the
       undrawn leaves, and the ROW/schematic items judge.
     - Every row's ROW/schematic item in CI. Not done yet. The key is
       still empty, and ``section_extracted`` stands in the pending list.
   * - CR-5
     - The extracted filter's operating point fails at slow_cold unless
       every node gets a shunt. The nodes that the sign-off ties to ground
       through 1e15 ohm are resistor terminal stubs, not the resistor
       bodies that the design notes once blamed. The schematic also lost
       its operating point at slow_cold and 1.32 V, and the cause was not
       found.
     - major
     - The cause is to be found. Where it is the sign-off's tie, the
       smallest simulator option stands in under a 'tool:' row. The
       common-mode loops' start-up is shown at every corner.
     - ``trim`` at slow_cold on the extracted section, and ``startup``.
       Not built yet. The cause is still open (design notes, note 70), and
       ``startup`` times the bias lines, not the loops.
   * - CR-6
     - The neg_gm pair has no tail. Its current is set by its gate voltage
       from a replica of another finger width at a drain level of 0.63 V,
       while X sits at 0.19 to 0.46 V, so G_neg follows the corner and X's
       level instead of gm2.
     - major
     - A tail sink mirrored from the core at M2's density and length, in
       units switched by the thermometer lines, with the unused units in a
       dummy (Bolt-Pass architecture, section 2, items 1 and 2).
     - ``section`` is to print r and the pair's current at every corner.
       Not built yet.
   * - CR-7
     - With a 10 mV centre tone present, a code step towards code 0 throws
       the differential output to about -0.38 V and then +0.48 V within
       20 ns, and leaves an offset above 10 mV for 52 to 288 ns at all
       four corners. ``codestep`` steps at zero input, where the symmetric
       netlist sees no differential disturbance. Resonator 2, near r = 0.97
       at fast_hot, has no kick row under mismatch there.
     - major
     - Code steps run with a centre tone present and are judged on the
       differential excursion and its recovery. The ladder switches'
       charge is kept off the high-impedance nodes. A kick follows a wake
       at the highest-Q codes at fast_hot over mismatch samples
       (Bolt-Pass architecture, section 7).
     - Own rows from those runs at every corner. Not built yet.
   * - CR-8
     - The project's own script for LU.b and the wide-metal spaces also
       checks that the sign-off's netlist defines the cell, which audits
       the tool, and a layer absent from the GDS reads 0 instead of
       failing.
     - minor
     - The netlist check goes, and a missing layer fails.
     - A test case with a layer missing. Not built yet.
   * - CR-9
     - The design notes were a 5,732-line log in 16 chapters, with tables
       of scratch runs that were never committed and notes that restarted
       their numbers in each chapter. Pending lines reach 621 characters,
       device sizes are typed in the schematic, the layout script and the
       notes, codestep.sp pastes one block seven times, and cmloop.sp
       carries its own copy of the resonator, which drifted once.
     - minor
     - Short numbered failure notes (symptom, cause, fix and the run), one
       short line a pending item, sizes read from the netlist, and loops
       in decks.
     - Reading. The design notes are now numbered failure notes. The
       pending lines, the sizes and the two decks are not changed yet.
   * - CR-10
     - At fast_hot over 8 mismatch samples the filter self-oscillates at
       zero input. After a wake, samples 1, 4 and 8 ring at 377 to 397 MHz
       at code 0 with 97 to 262 mV peak to peak at the IF output, and
       sample 8 also at code 1, fast_hot's trimmed code. The kick bench
       over the same samples reads 1.001, but ``stability_mismatch`` ran
       at typical only.
     - blocker
     - As CR-1 and CR-2, with r at most 0.85 at every code, corner and
       sample. ``stability_mismatch`` now runs at typical and fast_hot.
     - ``stability_mismatch`` at typical and fast_hot over 8 samples,
       which stands in the pending list at fast_hot (design notes, note
       55). The own row that kicks after a wake at the highest-Q codes at
       fast_hot over mismatch samples is not built yet.
   * - CR-11
     - On a fresh clone with an empty HOME, both of the commands of
       Bolt-Pass, section 2, failed within a second, because the decoder's
       SPICE conversion ran the venv's Python before the venv existed. CI
       passed only because .ci/run built the venv first. With the venv
       built, ``make filter`` ran trim with its 30 samples and crossings
       and stopped on a missed row before the wake bench ran.
     - major
     - Fixed. mk/logic.mk makes the conversion wait for the venv, and
       .ci/run calls the two commands as written, with nothing before
       them. The main job runs trim and wake once at typical without
       samples, prints their figures whatever the rows say, and fails only
       when a bench prints no figures.
     - .ci/run on a clean clone, and ``make filter`` on a fresh clone
       (design notes, note 76).

6. Review of revision 3
-----------------------

Revision 3's first draft asked for a Q0 of at least 2.5 with r from 0.4 to
0.7. It was worked through the section's equations and the measured
revision 2, with no simulation, and the plan carries each fix below. No
cover is built yet except where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - From the section's L, R_s and w0, Q0 is at most half of
       sqrt(A1 F_Rf (1 + u) / eta). With A1 = gm1 / G_Y near 7.7, Q0
       cannot pass about 1.3 to 1.9, which matches the measured 0.75 to
       1.7. A Q0 of 2.5 needs A1 near 21, which Y's 0.18 V of headroom at
       the fourth corner forbids.
     - blocker
     - Q0 is planned near 1.3 to 1.6, and Q comes from r near 0.7 to 0.8,
       held by tracking.
     - The model bench prints A1, s, eta, u, F_Rf, Q0 and its bound for
       both sections at every code and corner. It finds that the plan's
       own L, w0 and loss give G_L = gm2 s^2 / (A1 F_Rf), without
       (1 + u), so it defines F_Rf from the measured loss, under which the
       plan's expression holds. At typical that F_Rf is negative at every
       code (Rf over-cancels the inductor's loss), so the bound does not
       apply and G_X carries the loss. The section bench's rows are not
       built yet.
   * - RR-2
     - G_L lacked the factor 1 / (1 + u). At the best code s^2 / (1 + u)
       follows the passives' RC error, so G_L / gm2 swings by about five
       times from slow_cold to fast_hot. With G_neg / gm2 fixed, r went
       from 0.44 at slow_cold to 0.71 at fast_hot in the draft's case, and
       to 0.27 at slow_cold, code 15.
     - major
     - neg_gm's tail is split into units switched by the thermometer
       lines, with the unused units in a dummy, so r at the best code
       stays within 0.65 to 0.8 and the supply current does not depend on
       the code.
     - Own r rows at the best code at every corner. Not built yet.
   * - RR-3
     - M2 carries the whole inductor current, so it leaves class A at
       v_A = I_M2 / (w0 C_X). The draft's C_X gave at most 20.5 mV against
       a swing budget of 30 mV per side, and the 100 mV kick lands far
       beyond it.
     - major
     - v_A is at least twice the tank's peak swing at every corner.
     - ``section`` is to print v_A, which is not built yet. ``wake``
       prints the X2 swing.
   * - RR-4
     - M1's drain noise reaches X scaled by gm2 / G_Y, so resonator 1's
       input-referred share grows with the inductor's own Q. At the
       draft's split M1 alone gave 12.7 nV/rtHz, and 17 with its PMOS
       source, against 12 for the whole filter.
     - blocker
     - Noise is budgeted per corner from that expression in the model,
       and Q0 is not raised through the inductor's own Q.
     - ``trim``'s .noise with its largest contributors, and the model's
       noise. The model is not built yet and stands in the pending list.
   * - RR-5
     - Gain follows Q1 Q2 times the square of the untrimmed frequency
       error, about 7 dB from the passives alone between slow_cold and the
       fourth corner, against a window of about 6.3 dB from the 6 dB floor
       to 30 mV per side.
     - major
     - Gain is budgeted per corner, and the input pair's degeneration may
       be switched by the thermometer lines.
     - ``trim``'s gain and ``wake``'s X2 swing at every corner. The gain
       row stands in the pending list at slow_cold.
