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
(section 2), so 300 ns after the enable edge the tank common mode sits near
0.39 V instead of the 0.31 V of the operating point. A scratch run that woke
the filter at code 8 and stepped to code 0 at 310 ns, with no kick, grew a
differential oscillation from rounding to 355 mV peak to peak at X2 (250 mV
at the outputs), still running at 1.1 us (scratch, typical). From the
operating point the same step decayed.

Fix: every codestep run now wakes the filter from the disabled state at
its first code, steps the code at 410 ns, after the wake allowance, and
kicks 5 ns later. On today's circuit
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
sustained 255 mV oscillation. The run takes 3 min 41 s on one core.

## 2. The wake envelope drifts because Z is held at the wrong level

The wake bench now runs its first enabled stretch for 1.2 us and takes the
spread of the envelope over its last 500 ns (blocks of 20 periods) as
wake_drift_db. It also prints the error of Z and of each tank's common mode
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
