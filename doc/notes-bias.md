# Bias notes

The bias is three hand-drawn leaves. bias_core holds the constant-gm core on
rppd, the reference steering and the enable buffers. bias_lines holds the
line mirrors, the replicas, their boost copies, the vbp replica loop and the
pull-downs. wake_hold holds the core-valid detector, the run latch, the
two-stage RC one-shot and the drivers of os and osb. The devices and their
connections are those of the first cut's generated bias, except where a
section below says otherwise. The logic gates are the kit's standard cells.

Every figure below comes from the schematic, through `signoff sim
signoff/boltpass.toml BENCH --corner CORNER -j 2` at the corner named,
unless it is marked as a scratch run. Scratch runs are the signoff run
folder's own deck, changed as stated and run with `ngspice -b` on the same
header, and none of them is committed.

## 1. Ports

The three leaves connect as follows in boltpass.spice. Only vbn, vbp, vz,
vgn, vgi, vgb, enb, os and osb leave the bias, with the first cut's names.

| Leaf | Inputs | Outputs |
|---|---|---|
| bias_core | en, iref, run, boost, boostb | ena, enb, vpc, vpcb |
| bias_lines | vpc, vpcb, ena, enb, boost, boostb | vbn, vz, vgn, vgi, vgb, vbp |
| wake_hold | ena, enb, vpc, vbn | run, boost, boostb, os, osb |

## 2. Figures

The startup bench now times all six lines after the first enable and after a
second enable that follows 150 ns off, and prints the hold timing.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| settle_ns, slowest line, both enables | 142.2 | 181.3 | 113.9 | 136.0 |
| vbn, vbp settled after the enable edge (ns) | 68.7, 71.0 | 88.9, 85.3 | 58.7, 60.7 | 82.9, 97.6 |
| run set after the enable edge (ns) | 34.7 | 46.5 | 28.2 | 42.6 |
| hold_ns, one-shot from run to os low | 104.2 | 129.8 | 84.08 | 89.36 |
| hold_short_ns, after 150 ns off | 104.2 | 129.8 | 84.08 | 89.36 |
| release_ns, enable edge to os low | 142.1 | 181.2 | 113.8 | 135.9 |
| os_edge_ns, worst 10 to 90 % of os and osb | 0.111 | 0.151 | 0.103 | 0.147 |
| os_skew_ns, osb rise less os fall | +0.015 | +0.037 | +0.008 | +0.037 |

The shortest hold is at fast_hot (84 ns), not at slow_fast_rc (89 ns),
because rppd is hot there as well as at its bcs sheet value. At the typical
process with `--at temp=-20,85` the startup bench gave settle_ns 144.7 and
139.9, hold_ns 104.3 and 104.9, and os_skew_ns +0.017 and +0.015.

With 16 more hold-switch pairs of 4 um and half-size dummies hung on os and
osb (scratch run of the startup deck), os_edge_ns was 0.194 at typical and
0.269 at slow_cold and slow_fast_rc, and os_skew_ns +0.045, +0.079 and
+0.078. At slow_cold both timing capacitors were below 15 mV 6 ns after en
fell, and os was high within 1 ns (scratch run).

The lines keep the first cut's levels at typical within 0.3 mV: vbn 0.3374,
vbp 0.6742, vz 0.5499, vgn 0.6259, vgi 0.8406 and vgb 0.9519 V (first cut
0.9522 V), from the startup bench at typical on both netlists.

| Bench and corner | Figure | First cut | Now |
|---|---|---|---|
| power, typical | bias_ua | 235 | 184.6 |
| power, typical | power_mw | 4.92 | 4.859 |
| pd, fast_hot | idd_ua | 2.91 | 2.953 |
| pd, fast_hot | bias_idd_ua | | 0.287 |
| trim, typical | centre_error_pct, gain_db, noise_nv | 0.20, 19.4, 11.45 | 0.184, 19.28, 11.48 |
| wake, typical | wake_ns, wake_short_ns | 153, 157 | 147.8, 152.4 |

The wake bench's own wake_linear row stays missed at typical (2.888 dB,
first cut 2.7 dB). It belongs to the signal path.

## 3. Design failures met

1. Half-finger replicas sat 9 to 11 mV high. Replicas of vz, vgi and vgb at
   half a finger and half the current (same nominal density) saved 66 uA,
   but at typical vz rose from 0.5499 to 0.5593 V, vgi from 0.8406 to
   0.8512 V and vgb from 0.9522 to 0.9614 V. The narrower device runs at a
   higher effective density. vz sets M1's current directly, so its replica
   is a whole M1 finger again. vgi and vgb only set the tail-node level of
   the pairs and the follower's output level, since tails and sinks set
   their currents, so they stay at half a finger and their source resistors
   were shortened (RI 21.8 to 20.5 um, RB 72 to 69.7 um) until both lines
   sat on the first cut's levels at typical.
2. Halving the vg branch of the vbp replica (MGR 2 um at 5 uA, RREF twice
   as long) moved vbp by -2.5 mV at typical, about 2 % in every PMOS
   source. It was taken back. A half-unit vbp replica (MRP and MRN at 4 um,
   saving 10 uA) moved vbp by +21 mV and stretched its settling to 188 ns
   at typical, because MRS and MCL then weigh twice as much in the balance.
   It was taken back too.
3. osb led os by 126 ps at typical and 194 ps at slow_cold, because os
   passed one more inverter. The dummies then switch before their switches.
   An always-on pass gate (0.8 um each) in the osb path now matches the
   inv_2 in the os path, and the skew is within 37 ps at every corner.
4. The gate lines sit below their final during the hold. At typical, 130 ns
   after the enable edge (in the hold's last 40 ns, after the boost copies
   have let go), vz is 14 mV low (first cut 13 mV), vgb 12 mV (first cut
   7 mV, its replica now runs at half the current) and vgi 2 mV. vz feeds
   four Z nodes whose 2 pF Cc still moves with X, so the replica diode
   carries a few uA of load. The line cannot fix this alone. Holding X on
   its level during the hold (the active inductor's change) removes the
   load. The wake at typical did not suffer (147.8 ns against 153 ns).
   Two trials kept the boost copies on longer (wake bench, typical). With
   every boost lasting until os falls, vz was 4.8 mV low at the hold's end
   and vgb on its final, Z settled within 2 mV at 715 ns instead of 778 ns,
   but the wake took 165.2 ns and wake_short 249 ns, because vbn and vbp
   then take their boost switches' kick after the release. With only the
   gate lines' copies lasting until os falls (a second boost pair), Z
   settled at 733 ns, the wake took 150.3 ns and wake_short 154.8 ns, and
   the core's mirror gate kicked vbn by 1.2 mV after the release. Neither
   was kept. Once X is held, the second trial is worth repeating.

## 4. Rows still missed

The bias itself meets its 200 uA budget (184.6 uA, power, typical), but the
whole filter draws 4.859 mW at typical against the plan's 4.8 mW (the
specification's 5.4 mW is met). The bias alone would have to fall to about
135 uA. Attempts: replicas at half a finger for vz, vgi and vgb (4.869 mW
in the first try, vz taken back for failure 1), the vg branch at half its
current and the vbp replica at half a unit (both taken back for failure 2).

Power-down current is 2.953 uA at fast_hot against the plan's 1.5 uA (the
specification's 3 uA is met). The bias's own supply-side devices draw
0.287 uA of it. M2 of each of the four active inductors draws 0.53 to
0.54 uA, 2.14 uA in all: with en low Y floats near vdd, so M2 conducts into
X and its 32 um sink leaks with its gate on vss. Pulling Y to vss with enb
while disabled would leave M2 and the sink stacked and off. That is the
active inductor's change. In a scratch run of the pd deck at fast_hot with
vz pulled to vdd while disabled (so M1 pulls Y down), the resonators' listed
branches fell from 2.36 to 0.44 uA. That run is no fix, because the vz
replica then conducts 258 uA, but it shows the size of the path. The bias
was not changed for this row.

## 5. Core gm devices at a 0.5 um length

MN1, MN2 and MNBC take their length from one parameter, core_length, in
bias_core. With core_length at 0.5 um and the widths unchanged, the startup
bench gave the following against 1 um.

| Figure | typical, 1 um | typical, 0.5 um | slow_fast_rc, 1 um | slow_fast_rc, 0.5 um |
|---|---|---|---|---|
| MN1 current (uA) | 10.29 | 8.89 | 8.50 | 7.05 |
| vbn line current (uA) | 20.06 | 17.30 | 16.62 | 13.79 |
| run set after the enable edge (ns) | 34.7 | 35.1 | 42.6 | 43.0 |
| settle_ns | 142.2 | 143.3 | 136.0 | 137.2 |
| vbn, vbp (V) | 0.3374, 0.6742 | 0.3270, 0.6850 | 0.3868, 0.5204 | 0.3762, 0.5317 |

The currents are scratch runs of the startup deck, read at its end. The core
starts from the enable edge at both lengths, and every line current falls
with the core's (14 % at typical, 17 % at slow_fast_rc), because the lines
mirror vpc at 0.4 um of PMOS width per uA. At integration the core's widths
must follow the new density of M1 and M2, so that the core again carries
10 uA a branch, or every mirror ratio must change with it.
