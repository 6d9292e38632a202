Bolt-Pass design review
=======================

The plan was reviewed before any circuit was designed, and a second reading
of the plan and the specification added three cases later. Every finding is
listed below with the fix that the project carries and the test or run that
covers it. A finding whose cover belongs to a later stage of the work says
so, and its part stands in the pending list that sign-off prints.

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
       ``trim`` and ``kick`` run at typical, slow_cold and fast_hot in CI.
       The typical-process -20 C crossing outside CI belongs to the corner
       work and is pending.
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
     - ``wake`` prints the hold width. The wake run at slow transistors
       with fast passives belongs to the corner work and is pending.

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
       190 to 292 ns at the four corners (design notes, chapter 8).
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
