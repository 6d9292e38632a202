# Notes of the section2 branch

Every figure here comes from the schematic. Each names the `signoff sim`
command that made it and its output folder under build/ (the run). All runs
were made under `taskset` on cores 4 and 5. The kept design is that of
commit 081d539 (loops of run sim-cm6); runs sim-s6, sim-s6c, sim-k6, sim-t6a
and sim-t6b were made on it.

## 1. Section terms

The section bench now prints, at each code, Rf, the capacitance of the
ladder's nodes and C_X as notes. They come from five more AC sweeps per code
in which the input source is off and a differential test current drives one
node of resonator 1 (X, Y, Z, the ladder's first tap n0 and its Cc end r).
The five responses at each frequency form the node impedance matrix, whose
inverse is the node admittance matrix Y of those five nodes.

| Term | Definition | Frequency |
|---|---|---|
| Rf | Re(-1/Y[x,n0]) + Re(-1/Y[n0,r]), R0 and the rest of the ladder in series | 1 MHz (also printed at 403.5 MHz) |
| Ladder capacitance | Im of the row sums of n0 and r, over omega: every capacitance of the ladder's nodes from n0 to r to ground or to the switch gates | 1 MHz |
| C_X | Im(Y[x,x] + Y[x,n0]) over omega: X to ground and to the held nodes (Cgs2 included), R0's series branch left out | 403.5 MHz |

C_X is taken at 403.5 MHz because neg_gm's gate coupling (96 fF into
100 kOhm) turns its transconductance into a large susceptance at 1 MHz.

The table below is from
`signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 1`
(run sim-s6), typical corner; the run was
stopped after typical to free the core, and the other corners' terms are in
section 1.1.

| Code | Rf at 1 MHz (kOhm) | Rf at 403.5 MHz (kOhm) | Ladder (fF) | C_X (fF) | Section centre at X1 (MHz) |
|---|---|---|---|---|---|
| 0 | 9.877 | 8.382 | 189.8 | 496.9 | 284.005 |
| 1 | 8.956 | 7.953 | 196.3 | 497.0 | 295.266 |
| 2 | 8.113 | 7.420 | 202.8 | 497.3 | 307.023 |
| 3 | 7.342 | 6.846 | 209.3 | 497.7 | 319.207 |
| 4 | 6.639 | 6.270 | 215.8 | 498.3 | 331.780 |
| 5 | 5.999 | 5.716 | 222.3 | 498.9 | 344.734 |
| 6 | 5.418 | 5.195 | 228.9 | 499.5 | 358.081 |
| 7 | 4.890 | 4.712 | 235.4 | 499.8 | 371.843 |
| 8 | 4.412 | 4.268 | 241.9 | 499.6 | 386.074 |
| 9 | 3.981 | 3.863 | 248.4 | 499.0 | 400.830 |
| 10 | 3.593 | 3.496 | 254.9 | 498.3 | 416.187 |
| 11 | 3.245 | 3.163 | 261.4 | 497.8 | 432.234 |
| 12 | 2.933 | 2.865 | 267.9 | 497.4 | 449.073 |
| 13 | 2.655 | 2.599 | 274.4 | 497.1 | 466.770 |
| 14 | 2.409 | 2.365 | 280.9 | 496.9 | 485.312 |
| 15 | 2.190 | 2.161 | 287.4 | 496.8 | 504.554 |

Rf falls to 2.19 kOhm at code 15. Scaled from code 0 (9.88 kOhm over about
35 um of rppd with every switch open), R0 and A14 give about 0.53 kOhm, so
the fourteen closed switches (8u/0.13u each) add about 1.6 kOhm, and the top
of the range is set by their on-resistance more than by the ladder. Each
switch that closes adds about 6.5 fF to the ladder's nodes (190 to 287 fF
from code 0 to 15), and the ladder's distributed capacitance lowers its
resistance at 403.5 MHz by 15 % at code 0 and by 1 % at code 15. C_X stays
within 497 to 500 fF over the codes.

### 1.1 Other corners at code 0

The table below is from
`signoff sim build/fast.toml section --corner slow_cold,fast_hot,slow_fast_rc --at every_code=0 --samples 0 -j 1`
(run sim-s6c, same design), code 0 only; the typical row is code 0 of run
sim-s6.

| Corner | Rf at 1 MHz (kOhm) | Rf at 403.5 MHz (kOhm) | Ladder (fF) | C_X (fF) | M2 against 2.4 MU1 (%) |
|---|---|---|---|---|---|
| typical | 9.877 | 8.382 | 189.8 | 496.9 | +2.0 |
| slow_cold | 10.734 | 8.694 | 195.9 | 513.8 | +5.3 |
| fast_hot | 9.028 | 7.965 | 182.9 | 476.2 | -0.5 |
| slow_fast_rc | 8.995 | 7.794 | 195.5 | 477.5 | +7.8 |

M2's design value is now 2.4 times MU1's current, because the copies shrank
with MU1 (section 2). M2 carries 23.56, 64.88 and 32.07 uA at slow_cold,
fast_hot and slow_fast_rc against 22.78, 64.34 and 31.17 uA on the base
(`signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`,
run sim-base on commit 92694e6).

## 2. Common-mode loop bandwidth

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
`signoff sim signoff/boltpass.toml cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`
(sim-base also ran the section bench, sim-cm6 ran with `-j 1`), figures
typical / slow_cold / fast_hot / slow_fast_rc.

| Run | Change from the base | M2 loop (MHz) | Y loop (MHz) | Current (uA) | Worst margin (deg) |
|---|---|---|---|---|---|
| sim-base | none (the bench's tank still at 6.0 um) | 14.04 / 8.13 / 21.30 / 12.97 | 24.26 / 13.83 / 34.59 / 19.69 | 45.74 / 25.42 / 76.76 / 33.98 | 101.4 |
| sim-cm1 | C1 0.17 pF, Y loop tail and replica at a quarter unit (MR 1u, RX 112 um) | 17.59 / 10.83 / 25.91 / 16.36 | 12.03 / 5.89 / 17.93 / 8.44 | 27.41 / 15.14 / 46.30 / 20.27 | 101.1 |
| sim-cm2 | as sim-cm1, MU1 and the copies at 3/4 (6u, 3.75u), no C1, tail at half a unit | 16.19 / 9.89 / 23.71 / 14.48 | 22.43 / 13.47 / 30.25 / 18.50 | 27.61 / 15.16 / 46.92 / 20.45 | 104.1 |
| sim-cm3 | as sim-cm2, MU1 and the copies at 7/8 (7u, 4.375u), tail 7/16 | 19.33 / 12.09 / 27.92 / 17.46 | 20.52 / 12.02 / 28.06 / 16.61 | 28.61 / 15.73 / 48.54 / 21.18 | 103.8 |
| sim-cm5 | as sim-cm3, copies 4.6u, MR 1.6u (operating point restored) | 20.08 / 12.37 / 28.97 / 17.87 | 20.26 / 11.44 / 28.46 / 16.21 | 28.52 / 15.67 / 48.42 / 21.10 | 102.7 |
| sim-cm6 | as sim-cm5, copies 4.5u (kept) | 19.57 / 11.97 / 28.33 / 17.37 | 20.07 / 11.31 / 28.29 / 16.04 | 28.52 / 15.67 / 48.42 / 21.10 | 103.0 |

sim-cm3 met every loop row but moved the operating point: the 1u replica
diode (narrow-channel Vth) put Y 32 to 47 mV and X 25 to 37 mV above the
base, and M2 carried 7 to 10 % more than before. The filter's Q rose at every
corner and fast_hot oscillated (section 3, run sim-tk3). A 2u diode put X 10
to 14 mV below the base; 1.6u with copies of 4.6u put X within 4 mV and M2
within 3 % of the base at every corner
(`signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --at every_code=0 --samples 0 -j 2`,
runs sim-op4 and sim-op5). On sim-cm5 the kick bench read 0.5167 at fast_hot,
code 0 (run sim-tk5), against 0.081 on the base, most likely because the
smaller copies load X less and M2 ran 2 % higher there; copies of 4.5u
(sim-cm6) read
0.3406 (`signoff sim signoff/boltpass.toml kick --corner fast_hot --samples 0 -j 1`,
run sim-k6).

## 3. Slow-corner Q

The loaded Q at slow_cold and slow_fast_rc stays near 3.2 and 2.6 on the
kept design, as on the base. Two levers were tried, each on top of the kept
loops (sim-cm6): the tank level (seen in sim-cm3) and R_L's
share of M1's current against MP, with the ladder's lengths scaled with
R_L so that Rf G_Y, and with it the range, stays about the same. Neither is
kept. Alone, each lifts the slow corners' Q but drives fast_hot towards oscillation,
because G_Y and the tank loss fall at every corner, and fast_hot already
sits closest to the edge (filter Q 9 to 77 over the codes there).

Trim figures come from
`signoff sim build/fast.toml trim --corner CORNERS --samples 0 -j 1`, where
build/fast.toml is signoff/boltpass.toml without the rows that carry `at` or
`samples` (same benches, corners and limits); the R_L runs use copies
(build/fast-rl*.toml) that point at netlists of the changed active_inductor
(and, for sim-rl3, neg_gm) under build/, with the kept cm_loop. Figures are
typical / slow_cold / fast_hot / slow_fast_rc; "-" marks a corner not run.

| Run | Change | Loaded Q at best code | Gain (dB) | Rejection (dB) | Noise (nV/rtHz) | Widest step (%) | Highest Q over the codes | Kick, worst |
|---|---|---|---|---|---|---|---|---|
| base (sign-off run on 0e3664e) | none | 4.2 / 3.2 / 13 to 15 / 2.6 | 14.3 / 3.1 / 29.9 / 5.7 | 28.7 / 25.5 / 39.3 / 22.5 | 11.6 / 15.5 / 10.4 / 13.9 | 3.92 / 3.83 / 3.85 / 3.53 | - | 0.081 |
| sim-t6a, sim-t6b (kept) | loops of sim-cm6 | 4.27 / 3.22 / 18.1 / 2.64 | 14.73 / 3.59 / 31.92 / 5.97 | 29.06 / 25.81 / 41.19 / 22.71 | 11.41 / 15.20 / 10.10 / 13.72 | 3.91 / 3.82 / 3.83 / 3.53 | 5.85 / 3.22 / 76.9 / 3.11 | 0.3406 at fast_hot, code 0 (sim-k6); 0.0023 and 0.0032 at slow_cold and slow_fast_rc (sim-t6b); 0.0028 at typical (sim-t6b) |
| sim-tk3 | loops of sim-cm3: X 25 to 37 mV and Y 32 to 47 mV above the base | 5.71 / 3.95 / 340 / 3.34 | 18.68 / 7.73 / 58.56 / 10.52 | 32.47 / 29.15 / 67.34 / 26.12 | 10.47 / 12.99 / 9.43 / 11.55 | 3.85 / 3.73 / 3.78 / 3.41 | 9.52 / 4.19 / 340 / 3.89 | 0.963 at fast_hot, code 0 |
| sim-rl1 | R_L 33 um (4.4 kOhm), R0 and A0 to A14 times 1.2 | - / 4.58 / 68.3 / - | - / 8.62 / 44.12 / - | - / 30.95 / 53.43 / - | - / 13.69 / 10.07 / - | - / 4.31 / 4.35 / - | - / 4.58 / 1826 / - | not run |
| sim-rl2 | R_L 27.5 um (3.6 kOhm), R0 and A0 to A14 times 1.1 | - / 3.89 / 49.4 / - | - / 6.23 / 40.82 / - | - / 28.51 / 49.94 / - | - / 14.36 / 10.06 / - | - / 4.08 / 4.11 / - | - / 3.89 / 176 / - | 0.937 at fast_hot, code 0 (codes 1 and 2 read 0.824 and 0.507; run sim-rl2k) |
| sim-rl3 | as sim-rl2, neg_gm pair 4.0u (from 4.3u) | - / 3.67 / 13.9 / - | - / 5.29 / 29.27 / - | - / 27.61 / 38.50 / - | - / 14.76 / 10.39 / - | - / 4.10 / 4.11 / - | - / 3.67 / 51.6 / - | 0.1723 at fast_hot, code 0 (run sim-rl3k) |
| sim-rl4 | R_L 27.5 um, R0 and A0 to A14 times 1.05, neg_gm pair 4.0u | 4.78 / 3.63 / 17.6 / 2.85 | 15.27 / 6.02 / 31.49 / 6.79 | 29.51 / 28.11 / 40.98 / 23.73 | 11.60 / 14.44 / 10.39 / 13.82 | 4.08 / 3.99 / 4.00 / 3.71 | 6.25 / 3.66 / 54.2 / 3.50 | 0.1843 at fast_hot, code 0, and 0.0029 at typical (run sim-rl4k); slow corners not run |

sim-tk3 ran `signoff sim signoff/boltpass.toml trim kick --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`.
The kept loops' kick figures come from
`signoff sim build/fast.toml trim kick --corner slow_cold,slow_fast_rc,typical --samples 0 -j 1`
(run sim-t6b) and the fast_hot figure from run sim-k6 (section 2).

Per step of R_L, the slow_cold Q rose from 3.22 to 3.89 and 4.58 while the
fast_hot Q at its worst code rose from 77 to 176 and 1826, so the fast_hot
Q grows much faster than the slow corners' Q. With the neg_gm pair cut from
4.3u to 4.0u as well (sim-rl3), the slow_cold Q stays at 3.67 (against
3.22 on the kept design) while the fast_hot Q over the codes falls to 11 to
52 (against 9 to 77), so R_L's share and the pair together trade better
than either alone, and the kick bench reads 0.1723 at fast_hot, code 0,
against 0.3406 on the kept design
(`signoff sim build/fast-rl3.toml kick --corner fast_hot --samples 0 -j 1`,
run sim-rl3k). It is not kept: the ladder scaled by 1.1 widened the
steps to 4.1 % (trim_gap at most 4 %), typical and slow_fast_rc were not
run, and slow_cold still reads 3.67 against the target of 5 (gain 5.29 dB
against 6). The range does not scale with Rf alone, because the switches'
on-resistance (section 1) does not scale with the ladder, so the next step
is a ladder re-fitted from a run of this candidate.

sim-rl4 takes that step with the ladder scaled by 1.05 and ran at all four
corners (`signoff sim build/fast-rl4.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`).
It is the best candidate found: the centre rows hold (1.84, 1.79, 1.35 and
1.27 %, best codes 8, 13, 2 and 7), the gain meets 6 dB at every corner
(6.02 dB at slow_cold, 6.79 dB at slow_fast_rc), and rejection and the
slow corners' noise improve at every corner against the kept design. It
misses trim_gap by a hair at typical (4.08 %) and fast_hot (4.004 %). The
kick bench reads 0.1843 at fast_hot, code 0, and 0.0029 at typical
(`signoff sim build/fast-rl4.toml kick --corner fast_hot,typical --samples 0 -j 2`,
run sim-rl4k); the slow corners' kick was not run. Also,
the slow corners' Q (3.63 and 2.85) stays below 5. It was not taken into the
schematics because the ladder still needs its re-fit for steps under 4 %,
and the section, cmloop, wake and codestep benches were not run on it.
Its ladder lengths in um (rppd, 1 um wide) are R0 0.926, A14 1.047, A13 1.177, A12 1.318, A11 1.468, A10 1.629, A9 1.802, A8 1.988, A7 2.187, A6 2.400, A5 2.630, A4 2.876, A3 3.140, A2 3.423, A1 3.726, A0 4.052.

## 4. Failures met

1. The first sweep of the terms used `ac lin 2 1meg 403.5meg`, which wrote
   only the 1 MHz row. Fix: `ac lin 3 1meg 806meg`, whose middle point is
   403.5 MHz.
2. Ten single-point sweeps per code (one per node and frequency) made the
   section bench several times slower, because each sweep repeats the
   operating point: after five minutes the four-corner run had not finished
   its first two corners (it had taken two minutes a corner before). It was
   stopped. Fix: one three-point sweep per node.
3. benches/cmloop.sp still carried the tank halves at 6.0 um; they now follow
   spice/resonator.spice (5.5 um). The loops are common-mode, so their
   figures did not move.
4. `--samples 0` leaves out the sampled rows but not those with `at`, so the
   trim runs sim-tk3 and sim-tk5 went on to the temperature and supply
   crossings at every corner and held both cores long after their corner
   figures were out, slowing the runs beside them. sim-tk3 ran to its end;
   sim-tk5 was stopped. Later runs use build/fast.toml (section 3). The
   crossing figures of sim-tk3 are not used here.
