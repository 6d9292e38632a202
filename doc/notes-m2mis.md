# notes-m2mis.md    M2's current under mismatch, and the mirror skew

## 1. Design

The M2 loop of cm_loop holds the sum of two copies of M2 (MCP, MCN, gate on
Y, source on X, drains joined at vpx) on the current of MU1. vpx sets the
gates of neg_gm's PMOS sources, so the PMOS takes whatever current X needs
beyond M2's own. M2's mean current is then 2.4 times MU1's current as long as
each copy stays a scaled image of M2. The row section_m2_mismatch judges the
mean of M2's two currents in resonator 1 against 2.4 times MU1's current at
code 0, over 30 mismatch samples at typical.

Every figure below comes from the schematic. Runs were made under
`taskset -c 3,4,5`, and each names its output folder under build/.

## 2. Cause of the worst sample

`signoff sim signoff/boltpass.toml section --corner typical --samples 30 -j 3 --out build/sim-section-mis`
reproduced the row: 10.87 % at sample 6, 30 values from -5.82 to +10.87 %
(sigma 3.86 %), and the nominal typical figure is +1.34 %. The stretch row
section_q_spread read 0.134 in the same run.

The kit's mismatch model draws delvto with a sigma of 3.9 mV um (NMOS) and
2.2 mV um (PMOS) over the root of the gate area, with factuo, dw and dl as
smaller terms. The sizes give the sigmas in the table below, with gm/I from
the nominal typical operating point.

| Device | W/L | Area (um^2) | sigma Vth (mV) | gm/I (1/V) | Sigma of the error (%) |
|---|---|---|---|---|---|
| MCP, MCN (mean of two) | 4.5u/0.5u | 2.25 | 2.60 each | 17.9 | 3.3 |
| M2 of both sides (mean of two) | 16u/0.5u | 8 | 1.38 each | 16.3 | 1.6 |
| MU1 | 7u/0.5u | 3.5 | 1.18 | | none |

MU1's mismatch does not enter the figure, because the design value is 2.4
times MU1's own current: a different MU1 current moves the copies and M2
together. A longer, wider MU1 therefore cannot help this row.

To split the sample figures, each sample deck of build/sim-section-mis was
copied into build/diag, cut to its operating point and made to print the delvto
of MU1, the copies, M2, MS and neg_gm's PMOS (same seeds, so the same draws). The table gives the result.

| Estimate from the 30 samples | Sigma (%) | Worst (%) |
|---|---|---|
| all devices (as the section bench) | 3.86 | +10.87 (sample 6) |
| copies' mismatch off (mm_ok = 0 on MCP and MCN, other draws checked equal) | 2.75 | +6.43 (sample 6) |
| copies' delvto times gm/I | 3.15 | |
| M2's own delvto times gm/I | 1.61 | |
| rest of the copies-off figure after M2's own term | 1.69 | |

The rest correlates with vpx at -0.94 (-74 % per volt, vpx sigma 21 mV). The
copies sit at 0.36 V of drain-source voltage with gds/gm of 5.4 %, while M2's
drain is on vdd, so every change of the PMOS current that X needs (MS and
neg_gm's NMOS, and the bias lines behind them) moves vpx and with it the
copies' current against M2's. mm_ok = 0 on M2 or MU1 shifted the other
devices' draws in ngspice, so those variants were not used.

The terms are therefore, in order: the copies' Vth (3.2 to 3.3 %), M2's own
Vth (1.6 %) and the copies' drain voltage through vpx (1.7 %).

## 3. Attempts

The table lists each attempt with its figures and runs.

| Attempt | Change in cm_loop | section_m2_mismatch, worst of 30 | Runs | Kept |
|---|---|---|---|---|
| base | copies 4.5u/0.5u | +10.87 % (sample 6), -5.82 to +10.87 | sim-section-mis | |
| 1 | each copy a stacked pair of 8u/0.5u (MCP over MCPS, MCN over MCNS) | +5.83 % (sample 6), -4.50 to +5.83, sigma 2.45 | sim-mis-a1, sim-a1-corners | no |
| 2 | copies 4.55u/0.5u (typical nominal on the design value) | +9.45 % (sample 6), -7.04 to +9.45, sigma 3.82 | sim-mis-a2, sim-a2-corners | yes |

Attempt 1 addresses two of the three terms: 3.6 times the copies' gate area,
and a stack whose lower device sits in triode at 37 mV while the upper holds
the drain, so vpx no longer moves the copies' current. A single copy at
L = 0.7u was not tried further, because at 6.3u/0.7u M2 fell 35 % in an
operating-point scan (the shorter channel carries less per square, so the copy
would no longer track M2 over the corners). The stack of 8u gave +0.93 % at
typical against -13.9 % for 9u. The stack ran at all four corners as
`signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3 --out build/sim-a1-corners`:

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| section m2_error_pct, base (README, whole run) | +1.3 | +4.5 | -1.1 | +7.1 |
| section m2_error_pct, attempt 1 | +0.93 | +0.24 | -0.74 | +0.42 |
| section f_max, attempt 1 | 1.963 | 1.852 | 4.699 | 1.776 |
| section q_max, attempt 1 | 1.872 | 1.806 | 1491 | 1.721 |
| cmloop ugf_x_mhz / ugf_y_mhz, attempt 1 | 18.51 / 21.97 | 11.52 / 13.96 | 26.56 / 29.44 | 16.98 / 18.81 |
| cmloop pm_min_deg, attempt 1 | 100.9 | 99.78 | 101.7 | 98 |
| cmloop loop_current_ua, attempt 1 | 28.5 | 15.66 | 48.39 | 21.09 |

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
(`signoff sim signoff/boltpass.toml section --corner typical --samples 30 -j 3 --out build/sim-mis-a2`).
section_q_spread, a stretch row, reads 0.128 in the same run (0.134 before,
0.089 with attempt 1). The copies' gate grows by 1 %, and the section's
centre at typical moves from 298.3, 393.7 and 499.9 MHz to 297.7, 392.7 and
498.5 MHz at codes 0, 8 and 15, because M2 carries 1.3 % less.

Attempt 2 ran at all four corners as
`signoff sim signoff/boltpass.toml section cmloop --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3 --out build/sim-a2-corners`.
The table gives its figures, with the base from the README's whole run in
parentheses.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| section m2_error_pct | +0.02 (+1.3) | +3.00 (+4.5) | -2.28 (-1.1) | +5.62 (+7.1) |
| section f_max | 1.932 (1.93) | 1.811 (1.81) | 2.103 (2.09) | 1.737 (1.73) |
| section q_max | 1.891 | 1.822 | 2.029 | 1.754 |
| cmloop ugf_x_mhz | 18.81 (18.6) | 11.17 (11.0) | 27.55 (27.2) | 16.51 (16.3) |
| cmloop ugf_y_mhz | 21.78 (21.7) | 13.59 (13.5) | 29.33 (29.2) | 17.94 (18.2) |
| cmloop pm_min_deg | 107.1 (107.1) | 108.7 (109.0) | 106.2 (106.3) | 105.3 (105.5) |
| cmloop loop_current_ua | 28.5 (28.5) | 15.66 (15.7) | 48.39 (48.4) | 21.09 (21.1) |

section_m2_current, section_enhancement, section_q_high and the four cmloop
rows are met at every corner. section_q_low, a stretch row, misses at every
corner as before (1.36 to 1.45).

The kick bench at fast_hot reads 0.2074 at code 0 on attempt 2 against
0.1502 on the base (`signoff sim signoff/boltpass.toml kick --corner fast_hot --samples 0 -j 3`,
runs sim-a2-kick and sim-base-kick, code 1 0.0088 against 0.0057). The row
(at most 0.5) is met, but the margin shrinks, as it did for 4.6u copies in
the design notes' chapter 9. The kick at the other corners and the trim
(other than the slow_cold runs of section 5), wake and codestep benches were
not run on attempt 2.

The lasting fix for the spread is the stack of attempt 1 (area and drain
voltage together), once the active inductor can take about 27 fF more on
each Y (CY smaller, and the fast_hot code 0 margin restored). A larger M2
with larger copies at the same ratio would also cut the spread but costs the
same kind of capacitance on Y. Both are outside cm_loop.

## 4. Sizes changed

The table gives every size that differs from the committed design.
layout/resonator.tcl carries the copies as `xmc 4.5 0.5 1 {vpx y. x.}` in row
N2 and must follow.

| Device | Before | Now |
|---|---|---|
| cm_loop MCP, MCN | 4.5u/0.5u | 4.55u/0.5u |

No port list changed.

## 5. Mirror skew on the final design

The widths of the five line mirrors of bias_lines (MPN, MPZ, MPG, MPI, MPB)
and of their five boost copies (MPNB, MPZB, MPGB, MPIB, MPBB) were scaled by
0.95 and by 1.05 in scratch netlists (build/skew/lo and build/skew/hi, made
by build/skew/make_skew.py), as in the design notes' chapter 10. The core,
the vbp replica loop and the signal path's own PMOS loads were not touched.
Each scratch configuration (build/skew/NAME.toml) is signoff/boltpass.toml
with its [library] schematic on those netlists and without the rows that
carry `at` or `samples`. Every run is
`signoff sim build/skew/NAME.toml trim --corner slow_cold --samples 0 -j 1 --out build/sim-skew-NAME`
on the design of attempt 2, with NAME base (the committed netlists), lo and
hi.

The table gives the trim bench's figures at slow_cold.

| Figure | no skew | mirrors -5 % | mirrors +5 % |
|---|---|---|---|
| centre_error_pct | 0.330 | 0.257 | 1.191 |
| best_code | 13 | 14 | 13 |
| code_margin | 2 | 1 | 2 |
| largest_step_pct | 3.628 | 3.678 | 3.575 |
| gain_db | 5.789 | 4.101 | 6.768 |
| rejection_db | 27.76 | 26.98 | 28.10 |
| noise_nv | 14.37 | 15.29 | 13.84 |
| q_loaded | 3.594 | 3.422 | 3.789 |
| Centre at code 0 / 15 (MHz) | 257.8 / 422.0 | 252.8 / 415.2 | 262.5 / 428.0 |

On the final design the bench finds both -3 dB points at every code with
the mirrors 5 % weak, so the failure of the interim out_buffer is gone. The
centre, trim_gap and code_margin rows hold under both skews (the weak skew
moves the best code to 14 and leaves one spare code). Gain moves by about
1.7 dB for 5 % of line current (4.10 dB weak, 6.77 dB strong, against 6),
with rejection and noise following the loaded Q. The gain, rejection and
noise rows already miss at slow_cold without skew, and the weak skew takes
them further.
