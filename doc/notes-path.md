# Signal path, wake and codestep notes

Figures come from the schematic. Each names its run. Scratch runs used the
deck that `signoff sim` wrote at typical (header and cells copied), changed
only in its .param lines and .control block, and are marked "scratch".

## 1. The code step from 8 to 0 oscillates only after a wake

The codestep bench first started each run from the enabled operating point
at its first code. Every step and kick then decayed, the worst ratio being
0.0016 (`signoff sim signoff/boltpass.toml codestep --corner typical`,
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
(`signoff sim signoff/boltpass.toml codestep --corner typical`, schematic):

| Run | Kick ratio | Step ratio | Late output, peak to peak | Ringing |
|---|---|---|---|---|
| step 8 to 0 | 0.714 | 0.422 | 256 mV | 298 MHz |
| step 0 to 8 | 0.0008 | 0.078 | | |
| step 8 to 15 | 0.0001 | 0.139 | | |
| step 15 to 8 | 0.0001 | 0.047 | | |
| step 0 to 15 | 0.0036 | 0.106 | | |
| step 15 to 0 | 0.717 | 0.398 | 248 mV | 300 MHz |
| 100 mV kick at code 0 | 0.456 | | 255 mV | 297 MHz |

worst_ratio is 0.717, so the codestep row is missed at typical. Code 0
oscillates after a wake whatever the step, and the 100 mV kick run reads
0.456 only because its early response is large: its late output is a
sustained 255 mV oscillation. The run takes 3 min 41 s on one core (4 min
5 s on the new path at typical).

## 2. The wake envelope drifts because Z is held at the wrong level

The wake bench now runs its first enabled stretch for 1.0 us and takes the
spread of the envelope over its last 500 ns (blocks of 20 periods) as
wake_drift_db. The figures of this section and of section 6's first-cut
column came from the bench with a 1.2 us first stretch and a 600 ns second
one, which took 3 min 44 s a corner. The stretches were then cut to 1.0 us
and 500 ns, which take 3 min 0 s at typical on one core. It also prints the error of Z and of each tank's common mode
at the fall of os against the enabled operating point at the same code.

At typical (`signoff sim signoff/boltpass.toml wake --corner typical`,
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

## 3. The input and coupling pairs were in triode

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
534 ns (`signoff sim signoff/boltpass.toml wake --corner typical`,
schematic, four-unit replica without boost). Twelve more units into ten
more fingers are switched in while os is high, so vgl rises with vbp and
holds its settled level within 1 mV during the hold (scratch wake without
the tone, typical).

## 4. Gain split

The first cut gave 3.25 in the input stage, 4.34 in the coupling stage and
0.66 in the buffer at code 8 (19.4 dB), with X1 at 16 mV and X2 at 70 mV
per side for 10 mV at the input pins at the operating point (scratch AC,
typical). Noise at typical was 11.45 nV/rtHz, of which resonator 2, its
cross-coupled pair and the coupling stage gave 7.9 nV/rtHz.

The split that was reached:

| Stage | First cut | Now | Reason |
|---|---|---|---|
| Input stage, inputs to X1 | 3.25 | 5.6 | saturated pair; the largest gain sits before the noisiest node |
| Coupling stage, X1 to X2 | 4.34 | 2.3 | half of the fingers carry DC only |
| Buffer and load, X2 to the IF nodes | 0.66 | 0.66 | follower gain near 1/n, the 800 ohm pole kept for rejection |
| Whole filter at the best code (dB) | 19.4 | 18.1 | |

Figures at typical, code 8, from `signoff sim signoff/boltpass.toml trim
--corner typical` (schematic, commit 737e019): gain 18.13 dB, noise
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

| Attempt | Gain (dB) | Noise (nV/rtHz) | Rejection (dB) | Run |
|---|---|---|---|---|
| First cut | 19.36 | 11.45 | 31.7 | trim, typical |
| Saturated input pair, coupling as first cut | 25.2 | 6.5 | 34.0 | scratch AC and .noise, typical |
| and 4 of 8 coupling fingers | 18.2 | 11.0 | 33.0 | scratch, typical |
| and 3 of 8 coupling fingers | 15.8 | 13.8 | 33.0 | scratch, typical |
| Shunt cap of 0.5 pF at the coupling gates | 16.0 | 13.3 | 33.9 | scratch, typical |
| Shunt cap of 1.0 pF at the coupling gates | 11.6 | 21.4 | 33.8 | scratch, typical |
| Saturated coupling pair with 4.7 kOhm across X2 | 15.6 to 21.5 | 5.8 to 9.1 | 27.6 to 30.0 | scratch, typical, centre moved to 368-379 MHz |

The shunt caps load X1 through the coupling capacitor and detune
resonator 1. The saturated coupling pair moves the tail current and so M2's
current in resonator 2 (the folded balance of the first cut's design note
6), which detuned it by 7%. With the common-mode loop that the section
gains, that balance no longer sets M2's current, and the saturated coupling
pair with a defined load across X2 becomes the better choice.

## 5. Hold switches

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

## 6. Whole path at typical

From `signoff sim signoff/boltpass.toml wake --corner typical` and
`... codestep --corner typical` (schematic), first cut (1.2 us stretch) and
now (1.0 us stretch, commit 737e019):

| Figure | First cut | Now |
|---|---|---|
| wake_ns, against the settled final | 155.3 | 264.3 |
| wake_short_ns | 159.8 | 251.5 |
| wake_drift_db | 0.64 | 0.125 |
| Transient gain less AC gain (dB) | 2.46 | 2.39 |
| X1 swing per side (mV) | 23.9 | 32.6 |
| X2 swing per side (mV) | 95.4 | 81.5 |
| Z1 error at release (mV) | -18.6 | -26.4 |
| X1 error at release (mV) | +88 | +125 |
| codestep worst_ratio | 0.717 | 0.957 |
| power (mW), `... power --corner typical` | 4.92 | 4.98 |

The wake and codestep rows follow resonator 1 and 2 after the hold. The
input stage now reaches full current later in the hold than the first
cut's, whose gate line came from the bias with its own boost, so X1 sits
higher during the hold and Z1 is released further from its level. The
codestep failure is resonator 2 oscillating at code 0 near 297 MHz after a
wake, with or without a step.

## 7. Corners

Each figure below is from `signoff sim signoff/boltpass.toml BENCH --corner
CORNER` on the schematic, with the wake bench's 1.0 us stretch. First-cut
figures at slow_fast_rc and the first cut's codestep at the three other
corners came from the same command on a copy of the configuration that
points at the first cut's leaf netlists (commit f8e7a3e); the first cut's
other corner figures are the README's.

The trim bench, now (first cut in parentheses):

| Corner | Gain (dB) | Noise (nV/rtHz) | Rejection (dB) | Best code | Centre error (%) |
|---|---|---|---|---|---|
| typical | 18.13 (19.36) | 10.91 (11.45) | 33.34 (31.68) | 8 | 0.58 |
| slow_cold | 9.80 (11.1) | 11.49 (11.98) | 32.32 (30.7) | 15 | 11.21 |
| fast_hot | 10.30 (11.8) | 25.39 (22.9) | 25.87 (25.2) | 0 | 0.94 |
| slow_fast_rc | 7.77 (5.82) | 11.88 (16.86) | 24.76 (21.63) | 10 | 0.38 |

The trim figures are from commit 737e019. Noise at fast_hot rose by
2.5 nV/rtHz, because the halved coupling gain
divides resonator 2's noise by less where the sections' Q has collapsed
(loaded Q 3.5 to 4.9). The fix of that row is the section's Q.

The wake bench, now:

| Corner | wake_ns | wake_short_ns | wake_drift_db | Gain less AC (dB) | X1, X2 swing (mV) | Z1, X1 error at release (mV) |
|---|---|---|---|---|---|---|
| typical | 264.3 | 251.5 | 0.125 | 2.39 | 32.6, 81.5 | -26.4, +125 |
| slow_cold | 826.9 | not measured | 2.63 | -7.92 | 15.2, 7.5 | -147.4, +204.5 |
| fast_hot | 829.4 | 452.2 | 2.87 | 10.37 | 23.2, 81.3 | -17.1, +95.1 |
| slow_fast_rc | 871.5 | not measured | 7.67 | 6.11 | 26.1, 38.5 | -152.1, +220.8 |

The wake and codestep figures of this section are from commit 737e019.
At slow_cold and slow_fast_rc the second stretch ends 2.5 and 7.5 dB from
the settled final, so wake_short can't be timed and the bench exits with a
failure after printing the other figures. Every wake row follows Z and X
at release.

The kick bench at typical (commit 11bf1a3, before the pull-down on vgl,
which draws under 50 nA when enabled): stability 0.021 over the 16 codes
(met), stability_mismatch 1.136 at sample 2 (first cut 0.74), both from
`signoff sim signoff/boltpass.toml kick --corner typical`.

The codestep bench, worst_ratio now (first cut): typical 0.957 (0.717),
slow_cold 0.374 (0.346), fast_hot 0.282 (0.463), slow_fast_rc 0.377
(0.351). Only typical misses, through resonator 2 oscillating at code 0
after a wake.

## 8. Open: the input stage turns on late in the hold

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

## 9. Power-down current

With the wide input pair the power-down current at fast_hot rose from
2.91 uA (first cut) to 3.50 uA (`signoff sim signoff/boltpass.toml pd
--corner fast_hot`, schematic), above the 3 uA of the specification. The
operating point of that run shows the path: Y of every active inductor
rests at 1.19 V while disabled, so M2 conducts about 0.67 uA a side into X1,
which sits at 0.90 V, and every device from X1 to vss carries it away. The
80 um pair took 0.31 uA a side with its gate line floating at 35 mV.

A long, narrow NMOS (0.15/10 um) now pulls vgl to vss while vbp is high,
which leaves the pair's gates at 8 mV and its leakage at 0.18 uA a side:
3.25 uA in all, still above the limit. Attempts, same command and corner:

| Attempt | Power-down current (uA) | Noise at typical (nV/rtHz) |
|---|---|---|
| First cut | 2.91 | 11.45 |
| 80 um pair, vgl floating | 3.50 | 11.04 |
| 80 um pair, pair and replica 0.2 um long | 3.87 | 12.17 |
| 80 um pair, vgl pulled down by an inverter from vgi | 3.19 | not run |
| 40 um pair, vgl pulled down by an inverter from vgi | 3.04 | 12.89 |
| 80 um pair, vgl pulled down by the 0.15/10 um NMOS on vbp | 3.25 | 10.91 |

A narrower pair gives back the noise that the saturated pair gained. The
cause lies in Y resting high while disabled, against the plan's X and Y
near 0 V, which the section owns. With Y low, X1 falls and the pair's
drain-source voltage with it.
