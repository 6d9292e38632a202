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
       settles and one that grows. The planted fault that raises neg_gm
       belongs to the fault work and is pending.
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
