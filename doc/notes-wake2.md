# notes-wake2.md    Z hold of the active inductor, wake and code steps

Every figure comes from the schematic. Figures marked "scratch" come from
decks under build/diag that include the header and cells of a `signoff sim`
run folder (slow_cold) or a header written in the same form for the other
corners, run with ngspice on one thread. They have no tone and stop at
400 ns, and the errors are Z and the tank common mode over the 2.5 ns before
the fall of os, against the enabled operating point at the same code.
They are design exploration, not sign-off runs. Every other figure names
its `signoff sim` command.

## 1. Design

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

## 2. Design failures met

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

## 3. Attempts and figures

The wake bench, `signoff sim signoff/boltpass.toml wake --corner CORNER`:

| Version | Corner | wake_ns | wake_short_ns | wake_drift_db | Z1 / X1 at release (mV) | Out |
|---|---|---|---|---|---|---|
| commit 0e3664e (whole sign-off run) | slow_cold | 809.5 | 192 | 2.68 | -120 / +318 | lead's run |
| commit 0e3664e (whole sign-off run) | slow_fast_rc | bench failed | bench failed | 3.63 | -126 / +301 | lead's run |
| first hold amplifier, 16u/0.5u pair and mirror, RO2 38 k (working tree before commit 10cbf17) | slow_fast_rc | 237.1 | 219.3 | 0.147 | -12.6 / +22.9 | build/sim-wake-a |
| 64u mirror, 16u/1u pair, RO2 76 k (commit 10cbf17) | slow_fast_rc | 242.0 | 234.1 | 0.1011 | -3.6 / +20.8 | build/sim-wake-b |
| RO2 95 k, 12u switch and 6u dummy (commit 55696fc) | slow_fast_rc | 249.4 | 239.1 | 0.0593 | -3.6 / +14.1 | build/sim-wake-c |
| RO2 95 k, 12u switch and 6u dummy (commit 55696fc) | slow_cold | bench failed (search, failure 7) | | | | build/sim-wake-c |
| 8u switch, no dummy (commit 75d9da8) | slow_cold | 266.8 | 268.8 | 0.0469 | -1.1 / +0.4 | build/sim-d-sc |
| 8u switch, no dummy (commit 75d9da8) | slow_fast_rc | 249.4 | 241.6 | 0.0683 | -3.4 / +14.2 | build/sim-d-sf |
| 8u switch, no dummy (commit 75d9da8) | typical | 239.5 | 241.6 | 0.0727 | +9.3 / -1.2 | build/sim-d-ty |
| 8u switch, no dummy (commit 75d9da8) | fast_hot | 192.4 | 192.0 | 0.0351 | +20.2 / -2.2 | build/sim-d-fh |

The commands were, in order: `taskset -c 2 signoff sim signoff/boltpass.toml
wake --corner slow_cold -j 1 --out build/sim-wake-base` (commit 92694e6, same
figures as the lead's run), `taskset -c 2,3 signoff sim
signoff/boltpass.toml wake --corner slow_cold,slow_fast_rc -j 2 --out
build/sim-wake-a` (stopped after slow_fast_rc), the same with `--at
temp=-20` (build/sim-wake-b, stopped during the supply crossings), and from
build/sim-wake-c on `--at temp=-20 --at vdd=1.08` (slow corners), `--at
temp=27 --at vdd=1.2` (typical) or `--at temp=85 --at vdd=1.32` (fast_hot),
`--samples 0 -j 2`, so that each run holds the corner alone. The crossings of
the wake rows (typical at -20 and 85 C, the supply ends) were not run.

## 4. Trim and kick

Trim with the hold of commit 75d9da8, `signoff sim signoff/boltpass.toml
trim --corner CORNER` with the `--at` of section 3. The figures of commit
0e3664e are those of the lead's whole sign-off run (signoff/pending).

| Corner | Best code | Centre error (%) | Untrimmed at code 8 (%) | Gain (dB) | Rejection (dB) | Noise (nV/rtHz) | Out |
|---|---|---|---|---|---|---|---|
| typical | 7 | 1.77 (1.36) | +1.95 (+2.37) | 14.24 (14.29) | 28.68 (28.7) | 11.61 (11.6) | build/sim-d-ty |
| slow_cold | 14 | 1.196 (1.59) | -18.6 (-18.3) | 3.147 (3.14) | 25.54 (25.5) | 15.53 (15.5) | build/sim-d-sc |
| fast_hot | 2 | 0.378 (0.07) | +23.41 (+23.9) | 29.6 (29.93) | 39.0 (39.3) | 10.35 (10.4) | build/sim-d-fh |
| slow_fast_rc | 7 | 1.251 (0.83) | +1.99 (+2.42) | 5.637 (5.66) | 22.53 (22.5) | 13.96 (13.9) | build/sim-d-sf |

Figures in parentheses are commit 0e3664e from the lead's whole sign-off
run (README and signoff/pending). The hold devices on Z (MTP's inner
diffusion and MTS) lower the centre by about 0.4 % at typical and
slow_fast_rc against the 1u CMOS pair. Every centre row is still within
2 %, but at typical the margin falls from 0.64 to 0.23 %. A CZ smaller by
the added junction would give it back. CZ is not part of this change, and
no run has sized that.

Kick, `signoff sim signoff/boltpass.toml kick --corner CORNER --samples 0 -j 2`
on commit 75d9da8 (out build/sim-e-fast and build/sim-e-slow):

| Corner | Worst decay ratio | Result |
|---|---|---|
| typical | 0.00199 | met |
| fast_hot | 0.0516 | met |
| slow_cold | none | bench failed: "Transient op failed, timestep too small" |
| slow_fast_rc | none | bench failed: code 0 has x1p at 0.818 V before the kick, M2 at 0.012 uA |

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

## 5. Code steps

`signoff sim signoff/boltpass.toml codestep kick --corner
slow_cold,slow_fast_rc --samples 0 -j 2` on commit 75d9da8 (out
build/sim-e-slow): worst_ratio 0.3794 at slow_cold and 0.0032 at
slow_fast_rc, against 0.965 and 0.749 at commit 0e3664e. The row is met at
both slow corners. Code 0 rang after the wake because the wake left Z 120
mV low and X 300 mV high, far from the operating point from which code 0
decays (the kick bench starts there). With Z and X within a few mV at
release the state at the 410 ns step is close to the operating point. The
codestep bench was not run at typical or fast_hot.
