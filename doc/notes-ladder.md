# Notes of the ladder branch

Every figure here comes from the schematic. Each names the `signoff sim`
command that made it and its output folder under build/ (the run). All runs
were made under `taskset -c 4,5` with `-j 2`. build/fast.toml is
signoff/boltpass.toml without the rows that carry `at` or `samples`, and
build/fast.limits.toml is its included limits file without them (same
benches, corners and limits), so the crossings and the mismatch rows were
not run.

## 1. Design as changed

The slow-corner candidate of the section2 notes (run sim-rl4) was taken into
the schematics and its ladder re-fitted on the current main (new Z hold,
common-mode loop sizes and Cc in two halves). The table gives every size
changed. All ladder segments are rppd, 1 um wide, on a 5 nm grid.

| Device | Main | Final |
|---|---|---|
| active_inductor XRL (rppd, 2 um wide) | 22 um | 27.5 um |
| active_inductor XR0 | 0.882 um | 1.235 um |
| active_inductor XA0 | 3.859 um | 3.205 um |
| active_inductor XA1 | 3.549 um | 3.095 um |
| active_inductor XA2 | 3.260 um | 2.870 um |
| active_inductor XA3 | 2.990 um | 2.660 um |
| active_inductor XA4 | 2.739 um | 2.470 um |
| active_inductor XA5 | 2.505 um | 2.290 um |
| active_inductor XA6 | 2.286 um | 2.120 um |
| active_inductor XA7 | 2.083 um | 1.960 um |
| active_inductor XA8 | 1.893 um | 1.815 um |
| active_inductor XA9 | 1.716 um | 1.675 um |
| active_inductor XA10 | 1.551 um | 1.515 um |
| active_inductor XA11 | 1.398 um | 1.370 um |
| active_inductor XA12 | 1.255 um | 1.200 um |
| active_inductor XA13 | 1.121 um | 0.800 um |
| active_inductor XA14 | 0.997 um | 0.835 um |
| ladder in all (R0 and A0 to A14) | 34.084 um | 31.115 um |
| neg_gm XMNA, XMNB | 4.3u/0.13u, ng 4 | 4.0u/0.13u, ng 4 |

A13 is shorter than its neighbours on purpose. At slow_cold the gain at the
best code falls by about 0.07 dB per MHz of centre (5.93 dB at 396.5 MHz,
5.65 dB at 401.7 MHz, 5.13 dB at 409.3 MHz, runs sim-l1, sim-l4 and
sim-c0), so slow_cold is placed on code 13 just below 403.5 MHz rather than
on code 14 above it. A short A13 lifts codes 0 to 13 against code 14, which
makes code 13 the clear best at slow_cold.

## 2. Ladder re-fit

Over one ladder the centre of each corner follows 1/f^2 = A + B L + C c to
within 0.1 to 0.4 %, where L is the rppd length left in the ladder at code c.
Each new ladder was solved from the fit of the previous run (scratch script,
not committed) and then simulated. The fit of the 35.8 um candidate ladder
put the first re-fit (30.7 um) 1.5 to 2 % low at every corner, so from sim-l3
on the model was used only as a correction of the last run's centres.

Every run below is
`signoff sim build/fast.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/RUN`.
Figures are typical / slow_cold / fast_hot / slow_fast_rc. R_L is 27.5 um
in every run.

| Run | Ladder and pair | Best code | Centre error (%) | Widest step (%) | Gain (dB) |
|---|---|---|---|---|---|
| sim-c0 | candidate ladder (main times 1.05, 35.8 um), pair 4.0u | 8 / 14 / 2 / 8 | 1.67 / 1.437 / 1.345 / 1.579 | 4.107 / 4.004 / 4.037 / 3.725 | 15.51 / 5.125 / 31.52 / 6.539 |
| sim-l1 | fit for steps of 3.5 % at most, 30.7 um, pair 4.0u | 7 / 13 / 1 / 7 | 0.344 / 1.734 / 0.666 / 0.704 | 3.61 / 3.557 / 3.351 / 3.03 | 15.68 / 5.931 / 35.37 / 6.609 |
| sim-l2 | fit with fast_hot code 1 lower, 32.9 um, pair 4.1u | 7 / 14 / 2 / 7 | 1.238 / 1.61 / 1.619 / 0.818 | 3.885 / 3.775 / 3.823 / 3.492 | 16.41 / 5.394 / 34.82 / 7.027 |
| sim-l3 | sim-l1 with A1 to A12 times 1.04 and A13 0.800 um, pair 4.0u | 7 / 13 / 1 / 7 | 0.269 / 0.511 / 0.136 / 0.627 | 3.859 / 3.812 / 3.459 / 3.204 | 15.65 / 5.661 / 35.01 / 6.599 |
| sim-l4 (final) | sim-l3 with A10 1.515, A11 1.370, A12 1.200 um | 7 / 13 / 1 / 7 | 0.751 / 0.442 / 0.202 / 1.084 | 3.655 / 3.637 / 3.434 / 3.137 | 15.63 / 5.645 / 34.95 / 6.573 |

The other trim figures of the same runs are given below.

| Run | Rejection (dB) | Noise (nV/rtHz) | Loaded Q at best code | Highest Q over the codes |
|---|---|---|---|---|
| sim-c0 | 29.46 / 27.6 / 40.49 / 23.49 | 11.53 / 14.78 / 10.34 / 13.81 | 4.748 / 3.649 / 16.92 / 2.903 | 6.134 / 3.649 / 48.01 / 3.488 |
| sim-l1 | 29.74 / 28.08 / 44.31 / 23.62 | 11.49 / 14.43 / 10.28 / 13.77 | 4.735 / 3.588 / 26.76 / 2.882 | 6.467 / 3.625 / 58.99 / 3.467 |
| sim-l2 | 30.54 / 27.8 / 43.55 / 24.1 | 11.39 / 14.65 / 10.18 / 13.65 | 4.913 / 3.704 / 24.95 / 2.902 | 6.905 / 3.704 / 1174 / 3.537 |
| sim-l3 | 29.75 / 27.85 / 44.04 / 23.65 | 11.5 / 14.53 / 10.3 / 13.78 | 4.729 / 3.603 / 25.52 / 2.882 | 6.368 / 3.629 / 52.43 / 3.471 |
| sim-l4 (final) | 29.72 / 27.84 / 43.98 / 23.61 | 11.49 / 14.53 / 10.3 / 13.78 | 4.756 / 3.603 / 25.48 / 2.896 | 6.378 / 3.629 / 52.08 / 3.471 |

Centres of the final ladder at every code (MHz, run sim-l4) are listed
below.

| Code | 0 | 1 | 2 | 7 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| typical | 319.9 | 330.6 | 342.2 | 406.5 | 485.5 | 502.3 | 514.0 | 527.7 |
| slow_cold | 257.4 | 265.7 | 274.8 | 325.6 | 388.4 | 401.7 | 410.9 | 421.7 |
| fast_hot | 391.5 | 404.3 | 418.2 | 492.5 | 578.7 | 596.6 | 608.6 | 622.8 |
| slow_fast_rc | 330.0 | 339.8 | 350.5 | 407.9 | 474.3 | 488.0 | 497.2 | 508.1 |

At fast_hot code 0 sits 3.0 % below 403.5 MHz and code 1 0.2 % above it,
so 403.5 MHz lies 1.6 % above the point where code 0 would take over. At
slow_cold code 14 takes over 1.9 % below 403.5 MHz.

## 3. Failures met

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

## 4. Rows still missed

**Gain at slow_cold (5.645 dB against 6).** With the pair at 4.0u the gain
at slow_cold reaches 6 dB only at a centre of about 395.5 MHz, 2.0 % below
403.5 MHz, which is the centre row's limit. Run sim-l1 came closest
(5.931 dB at 396.5 MHz, centre error 1.734 %), but code 14 was within
0.03 % of taking over there. The levers left are the slow corners' Q (R_L
or the pair), and both raise the fast_hot Q much faster (section 3).

## 5. Other benches on the final design

Kick and code step ran as
`signoff sim build/fast.toml kick codestep --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v1`
on the design of section 1. Both rows are met at every corner.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc | Limit |
|---|---|---|---|---|---|
| Kick decay ratio, worst over the codes | 0.002184 | 0.001981 | 0.1494 (code 0) | 0.002581 | at most 0.5 |
| Code step worst_ratio | 0.001538 | 0.07116 | 0.02576 | 0.001898 | at most 0.5 |

The fast_hot kick at code 0 reads 0.1494 against 0.1843 for the candidate
in run sim-rl4k of the section2 notes, and code 1 reads 0.0057.

Section, common-mode loops and centre ran as
`signoff sim build/fast.toml section cmloop centre --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v2`.
The table gives every figure.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc | Limit |
|---|---|---|---|---|---|
| section q_min | 1.409 | 1.454 | 1.451 | 1.364 | at least 5 (design target) |
| section q_max | 1.898 | 1.829 | 2.036 | 1.759 | at most 20 (design target) |
| section f_max | 1.927 | 1.805 | 2.092 | 1.732 | at most 3 |
| section m2_error_pct | 1.342 | 4.543 | -1.111 | 7.132 | within 10 |
| cmloop ugf_x_mhz | 18.56 | 10.96 | 27.23 | 16.26 | 10 to 40 |
| cmloop ugf_y_mhz | 21.68 | 13.52 | 29.2 | 18.16 | 10 to 40 |
| cmloop pm_min_deg | 107.1 | 109 | 106.3 | 105.5 | at least 45 |
| cmloop loop_current_ua | 28.5 | 15.66 | 48.39 | 21.08 | at most 50 |
| centre centre_mhz (code 8) | 420.92 | 337.03 | 508.53 | 420.32 | reported |
| centre tempco_ppm | 300.1 | -4.546 | 256.6 | -1171 | within 400, typical only |

The centre_tempco row holds at typical, the only corner it is judged at
(300.1 ppm/K). The run's own summary lists it as missed at slow_fast_rc
(-1171 ppm/K), only because the command named every corner. The section's Q
rows at X1 stay missed as on main (0.85 to 2.0 in the design notes,
chapter 4). The main design's section, cmloop and centre figures were not
run again on this main, so no row is compared against main here.

The wake bench ran as
`signoff sim build/fast.toml wake --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 2 --out build/sim-v3`
and was stopped at the hand-back after typical and slow_cold, so fast_hot
and slow_fast_rc were not measured. The figures of the two corners are given
below.

| Figure | typical | slow_cold | Limit |
|---|---|---|---|
| wake_ns | 234.6 | 294.1 | at most 400 |
| wake_short_ns | 236.6 | 291.1 | at most 400 |
| wake_drift_db | 0.008234 | 0.0559 | at most 0.1 |
| gain_delta_db | -1.538 | -1.163 | within 1 |
| gain_db | 14.08 | 4.478 | at least 6 |

wake, wake_short and wake_drift are met at both corners. wake_linear
(gain_delta_db) is missed at both, as on main (2.888 dB at typical in the
design notes, chapter 2), and the wake bench's gain at slow_cold
(4.478 dB) misses the function row with the trim gain (section 4).
