Bolt-Pass design notes
======================

Each failure met while the first cut was built is kept here with its cause
and its fix. Figures name the run that gave them. Runs marked "draft" used
the leaf schematics with a bias stand-in of ideal current sources, in a
scratch bench outside the project, before the bias cell existed.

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
