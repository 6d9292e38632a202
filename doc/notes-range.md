# Tuning range and slow-corner Q notes

Every figure below comes from the schematic. Trim figures come from
`signoff sim build/fast.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2`,
where build/fast.toml is a copy of signoff/boltpass.toml without the rows
that carry `at` or `samples` (the same benches, corners and limits). Each
run is named by its output folder under build/. "Main" is the same command
on this branch's parent, commit 1882510 (run sim-base); power and centre
figures come from `signoff sim build/fast.toml centre power --corner typical,fast_hot --samples 0`
(run sim-cp0 on main). Run sim-base reads centre errors of 1.20, 4.54, 1.36
and 0.45 % and best codes 8, 15, 2 and 9 at typical, slow_cold, fast_hot and
slow_fast_rc, a little off the figures quoted for main before the last
commit on it (1.06, 4.38, 1.39 and 0.60 %, best codes 8, 15, 1 and 9).

## 1. Outcome

The design files are left as on main. Every candidate that met the range
rows made at least one binding row worse than main: rejection (tank and C_Y
only), power (a wider M1), or stability at fast_hot (a wider neg_gm pair).
The best candidate is kept in the history as commit c168629 (run sim-q2,
section 2); it is not the final state.

## 2. Best candidate, run sim-q2

| Device | Main | Candidate | Reason |
|---|---|---|---|
| active_inductor M1 | 20u/0.13u, ng 8 | 26u/0.13u, ng 8 | gm1 and its current rise by 1.3 (mirror of one vz finger), which raises the centre at low Rf |
| active_inductor CY | 3.5 um square | 2.0 um square | 6 fF; raises the top of the range by about 2.5 % |
| active_inductor R0, A0 to A14 | 0.873 um, 3.116 to 0.820 um (27.6 um) | 0.882 um, 3.859 to 0.997 um (34.1 um) | wider range, steps of 3.5 to 4 % |
| neg_gm MNA, MNB | 4u, ng 4 | 4.3u, ng 4 | slow-corner Q and gain |
| resonator tank halves | 6.0 um square | 5.5 um square | top of the range |

C_Z, Cc and M2 are as on main, and the cm_loop's copies of M2 are untouched
(M2 reads 39.6, 23.6, 61.9 and 30.3 uA against 39.4, 23.5, 61.7 and 30.2).

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| Centre error at best code (%), main / candidate | 1.20 / 1.28 | 4.54 / 0.90 | 1.36 / 1.16 | 0.45 / 1.56 |
| Best code, main / candidate | 8 / 7 | 15 / 13 | 2 / 2 | 9 / 8 |
| Widest step (%), main / candidate | 3.02 / 3.92 | 2.95 / 3.85 | 2.92 / 3.83 | 2.58 / 3.51 |
| Gain (dB), main / candidate | 12.33 / 14.33 | 1.44 / 4.60 | 25.92 / 28.82 | 3.74 / 5.14 |
| Rejection at 915 MHz (dB), main / candidate | 28.06 / 28.73 | 25.62 / 26.36 | 36.67 / 38.54 | 21.97 / 22.08 |
| Noise (nV/rtHz), main / candidate | 11.61 / 11.60 | 15.66 / 14.73 | 10.41 / 10.44 | 14.07 / 14.18 |
| Loaded Q at best code, main / candidate | 4.05 / 4.20 | 2.92 / 3.24 | 11.16 / 13.35 | 2.63 / 2.63 |
| Highest Q over the codes, main / candidate | 5.33 / 5.61 | 3.13 / 3.26 | 19.22 / 30.04 | 2.83 / 3.03 |

The centre and code-margin rows are met at every corner (best codes 7, 13, 2
and 8), and gain and rejection rise at every corner. Enabled power at
typical is 5.337 mW against 4.804 mW on main (limit 5.4; run sim-cpq2), and
the centre's temperature coefficient is -144 ppm/K against -18 ppm/K on main
in the same bench (limit 400). At fast_hot the kick bench reads 0.0270 (met) and the power
9.659 mW against 8.739 mW on main
(`signoff sim build/fast.toml kick power --corner fast_hot --samples 0`,
run sim-kpq2). The power row, already missed on main at fast_hot, moves
further from its limit; that is why the candidate is not the final state.

Centres of the candidate at some codes (MHz):

| Code | 0 | 1 | 8 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|
| typical | 305.4 | 317.4 | 413.4 | 496.5 | 514.3 | 532.1 |
| slow_cold | 247.4 | 256.9 | 333.6 | 399.9 | 413.9 | 427.8 |
| fast_hot | 370.0 | 384.2 | 494.4 | 584.9 | 604.0 | 622.7 |
| slow_fast_rc | 313.1 | 324.1 | 409.8 | 478.9 | 493.2 | 507.1 |

## 3. How the ladder was found

Over one ladder the centre follows 1/f^2 = A + B L + C c to within 0.3 %,
where L is the rppd length left in the ladder at code c; C takes the segment
ends and the switches. The lengths were solved from a fit to one run for
equal ratio steps at slow_cold, about 250 MHz at code 0 to 409 MHz at code
14, and then simulated. The fit does not carry from one ladder to a longer
one: the first ladder (36.6 um, run sim-l1) came out 3 to 6 % low at every
code, most likely from the rppd's own capacitance, so each ladder must be
checked by the whole-filter run. The same ladder served every run from
sim-l2 on.

## 4. Failures met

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
   (`signoff sim build/fast.toml kick --corner fast_hot --samples 0`, run
   sim-kickq1).

## 5. Attempts

All runs use the trim command above with the changes listed from main;
"ladder 2" is the candidate's ladder. Figures are typical / slow_cold /
fast_hot / slow_fast_rc.

| Run | Change from main | Result |
|---|---|---|
| sim-cy2 | C_Y 2 um | top code +2.4 % at typical; slow_cold still on code 15; rejection 27.18 / 24.78 / 37.62 / 21.80 dB |
| sim-t53 | C_Y 2 um, tank 5.3 um | slow_cold on code 14, fast_hot on code 0; rejection 27.09 / 24.07 / 39.90 / 20.91 dB |
| sim-t49 | C_Y 2 um, tank 4.9 um | fast_hot on code 0, 3.0 % off |
| sim-l1 | as sim-t49, first ladder (36.6 um) | slow_cold bench failed (failure 1); typical steps 3.6 to 4.1 % |
| sim-l2 | C_Y 2 um, tank 4.4 um, ladder 2 | codes 7 / 14 / 1 / 8, widest step 3.71 %; rejection 25.41 / 22.95 / 35.77 / 19.57 dB; noise 11.19 / 14.12 / 10.35 / 13.37 |
| sim-p44 | as sim-l2, pair 4.4u | slow_cold gain 5.30 dB, rejection 21.09 dB at slow_fast_rc, fast_hot Q 158 at code 0 |
| sim-m24 | M1 24u, ladder 2 | top of the range only +3 %; slow_cold bench failed at code 0 |
| sim-m28 | M1 28u, C_Y 2 um, ladder 2 | range rows met; noise 12.31 / 16.17 / 10.98 / 14.99 |
| sim-m28p44 | as sim-m28, pair 4.4u | range rows met; gain 13.95 / 3.59 / 27.04 / 5.14 dB; rejection 29.32 / 26.79 / 37.52 / 23.17 dB; noise 11.85 / 15.62 / 10.54 / 14.48; kick worst 0.0658 (run sim-kick1, four corners); power 5.522 mW at typical, above 5.4 (run sim-cp1) |
| sim-q1 | M1 24u, C_Y 2 um, tank 5.3 um, pair 4.4u, ladder 2 | range rows met, noise 11.31 / 14.29 / 10.22 / 13.77; kick 0.5604 at fast_hot (failure 4) |
| sim-q2 | M1 26u, C_Y 2 um, tank 5.5 um, pair 4.3u, ladder 2 | the candidate (section 2) |

## 6. Slow-corner Q (not reached)

The loaded Q at slow_cold and slow_fast_rc stays near 3.2 and 2.6, not 5.
Only the pair was tried for it: the fast_hot Q at code 0 grows from 19 to
30 to 156 while the slow corners' best-code Q moves by 0.1 to 0.4. The share
of M1's current in R_L against MP was not tried; it moves G_Y and with it
the ladder's slope, so each step needs a new ladder.

## 7. Not run

On the candidate, the rows with `at` crossings and under mismatch, and the
wake, codestep, section, cmloop, startup and pd benches were not run; the
kick and power benches ran at fast_hot only.
