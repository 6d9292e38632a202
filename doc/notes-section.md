# Resonator section notes

Every figure below comes from the schematic, never from a model or a layout.
Figures marked "scratch" come from ngspice decks under build/diag that carry
the same kit corner libraries, temperature and supply as the header that
signoff writes (tt/ss/ff, res and cap typ/wcs/bcs), run on one thread; they
are design exploration, not sign-off runs. Every other figure names its
`signoff sim` command.

## 1. Design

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

| Device | First cut | Now | Reason |
|---|---|---|---|
| active_inductor M2 | 6u/0.13u, ng 2 | 16u/0.5u, ng 4 | copies must match it (10 um^2 class), and a long M2 keeps its current against the copies' lower Vds |
| active_inductor CY | 5.16 um square | 3.5 um square | recentres code 8 after the larger M2 gate |
| active_inductor MP gate | vbp | vpy (Y loop) | Y held on its replica |
| neg_gm MPA to MPD gates | vbp | vpx (M2 loop) | M2's current set by the loop |
| neg_gm MNA, MNB | 5.7u, ng 5 | 4u, ng 4 | code 0 at fast_hot read 0.589 in the kick bench at 4.56u |

Port changes: active_inductor gains `y` (output) after `x` and takes `vpy`
in place of `vbp`; neg_gm takes `vpx` in place of `vbp`; cm_loop is new
(`vdd vss xp xn yp yn vbp vbn enb vpx vpy`). The resonator's own ports and
the xres1/xres2 lines of boltpass are unchanged.

## 2. Cause of the first cut's +1770 ppm/K

Scratch, typical, code 8, first cut: M2's current was 31.9, 55.6 and 78.0 uA
at -20, 27 and 85 C, gm2 0.506, 0.701 and 0.826 mS, and the filter's centre
363.6, 402.7 and 431.3 MHz. Holding one group of devices at 27 C (trise) while
the rest ran at 85 C gave these centres at 85 C:

| Held at 27 C | Centre at 85 C (MHz) |
|---|---|
| nothing | 431.3 |
| bias cell | 418.8 |
| active_inductor MOS | 411.4 |
| M1 and M2 only | 432.4 |
| ladder switches only | 433.6 |
| neg_gm | 428.1 |
| gm_input, gm_couple, out_buffer | 417.7 |

Holding M1 and M2 alone did not help, because M2's current is set by the
balance at X, not by M2. The term was M2's current as a difference of the
sinks, the pair and the folded sources. With the loop, scratch runs at
typical, code 8, put M2 at 24.2 to 62.2 uA over the corners, always within
a few % of 2.1 loop units.

## 3. Figures measured

Centre against temperature, code 8, typical process, commit 03f051d:
`signoff sim signoff/boltpass.toml centre --corner typical --at temp=-20,27,85 --samples 0`
gave 398.47, 400.90 and 396.60 MHz, that is +130 ppm/K from -20 to 27 C,
-185 ppm/K from 27 to 85 C and -45 ppm/K end to end (target within 400).
The same run on commit d839211 (pair at 4.56u) gave 398.88, 401.19 and
396.77 MHz.

Whole filter, commit 03f051d:
`signoff sim signoff/boltpass.toml trim --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0`

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| Centre error at best code (%) | 0.64 | 2.89 | 1.40 | 0.03 |
| Best code | 8 | 15 | 2 | 8 |
| Untrimmed error at code 8 (%) | -0.64 | -19.4 | +19.4 | -0.03 |
| Largest step (%) | 3.06 | 3.03 | 2.93 | 2.65 |
| Gain (dB) | 14.6 | 1.6 | 28.5 | 3.2 |
| Rejection at 915 MHz (dB) | 27.2 | 23.4 | 35.9 | 19.6 |
| Noise (nV/rtHz) | 11.1 | 16.9 | 9.8 | 16.8 |
| Filter Q over the codes | 3.9 to 5.2 | 2.7 to 3.0 | 6.2 to 14.6 | 2.4 to 2.6 |
| M2, resonator 1 (uA) | 39.5 | 23.9 | 61.5 | 30.7 |

Kick, commit 03f051d, `signoff sim signoff/boltpass.toml kick --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0`:
worst ratio over 16 codes and both kicks 0.0028, 0.0093, 0.0013 and 0.0047.
With the pair at 4.56u (commit d839211) the fast_hot run read 0.589 at
code 0 (`signoff sim signoff/boltpass.toml kick --corner fast_hot`).

Section, `signoff sim signoff/boltpass.toml section --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0`:

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| F, largest over the codes | 1.84 | 1.51 | 2.26 | 1.44 |
| M2 mean against 2.1 units, worst code (%) | +0.5 | +4.4 | -2.3 | +5.8 |
| Q at X1 over the codes | 1.29 to 1.55 | 0.96 to 1.17 | 1.67 to 2.00 | 0.85 to 1.04 |

Kick under mismatch, 8 samples at typical,
`signoff sim signoff/boltpass.toml kick --corner typical --samples 8`:
stability_mismatch worst 0.0077 (the first cut read 0.74); M2 of resonator
1's positive side ran from 30.0 to 48.5 uA over the samples (one side, not
the mean that the loop holds).

Section under mismatch, 30 samples at typical, code 0,
`signoff sim signoff/boltpass.toml section --corner typical --samples 30`:
M2's mean -7.8 % to +4.6 % from its design value, F 1.65 to 2.37, Q at X1
1.04 to 2.00 (sigma/mean 13.2 %).

Common-mode loops, commit 435eb42, `signoff sim signoff/boltpass.toml cmloop kick --corner typical,slow_cold,slow_fast_rc --samples 0`
and `signoff sim signoff/boltpass.toml pd cmloop --corner fast_hot` (C1 0.34 pF, no C2;
the kick on this commit read 0.0029, 0.0094 and 0.0048 at those three corners):

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| M2 loop unity gain (MHz) | 14.5 | 9.9 | 20.6 | 13.8 |
| M2 loop phase margin (deg) | 101.8 | 99.4 | 102.3 | 98.4 |
| Y loop unity gain (MHz) | 21.4 | 8.1 | 32.7 | 13.3 |
| Y loop phase margin (deg) | 109.0 | 116.6 | 107.6 | 112.0 |
| Loop current (uA) | 45.8 | 26.2 | 74.5 | 33.3 |

Centre under mismatch, code 8, typical, 27 C, 30 samples (commit d839211,
pair at 4.56u, from `signoff sim signoff/boltpass.toml centre --corner typical --at temp=-20,27,85`,
which ran the sampled row and was stopped before 85 C): sigma/mean 1.99 %,
381.4 to 418.2 MHz. The first cut read 6.6 %.

## 4. Design failures met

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
   (`signoff sim signoff/boltpass.toml wake --corner typical,slow_cold,fast_hot --samples 0`,
   commit b7c3631). With the loops running through the hold (commit 435eb42)
   the same run gave 668.3, 730.2 and 123.0 ns, and wake_short 184.6, 729.8
   and 125.1 ns. Z still drifts from 0.50 V at release to 0.53 V at 1 us at
   typical, and z_settle reads 932 ns, so the remaining wake time is Z's
   (FC-4, below), not the loops'.

## 5. Rows still missed and attempts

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

| Attempt | Result |
|---|---|
| xr from a diode (4u/0.5u) instead of the rppd | Q 4 to 9 at every corner, but X near 0.43 V everywhere and the ladder switches lose their drive at slow_cold: code 15 only reaches 298 MHz |
| xr from a diode (6u, 12u) | X 0.33 to 0.41 V; fast_hot Q falls to 2 to 5, slow_cold code 15 at 309 to 329 MHz |
| xr from a diode in series with part of the rppd | X 0.39 to 0.47 V, Q 12 to 28, slow_cold code 15 at 308 to 320 MHz |
| M1 cascode with its gate on vgi (new port) | Q at code 8 of 11, 10, 17 and 6 with the pair at 3.42u, but M1's current falls to 110 uA at slow_cold and R_L then takes more than M1, so the Y loop saturates; doubling R_L made the two sections' centres part by up to 40 MHz |
| M2 at 4u/0.5u so Y sits higher | slow-corner Q unchanged (2.5 to 3.9) |
| xr from a wide diode (48u or 80u, ng 4) in series with 5 to 7 um of the rppd | X 0.33 to 0.36 V at every corner; slow-corner Q 6 to 9, but fast_hot Q 1.9 and gain -4 dB; slow_cold code 15 at 333 to 339 MHz |
| xr from a diode (80u or 160u) in series with 11 to 14 um of the rppd, pair 4.56u | X 0.35 to 0.39 V; Q 8 to 35 at typical and slow_cold, 3.6 to 4.8 at fast_hot |
| Constant-gm core at L = 0.13 or 0.5 um (bias_sch.py table, scratch copy only) | fast_hot Q rose to 31 with 0.13 um; 0.5 um changed nothing |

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
`signoff sim signoff/boltpass.toml pd --corner fast_hot` read 3.149 uA on
commit b7c3631 and 3.162 uA on commit 435eb42; the first cut read 2.91 uA.
The larger M2 (16u at 0.5 um) and the loops' off devices are the likely
paths; the leakage of each branch was not separated.

**Hold of the ladder's X side (not built).** xr is a 14.6 kOhm node, so a
switch that holds the ladder end of Cc on it would move it by the ladder's
current during the hold. A buffered tank-level line is needed.

**Section Q at X1 (0.85 to 2.0 against 5).** Resonator 1's response at X1
holds the input stage's output conductance (its folded sources at X1); the
same scratch runs put resonator 2 (X2 over X1) at Q 2.3 to 13.8 at code 8.
