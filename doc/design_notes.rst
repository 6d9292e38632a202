Bolt-Pass design notes
======================

Each failure met while the first cut was built is kept here with its cause
and its fix. Every figure comes from the schematic, never from a model or a
layout. Figures marked "draft" come from scratch AC runs of the leaf
schematics with a bias stand-in of ideal current sources, before the bias
cell existed. The others come from ``signoff sim`` of the bench that the
note names (trim where none is named) at the corner given, and the corner
figures of note 6 from the whole sign-off run that the README's results
name. The 324 ns of note 12 comes from a whole sign-off run with the wider
switch, before it was taken back.

1. Fixed bias voltages starved M2
---------------------------------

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
-----------------------------

With the pair's gate bias 0.2 V too low, the input tail node sat at 0.11 V
and the 0.5 um tail sinks carried less than their PMOS sources supplied, so
M2 in resonator 1 dropped to 12 uA (draft, typical). Fix: the gate replica
puts the tail node near 0.17 V, and every mirror device is 1 um (NMOS) or
0.5 um (PMOS) long, so a few hundred millivolts of drain difference moves
its current little.

3. Active inductor with a Q below one
-------------------------------------

With 100 fF at Y and no capacitor at Z, the section's loaded Q was about 1
and twelve times Rf moved its centre by only 7% (draft, typical). Cause:
the inductor's own Q is about omega C_Y / G_Y, which was 0.7, and the
tuning factor Rf G_Y C_Z / C_Y is small while C_Z is only M1's gate. Fix:
an explicit cap_cmim of 120 fF at Z makes the Rf term tune, and C_Y is kept
small (40 fF) so that the Q enhancement grows slowly with Rf.

4. The highest-Q codes oscillated
---------------------------------

With 140 uA in the cross-coupled pair, code 0 had right-half-plane poles
(the phase of the gain rose through the peak) while code 8 had a loaded Q
near 5 (draft, typical). Cause: the enhancement term omega^2 Rf C_Z C_Y
grows with Rf, so the lowest code carries most of it. Fix: the pair was
reduced to 125 uA and C_Y to 40 fF, which left every code stable in the
draft with the highest-Q code near Q 16.

5. A single resistor in place of the ladder was 30% off
-------------------------------------------------------

A sweep of one plain rppd in place of the ladder put the centre at 559 MHz
where the ladder of the same total resistance gave 433 MHz (draft,
typical). Cause: the fifteen switches and segments add capacitance at every
ladder node, as the design review found (DR-8). Fix: the segment lengths
are taken from an iterative search on the whole filter with the ladder in
place, which gave steps of 2.9% to 3.4%.

6. The tank nodes carried the mirrors' errors
---------------------------------------------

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
------------------------------------------------

Widening the cross-coupled pair raised its gm but Q hardly moved, because
its gate replica set a current that its PMOS sources did not supply, and M2
made up the difference with a larger gm2 (typical). Fix: the pair and its
PMOS sources are sized together, and a half PMOS unit gives a step finer
than the 20 uA unit. The final pair carries about 125 uA with 6.5 units
above it.

8. Noise above the limit
------------------------

The first assembled filter read 17.9 nV/rtHz at typical. The largest
contributors were the folded PMOS sources of the input stage, then the PMOS
source and M1 of both resonators, and resonator 2 gave as much noise as
resonator 1 because the coupling stage had little gain. Fix: the input
stage runs at about 550 uA with 50 ohm of degeneration, and the coupling
stage's degeneration was cut from 1 kOhm to 330 ohm. The typical figure is
11.45 nV/rtHz. The higher coupling gain raised the swing at X2 (note 9).

9. Coupling gain against linearity
----------------------------------

With 330 ohm of degeneration in the coupling stage, X2 swings 99 mV per side
for a 10 mV input, and the wake bench reads a transient gain 2.7 dB above the
AC gain (typical). A coupling stage degenerated for unity gain (1.8 kOhm)
raised the noise to 17.3 nV/rtHz and pushed resonator 2 into oscillation at
code 4, because less loading from the coupling stage's drains raised its Q.
The trade is open, and own row wake_linear stands in the pending list.

10. Loaded Q against the code
-----------------------------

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
----------------------------------

At a loaded Q of 5 the two sections gave 27.6 dB at 915 MHz (typical). A
series rppd of 800 ohm at each output forms a pole near 700 MHz with the
mixer switch and its 200 fF, and it brought the rejection to 30.3 dB for
1.5 dB of gain. A larger resistor lowered the gain with little more
rejection.

12. A wider hold switch doubled the wake time
---------------------------------------------

The hold switch at Z was widened to 2 um and 4 um so that it would conduct
at slow_cold, and the typical wake time rose from 153 ns to 324 ns. Cause:
the charge that the wider switch injects at release moves Z, which then
settles through rhigh. Fix: the switch is back at 1 um, and Z's hold at
slow_cold is left to the corner work.

13. Benches too slow for CI
---------------------------

The kick bench first took 33 s a code, and the whole bench near nine
minutes a run. It now starts from the enabled operating point and applies
the differential kick and the supply step together, each judged on its own
mode, with a step of a twenty-fifth of the period, for about two minutes a
run. The wake bench's transient runs at a thirty-second of the period.

14. A supply step read as an oscillation
----------------------------------------

A 20 mV supply step moves the tank common mode to a new level for good, so
the late deviation from the level before the step read near 1 on a stable
circuit. Fix: for the step alone the late deviation is taken about the mean
of the late window, with tests on a settling step and a growing one.
