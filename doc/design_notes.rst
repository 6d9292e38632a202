Bolt-Pass design notes
======================

Bolt-Pass is a tunable fourth-order bandpass preselect filter at 403.5 MHz on
IHP SG13G2, built from two resonator sections whose inductors are
Q-enhanced active inductors, with a bias and wake block and a 4-bit decoder
that switches the feedback resistor ladders. Each design failure met while
it was built is kept below as one numbered note with its symptom, its cause,
its fix and the run that showed it. Figures come from the schematic unless
a note says extracted layout or model. A scratch run is an ngspice deck on
the kit corner libraries and header that ``signoff sim`` writes, changed as
the note says, and no scratch deck is committed. Results are given in
Bolt-Pass, section 1, and every open row stands in the pending list that
sign-off prints.

1. Bias
-------

1.  **Bias currents followed the supply.** The core moved by -7.0 and
    +6.5 % from 1.08 to 1.32 V at typical (scratch startup deck), because
    the drains of its mirror devices followed vdd. Cascodes MNC2, MPC1 and
    MCBC hold them (-1.7 and +1.5 %), but line mirrors' drains sit on their
    lines, which still move by 2 to 12 %. Shown by ``signoff sim
    signoff/boltpass.toml startup --corner typical --at vdd=1.08,1.2,1.32``.

2.  **Cascode gates out of range.** vcasn at 0.56 V left MN2 in triode, a
    PMOS diode pulled vcasp to 0.06 V, vcasp on MPCN made vcasn follow the
    supply by 37 mV, and vcasn at 0.81 V collapsed the cascode at fast_hot
    and 1.08 V. vcasp comes from the follower MNF, MPCN hangs on vpc with
    MSTC to lift vcasn at start, and MNCN is 0.45 um long. Shown by scratch
    startup decks at typical and the startup bench at fast_hot.

3.  **Cascode follower leaked while disabled.** With en low vpc sits at vdd,
    so MNF stayed on and leaked 11 nA through the off sink MNCP at
    fast_hot. MENC, an ena switch under MNCP, stacks a second off device.
    Shown by ``signoff sim signoff/boltpass.toml pd --corner fast_hot``.

4.  **Unlabelled wire split a net.** The label vcn on MNCP's gate made a net
    of its own, because the core's vcn wire carried no label, and the
    netlist showed MNCP's gate on a stray net. A vcn label on the core's
    wire joined them. Shown by the bias_core netlist from xschem.

5.  **Half-finger replicas sat high.** Replicas of vz, vgi and vgb at half a
    finger and half the current sat 9 to 11 mV high, because the narrower
    device runs at a higher effective density. vz sets M1's current, so
    its replica is a whole M1 finger again, and the source resistors of the
    other two were shortened until both lines sat on their levels. Shown
    by the startup bench at typical.

6.  **Smaller vbp replica moved vbp.** Halving the vg branch of the vbp
    replica moved vbp by -2.5 mV (about 2 % in every PMOS source), and a
    half-unit replica moved it by +21 mV and stretched its settling to
    188 ns, because MRS and MCL then weigh twice as much. Both were taken
    back. Shown by the startup bench at typical.

7.  **Hold and dummy phases skewed.** osb led os by 126 ps at typical and
    194 ps at slow_cold, because os passed one more inverter, so the
    dummies switched before their switches. An always-on pass gate in the
    osb path now matches that inverter, and the skew stays under 40 ps at
    the four corners. Shown by the startup bench at typical and slow_cold.

2. Active inductor and section
------------------------------

8.  **Inductor Q below one.** With 100 fF at Y and no capacitor at Z the
    section's Q was about 1, and twelve times Rf moved the centre by only
    7 %, because the inductor's own Q (omega C_Y / G_Y) was 0.7 and the
    term Rf G_Y C_Z / C_Y is small while C_Z is only M1's gate. A 120 fF
    cap_cmim at Z makes Rf tune, and C_Y is kept near 40 fF. Shown by a
    scratch AC run of the leaves with an ideal bias stand-in at typical.

9.  **M2 carried the difference of its neighbours.** M2's current was the
    sinks at X less the pairs and the folded sources, so every error among
    them landed in M2. It ran from 32 to 104 uA over the corners and 45 to
    90 uA over mismatch, and moved the centre at code 8 by +1770 ppm/K. A
    common-mode loop per section now sets it from copies of M2. Shown by
    the first cut's whole sign-off run and scratch centre runs at typical.

10. **Pair current pushed into M2.** Widening the cross-coupled pair raised
    its gm but hardly Q, because its gate replica set a current that its
    PMOS sources did not supply, and M2 took up the difference with a
    larger gm2. The pair and its PMOS sources are sized together, with a
    half PMOS unit for a finer step. Shown by the trim bench at typical.

11. **Loaded Q against the code.** The filter's Q ran from 664 at code 0 to
    6 at code 15 while M1's PMOS source carried most of M1's current,
    because that source's drain is most of C_Y and the enhancement grows
    with omega C_Y / G_Y. R_L now carries about 40 % of M1's current, which
    gave 20 to 4.5. Shown by the trim bench at typical.

12. **Loop amplifier out of its range.** The M2 loop first compared X with
    xr on a PMOS pair, whose output could not rise above about 0.7 V with X
    near 0.27 V, so the loop stalled 20 to 30 mV off. The copies of M2 now
    sense Y - X, which is M2's own Vgs, and drive vpx themselves. Shown by
    a scratch run at typical.

13. **Short copies of M2.** A copy at 0.13 um carried 34 % less than M2's
    density, because its drain sits 0.5 V below M2's. M2 and its copies
    are 0.5 um long. Shown by a scratch run at typical.

14. **Loop bandwidth and current over the corners.** The M2 loop reached
    8.1 MHz at slow_cold and the loops drew 76.8 uA at fast_hot, because
    their bias units grow 3 to 1 between them. Smaller replica, source and
    tail units and no C1 put both loops at 11 to 29 MHz and 48.4 uA at
    most. Shown by ``signoff sim signoff/boltpass.toml cmloop --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``.

15. **Narrow replica diode moved the operating point.** A 1u replica diode
    put Y 32 to 47 mV and X 25 to 37 mV high through its narrow-channel
    threshold, and fast_hot oscillated (kick 0.963 at code 0, run
    sim-tk3). A 1.6u diode with 4.5u copies holds X within 4 mV. Shown by
    ``signoff sim signoff/boltpass.toml trim kick --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``.

16. **M2's current under mismatch.** section_m2_mismatch read +10.87 % at
    sample 6. The copies' threshold gives 3.3 %, M2's 1.6 % and the copies'
    drain voltage through vpx 1.7 %. Stacked copies halved the spread but
    added 27 fF on each Y and took fast_hot's Q to 1491, so 4.55u copies
    only remove the offset (9.45 %). Shown by ``signoff sim
    signoff/boltpass.toml section --corner typical --samples 30 -j 3``.

17. **Slow corners' Q near 3.** The filter's Q stayed at 2.4 to 3.2 at
    slow_cold and slow_fast_rc and resonator 1's at 0.85 to 2.0, because
    with A1 near 7.7 the gyrator's own Q cannot pass about 1.3 to 1.9
    (Bolt-Pass architecture, section 2), and X sits at 0.19 to 0.22 V
    there. Revision 3 takes Q from an r held at 0.65 to 0.8, not built yet.
    Shown by the trim and section benches at four corners (commit 03f051d).

18. **Y rested near vdd while disabled.** With en low, Y of every active
    inductor floated near vdd, so M2 conducted about 0.5 to 0.7 uA a side
    into X and on through the devices below, and power-down current rose
    to 2.95 to 3.50 uA at fast_hot. Y is now pulled to vss with enb and
    rests at 61 uV. Shown by ``signoff sim signoff/boltpass.toml pd
    --corner fast_hot``.

3. Signal path
--------------

19. **Input tail sinks in triode.** With the pair's gate bias 0.2 V low the
    input tail node sat at 0.11 V, the tail sinks carried less than their
    PMOS sources gave, and M2 in resonator 1 fell to 12 uA. The gate
    replica puts the tail near 0.17 V, and mirror devices are 1 um (NMOS)
    or 0.5 um (PMOS) long. Shown by a scratch AC run at typical.

20. **Input pair in triode.** At code 8 the input pair had 0.154 V across
    it against 0.22 V of overdrive (gds 1.29 against gm 4.39 mS), so it
    loaded X1 and the first stage gave 3.25. No size saturates under vgi
    at 0.84 V. The pair is 20 fingers of 4 um in weak inversion on its own
    gate replica (gds 0.26 against gm 5.8 mS). The coupling pair stays in
    triode. Shown by a scratch operating point at typical.

21. **Noise above the limit.** The first assembled filter read
    17.9 nV/rtHz, led by the input stage's folded PMOS sources, and
    resonator 2 gave as much as resonator 1 because the coupling gain was
    small. The input stage runs near 550 uA with 50 ohm of degeneration and
    the coupling stage's went from 1 kOhm to 330 ohm (11.45 nV/rtHz). Shown
    by the trim bench at typical.

22. **Coupling gain against linearity.** At 330 ohm of degeneration X2
    swung 99 mV per side for 10 mV in, and the transient gain sat 2.7 dB
    above the AC gain. Degenerating to unity gain raised the noise to
    17.3 nV/rtHz and made resonator 2 oscillate at code 4, because its
    loading fell. Half the coupling fingers now carry DC only. Shown by
    ``signoff sim signoff/boltpass.toml wake --corner typical``.

23. **A swing of 30 mV costs noise.** X2's swing at 30 mV per side needs a
    gain product of 6 in the first two stages, where resonator 2's own
    noise alone gives about 18 nV/rtHz at the input. Shunt capacitors at
    the coupling gates detuned resonator 1 and a saturated coupling pair
    detuned resonator 2 by 7 %, so wake_linear stays open. Shown by scratch
    AC and .noise runs at typical.

24. **Rejection short at a Q of 5.** Two sections at a loaded Q of 5 gave
    27.6 dB at 915 MHz. A series rppd of 800 ohm at each output forms a
    pole near 700 MHz with the mixer switch and 200 fF, for 30.3 dB at a
    cost of 1.5 dB of gain. Shown by the trim bench at typical.

25. **Smaller buffer lowered the output pole.** A buffer at a third of its
    current raised the follower's 1/gm, which with the series resistor cost
    1.14 dB of gain for 1.0 dB of rejection at typical. A 15 um follower
    with a 1.2 um series rppd holds every trim figure within 0.01 dB but
    fast_hot's rejection (0.07 dB), at 4.793 mW. Shown by ``signoff sim
    signoff/boltpass.toml trim --samples 0 -j 1`` at typical.

26. **Wide input pair leaked while disabled.** With the 80 um input pair the
    power-down current at fast_hot rose from 2.91 to 3.50 uA, with the
    pair's gate line floating at 35 mV. A 0.15/10 um NMOS pulls vgl to vss
    while vbp is high (3.25 uA, the rest in note 18). Shown by ``signoff
    sim signoff/boltpass.toml pd --corner fast_hot``.

27. **Longer off devices leaked more.** A PMOS header under leaking branches
    saved only 27 to 53 nA, because a header wide enough for the enabled
    current leaks nearly as much as it blocks. Followers at 0.2 um leaked
    229 against 88 nA at 0.13 um, because the halo implant raises the short
    device's threshold. None was kept. Shown by scratch pd decks at
    fast_hot.

4. Ladder and trim
------------------

28. **Plain resistor in place of the ladder.** One rppd of the ladder's
    total resistance put the centre at 559 MHz where the ladder gave
    433 MHz, because the switches and segments load every ladder node
    (Bolt-Pass design review, DR-8). Segment lengths are taken from the
    whole filter with the ladder in place. Shown by a scratch AC run at
    typical.

29. **Fit of one ladder does not carry to another.** Over one ladder
    1/f^2 = A + B L + C c holds within 0.4 %, but ladders solved from it
    came out 3 to 6 % and 1.5 to 2 % off. Each new ladder scales the last
    run's measured centres and is checked by a trim run. Shown by
    ``signoff sim signoff/boltpass.toml trim --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`` on each
    ladder.

30. **No spare code at slow_cold.** Steps of 2.2 to 3.1 % against an
    untrimmed spread of -19.4 to +19.4 % put slow_cold on code 15, 2.89 %
    off. Geometric segments gave steps from 8 % down to 1 %, because the
    centre stops following Rf as Rf falls. A wider M1, a smaller C_Y and
    tank and a longer ladder give steps of 3.5 to 3.9 %. Shown by the trim
    bench at the four corners (commit 03f051d, then run sim-q2).

31. **Search sweep started above the lowest code.** The trim bench stopped
    at slow_cold with "no -3 dB crossing below the centre" whenever code 0
    fell near 240 MHz, because at a Q below 3 the lower -3 dB point lies
    under the sweep's 200 MHz start. It came with a short ladder, a 12u Z
    switch (wake bench) and weak line mirrors. Code 0 at slow_cold is near
    245 MHz or above. Shown by the trim bench at slow_cold (run sim-l1).

32. **Smaller capacitors bought range at the cost of Q.** Raising the top of
    the range with the tank and C_Y alone cut rejection at every corner
    (19.57 against 21.97 dB at slow_fast_rc), because a smaller C needs a
    larger L at the same centre. A wider M1 raised power (5.522 mW with
    28u) and noise (12.31 nV/rtHz). Shown by the trim runs sim-l2 and
    sim-m28 and the power run sim-cp1 at typical.

33. **Gain at slow_cold follows the best code's centre.** A ladder put
    slow_cold on code 14, where its gain fell to 5.125 dB, because the gain
    there falls about 0.07 dB per MHz of centre. A short A13 lands it on
    code 13 just below 403.5 MHz. Shown by ``signoff sim
    signoff/boltpass.toml trim --corner slow_cold --samples 0`` on that
    ladder.

34. **Steps open at slow_cold and 1.32 V.** centre_slow_high_supply read
    2.162 %, because the steps from code 8 to 13 open to 4.2 to 4.8 % as
    the enhancement grows with the supply. Shorter A9 to A12 met it but
    raised wake_drift at slow_fast_rc to 0.12 dB and lost the operating
    point there, so the ladder was returned. Shown by ``signoff sim
    signoff/boltpass.toml trim --corner slow_cold --at vdd=1.32 --samples 0``.

5. Wake
-------

35. **Wake timed against a drifting final.** The first wake bench took its
    final from the last periods of a 1 us stretch, while the envelope still
    fell by 0.6 dB. The bench now takes the enabled operating point as the
    reference, prints the envelope's drift over its last 500 ns and the
    errors of Z and X at release. Shown by ``signoff sim
    signoff/boltpass.toml wake --corner typical``.

36. **Wider hold switch doubled the wake.** Widening the hold switch at Z to
    2 and 4 um raised the typical wake from 153 to 324 ns, because its
    channel charge at release moves Z, which then settles through rhigh.
    The switch went back to 1 um. Shown by a whole sign-off run of the
    first cut, ``signoff run signoff/boltpass.toml``.

37. **Line vz sagged while charging Z.** During the hold vz sagged to
    0.537 V against 0.551 V while it charged four Z nodes, whose Cc moves
    with X, so Z was released 18 mV low and settled through rhigh (drift
    0.64 dB). Behind a wider switch the sag reached 48 mV at slow_cold.
    Z's own hold amplifier (note 41) now drives Z and leaves vz a gate.
    Shown by ``signoff sim signoff/boltpass.toml wake --corner typical``.

38. **Loop outputs held during the hold.** Held on vbp, both common-mode
    loop outputs sat 10 to 55 mV off their final levels, so X2 fell from
    0.52 to 0.36 V after release and Z followed (wake 861.6 ns at
    typical). The loops now run through the hold. Shown by ``signoff sim
    signoff/boltpass.toml wake --corner typical,slow_cold,fast_hot
    --samples 0`` (commits b7c3631 and 435eb42).

39. **Input gates charged too slowly.** A one-unit replica charged the two
    1 pF input gates so slowly that the folded sources lifted X1 to 0.89 V
    during the hold, and Z1 was released 38 mV low (wake 534 ns). Twelve
    more units into ten more fingers are switched in while os is high.
    Shown by ``signoff sim signoff/boltpass.toml wake --corner typical``.

40. **Gate hold switches at 1.08 V and -20 C.** With a 2 um PMOS the input
    and coupling gates lagged their lines by 6 to 9 mV at release at the
    slow corners, because the NMOS has only 0.1 to 0.4 V of gate drive
    there. The PMOS is 4 um and every gate is within 1.7 mV. Shown by a
    scratch wake without the tone at slow_fast_rc.

41. **Z not held at the slow corners.** The wake took 827 to 872 ns at
    slow_cold and slow_fast_rc with Z1 released about 150 mV low, because
    the 1 um CMOS switch barely conducts there and the late input stage
    lifted X1 during the hold. An amplifier in each active inductor now
    drives Z through an 8u PMOS and senses it through its own switch. The
    wake takes 192 to 267 ns (wake bench, runs sim-d-sc to sim-d-fh).

42. **Hold of the ladder end of Cc.** A follower on yr holding r during the
    hold could not source 20 uA at the slow corners and railed at slow_cold,
    and the r switches of both sides met on one node, most likely taking
    the tank's enhancement. wake_short rose to 402.7 ns, so it was not
    kept. Shown by ``signoff sim signoff/boltpass.toml wake --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3``.

43. **Capacitance on Z lowered the centre.** A Z switch of 4u NMOS and 8u
    PMOS halved Z's error at the slow corners but lowered the centre by 4 %
    at code 8 and cost 1.2 dB of gain and rejection. A 12u drive switch
    with a dummy lowered slow_cold's centres by 2.2 to 2.6 %, and the dummy
    moved Z by under 0.5 mV. The drive switch is 8u with no dummy. Shown by
    ``signoff sim signoff/boltpass.toml trim --corner typical --samples 0``.

44. **Hold amplifier too weak, too heavy, offset.** A 20 uA follower left Z
    92 mV low at slow_cold, a sense gate on Z added 60 fF, and a 16u/0.5u
    mirror left 9.5 mV of offset at slow_fast_rc. The amplifier has an
    80 uA tail, senses Z through its own switch (MTS) and has a 64u/0.5u
    mirror (3 mV). Shown by scratch wakes at slow_cold and slow_fast_rc.

45. **Y loop unsettled at release.** At slow_fast_rc X was still 20 mV high
    at release with Z within 4 mV, because the Y loop had not settled. The
    hold now ends 100 ns after boost (RO2 95 k), which cut the drift from
    0.101 to 0.059 dB and raised the startup bench's settling to 284.9 ns at
    slow_cold. Shown by the wake bench at slow_fast_rc (runs sim-wake-b
    and sim-wake-c).

46. **Hold amplifier's offset turns over.** Z is released 9.3 mV high at
    typical and 20.2 mV at fast_hot, against 1 to 3.6 mV low at the slow
    corners, because the mirror's diode sits well above zh at the fast
    corners, and the MHR gates' charge lifts vz about 7 mV at release. A
    mirror that follows zh was not tried. Shown by the wake bench at
    typical and fast_hot (runs sim-d-ty, sim-d-fh).

47. **Hold amplifier leaked while disabled.** Power-down current at fast_hot
    rose from 1.707 to 2.795 uA, because with os high and en low the
    mirror's leak reached vz through MTP and Z. A PMOS on a local enable at
    the mirror's diode and an NMOS in series with the tail brought it to
    1.892 uA, above the plan's 1.5 uA. Shown by the pd bench at fast_hot
    (runs sim-int3, sim-pd2 and sim-pd3).

6. Stability
------------

48. **Highest-Q codes oscillated.** With 140 uA in the cross-coupled pair
    code 0 had right-half-plane poles while code 8 sat near a Q of 5,
    because the enhancement omega^2 Rf C_Z C_Y grows with Rf. The pair went
    to 125 uA and C_Y to 40 fF. Shown by a scratch AC run at typical.

49. **Supply step read as an oscillation.** A 20 mV supply step moves the
    tank common mode for good, so its late deviation from the level before
    the step read near 1 on a stable circuit. For the step the deviation is
    taken about the late window's mean, with tests on a settling and a
    growing step. Shown by the kick bench at typical.

50. **Code step oscillated only after a wake.** From the enabled operating
    point every step decayed, but after a wake code 0 rang near 300 MHz
    (ratio 0.717), because a wake leaves Z and X off their levels for
    microseconds. Each codestep run now wakes first and steps at 410 ns,
    and with Z held (note 41) the row is met. Shown by ``signoff sim
    signoff/boltpass.toml codestep --corner typical``.

51. **Wider neg_gm pair against fast_hot.** Each pair that lifted the slow
    corners took fast_hot towards oscillation, with a Q of 774 at 5.7u,
    kicks of 0.589 at 4.56u and 0.5604 at 4.4u, and a Q of 1174 at 4.1u,
    because fast_hot's Q is three to four times the slow corners'. The pair
    stays at 4.0u. Shown by ``signoff sim signoff/boltpass.toml kick
    --corner fast_hot --samples 0`` with each pair width.

52. **R_L's share against fast_hot.** Moving M1's current into R_L raised
    slow_cold's Q from 3.22 to 4.58 while fast_hot's rose from 77 to 1826,
    because G_Y and the tank loss fall at every corner. With a 4.0u pair
    the trade improved, and it was kept with a re-fitted ladder. Shown by
    ``signoff sim signoff/boltpass.toml kick --corner fast_hot --samples 0``
    and trim runs at four corners on each split of M1's current.

53. **Floating wells of the Z switches.** With the hold amplifier the kick
    bench stopped with "timestep too small" at slow_cold and found X1 at
    0.818 V with M2 off at slow_fast_rc, because zh and zs float after the
    hold and the operating point could clamp Z. Two PMOS pull-ups on os
    take zh and zs to vdd. Shown by ``signoff sim signoff/boltpass.toml
    kick --corner slow_cold,slow_fast_rc --samples 0 -j 2``.

54. **Section alone on the edge of oscillation.** The section's schematic
    read a Q of 893.8 at typical against the row's 80, and 5 fF from Z to
    Y took it to 19, because r sat near 0.998 (Bolt-Pass design review,
    CR-2). Revision 3 holds r at most 0.85, not built yet. Shown by
    ``signoff sim signoff/resonator.toml resonance --corner
    typical,slow_cold,fast_hot,slow_fast_rc -j 2 --schematic``.

55. **Oscillation under mismatch at fast_hot.** Over 8 mismatch samples at
    fast_hot the kick ratio reached 1.001 at codes 0 and 1, because
    resonator 2 sits near r = 0.97 there (Bolt-Pass design review, CR-10).
    The fix is revision 3's r of at most 0.85, not built yet, and
    stability_mismatch is pending at fast_hot. Shown by the kick bench at
    fast_hot over 8 samples.

7. Layout
---------

Every figure in this section comes from the extracted layout of the drawn
section unless it names the schematic.

56. **Via and wire widths under the rules.** 0.26 um via boxes left 0.035 um
    of metal round the cut (M2.c1, M3.c1, V2.c1, V3.c1), and 0.2 um metal2
    drops came out 0.195 um on the 5 nm grid (M2.a). Single vias are
    0.32 um, stacks 0.4 um, and metal2 drops stay 0.3 um. Shown by
    ``signoff run signoff/resonator.toml --only drc,lvs,pex -j 2``.

57. **Via boxes made notches.** A 0.3 um riser between two via boxes 0.2 um
    apart (M2.b) and via boxes standing out of 0.3 um tracks (M4.b) left
    notches. Risers from a switch's drain bar are as wide as its vias, and
    tracks are 0.4 um wide. Shown by ``signoff run signoff/resonator.toml
    --only drc,lvs,pex -j 2``.

58. **Row height from the wrong size.** Thick-oxide and Gat.a3 errors stood
    over every MOS of the first rows, because the table of row heights read
    the gate length as the width, so rows overlapped the tie strips. Row
    height comes from w per finger. Shown by ``signoff run
    signoff/resonator.toml --only drc,lvs,pex -j 2``.

59. **Narrow ntap strips.** An N+ tie strip under 1 um high draws a buried
    layer too narrow (NBL.a). ntap strips are 1 um high. Shown by
    ``signoff run signoff/resonator.toml --only drc,lvs,pex -j 2``.

60. **Landings against risers.** A source's landing and a drain rising from
    the row below at the same x broke the metal3 and metal4 spacing. Nets
    arriving from the row above hold each channel's highest tracks, and
    one remaining pair is shifted 0.6 um. Shown by ``signoff run
    signoff/resonator.toml --only drc,lvs,pex -j 2``.

61. **A procedure hid Magic's command.** A Tcl procedure of the layout
    script was named port, which hid Magic's own port command from the
    script. The procedure is named pin. Shown by the layout script in Magic.

62. **Two devices under one name.** LVS found MTPA and MTPB missing, because
    the gate switches and the hold switch shared the instance name xmtp.
    The gate switches are xmtg. Shown by ``signoff run
    signoff/resonator.toml --only drc,lvs,pex -j 2``.

63. **Shorts from shared tracks.** xp's spine landed on side n once the
    spines were spread, which shorted xp to xn, and a channel order xp,
    vgn, xn shorted xn to vgn through MS's drain riser. A side's own spine
    stays in its half, and that order was not kept. Shown by ``signoff run
    signoff/resonator.toml --only drc,lvs,pex -j 2``.

64. **Device bars overlapped.** LVS found an NMOS and a PMOS shorted on each
    side with ea on vss, because at w = 0.5 um the drain and source bars of
    MIN overlapped. MIN's source bar stands below the diffusion, 0.06 um
    clear of M2.b. Shown by ``signoff run signoff/resonator.toml --only
    drc,lvs,pex -j 2``.

65. **rhigh without its marker layers.** LVS failed on the four rhigh,
    because Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so
    they were no devices. layout/extblock.py adds both over each rhigh.
    Shown by ``signoff run signoff/resonator.toml --only drc,lvs,pex
    -j 2``.

66. **Spines beyond the rows.** The first extraction put about 105 fF on X, Y
    and Z, the centre at 294.6 MHz and Q at 2.55 at typical, because every
    spine stood beyond the rows and adjacent tracks coupled Y to Z and r to
    X by 16 fF. Spines stand at their nets' drops, 2 um apart (354.7 MHz,
    Q 5.97). Shown by ``signoff sim signoff/resonator.toml resonance
    --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2``.

67. **Spine order favoured bias nets.** xp carried 63 against 48 fF on xn,
    because spines were placed in the order of their medians and bias nets
    took the places near the axis. The spines of X, Y, Z and r choose
    first. Shown by ``signoff run signoff/resonator.toml --only
    drc,lvs,pex -j 2``.

68. **Drawn section resonates low.** After nine floorplan steps the section
    still carries about 131 fF a side on X, Y, Z and r and resonates 15 %
    below its schematic (387.4 against 457.1 MHz at typical), set by Cc's
    plates on Z, the finger columns and spines across a stack of rows.
    Revision 3's tiled floorplan is not drawn yet. Shown by the resonance
    bench at four corners (runs sim-res-final, sim-res-final-sch).

69. **Couplings cost Q more than load.** 3 to 5 fF from Z to Y, X to Z or X
    to r took slow_cold's Q from 9.3 to 6.3 to 7.5 on the schematic, more
    than 31 fF from Z to ground. Separating those pairs brought Z to Y to
    1.2 and 1.4 fF, and section_alone_q to 4.97 and 4.93 at the slow
    corners. Seen in resonance runs of the section's schematic with the
    couplings added to scratch copies of its netlist, and confirmed by
    ``signoff sim signoff/resonator.toml resonance`` on the redrawn
    section.

70. **Operating point lost at slow_cold.** With the extracted section in
    the filter the trim bench's operating point failed at slow_cold (every
    node NaN) and converged only with ``.option rshunt=1e11``, and the
    schematic lost it once at slow_cold and 1.32 V. The cause was not
    found (Bolt-Pass design review, CR-5). Shown by the trim bench at
    slow_cold with the section's layout key set in a scratch copy.

71. **Extracted section in the filter.** Re-centred on its extraction, the
    section cost the filter about 4.5 dB of gain and of rejection at
    typical and 16 dB at fast_hot, and its widest step passed 4 %. The
    filter's rows therefore still simulate the section's schematic
    (Bolt-Pass design review, CR-4). Seen in trim runs on scratch copies
    of the extracted netlist; no committed configuration runs it yet.

8. Logic and flow
-----------------

72. **Power straps did not fit the core.** The kit's OpenROAD flow stopped
    with PDN-0185, because the TopMetal1 power straps did not fit a 33 um
    core. The flow now uses a fixed 100 um die with a 64 by 60 um core.
    Shown by ``make flow`` (mk/flow.mk).

73. **Stale results read as new.** After a change of the flow's
    configuration, ORFS kept its earlier results, and they were read as the
    new run's, because its stages do not depend on the configuration.
    mk/flow.mk empties the flow's results folder on every run. Shown by
    ``make flow``.

74. **Slack report printed, not returned.** OpenSTA's report_checks printed
    its report instead of returning it, so the slack reader saw nothing.
    The report is written with ``>>`` redirection, and an untimed or
    missing report fails the flow bench. Shown by ``signoff sim
    signoff/boltpass.toml flow``.

75. **Planted fault removed by synthesis.** A first planted decoder fault
    (``code >= line`` for ``code > line``) left therm[0] constant, which
    Yosys removed, so the netlist converter crashed instead of the logic
    bench failing. A reversed-lines fault is planted instead. Shown by the
    fault's build, ``make rtl``, on a patched copy.

9. Set-up
---------

76. **Decoder conversion ran before the venv.** The decoder's SPICE
    conversion ran before the venv existed, so on a fresh clone with an
    empty HOME both ``make filter`` and ``make check`` failed within a
    second, and CI passed only because its script built the venv first.
    Every rule that runs the venv's Python waits for the venv (an
    order-only prerequisite). Shown by ``make filter`` on a fresh clone.

77. **Layout ran before the venv.** ``make venv all -j 2`` in a new worktree
    stopped in ``make layout`` with "No module named 'klayout'", because
    the GDS target did not depend on the venv. It waits for the venv
    (mk/layout.mk). Shown by ``make venv all -j 2``.

78. **Benches too slow.** The kick bench first took 33 s a code, near nine
    minutes a run, and ten single-point sweeps per code made the section
    bench several times slower, because each repeats the operating point.
    The kick bench starts from the enabled operating point with both kicks
    together, and the section bench runs one three-point sweep per node.
    Shown by the kick and section benches at typical.

79. **Sweep missed its point.** ``ac lin 2 1meg 403.5meg`` wrote only the
    1 MHz row of the section terms. ``ac lin 3 1meg 806meg`` puts its
    middle point on 403.5 MHz. Shown by the section bench at typical.

80. **Source edited during a run.** A wake run's crossings failed with "Too
    many parameters for subcircuit type active_inductor", because each deck
    reads spice/resonator.spice from the worktree and the file was edited
    while the run went on. No source is edited while a run goes. Shown by
    ``signoff sim signoff/boltpass.toml wake --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3``.

81. **Copy of the resonator drifted.** benches/cmloop.sp carries its own copy
    of the resonator, which kept the tank halves at 6.0 um after the
    section moved to 5.5 um, and every port change must be made there too.
    The copy was brought to the section's sizes (Bolt-Pass design review,
    CR-9, asks for one netlist). Shown by the cmloop bench at four corners.

82. **Crossings ran under --samples 0.** ``--samples 0`` leaves out the
    sampled rows but not those with ``at``, so trim runs went on through
    every crossing and held both cores long after their corner figures
    were out. The main job holds its run at typical's supply and
    temperature with ``--at``. Shown by ``signoff sim
    signoff/boltpass.toml trim kick --corner
    typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``.

83. **Mismatch off on one device moved others.** Setting mm_ok = 0 on M2 or
    MU1 shifted the other devices' draws in ngspice, so a split of the
    mismatch terms holds only where the other draws are checked equal.
    Shown by scratch operating-point decks of the section's samples at
    typical.

84. **Main job failed with its figures printed.** ``make filter`` printed
    the figures of both benches and then failed, because its check for the
    wake bench's figures looked for ``wake_ns`` right after the colon,
    where the bench prints gain_db first. The check looks for the figure
    anywhere on the bench's line. Shown by ``make filter`` on a fresh clone
    with an empty HOME.

10. Model
---------

85. **Model bench slow.** The model bench took 7 min 24 s a corner,
    because every AC run recomputed an operating point of about 1.5 s: the
    decoder's nodes were missing from the starting guess. With every node
    in it each takes about 0.1 s and the results are unchanged. An
    S-parameter analysis of the node admittances took 38 s a code and was
    not used. Shown by ``signoff sim signoff/boltpass.toml model --corner
    typical --out build/sim-model``.

86. **Model's gain 2.7 dB high, then 1.2 dB low.** The input coupling
    divider (0.74) was missing, measured in operation it counted the Miller
    current twice, and the kit's rppd r_ac leaves out the contact
    resistance (degeneration 32.4 against 49.9 ohm). The model takes r_dc,
    counts gds in the degeneration and measures the gate networks with the
    stage outputs shorted. Shown by the same run.

87. **Model's noise 36 % low.** The same divider, gamma = 2/3 for short
    devices (the kit's figure is 18 % higher for the input pair) and noise
    referred to the pins rather than the source. Each block now agrees
    within about 1 %. Shown by the same run.

88. **Mismatch spread overstated.** One side's M2 gm spreads 9.7 %, but
    the differential value is 5.0 %, because the common-mode loop holds the
    mean of the two sides, and the terms move together (gm1 with G_Y at
    0.996). The draws are correlated. Shown by ``signoff sim
    signoff/boltpass.toml section --corner typical --samples 30 -j 2 --out
    build/sim-spread``.

89. **Typical process at 1.08 V misses rejection and noise.** With the
    crossings moved onto typical process, the trim bench read 27.24 dB of
    rejection and 12.61 nV/rtHz at 1.08 V, from the same low loaded Q as
    the slow corners. No row of the specification runs there. Shown by
    ``signoff sim signoff/boltpass.toml trim wake --corner typical
    --samples 0 -j 2 --out build/sim-plots``.

90. **Planted model fault crashed the bench.** With the loop's copy of M2
    left out of gm2, the model's code 0 at slow_cold fell to about 237 MHz
    with a Q near 2.3, and its lower -3 dB edge dropped below the model's
    200 MHz sweep, so the bench stopped and the sign-off saw no value
    instead of a miss. The model sweeps from 150 MHz and the transistors
    from 130 MHz. Shown by the faults of the clean-clone CI run,
    ``bash .ci/run``.

91. **Q of the sharpest code read from a coarse sweep.** At fast_hot,
    code 0, the transistors' Q read 53.1 in one run and 67.1 in the next,
    with only the model bench's sweep start moved (180 to 130 MHz), because
    the -3 dB edges of a 1.5 % bandwidth fall between points 1.16 % apart.
    The model's Q agreement there (+102 %) therefore says little, and no
    row gates it; from code 2 up the two agree within 10 %. Shown by the model bench at fast_hot in
    the clean-clone CI runs of commits 43187af and e806f0b.
