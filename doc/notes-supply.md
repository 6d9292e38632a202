# Supply notes

The constant-gm core in bias_core now holds the drains of its two mirror
devices off the supply. MNC2, an NMOS cascode between MEN2 and MN2, keeps
MN2's drain near 0.32 V instead of on vpc, which followed vdd one for one.
MPC1, a PMOS cascode between MP1 and vcn, keeps MP1's drain a fixed drop
below vpc, so MP1 sees the same drain drop as the diode MP2 at every
supply. MCBC does for MNBC what MNC2 does for MN2, so vpcb still equals vpc.

The cascode gates come from the core itself. vcasn is a long NMOS diode
(MNCN, 0.45/6 um) fed by MPCN from vpc. MPCN cannot pull vcasn up before
the core conducts, so MSTC, a copy of the start device MST on startb, lifts
vcasn from the enable edge until run is set. vcasp is an NMOS follower (MNF)
on vpc, loaded by MNCP, a quarter copy of MN1. MENC under MNCP opens that
branch while en is low. RS and RSB were shortened from 32 to 26 um to put
every line back on its level at typical. No port list changed, and
bias_lines and wake_hold are unchanged. The line pull-downs are untouched,
and no bench was run to show the off rails on their own.

Every figure below comes from the schematic through `signoff sim
signoff/boltpass.toml BENCH --corner CORNER -j 2`, with `--at
vdd=1.08,1.2,1.32` where three supplies are given, unless it is marked as a
scratch run. A scratch run is a signoff run folder's own deck with its cells
changed as stated, run with `ngspice -b` on the same header, and none is
committed.

## 1. Line currents over the supply

The startup bench now prints the settled current of the core diode MN1 and
of each line's replica (i_core_ua, i_vbn_ua to i_vgb_ua), read at the end of
the run, 600 ns after the second enable. The table gives each current at
1.08, 1.2 and 1.32 V and its deviation from the 1.2 V value.

| Corner | Current | 1.08 V | 1.2 V | 1.32 V | Deviation |
|---|---|---|---|---|---|
| typical | core, MN1 | 9.273 | 9.435 | 9.575 | -1.71, +1.49 % |
| typical | vbn, MDN | 19.55 | 20.01 | 20.45 | -2.31, +2.21 % |
| typical | vbp, MRP | 17.99 | 19.54 | 20.94 | -7.93, +7.18 % |
| typical | vz, MDZ | 30.04 | 30.96 | 31.72 | -2.97, +2.46 % |
| typical | vgn, MDG | 30.41 | 31.33 | 32.20 | -2.92, +2.77 % |
| typical | vgi, MDI | 30.01 | 31.35 | 32.37 | -4.28, +3.23 % |
| typical | vgb, MDB | 17.43 | 18.77 | 19.59 | -7.17, +4.36 % |
| slow_cold | core, MN1 | 5.973 | 6.078 | 6.171 | -1.72, +1.53 % |
| slow_cold | vbn, MDN | 12.53 | 12.86 | 13.16 | -2.62, +2.33 % |
| slow_cold | vbp, MRP | 11.20 | 12.36 | 13.48 | -9.39, +9.09 % |
| slow_cold | vz, MDZ | 18.47 | 19.37 | 20.09 | -4.63, +3.74 % |
| slow_cold | vgn, MDG | 19.29 | 19.97 | 20.55 | -3.41, +2.90 % |
| slow_cold | vgi, MDI | 19.22 | 20.09 | 20.80 | -4.36, +3.50 % |
| slow_cold | vgb, MDB | 11.56 | 12.19 | 12.68 | -5.14, +3.99 % |
| fast_hot | core, MN1 | 14.00 | 14.41 | 14.72 | -2.90, +2.11 % |
| fast_hot | vbn, MDN | 30.14 | 31.03 | 31.71 | -2.87, +2.17 % |
| fast_hot | vbp, MRP | 27.10 | 30.13 | 32.13 | -10.06, +6.61 % |
| fast_hot | vz, MDZ | 47.52 | 48.93 | 50.02 | -2.88, +2.23 % |
| fast_hot | vgn, MDG | 47.25 | 48.92 | 50.15 | -3.40, +2.53 % |
| fast_hot | vgi, MDI | 45.27 | 48.35 | 50.18 | -6.37, +3.79 % |
| fast_hot | vgb, MDB | 23.91 | 27.27 | 29.57 | -12.35, +8.41 % |

Before the change the same figures at typical (scratch run of the startup
deck on the first netlist) were 9.57, 10.29 and 10.96 uA for the core
(-7.0, +6.5 %), 18.64, 20.06 and 21.35 uA for vbn, 17.35, 19.58 and
21.73 uA for vbp, and 16.87, 18.80 and 20.38 uA for vgb. At fast_hot the
core gave 14.04, 14.92 and 15.72 uA (-5.9, +5.4 %, scratch run).

The lines stay on their levels at typical (startup bench, typical, 1.2 V,
end of the run): vbn 0.3372, vbp 0.6744, vz 0.5499, vgn 0.6257, vgi 0.8401
and vgb 0.9511 V, against 0.3374, 0.6742, 0.5499, 0.6259, 0.8406 and
0.9519 V before.

## 2. Start-up, power and filter

The start-up and hold figures come from the startup bench at typical
(1.2 V), slow_cold (1.08 V), fast_hot (1.32 V) and slow_fast_rc, with the
figures before the change in parentheses.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| settle_ns, slowest line, both enables | 144.8 (142.2) | 183.1 (181.3) | 117.0 (113.9) | 138.1 (136.0) |
| hold_ns | 104.2 (104.2) | 129.8 (129.8) | 84.08 (84.08) | 89.36 (89.36) |
| release_ns | 144.7 (142.1) | 183.0 (181.2) | 116.9 (113.8) | 138.0 (135.9) |
| os_edge_ns | 0.1097 (0.111) | 0.151 (0.151) | 0.1028 (0.103) | 0.1467 (0.147) |
| os_skew_ns | +0.015 (+0.015) | +0.038 (+0.037) | +0.008 (+0.008) | +0.037 (+0.037) |

The core still starts from the enable edge alone. In a scratch run of the
settled deck at slow_fast_rc (netlist before MENC was added), MN2's drain
sits at 0.25 V, MNC2 has 0.22 V of drain drop, MP1 0.31 V, MPC1 0.37 V, MPCN 0.39 V and MNCP 0.14 V, the
smallest in the new branches. At slow_cold and 1.08 V MN2's drain sits at
0.22 V and MNC2 has 0.27 V. vbn and vbp at slow_fast_rc are 0.3884 and
0.5190 V (0.3868 and 0.5204 V before).

The bias draws 188.2 uA at typical (power bench, typical, power_mw
4.869), against 184.6 uA before. The new branches take about 5 uA, and the
core itself runs at 9.4 uA instead of 10.3 uA. With en low at fast_hot the pd
bench gives idd_ua 2.944 and bias_idd_ua 0.2788, against 2.953 and 0.287
before.

The trim bench at typical (`signoff sim signoff/boltpass.toml trim --corner
typical --samples 0 -j 2`, which also runs the own rows' crossings) gave the
following before and after the change.

| Run | centre_error_pct | untrimmed_signed_pct | gain_db | noise_nv | q_loaded |
|---|---|---|---|---|---|
| before, typical (bias notes) | 0.184 | | 19.28 | 11.48 | |
| before, typical, vdd 1.08 | 0.7473 | -5.091 | 0.4323 | 24.59 | 2.296 |
| before, typical, vdd 1.32 | 0.3103 | +3.757 | 48.47 | 8.025 | 56.06 |
| after, typical | 0.357 | -0.357 | 19.61 | 11.36 | 5.923 |
| after, typical, vdd 1.08 | 0.4563 | -2.596 | -4.704 | 35.68 | 1.888 |
| after, typical, vdd 1.32 | 0.67 | +0.67 | 48.08 | 7.636 | 47.82 |

The before rows at 1.08 and 1.32 V come from the same command with `--at
vdd=1.08,1.32`. The untrimmed centre now moves by -2.6 and +0.7 % over the
supply instead of -5.1 and +3.8 %, and the typical row still meets its
limits. The loaded Q still runs from 1.9 to 48 and the gain at 1.08 V fell
further, so the Q's supply dependence does not come from the core's current
alone. The vbp replica (section 4) and the vgb and vgi lines are the
largest remaining bias terms.

## 3. Design failures met

1. The first cascode bias put vcasn at 0.56 V (MNCN 0.3/4 um), so MN2's
   drain sat at 0.2 V and MN2 left saturation. The core fell to 7.4 uA and
   still moved by +-3 % (scratch run, typical). A longer, narrower diode
   raised vcasn.
2. A long PMOS diode for vcasp (0.3/6 um) pulled vcasp down to 0.06 V, so
   its NMOS sink went into triode and vcasp no longer followed vdd. The
   core moved by -7, +6 % (scratch run, typical). vcasp now comes from the
   follower MNF on vpc, which tracks vpc one for one apart from MNF's body
   effect.
3. With vcasp feeding MPCN as well, vcasn followed the supply through the
   sink's drain and moved 37 mV over the supply (scratch run, typical).
   MPCN now hangs on vpc. Because vpc stays at vdd until MN2 conducts
   through MNC2, MSTC on startb was added with it to lift vcasn. The core
   was not run without MSTC.
4. vcasn at 0.81 V (MNCN 0.3/6 um) moved the core by -4.8, +2.7 % at
   fast_hot (startup bench, fast_hot, at the three supplies). A scratch run
   at fast_hot and 1.08 V showed vcasn at 0.90 V, MPCN with 0.18 V of drain
   drop and MNC2 with 0.09 V, so the cascode had collapsed. MNCN at 0.45 um puts vcasn near 0.70 V with room at every
   corner.
5. With en low, the off rail pulls vpc to vdd, so MNF stays on and leaked
   11 nA through the off sink MNCP at fast_hot. The pd bench gave idd_ua
   2.955 and bias_idd_ua 0.2899, above the 2.953 and 0.287 before. MENC, an
   ena switch under MNCP, stacks a second off device there.
6. The label vcn on MNCP's gate first made a net of its own, because the
   core's vcn wire carried no label. The netlist showed MNCP's gate on a
   stray net. A vcn label on the core's wire fixed it.

## 4. Targets still missed

No line meets its target, and the core misses +-1.5 % at typical by a
little (-1.71 % at 1.08 V). It meets +-2 % at slow_cold. At fast_hot it
still moves by -2.9 % at 1.08 V, where vcasn sits near 0.8 V and leaves
MPCN and MNC2 little drain drop. MNCN at 0.6 um gave -2.4, +2.0 % at
fast_hot (scratch run), but put MN2's drain at 0.25 V at typical, so it was
not kept. Every line still follows the supply, for two reasons that the core
cannot remove.

Each line mirror has its drain on its line, so its source-drain voltage
changes one for one with vdd, while MP2, the diode that it copies, keeps a
fixed drop. At typical the vbn mirror alone adds about +-0.6 % to the core's
deviation, vz and vgn about +-1.2 %, and the mirrors of vgi and vgb more,
because their drop at 1.08 V is only 0.25 and 0.16 V. A PMOS cascode on
each line does not fit under vgi (0.84 V) and vgb (0.95 V) at 1.08 V.

The vbp replica's PMOS unit carries the current of MRN and MRS, whose drain
rep follows the tank node X and so the supply (0.21 to 0.37 V). A cascode on
MRN with its gate at 0.75 V (scratch run, typical, ideal gate source)
collapsed at 1.08 V, because rep is at 0.25 V there. Holding MRN's current
fixed would also stop the replica from following the signal path's own NMOS
units on vbn, whose drains sit on X as well.

Attempts, all scratch runs at typical unless named:

| Attempt | Core | vbn | Others |
|---|---|---|---|
| MNC2 only, ideal gate at 0.75 V | -2.6, +2.3 % | -2.6, +2.3 % | |
| MNC2 and MPC1, ideal gates | -0.5, +0.4 % | -1.5, +1.3 % | vz -2.8, +2.2 %, vgb -4.3, +2.9 % |
| as built, with ideal vcasn | -1.4, +1.2 % | -2.0, +1.7 % | |
| every vpc and vpcb mirror at 1 um, widths doubled | -1.4, +1.2 % | -1.8, +1.5 % | vz -3.0, +2.3 %, vgi -3.1, +2.3 % |
| every vpc mirror at 2 um, ideal cascode gates | did not settle in 600 ns | | |
| vcasp from a replica diode and a PMOS diode instead of MNF | -1.5, +1.1 % | -2.2, +1.8 % | |

None of these was kept. The 1 um mirrors buy 0.5 % on vbn for four times
the gate area on vpc. The replica-diode vcasp leaves its NMOS sink at
0.14 V drop at typical and 1.08 V, so it would starve at slow_cold.
