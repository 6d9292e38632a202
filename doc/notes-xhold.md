# Hold of the ladder end of Cc

Every figure below comes from the schematic. Figures marked "scratch" come
from ngspice decks under build/diag that include the header and cells of a
`signoff sim` run folder, run on one thread. They are design exploration,
not sign-off runs. Every other figure names its `signoff sim` command.

The hold was built and measured in two attempts (commit a524c3d holds the
second). Both made rows worse than on main, so the design on this branch is
main's again. This note records the design, the figures and the causes
found.

## 1. Design of the attempt

Each section's cm_loop gained a follower that drives vxh while os is high.
Each active inductor gained a CMOS switch from the ladder end r to vxh, with
half-size dummies on r, driven by os and osb.

The follower is a flipped voltage follower. A PMOS current source at vbp
(12u/0.5u, 1.5 units, about 28 uA at typical) feeds the drain d of an NMOS
follower MF (12u/0.5u, three 4 um fingers) whose gate is on yr and whose
source is vxh. A long shunt NMOS (1u/2u) with its gate on d sinks the
follower's current and any load current. A series PMOS on osb turns the
source off while os is low, and two small NMOS pull d to vss while os is low
or the filter is disabled.

The follower's gate sits on yr, not on xr, because xr is not X's level.
Scratch operating points at code 8 gave these levels:

| Corner | xr (V) | X settled (V) | xr - X (mV) |
|---|---|---|---|
| typical | 0.269 | 0.325 | -56 |
| slow_cold | 0.170 | 0.213 | -43 |
| fast_hot | 0.393 | 0.464 | -71 |

Y sits within 4 mV of yr, and the replica diode MR runs at about twice M2's
current density (one unit in 4 um against 2.1 units in 16 um), so its Vgs is
larger than M2's. Changing MR or RX would move yr, Y and the whole operating
point, so the replica was left alone and the follower was made a copy of M2's
density and body instead (1.5 units in 12 um, source at X's level). Scratch
operating points with the follower always on and 20 uA drawn from or fed
into vxh gave these levels:

| Corner | vxh - X, no load (mV) | sourcing 20 uA (mV) | sinking 20 uA (mV) |
|---|---|---|---|
| typical | +3.0 | -25.8 | +18.2 |
| slow_cold | +0.8 | fails (source limit) | +16.2 |
| fast_hot | +9.9 | -8.0 | +29.7 |
| slow_fast_rc | +6.0 | fails (source limit) | +22.6 |

Against the unloaded level, the output resistance over 20 uA is therefore
0.8 to 1.4 kOhm, not well under 1 kOhm, and the follower cannot source
20 uA at the slow corners, where 1.5 units are below 20 uA.

The switch was 4 um NMOS and 4 um PMOS at 0.13 um, with 2 um dummies.

Port changes of the attempt (reverted with it): cm_loop became
`vdd vss xp xn yp yn vbp vbn enb os osb vpx vpy vxh`, active_inductor gained
`vxh` after `t14`, and resonator.spice wired both. The resonator's own ports
did not change.

## 2. Figures

The wake bench was run on main and on each attempt with
`taskset -c 0-2 signoff sim signoff/boltpass.toml wake --corner typical,slow_cold,fast_hot,slow_fast_rc --samples 0 -j 3`.
Main is commit 1882510 (out build/sim-wake-main). Attempt 1 is the follower
and the r switch with the Z switch unchanged (1 um), from the working tree
before commit a524c3d (out build/sim-wake). Attempt 2 is commit a524c3d,
which also widened the Z switch (section 4, out build/sim-wake2). Errors are
at the fall of os against the enabled operating point.

| Corner | Figure | main | attempt 1 | attempt 2 |
|---|---|---|---|---|
| typical | z1 / z2 release (mV) | -25.5 / -18.8 | -7.1 / -9.8 | -3.3 / -3.3 |
| typical | x1 / x2 release (mV) | -24.9 / -1.2 | -4.9 / -8.4 | -2.5 / -2.7 |
| typical | wake_ns | 147.8 | 199.9 | 204.8 |
| typical | wake_short_ns | 187.1 | 204.4 | 209.4 |
| typical | wake_drift_db | 0.148 | 0.087 | 0.065 |
| slow_cold | z1 / z2 release (mV) | -119.8 / -92.3 | -124.6 / -107.9 | -68.4 / -55.1 |
| slow_cold | x1 / x2 release (mV) | +322 / +288 | +317 / +302 | +229 / +187 |
| slow_cold | wake_ns | 727.8 | 693.1 | 457.6 |
| slow_cold | wake_short_ns | 189.5 | 402.7 | 226.7 |
| slow_cold | wake_drift_db | 1.834 | 1.638 | 0.820 |
| fast_hot | z1 / z2 release (mV) | -5.4 / -5.2 | -5.2 / -5.2 | -4.7 / -4.7 |
| fast_hot | x1 / x2 release (mV) | -1.2 / -1.0 | -1.3 / -1.3 | -1.6 / -1.7 |
| fast_hot | wake_ns | 142.9 | 157.7 | 162.7 |
| fast_hot | wake_short_ns | 144.9 | 159.8 | 162.3 |
| fast_hot | wake_drift_db | 0.074 | 0.105 | 0.096 |
| slow_fast_rc | z1 / z2 release (mV) | -125.5 / -90.5 | -137.6 / -115.5 | -82.4 / -55.4 |
| slow_fast_rc | x1 / x2 release (mV) | +301 / +250 | +304 / +281 | +231 / +151 |
| slow_fast_rc | wake_ns | 636.1 | 422.9 | 846.7 |
| slow_fast_rc | wake_short_ns | 308.5 | 263.9 | not measured (bench failed) |
| slow_fast_rc | wake_drift_db | 1.856 | 0.745 | 2.979 |

At slow_fast_rc, attempt 2's bench failed on the second stretch ("envelope
outside the tolerance at the end of the record"). That is a failed measure,
so it counts against the attempt. The crossings that the run holds (`at`
rows) were measured on main at typical only (wake_ns 150.3 at -20 C, 187.5
at 85 C); its other crossings did not run (section 3, failure 1). Attempt 2
gave 165.2 and 202.4 ns at those two. Both attempts' runs were stopped during
their crossings, once the four corners had shown the rows.

Trim at typical, `signoff sim signoff/boltpass.toml trim --corner typical --samples 0`
(main from an export of commit 1882510 under build/base-src, out
build/sim-trim-base; attempt 2 out build/sim-trim). An export of main's
later tip f855500 (out build/sim-trim-main) gave the same figures at
typical.

| Figure | main | attempt 2 |
|---|---|---|
| Best code | 8 | 10 |
| Untrimmed error at code 8 (%) | -1.20 | -5.17 |
| Centre error at best code (%) | 1.20 | 0.38 |
| Gain (dB) | 12.33 | 11.17 |
| Rejection at 915 MHz (dB) | 28.06 | 26.89 |
| Noise (nV/rtHz) | 11.61 | 11.76 |
| Loaded Q at best code | 4.05 | 3.84 |

Kick at typical, `signoff sim signoff/boltpass.toml kick --corner typical --samples 0`
gave a worst decay ratio of 0.0032 on attempt 2 (out build/sim-kick, 30
values in the stability row) and 0.0030 on main (export of commit 1882510,
out build/sim-kick-base, 31 values). Why the row held one value fewer on the
attempt was not looked into.

## 3. Failures met

1. The main baseline's crossings failed with "Too many parameters for
   subcircuit type active_inductor". The run reads spice/resonator.spice
   from the worktree at each deck, and the file was edited while the run
   went on. The four corners had read it before the edit and are valid.
   Fix: no source file is edited while a run is going.
2. xr sits 43 to 71 mV below X (section 1). Fix: the follower takes yr and
   copies M2's density instead.
3. A first follower of one unit (8u/0.5u, shunt 2u/1u) sat 11 to 45 mV below X
   and could not source 20 uA (scratch). At fast_hot its drain sat 0.07 V
   above its source. Fix: 1.5 units and a longer shunt (section 1 sizes).
4. At slow_cold the follower rails during the hold. A scratch transient of
   attempt 1 (wake deck of build/sim-wake, slow_cold, to 330 ns) shows d at
   vdd from 170 ns to the release and vxh at 0.37 to 0.45 V against 0.21 V
   settled, because X sits at 0.53 V and the shunt (1u/2u) cannot sink
   what the ladder carries from it.

## 4. What still moves Z

The same scratch transient shows the cause of the slow corners' Z error.
Over the hold's last 100 ns vz is 0.55 to 0.62 V against its settled
0.596 V, but Z sits at 0.37 to 0.45 V and follows r through Cc. At 1.08 V
and -20 C the NMOS of the 1 um Z switch has 0.48 V of gate drive and the
PMOS 0.6 V, both near their thresholds, and Z does not move toward vz, so
the switch barely conducts and Z is not held. Z then settles through
rhigh times Cc with X's gain, and X follows Z (X's error is 2.4 to 3.8 times
Z's, opposite in sign). The r hold alone did not change this
(attempt 1, slow_cold and slow_fast_rc).

Attempt 2 widened the Z switch to 4 um NMOS and 8 um PMOS with half-size
dummies. It cut Z's error by a third to nearly a half at slow_cold and
slow_fast_rc and cut the
drift at typical and slow_cold. But the switches' junction and overlap
capacitance on Z and r lowered the centre by 4 % at code 8 (trim, typical),
cost 1.2 dB of gain and 1.2 dB of rejection, and the slow_fast_rc wake grew
to 846.7 ns with the second stretch never settling.

At typical and fast_hot Z's error is small in every version, but the wake
grows by 15 to 57 ns. The likely cause, not separated by a run, is that
the r switches of both sides meet on vxh, so during the hold they short the
two ladder ends together and the tank has no Q enhancement. The envelope
then rings up only after release, where on main it is already up when os
falls.

## 5. Rows against main

Against main, the attempts change the wake rows as follows (worst over the
four corners). Attempt 1: wake 727.8 to 693.1 ns, wake_short 308.5 to 402.7
ns (now over 400), wake_drift 1.856 to 1.638 dB. Attempt 2: wake 727.8 to
846.7 ns, wake_short not measured at slow_fast_rc, wake_drift 1.856 to 2.979
dB, and at typical trim the rejection and gain fall. Neither is kept.

## 6. Open points

- Z's switch must conduct at slow_cold without loading Z. A switch with its
  gate boosted above vdd, or vz and Z held lower where the NMOS conducts,
  are the candidates. The extra capacitance can be taken out of CZ, which
  needs a trim run at every corner.
- A hold of r must not short the two sides differentially during the hold.
  One follower per side, or a hold of X's common mode only, would keep the
  tank's Q.
- The slow corners' X error during the hold is about 0.3 V, far more than a
  20 uA follower can pull through the ladder at code 15, so it has to be
  removed at its source (Z) first.
- benches/cmloop.sp holds its own copy of the resonator with the port lists
  of active_inductor and cm_loop, so any port change there must be made in
  that copy too.
