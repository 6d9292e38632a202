Bolt-Pass design notes
======================

Each failure met while the design was built is kept here with its cause and
its fix, together with the attempts at every row that is still missed. Every
figure comes from the schematic, never from a model or a layout, and each
names the run that made it. Figures marked "draft" or "scratch" come from
ngspice decks that carry the same kit corner libraries, temperature and
supply as the header that ``signoff sim`` writes, changed as the note says,
and none of them is committed.

1. First cut at the typical corner
----------------------------------

The first cut's figures marked "draft" come from scratch AC runs of the leaf
schematics with a bias stand-in of ideal current sources, before the bias
cell existed. The others come from ``signoff sim`` of the bench that the
note names (trim where none is named) at the corner given, and the corner
figures of note 6 from the whole sign-off run of the first cut. The 324 ns
of note 12 comes from a whole sign-off run with the wider switch, before it
was taken back.

1. Fixed bias voltages starved M2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first section driven from fixed gate voltages put 85 uA of PMOS current
into each tank node against 40 uA drawn by the cross-coupled pair, so M2
carried 7.6 uA and X fell to 0.22 V (draft, typical). Cause: the sources at
X and the sinks at X were set by unrelated voltages, and any difference
between them flows in M2. Fix: every source and sink at X is a whole number
of one PMOS or one NMOS unit, the PMOS unit's gate comes from a replica loop
that forces it to carry exactly one NMOS unit's current with its drain at
the tank-node level, and the gate biases come from one-finger replicas of
the devices they bias.

2. Input tail sinks in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair's gate bias 0.2 V too low, the input tail node sat at 0.11 V
and the 0.5 um tail sinks carried less than their PMOS sources supplied, so
M2 in resonator 1 dropped to 12 uA (draft, typical). Fix: the gate replica
puts the tail node near 0.17 V, and every mirror device is 1 um (NMOS) or
0.5 um (PMOS) long, so a few hundred millivolts of drain difference moves
its current little.

3. Active inductor with a Q below one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 100 fF at Y and no capacitor at Z, the section's loaded Q was about 1
and twelve times Rf moved its centre by only 7% (draft, typical). Cause:
the inductor's own Q is about omega C_Y / G_Y, which was 0.7, and the
tuning factor Rf G_Y C_Z / C_Y is small while C_Z is only M1's gate. Fix:
an explicit cap_cmim of 120 fF at Z makes the Rf term tune, and C_Y is kept
small (40 fF) so that the Q enhancement grows slowly with Rf.

4. The highest-Q codes oscillated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 140 uA in the cross-coupled pair, code 0 had right-half-plane poles
(the phase of the gain rose through the peak) while code 8 had a loaded Q
near 5 (draft, typical). Cause: the enhancement term omega^2 Rf C_Z C_Y
grows with Rf, so the lowest code carries most of it. Fix: the pair was
reduced to 125 uA and C_Y to 40 fF, which left every code stable in the
draft with the highest-Q code near Q 16.

5. A single resistor in place of the ladder was 30% off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sweep of one plain rppd in place of the ladder put the centre at 559 MHz
where the ladder of the same total resistance gave 433 MHz (draft,
typical). Cause: the fifteen switches and segments add capacitance at every
ladder node, as the design review found (DR-8). Fix: the segment lengths
are taken from an iterative search on the whole filter with the ladder in
place, which gave steps of 2.9% to 3.4%.

6. The tank nodes carried the mirrors' errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bias cell in place, the input tails at 0.16 V of drain voltage
carried 447 uA against 486 uA from their PMOS sources, and the difference
left M2 in resonator 1 with 32 uA instead of 80 uA (typical). Cause: the
NMOS unit's current falls by about 10% between the diode's 0.34 V and the
tail's 0.16 V of drain voltage. Fix for the first cut: the input stage has
28 PMOS units against 30 tail units. This holds only at typical. M2's
current still ran from 32 uA (slow_cold) to 104 uA (fast_hot) and from 45
to 90 uA over mismatch samples, so the slow common-mode loop that the plan
names for this case is the next fix, and it stands in the pending list.

7. The cross-coupled pair's current went into M2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Widening the cross-coupled pair raised its gm but Q hardly moved, because
its gate replica set a current that its PMOS sources did not supply, and M2
made up the difference with a larger gm2 (typical). Fix: the pair and its
PMOS sources are sized together, and a half PMOS unit gives a step finer
than the 20 uA unit. The final pair carries about 125 uA with 6.5 units
above it.

8. Noise above the limit
~~~~~~~~~~~~~~~~~~~~~~~~

The first assembled filter read 17.9 nV/rtHz at typical. The largest
contributors were the folded PMOS sources of the input stage, then the PMOS
source and M1 of both resonators, and resonator 2 gave as much noise as
resonator 1 because the coupling stage had little gain. Fix: the input
stage runs at about 550 uA with 50 ohm of degeneration, and the coupling
stage's degeneration was cut from 1 kOhm to 330 ohm. The typical figure is
11.45 nV/rtHz. The higher coupling gain raised the swing at X2 (note 9).

9. Coupling gain against linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 330 ohm of degeneration in the coupling stage, X2 swings 99 mV per side
for a 10 mV input, and the wake bench reads a transient gain 2.7 dB above the
AC gain (typical). A coupling stage degenerated for unity gain (1.8 kOhm)
raised the noise to 17.3 nV/rtHz and pushed resonator 2 into oscillation at
code 4, because less loading from the coupling stage's drains raised its Q.
The trade is open, and own row wake_linear stands in the pending list.

10. Loaded Q against the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loaded Q of the whole filter ran from 664 at code 0 to 6 at code 15 when
M1's PMOS source carried most of its current. Cause: the enhancement term
grows as omega C_Y / G_Y, and the PMOS source's drain is the largest part of
C_Y while R_L sets G_Y. Moving part of M1's current from its PMOS source
into R_L (ten PMOS units instead of twelve, R_L about 2.9 kOhm instead of
4 kOhm, so R_L carries about 40% of M1's current) brought the range to 20
at code 0 and 4.5 at code 15 (typical). With a quarter of the units the Q was
flat but near 2, and the cross-coupled pair could not restore it without
the error of note 7.

11. A rejection pole at the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At a loaded Q of 5 the two sections gave 27.6 dB at 915 MHz (typical). A
series rppd of 800 ohm at each output forms a pole near 700 MHz with the
mixer switch and its 200 fF, and it brought the rejection to 30.3 dB for
1.5 dB of gain. A larger resistor lowered the gain with little more
rejection.

12. A wider hold switch doubled the wake time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold switch at Z was widened to 2 um and 4 um so that it would conduct
at slow_cold, and the typical wake time rose from 153 ns to 324 ns. Cause:
the charge that the wider switch injects at release moves Z, which then
settles through rhigh. Fix: the switch is back at 1 um, and Z's hold at
slow_cold is left to the corner work.

13. Benches too slow for CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kick bench first took 33 s a code, and the whole bench near nine
minutes a run. It now starts from the enabled operating point and applies
the differential kick and the supply step together, each judged on its own
mode, with a step of a twenty-fifth of the period, for about two minutes a
run. The wake bench's transient runs at a thirty-second of the period.

14. A supply step read as an oscillation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 20 mV supply step moves the tank common mode to a new level for good, so
the late deviation from the level before the step read near 1 on a stable
circuit. Fix: for the step alone the late deviation is taken about the mean
of the late window, with tests on a settling step and a growing one.

2. Bias in three drawn leaves
-----------------------------
The bias is three hand-drawn leaves. bias_core holds the constant-gm core on
rppd, the reference steering and the enable buffers. bias_lines holds the
line mirrors, the replicas, their boost copies, the vbp replica loop and the
pull-downs. wake_hold holds the core-valid detector, the run latch, the
two-stage RC one-shot and the drivers of os and osb. The devices and their
connections are those of the first cut's generated bias, except where a
section below says otherwise. The logic gates are the kit's standard cells.

Every figure below comes from the schematic, through ``signoff sim
signoff/boltpass.toml BENCH --corner CORNER -j 2`` at the corner named,
unless it is marked as a scratch run. Scratch runs are the signoff run
folder's own deck, changed as stated and run with ``ngspice -b`` on the same
header, and none of them is committed.

1. Ports
~~~~~~~~

The three leaves connect as follows in boltpass.spice. Only vbn, vbp, vz,
vgn, vgi, vgb, enb, os and osb leave the bias, with the first cut's names.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Inputs
     - Outputs
   * - bias_core
     - en, iref, run, boost, boostb
     - ena, enb, vpc, vpcb
   * - bias_lines
     - vpc, vpcb, ena, enb, boost, boostb
     - vbn, vz, vgn, vgi, vgb, vbp
   * - wake_hold
     - ena, enb, vpc, vbn
     - run, boost, boostb, os, osb


2. Figures
~~~~~~~~~~

The startup bench now times all six lines after the first enable and after a
second enable that follows 150 ns off, and prints the hold timing.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - settle_ns, slowest line, both enables
     - 142.2
     - 181.3
     - 113.9
     - 136.0
   * - vbn, vbp settled after the enable edge (ns)
     - 68.7, 71.0
     - 88.9, 85.3
     - 58.7, 60.7
     - 82.9, 97.6
   * - run set after the enable edge (ns)
     - 34.7
     - 46.5
     - 28.2
     - 42.6
   * - hold_ns, one-shot from run to os low
     - 104.2
     - 129.8
     - 84.08
     - 89.36
   * - hold_short_ns, after 150 ns off
     - 104.2
     - 129.8
     - 84.08
     - 89.36
   * - release_ns, enable edge to os low
     - 142.1
     - 181.2
     - 113.8
     - 135.9
   * - os_edge_ns, worst 10 to 90 % of os and osb
     - 0.111
     - 0.151
     - 0.103
     - 0.147
   * - os_skew_ns, osb rise less os fall
     - +0.015
     - +0.037
     - +0.008
     - +0.037


The shortest hold is at fast_hot (84 ns), not at slow_fast_rc (89 ns),
because rppd is hot there as well as at its bcs sheet value. At the typical
process with ``--at temp=-20,85`` the startup bench gave settle_ns 144.7 and
139.9, hold_ns 104.3 and 104.9, and os_skew_ns +0.017 and +0.015.

With 16 more hold-switch pairs of 4 um and half-size dummies hung on os and
osb (scratch run of the startup deck), os_edge_ns was 0.194 at typical and
0.269 at slow_cold and slow_fast_rc, and os_skew_ns +0.045, +0.079 and
+0.078. At slow_cold both timing capacitors were below 15 mV 6 ns after en
fell, and os was high within 1 ns (scratch run).

The lines keep the first cut's levels at typical within 0.3 mV: vbn 0.3374,
vbp 0.6742, vz 0.5499, vgn 0.6259, vgi 0.8406 and vgb 0.9519 V (first cut
0.9522 V), from the startup bench at typical on both netlists.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - First cut
     - Now
   * - power, typical
     - bias_ua
     - 235
     - 184.6
   * - power, typical
     - power_mw
     - 4.92
     - 4.859
   * - pd, fast_hot
     - idd_ua
     - 2.91
     - 2.953
   * - pd, fast_hot
     - bias_idd_ua
     -  
     - 0.287
   * - trim, typical
     - centre_error_pct, gain_db, noise_nv
     - 0.20, 19.4, 11.45
     - 0.184, 19.28, 11.48
   * - wake, typical
     - wake_ns, wake_short_ns
     - 153, 157
     - 147.8, 152.4


The wake bench's own wake_linear row stays missed at typical (2.888 dB,
first cut 2.7 dB). It belongs to the signal path.

3. Design failures met
~~~~~~~~~~~~~~~~~~~~~~

1. Half-finger replicas sat 9 to 11 mV high. Replicas of vz, vgi and vgb at
   half a finger and half the current (same nominal density) saved 66 uA,
   but at typical vz rose from 0.5499 to 0.5593 V, vgi from 0.8406 to
   0.8512 V and vgb from 0.9522 to 0.9614 V. The narrower device runs at a
   higher effective density. vz sets M1's current directly, so its replica
   is a whole M1 finger again. vgi and vgb only set the tail-node level of
   the pairs and the follower's output level, since tails and sinks set
   their currents, so they stay at half a finger and their source resistors
   were shortened (RI 21.8 to 20.5 um, RB 72 to 69.7 um) until both lines
   sat on the first cut's levels at typical.
2. Halving the vg branch of the vbp replica (MGR 2 um at 5 uA, RREF twice
   as long) moved vbp by -2.5 mV at typical, about 2 % in every PMOS
   source. It was taken back. A half-unit vbp replica (MRP and MRN at 4 um,
   saving 10 uA) moved vbp by +21 mV and stretched its settling to 188 ns
   at typical, because MRS and MCL then weigh twice as much in the balance.
   It was taken back too.
3. osb led os by 126 ps at typical and 194 ps at slow_cold, because os
   passed one more inverter. The dummies then switch before their switches.
   An always-on pass gate (0.8 um each) in the osb path now matches the
   inv_2 in the os path, and the skew is within 37 ps at every corner.
4. The gate lines sit below their final during the hold. At typical, 130 ns
   after the enable edge (in the hold's last 40 ns, after the boost copies
   have let go), vz is 14 mV low (first cut 13 mV), vgb 12 mV (first cut
   7 mV, its replica now runs at half the current) and vgi 2 mV. vz feeds
   four Z nodes whose 2 pF Cc still moves with X, so the replica diode
   carries a few uA of load. The line cannot fix this alone. Holding X on
   its level during the hold (the active inductor's change) removes the
   load. The wake at typical did not suffer (147.8 ns against 153 ns).
   Two trials kept the boost copies on longer (wake bench, typical). With
   every boost lasting until os falls, vz was 4.8 mV low at the hold's end
   and vgb on its final, Z settled within 2 mV at 715 ns instead of 778 ns,
   but the wake took 165.2 ns and wake_short 249 ns, because vbn and vbp
   then take their boost switches' kick after the release. With only the
   gate lines' copies lasting until os falls (a second boost pair), Z
   settled at 733 ns, the wake took 150.3 ns and wake_short 154.8 ns, and
   the core's mirror gate kicked vbn by 1.2 mV after the release. Neither
   was kept. Once X is held, the second trial is worth repeating.

4. Rows still missed
~~~~~~~~~~~~~~~~~~~~

The bias itself meets its 200 uA budget (184.6 uA, power, typical), but the
whole filter draws 4.859 mW at typical against the plan's 4.8 mW (the
specification's 5.4 mW is met). The bias alone would have to fall to about
135 uA. Attempts: replicas at half a finger for vz, vgi and vgb (4.869 mW
in the first try, vz taken back for failure 1), the vg branch at half its
current and the vbp replica at half a unit (both taken back for failure 2).

Power-down current is 2.953 uA at fast_hot against the plan's 1.5 uA (the
specification's 3 uA is met). The bias's own supply-side devices draw
0.287 uA of it. M2 of each of the four active inductors draws 0.53 to
0.54 uA, 2.14 uA in all: with en low Y floats near vdd, so M2 conducts into
X and its 32 um sink leaks with its gate on vss. Pulling Y to vss with enb
while disabled would leave M2 and the sink stacked and off. That is the
active inductor's change. In a scratch run of the pd deck at fast_hot with
vz pulled to vdd while disabled (so M1 pulls Y down), the resonators' listed
branches fell from 2.36 to 0.44 uA. That run is no fix, because the vz
replica then conducts 258 uA, but it shows the size of the path. The bias
was not changed for this row.

5. Core gm devices at a 0.5 um length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MN1, MN2 and MNBC take their length from one parameter, core_length, in
bias_core. With core_length at 0.5 um and the widths unchanged, the startup
bench gave the following against 1 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, 1 um
     - typical, 0.5 um
     - slow_fast_rc, 1 um
     - slow_fast_rc, 0.5 um
   * - MN1 current (uA)
     - 10.29
     - 8.89
     - 8.50
     - 7.05
   * - vbn line current (uA)
     - 20.06
     - 17.30
     - 16.62
     - 13.79
   * - run set after the enable edge (ns)
     - 34.7
     - 35.1
     - 42.6
     - 43.0
   * - settle_ns
     - 142.2
     - 143.3
     - 136.0
     - 137.2
   * - vbn, vbp (V)
     - 0.3374, 0.6742
     - 0.3270, 0.6850
     - 0.3868, 0.5204
     - 0.3762, 0.5317


The currents are scratch runs of the startup deck, read at its end. The core
starts from the enable edge at both lengths, and every line current falls
with the core's (14 % at typical, 17 % at slow_fast_rc), because the lines
mirror vpc at 0.4 um of PMOS width per uA. At integration the core's widths
must follow the new density of M1 and M2, so that the core again carries
10 uA a branch, or every mirror ratio must change with it.

3. Bias currents over the supply
--------------------------------
The constant-gm core in bias_core now holds the drains of its two mirror
devices off the supply. MNC2, an NMOS cascode between MEN2 and MN2, keeps
MN2's drain near 0.32 V instead of on vpc, which followed vdd one for one.
MPC1, a PMOS cascode between MP1 and vcn, keeps MP1's drain a fixed drop
below vpc, so MP1 sees the same drain drop as the diode MP2 at every
supply. MCBC does for MNBC what MNC2 does for MN2, so vpcb still equals vpc.

The cascode gates come from the core itself. vcasn is a long NMOS diode
(MNCN, 0.45/6 um) fed by MPCN from vpc. MPCN cannot pull vcasn up before
the core conducts, so MSTC, a copy of the start device MST on startb, lifts
vcasn from the enable edge until run is set. vcasp is an NMOS follower (MNF)
on vpc, loaded by MNCP, a quarter copy of MN1. MENC under MNCP opens that
branch while en is low. RS and RSB were shortened from 32 to 26 um to put
every line back on its level at typical. No port list changed, and
bias_lines and wake_hold are unchanged. The line pull-downs are untouched,
and no bench was run to show the off rails on their own.

Every figure below comes from the schematic through ``signoff sim
signoff/boltpass.toml BENCH --corner CORNER -j 2``, with ``--at
vdd=1.08,1.2,1.32`` where three supplies are given, unless it is marked as a
scratch run. A scratch run is a signoff run folder's own deck with its cells
changed as stated, run with ``ngspice -b`` on the same header, and none is
committed.

1. Line currents over the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench now prints the settled current of the core diode MN1 and
of each line's replica (i_core_ua, i_vbn_ua to i_vgb_ua), read at the end of
the run, 600 ns after the second enable. The table gives each current at
1.08, 1.2 and 1.32 V and its deviation from the 1.2 V value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - Deviation
   * - typical
     - core, MN1
     - 9.273
     - 9.435
     - 9.575
     - -1.71, +1.49 %
   * - typical
     - vbn, MDN
     - 19.55
     - 20.01
     - 20.45
     - -2.31, +2.21 %
   * - typical
     - vbp, MRP
     - 17.99
     - 19.54
     - 20.94
     - -7.93, +7.18 %
   * - typical
     - vz, MDZ
     - 30.04
     - 30.96
     - 31.72
     - -2.97, +2.46 %
   * - typical
     - vgn, MDG
     - 30.41
     - 31.33
     - 32.20
     - -2.92, +2.77 %
   * - typical
     - vgi, MDI
     - 30.01
     - 31.35
     - 32.37
     - -4.28, +3.23 %
   * - typical
     - vgb, MDB
     - 17.43
     - 18.77
     - 19.59
     - -7.17, +4.36 %
   * - slow_cold
     - core, MN1
     - 5.973
     - 6.078
     - 6.171
     - -1.72, +1.53 %
   * - slow_cold
     - vbn, MDN
     - 12.53
     - 12.86
     - 13.16
     - -2.62, +2.33 %
   * - slow_cold
     - vbp, MRP
     - 11.20
     - 12.36
     - 13.48
     - -9.39, +9.09 %
   * - slow_cold
     - vz, MDZ
     - 18.47
     - 19.37
     - 20.09
     - -4.63, +3.74 %
   * - slow_cold
     - vgn, MDG
     - 19.29
     - 19.97
     - 20.55
     - -3.41, +2.90 %
   * - slow_cold
     - vgi, MDI
     - 19.22
     - 20.09
     - 20.80
     - -4.36, +3.50 %
   * - slow_cold
     - vgb, MDB
     - 11.56
     - 12.19
     - 12.68
     - -5.14, +3.99 %
   * - fast_hot
     - core, MN1
     - 14.00
     - 14.41
     - 14.72
     - -2.90, +2.11 %
   * - fast_hot
     - vbn, MDN
     - 30.14
     - 31.03
     - 31.71
     - -2.87, +2.17 %
   * - fast_hot
     - vbp, MRP
     - 27.10
     - 30.13
     - 32.13
     - -10.06, +6.61 %
   * - fast_hot
     - vz, MDZ
     - 47.52
     - 48.93
     - 50.02
     - -2.88, +2.23 %
   * - fast_hot
     - vgn, MDG
     - 47.25
     - 48.92
     - 50.15
     - -3.40, +2.53 %
   * - fast_hot
     - vgi, MDI
     - 45.27
     - 48.35
     - 50.18
     - -6.37, +3.79 %
   * - fast_hot
     - vgb, MDB
     - 23.91
     - 27.27
     - 29.57
     - -12.35, +8.41 %


Before the change the same figures at typical (scratch run of the startup
deck on the first netlist) were 9.57, 10.29 and 10.96 uA for the core
(-7.0, +6.5 %), 18.64, 20.06 and 21.35 uA for vbn, 17.35, 19.58 and
21.73 uA for vbp, and 16.87, 18.80 and 20.38 uA for vgb. At fast_hot the
core gave 14.04, 14.92 and 15.72 uA (-5.9, +5.4 %, scratch run).

The lines stay on their levels at typical (startup bench, typical, 1.2 V,
end of the run): vbn 0.3372, vbp 0.6744, vz 0.5499, vgn 0.6257, vgi 0.8401
and vgb 0.9511 V, against 0.3374, 0.6742, 0.5499, 0.6259, 0.8406 and
0.9519 V before.

2. Start-up, power and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up and hold figures come from the startup bench at typical
(1.2 V), slow_cold (1.08 V), fast_hot (1.32 V) and slow_fast_rc, with the
figures before the change in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - settle_ns, slowest line, both enables
     - 144.8 (142.2)
     - 183.1 (181.3)
     - 117.0 (113.9)
     - 138.1 (136.0)
   * - hold_ns
     - 104.2 (104.2)
     - 129.8 (129.8)
     - 84.08 (84.08)
     - 89.36 (89.36)
   * - release_ns
     - 144.7 (142.1)
     - 183.0 (181.2)
     - 116.9 (113.8)
     - 138.0 (135.9)
   * - os_edge_ns
     - 0.1097 (0.111)
     - 0.151 (0.151)
     - 0.1028 (0.103)
     - 0.1467 (0.147)
   * - os_skew_ns
     - +0.015 (+0.015)
     - +0.038 (+0.037)
     - +0.008 (+0.008)
     - +0.037 (+0.037)


The core still starts from the enable edge alone. In a scratch run of the
settled deck at slow_fast_rc (netlist before MENC was added), MN2's drain
sits at 0.25 V, MNC2 has 0.22 V of drain drop, MP1 0.31 V, MPC1 0.37 V, MPCN 0.39 V and MNCP 0.14 V, the
smallest in the new branches. At slow_cold and 1.08 V MN2's drain sits at
0.22 V and MNC2 has 0.27 V. vbn and vbp at slow_fast_rc are 0.3884 and
0.5190 V (0.3868 and 0.5204 V before).

The bias draws 188.2 uA at typical (power bench, typical, power_mw
4.869), against 184.6 uA before. The new branches take about 5 uA, and the
core itself runs at 9.4 uA instead of 10.3 uA. With en low at fast_hot the pd
bench gives idd_ua 2.944 and bias_idd_ua 0.2788, against 2.953 and 0.287
before.

The trim bench at typical (``signoff sim signoff/boltpass.toml trim --corner
typical --samples 0 -j 2``, which also runs the own rows' crossings) gave the
following before and after the change.

.. list-table::
   :header-rows: 1

   * - Run
     - centre_error_pct
     - untrimmed_signed_pct
     - gain_db
     - noise_nv
     - q_loaded
   * - before, typical (bias notes)
     - 0.184
     -  
     - 19.28
     - 11.48
     -  
   * - before, typical, vdd 1.08
     - 0.7473
     - -5.091
     - 0.4323
     - 24.59
     - 2.296
   * - before, typical, vdd 1.32
     - 0.3103
     - +3.757
     - 48.47
     - 8.025
     - 56.06
   * - after, typical
     - 0.357
     - -0.357
     - 19.61
     - 11.36
     - 5.923
   * - after, typical, vdd 1.08
     - 0.4563
     - -2.596
     - -4.704
     - 35.68
     - 1.888
   * - after, typical, vdd 1.32
     - 0.67
     - +0.67
     - 48.08
     - 7.636
     - 47.82


The before rows at 1.08 and 1.32 V come from the same command with ``--at
vdd=1.08,1.32``. The untrimmed centre now moves by -2.6 and +0.7 % over the
supply instead of -5.1 and +3.8 %, and the typical row still meets its
limits. The loaded Q still runs from 1.9 to 48 and the gain at 1.08 V fell
further, so the Q's supply dependence does not come from the core's current
alone. The vbp replica (section 4) and the vgb and vgi lines are the
largest remaining bias terms.

3. Design failures met
~~~~~~~~~~~~~~~~~~~~~~

1. The first cascode bias put vcasn at 0.56 V (MNCN 0.3/4 um), so MN2's
   drain sat at 0.2 V and MN2 left saturation. The core fell to 7.4 uA and
   still moved by +-3 % (scratch run, typical). A longer, narrower diode
   raised vcasn.
2. A long PMOS diode for vcasp (0.3/6 um) pulled vcasp down to 0.06 V, so
   its NMOS sink went into triode and vcasp no longer followed vdd. The
   core moved by -7, +6 % (scratch run, typical). vcasp now comes from the
   follower MNF on vpc, which tracks vpc one for one apart from MNF's body
   effect.
3. With vcasp feeding MPCN as well, vcasn followed the supply through the
   sink's drain and moved 37 mV over the supply (scratch run, typical).
   MPCN now hangs on vpc. Because vpc stays at vdd until MN2 conducts
   through MNC2, MSTC on startb was added with it to lift vcasn. The core
   was not run without MSTC.
4. vcasn at 0.81 V (MNCN 0.3/6 um) moved the core by -4.8, +2.7 % at
   fast_hot (startup bench, fast_hot, at the three supplies). A scratch run
   at fast_hot and 1.08 V showed vcasn at 0.90 V, MPCN with 0.18 V of drain
   drop and MNC2 with 0.09 V, so the cascode had collapsed. MNCN at 0.45 um puts vcasn near 0.70 V with room at every
   corner.
5. With en low, the off rail pulls vpc to vdd, so MNF stays on and leaked
   11 nA through the off sink MNCP at fast_hot. The pd bench gave idd_ua
   2.955 and bias_idd_ua 0.2899, above the 2.953 and 0.287 before. MENC, an
   ena switch under MNCP, stacks a second off device there.
6. The label vcn on MNCP's gate first made a net of its own, because the
   core's vcn wire carried no label. The netlist showed MNCP's gate on a
   stray net. A vcn label on the core's wire fixed it.

4. Targets still missed
~~~~~~~~~~~~~~~~~~~~~~~

No line meets its target, and the core misses +-1.5 % at typical by a
little (-1.71 % at 1.08 V). It meets +-2 % at slow_cold. At fast_hot it
still moves by -2.9 % at 1.08 V, where vcasn sits near 0.8 V and leaves
MPCN and MNC2 little drain drop. MNCN at 0.6 um gave -2.4, +2.0 % at
fast_hot (scratch run), but put MN2's drain at 0.25 V at typical, so it was
not kept. Every line still follows the supply, for two reasons that the core
cannot remove.

Each line mirror has its drain on its line, so its source-drain voltage
changes one for one with vdd, while MP2, the diode that it copies, keeps a
fixed drop. At typical the vbn mirror alone adds about +-0.6 % to the core's
deviation, vz and vgn about +-1.2 %, and the mirrors of vgi and vgb more,
because their drop at 1.08 V is only 0.25 and 0.16 V. A PMOS cascode on
each line does not fit under vgi (0.84 V) and vgb (0.95 V) at 1.08 V.

The vbp replica's PMOS unit carries the current of MRN and MRS, whose drain
rep follows the tank node X and so the supply (0.21 to 0.37 V). A cascode on
MRN with its gate at 0.75 V (scratch run, typical, ideal gate source)
collapsed at 1.08 V, because rep is at 0.25 V there. Holding MRN's current
fixed would also stop the replica from following the signal path's own NMOS
units on vbn, whose drains sit on X as well.

Attempts, all scratch runs at typical unless named:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core
     - vbn
     - Others
   * - MNC2 only, ideal gate at 0.75 V
     - -2.6, +2.3 %
     - -2.6, +2.3 %
     -  
   * - MNC2 and MPC1, ideal gates
     - -0.5, +0.4 %
     - -1.5, +1.3 %
     - vz -2.8, +2.2 %, vgb -4.3, +2.9 %
   * - as built, with ideal vcasn
     - -1.4, +1.2 %
     - -2.0, +1.7 %
     -  
   * - every vpc and vpcb mirror at 1 um, widths doubled
     - -1.4, +1.2 %
     - -1.8, +1.5 %
     - vz -3.0, +2.3 %, vgi -3.1, +2.3 %
   * - every vpc mirror at 2 um, ideal cascode gates
     - did not settle in 600 ns
     -  
     -  
   * - vcasp from a replica diode and a PMOS diode instead of MNF
     - -1.5, +1.1 %
     - -2.2, +1.8 %
     -  


None of these was kept. The 1 um mirrors buy 0.5 % on vbn for four times
the gate area on vpc. The replica-diode vcasp leaves its NMOS sink at
0.14 V drop at typical and 1.08 V, so it would starve at slow_cold.

4. Resonator section and its common-mode loops
----------------------------------------------
Every figure below comes from the schematic, never from a model or a layout.
Figures marked "scratch" come from ngspice decks under build/diag that carry
the same kit corner libraries, temperature and supply as the header that
signoff writes (tt/ss/ff, res and cap typ/wcs/bcs), run on one thread; they
are design exploration, not sign-off runs. Every other figure names its
``signoff sim`` command.

1. Design
~~~~~~~~~

Each section now holds a common-mode loop cell (cm_loop) beside its two
active inductors and neg_gm. M2's current is no longer the sink less the
folded sources. Two copies of M2 (5/16 of its width, L = 0.5 um, gate on Y,
source on X) take one PMOS unit between them; the node where they meet drives
the gates of neg_gm's folded PMOS sources at X (vpx). M2 then carries about
2.1 units. A second loop compares the common mode of Y with yr, the gate of a
diode copy of M2 carrying one unit with its source on xr (one unit through an
rppd of 14.6 kOhm, the replica tank level), and drives the gates of M1's PMOS
sources (vpy). Both loops run through the hold; while the filter is disabled
an inverter on enb turns on two PMOS pull-ups that take vpx and vpy to vdd.
The plan asked for the outputs to be held on their replica levels during the
hold; held on vbp they sat 10 to 55 mV from their final levels and the wake
grew (section 4, failure 4).

Sizes changed in the existing leaves:

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Now
     - Reason
   * - active_inductor M2
     - 6u/0.13u, ng 2
     - 16u/0.5u, ng 4
     - copies must match it (10 um^2 class), and a long M2 keeps its current against the copies' lower Vds
   * - active_inductor CY
     - 5.16 um square
     - 3.5 um square
     - recentres code 8 after the larger M2 gate
   * - active_inductor MP gate
     - vbp
     - vpy (Y loop)
     - Y held on its replica
   * - neg_gm MPA to MPD gates
     - vbp
     - vpx (M2 loop)
     - M2's current set by the loop
   * - neg_gm MNA, MNB
     - 5.7u, ng 5
     - 4u, ng 4
     - code 0 at fast_hot read 0.589 in the kick bench at 4.56u


Port changes: active_inductor gains ``y`` (output) after ``x`` and takes ``vpy``
in place of ``vbp``; neg_gm takes ``vpx`` in place of ``vbp``; cm_loop is new
(``vdd vss xp xn yp yn vbp vbn enb vpx vpy``). The resonator's own ports and
the xres1/xres2 lines of boltpass are unchanged.

2. Cause of the first cut's +1770 ppm/K
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch, typical, code 8, first cut: M2's current was 31.9, 55.6 and 78.0 uA
at -20, 27 and 85 C, gm2 0.506, 0.701 and 0.826 mS, and the filter's centre
363.6, 402.7 and 431.3 MHz. Holding one group of devices at 27 C (trise) while
the rest ran at 85 C gave these centres at 85 C:

.. list-table::
   :header-rows: 1

   * - Held at 27 C
     - Centre at 85 C (MHz)
   * - nothing
     - 431.3
   * - bias cell
     - 418.8
   * - active_inductor MOS
     - 411.4
   * - M1 and M2 only
     - 432.4
   * - ladder switches only
     - 433.6
   * - neg_gm
     - 428.1
   * - gm_input, gm_couple, out_buffer
     - 417.7


Holding M1 and M2 alone did not help, because M2's current is set by the
balance at X, not by M2. The term was M2's current as a difference of the
sinks, the pair and the folded sources. With the loop, scratch runs at
typical, code 8, put M2 at 24.2 to 62.2 uA over the corners, always within
a few % of 2.1 loop units.

3. Figures measured
~~~~~~~~~~~~~~~~~~~

Centre against temperature, code 8, typical process, commit 03f051d:
``signoff sim signoff/boltpass.toml centre --corner typical --at temp=-20,27,85 --samples 0``
gave 398.47, 400.90 and 396.60 MHz, that is +130 ppm/K from -20 to 27 C,
-185 ppm/K from 27 to 85 C and -45 ppm/K end to end (target within 400).
The same run on commit d839211 (pair at 4.56u) gave 398.88, 401.19 and
396.77 MHz.

Whole filter, commit 03f051d:
``signoff sim signoff/boltpass.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0``

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - Centre error at best code (%)
     - 0.64
     - 2.89
     - 1.40
     - 0.03
   * - Best code
     - 8
     - 15
     - 2
     - 8
   * - Untrimmed error at code 8 (%)
     - -0.64
     - -19.4
     - +19.4
     - -0.03
   * - Largest step (%)
     - 3.06
     - 3.03
     - 2.93
     - 2.65
   * - Gain (dB)
     - 14.6
     - 1.6
     - 28.5
     - 3.2
   * - Rejection at 915 MHz (dB)
     - 27.2
     - 23.4
     - 35.9
     - 19.6
   * - Noise (nV/rtHz)
     - 11.1
     - 16.9
     - 9.8
     - 16.8
   * - Filter Q over the codes
     - 3.9 to 5.2
     - 2.7 to 3.0
     - 6.2 to 14.6
     - 2.4 to 2.6
   * - M2, resonator 1 (uA)
     - 39.5
     - 23.9
     - 61.5
     - 30.7


Kick, commit 03f051d, ``signoff sim signoff/boltpass.toml kick --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0``:
worst ratio over 16 codes and both kicks 0.0028, 0.0093, 0.0013 and 0.0047.
With the pair at 4.56u (commit d839211) the fast_hot run read 0.589 at
code 0 (``signoff sim signoff/boltpass.toml kick --corner fast_hot``).

Section, ``signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - F, largest over the codes
     - 1.84
     - 1.51
     - 2.26
     - 1.44
   * - M2 mean against 2.1 units, worst code (%)
     - +0.5
     - +4.4
     - -2.3
     - +5.8
   * - Q at X1 over the codes
     - 1.29 to 1.55
     - 0.96 to 1.17
     - 1.67 to 2.00
     - 0.85 to 1.04


Kick under mismatch, 8 samples at typical,
``signoff sim signoff/boltpass.toml kick --corner typical --samples 8``:
stability_mismatch worst 0.0077 (the first cut read 0.74); M2 of resonator
1's positive side ran from 30.0 to 48.5 uA over the samples (one side, not
the mean that the loop holds).

Section under mismatch, 30 samples at typical, code 0,
``signoff sim signoff/boltpass.toml section --corner typical --samples 30``:
M2's mean -7.8 % to +4.6 % from its design value, F 1.65 to 2.37, Q at X1
1.04 to 2.00 (sigma/mean 13.2 %).

Common-mode loops, commit 435eb42, ``signoff sim signoff/boltpass.toml cmloop kick --corner typical,slow_cold,slow_fast_rc --samples 0``
and ``signoff sim signoff/boltpass.toml pd cmloop --corner fast_hot`` (C1 0.34 pF, no C2;
the kick on this commit read 0.0029, 0.0094 and 0.0048 at those three corners):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - M2 loop unity gain (MHz)
     - 14.5
     - 9.9
     - 20.6
     - 13.8
   * - M2 loop phase margin (deg)
     - 101.8
     - 99.4
     - 102.3
     - 98.4
   * - Y loop unity gain (MHz)
     - 21.4
     - 8.1
     - 32.7
     - 13.3
   * - Y loop phase margin (deg)
     - 109.0
     - 116.6
     - 107.6
     - 112.0
   * - Loop current (uA)
     - 45.8
     - 26.2
     - 74.5
     - 33.3


Centre under mismatch, code 8, typical, 27 C, 30 samples (commit d839211,
pair at 4.56u, from ``signoff sim signoff/boltpass.toml centre --corner typical --at temp=-20,27,85``,
which ran the sampled row and was stopped before 85 C): sigma/mean 1.99 %,
381.4 to 418.2 MHz. The first cut read 6.6 %.

4. Design failures met
~~~~~~~~~~~~~~~~~~~~~~

1. Loop 1 first used a PMOS pair comparing X with xr. At X near 0.27 V the
   pair's output could not rise above about 0.7 V without leaving
   saturation, so the loop stalled with X 20 to 30 mV off xr (scratch,
   typical). Fix: the copies of M2 sense Y - X themselves and drive vpx
   directly, which also answers the review's point that X alone is not M2's
   Vgs.
2. A copy of M2 at L = 0.13 um carried 34 % less than M2's density because
   its drain sits 0.5 V below M2's. M2 and its copies are now 0.5 um long;
   the remaining ratio (2.1 units instead of 1.6) is the same at every
   corner within the figures above.
3. With the pair at 5.7u and the loop in place the fast_hot Q reached 774 at
   code 0 (trim, fast_hot). The pair was cut to 4.56u and then to 4u after
   the kick bench read 0.589 at code 0, fast_hot.

4. With both loop outputs held on vbp during the hold, X2's common mode
   fell from 0.52 V at release to 0.36 V at 1 us and Z followed through Cc:
   wake 861.6 ns at typical, 727.8 ns at slow_cold, 375.8 ns at fast_hot
   (``signoff sim signoff/boltpass.toml wake --corner typical,slow_cold,fast_hot --samples 0``,
   commit b7c3631). With the loops running through the hold (commit 435eb42)
   the same run gave 668.3, 730.2 and 123.0 ns, and wake_short 184.6, 729.8
   and 125.1 ns. Z still drifts from 0.50 V at release to 0.53 V at 1 us at
   typical, and z_settle reads 932 ns, so the remaining wake time is Z's
   (FC-4, below), not the loops'.

5. Rows still missed and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Rejection at typical (27.2 dB against 30).** The pair at 4.56u gave 30.1 dB
(trim, typical) but 0.589 in the fast_hot kick; at 4u the kick reads 0.0018
and the rejection 27.2 dB. No pair size holds both, because the filter's Q
at fast_hot is three to four times that at the slow corners.

**Q and gain at the slow corners (loaded Q 2.4 to 3.0, gain 1.6 and 3.2 dB).**
Three causes were found (scratch):

- The bias currents follow the supply: the loop's PMOS unit carries 8.3, 9.4
  and 10.4 uA at 1.08, 1.2 and 1.32 V (tt, 27 C), which moves the centre by
  -6.4 % and +5.6 % and the filter's Q from 3.6 to 7.5. With the bias lines
  replaced by fixed sources at their typical levels (scratch only) the
  centre moved by 0.3 % and Q from 3.5 to 4.8 over the same supplies. The
  bias, not this block, must fix that (see the report).
- X follows xr = one unit times 14.6 kOhm, so it sits at 0.19 to 0.22 V at
  slow_cold and slow_fast_rc, where the cross-coupled pair and the sinks
  lose their gm, and at 0.46 V at fast_hot.
- gds1 is 30 to 50 % of 1/R_L (171 uS against 347 uS at typical), so M1's
  output conductance, not R_L, sets much of G_Y.

Attempts, all scratch at code 0, 8 or 15 over the four corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - xr from a diode (4u/0.5u) instead of the rppd
     - Q 4 to 9 at every corner, but X near 0.43 V everywhere and the ladder switches lose their drive at slow_cold: code 15 only reaches 298 MHz
   * - xr from a diode (6u, 12u)
     - X 0.33 to 0.41 V; fast_hot Q falls to 2 to 5, slow_cold code 15 at 309 to 329 MHz
   * - xr from a diode in series with part of the rppd
     - X 0.39 to 0.47 V, Q 12 to 28, slow_cold code 15 at 308 to 320 MHz
   * - M1 cascode with its gate on vgi (new port)
     - Q at code 8 of 11, 10, 17 and 6 with the pair at 3.42u, but M1's current falls to 110 uA at slow_cold and R_L then takes more than M1, so the Y loop saturates; doubling R_L made the two sections' centres part by up to 40 MHz
   * - M2 at 4u/0.5u so Y sits higher
     - slow-corner Q unchanged (2.5 to 3.9)
   * - xr from a wide diode (48u or 80u, ng 4) in series with 5 to 7 um of the rppd
     - X 0.33 to 0.36 V at every corner; slow-corner Q 6 to 9, but fast_hot Q 1.9 and gain -4 dB; slow_cold code 15 at 333 to 339 MHz
   * - xr from a diode (80u or 160u) in series with 11 to 14 um of the rppd, pair 4.56u
     - X 0.35 to 0.39 V; Q 8 to 35 at typical and slow_cold, 3.6 to 4.8 at fast_hot
   * - Constant-gm core at L = 0.13 or 0.5 um (bias_sch.py table, scratch copy only)
     - fast_hot Q rose to 31 with 0.13 um; 0.5 um changed nothing


**Centre at slow_cold (2.89 %, best code 15).** The untrimmed spread is
-19.4 % to +19.4 % and the steps are 2.2 to 3.1 %, so slow_cold lands on the
last code with no spare. Geometric ladders were tried (scratch, typical and
slow_cold, 16 codes): a segment ratio of 1.20 gave steps from 5.8 % at code
0 to 1.2 % at code 15 and a top code at 454 MHz, a ratio of 1.25 steps from
8.3 % to 1.2 % and a top at 461 MHz. The centre stops following Rf as Rf
falls, so equal 3.5 % steps over a range of 1.675 need the centre at Rf = 0
above about 515 MHz at typical, that is gm1 gm2 / (C_X C_Y) raised by about
a fifth before the ladder is redrawn. The ladder was left as it was.

**Y loop unity gain at slow_cold (8.1 MHz against 10).** MP's current is
M1's less R_L's, 64 uA at slow_cold against 360 uA at fast_hot, so the Y
loop's gain spreads 4 to 1 and no single capacitor places both ends in 10 to
40 MHz.

**Loop current at fast_hot (74.5 uA against 50).** The loops run on bias
units, which are 1.6 times typical at fast_hot; at typical they take 45.8 uA.

**Power-down current (3.16 uA against 3 at fast_hot).**
``signoff sim signoff/boltpass.toml pd --corner fast_hot`` read 3.149 uA on
commit b7c3631 and 3.162 uA on commit 435eb42; the first cut read 2.91 uA.
The larger M2 (16u at 0.5 um) and the loops' off devices are the likely
paths; the leakage of each branch was not separated.

**Hold of the ladder's X side (not built).** xr is a 14.6 kOhm node, so a
switch that holds the ladder end of Cc on it would move it by the ladder's
current during the hold. A buffered tank-level line is needed.

**Section Q at X1 (0.85 to 2.0 against 5).** Resonator 1's response at X1
holds the input stage's output conductance (its folded sources at X1); the
same scratch runs put resonator 2 (X2 over X1) at Q 2.3 to 13.8 at code 8.

5. Tuning range
---------------
Every figure below comes from the schematic. Trim figures come from
``signoff sim build/fast.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``,
where build/fast.toml is a copy of signoff/boltpass.toml without the rows
that carry ``at`` or ``samples`` (the same benches, corners and limits). Each
run is named by its output folder under build/. "Main" is the same command
on this branch's parent, commit 1882510 (run sim-base); power and centre
figures come from ``signoff sim build/fast.toml centre power --corner typical,fast_hot --samples 0``
(run sim-cp0 on main). Run sim-base reads centre errors of 1.20, 4.54, 1.36
and 0.45 % and best codes 8, 15, 2 and 9 at typical, slow_cold, fast_hot and
slow_fast_rc, a little off the figures quoted for main before the last
commit on it (1.06, 4.38, 1.39 and 0.60 %, best codes 8, 15, 1 and 9).

1. Outcome
~~~~~~~~~~

The best candidate of section 2 (commit c168629) was taken into the design
together with the supply-independent core of chapter 3. It meets the centre
row at every corner with a spare code at each end, raises the gain at every
corner, and keeps enabled power within the specification's 5.4 mW at
typical, though above the plan's 4.8 mW budget, because a wider M1 takes
more current from its vz finger. On that combination a trim run of the four
corners (the same trimmed configuration, schematic) read centre errors of
1.36, 1.59, 0.07 and 0.83 % at best codes 7, 14, 2 and 7, widest steps of
3.92, 3.83, 3.85 and 3.53 %, and gains of 14.3, 3.1, 29.9 and 5.7 dB at
typical, slow_cold, fast_hot and slow_fast_rc. The other candidates below
each made one binding row worse: rejection (tank and C_Y only), power (M1
wider still) or stability at fast_hot (a wider neg_gm pair).

2. Best candidate, run sim-q2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Main
     - Candidate
     - Reason
   * - active_inductor M1
     - 20u/0.13u, ng 8
     - 26u/0.13u, ng 8
     - gm1 and its current rise by 1.3 (mirror of one vz finger), which raises the centre at low Rf
   * - active_inductor CY
     - 3.5 um square
     - 2.0 um square
     - 6 fF; raises the top of the range by about 2.5 %
   * - active_inductor R0, A0 to A14
     - 0.873 um, 3.116 to 0.820 um (27.6 um)
     - 0.882 um, 3.859 to 0.997 um (34.1 um)
     - wider range, steps of 3.5 to 4 %
   * - neg_gm MNA, MNB
     - 4u, ng 4
     - 4.3u, ng 4
     - slow-corner Q and gain
   * - resonator tank halves
     - 6.0 um square
     - 5.5 um square
     - top of the range


C_Z, Cc and M2 are as on main, and the cm_loop's copies of M2 are untouched
(M2 reads 39.6, 23.6, 61.9 and 30.3 uA against 39.4, 23.5, 61.7 and 30.2).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - Centre error at best code (%), main / candidate
     - 1.20 / 1.28
     - 4.54 / 0.90
     - 1.36 / 1.16
     - 0.45 / 1.56
   * - Best code, main / candidate
     - 8 / 7
     - 15 / 13
     - 2 / 2
     - 9 / 8
   * - Widest step (%), main / candidate
     - 3.02 / 3.92
     - 2.95 / 3.85
     - 2.92 / 3.83
     - 2.58 / 3.51
   * - Gain (dB), main / candidate
     - 12.33 / 14.33
     - 1.44 / 4.60
     - 25.92 / 28.82
     - 3.74 / 5.14
   * - Rejection at 915 MHz (dB), main / candidate
     - 28.06 / 28.73
     - 25.62 / 26.36
     - 36.67 / 38.54
     - 21.97 / 22.08
   * - Noise (nV/rtHz), main / candidate
     - 11.61 / 11.60
     - 15.66 / 14.73
     - 10.41 / 10.44
     - 14.07 / 14.18
   * - Loaded Q at best code, main / candidate
     - 4.05 / 4.20
     - 2.92 / 3.24
     - 11.16 / 13.35
     - 2.63 / 2.63
   * - Highest Q over the codes, main / candidate
     - 5.33 / 5.61
     - 3.13 / 3.26
     - 19.22 / 30.04
     - 2.83 / 3.03


The centre and code-margin rows are met at every corner (best codes 7, 13, 2
and 8), and gain and rejection rise at every corner. Enabled power at
typical is 5.337 mW against 4.804 mW on main (limit 5.4; run sim-cpq2), and
the centre's temperature coefficient is -144 ppm/K against -18 ppm/K on main
in the same bench (limit 400). At fast_hot the kick bench reads 0.0270 (met) and the power
9.659 mW against 8.739 mW on main
(``signoff sim build/fast.toml kick power --corner fast_hot --samples 0``,
run sim-kpq2). The power row, already missed on main at fast_hot, moves
further from its limit; that is why the candidate is not the final state.

Centres of the candidate at some codes (MHz):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 8
     - 13
     - 14
     - 15
   * - typical
     - 305.4
     - 317.4
     - 413.4
     - 496.5
     - 514.3
     - 532.1
   * - slow_cold
     - 247.4
     - 256.9
     - 333.6
     - 399.9
     - 413.9
     - 427.8
   * - fast_hot
     - 370.0
     - 384.2
     - 494.4
     - 584.9
     - 604.0
     - 622.7
   * - slow_fast_rc
     - 313.1
     - 324.1
     - 409.8
     - 478.9
     - 493.2
     - 507.1


3. How the ladder was found
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over one ladder the centre follows 1/f^2 = A + B L + C c to within 0.3 %,
where L is the rppd length left in the ladder at code c; C takes the segment
ends and the switches. The lengths were solved from a fit to one run for
equal ratio steps at slow_cold, about 250 MHz at code 0 to 409 MHz at code
14, and then simulated. The fit does not carry from one ladder to a longer
one: the first ladder (36.6 um, run sim-l1) came out 3 to 6 % low at every
code, most likely from the rppd's own capacitance, so each ladder must be
checked by the whole-filter run. The same ladder served every run from
sim-l2 on.

4. Failures met
~~~~~~~~~~~~~~~

1. The first ladder (run sim-l1) put slow_cold code 0 at 238.7 MHz and the
   trim bench failed there ("no -3 dB crossing below the centre"): at a Q
   below 3 the lower -3 dB point falls under the search sweep's 200 MHz
   start. Fix: code 0 at slow_cold is kept near 245 MHz or above. The same
   failure came back in run sim-m24 (235.3 MHz), where the top of the range
   was too low for the ladder.
2. Raising the top of the range by the tank capacitor and C_Y alone costs Q
   and rejection at the same centre: Q = w C R for the same loss, and a
   smaller C at 403.5 MHz needs a larger L. Run sim-l2 met the range rows but
   cut rejection at every corner (19.57 dB at slow_fast_rc against 21.97).
   It was committed as a working state (df2f3ad) and not kept.
3. A wider M1 raises gm1 with the same capacitors, but its current is a
   mirror of one vz finger, so power grows with its width (5.522 mW at
   typical with 28u, run sim-cp1), and a 28u M1 alone raised the noise to
   12.31 nV/rtHz at typical (run sim-m28).
4. The pair buys the slow corners' Q at a much higher price at fast_hot:
   with M1 at 24u and a 5.3 um tank, the 4.4u pair put the fast_hot Q at
   code 0 at 156 and the kick bench read 0.5604 at fast_hot
   (``signoff sim build/fast.toml kick --corner fast_hot --samples 0``, run
   sim-kickq1).

5. Attempts
~~~~~~~~~~~

All runs use the trim command above with the changes listed from main;
"ladder 2" is the candidate's ladder. Figures are typical / slow_cold /
fast_hot / slow_fast_rc.

.. list-table::
   :header-rows: 1

   * - Run
     - Change from main
     - Result
   * - sim-cy2
     - C_Y 2 um
     - top code +2.4 % at typical; slow_cold still on code 15; rejection 27.18 / 24.78 / 37.62 / 21.80 dB
   * - sim-t53
     - C_Y 2 um, tank 5.3 um
     - slow_cold on code 14, fast_hot on code 0; rejection 27.09 / 24.07 / 39.90 / 20.91 dB
   * - sim-t49
     - C_Y 2 um, tank 4.9 um
     - fast_hot on code 0, 3.0 % off
   * - sim-l1
     - as sim-t49, first ladder (36.6 um)
     - slow_cold bench failed (failure 1); typical steps 3.6 to 4.1 %
   * - sim-l2
     - C_Y 2 um, tank 4.4 um, ladder 2
     - codes 7 / 14 / 1 / 8, widest step 3.71 %; rejection 25.41 / 22.95 / 35.77 / 19.57 dB; noise 11.19 / 14.12 / 10.35 / 13.37
   * - sim-p44
     - as sim-l2, pair 4.4u
     - slow_cold gain 5.30 dB, rejection 21.09 dB at slow_fast_rc, fast_hot Q 158 at code 0
   * - sim-m24
     - M1 24u, ladder 2
     - top of the range only +3 %; slow_cold bench failed at code 0
   * - sim-m28
     - M1 28u, C_Y 2 um, ladder 2
     - range rows met; noise 12.31 / 16.17 / 10.98 / 14.99
   * - sim-m28p44
     - as sim-m28, pair 4.4u
     - range rows met; gain 13.95 / 3.59 / 27.04 / 5.14 dB; rejection 29.32 / 26.79 / 37.52 / 23.17 dB; noise 11.85 / 15.62 / 10.54 / 14.48; kick worst 0.0658 (run sim-kick1, four corners); power 5.522 mW at typical, above 5.4 (run sim-cp1)
   * - sim-q1
     - M1 24u, C_Y 2 um, tank 5.3 um, pair 4.4u, ladder 2
     - range rows met, noise 11.31 / 14.29 / 10.22 / 13.77; kick 0.5604 at fast_hot (failure 4)
   * - sim-q2
     - M1 26u, C_Y 2 um, tank 5.5 um, pair 4.3u, ladder 2
     - the candidate (section 2)


6. Slow-corner Q (not reached)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loaded Q at slow_cold and slow_fast_rc stays near 3.2 and 2.6, not 5.
Only the pair was tried for it: the fast_hot Q at code 0 grows from 19 to
30 to 156 while the slow corners' best-code Q moves by 0.1 to 0.4. The share
of M1's current in R_L against MP was not tried; it moves G_Y and with it
the ladder's slope, so each step needs a new ladder.

7. Not run
~~~~~~~~~~

On the candidate, the rows with ``at`` crossings and under mismatch, and the
wake, codestep, section, cmloop, startup and pd benches were not run; the
kick and power benches ran at fast_hot only.

6. Signal path, wake and code steps
-----------------------------------
Figures come from the schematic. Each names its run. Scratch runs used the
deck that ``signoff sim`` wrote at typical (header and cells copied), changed
only in its .param lines and .control block, and are marked "scratch".

1. The code step from 8 to 0 oscillates only after a wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The codestep bench first started each run from the enabled operating point
at its first code. Every step and kick then decayed, the worst ratio being
0.0016 (``signoff sim signoff/boltpass.toml codestep --corner typical``,
first form of the bench). The 307 MHz oscillation of the first cut did not
appear.

Cause: the state that a wake leaves is not the operating point. After the
hold, Z of each active inductor settles through rhigh over microseconds
(Bolt-Pass architecture, section 3), so 300 ns after the enable edge the
tank common mode sits near 0.39 V instead of the 0.31 V of the operating
point. A scratch run that woke
the filter at code 8 and stepped to code 0 at 310 ns, with no kick, grew a
differential oscillation from rounding to 355 mV peak to peak at X2 (250 mV
at the outputs), still running at 1.1 us (scratch, typical). From the
operating point the same step decayed.

Fix: every codestep run now wakes the filter from the disabled state at
its first code, steps the code at 410 ns, after the wake allowance, and
kicks 5 ns later. On the first cut (commit f8e7a3e)
(``signoff sim signoff/boltpass.toml codestep --corner typical``, schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - Kick ratio
     - Step ratio
     - Late output, peak to peak
     - Ringing
   * - step 8 to 0
     - 0.714
     - 0.422
     - 256 mV
     - 298 MHz
   * - step 0 to 8
     - 0.0008
     - 0.078
     -  
     -  
   * - step 8 to 15
     - 0.0001
     - 0.139
     -  
     -  
   * - step 15 to 8
     - 0.0001
     - 0.047
     -  
     -  
   * - step 0 to 15
     - 0.0036
     - 0.106
     -  
     -  
   * - step 15 to 0
     - 0.717
     - 0.398
     - 248 mV
     - 300 MHz
   * - 100 mV kick at code 0
     - 0.456
     -  
     - 255 mV
     - 297 MHz


worst_ratio is 0.717, so the codestep row is missed at typical. Code 0
oscillates after a wake whatever the step, and the 100 mV kick run reads
0.456 only because its early response is large: its late output is a
sustained 255 mV oscillation. The run takes 3 min 41 s on one core (4 min
5 s on the new path at typical).

2. The wake envelope drifts because Z is held at the wrong level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake bench now runs its first enabled stretch for 1.0 us and takes the
spread of the envelope over its last 500 ns (blocks of 20 periods) as
wake_drift_db. The figures of this section and of section 6's first-cut
column came from the bench with a 1.2 us first stretch and a 600 ns second
one, which took 3 min 44 s a corner. The stretches were then cut to 1.0 us
and 500 ns, which take 3 min 0 s at typical on one core. It also prints the error of Z and of each tank's common mode
at the fall of os against the enabled operating point at the same code.

At typical (``signoff sim signoff/boltpass.toml wake --corner typical``,
schematic): wake_drift_db 0.64 dB, Z of resonator 1 18.6 mV and of
resonator 2 21.7 mV below their settled level at release, X1 88 mV and X2
102 mV above theirs, transient gain 21.82 dB against 19.36 dB AC.

Cause: during the hold the bias line vz sags to 0.537 V while it charges
the four Z nodes, against 0.551 V when settled, so every Z is released
about 18 mV low. X is not held, and it sits about 4.7 times Z's error above
its final level, so Z settles through rhigh with Cc multiplied by that gain.
Its time constant is about 1.35 us at typical (Z 5.5 mV short at 2 us,
2.6 mV at 3 us; scratch run without the tone, typical). The envelope
follows the bias of M1 and M2, which is why it peaked early and then fell.
The fix lies in the hold of both plates of Cc (X on the replica level) and a
vz line that holds its level under the load, both outside the signal path.

3. The input and coupling pairs were in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the enabled operating point at code 8, typical, the input pair carried
535 uA with 0.685 V across its gate and source and 0.154 V across drain and
source: its overdrive (0.22 V) exceeded its drain voltage, so it sat in
triode with gds 1.29 mS against gm 4.39 mS (scratch operating point,
typical). The coupling pair was the same (0.134 V across it against 0.19 V
of overdrive, gds 0.42 mS against gm 1.33 mS). The pairs' gates sit at vgi,
0.84 V, with the tank nodes near 0.31 V, and no pair size saturates under
that gate level, because the tail node is vgi less the pair's Vgs.

The triode input pair was the largest part of resonator 1's loss and a
large part of the noise: its channel loaded X1, so the first stage's gain
was 3.25 for a transconductance that should give twice that.

Fix in gm_input: the pair is 20 fingers of 4 um in weak inversion, and its
gate level comes from its own replica in the leaf, four PMOS units into four
pair fingers whose sources sit on rppd at the tail level (vgl about 0.70 V,
tails about 0.15 V at typical, so the tail current and the balance of M2's
current in resonator 1 stay as before). vgi is no longer used by gm_input.
The pair now has gds 0.26 mS against gm 5.8 mS at typical. At
slow_fast_rc the tail falls to 0.09 V and the pair keeps 0.14 V (gds/gm
0.11), while the tail sinks leave saturation (gds/gm 0.20). They were at
0.104 V in the first cut, so the sinks' headroom there is set by X near
0.21 to 0.23 V, not by the pair (scratch operating point at code 8,
slow_fast_rc). The coupling pair stays in triode (see section 4).

A replica of one unit charged the two 1 pF input gates too slowly: the
folded sources lifted X1 to 0.89 V during the hold before the pair
conducted, and Z1 was released 38 mV low, X1 172 mV high, with a wake of
534 ns (``signoff sim signoff/boltpass.toml wake --corner typical``,
schematic, four-unit replica without boost). Twelve more units into ten
more fingers are switched in while os is high, so vgl rises with vbp and
holds its settled level within 1 mV during the hold (scratch wake without
the tone, typical).

4. Gain split
~~~~~~~~~~~~~

The first cut gave 3.25 in the input stage, 4.34 in the coupling stage and
0.66 in the buffer at code 8 (19.4 dB), with X1 at 16 mV and X2 at 70 mV
per side for 10 mV at the input pins at the operating point (scratch AC,
typical). Noise at typical was 11.45 nV/rtHz, of which resonator 2, its
cross-coupled pair and the coupling stage gave 7.9 nV/rtHz.

The split that was reached:

.. list-table::
   :header-rows: 1

   * - Stage
     - First cut
     - Now
     - Reason
   * - Input stage, inputs to X1
     - 3.25
     - 5.6
     - saturated pair; the largest gain sits before the noisiest node
   * - Coupling stage, X1 to X2
     - 4.34
     - 2.3
     - half of the fingers carry DC only
   * - Buffer and load, X2 to the IF nodes
     - 0.66
     - 0.66
     - follower gain near 1/n, the 800 ohm pole kept for rejection
   * - Whole filter at the best code (dB)
     - 19.4
     - 18.1
     -  


Figures at typical, code 8, from ``signoff sim signoff/boltpass.toml trim
--corner typical`` (schematic, commit 737e019): gain 18.13 dB, noise
10.91 nV/rtHz, rejection 33.34 dB. Stage gains from scratch AC runs of the
same netlists.

Why the coupling stage keeps its current: design note 9 of the first cut
raised the coupling stage's degeneration for unity gain, which raised its
output resistance, took loss out of resonator 2 and made it oscillate at
code 4. Here four of each side's eight fingers take their gate from vgi
instead of the coupling capacitor, so the stage keeps its DC current, the
folded balance at X2 and its loading of resonator 2, and only its
transconductance halves. Raising the degeneration instead raised the gain
(2.3 um gave 4.34, 8 um 5.47, 12 um 6.39, scratch AC, typical), because it
removed the triode pair's loading faster than it cut gm.

Why 12 dB with 30 mV per side is not reached: X2's swing is 5 mV times the
product of the first two stage gains, so 30 mV per side needs that product
at 6. Resonator 2's own noise at X2 (about 110 nV/rtHz differential at
typical) reaches the input divided by the same product, so at 6 it alone
gives about 18 nV/rtHz, above the 12 nV/rtHz limit. The split does not
change this: only a lower noise voltage of resonator 2 at X2 does (lower
noise current or lower tank impedance at the same Q, which is the
section's). The attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain (dB)
     - Noise (nV/rtHz)
     - Rejection (dB)
     - Run
   * - First cut
     - 19.36
     - 11.45
     - 31.7
     - trim, typical
   * - Saturated input pair, coupling as first cut
     - 25.2
     - 6.5
     - 34.0
     - scratch AC and .noise, typical
   * - and 4 of 8 coupling fingers
     - 18.2
     - 11.0
     - 33.0
     - scratch, typical
   * - and 3 of 8 coupling fingers
     - 15.8
     - 13.8
     - 33.0
     - scratch, typical
   * - Shunt cap of 0.5 pF at the coupling gates
     - 16.0
     - 13.3
     - 33.9
     - scratch, typical
   * - Shunt cap of 1.0 pF at the coupling gates
     - 11.6
     - 21.4
     - 33.8
     - scratch, typical
   * - Saturated coupling pair with 4.7 kOhm across X2
     - 15.6 to 21.5
     - 5.8 to 9.1
     - 27.6 to 30.0
     - scratch, typical, centre moved to 368-379 MHz


The shunt caps load X1 through the coupling capacitor and detune
resonator 1. The saturated coupling pair moves the tail current and so M2's
current in resonator 2 (the folded balance of the first cut's design note
6), which detuned it by 7%. With the common-mode loop that the section
gains, that balance no longer sets M2's current, and the saturated coupling
pair with a defined load across X2 becomes the better choice.

5. Hold switches
~~~~~~~~~~~~~~~~

Each gate of gm_input, gm_couple and out_buffer is held on its line (vgl,
vgi, vgb) through a CMOS pair while os is high, with half-size dummies
(gate on the opposite phase, drain and source on the gate) that take back
the channel charge at release. At 1.08 V and -20 C the NMOS sees 0.1 to
0.4 V of gate drive at these levels, so the PMOS carries the hold. With
a 2 um PMOS the gm_input and gm_couple gates lagged their lines by 6 to
9 mV at release at slow_cold and slow_fast_rc. The PMOS is now 4 um (NMOS
1 um, dummies 2 um and 0.5 um), and every gate is within 1.7 mV of its
line at release at slow_fast_rc (scratch wake without the tone, code 8).
The channel charge of the 4 um PMOS is about 2 fC, under 2 mV on the 1 pF
and 0.5 pF gate nodes before the dummies take it back.

After release the gm_couple gates still move by 8 to 21 mV, because X1,
the other plate of their coupling capacitor, is not held and moves by
about 100 mV. That is the hold of X, which the section owns.

6. Whole path at typical
~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/boltpass.toml wake --corner typical`` and
``... codestep --corner typical`` (schematic), first cut (1.2 us stretch) and
now (1.0 us stretch, commit 737e019):

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Now
   * - wake_ns, against the settled final
     - 155.3
     - 264.3
   * - wake_short_ns
     - 159.8
     - 251.5
   * - wake_drift_db
     - 0.64
     - 0.125
   * - Transient gain less AC gain (dB)
     - 2.46
     - 2.39
   * - X1 swing per side (mV)
     - 23.9
     - 32.6
   * - X2 swing per side (mV)
     - 95.4
     - 81.5
   * - Z1 error at release (mV)
     - -18.6
     - -26.4
   * - X1 error at release (mV)
     - +88
     - +125
   * - codestep worst_ratio
     - 0.717
     - 0.957
   * - power (mW), ``... power --corner typical``
     - 4.92
     - 4.98


The wake and codestep rows follow resonator 1 and 2 after the hold. The
input stage now reaches full current later in the hold than the first
cut's, whose gate line came from the bias with its own boost, so X1 sits
higher during the hold and Z1 is released further from its level. The
codestep failure is resonator 2 oscillating at code 0 near 297 MHz after a
wake, with or without a step.

7. Corners
~~~~~~~~~~

Each figure below is from ``signoff sim signoff/boltpass.toml BENCH --corner
CORNER`` on the schematic, with the wake bench's 1.0 us stretch. First-cut
figures at slow_fast_rc and the first cut's codestep at the three other
corners came from the same command on a copy of the configuration that
points at the first cut's leaf netlists (commit f8e7a3e); the first cut's
other corner figures are the README's.

The trim bench, now (first cut in parentheses):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Noise (nV/rtHz)
     - Rejection (dB)
     - Best code
     - Centre error (%)
   * - typical
     - 18.13 (19.36)
     - 10.91 (11.45)
     - 33.34 (31.68)
     - 8
     - 0.58
   * - slow_cold
     - 9.80 (11.1)
     - 11.49 (11.98)
     - 32.32 (30.7)
     - 15
     - 11.21
   * - fast_hot
     - 10.30 (11.8)
     - 25.39 (22.9)
     - 25.87 (25.2)
     - 0
     - 0.94
   * - slow_fast_rc
     - 7.77 (5.82)
     - 11.88 (16.86)
     - 24.76 (21.63)
     - 10
     - 0.38


The trim figures are from commit 737e019. Noise at fast_hot rose by
2.5 nV/rtHz, because the halved coupling gain
divides resonator 2's noise by less where the sections' Q has collapsed
(loaded Q 3.5 to 4.9). The fix of that row is the section's Q.

The wake bench, now:

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns
     - wake_short_ns
     - wake_drift_db
     - Gain less AC (dB)
     - X1, X2 swing (mV)
     - Z1, X1 error at release (mV)
   * - typical
     - 264.3
     - 251.5
     - 0.125
     - 2.39
     - 32.6, 81.5
     - -26.4, +125
   * - slow_cold
     - 826.9
     - not measured
     - 2.63
     - -7.92
     - 15.2, 7.5
     - -147.4, +204.5
   * - fast_hot
     - 829.4
     - 452.2
     - 2.87
     - 10.37
     - 23.2, 81.3
     - -17.1, +95.1
   * - slow_fast_rc
     - 871.5
     - not measured
     - 7.67
     - 6.11
     - 26.1, 38.5
     - -152.1, +220.8


The wake and codestep figures of this section are from commit 737e019.
At slow_cold and slow_fast_rc the second stretch ends 2.5 and 7.5 dB from
the settled final, so wake_short can't be timed and the bench exits with a
failure after printing the other figures. Every wake row follows Z and X
at release.

The kick bench at typical (commit 11bf1a3, before the pull-down on vgl,
which draws under 50 nA when enabled): stability 0.021 over the 16 codes
(met), stability_mismatch 1.136 at sample 2 (first cut 0.74), both from
``signoff sim signoff/boltpass.toml kick --corner typical``.

The codestep bench, worst_ratio now (first cut): typical 0.957 (0.717),
slow_cold 0.374 (0.346), fast_hot 0.282 (0.463), slow_fast_rc 0.377
(0.351). Only typical misses, through resonator 2 oscillating at code 0
after a wake.

8. Open: the input stage turns on late in the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's wake bench, rerun with the 1.0 us stretch on the first
cut's netlists, released Z1 67 mV low at slow_cold and 52 mV low at
slow_fast_rc; the path now releases it 147 and 152 mV low (wake 854 and
720 ns in the first cut, 827 and 872 ns now). Scratch wakes without the
tone at slow_fast_rc (code 8) show why. vbp, which drives the folded
sources and the new replica alike, falls only 60 to 90 ns after the enable
edge, while vgi, with the bias's own boost, is up within 40 ns. The first
cut's pair was therefore conducting when its folded sources turned on. Now
vgl rises with vbp, the gates lag the line by about 45 mV while it climbs
18 mV/ns, and X1 peaks at 0.82 V about 90 ns after the edge, which Cc
carries into Z1 (0.71 V against 0.61 V settled). A 4 um NMOS hold switch
did not change the peak (0.87 V, scratch, slow_fast_rc).

The cure is a gate line at the new pair's level that is up before vbp:
vgi made by the bias as one finger of the new pair (4 um, about 27 uA at
typical) with its source at the tail level, about 0.15 V, under the bias's
own boost. gm_input can then take vgi again and drop its replica and
boost. This was not done here because vgi belongs to the bias, and gm_couple
still uses today's vgi.

9. Power-down current
~~~~~~~~~~~~~~~~~~~~~

With the wide input pair the power-down current at fast_hot rose from
2.91 uA (first cut) to 3.50 uA (``signoff sim signoff/boltpass.toml pd
--corner fast_hot``, schematic), above the 3 uA of the specification. The
operating point of that run shows the path: Y of every active inductor
rests at 1.19 V while disabled, so M2 conducts about 0.67 uA a side into X1,
which sits at 0.90 V, and every device from X1 to vss carries it away. The
80 um pair took 0.31 uA a side with its gate line floating at 35 mV.

A long, narrow NMOS (0.15/10 um) now pulls vgl to vss while vbp is high,
which leaves the pair's gates at 8 mV and its leakage at 0.18 uA a side:
3.25 uA in all, still above the limit. Attempts, same command and corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power-down current (uA)
     - Noise at typical (nV/rtHz)
   * - First cut
     - 2.91
     - 11.45
   * - 80 um pair, vgl floating
     - 3.50
     - 11.04
   * - 80 um pair, pair and replica 0.2 um long
     - 3.87
     - 12.17
   * - 80 um pair, vgl pulled down by an inverter from vgi
     - 3.19
     - not run
   * - 40 um pair, vgl pulled down by an inverter from vgi
     - 3.04
     - 12.89
   * - 80 um pair, vgl pulled down by the 0.15/10 um NMOS on vbp
     - 3.25
     - 10.91


A narrower pair gives back the noise that the saturated pair gained. The
cause lies in Y resting high while disabled, against the plan's X and Y
near 0 V, which the section owns. With Y low, X1 falls and the pair's
drain-source voltage with it.

7. Hold of the ladder end of Cc
-------------------------------
Every figure below comes from the schematic. Figures marked "scratch" come
from ngspice decks under build/diag that include the header and cells of a
``signoff sim`` run folder, run on one thread. They are design exploration,
not sign-off runs. Every other figure names its ``signoff sim`` command.

The hold was built and measured in two attempts (commit a524c3d holds the
second). Both made rows worse than on main, so the design on this branch is
main's again. This note records the design, the figures and the causes
found.

1. Design of the attempt
~~~~~~~~~~~~~~~~~~~~~~~~

Each section's cm_loop gained a follower that drives vxh while os is high.
Each active inductor gained a CMOS switch from the ladder end r to vxh, with
half-size dummies on r, driven by os and osb.

The follower is a flipped voltage follower. A PMOS current source at vbp
(12u/0.5u, 1.5 units, about 28 uA at typical) feeds the drain d of an NMOS
follower MF (12u/0.5u, three 4 um fingers) whose gate is on yr and whose
source is vxh. A long shunt NMOS (1u/2u) with its gate on d sinks the
follower's current and any load current. A series PMOS on osb turns the
source off while os is low, and two small NMOS pull d to vss while os is low
or the filter is disabled.

The follower's gate sits on yr, not on xr, because xr is not X's level.
Scratch operating points at code 8 gave these levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - xr (V)
     - X settled (V)
     - xr - X (mV)
   * - typical
     - 0.269
     - 0.325
     - -56
   * - slow_cold
     - 0.170
     - 0.213
     - -43
   * - fast_hot
     - 0.393
     - 0.464
     - -71


Y sits within 4 mV of yr, and the replica diode MR runs at about twice M2's
current density (one unit in 4 um against 2.1 units in 16 um), so its Vgs is
larger than M2's. Changing MR or RX would move yr, Y and the whole operating
point, so the replica was left alone and the follower was made a copy of M2's
density and body instead (1.5 units in 12 um, source at X's level). Scratch
operating points with the follower always on and 20 uA drawn from or fed
into vxh gave these levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - vxh - X, no load (mV)
     - sourcing 20 uA (mV)
     - sinking 20 uA (mV)
   * - typical
     - +3.0
     - -25.8
     - +18.2
   * - slow_cold
     - +0.8
     - fails (source limit)
     - +16.2
   * - fast_hot
     - +9.9
     - -8.0
     - +29.7
   * - slow_fast_rc
     - +6.0
     - fails (source limit)
     - +22.6


Against the unloaded level, the output resistance over 20 uA is therefore
0.8 to 1.4 kOhm, not well under 1 kOhm, and the follower cannot source
20 uA at the slow corners, where 1.5 units are below 20 uA.

The switch was 4 um NMOS and 4 um PMOS at 0.13 um, with 2 um dummies.

Port changes of the attempt (reverted with it): cm_loop became
``vdd vss xp xn yp yn vbp vbn enb os osb vpx vpy vxh``, active_inductor gained
``vxh`` after ``t14``, and resonator.spice wired both. The resonator's own ports
did not change.

2. Figures
~~~~~~~~~~

The wake bench was run on main and on each attempt with
``taskset -c 0-2 signoff sim signoff/boltpass.toml wake --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3``.
Main is commit 1882510 (out build/sim-wake-main). Attempt 1 is the follower
and the r switch with the Z switch unchanged (1 um), from the working tree
before commit a524c3d (out build/sim-wake). Attempt 2 is commit a524c3d,
which also widened the Z switch (section 4, out build/sim-wake2). Errors are
at the fall of os against the enabled operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - main
     - attempt 1
     - attempt 2
   * - typical
     - z1 / z2 release (mV)
     - -25.5 / -18.8
     - -7.1 / -9.8
     - -3.3 / -3.3
   * - typical
     - x1 / x2 release (mV)
     - -24.9 / -1.2
     - -4.9 / -8.4
     - -2.5 / -2.7
   * - typical
     - wake_ns
     - 147.8
     - 199.9
     - 204.8
   * - typical
     - wake_short_ns
     - 187.1
     - 204.4
     - 209.4
   * - typical
     - wake_drift_db
     - 0.148
     - 0.087
     - 0.065
   * - slow_cold
     - z1 / z2 release (mV)
     - -119.8 / -92.3
     - -124.6 / -107.9
     - -68.4 / -55.1
   * - slow_cold
     - x1 / x2 release (mV)
     - +322 / +288
     - +317 / +302
     - +229 / +187
   * - slow_cold
     - wake_ns
     - 727.8
     - 693.1
     - 457.6
   * - slow_cold
     - wake_short_ns
     - 189.5
     - 402.7
     - 226.7
   * - slow_cold
     - wake_drift_db
     - 1.834
     - 1.638
     - 0.820
   * - fast_hot
     - z1 / z2 release (mV)
     - -5.4 / -5.2
     - -5.2 / -5.2
     - -4.7 / -4.7
   * - fast_hot
     - x1 / x2 release (mV)
     - -1.2 / -1.0
     - -1.3 / -1.3
     - -1.6 / -1.7
   * - fast_hot
     - wake_ns
     - 142.9
     - 157.7
     - 162.7
   * - fast_hot
     - wake_short_ns
     - 144.9
     - 159.8
     - 162.3
   * - fast_hot
     - wake_drift_db
     - 0.074
     - 0.105
     - 0.096
   * - slow_fast_rc
     - z1 / z2 release (mV)
     - -125.5 / -90.5
     - -137.6 / -115.5
     - -82.4 / -55.4
   * - slow_fast_rc
     - x1 / x2 release (mV)
     - +301 / +250
     - +304 / +281
     - +231 / +151
   * - slow_fast_rc
     - wake_ns
     - 636.1
     - 422.9
     - 846.7
   * - slow_fast_rc
     - wake_short_ns
     - 308.5
     - 263.9
     - not measured (bench failed)
   * - slow_fast_rc
     - wake_drift_db
     - 1.856
     - 0.745
     - 2.979


At slow_fast_rc, attempt 2's bench failed on the second stretch ("envelope
outside the tolerance at the end of the record"). That is a failed measure,
so it counts against the attempt. The crossings that the run holds (``at``
rows) were measured on main at typical only (wake_ns 150.3 at -20 C, 187.5
at 85 C); its other crossings did not run (section 3, failure 1). Attempt 2
gave 165.2 and 202.4 ns at those two. Both attempts' runs were stopped during
their crossings, once the four corners had shown the rows.

Trim at typical, ``signoff sim signoff/boltpass.toml trim --corner typical --samples 0``
(main from an export of commit 1882510 under build/base-src, out
build/sim-trim-base; attempt 2 out build/sim-trim). An export of main's
later tip f855500 (out build/sim-trim-main) gave the same figures at
typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - main
     - attempt 2
   * - Best code
     - 8
     - 10
   * - Untrimmed error at code 8 (%)
     - -1.20
     - -5.17
   * - Centre error at best code (%)
     - 1.20
     - 0.38
   * - Gain (dB)
     - 12.33
     - 11.17
   * - Rejection at 915 MHz (dB)
     - 28.06
     - 26.89
   * - Noise (nV/rtHz)
     - 11.61
     - 11.76
   * - Loaded Q at best code
     - 4.05
     - 3.84


Kick at typical, ``signoff sim signoff/boltpass.toml kick --corner typical --samples 0``
gave a worst decay ratio of 0.0032 on attempt 2 (out build/sim-kick, 30
values in the stability row) and 0.0030 on main (export of commit 1882510,
out build/sim-kick-base, 31 values). Why the row held one value fewer on the
attempt was not looked into.

3. Failures met
~~~~~~~~~~~~~~~

1. The main baseline's crossings failed with "Too many parameters for
   subcircuit type active_inductor". The run reads spice/resonator.spice
   from the worktree at each deck, and the file was edited while the run
   went on. The four corners had read it before the edit and are valid.
   Fix: no source file is edited while a run is going.
2. xr sits 43 to 71 mV below X (section 1). Fix: the follower takes yr and
   copies M2's density instead.
3. A first follower of one unit (8u/0.5u, shunt 2u/1u) sat 11 to 45 mV below X
   and could not source 20 uA (scratch). At fast_hot its drain sat 0.07 V
   above its source. Fix: 1.5 units and a longer shunt (section 1 sizes).
4. At slow_cold the follower rails during the hold. A scratch transient of
   attempt 1 (wake deck of build/sim-wake, slow_cold, to 330 ns) shows d at
   vdd from 170 ns to the release and vxh at 0.37 to 0.45 V against 0.21 V
   settled, because X sits at 0.53 V and the shunt (1u/2u) cannot sink
   what the ladder carries from it.

4. What still moves Z
~~~~~~~~~~~~~~~~~~~~~

The same scratch transient shows the cause of the slow corners' Z error.
Over the hold's last 100 ns vz is 0.55 to 0.62 V against its settled
0.596 V, but Z sits at 0.37 to 0.45 V and follows r through Cc. At 1.08 V
and -20 C the NMOS of the 1 um Z switch has 0.48 V of gate drive and the
PMOS 0.6 V, both near their thresholds, and Z does not move toward vz, so
the switch barely conducts and Z is not held. Z then settles through
rhigh times Cc with X's gain, and X follows Z (X's error is 2.4 to 3.8 times
Z's, opposite in sign). The r hold alone did not change this
(attempt 1, slow_cold and slow_fast_rc).

Attempt 2 widened the Z switch to 4 um NMOS and 8 um PMOS with half-size
dummies. It cut Z's error by a third to nearly a half at slow_cold and
slow_fast_rc and cut the
drift at typical and slow_cold. But the switches' junction and overlap
capacitance on Z and r lowered the centre by 4 % at code 8 (trim, typical),
cost 1.2 dB of gain and 1.2 dB of rejection, and the slow_fast_rc wake grew
to 846.7 ns with the second stretch never settling.

At typical and fast_hot Z's error is small in every version, but the wake
grows by 15 to 57 ns. The likely cause, not separated by a run, is that
the r switches of both sides meet on vxh, so during the hold they short the
two ladder ends together and the tank has no Q enhancement. The envelope
then rings up only after release, where on main it is already up when os
falls.

5. Rows against main
~~~~~~~~~~~~~~~~~~~~

Against main, the attempts change the wake rows as follows (worst over the
four corners). Attempt 1: wake 727.8 to 693.1 ns, wake_short 308.5 to 402.7
ns (now over 400), wake_drift 1.856 to 1.638 dB. Attempt 2: wake 727.8 to
846.7 ns, wake_short not measured at slow_fast_rc, wake_drift 1.856 to 2.979
dB, and at typical trim the rejection and gain fall. Neither is kept.

6. Open points
~~~~~~~~~~~~~~

- Z's switch must conduct at slow_cold without loading Z. A switch with its
  gate boosted above vdd, or vz and Z held lower where the NMOS conducts,
  are the candidates. The extra capacitance can be taken out of CZ, which
  needs a trim run at every corner.
- A hold of r must not short the two sides differentially during the hold.
  One follower per side, or a hold of X's common mode only, would keep the
  tank's Q.
- The slow corners' X error during the hold is about 0.3 V, far more than a
  20 uA follower can pull through the ladder at code 15, so it has to be
  removed at its source (Z) first.
- benches/cmloop.sp holds its own copy of the resonator with the port lists
  of active_inductor and cm_loop, so any port change there must be made in
  that copy too.

8. Z hold amplifier and the wake at every corner
------------------------------------------------
Every figure comes from the schematic. Figures marked "scratch" come from
decks under build/diag that include the header and cells of a ``signoff sim``
run folder (slow_cold) or a header written in the same form for the other
corners, run with ngspice on one thread. They have no tone and stop at
400 ns, and the errors are Z and the tank common mode over the 2.5 ns before
the fall of os, against the enabled operating point at the same code.
They are design exploration, not sign-off runs. Every other figure names
its ``signoff sim`` command.

1. Design
~~~~~~~~~

While os is high a five-transistor amplifier in each active inductor drives
Z through a PMOS switch (MTP, 8u/0.13u in two fingers, well on the amplifier
output zh, inner diffusion on Z) and senses Z through a second, small PMOS
switch (MTS, 1u, well on zs) on the gate of its inverting input. The hold
loop therefore puts Z on vz whatever MTP's resistance, and vz only sees the
gate of MHR. There is no dummy (failure 7). The amplifier has an
8-unit tail on vbn (MHT, about 80 uA, switched by MHE on os), a 16u/1u NMOS
pair (MHS, MHR) and a 64u/0.5u PMOS mirror (MHA, MHB). MHO holds the mirror
off once os falls. With en low vbn is at 0 V, so the amplifier draws no
current, and RZ takes Z to vz, which is at 0 V.

The hold one-shot of wake_hold ends about 100 ns after boost in place of
40 ns (RO2 95 k in place of 38 k), because the Y loop of each section is
still settling at the end of the old hold at slow_fast_rc (failure 6).

No port list changed.

2. Design failures met
~~~~~~~~~~~~~~~~~~~~~~

1. The old 1u CMOS pair did not hold Z at the slow corners. Its NMOS has
   about 0.45 V of gate drive at 1.08 V and -20 C with Z near 0.6 V, and its
   PMOS has 0.6 V with its well on vdd. Z follows r through Cc during the
   hold (0.43 to 0.61 V at slow_cold while vz is 0.59 V) and is released
   121 mV low (scratch, slow_cold, code 15).
2. A wider switch from vz (NMOS 4u, PMOS 16u with its well on vz) halves
   Z's error, but vz itself then sags 48 mV at release, because the line
   charges Cc of four sections multiplied by X's gain (scratch, slow_cold).
   With an ideal copy of vz behind the same switch Z was released 10 mV low
   and X 40 mV low, so the line, not the switch alone, sets the error.
3. A 20 uA follower driving Z through the switch could not charge that
   load fast enough (Z 92 mV low, scratch, slow_cold). Sensing Z itself
   and raising the tail to 80 uA brought Z to 7 to 8 mV low at slow_cold
   and 13 mV low at slow_fast_rc (scratch).
4. Sensing Z with the pair's gate on Z adds about 60 fF of gate to Z, so the
   sense goes through its own small switch (MTS) and the gate sits on zs.
5. With a 16u/0.5u mirror the amplifier held Z 9.5 mV below vz at
   slow_fast_rc (scratch, hold 40 ns longer). The mirror's diode sat at
   0.39 V against 0.61 V at the output, and the drain mismatch sets the
   offset. A 64u/0.5u mirror runs near its threshold, puts da at 0.56 V and
   cuts the offset to 3 mV (scratch).
6. At slow_fast_rc X is still 20 mV high at release with Z within 4 mV
   (scratch, hold 40 ns longer), because Y is 28 mV above its final and
   falls by about 0.6 mV/ns: the Y loop of the section has not settled.
   X then falls after release and takes Z with it through Cc. A hold that
   ends 100 ns after boost (RO2 95 k) in place of 80 ns (76 k) brought X to
   14.5 mV high (scratch) and the drift from 0.1011 to 0.0593 dB (table).
7. A 12u drive switch (one finger pair, source on Z) with a 6u dummy on Z
   lowered every centre at slow_cold by 2.2 to 2.6 % (code 0 from 244.6 to
   238.2 MHz, code 15 from 423.7 to 415.0 MHz, from the search of the wake
   bench), and code 0 then had no -3 dB point above the 200 MHz start of the
   search, so the wake bench failed at slow_cold (build/sim-wake-c). The
   dummy changed Z at release by under 0.5 mV (scratch, slow_cold, code 14:
   -1.2 mV with it, -0.9 mV without). The switch is now 8u with its inner
   diffusion on Z and no dummy.
8. At release the tail of each amplifier turns off and the channel charge
   of the four MHR gates lifts vz by about 7 mV for a few ns (scratch,
   slow_cold). Z and X then lie 2 to 3 mV and 4 to 5 mV above their finals
   40 ns after the release and are still coming down.
9. The amplifier's offset changes sign over the corners. Z is released
   9.3 mV high at typical and 20.2 mV high at fast_hot (X within 2.2 mV,
   because the Y loop holds it), against 1 to 3.6 mV low at the slow
   corners. The mirror's diode sits near vdd less a PMOS threshold, well
   above zh at the fast corners, so the drain mismatch that failure 5 cut
   at slow_fast_rc turns over. Z then settles through RZ over 600 to 700 ns
   (z_settle_ns). The drift stays at 0.035 and 0.073 dB there. A mirror
   whose diode follows zh (a cascode, or a diode level shifted to vz) is
   the next step. It was not tried.

3. Attempts and figures
~~~~~~~~~~~~~~~~~~~~~~~

The wake bench, ``signoff sim signoff/boltpass.toml wake --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - wake_ns
     - wake_short_ns
     - wake_drift_db
     - Z1 / X1 at release (mV)
     - Out
   * - commit 0e3664e (whole sign-off run)
     - slow_cold
     - 809.5
     - 192
     - 2.68
     - -120 / +318
     - lead's run
   * - commit 0e3664e (whole sign-off run)
     - slow_fast_rc
     - bench failed
     - bench failed
     - 3.63
     - -126 / +301
     - lead's run
   * - first hold amplifier, 16u/0.5u pair and mirror, RO2 38 k (working tree before commit 10cbf17)
     - slow_fast_rc
     - 237.1
     - 219.3
     - 0.147
     - -12.6 / +22.9
     - build/sim-wake-a
   * - 64u mirror, 16u/1u pair, RO2 76 k (commit 10cbf17)
     - slow_fast_rc
     - 242.0
     - 234.1
     - 0.1011
     - -3.6 / +20.8
     - build/sim-wake-b
   * - RO2 95 k, 12u switch and 6u dummy (commit 55696fc)
     - slow_fast_rc
     - 249.4
     - 239.1
     - 0.0593
     - -3.6 / +14.1
     - build/sim-wake-c
   * - RO2 95 k, 12u switch and 6u dummy (commit 55696fc)
     - slow_cold
     - bench failed (search, failure 7)
     -  
     -  
     -  
     - build/sim-wake-c
   * - 8u switch, no dummy (commit 75d9da8)
     - slow_cold
     - 266.8
     - 268.8
     - 0.0469
     - -1.1 / +0.4
     - build/sim-d-sc
   * - 8u switch, no dummy (commit 75d9da8)
     - slow_fast_rc
     - 249.4
     - 241.6
     - 0.0683
     - -3.4 / +14.2
     - build/sim-d-sf
   * - 8u switch, no dummy (commit 75d9da8)
     - typical
     - 239.5
     - 241.6
     - 0.0727
     - +9.3 / -1.2
     - build/sim-d-ty
   * - 8u switch, no dummy (commit 75d9da8)
     - fast_hot
     - 192.4
     - 192.0
     - 0.0351
     - +20.2 / -2.2
     - build/sim-d-fh


The commands were, in order: ``taskset -c 2 signoff sim signoff/boltpass.toml
wake --corner slow_cold -j 1 --out build/sim-wake-base`` (commit 92694e6, same
figures as the lead's run), `taskset -c 2,3 signoff sim
signoff/boltpass.toml wake --corner slow_cold,slow_fast_rc -j 2 --out
build/sim-wake-a`` (stopped after slow_fast_rc), the same with ``--at
temp=-20`` (build/sim-wake-b, stopped during the supply crossings), and from
build/sim-wake-c on ``--at temp=-20 --at vdd=1.08`` (slow corners), ``--at
temp=27 --at vdd=1.2`` (typical) or ``--at temp=85 --at vdd=1.32` (fast_hot),
``--samples 0 -j 2``, so that each run holds the corner alone. The crossings of
the wake rows (typical at -20 and 85 C, the supply ends) were not run.

4. Trim and kick
~~~~~~~~~~~~~~~~

Trim with the hold of commit 75d9da8, ``signoff sim signoff/boltpass.toml
trim --corner CORNER`` with the ``--at`` of section 3. The figures of commit
0e3664e are those of the lead's whole sign-off run (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Centre error (%)
     - Untrimmed at code 8 (%)
     - Gain (dB)
     - Rejection (dB)
     - Noise (nV/rtHz)
     - Out
   * - typical
     - 7
     - 1.77 (1.36)
     - +1.95 (+2.37)
     - 14.24 (14.29)
     - 28.68 (28.7)
     - 11.61 (11.6)
     - build/sim-d-ty
   * - slow_cold
     - 14
     - 1.196 (1.59)
     - -18.6 (-18.3)
     - 3.147 (3.14)
     - 25.54 (25.5)
     - 15.53 (15.5)
     - build/sim-d-sc
   * - fast_hot
     - 2
     - 0.378 (0.07)
     - +23.41 (+23.9)
     - 29.6 (29.93)
     - 39.0 (39.3)
     - 10.35 (10.4)
     - build/sim-d-fh
   * - slow_fast_rc
     - 7
     - 1.251 (0.83)
     - +1.99 (+2.42)
     - 5.637 (5.66)
     - 22.53 (22.5)
     - 13.96 (13.9)
     - build/sim-d-sf


Figures in parentheses are commit 0e3664e from the lead's whole sign-off
run (README and signoff/pending). The hold devices on Z (MTP's inner
diffusion and MTS) lower the centre by about 0.4 % at typical and
slow_fast_rc against the 1u CMOS pair. Every centre row is still within
2 %, but at typical the margin falls from 0.64 to 0.23 %. A CZ smaller by
the added junction would give it back. CZ is not part of this change, and
no run has sized that.

Kick, ``signoff sim signoff/boltpass.toml kick --corner CORNER --samples 0 -j 2``
on commit 75d9da8 (out build/sim-e-fast and build/sim-e-slow):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst decay ratio
     - Result
   * - typical
     - 0.00199
     - met
   * - fast_hot
     - 0.0516
     - met
   * - slow_cold
     - none
     - bench failed: "Transient op failed, timestep too small"
   * - slow_fast_rc
     - none
     - bench failed: code 0 has x1p at 0.818 V before the kick, M2 at 0.012 uA


The stability row is therefore missed at the slow corners with this hold,
where it was met at commit 0e3664e. The likely cause, not yet checked by a
run, is that zh and zs float while os is low: only leakage sets them, so the
kick deck's operating point can put MTP's well (zh) low, forward the
junction of Z into it and hold Z, and with it M1, off (X at 0.818 V is the
off state of M2). An operating point of the same netlist at slow_fast_rc,
code 0, from the scratch deck finds zh at 1.026 V, zs at 1.007 V and X at
0.218 V, so the solution depends on the deck. The fix to try first is a
PMOS on os from vdd to zh and one to zs (as MHO does for da), so that both
sit at vdd whenever the hold is off.

5. Code steps
~~~~~~~~~~~~~

``signoff sim signoff/boltpass.toml codestep kick --corner
slow_cold,slow_fast_rc --samples 0 -j 2`` on commit 75d9da8 (out
build/sim-e-slow): worst_ratio 0.3794 at slow_cold and 0.0032 at
slow_fast_rc, against 0.965 and 0.749 at commit 0e3664e. The row is met at
both slow corners. Code 0 rang after the wake because the wake left Z 120
mV low and X 300 mV high, far from the operating point from which code 0
decays (the kick bench starts there). With Z and X within a few mV at
release the state at the 410 ns step is close to the operating point. The
codestep bench was not run at typical or fast_hot.

6. After the merge: floating wells and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from the schematic, on the merge of this chapter's
hold with the loops of chapter 9 and the budgets of chapter 10.

1. The kick bench stopped with "timestep too small" at slow_cold and had
   x1p at 0.818 V with M2 nearly off at slow_fast_rc. Cause: zh and zs, the
   wells of MTP and MTS, float once os falls, so the operating point could
   pull MTP's well low and clamp Z. Fix: two 1u PMOS pull-ups on os (MHU,
   MSU) take zh and zs to vdd after the hold. The kick then read 0.0013,
   0.0023, 0.0020 and 0.2845 at slow_cold, slow_fast_rc, typical and
   fast_hot (``signoff sim build/lead.toml kick --corner slow_cold,slow_fast_rc,typical,fast_hot --samples 0 -j 4``,
   run sim-k1, where build/lead.toml is signoff/boltpass.toml without the
   rows that carry ``at`` or ``samples``).
2. Power-down current at fast_hot rose from 1.707 uA to 2.795 uA with the
   hold amplifier (``signoff sim build/lead2.toml pd --corner fast_hot --samples 0``,
   run sim-int3). With os high and en low the mirror's leak reached vz
   through MTP, which is on, and Z. A PMOS (MHD) on a local enable (an
   inverter on enb, MIP and MIN) holding the mirror's diode at vdd cut it to
   2.461 uA (run sim-pd2), but then the diode's node leaked 162 nA per
   active inductor through MHR and the tail, whose switch MHE is on while
   os is high (scratch, device currents of resonator 1 over the last
   200 ns). An NMOS (MHF) on the same local enable in series with the tail
   brought the figure to 1.892 uA (run sim-pd3). The plan's 1.5 uA is still
   missed (pending ``pd_budget``).
3. On the fixed hold, ``signoff sim build/lead2.toml wake codestep --corner slow_fast_rc,slow_cold,typical,fast_hot --samples 0 -j 4``
   (run sim-w2) read wake 254.4, 266.8, 239.5 and 187.5 ns, wake_short
   239.1, 268.8, 244.1 and 187.1 ns, wake_drift 0.089, 0.051, 0.074 and
   0.040 dB, and codestep 0.0017, 0.069, 0.0013 and 0.066 at slow_fast_rc,
   slow_cold, typical and fast_hot: every one met. The startup bench's
   settling grew with the longer hold, to 284.9 ns at slow_cold against
   the 300 ns limit (``signoff sim build/lead2.toml startup --corner slow_cold,slow_fast_rc,fast_hot --samples 0``,
   run sim-st1), 243.7 ns at typical (run sim-int1).


9. Section terms and loop bandwidth
-----------------------------------
Every figure here comes from the schematic. Each names the ``signoff sim``
command that made it and its output folder under build/ (the run). All runs
were made under ``taskset`` on cores 4 and 5. The kept design is that of
commit 081d539 (loops of run sim-cm6); runs sim-s6, sim-s6c, sim-k6, sim-t6a
and sim-t6b were made on it.

1. Section terms
~~~~~~~~~~~~~~~~

The section bench now prints, at each code, Rf, the capacitance of the
ladder's nodes and C_X as notes. They come from five more AC sweeps per code
in which the input source is off and a differential test current drives one
node of resonator 1 (X, Y, Z, the ladder's first tap n0 and its Cc end r).
The five responses at each frequency form the node impedance matrix, whose
inverse is the node admittance matrix Y of those five nodes.

.. list-table::
   :header-rows: 1

   * - Term
     - Definition
     - Frequency
   * - Rf
     - Re(-1/Y[x,n0]) + Re(-1/Y[n0,r]), R0 and the rest of the ladder in series
     - 1 MHz (also printed at 403.5 MHz)
   * - Ladder capacitance
     - Im of the row sums of n0 and r, over omega: every capacitance of the ladder's nodes from n0 to r to ground or to the switch gates
     - 1 MHz
   * - C_X
     - Im(Y[x,x] + Y[x,n0]) over omega: X to ground and to the held nodes (Cgs2 included), R0's series branch left out
     - 403.5 MHz


C_X is taken at 403.5 MHz because neg_gm's gate coupling (96 fF into
100 kOhm) turns its transconductance into a large susceptance at 1 MHz.

The table below is from
``signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 1``
(run sim-s6), typical corner; the run was
stopped after typical to free the core, and the other corners' terms are in
section 1.1.

.. list-table::
   :header-rows: 1

   * - Code
     - Rf at 1 MHz (kOhm)
     - Rf at 403.5 MHz (kOhm)
     - Ladder (fF)
     - C_X (fF)
     - Section centre at X1 (MHz)
   * - 0
     - 9.877
     - 8.382
     - 189.8
     - 496.9
     - 284.005
   * - 1
     - 8.956
     - 7.953
     - 196.3
     - 497.0
     - 295.266
   * - 2
     - 8.113
     - 7.420
     - 202.8
     - 497.3
     - 307.023
   * - 3
     - 7.342
     - 6.846
     - 209.3
     - 497.7
     - 319.207
   * - 4
     - 6.639
     - 6.270
     - 215.8
     - 498.3
     - 331.780
   * - 5
     - 5.999
     - 5.716
     - 222.3
     - 498.9
     - 344.734
   * - 6
     - 5.418
     - 5.195
     - 228.9
     - 499.5
     - 358.081
   * - 7
     - 4.890
     - 4.712
     - 235.4
     - 499.8
     - 371.843
   * - 8
     - 4.412
     - 4.268
     - 241.9
     - 499.6
     - 386.074
   * - 9
     - 3.981
     - 3.863
     - 248.4
     - 499.0
     - 400.830
   * - 10
     - 3.593
     - 3.496
     - 254.9
     - 498.3
     - 416.187
   * - 11
     - 3.245
     - 3.163
     - 261.4
     - 497.8
     - 432.234
   * - 12
     - 2.933
     - 2.865
     - 267.9
     - 497.4
     - 449.073
   * - 13
     - 2.655
     - 2.599
     - 274.4
     - 497.1
     - 466.770
   * - 14
     - 2.409
     - 2.365
     - 280.9
     - 496.9
     - 485.312
   * - 15
     - 2.190
     - 2.161
     - 287.4
     - 496.8
     - 504.554


Rf falls to 2.19 kOhm at code 15. Scaled from code 0 (9.88 kOhm over about
35 um of rppd with every switch open), R0 and A14 give about 0.53 kOhm, so
the fourteen closed switches (8u/0.13u each) add about 1.6 kOhm, and the top
of the range is set by their on-resistance more than by the ladder. Each
switch that closes adds about 6.5 fF to the ladder's nodes (190 to 287 fF
from code 0 to 15), and the ladder's distributed capacitance lowers its
resistance at 403.5 MHz by 15 % at code 0 and by 1 % at code 15. C_X stays
within 497 to 500 fF over the codes.

1.1 Other corners at code 0
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table below is from
``signoff sim build/fast.toml section --corner slow_cold,fast_hot,slow_fast_rc --at every_code=0 --samples 0 -j 1``
(run sim-s6c, same design), code 0 only; the typical row is code 0 of run
sim-s6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rf at 1 MHz (kOhm)
     - Rf at 403.5 MHz (kOhm)
     - Ladder (fF)
     - C_X (fF)
     - M2 against 2.4 MU1 (%)
   * - typical
     - 9.877
     - 8.382
     - 189.8
     - 496.9
     - +2.0
   * - slow_cold
     - 10.734
     - 8.694
     - 195.9
     - 513.8
     - +5.3
   * - fast_hot
     - 9.028
     - 7.965
     - 182.9
     - 476.2
     - -0.5
   * - slow_fast_rc
     - 8.995
     - 7.794
     - 195.5
     - 477.5
     - +7.8


M2's design value is now 2.4 times MU1's current, because the copies shrank
with MU1 (section 2). M2 carries 23.56, 64.88 and 32.07 uA at slow_cold,
fast_hot and slow_fast_rc against 22.78, 64.34 and 31.17 uA on the base
(``signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``,
run sim-base on commit 92694e6).

2. Common-mode loop bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two loops' unity-gain frequencies must lie in 10 to 40 MHz at every
corner, with a phase margin of at least 45 degrees and at most 50 uA in the
loops of one section. The base (commit 92694e6) missed the M2 loop at
slow_cold and the current at fast_hot (the pending list names the Y loop at
8.1 MHz; this run reads 8.1 MHz for the M2 loop and 13.8 MHz for the Y
loop), because the loops' bias units grow by
3 to 1 from slow_cold to fast_hot. Since each loop's gain tracks its own
current (weak inversion pairs), its unity-gain frequency spreads about
2.4 to 1 over the corners, which fits in the 4 to 1 window once the centre
of the spread is placed. The current was found by running the replica of
Y and X at a quarter unit and the M2 loop's PMOS source at 7/8 of a unit,
and the bandwidth by giving the Y loop's tail 7/16 of a unit and dropping C1,
so that neg_gm's PMOS gates alone load vpx.

Every row below comes from
``signoff sim signoff/boltpass.toml cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``
(sim-base also ran the section bench, sim-cm6 ran with ``-j 1``), figures
typical / slow_cold / fast_hot / slow_fast_rc.

.. list-table::
   :header-rows: 1

   * - Run
     - Change from the base
     - M2 loop (MHz)
     - Y loop (MHz)
     - Current (uA)
     - Worst margin (deg)
   * - sim-base
     - none (the bench's tank still at 6.0 um)
     - 14.04 / 8.13 / 21.30 / 12.97
     - 24.26 / 13.83 / 34.59 / 19.69
     - 45.74 / 25.42 / 76.76 / 33.98
     - 101.4
   * - sim-cm1
     - C1 0.17 pF, Y loop tail and replica at a quarter unit (MR 1u, RX 112 um)
     - 17.59 / 10.83 / 25.91 / 16.36
     - 12.03 / 5.89 / 17.93 / 8.44
     - 27.41 / 15.14 / 46.30 / 20.27
     - 101.1
   * - sim-cm2
     - as sim-cm1, MU1 and the copies at 3/4 (6u, 3.75u), no C1, tail at half a unit
     - 16.19 / 9.89 / 23.71 / 14.48
     - 22.43 / 13.47 / 30.25 / 18.50
     - 27.61 / 15.16 / 46.92 / 20.45
     - 104.1
   * - sim-cm3
     - as sim-cm2, MU1 and the copies at 7/8 (7u, 4.375u), tail 7/16
     - 19.33 / 12.09 / 27.92 / 17.46
     - 20.52 / 12.02 / 28.06 / 16.61
     - 28.61 / 15.73 / 48.54 / 21.18
     - 103.8
   * - sim-cm5
     - as sim-cm3, copies 4.6u, MR 1.6u (operating point restored)
     - 20.08 / 12.37 / 28.97 / 17.87
     - 20.26 / 11.44 / 28.46 / 16.21
     - 28.52 / 15.67 / 48.42 / 21.10
     - 102.7
   * - sim-cm6
     - as sim-cm5, copies 4.5u (kept)
     - 19.57 / 11.97 / 28.33 / 17.37
     - 20.07 / 11.31 / 28.29 / 16.04
     - 28.52 / 15.67 / 48.42 / 21.10
     - 103.0


sim-cm3 met every loop row but moved the operating point: the 1u replica
diode (narrow-channel Vth) put Y 32 to 47 mV and X 25 to 37 mV above the
base, and M2 carried 7 to 10 % more than before. The filter's Q rose at every
corner and fast_hot oscillated (section 3, run sim-tk3). A 2u diode put X 10
to 14 mV below the base; 1.6u with copies of 4.6u put X within 4 mV and M2
within 3 % of the base at every corner
(``signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --at every_code=0 --samples 0 -j 2``,
runs sim-op4 and sim-op5). On sim-cm5 the kick bench read 0.5167 at fast_hot,
code 0 (run sim-tk5), against 0.081 on the base, most likely because the
smaller copies load X less and M2 ran 2 % higher there; copies of 4.5u
(sim-cm6) read
0.3406 (``signoff sim signoff/boltpass.toml kick --corner fast_hot --samples 0 -j 1``,
run sim-k6).

3. Slow-corner Q
~~~~~~~~~~~~~~~~

The loaded Q at slow_cold and slow_fast_rc stays near 3.2 and 2.6 on the
kept design, as on the base. Two levers were tried, each on top of the kept
loops (sim-cm6): the tank level (seen in sim-cm3) and R_L's
share of M1's current against MP, with the ladder's lengths scaled with
R_L so that Rf G_Y, and with it the range, stays about the same. Neither is
kept. Alone, each lifts the slow corners' Q but drives fast_hot towards oscillation,
because G_Y and the tank loss fall at every corner, and fast_hot already
sits closest to the edge (filter Q 9 to 77 over the codes there).

Trim figures come from
``signoff sim build/fast.toml trim --corner CORNERS --samples 0 -j 1``, where
build/fast.toml is signoff/boltpass.toml without the rows that carry ``at`` or
``samples`` (same benches, corners and limits); the R_L runs use copies
(build/fast-rl*.toml) that point at netlists of the changed active_inductor
(and, for sim-rl3, neg_gm) under build/, with the kept cm_loop. Figures are
typical / slow_cold / fast_hot / slow_fast_rc; "-" marks a corner not run.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Loaded Q at best code
     - Gain (dB)
     - Rejection (dB)
     - Noise (nV/rtHz)
     - Widest step (%)
     - Highest Q over the codes
     - Kick, worst
   * - base (sign-off run on 0e3664e)
     - none
     - 4.2 / 3.2 / 13 to 15 / 2.6
     - 14.3 / 3.1 / 29.9 / 5.7
     - 28.7 / 25.5 / 39.3 / 22.5
     - 11.6 / 15.5 / 10.4 / 13.9
     - 3.92 / 3.83 / 3.85 / 3.53
     - -
     - 0.081
   * - sim-t6a, sim-t6b (kept)
     - loops of sim-cm6
     - 4.27 / 3.22 / 18.1 / 2.64
     - 14.73 / 3.59 / 31.92 / 5.97
     - 29.06 / 25.81 / 41.19 / 22.71
     - 11.41 / 15.20 / 10.10 / 13.72
     - 3.91 / 3.82 / 3.83 / 3.53
     - 5.85 / 3.22 / 76.9 / 3.11
     - 0.3406 at fast_hot, code 0 (sim-k6); 0.0023 and 0.0032 at slow_cold and slow_fast_rc (sim-t6b); 0.0028 at typical (sim-t6b)
   * - sim-tk3
     - loops of sim-cm3: X 25 to 37 mV and Y 32 to 47 mV above the base
     - 5.71 / 3.95 / 340 / 3.34
     - 18.68 / 7.73 / 58.56 / 10.52
     - 32.47 / 29.15 / 67.34 / 26.12
     - 10.47 / 12.99 / 9.43 / 11.55
     - 3.85 / 3.73 / 3.78 / 3.41
     - 9.52 / 4.19 / 340 / 3.89
     - 0.963 at fast_hot, code 0
   * - sim-rl1
     - R_L 33 um (4.4 kOhm), R0 and A0 to A14 times 1.2
     - - / 4.58 / 68.3 / -
     - - / 8.62 / 44.12 / -
     - - / 30.95 / 53.43 / -
     - - / 13.69 / 10.07 / -
     - - / 4.31 / 4.35 / -
     - - / 4.58 / 1826 / -
     - not run
   * - sim-rl2
     - R_L 27.5 um (3.6 kOhm), R0 and A0 to A14 times 1.1
     - - / 3.89 / 49.4 / -
     - - / 6.23 / 40.82 / -
     - - / 28.51 / 49.94 / -
     - - / 14.36 / 10.06 / -
     - - / 4.08 / 4.11 / -
     - - / 3.89 / 176 / -
     - 0.937 at fast_hot, code 0 (codes 1 and 2 read 0.824 and 0.507; run sim-rl2k)
   * - sim-rl3
     - as sim-rl2, neg_gm pair 4.0u (from 4.3u)
     - - / 3.67 / 13.9 / -
     - - / 5.29 / 29.27 / -
     - - / 27.61 / 38.50 / -
     - - / 14.76 / 10.39 / -
     - - / 4.10 / 4.11 / -
     - - / 3.67 / 51.6 / -
     - 0.1723 at fast_hot, code 0 (run sim-rl3k)
   * - sim-rl4
     - R_L 27.5 um, R0 and A0 to A14 times 1.05, neg_gm pair 4.0u
     - 4.78 / 3.63 / 17.6 / 2.85
     - 15.27 / 6.02 / 31.49 / 6.79
     - 29.51 / 28.11 / 40.98 / 23.73
     - 11.60 / 14.44 / 10.39 / 13.82
     - 4.08 / 3.99 / 4.00 / 3.71
     - 6.25 / 3.66 / 54.2 / 3.50
     - 0.1843 at fast_hot, code 0, and 0.0029 at typical (run sim-rl4k); slow corners not run


sim-tk3 ran ``signoff sim signoff/boltpass.toml trim kick --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``.
The kept loops' kick figures come from
``signoff sim build/fast.toml trim kick --corner slow_cold,slow_fast_rc,typical --samples 0 -j 1``
(run sim-t6b) and the fast_hot figure from run sim-k6 (section 2).

Per step of R_L, the slow_cold Q rose from 3.22 to 3.89 and 4.58 while the
fast_hot Q at its worst code rose from 77 to 176 and 1826, so the fast_hot
Q grows much faster than the slow corners' Q. With the neg_gm pair cut from
4.3u to 4.0u as well (sim-rl3), the slow_cold Q stays at 3.67 (against
3.22 on the kept design) while the fast_hot Q over the codes falls to 11 to
52 (against 9 to 77), so R_L's share and the pair together trade better
than either alone, and the kick bench reads 0.1723 at fast_hot, code 0,
against 0.3406 on the kept design
(``signoff sim build/fast-rl3.toml kick --corner fast_hot --samples 0 -j 1``,
run sim-rl3k). It is not kept: the ladder scaled by 1.1 widened the
steps to 4.1 % (trim_gap at most 4 %), typical and slow_fast_rc were not
run, and slow_cold still reads 3.67 against the target of 5 (gain 5.29 dB
against 6). The range does not scale with Rf alone, because the switches'
on-resistance (section 1) does not scale with the ladder, so the next step
is a ladder re-fitted from a run of this candidate.

sim-rl4 takes that step with the ladder scaled by 1.05 and ran at all four
corners (``signoff sim build/fast-rl4.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2``).
It is the best candidate found: the centre rows hold (1.84, 1.79, 1.35 and
1.27 %, best codes 8, 13, 2 and 7), the gain meets 6 dB at every corner
(6.02 dB at slow_cold, 6.79 dB at slow_fast_rc), and rejection and the
slow corners' noise improve at every corner against the kept design. It
misses trim_gap by a hair at typical (4.08 %) and fast_hot (4.004 %). The
kick bench reads 0.1843 at fast_hot, code 0, and 0.0029 at typical
(``signoff sim build/fast-rl4.toml kick --corner fast_hot,typical --samples 0 -j 2``,
run sim-rl4k); the slow corners' kick was not run. Also,
the slow corners' Q (3.63 and 2.85) stays below 5. It was not taken into the
schematics because the ladder still needs its re-fit for steps under 4 %,
and the section, cmloop, wake and codestep benches were not run on it.
Its ladder lengths in um (rppd, 1 um wide) are R0 0.926, A14 1.047, A13 1.177, A12 1.318, A11 1.468, A10 1.629, A9 1.802, A8 1.988, A7 2.187, A6 2.400, A5 2.630, A4 2.876, A3 3.140, A2 3.423, A1 3.726, A0 4.052.

4. Failures met
~~~~~~~~~~~~~~~

1. The first sweep of the terms used ``ac lin 2 1meg 403.5meg``, which wrote
   only the 1 MHz row. Fix: ``ac lin 3 1meg 806meg``, whose middle point is
   403.5 MHz.
2. Ten single-point sweeps per code (one per node and frequency) made the
   section bench several times slower, because each sweep repeats the
   operating point: after five minutes the four-corner run had not finished
   its first two corners (it had taken two minutes a corner before). It was
   stopped. Fix: one three-point sweep per node.
3. benches/cmloop.sp still carried the tank halves at 6.0 um; they now follow
   spice/resonator.spice (5.5 um). The loops are common-mode, so their
   figures did not move.
4. ``--samples 0`` leaves out the sampled rows but not those with ``at``, so the
   trim runs sim-tk3 and sim-tk5 went on to the temperature and supply
   crossings at every corner and held both cores long after their corner
   figures were out, slowing the runs beside them. sim-tk3 ran to its end;
   sim-tk5 was stopped. Later runs use build/fast.toml (section 3). The
   crossing figures of sim-tk3 are not used here.


10. Power, leakage and the crossings
------------------------------------
Every figure here comes from the schematic netlists. A figure marked
"bench" comes from ``signoff sim signoff/boltpass.toml BENCH`` at the corner
named. A figure marked "scratch" comes from the deck that such a run wrote,
run again with ``ngspice -b`` on the same header, .spiceinit and cells, and
changed only as stated. No scratch deck is committed.

1. Power-down current at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pd bench gives idd_ua 1.737 and bias_idd_ua 0.3035 (bench, pd,
``--corner fast_hot``, commit 92694e6). The specification's 3 uA is met, and
the plan's 1.5 uA is not.

1.1 Current of each leaf
^^^^^^^^^^^^^^^^^^^^^^^^

To split the supply by leaf, the scratch deck fed the vdd pin of every
instance of boltpass, and of every instance inside the resonator, through
its own 0 V source. The currents are means over 0.8 to 1.0 us of the 1 us
transient with en low, so no operating point stands in for them. Their sum
is 1.730 uA against 1.737 uA at the bench's supply.

The table gives the current of each leaf.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Owner
     - Current (nA)
   * - resonator 2
     - section
     - 507.0
   * - resonator 1
     - section
     - 499.9
   * - rf_decoder
     - logic
     - 151.2
   * - gm_input
     - signal path
     - 144.0
   * - bias_lines
     - bias
     - 129.7
   * - wake_hold
     - bias
     - 124.0
   * - out_buffer
     - signal path
     - 88.0
   * - bias_core
     - bias
     - 54.0
   * - gm_couple
     - signal path
     - 31.7


Inside each resonator, each active inductor takes 186 to 189 nA, cm_loop
102 to 104 nA and neg_gm 26 nA (scratch).

1.2 Largest branches
^^^^^^^^^^^^^^^^^^^^

With en low, os sits high (1.32 V) and osb low, so every hold switch
conducts and every rhigh-biased gate sits on its line, and the lines sit
within 10 uV of vss. vbp, vpc and vpcb sit within 1 mV of vdd. The tank
nodes rest at 33 mV, and Y of every active inductor at 61 uV.

The table gives the device currents from vdd, largest first, from the pd
bench's own branch list and from a scratch deck that saved the drain
current of every device of the bias and signal-path leaves with a terminal
on vdd.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (nA)
     - Path
   * - M2 of each active inductor (4 of them)
     - 98 to 101
     - gate on Y at 0 V, drain on vdd, into X
   * - MH of each active inductor (4 of them)
     - 68
     - off PMOS header, gate at vdd
   * - gm_input MPA, MPB (224 um, 0.5 um)
     - 52.9 each
     - off PMOS loads on vbp, into X1 and the section's sinks
   * - out_buffer MFA, MFB (20 um, 0.13 um)
     - 43.7 each
     - follower, gate on vgb at 0 V, over the off sink
   * - bias_lines MVU
     - 24.8
     - vbp pull-up, carries the vbp replica's NMOS leakage
   * - bias_lines MPIB (106 um boost copy)
     - 24.7
     - off boost copy on vpcb into the vgi boost diode
   * - gm_input MHB and MPRB (96 um)
     - 23.7
     - boost replica of vgl, MHB on because osb is low
   * - bias_core MVBU
     - 18.0
     - vpcb pull-up, carries the vpcb side's NMOS leakage
   * - bias_lines MPBB, MPZB, MPGB
     - 15.6, 12.2, 12.0
     - off boost copies on vpcb
   * - gm_couple MPA, MPB (64 um, 0.5 um)
     - 15.1 each
     - off PMOS loads on vbp
   * - other bias devices
     - below 8 each
     - line mirrors, replicas, MCU


The bias and signal-path leaves own 0.448 uA. The plan's 1.5 uA needs
0.237 uA less, more than half of that. The section (1.007 uA), the decoder
(0.151 uA) and wake_hold (0.124 uA) hold the rest.

1.3 Attempts
^^^^^^^^^^^^

Each attempt changed the scratch deck's cells only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - idd (uA)
     - Change of the leaves
   * - A
     - one PMOS header (100 um, 0.13 um, gate on boostb) under the six boost copies on vpcb
     - 1.710
     - bias_lines 129.7 to 102.3 nA
   * - B
     - one PMOS header (200 um, 0.13 um, gate on enb) under MPA, MPB, MPR and MHB of gm_input
     - 1.703
     - gm_input 144.0 to 91.1 nA, resonator 1 +18.7 nA
   * - C
     - out_buffer followers MFA and MFB at 0.2 um instead of 0.13 um
     - 1.878
     - out_buffer 88.0 to 229.3 nA


A header is off with Vgs = 0 at 0.13 um, and it must be wide to pass the
boost copies' 0.7 mA (more at fast_hot) with little drop, so its own
leakage takes back most of the stack's gain. Attempt B needs enb as a new
port of gm_input, and with the loads off, X1 is pulled down further and the
section's devices under it see more drain voltage. Attempt C shows that at
this corner the minimum-length NMOS leaks less than a longer one, because
the halo implant raises its threshold, so longer off devices do not help
here. A and B together would give about 1.68 uA.

None of the three was kept in the schematics. The row cannot reach 1.5 uA
from the bias and signal-path leaves alone. The largest paths are M2 and MH
of the four active inductors (0.67 uA together) and cm_loop (0.21 uA),
which belong to the section.

2. Enabled power at typical
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench gives power_mw 5.319 and bias_ua 188.2 (bench, power,
``--corner typical``, commit 92694e6), 4.436 mA from 1.2 V. The
specification's 5.4 mW is met, and the plan's 4.8 mW, 4.0 mA, is not.

2.1 Current of each leaf
^^^^^^^^^^^^^^^^^^^^^^^^

The scratch deck of the power bench fed every instance through its own 0 V
source, as in section 1.1, and saved the drain current of every device of
the bias and signal-path leaves with a terminal on vdd. The currents are
means over 0.90 to 1.02 us, after the enable edge at 20 ns.

The table gives the current of each leaf and its largest branches.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Current (uA)
     - Largest branches (uA)
   * - resonator 2
     - 1082.8
     - each active inductor 412.3, neg_gm 212.4, cm_loop 45.7
   * - resonator 1
     - 1080.3
     - each active inductor 412.7, neg_gm 209.3, cm_loop 45.7
   * - gm_input
     - 1164.6
     - MPA, MPB 544.9 each, vgl replica MPR 74.8
   * - out_buffer
     - 608.6
     - followers MFA, MFB 304.3 each
   * - gm_couple
     - 311.4
     - MPA, MPB 155.7 each
   * - bias_lines
     - 163.9
     - MPZ, MPG, MPI 31.4 each, MPN 20.0, MRP 19.5, MPB 18.8, MHR 10.1
   * - bias_core
     - 24.3
     - MP1 9.4, MP2 9.9, MPCN 3.0, MNF 1.9
   * - wake_hold
     - 0.0
     -  
   * - rf_decoder
     - 0.0
     -  


The section takes 2.163 mA, the signal path's other leaves 2.085 mA and
the bias 0.188 mA. Reaching 4.0 mA without the section means taking
0.436 mA, a fifth, out of the leaves that are not the section. The input
pair's current sets the input-referred noise, which is 11.61 nV/rtHz at
typical against 12, so the output buffer, whose current buys only its own
1/gm, is where the cut can go.

2.2 Attempts
^^^^^^^^^^^^

Every attempt halves the vgl replica of gm_input as well (MPR 16 um and MDR
6 um at the same finger widths, RR 2 um wide instead of 4 um, so twice the
resistance at half the current, 40 uA instead of 80 uA), which saves
37 uA. The output buffer's sinks go from 15 units of 8 um (about 300 uA a
side) to 5 units (about 100 uA a side), which saves about 400 uA. The
follower's 1/gm then grows, so the series resistor before the mixer load
must shrink to keep the output pole, and the follower's width sets how much
gain the slow corners keep.

Attempts 1 and 2 ran through ``signoff sim signoff/boltpass.toml trim
--samples 0 -j 1`` at the corners named. Attempt 3 ran benches/trim.py
directly (scratch) in a copy of that run's folder at each corner, with the
corner's header.spice and its cells.spice, in which only out_buffer was
replaced. Only the four corners' nominal figures were taken, not the
crossings that the trim bench's own rows add.

The table gives the trim figures at the best code against commit 0e3664e
(the results table of the README).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Centre error (%)
     - Gain (dB)
     - Rejection (dB)
     - Noise (nV/rtHz)
   * - 0e3664e
     - typical
     - 1.36
     - 14.29
     - 28.72
     - 11.61
   * - 0e3664e
     - slow_cold
     - 1.59
     - 3.14
     - 25.52
     - 15.54
   * - 0e3664e
     - fast_hot
     - 0.07
     - 29.93
     - 39.31
     - 10.35
   * - 0e3664e
     - slow_fast_rc
     - 0.83
     - 5.66
     - 22.53
     - 13.95
   * - 1: followers 7.5 um, ROA 2.8 um
     - typical
     - 1.136
     - 13.15
     - 29.73
     - 11.56
   * - 2: followers 7.5 um, ROA 0.8 um
     - typical
     - 0.856
     - 14.44
     - 28.66
     - 11.54
   * - 2
     - slow_cold
     - 1.725
     - 2.872
     - 25.71
     - 15.58
   * - 2
     - fast_hot
     - 0.707
     - 30.31
     - 38.99
     - 10.27
   * - 2
     - slow_fast_rc
     - 0.681
     - 5.533
     - 22.72
     - 13.94
   * - 3a: followers 10 um, ROA 0.8 um
     - typical
     - 0.934
     - 14.61
     - 28.55
     - 11.54
   * - 3a
     - slow_cold
     - 1.738
     - 3.129
     - 25.59
     - 15.53
   * - 3b: followers 12.5 um, ROA 1.0 um
     - typical
     - 1.049
     - 14.61
     - 28.62
     - 11.53
   * - 3b
     - slow_cold
     - 1.676
     - 3.175
     - 25.61
     - 15.51
   * - 3c: followers 12.5 um, ROA 1.2 um
     - typical
     - 1.081
     - 14.49
     - 28.75
     - 11.53
   * - 3c
     - slow_cold
     - 1.619
     - 3.031
     - 25.71
     - 15.53
   * - 3d: followers 15 um, ROA 1.1 um
     - typical
     - 1.152
     - 14.65
     - 28.64
     - 11.53
   * - 3d
     - slow_cold
     - 1.627
     - 3.242
     - 25.60
     - 15.49
   * - 3e: followers 15 um, ROA 1.2 um
     - typical
     - 1.169
     - 14.58
     - 28.71
     - 11.53
   * - 3e
     - slow_cold
     - 1.598
     - 3.170
     - 25.66
     - 15.50
   * - 3e
     - fast_hot
     - 0.308
     - 30.40
     - 39.24
     - 10.26
   * - 3e
     - slow_fast_rc
     - 0.846
     - 5.675
     - 22.76
     - 13.91


Attempt 1 gave power_mw 4.787 (bench, power, ``--corner typical``), but the
follower's larger 1/gm on top of the 800 ohm resistor lowered the output
pole, which cost 1.14 dB of gain for 1.0 dB of rejection. Attempt 2 put the
pole back with a shorter resistor, and lost 0.27 dB of gain at slow_cold
and 0.13 dB at slow_fast_rc, where the follower at a third of its current
runs at the smallest gm. Attempt 3 widened the follower for gm at the same
current and set the resistor between gain at slow_cold and rejection at
typical, which trade about 0.7 dB of gain for 0.65 dB of rejection per
micrometre of resistor. 3e (15 um followers in 6 fingers, ROA and ROB
1.2 um) holds every trim figure at every corner within 0.01 dB of
0e3664e or better, except rejection at fast_hot (39.24 against 39.31 dB,
against a limit of 30).

2.3 Design as changed
^^^^^^^^^^^^^^^^^^^^^

3e is in the schematics. The power bench gives power_mw 4.793 at typical
(bench, power, ``--corner typical,slow_cold,fast_hot,slow_fast_rc --samples
0``), 1.92 at slow_cold and 9.074 at fast_hot, with bias_ua unchanged at
188.2. The kick bench in the same run gives a worst decay ratio of 0.00226
at typical, 0.00289 at slow_cold, 0.0885 at fast_hot and 0.00279 at
slow_fast_rc. The sign-off run on 0e3664e gave 0.081 as the worst of the
four corners, so fast_hot rose by about 0.008.

A scratch run of the power deck at typical, which saved the node voltages,
gave 3.997 mA. The follower's source now sits at 0.419 V, against about
0.36 V before, because the wider follower runs at a lower current density.
The mixer switch, whose gate is held at vdd, has 60 mV less overdrive. The
trim figures above already include it. vgl sits at 0.692 V and X1 and X2 at
0.322 V. The boost copy of the vgl replica (MPRB, MDRB, RRB) was left as it was,
so during the hold it now weighs 6 to 1 against the main replica instead
of 3 to 1. vgl's level during the hold was not measured again.

Margin to the plan's 4.8 mW is 7 uW. The wake and codestep benches were
not run on 3e. No port list changed. With 3e the pd bench gives idd_ua
1.707 at fast_hot (bench, pd, ``--corner fast_hot``), against 1.737, because
the buffer's devices are smaller.

The table gives the sizes that changed.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - Before
     - Now
   * - out_buffer
     - MFA, MFB
     - 20 um / 0.13 um, 8 fingers
     - 15 um / 0.13 um, 6 fingers
   * - out_buffer
     - MSA, MSB
     - 120 um / 1 um, 15 fingers
     - 40 um / 1 um, 5 fingers
   * - out_buffer
     - ROA, ROB
     - rppd 1 um x 2.8 um
     - rppd 1 um x 1.2 um
   * - gm_input
     - MPR
     - 32 um / 0.5 um, 4 fingers
     - 16 um / 0.5 um, 2 fingers
   * - gm_input
     - MDR
     - 12 um / 0.13 um, 4 fingers
     - 6 um / 0.13 um, 2 fingers
   * - gm_input
     - RR
     - rppd 4 um x 37 um
     - rppd 2 um x 37 um


3. Crossings
~~~~~~~~~~~~

Each bench without a crossing row of its own ran at the specification's
crossings with ``signoff sim signoff/boltpass.toml startup pd power kick
section cmloop logic`` and one of ``--corner typical --at temp=-20,85``,
``--corner slow_cold --at vdd=1.32`` or ``--corner fast_hot --at vdd=1.08``,
with ``-j 1``. The runs took their netlists from build/xschem, so the design
differs between runs as follows.

- typical at -20 and 85 C, startup, pd, power and kick: commit 92694e6
  (the design of 0e3664e). The run was stopped during the kick bench's
  mismatch samples, so kick_post.py was run by hand on the 85 C folder.
- Every other run of this list: the schematics of attempt 1 (gm_input as
  committed, out_buffer at 100 uA with 7.5 um followers and ROA 2.8 um).
  The section and cmloop benches measure resonator 1 and its loops, ahead
  of out_buffer, and logic and startup do not reach it. The slow_cold run
  at 1.32 V ran the kick bench's mismatch samples too and was stopped
  during the section bench's samples, so section, cmloop and logic ran
  again there with ``--samples 0``.
- pd, power and kick on the committed design (3e): section 3.2.

3.1 Figures
^^^^^^^^^^^

The table gives each bench's figures at the crossings, with the row that
the figure feeds and its limit.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Row and limit
     - typical, -20 C
     - typical, 85 C
     - slow_cold, 1.32 V
     - fast_hot, 1.08 V
   * - startup settle_ns
     - startup, at most 300
     - 155.7
     - 167.6
     - 168.1
     - 157.4
   * - startup hold_ns
     -  
     - 104.3
     - 104.9
     - 123.7
     - 86.57
   * - startup release_ns
     -  
     - 146.6
     - 145.8
     - 167.2
     - 123.9
   * - startup os_skew_ns
     -  
     - +0.041
     - +0.040
     - +0.032
     - +0.045
   * - pd idd_ua
     - pd_current, at most 3
     - 0.0090
     - 0.417
     - 0.0030
     - 1.487
   * - power power_mw
     - power, at most 5.4
     - 3.630
     - 7.316
     - 2.914
     - 6.778
   * - power bias_ua
     -  
     - 146.5
     - 245.6
     - 124.8
     - 275.5
   * - kick decay_ratio, worst of 32
     - stability, at most 0.5
     - 0.00386
     - 0.00031
     - 0.00433
     - 0.00719
   * - kick, 6 mismatch samples, worst
     - stability_mismatch, at most 0.5
     -  
     -  
     - 0.0352
     -  
   * - section q_min
     - section_q_low (stretch), at least 5
     - 1.324
     - 1.218
     - 1.561
     - 1.019
   * - section q_max
     - section_q_high, at most 20
     - 1.674
     - 1.689
     - 1.831
     - 1.397
   * - section f_max
     - section_enhancement, at most 3
     - 1.904
     - 2.017
     - 2.084
     - 1.838
   * - section m2_error_pct
     - section_m2_current, within 10
     - -4.815
     - +5.755
     - -9.487
     - +9.056
   * - cmloop pm_min_deg
     - cmloop_phase_margin, at least 45
     - 105.9
     - 104.8
     - 117.4
     - 110.4
   * - cmloop ugf_x_mhz, ugf_y_mhz
     -  
     - 9.03, 17.26
     - 18.75, 29.33
     - 2.90, 10.33
     - 22.94, 31.61
   * - cmloop loop_current_ua
     -  
     - 35.73
     - 59.34
     - 30.42
     - 65.62
   * - logic failures, unknown_outputs
     - logic_bench, logic_reset, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0


Every bench ran to its end and printed its figures at every crossing.

3.2 Committed design at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

pd, power and kick ran again on the committed design (3e) with ``signoff sim
signoff/boltpass.toml pd power kick --samples 0 -j 1`` at the same three
crossings. The table gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, -20 C
     - typical, 85 C
     - slow_cold, 1.32 V
     - fast_hot, 1.08 V
   * - pd idd_ua
     - 0.0090
     - 0.411
     - 0.0030
     - 1.513
   * - power power_mw
     - 3.209
     - 6.604
     - 2.919
     - 6.785
   * - kick decay_ratio, worst of 32
     - 0.00360
     - 0.00008
     - 0.00434
     - 0.00719


3.3 PMOS mirror skew of 5 % at slow_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The skew was applied in two scratch copies of the project, in which the
widths of the five line mirrors of bias_lines (MPN, MPZ, MPG, MPI, MPB)
and of their five boost copies (MPNB, MPZB, MPGB, MPIB, MPBB) were scaled
by 1.05 in one and by 0.95 in the other, so every line carries 5 % more or
less current than the core's diode MP2 sets. The core, the vbp replica
loop and the signal path's own PMOS loads on vbp were not touched. The
startup deck of the slow_cold run at 1.32 V was run again at 1.08 V, and
benches/trim.py was run as in section 2.2, both on the cells of attempt 1
(out_buffer at 100 uA, ROA 2.8 um) with only bias_lines replaced. The
comparison is therefore between the three columns, not against the
committed design.

The table gives the figures at slow_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - no skew
     - mirrors +5 %
     - mirrors -5 %
   * - i_vbn_ua
     - 12.52
     - 13.12
     - 11.91
   * - i_vbp_ua
     - 11.16
     - 11.65
     - 10.66
   * - i_vz_ua
     - 17.94
     - 18.83
     - 17.04
   * - i_vgn_ua
     - 19.26
     - 20.17
     - 18.34
   * - i_vgi_ua
     - 19.12
     - 19.99
     - 18.25
   * - i_vgb_ua
     - 11.53
     - 12.00
     - 11.04
   * - settle_ns
     - 198.1
     - 201.4
     - 195.1
   * - release_ns
     - 181.1
     - 181.3
     - 181.1
   * - trim centre_error_pct
     - 1.258
     - 0.611
     - bench fails
   * - trim best_code
     - 14
     - 13
     -  
   * - trim gain_db
     - 1.436
     - 3.375
     -  
   * - trim rejection_db
     - 26.49
     - 27.51
     -  
   * - trim noise_nv
     - 15.72
     - 14.63
     -  


With the mirrors 5 % weak the trim bench stops at code 0 ("no -3 dB
crossing below the centre"), so the centre, gain, rejection and noise rows
would fail there. The lines' start-up holds either way. Gain at slow_cold
moves by about 2 dB for 5 % of line current, which shows how closely the
slow corners' Q hangs on M1's current.

3.4 Rows that fail at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The power and power-down rows hold only at the corner that the
specification names, so their figures at the crossings are reported and
judged nothing. Were they judged there, power would fail at typical and
85 C (7.316 mW, 6.604 mW with 3e) and at fast_hot and 1.08 V (6.778 mW,
6.785 mW with 3e), because every bias current follows the constant-gm
core, whose rppd runs hot. The power-down
current stays below 3 uA at every crossing.

section_q_low, a stretch row, misses at every crossing as it does at the
nominal corners (resonator 1's Q at X1, loaded by the input stage).
section_m2_current holds, but with 0.5 % to spare at slow_cold and 1.32 V
(-9.487 %) and 0.9 % at fast_hot and 1.08 V (+9.056 %). cmloop's X loop
reaches only 2.9 MHz at slow_cold and 1.32 V, the low end of the spread
listed as cmloop_bandwidth.

Every other row holds at every crossing.

4. Rows still missed
~~~~~~~~~~~~~~~~~~~~

The plan's power-down budget of 1.5 uA at fast_hot is not met. The best
figure is 1.707 uA with the committed design (bench, pd, ``--corner
fast_hot``). The three attempts of section 1.3 reach 1.68 uA at best, and
no change to the bias and signal-path leaves alone can take out the
0.21 uA still needed, because they hold 0.42 uA in all while the section
holds 1.0 uA. Stacked off devices under M2 and MH of the active inductor
and in cm_loop are the next step, in the section.

The plan's power budget of 4.8 mW at typical is met with 7 uW to spare
(4.793 mW). Every trim figure at the four corners is as good as on
0e3664e or within 0.01 dB of it, except rejection at fast_hot, 0.07 dB
lower and still 9 dB above its limit, and the kick bench is met at all
four corners.

11. Ladder re-fit for the slow corners' gain
--------------------------------------------
Every figure here comes from the schematic. Each names the ``signoff sim``
command that made it and its output folder under build/ (the run). All runs
were made under ``taskset -c 4,5`` with ``-j 2``. build/fast.toml is
signoff/boltpass.toml without the rows that carry ``at`` or ``samples``, and
build/fast.limits.toml is its included limits file without them (same
benches, corners and limits), so the crossings and the mismatch rows were
not run.

1. Design as changed
~~~~~~~~~~~~~~~~~~~~

The slow-corner candidate of the section2 notes (run sim-rl4) was taken into
the schematics and its ladder re-fitted on the current main (new Z hold,
common-mode loop sizes and Cc in two halves). The table gives every size
changed. All ladder segments are rppd, 1 um wide, on a 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Device
     - Main
     - Final
   * - active_inductor XRL (rppd, 2 um wide)
     - 22 um
     - 27.5 um
   * - active_inductor XR0
     - 0.882 um
     - 1.235 um
   * - active_inductor XA0
     - 3.859 um
     - 3.205 um
   * - active_inductor XA1
     - 3.549 um
     - 3.095 um
   * - active_inductor XA2
     - 3.260 um
     - 2.870 um
   * - active_inductor XA3
     - 2.990 um
     - 2.660 um
   * - active_inductor XA4
     - 2.739 um
     - 2.470 um
   * - active_inductor XA5
     - 2.505 um
     - 2.290 um
   * - active_inductor XA6
     - 2.286 um
     - 2.120 um
   * - active_inductor XA7
     - 2.083 um
     - 1.960 um
   * - active_inductor XA8
     - 1.893 um
     - 1.815 um
   * - active_inductor XA9
     - 1.716 um
     - 1.675 um
   * - active_inductor XA10
     - 1.551 um
     - 1.515 um
   * - active_inductor XA11
     - 1.398 um
     - 1.370 um
   * - active_inductor XA12
     - 1.255 um
     - 1.200 um
   * - active_inductor XA13
     - 1.121 um
     - 0.800 um
   * - active_inductor XA14
     - 0.997 um
     - 0.835 um
   * - ladder in all (R0 and A0 to A14)
     - 34.084 um
     - 31.115 um
   * - neg_gm XMNA, XMNB
     - 4.3u/0.13u, ng 4
     - 4.0u/0.13u, ng 4


A13 is shorter than its neighbours on purpose. At slow_cold the gain at the
best code falls by about 0.07 dB per MHz of centre (5.93 dB at 396.5 MHz,
5.65 dB at 401.7 MHz, 5.13 dB at 409.3 MHz, runs sim-l1, sim-l4 and
sim-c0), so slow_cold is placed on code 13 just below 403.5 MHz rather than
on code 14 above it. A short A13 lifts codes 0 to 13 against code 14, which
makes code 13 the clear best at slow_cold.

2. Ladder re-fit
~~~~~~~~~~~~~~~~

Over one ladder the centre of each corner follows 1/f^2 = A + B L + C c to
within 0.1 to 0.4 %, where L is the rppd length left in the ladder at code c.
Each new ladder was solved from the fit of the previous run (scratch script,
not committed) and then simulated. The fit of the 35.8 um candidate ladder
put the first re-fit (30.7 um) 1.5 to 2 % low at every corner, so from sim-l3
on the model was used only as a correction of the last run's centres.

Every run below is
``signoff sim build/fast.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/RUN``.
Figures are typical / slow_cold / fast_hot / slow_fast_rc. R_L is 27.5 um
in every run.

.. list-table::
   :header-rows: 1

   * - Run
     - Ladder and pair
     - Best code
     - Centre error (%)
     - Widest step (%)
     - Gain (dB)
   * - sim-c0
     - candidate ladder (main times 1.05, 35.8 um), pair 4.0u
     - 8 / 14 / 2 / 8
     - 1.67 / 1.437 / 1.345 / 1.579
     - 4.107 / 4.004 / 4.037 / 3.725
     - 15.51 / 5.125 / 31.52 / 6.539
   * - sim-l1
     - fit for steps of 3.5 % at most, 30.7 um, pair 4.0u
     - 7 / 13 / 1 / 7
     - 0.344 / 1.734 / 0.666 / 0.704
     - 3.61 / 3.557 / 3.351 / 3.03
     - 15.68 / 5.931 / 35.37 / 6.609
   * - sim-l2
     - fit with fast_hot code 1 lower, 32.9 um, pair 4.1u
     - 7 / 14 / 2 / 7
     - 1.238 / 1.61 / 1.619 / 0.818
     - 3.885 / 3.775 / 3.823 / 3.492
     - 16.41 / 5.394 / 34.82 / 7.027
   * - sim-l3
     - sim-l1 with A1 to A12 times 1.04 and A13 0.800 um, pair 4.0u
     - 7 / 13 / 1 / 7
     - 0.269 / 0.511 / 0.136 / 0.627
     - 3.859 / 3.812 / 3.459 / 3.204
     - 15.65 / 5.661 / 35.01 / 6.599
   * - sim-l4 (final)
     - sim-l3 with A10 1.515, A11 1.370, A12 1.200 um
     - 7 / 13 / 1 / 7
     - 0.751 / 0.442 / 0.202 / 1.084
     - 3.655 / 3.637 / 3.434 / 3.137
     - 15.63 / 5.645 / 34.95 / 6.573


The other trim figures of the same runs are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - Rejection (dB)
     - Noise (nV/rtHz)
     - Loaded Q at best code
     - Highest Q over the codes
   * - sim-c0
     - 29.46 / 27.6 / 40.49 / 23.49
     - 11.53 / 14.78 / 10.34 / 13.81
     - 4.748 / 3.649 / 16.92 / 2.903
     - 6.134 / 3.649 / 48.01 / 3.488
   * - sim-l1
     - 29.74 / 28.08 / 44.31 / 23.62
     - 11.49 / 14.43 / 10.28 / 13.77
     - 4.735 / 3.588 / 26.76 / 2.882
     - 6.467 / 3.625 / 58.99 / 3.467
   * - sim-l2
     - 30.54 / 27.8 / 43.55 / 24.1
     - 11.39 / 14.65 / 10.18 / 13.65
     - 4.913 / 3.704 / 24.95 / 2.902
     - 6.905 / 3.704 / 1174 / 3.537
   * - sim-l3
     - 29.75 / 27.85 / 44.04 / 23.65
     - 11.5 / 14.53 / 10.3 / 13.78
     - 4.729 / 3.603 / 25.52 / 2.882
     - 6.368 / 3.629 / 52.43 / 3.471
   * - sim-l4 (final)
     - 29.72 / 27.84 / 43.98 / 23.61
     - 11.49 / 14.53 / 10.3 / 13.78
     - 4.756 / 3.603 / 25.48 / 2.896
     - 6.378 / 3.629 / 52.08 / 3.471


Centres of the final ladder at every code (MHz, run sim-l4) are listed
below.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 7
     - 12
     - 13
     - 14
     - 15
   * - typical
     - 319.9
     - 330.6
     - 342.2
     - 406.5
     - 485.5
     - 502.3
     - 514.0
     - 527.7
   * - slow_cold
     - 257.4
     - 265.7
     - 274.8
     - 325.6
     - 388.4
     - 401.7
     - 410.9
     - 421.7
   * - fast_hot
     - 391.5
     - 404.3
     - 418.2
     - 492.5
     - 578.7
     - 596.6
     - 608.6
     - 622.8
   * - slow_fast_rc
     - 330.0
     - 339.8
     - 350.5
     - 407.9
     - 474.3
     - 488.0
     - 497.2
     - 508.1


At fast_hot code 0 sits 3.0 % below 403.5 MHz and code 1 0.2 % above it,
so 403.5 MHz lies 1.6 % above the point where code 0 would take over. At
slow_cold code 14 takes over 1.9 % below 403.5 MHz.

3. Failures met
~~~~~~~~~~~~~~~

1. The candidate's ladder on the current main (run sim-c0) put slow_cold on
   code 14 instead of 13, and its gain there fell to 5.125 dB (6.02 dB in
   run sim-rl4 of the section2 notes on the older main). The gain at
   slow_cold follows the best code's centre, not its code (section 1).
2. The first re-fit (run sim-l1) came out 1.5 to 2 % above the fit at every
   corner, because the fit of a 35.8 um ladder does not carry to a 30.7 um one.
   From then on each new ladder was set by scaling the last run's measured
   centres with the fit.
3. A pair of 4.1u (run sim-l2) lifted the slow_cold gain by about 0.27 dB
   at the same centre but put the fast_hot Q at code 0 at 1174, at the edge
   of oscillation. The pair stays at 4.0u.

4. Rows still missed
~~~~~~~~~~~~~~~~~~~~

**Gain at slow_cold (5.645 dB against 6).** With the pair at 4.0u the gain
at slow_cold reaches 6 dB only at a centre of about 395.5 MHz, 2.0 % below
403.5 MHz, which is the centre row's limit. Run sim-l1 came closest
(5.931 dB at 396.5 MHz, centre error 1.734 %), but code 14 was within
0.03 % of taking over there. The levers left are the slow corners' Q (R_L
or the pair), and both raise the fast_hot Q much faster (section 3).

5. Other benches on the final design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Kick and code step ran as
``signoff sim build/fast.toml kick codestep --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v1``
on the design of section 1. Both rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
     - Limit
   * - Kick decay ratio, worst over the codes
     - 0.002184
     - 0.001981
     - 0.1494 (code 0)
     - 0.002581
     - at most 0.5
   * - Code step worst_ratio
     - 0.001538
     - 0.07116
     - 0.02576
     - 0.001898
     - at most 0.5


The fast_hot kick at code 0 reads 0.1494 against 0.1843 for the candidate
in run sim-rl4k of the section2 notes, and code 1 reads 0.0057.

Section, common-mode loops and centre ran as
``signoff sim build/fast.toml section cmloop centre --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v2``.
The table gives every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
     - Limit
   * - section q_min
     - 1.409
     - 1.454
     - 1.451
     - 1.364
     - at least 5 (design target)
   * - section q_max
     - 1.898
     - 1.829
     - 2.036
     - 1.759
     - at most 20 (design target)
   * - section f_max
     - 1.927
     - 1.805
     - 2.092
     - 1.732
     - at most 3
   * - section m2_error_pct
     - 1.342
     - 4.543
     - -1.111
     - 7.132
     - within 10
   * - cmloop ugf_x_mhz
     - 18.56
     - 10.96
     - 27.23
     - 16.26
     - 10 to 40
   * - cmloop ugf_y_mhz
     - 21.68
     - 13.52
     - 29.2
     - 18.16
     - 10 to 40
   * - cmloop pm_min_deg
     - 107.1
     - 109
     - 106.3
     - 105.5
     - at least 45
   * - cmloop loop_current_ua
     - 28.5
     - 15.66
     - 48.39
     - 21.08
     - at most 50
   * - centre centre_mhz (code 8)
     - 420.92
     - 337.03
     - 508.53
     - 420.32
     - reported
   * - centre tempco_ppm
     - 300.1
     - -4.546
     - 256.6
     - -1171
     - within 400, typical only


The centre_tempco row holds at typical, the only corner it is judged at
(300.1 ppm/K). The run's own summary lists it as missed at slow_fast_rc
(-1171 ppm/K), only because the command named every corner. The section's Q
rows at X1 stay missed as on main (0.85 to 2.0 in the design notes,
chapter 4). The main design's section, cmloop and centre figures were not
run again on this main, so no row is compared against main here.

The wake bench ran as
``signoff sim build/fast.toml wake --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v3``
and was stopped at the hand-back after typical and slow_cold, so fast_hot
and slow_fast_rc were not measured. The figures of the two corners are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - Limit
   * - wake_ns
     - 234.6
     - 294.1
     - at most 400
   * - wake_short_ns
     - 236.6
     - 291.1
     - at most 400
   * - wake_drift_db
     - 0.008234
     - 0.0559
     - at most 0.1
   * - gain_delta_db
     - -1.538
     - -1.163
     - within 1
   * - gain_db
     - 14.08
     - 4.478
     - at least 6


wake, wake_short and wake_drift are met at both corners. wake_linear
(gain_delta_db) is missed at both, as on main (2.888 dB at typical in the
design notes, chapter 2), and the wake bench's gain at slow_cold
(4.478 dB) misses the function row with the trim gain (section 4).

12. Drawn resonator section
---------------------------
1. Design
~~~~~~~~~

layout/resonator.tcl draws one resonator section in Magic. Every device comes
from the kit's generator (magic::gencell sg13g2::...), placed one at a time,
and every wire is a rectangle drawn by the script. The two active inductors
are mirror images about the vertical axis (x = 0): side p is drawn as
generated at x = -u, side n flipped left to right at x = +u.

The rows of this first floorplan, from the foot upward, are listed in the
table below. Chapter 13 gives the present one.

.. list-table::
   :header-rows: 1

   * - Row
     - Content
   * - foot
     - XRX (0.5 x 112 um rppd) lying along the section, then the code bus t0..t14 on metal4
   * - ladders
     - 15 segments and R0 as a snake of standing rppd, R0 next to the axis, a switch below each segment
   * - N1
     - M1 of both sides as eight two-finger devices ABBAABBA on the axis, then MS and the hold's NMOS
   * - N2
     - M2 of both sides as four two-finger devices ABBA on the axis, then MCP/MCN and the gate switches
   * - N3
     - the neg_gm pair (XMNA, XMNB) as four two-finger devices ABBA on the axis, M2A/M2B beside it
   * - P1, P2
     - one well: the neg_gm sources (XMPA/XMPB, XMPC/XMPD) at the axis above the pair, MP and MH, then the hold amplifier's mirror and pull-ups
   * - P3
     - MTS and MTP, each in a well of its own tied to its body net (zs, zh)
   * - top
     - RL, RZ and RG beside the axis, then the capacitors outward; XCC2 stands on XCC


The cm_loop's single devices sit at the outer end of side n in rows N2, N3
and P1. The tank capacitor is drawn as its two anti-parallel halves, one on
each side of the axis. Every NMOS row has a ptap strip below it, every PMOS
row an ntap strip 1 um high in its well, and the supplies run up both edges
on metal2. The PMOS well holds a further ntap strip above P2's gates, so it is
tied along its foot, between P1 and P2 and along its head.

Drains and gates leave each device upward on metal3 and sources downward on
metal2, to metal4 tracks in the channel between two rows. Nets met in more
than one channel are joined by metal5 spines, each placed at the median of its
net's drops, and the spines of X, Y, Z and r are placed before all others.
Every device size is in one table at the top of the script, and
every position is computed from it.

The section is 166.4 um x 213.8 um (35,581 um^2 as lvs reports it). The
extraction adds 1,115 fF of wiring capacitance (pex figure resonator.wiring_fF).

2. Checks
~~~~~~~~~

All checks below were run on the GDS of ``make layout`` after the rhigh step of
section 4 (EXTBlock and nSD over each rhigh) was applied by a scratch copy of
layout/extblock.py, build/scratch/extblock_rhigh.py, which is not committed.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - drc, lvs, pex
     - ``signoff run signoff/resonator.toml --only drc,lvs,pex -j 2``
     - pass, pass, pass (140 devices and 26 ports match)
   * - own rules
     - ``build/venv/bin/python layout/rules.py build/gds/resonator.gds resonator``
     - lu_b_uncovered_um2 = 0.0000, wide_space_violations = 0


With the committed layout/extblock.py, drc and pex pass and lvs fails: the
four rhigh (RZ of both sides, RA and RB) have no EXTBlock and no nSD, so they
are no devices.

The sizes proposed by the ladder re-fit of chapter 11 (RL 27.5 um, every ladder segment
and R0 5 % longer, the neg_gm pair 4.0u) were put into a scratch copy of the
script. It ran, and drc and the own rules read clean on its GDS (lvs was not
run, because the schematic still holds the old sizes).

3. Resonance, extracted layout and schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from
``signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2``
on the extracted section (run build/sim-res-layout) and from the same command
with ``--schematic`` (run build/sim-res-sch), both without the estimated wire
loads. The bias leaves are the schematic's in both runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre, schematic (MHz)
     - Centre, extracted (MHz)
     - Q, schematic
     - Q, extracted
   * - typical
     - 447.5
     - 357.0
     - 62.06
     - 5.86
   * - slow_cold
     - 362.2
     - 289.6
     - 6.90
     - 3.84
   * - fast_hot
     - 539.2
     - 428.4
     - 6.79
     - 17.34
   * - slow_fast_rc
     - 456.8
     - 361.3
     - 8.46
     - 3.80


The extracted section misses the section_alone_q row (at least 5) at slow_cold
and slow_fast_rc. The centre falls by about 20 % at every corner. The
extracted netlist puts 43 to 55 fF on each of X, Y and Z and about 22 fF on r,
where the schematic carried 5 fF on X only. Nearly all of it is the fringe
of the wires to the substrate (about 0.06 fF/um on any metal) and of the
finger columns, so the length of wire on these nets is what counts. On xp
the longest part is its metal5 spine (about 160 um, from the ladder's channel
to the capacitors'), then about 90 um of metal4 and 80 um of finger columns.

4. Failures met
~~~~~~~~~~~~~~~

1. Wide vias at wire ends failed M2.c1, M3.c1, V2.c1 and V3.c1 (endcap
   enclosure). Cause: 0.26 um via boxes leave 0.035 um of metal around the
   cut. Fix: single vias are drawn 0.32 um and stacks 0.4 um.
2. M2.b notches beside the switch drain bars. Cause: a 0.3 um riser between
   two via boxes 0.2 um away. Fix: the riser from a switch's drain bar to its
   resistor is as wide as the bar's vias.
3. Thick-oxide and Gat.a3 errors over every MOS of the first rows. Cause: the
   table of row heights read the gate length as the width, so rows overlapped
   the tie strips. Fix: the row height is taken from w per finger.
4. NBL.a on the ntap strips. Cause: an N+ tie under 1 um high draws a buried
   layer too narrow. Fix: ntap strips are 1 um high.
5. Metal3 and metal4 spacing between a source's landing and a drain rising
   from the row below at the same x. Fix: in every channel the nets that
   arrive from the row above hold the highest tracks, so no riser from below
   passes a landing; one remaining case (XM2R against XMT2) is shifted
   0.6 um.
6. A Tcl procedure named port hid Magic's own port command. Fix: renamed pin.
7. LVS found MTPA/MTPB missing. Cause: the gate switches and the hold switch
   MTP shared the instance name xmtp. Fix: the gate switches are xmtg.
8. xp and xn shorted once the spines were spread 2 um apart. Cause: a side's
   own nets share track heights with the other side's, and xp's spine landed
   on side n. Fix: a side's own spine stays in its half.
9. First full extraction: centre 294.6 MHz and Q 2.55 at typical (run
   build/sim-res-layout, the first of its runs), with about 105 fF on X, Y
   and Z. Cause: every spine stood beyond the rows, so every track crossed
   half the section, and adjacent tracks coupled Y to Z (16 fF) and r to X
   (16 fF). Fix: spines stand at their nets' drops, the track pitch is 1 um
   and the spines 2 um apart, which halved the load (centre 354.7 MHz, Q 5.97
   at typical). Moving the resistors out of their own row into the capacitor
   band cut 5,000 um^2 but left the load as it was.
10. M4.b notches where a spine's via and a drop's via sat side by side on one
   track. Cause: both via boxes stood out of the 0.3 um track. Fix: tracks
   are 0.4 um wide, as wide as the largest via box on them.
11. xp carried 63 fF against 48 fF on xn, and yp 53 fF against 44 fF.
   Cause: the spines were placed in the order of their medians, so the
   bias nets took the places near the axis and xp's spine stood 45.7 um out.
   Fix: the spines of X, Y, Z and r choose first (xp 46 fF, yp 43 fF,
   centre 357.0 MHz at typical).

5. Open items
~~~~~~~~~~~~~

- layout/extblock.py must also give every rhigh cell EXTBlock (111/0) and
  nSD (7/0) over its pSD, as the kit's rhigh carries them. Until it does, lvs
  of the section fails on the four rhigh. The scratch copy that was used adds
  "rhigh" to RESISTOR_PREFIXES and inserts the same region on 7/0 for rhigh.
- The wiring of X, Y and Z moves the centre about 21 % low and takes the Q
  under 5 at the slow corners. A shorter floorplan (the capacitors next to
  the core, the ladder beside the M1/M2 rows) is the next step, or the
  section must be re-fitted on the extracted netlist.
- The PMOS well is tied by three full-width ntap strips, not by a ring up its
  sides.

6. Hold amplifier's enable devices and X, Y, Z loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The active inductor's schematic gained four devices, which are now drawn on
both sides. MHF (NMOS 8u/0.13u) and the enable inverter's NMOS MIN (0.5u)
stand at the outer end of row N1, after the hold amplifier's NMOS. MIP
(PMOS 1u) stands at the end of row P1 and MHD (PMOS 1u) at the end of row P2.
MHT's drain is now tm, and ea and tm have tracks of their own in the
channels. MIN is shorter than the two bars of a device's drain and source, so
its source columns are drawn down on metal1 below the diffusion and its
source bar stands there.

The section is now 180.2 um x 218.8 um (39,433 um^2, pex figure
resonator.area_um2), 14 um wider than before because row N1 is longer. The
extraction adds 1,181 fF of wiring (pex figure resonator.wiring_fF).

6.1 Checks
^^^^^^^^^^

The checks below were run on the committed script after ``make layout``.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - drc, lvs, pex
     - ``signoff run signoff/resonator.toml --only drc,lvs,pex -j 2``
     - pass, pass, pass
   * - own rules
     - ``build/venv/bin/python layout/rules.py build/gds/resonator.gds resonator``
     - lu_b_uncovered_um2 = 0.0000, wide_space_violations = 0


6.2 Wiring load of the tank and gyrator nodes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each load below is the sum of the Cw elements on the net in the extracted
netlist build/signoff/resonator/netlists/resonator.spice, to every other net
(supplies and signals). The first column is the layout with the four devices
added and the channels as before, the second the committed layout, in which
xp and xn no longer have adjacent tracks in channel C8. The coupling from xp
to xn is part of both totals.

.. list-table::
   :header-rows: 1

   * - Net
     - With the new devices (fF)
     - Committed (fF)
   * - xp
     - 46.6
     - 46.1
   * - xn
     - 48.3
     - 47.3
   * - coupling xp to xn
     - 9.9
     - 6.8
   * - yp
     - 43.4
     - 43.4
   * - yn
     - 44.9
     - 44.9
   * - z, side p
     - 54.9
     - 54.9
   * - z, side n
     - 55.2
     - 55.2
   * - r, side p
     - 22.8
     - 22.7
   * - r, side n
     - 23.2
     - 23.2


The aim of 15 fF on each node is not met. Two limits were found. Cc's bottom
plate is z (the schematic's XCC and XCC2 put r on the top plate), and its two
metal5 plates of about 27 um a side carry about 16 fF to the substrate at the
extraction's 7.1 aF/um^2 and 27.5 aF/um, so z cannot reach 15 fF while Cc's
plates stay as they are. The rest of each node is its finger columns, a
metal5 spine of 105 um (Z, Y) to 127 um (X, r) from the lowest channel to the
capacitors' channel C8 at about 0.06 fF/um, and its tracks. Only a floorplan
that brings the capacitors and the ladders' ends next to rows N1 to P1
shortens the spines, and that was not drawn.

6.3 Resonance, extracted layout and schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from
``signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2``
on the extracted section, with the four devices added (run
build/sim-res-step1) and for the committed layout (run build/sim-res-try2),
and from the same command with ``--schematic`` (run build/sim-res-sch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre, schematic (MHz)
     - Centre, extracted, new devices (MHz)
     - Centre, extracted, committed (MHz)
     - Q, schematic
     - Q, extracted, new devices
     - Q, extracted, committed
   * - typical
     - 447.5
     - 356.2
     - 357.5
     - 62.06
     - 5.85
     - 5.79
   * - slow_cold
     - 362.2
     - 288.9
     - 289.9
     - 6.90
     - 3.84
     - 3.82
   * - fast_hot
     - 539.2
     - 427.4
     - 429.0
     - 6.79
     - 17.10
     - 16.51
   * - slow_fast_rc
     - 456.8
     - 360.5
     - 361.8
     - 8.46
     - 3.80
     - 3.77


The extracted section still misses the section_alone_q row (at least 5) at
slow_cold and slow_fast_rc, and its centre stays about 20 % under the
schematic's.

6.4 Failures met and attempts
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

1. LVS found one NMOS and one PMOS short per side, with ea on vss. Cause: at
   w = 0.5 um the drain and source bars of MIN overlapped. Fix: MIN's
   source bar stands below the diffusion (then 0.18 um from the drain bar,
   M2.b, so it was moved 0.06 um further down).
2. Attempt: separating xp from xn and yp from yn in channels C2, C3, C4 and
   C8. One order (xp, vgn, xn in C2) shorted xn to vgn, because MS's drain
   rises to the x track through the vgn landing. Without C2, the loads fell
   by less than 1 fF per node, the centre rose to 358.3 MHz and the Q fell to
   5.26 at typical (scratch run build/sim-res-try). Only the change to C8 is
   kept.
3. Attempt: Cz and Cc next to the axis in the capacitor row. Z stayed at
   55.1 fF, and xp rose to 57.6 fF because the tank halves moved outward.
   Not kept.
4. Attempt: spines 3 um apart instead of 2 um, to cut the coupling from Y to
   Z between their parallel spines. The coupling from yp to z fell from 4.6
   to 4.0 fF, but z of side n rose to 63.0 fF and the wiring to 1,334 fF,
   because spines pushed outward lengthen every track. Not kept.
7. Sizes of the re-fitted ladder, and the section in the filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script's size table now carries the re-fitted ladder of chapter 11
(R0 1.235 um, A0 to A14 from 3.205 to 0.835 um), R_L at 27.5 um and the
neg_gm pair at 4.0u. On that state ``signoff run signoff/resonator.toml``
passed drc, lvs and pex (area 39315 um^2) and read 0 on both own rules.
The section_alone_q row ran on the schematic, because the resonance bench
feeds the section from the bias leaves, which are not drawn, and read 4.47
at slow_fast_rc against at least 5.

The extracted section resonates about 20 % below the schematic at every
corner (section 6.3), so the filter's rows are not yet run on it: with the
range of chapter 11, whose codes reach about -19 % and +27 % of the
untrimmed centre, a further 20 % down puts the slow corners outside the
range. The filter's configuration therefore still simulates the section's
schematic, and the drawn section stands in signoff/pending. The causes are
the loads of section 6.2: Cc's bottom plate on Z (about 16 fF), the finger
columns of each node's devices, and metal5 spines of 105 to 127 um. The next
steps are Cc with its bottom plate on r, a floorplan with the capacitors and
the ladders' ends beside the M1 and M2 rows, and then a re-centre of the
section against the extracted loads, which the schematic must then carry as
its estimated wire loads.

13. Shorter floorplan of the drawn section
------------------------------------------
1. Measure
~~~~~~~~~~

Each load is the sum of the Cw elements on the net in
build/signoff/resonator/netlists/resonator.spice after
``signoff run signoff/resonator.toml --only drc,lvs,pex -j 2`` (extracted
layout). z and r are the nets xindp_z, xindn_z, xindp_r and xindn_r. The
coupling from xp to xn is part of both tank totals. The sums were taken by a
scratch script under build/scratch, which is not committed.

The resonance figures come from
``signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2``
on the extracted section (run folder named in each table) and, once, from the
same command with ``--schematic`` (run build/sim-res-sch4).

2. Wiring load per step
~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the loads in fF, one column per committed step.

.. list-table::
   :header-rows: 1

   * - Net
     - Start
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
     - Step 6
     - Step 7
     - Step 8
     - Step 9
   * - xp
     - 46.1
     - 46.5
     - 41.9
     - 43.8
     - 42.6
     - 39.9
     - 38.0
     - 37.1
     - 36.1
     - 36.1
   * - xn
     - 47.3
     - 46.8
     - 41.3
     - 42.1
     - 41.0
     - 37.8
     - 36.0
     - 35.1
     - 34.1
     - 34.1
   * - yp
     - 43.4
     - 43.1
     - 43.3
     - 44.2
     - 43.5
     - 42.0
     - 40.0
     - 38.7
     - 37.4
     - 37.5
   * - yn
     - 44.9
     - 44.4
     - 45.4
     - 46.2
     - 45.7
     - 43.8
     - 41.9
     - 40.8
     - 39.3
     - 39.4
   * - z, side p
     - 54.9
     - 50.5
     - 49.4
     - 49.4
     - 47.3
     - 43.3
     - 42.9
     - 41.6
     - 40.6
     - 40.6
   * - z, side n
     - 55.2
     - 49.8
     - 50.4
     - 50.4
     - 48.9
     - 43.2
     - 42.8
     - 42.1
     - 41.1
     - 41.1
   * - r, side p
     - 22.7
     - 22.8
     - 21.9
     - 17.4
     - 16.6
     - 17.2
     - 17.2
     - 17.0
     - 16.9
     - 16.9
   * - r, side n
     - 23.2
     - 22.6
     - 22.6
     - 17.9
     - 17.1
     - 17.3
     - 17.3
     - 17.2
     - 17.1
     - 17.1
   * - sum, side p
     - 167.0
     - 162.9
     - 156.5
     - 154.7
     - 150.0
     - 142.4
     - 138.1
     - 134.4
     - 131.0
     - 131.1
   * - sum, side n
     - 170.7
     - 163.6
     - 159.7
     - 156.7
     - 152.6
     - 142.1
     - 138.0
     - 135.3
     - 131.6
     - 131.7
   * - xp to xn
     - 6.8
     - 5.9
     - 6.1
     - 6.2
     - 6.1
     - 6.3
     - 6.1
     - 6.0
     - 5.7
     - 5.7


Step 1 moves row N1 (M1, MS and the hold amplifier's NMOS) from the foot to
just above the PMOS well, below the hold switches and the capacitors. The Z
spine shrinks from 106 um to 17 um, yet Z falls by only 5 fF: the rest is
Cc's metal5 plates (about 16 fF to the substrate), the 65 um Z track in
channel C8 between the vss and g tracks, and the finger columns.

Step 2 moves the tank halves (XCTA, XCTB) and XCA/XCB to the axis, ahead of
RL, RZ and RG. Each of them carries the other side's X, whose track in C8 had
run 50 um across the axis. X falls by 5 to 6 fF a side.

Step 3 swaps the hold mirror's row P2 with the ladders: P2 goes to the foot
in a well of its own, and the ladders with their code bus stand between P1
and N1. The r spine shrinks from 126 um to 47 um and r falls by 5 fF, while
X and Y, whose spines now cross the ladders, rise by 1 to 2 fF. About 5 fF of
r is coupling to z inside the stacked Cc.

Step 4 takes the hold amplifier's NMOS (MHT, MHF, MHE, MHS, MHR, MEIN) out of
N1 into a row N0 of their own at the foot, below the hold mirror. Channel C2
loses eight tracks and C1 two, so every spine that crosses them is shorter.
The sum falls by 4 to 5 fF a side.

Step 5 orders the tracks of the channels. Every drop into C8 comes from the
capacitors and resistors above, so X, Y, Z and r now hold C8's highest
tracks (drops of up to 10 um were 0.6 um wide metal5), with r, z and y
between xp and xn. In C5 and C2, X takes the lowest track above Y, next to
the drains that rise to it. The track pitch goes from 1.0 to 1.2 um. The
channel order alone gave 143.7 and 143.6 fF, the pitch another 1.3 and 1.5 fF.
The area grows from 40,359 to 43,011 um^2 (pex figure resonator.area_um2).

Step 6 puts a drain on X, Y or Z onto a device's inner columns whenever its
source is on another net: with an even finger count these are one fewer than
the outer ones. M1 (two fingers per device) then has one y column instead of
two, MP five instead of six, MS two x columns instead of three, XMPA/XMPB
three instead of four, MTP one z column instead of two. Source and drain of a
MOS are interchangeable, so lvs still matches. The sum falls by 4.3 fF a
side, and the centre rises by 7 MHz at typical, more than the wiring alone
accounts for, because the drain diffusion on these nodes shrinks as well.

Step 7 moves Z to the lowest tracks of C2 (short risers from M1's gates) and
C7, Y to the lowest of C3 and C4, and replaces the uniform 1.2 um pitch by
1.0 um with 0.4 um more on either side of a track of X, Y, Z or r. The
reordering alone gave 136.5 and 137.5 fF. Extra spacings of 0.4 and 0.7 um
gave the same sums, so 0.4 um is kept. The area is 41,944 um^2.

Step 8 draws the wires of X, Y, Z and r narrower: metal5 spines 0.2 um
(others 0.3 um), metal4 tracks 0.3 um (others 0.4 um), metal3 risers 0.2 um
and metal5 capacitor drops 0.4 um (others 0.6 um). The spines alone gave
133.3 and 134.1 fF, the tracks 131.9 and 132.6 fF. Metal2 source drops of
0.2 um failed M2.a at 16 places (the 5 nm grid leaves them under 0.2 um), so
they stay 0.3 um.

Step 9 brings cm_loop's PMOS mirror of the Y loop (M2D, M2M) back from the
foot, where step 3 had taken it with row P2, to the outer end of P1 on side
n, so that all of cm_loop stands beside the core again. Its nets db and vpy
carry no X, Y, Z or r, and the sum rises by 0.1 fF a side. The area is
41,771 um^2.

3. Floorplan at the last step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The section is 172.2 um x 243.6 um (41,771 um^2, pex figure
resonator.area_um2). From the foot upward it holds XRX, N0 (the hold
amplifier's NMOS), P2 (its mirror and pull-ups), N2, N3, P1, the ladders with their
code bus, N1, P3 and the top band with the tank halves and XCA/XCB at the
axis. The X spines are 132 and 134 um long, the Y spines 118 and 120 um, the
Z spines 26 and 28 um and the r spines 44 um.

4. Attempts not kept
~~~~~~~~~~~~~~~~~~~~

Each figure below is the sum of X, Y, Z and r of side p and side n, from the
extracted netlist of a scratch build of the script, on the state named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - State
     - Result (fF)
   * - track pitch 0.8 um
     - step 3
     - 161.9, 165.5
   * - track pitch 1.4 um
     - step 3
     - 153.6, 154.1
   * - CZ ahead of Cc, Cc's bottom plate on its inner edge
     - step 3
     - 154.4, 155.3
   * - the same
     - step 8
     - 131.1, 131.1
   * - C8 as vss, hdr, g, xp, vgn, y, vz, z, r, xn
     - step 4
     - 148.8, 149.0
   * - xp and xn apart in C4, pitch 1.0 um
     - step 5
     - 143.9, 143.6
   * - extra space 0.7 um beside X, Y, Z and r
     - step 7
     - 134.4, 135.1
   * - cm_loop's single devices into N0 and P2 at the foot
     - step 8
     - 130.0, 130.9
   * - metal2 source drops of 0.2 um
     - step 8
     - drc fails M2.a
   * - CY ahead of RL, RZ and RG
     - step 8
     - 131.2, 132.2


The CZ-ahead attempt moves about 2 fF from Z to r and, at step 3, took the Q
at slow_fast_rc from 5.059 to 4.934 (scratch run build/sim-res-step4,
extracted layout), so it was not kept. Moving cm_loop's single devices to the
foot shortens C3, C4 and C5 by 8 tracks, but takes cm_loop away from the core,
so it was not kept either.

5. What is left
~~~~~~~~~~~~~~~

The aim of 60 fF a side (about 15 fF a node) is not met: the last step reads
131.1 and 131.7 fF. A large part of it is not wiring that a floorplan can
shorten. A flood fill of each net's metal in the GDS and the Cw elements of
each net, split by the net at their other end, give per side:

- Z carries Cc's two metal5 bottom plates and CZ's (about 1,480 um^2, some
  10 fF to the substrate with their edges) and 5.3 fF to r inside Cc.
- r carries Cc's TopMetal1 plates (about 1,300 um^2), some 5 fF to the
  substrate, and the same 5.3 fF to Z.
- X and Y carry 80 to 90 um of finger columns each (MS, XMPA, MP, M1, the pair
  and M2), next to source columns on vss or vdd.

That floor is near 50 fF a side before any routing. Below it, X and Y keep a
spine across the whole stack (N2 to the top band), because their devices sit
in every row from N2 to N1 and the tank halves must stand at the axis of the
top band to keep the crossing of X short. A floorplan that clusters the X and
Y devices side by side instead of in a stack of rows was not drawn.

The cap_cmim model already holds a perimeter term (CJSW 40 aF/um, about
8.3 fF for Cc's two halves), so part of the extracted 5.3 fF from Z to r
inside Cc may count the same edge twice. This was not checked.

6. Resonance
~~~~~~~~~~~~

The table below gives the section's centre in MHz and its Q at each corner,
one row per run.

.. list-table::
   :header-rows: 1

   * - Run
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - schematic, build/sim-res-sch4
     - 458.3, 893.8
     - 371.2, 9.331
     - 551.6, 7.02
     - 466.9, 11.79
   * - step 1, build/sim-res-step1
     - 369.0, 8.735
     - 299.2, 5.307
     - 443.3, 53.19
     - 372.7, 5.242
   * - step 2, build/sim-res-step2
     - 370.3, 8.489
     - 300.2, 5.198
     - 444.8, 47.93
     - 373.9, 5.131
   * - step 3, build/sim-res-step3
     - 370.6, 8.224
     - 300.5, 5.134
     - 445.1, 37.61
     - 374.3, 5.059
   * - step 4, build/sim-res-step5
     - 372.5, 8.368
     - 302.0, 5.181
     - 447.5, 41.45
     - 376.3, 5.112
   * - step 5, build/sim-res-step6
     - 376.4, 7.674
     - 305.2, 4.941
     - 452.0, 27.3
     - 380.3, 4.867
   * - step 6, build/sim-res-step7
     - 383.4, 7.308
     - 311.3, 4.762
     - 459.8, 23.94
     - 388.2, 4.705
   * - step 7, build/sim-res-step8
     - 384.7, 6.939
     - 312.4, 4.632
     - 461.2, 19.67
     - 389.6, 4.566
   * - step 8, build/sim-res-step9
     - 386.8, 7.022
     - 314.0, 4.662
     - 463.7, 20.53
     - 391.7, 4.604
   * - step 9, build/sim-res-step10
     - 386.7, 7.015
     - 314.0, 4.660
     - 463.6, 20.44
     - 391.6, 4.601


The step runs simulate the extracted layout. The schematic run reads a Q of
893.8 at typical, so the schematic section at typical stands at the edge of
oscillation and misses the section_alone_q row (at most 80) there.

The extracted Q falls as the loads fall (typical 8.735 at step 1, 7.015 at
step 9), and from step 5 on it misses the section_alone_q row (at least 5)
at slow_cold and slow_fast_rc (4.660 and 4.601 at step 9). The section is
still tuned on its schematic, which carries no wire load, so the Q at code 8
on the extracted netlist follows how the load is spread over X, Y, Z and r.

7. Failures met
~~~~~~~~~~~~~~~

1. ``make venv all -j 2`` in a new worktree stopped in ``make layout`` with
   "No module named 'klayout'". Cause: the GDS target does not depend on the
   venv, so layout/extblock.py ran before pip had installed klayout. Fix:
   the GDS target now waits for the venv (mk/layout.mk).
2. Metal2 source drops of 0.2 um failed M2.a (step 8). Cause: a wire centred
   on the 5 nm grid comes out 0.195 um wide. Fix: they stay 0.3 um.

8. Sizes after the ladder of chapter 16
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script's table was then brought to the ladder of chapter 16 and to
cm_loop's 4.55u copies of chapter 14. On that state (commit 5f196ef)
``signoff run signoff/resonator.toml --only drc,lvs,pex -j 4`` passed drc,
lvs and pex, with an area of 41,784 um^2 (pex figure resonator.area_um2).
The table returned to chapter 11's ladder with the schematic (commit
6fbaf0f, chapter 16).

9. Couplings separated
~~~~~~~~~~~~~~~~~~~~~~

Chapter 15, section 1, showed that a few femtofarads from Z to Y, from X to
Z and from X to r cost the section more Q than tens of femtofarads to
ground. Five further steps separate these pairs, each drc and lvs clean:

1. a vss track between X and Z in channel C2, and Z and r swapped in C8;
2. M1's gate pad over a source column, the Z spine two pitches from Y's,
   and vz between Y and Z in C8;
3. the matched devices on the rail at the top of their row;
4. enb between the two Z tracks in C2;
5. vgn between Y and the pair's gate in C8.

The table gives the couplings in fF from the extracted netlist, at the end
of section 7 (commit d3e8b22) and after the five steps (commit ddf0747).

.. list-table::
   :header-rows: 1

   * - Pair
     - Side p, before
     - Side p, after
     - Side n, before
     - Side n, after
   * - Z to its own Y
     - 2.67
     - 1.18
     - 2.47
     - 1.41
   * - Z to its own X
     - 0.80
     - 0.29
     - 0.19
     - 0.15
   * - Z to the other side's Z
     - 1.38
     - 0.59
     - 1.38
     - 0.59
   * - r to its own X
     - under 0.01
     - under 0.01
     - under 0.01
     - under 0.01


The loads to ground stay at 132.7 and 132.1 fF a side, and the area is
42,163 um^2. ``signoff run signoff/resonator.toml`` on the merged state
passed drc, lvs and pex and read 0 on both own rules, and the resonance bench
(extracted section, run build/sim-res-c5) read
394.4, 319.9, 473.0 and 398.5 MHz with a Q of 7.96, 5.04, 31.4 and 5.01 at
typical, slow_cold, fast_hot and slow_fast_rc, which met section_alone_q.
These figures carry the ladder of chapter 16, whose code 8 has 0.75 um less
rppd than chapter 11's. With chapter 11's ladder restored (commit 6fbaf0f)
the bench read 387.4, 314.2, 464.9 and 392.1 MHz with a Q of 7.79, 4.97,
29.7 and 4.93 on the extracted section (run build/sim-res-final), against
457.1, 370.0, 550.3 and 465.6 MHz with a Q of 396.7, 9.42, 6.93 and 11.95 on
the schematic (run build/sim-res-final-sch). The separated couplings thus
raise the slow corners' Q from 4.66 and 4.60 to 4.97 and 4.93 (with
cm_loop's copies of chapter 14, 1 % wider, also in), and
section_alone_q is still missed there by 0.04 and 0.07.

14. M2's current under mismatch, and the mirror skew
----------------------------------------------------
1. Design
~~~~~~~~~

The M2 loop of cm_loop holds the sum of two copies of M2 (MCP, MCN, gate on
Y, source on X, drains joined at vpx) on the current of MU1. vpx sets the
gates of neg_gm's PMOS sources, so the PMOS takes whatever current X needs
beyond M2's own. M2's mean current is then 2.4 times MU1's current as long as
each copy stays a scaled image of M2. The row section_m2_mismatch judges the
mean of M2's two currents in resonator 1 against 2.4 times MU1's current at
code 0, over 30 mismatch samples at typical.

Every figure below comes from the schematic. Runs were made under
``taskset -c 3,4,5``, and each names its output folder under build/.

2. Cause of the worst sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/boltpass.toml section --corner typical --samples 30 -j 3 --out build/sim-section-mis``
reproduced the row: 10.87 % at sample 6, 30 values from -5.82 to +10.87 %
(sigma 3.86 %), and the nominal typical figure is +1.34 %. The stretch row
section_q_spread read 0.134 in the same run.

The kit's mismatch model draws delvto with a sigma of 3.9 mV um (NMOS) and
2.2 mV um (PMOS) over the root of the gate area, with factuo, dw and dl as
smaller terms. The sizes give the sigmas in the table below, with gm/I from
the nominal typical operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L
     - Area (um^2)
     - sigma Vth (mV)
     - gm/I (1/V)
     - Sigma of the error (%)
   * - MCP, MCN (mean of two)
     - 4.5u/0.5u
     - 2.25
     - 2.60 each
     - 17.9
     - 3.3
   * - M2 of both sides (mean of two)
     - 16u/0.5u
     - 8
     - 1.38 each
     - 16.3
     - 1.6
   * - MU1
     - 7u/0.5u
     - 3.5
     - 1.18
     -  
     - none


MU1's mismatch does not enter the figure, because the design value is 2.4
times MU1's own current: a different MU1 current moves the copies and M2
together. A longer, wider MU1 therefore cannot help this row.

To split the sample figures, each sample deck of build/sim-section-mis was
copied into build/diag, cut to its operating point and made to print the delvto
of MU1, the copies, M2, MS and neg_gm's PMOS (same seeds, so the same draws). The table gives the result.

.. list-table::
   :header-rows: 1

   * - Estimate from the 30 samples
     - Sigma (%)
     - Worst (%)
   * - all devices (as the section bench)
     - 3.86
     - +10.87 (sample 6)
   * - copies' mismatch off (mm_ok = 0 on MCP and MCN, other draws checked equal)
     - 2.75
     - +6.43 (sample 6)
   * - copies' delvto times gm/I
     - 3.15
     -  
   * - M2's own delvto times gm/I
     - 1.61
     -  
   * - rest of the copies-off figure after M2's own term
     - 1.69
     -  


The rest correlates with vpx at -0.94 (-74 % per volt, vpx sigma 21 mV). The
copies sit at 0.36 V of drain-source voltage with gds/gm of 5.4 %, while M2's
drain is on vdd, so every change of the PMOS current that X needs (MS and
neg_gm's NMOS, and the bias lines behind them) moves vpx and with it the
copies' current against M2's. mm_ok = 0 on M2 or MU1 shifted the other
devices' draws in ngspice, so those variants were not used.

The terms are therefore, in order: the copies' Vth (3.2 to 3.3 %), M2's own
Vth (1.6 %) and the copies' drain voltage through vpx (1.7 %).

3. Attempts
~~~~~~~~~~~

The table lists each attempt with its figures and runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change in cm_loop
     - section_m2_mismatch, worst of 30
     - Runs
     - Kept
   * - base
     - copies 4.5u/0.5u
     - +10.87 % (sample 6), -5.82 to +10.87
     - sim-section-mis
     -  
   * - 1
     - each copy a stacked pair of 8u/0.5u (MCP over MCPS, MCN over MCNS)
     - +5.83 % (sample 6), -4.50 to +5.83, sigma 2.45
     - sim-mis-a1, sim-a1-corners
     - no
   * - 2
     - copies 4.55u/0.5u (typical nominal on the design value)
     - +9.45 % (sample 6), -7.04 to +9.45, sigma 3.82
     - sim-mis-a2, sim-a2-corners
     - yes


Attempt 1 addresses two of the three terms: 3.6 times the copies' gate area,
and a stack whose lower device sits in triode at 37 mV while the upper holds
the drain, so vpx no longer moves the copies' current. A single copy at
L = 0.7u was not tried further, because at 6.3u/0.7u M2 fell 35 % in an
operating-point scan (the shorter channel carries less per square, so the copy
would no longer track M2 over the corners). The stack of 8u gave +0.93 % at
typical against -13.9 % for 9u. The stack ran at all four corners as
``signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3 --out build/sim-a1-corners``:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - section m2_error_pct, base (README, whole run)
     - +1.3
     - +4.5
     - -1.1
     - +7.1
   * - section m2_error_pct, attempt 1
     - +0.93
     - +0.24
     - -0.74
     - +0.42
   * - section f_max, attempt 1
     - 1.963
     - 1.852
     - 4.699
     - 1.776
   * - section q_max, attempt 1
     - 1.872
     - 1.806
     - 1491
     - 1.721
   * - cmloop ugf_x_mhz / ugf_y_mhz, attempt 1
     - 18.51 / 21.97
     - 11.52 / 13.96
     - 26.56 / 29.44
     - 16.98 / 18.81
   * - cmloop pm_min_deg, attempt 1
     - 100.9
     - 99.78
     - 101.7
     - 98
   * - cmloop loop_current_ua, attempt 1
     - 28.5
     - 15.66
     - 48.39
     - 21.09


The loops meet their rows and M2 tracks its design value within 1 % at every
corner, but the stack's gate adds about 27 fF to each Y (cgg 36.6 fF against
9.3 fF for one 4.5u copy, nominal typical operating point). The section's
centre at typical fell from 298.3, 393.7 and 499.9 MHz to 292.2, 380.2 and
478.8 MHz at codes 0, 8 and 15 (sim-section-mis against sim-mis-a1, nominal
run), and at fast_hot code 0 the section's Q rose to 1491 with F at 4.70, so
section_q_high and section_enhancement fail there. It is not kept. It would
need CY and the fast_hot Q margin re-made in active_inductor.

Attempt 2 keeps single copies and widens them from 4.5u to 4.55u, which
brings the nominal typical figure from +1.34 % to +0.02 % (operating-point
scan: 4.6u gave -1.28 %). This removes the copies' systematic offset from the
design value but none of the spread, so the row is met by 0.55 % only
(``signoff sim signoff/boltpass.toml section --corner typical --samples 30 -j 3 --out build/sim-mis-a2``).
section_q_spread, a stretch row, reads 0.128 in the same run (0.134 before,
0.089 with attempt 1). The copies' gate grows by 1 %, and the section's
centre at typical moves from 298.3, 393.7 and 499.9 MHz to 297.7, 392.7 and
498.5 MHz at codes 0, 8 and 15, because M2 carries 1.3 % less.

Attempt 2 ran at all four corners as
``signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3 --out build/sim-a2-corners``.
The table gives its figures, with the base from the README's whole run in
parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - slow_fast_rc
   * - section m2_error_pct
     - +0.02 (+1.3)
     - +3.00 (+4.5)
     - -2.28 (-1.1)
     - +5.62 (+7.1)
   * - section f_max
     - 1.932 (1.93)
     - 1.811 (1.81)
     - 2.103 (2.09)
     - 1.737 (1.73)
   * - section q_max
     - 1.891
     - 1.822
     - 2.029
     - 1.754
   * - cmloop ugf_x_mhz
     - 18.81 (18.6)
     - 11.17 (11.0)
     - 27.55 (27.2)
     - 16.51 (16.3)
   * - cmloop ugf_y_mhz
     - 21.78 (21.7)
     - 13.59 (13.5)
     - 29.33 (29.2)
     - 17.94 (18.2)
   * - cmloop pm_min_deg
     - 107.1 (107.1)
     - 108.7 (109.0)
     - 106.2 (106.3)
     - 105.3 (105.5)
   * - cmloop loop_current_ua
     - 28.5 (28.5)
     - 15.66 (15.7)
     - 48.39 (48.4)
     - 21.09 (21.1)


section_m2_current, section_enhancement, section_q_high and the four cmloop
rows are met at every corner. section_q_low, a stretch row, misses at every
corner as before (1.36 to 1.45).

The kick bench at fast_hot reads 0.2074 at code 0 on attempt 2 against
0.1502 on the base (``signoff sim signoff/boltpass.toml kick --corner fast_hot --samples 0 -j 3``,
runs sim-a2-kick and sim-base-kick, code 1 0.0088 against 0.0057). The row
(at most 0.5) is met, but the margin shrinks, as it did for 4.6u copies in
chapter 9. The kick at the other corners and the trim
(other than the slow_cold runs of section 5), wake and codestep benches were
not run on attempt 2.

The lasting fix for the spread is the stack of attempt 1 (area and drain
voltage together), once the active inductor can take about 27 fF more on
each Y (CY smaller, and the fast_hot code 0 margin restored). A larger M2
with larger copies at the same ratio would also cut the spread but costs the
same kind of capacitance on Y. Both are outside cm_loop.

4. Sizes changed
~~~~~~~~~~~~~~~~

The table gives every size that differs from the committed design.
layout/resonator.tcl carries the copies as ``xmc 4.5 0.5 1 {vpx y. x.}`` in row
N2 and must follow.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - cm_loop MCP, MCN
     - 4.5u/0.5u
     - 4.55u/0.5u


No port list changed.

5. Mirror skew
~~~~~~~~~~~~~~

The widths of the five line mirrors of bias_lines (MPN, MPZ, MPG, MPI, MPB)
and of their five boost copies (MPNB, MPZB, MPGB, MPIB, MPBB) were scaled by
0.95 and by 1.05 in scratch netlists (build/skew/lo and build/skew/hi, made
by build/skew/make_skew.py), as in chapter 10. The core,
the vbp replica loop and the signal path's own PMOS loads were not touched.
Each scratch configuration (build/skew/NAME.toml) is signoff/boltpass.toml
with its [library] schematic on those netlists and without the rows that
carry ``at`` or ``samples``. Every run is
``signoff sim build/skew/NAME.toml trim --corner slow_cold --samples 0 -j 1 --out build/sim-skew-NAME``
on the design of attempt 2, with NAME base (the committed netlists), lo and
hi.

The table gives the trim bench's figures at slow_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - no skew
     - mirrors -5 %
     - mirrors +5 %
   * - centre_error_pct
     - 0.330
     - 0.257
     - 1.191
   * - best_code
     - 13
     - 14
     - 13
   * - code_margin
     - 2
     - 1
     - 2
   * - largest_step_pct
     - 3.628
     - 3.678
     - 3.575
   * - gain_db
     - 5.789
     - 4.101
     - 6.768
   * - rejection_db
     - 27.76
     - 26.98
     - 28.10
   * - noise_nv
     - 14.37
     - 15.29
     - 13.84
   * - q_loaded
     - 3.594
     - 3.422
     - 3.789
   * - Centre at code 0 / 15 (MHz)
     - 257.8 / 422.0
     - 252.8 / 415.2
     - 262.5 / 428.0


On this design, which is the committed one, the bench finds both -3 dB points at every code with
the mirrors 5 % weak, so the failure of the interim out_buffer is gone. The
centre, trim_gap and code_margin rows hold under both skews (the weak skew
moves the best code to 14 and leaves one spare code). Gain moves by about
1.7 dB for 5 % of line current (4.10 dB weak, 6.77 dB strong, against 6),
with rejection and noise following the loaded Q. The gain, rejection and
noise rows already miss at slow_cold without skew, and the weak skew takes
them further.

The two skewed runs were repeated on commit 5f196ef, with chapter 16's
ladder and the 4.55u copies (scratch netlists from the same script, runs
build/sim-skew-lo and build/sim-skew-hi). That ladder was later returned to
chapter 11's, so the first table holds for the committed design. The table gives the
trim bench's figures at slow_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - mirrors -5 %
     - mirrors +5 %
   * - centre_error_pct
     - 0.407
     - 1.344
   * - best_code, code_margin
     - 14, 1
     - 13, 2
   * - largest_step_pct
     - 3.91
     - 3.83
   * - gain_db
     - 4.061
     - 6.739
   * - rejection_db
     - 26.95
     - 28.08
   * - noise_nv
     - 15.31
     - 13.85


The centre, trim_gap and code_margin rows hold under both skews with either
ladder, and the bench finds its -3 dB points at every code.

15. The extracted section in the filter
---------------------------------------
The drawn section of chapter 13 still resonates about 16 % below its
schematic and its Q is lower at the slow corners, so the filter's rows are
still judged on the section's schematic. This chapter records what the
extracted section does in the filter and why. Every run below is a scratch
run: a configuration or netlist under build/scratch, changed as stated and
not committed, simulated through ``signoff sim`` with the kit's models and
corners.

1. Wiring load against centre and Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An ideal capacitor was added inside each active inductor of a scratch copy
of the section's schematic netlist, and the section alone was simulated with
``signoff sim build/scratch/sens/NAME.toml resonance --schematic`` (NAME.toml
is signoff/resonator.toml pointing to that netlist). The first rows load one
net to ground, the last rows couple two nets. The table gives the centre in
MHz and the Q at code 8, typical / slow_cold / fast_hot / slow_fast_rc
(fast_hot and slow_fast_rc were not run for the loads to ground).

.. list-table::
   :header-rows: 1

   * - Added
     - Centre (MHz)
     - Q
   * - nothing
     - 458.3 / 371.2 / 551.6 / 466.9
     - 893.8 / 9.33 / 7.02 / 11.79
   * - 46 fF, X to ground
     - 434.9 / 353.6
     - 201.5 / 9.15
   * - 44 fF, Y to ground
     - 430.1 / 346.7
     - 23.8 / 15.9
   * - 55 fF, Z to ground
     - 434.1 / 352.0
     - 38.2 / 7.21
   * - 23 fF, r to ground
     - 447.2 / 362.4
     - 110.2 / 8.40
   * - all four
     - 379.6 / 307.6
     - 177.5 / 9.98
   * - 31 fF, Z to ground
     - 444.1 / 359.9 / 534.2 / 451.7
     - 71.9 / 8.03 / 7.60 / 9.72
   * - 5 fF, Z to Y
     - 442.0 / 358.7 / 530.4 / 450.6
     - 18.9 / 6.27 / 11.4 / 6.99
   * - 3 fF, X to Z
     - 457.1 / 370.4 / 549.8 / 465.6
     - 32.0 / 7.40 / 9.57 / 8.60
   * - 3 fF, X to r
     - 456.6 / 370.0 / 549.1 / 465.0
     - 34.4 / 7.50 / 9.33 / 8.77
   * - 3.3 fF, X to Y
     - 457.3 / 370.4 / 550.6 / 465.9
     - 1275 / 9.26 / 7.11 / 11.63


Every femtofarad to ground on X, Y, Z or r lowers the centre by about 0.1 %,
whichever the net. The couplings cost Q far more than their size: 3 to 5 fF
from Z to Y (M1's gate to its drain), from X to Z or from X to r (both across
the Rf path) take the slow_cold Q from 9.3 to between 6.3 and 7.5, more than
31 fF from Z to ground does. The extracted netlist of chapter 12's layout
held 4.7 and 5.2 fF from each Z to its own Y, 3.05 fF from xn to Z of side n
and 3.2 fF from each Z to the other side's neg_gm gate, which explains much
of its Q at the slow corners. Chapter 13 shortened the nets (sections 1
to 8) and then separated these pairs (section 9).

2. Operating point at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the resonator's layout key set in a scratch copy of
signoff/boltpass.toml, the trim bench's operating point at slow_cold and
code 0 failed: dynamic and true gmin stepping, source stepping and the
transient operating point all failed, and every node read NaN. The codes
after it converged slowly, about five minutes each, so the bench would run
far beyond its time.

Magic puts the body of each rppd and rhigh on a net of its own (39 such nets
in the section), which the sign-off ties to ground through 1e15 ohm. In a
scratch deck with only the operating point (build/scratch/opt), the
operating point converged in about 5 s with those ties at 1e9 ohm, and in
12 s with ``.option rshunt=1e12``, on chapter 12's layout. On chapter 13's
layout rshunt at 1e12 ohm failed again and 1e11 ohm converged. The same deck
on the section's schematic converges in 5 s by dynamic gmin stepping. A
shunt of 1e11 ohm at every node adds about 10 pA per node at 1 V, well below
the power-down budget, but the cause of the failure itself was not found,
and the filter's configuration does not carry the option yet.

3. The section re-centred on its extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank halves and C_Z were shrunk in scratch copies of the extracted
netlist of chapter 13 (its step 9), and the section alone was simulated at
the four corners (scratch runs build/scratch/rc/NAME). The table gives the
centre in MHz and the Q at code 8, typical / slow_cold / fast_hot /
slow_fast_rc, against the schematic's 458.3 / 371.2 / 551.6 / 466.9 MHz.

.. list-table::
   :header-rows: 1

   * - Tank half, C_Z (um a side)
     - Centre (MHz)
     - Q
   * - 5.5, 8.94 (as drawn)
     - 386.7 / 314.0 / 463.6 / 391.6
     - 7.02 / 4.66 / 20.4 / 4.60
   * - 4.0, 6.2
     - 452.6 / 370.5 / 537.8 / 452.0
     - 8.29 / 5.22 / 36.6 / 4.95
   * - 3.9, 6.0
     - 457.1 / 374.4 / 542.9 / 456.1
     - 8.35 / 5.24 / 37.9 / 4.97
   * - 4.2, 5.8
     - 450.9 / 369.2 / 535.6 / 450.6
     - 8.65 / 5.40 / 41.1 / 5.11


The extracted section then matches the schematic at slow_cold, lies 1.6 %
low at typical and 3.5 % low at slow_fast_rc, because the wiring does not
follow the capacitor corner. A smaller C_Z raises the Q at every corner.

The filter was then run with the 4.2 um and 5.8 um section (on the layout
of chapter 13, section 7, before its couplings were separated), the ladder of
chapter 16 in its netlist and rshunt at 1e11 ohm, with
``signoff sim build/scratch/rc/f_NAME.toml trim --schematic --samples 0``
(the configuration without the rows that carry ``at`` or ``samples``, the
section's netlist replaced). The second run also widens the neg_gm pair from
4.0u to 4.6u. The slow_fast_rc corner and, in the first run, slow_cold were
stopped unfinished, to leave the cores to the whole run of the schematic.

.. list-table::
   :header-rows: 1

   * - Run, corner
     - Best code, error (%)
     - Widest step (%)
     - Gain (dB)
     - Rejection (dB)
     - Noise (nV/rtHz)
     - Loaded Q
   * - pair 4.0u, typical
     - 7, 0.03
     - 4.06
     - 11.60
     - 25.56
     - 11.88
     - 3.51
   * - pair 4.0u, fast_hot
     - 2, 1.15
     - 4.04
     - 18.39
     - 27.62
     - 11.07
     - 4.77
   * - pair 4.6u, typical
     - 7, 0.48
     - 4.04
     - 13.91
     - 27.72
     - 11.39
     - 4.16
   * - pair 4.6u, slow_cold
     - 13, 0.87
     - 3.94
     - 5.05
     - 26.48
     - 14.11
     - 3.37
   * - pair 4.6u, fast_hot
     - 2, 0.52
     - 4.01
     - 22.68
     - 31.70
     - 10.58
     - 7.04


On the schematic the same ladder gives 16.05 dB and 30.18 dB at typical and
34.85 dB and 43.76 dB at fast_hot (chapter 16). With the pair at 4.0u the
extracted section costs the filter about 4.5 dB of gain and of rejection at
typical and about 16 dB of each at fast_hot, and its widest step exceeds 4 %.
The wider pair wins back part of it, most at fast_hot.

4. Why the filter still simulates the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted filter misses rejection at typical in both runs and the step
row at typical,
and its operating point needs a shunt that the configuration does not carry.
Once one cell has a layout, the sign-off also fails every row whose bench
uses a cell that has none, and judges the row on the others' schematics
under the item ROW/schematic (a scratch copy of the section's configuration
read "bias_core, bias_lines, wake_hold has no layout yet; met on the
schematic" as a failed item). With the bias leaves, gm_input, gm_couple and
out_buffer undrawn, every row of the filter would stand in the pending list.
The filter's configuration therefore keeps the section's layout key empty,
and the drawn section stays pending as section_extracted.

The next steps, in order:

1. Bring Z to Y under 1 fF (1.18 and 1.41 fF after chapter 13,
   section 9), where M1's own gate and drain columns set the floor.
2. Draw X's and Y's devices as a cluster beside each other instead of a
   stack of rows (chapter 13, section 5).
3. Re-centre the section on the extracted netlist (tank and C_Z as in
   section 3), raise the pair, and re-fit the ladder on the extracted filter.
4. Find the cause of the operating point's failure, or carry the shunt in
   the configuration with its reason.
5. Set the resonator's layout key in signoff/boltpass.toml.

16. Centre at slow_cold and 1.32 V
----------------------------------
The crossing row centre_slow_high_supply read 2.162 % in the whole run of
chapter 11's ladder. ``signoff sim signoff/boltpass.toml trim --corner slow_cold --at vdd=1.32 --samples 0``
(schematic) gave the cause: at 1.32 V the steps between codes 8 and 13 open
to 4.2 to 4.8 %, against 3.6 % at 1.08 V, and 403.5 MHz fell midway between
code 9 (394.8 MHz) and code 10 (412.7 MHz). The loaded Q is 4.9 at 1.32 V
against 3.5 at 1.08 V, and the step of a code grows with the enhancement
that Rf gives, so the same segment moves the centre further at the higher
supply.

The attempts below change only the ladder's segments. Each keeps the
rppd length left in the ladder at code 1 (R0 and A1 to A14), so that
fast_hot, which lies on code 1, stays where it was. Every run is
``signoff sim build/scratch/lad/NAME.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --schematic --samples 0``
and the same command at slow_cold with ``--at vdd=1.32``, where NAME.toml is
signoff/boltpass.toml without the rows that carry ``at`` or ``samples`` and
with the section's netlist taken from a scratch copy carrying the ladder.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ladder change
     - Result
   * - 1 (a1)
     - A9 to A12 0.85 times as long, A1 to A8 4.5 % longer
     - slow_cold at 1.32 V on code 9 at 405.17 MHz (0.41 %), but the widest step at typical is 4.02 %, so trim_gap fails
   * - 2 (a2)
     - A9 to A12 0.87 times as long, A1 to A7 longer by the same total, A8 kept
     - not kept; best codes 6, 13, 1 and 6 at typical, slow_cold, fast_hot and slow_fast_rc, errors 1.03, 0.12, 0.75 and 0.42 %, widest step 3.91 %; slow_cold at 1.32 V on code 9 at 403.80 MHz (0.07 %)


Attempt 2 was taken into the design (commit 5f196ef) and run whole with
``signoff run signoff/boltpass.toml`` (schematic). Two rows broke:

- wake_drift read 0.1205 dB at slow_fast_rc (at most 0.1; typical 0.052),
  because typical and slow_fast_rc moved to code 6, whose loaded Q is higher,
  so the envelope settles more slowly;
- at slow_cold and 1.32 V the trim and wake benches lost their operating
  point: dynamic and true gmin stepping, source stepping and the transient
  operating point all failed at one code, and the nodes read NaN. The
  scratch run of attempt 2 at that crossing had converged; it still had
  cm_loop's 4.5u copies.

The same run read typical rejection 30.37 dB at 85 C and 28.91 dB at -20 C.
The ladder was therefore returned to chapter 11's segments (commit
6fbaf0f). With it and the 4.55u copies,
``signoff sim signoff/boltpass.toml trim wake --corner slow_cold --at vdd=1.32 --samples 0``
converged and read 2.009 % at code 10 (411.6 MHz), so the row stays missed by
0.009 %, and ``signoff sim signoff/boltpass.toml wake --corner slow_fast_rc,typical --samples 0``
read a drift of 0.051 and 0.021 dB.

The steps at 1.32 V reach 4.5 to 4.8 % with either ladder, so the row can be
met only where a code happens to fall near the centre. A step that holds at
both supplies needs a tuning slope that depends less on the enhancement,
which the ladder alone cannot give. The operating point that fails at one
code of one crossing also shows that the filter's DC solution is fragile at
slow_cold (chapter 15, section 2, met the same failure with the extracted
section).
