# notes-layout4.md    Floorplan steps of the drawn resonator section

## 1. Measure

Each load is the sum of the Cw elements on the net in
build/signoff/resonator/netlists/resonator.spice after
`signoff run signoff/resonator.toml --only drc,lvs,pex -j 2` (extracted
layout). z and r are the nets xindp_z, xindn_z, xindp_r and xindn_r. The
coupling from xp to xn is part of both tank totals. The sums were taken by a
scratch script under build/scratch, which is not committed.

The resonance figures come from
`signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2`
on the extracted section (run folder named in each table) and, once, from the
same command with `--schematic` (run build/sim-res-sch4).

## 2. Wiring load per step

The table below gives the loads in fF, one column per committed step.

| Net          | Start | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 | Step 6 | Step 7 | Step 8 | Step 9 |
|--------------|-------|--------|--------|--------|--------|--------|--------|--------|--------|--------|
| xp           | 46.1  | 46.5   | 41.9   | 43.8   | 42.6   | 39.9   | 38.0   | 37.1   | 36.1   | 36.1   |
| xn           | 47.3  | 46.8   | 41.3   | 42.1   | 41.0   | 37.8   | 36.0   | 35.1   | 34.1   | 34.1   |
| yp           | 43.4  | 43.1   | 43.3   | 44.2   | 43.5   | 42.0   | 40.0   | 38.7   | 37.4   | 37.5   |
| yn           | 44.9  | 44.4   | 45.4   | 46.2   | 45.7   | 43.8   | 41.9   | 40.8   | 39.3   | 39.4   |
| z, side p    | 54.9  | 50.5   | 49.4   | 49.4   | 47.3   | 43.3   | 42.9   | 41.6   | 40.6   | 40.6   |
| z, side n    | 55.2  | 49.8   | 50.4   | 50.4   | 48.9   | 43.2   | 42.8   | 42.1   | 41.1   | 41.1   |
| r, side p    | 22.7  | 22.8   | 21.9   | 17.4   | 16.6   | 17.2   | 17.2   | 17.0   | 16.9   | 16.9   |
| r, side n    | 23.2  | 22.6   | 22.6   | 17.9   | 17.1   | 17.3   | 17.3   | 17.2   | 17.1   | 17.1   |
| sum, side p  | 167.0 | 162.9  | 156.5  | 154.7  | 150.0  | 142.4  | 138.1  | 134.4  | 131.0  | 131.1  |
| sum, side n  | 170.7 | 163.6  | 159.7  | 156.7  | 152.6  | 142.1  | 138.0  | 135.3  | 131.6  | 131.7  |
| xp to xn     | 6.8   | 5.9    | 6.1    | 6.2    | 6.1    | 6.3    | 6.1    | 6.0    | 5.7    | 5.7    |

Step 1 moves row N1 (M1, MS and the hold amplifier's NMOS) from the foot to
just above the PMOS well, below the hold switches and the capacitors. The Z
spine shrinks from 106 um to 17 um, yet Z falls by only 5 fF: the rest is
Cc's metal5 plates (about 16 fF to the substrate), the 65 um Z track in
channel C8 between the vss and g tracks, and the finger columns.

Step 2 moves the tank halves (XCTA, XCTB) and XCA/XCB to the axis, ahead of
RL, RZ and RG. Each of them carries the other side's X, whose track in C8 had
run 50 um across the axis. X falls by 5 to 6 fF a side.

Step 3 swaps the hold mirror's row P2 with the ladders: P2 goes to the foot
in a well of its own, and the ladders with their code bus stand between P1
and N1. The r spine shrinks from 126 um to 47 um and r falls by 5 fF, while
X and Y, whose spines now cross the ladders, rise by 1 to 2 fF. About 5 fF of
r is coupling to z inside the stacked Cc.

Step 4 takes the hold amplifier's NMOS (MHT, MHF, MHE, MHS, MHR, MEIN) out of
N1 into a row N0 of their own at the foot, below the hold mirror. Channel C2
loses eight tracks and C1 two, so every spine that crosses them is shorter.
The sum falls by 4 to 5 fF a side.

Step 5 orders the tracks of the channels. Every drop into C8 comes from the
capacitors and resistors above, so X, Y, Z and r now hold C8's highest
tracks (drops of up to 10 um were 0.6 um wide metal5), with r, z and y
between xp and xn. In C5 and C2, X takes the lowest track above Y, next to
the drains that rise to it. The track pitch goes from 1.0 to 1.2 um. The
channel order alone gave 143.7 and 143.6 fF, the pitch another 1.3 and 1.5 fF.
The area grows from 40,359 to 43,011 um^2 (pex figure resonator.area_um2).

Step 6 puts a drain on X, Y or Z onto a device's inner columns whenever its
source is on another net: with an even finger count these are one fewer than
the outer ones. M1 (two fingers per device) then has one y column instead of
two, MP five instead of six, MS two x columns instead of three, XMPA/XMPB
three instead of four, MTP one z column instead of two. Source and drain of a
MOS are interchangeable, so lvs still matches. The sum falls by 4.3 fF a
side, and the centre rises by 7 MHz at typical, more than the wiring alone
accounts for, because the drain diffusion on these nodes shrinks as well.

Step 7 moves Z to the lowest tracks of C2 (short risers from M1's gates) and
C7, Y to the lowest of C3 and C4, and replaces the uniform 1.2 um pitch by
1.0 um with 0.4 um more on either side of a track of X, Y, Z or r. The
reordering alone gave 136.5 and 137.5 fF. Extra spacings of 0.4 and 0.7 um
gave the same sums, so 0.4 um is kept. The area is 41,944 um^2.

Step 8 draws the wires of X, Y, Z and r narrower: metal5 spines 0.2 um
(others 0.3 um), metal4 tracks 0.3 um (others 0.4 um), metal3 risers 0.2 um
and metal5 capacitor drops 0.4 um (others 0.6 um). The spines alone gave
133.3 and 134.1 fF, the tracks 131.9 and 132.6 fF. Metal2 source drops of
0.2 um failed M2.a at 16 places (the 5 nm grid leaves them under 0.2 um), so
they stay 0.3 um.

Step 9 brings cm_loop's PMOS mirror of the Y loop (M2D, M2M) back from the
foot, where step 3 had taken it with row P2, to the outer end of P1 on side
n, so that all of cm_loop stands beside the core again. Its nets db and vpy
carry no X, Y, Z or r, and the sum rises by 0.1 fF a side. The area is
41,771 um^2.

## 3. Floorplan at the last step

The section is 172.2 um x 243.6 um (41,771 um^2, pex figure
resonator.area_um2). From the foot upward it holds XRX, N0 (the hold
amplifier's NMOS), P2 (its mirror and pull-ups), N2, N3, P1, the ladders with their
code bus, N1, P3 and the top band with the tank halves and XCA/XCB at the
axis. The X spines are 132 and 134 um long, the Y spines 118 and 120 um, the
Z spines 26 and 28 um and the r spines 44 um.

## 4. Attempts not kept

Each figure below is the sum of X, Y, Z and r of side p and side n, from the
extracted netlist of a scratch build of the script, on the state named.

| Attempt                                              | State  | Result (fF)    |
|------------------------------------------------------|--------|----------------|
| track pitch 0.8 um                                   | step 3 | 161.9, 165.5   |
| track pitch 1.4 um                                   | step 3 | 153.6, 154.1   |
| CZ ahead of Cc, Cc's bottom plate on its inner edge  | step 3 | 154.4, 155.3   |
| the same                                             | step 8 | 131.1, 131.1   |
| C8 as vss, hdr, g, xp, vgn, y, vz, z, r, xn          | step 4 | 148.8, 149.0   |
| xp and xn apart in C4, pitch 1.0 um                  | step 5 | 143.9, 143.6   |
| extra space 0.7 um beside X, Y, Z and r              | step 7 | 134.4, 135.1   |
| cm_loop's single devices into N0 and P2 at the foot  | step 8 | 130.0, 130.9   |
| metal2 source drops of 0.2 um                        | step 8 | drc fails M2.a |
| CY ahead of RL, RZ and RG                            | step 8 | 131.2, 132.2   |

The CZ-ahead attempt moves about 2 fF from Z to r and, at step 3, took the Q
at slow_fast_rc from 5.059 to 4.934 (scratch run build/sim-res-step4,
extracted layout), so it was not kept. Moving cm_loop's single devices to the
foot shortens C3, C4 and C5 by 8 tracks, but takes cm_loop away from the core,
so it was not kept either.

## 5. What is left

The aim of 60 fF a side (about 15 fF a node) is not met: the last step reads
131.1 and 131.7 fF. A large part of it is not wiring that a floorplan can
shorten. A flood fill of each net's metal in the GDS and the Cw elements of
each net, split by the net at their other end, give per side:

- Z carries Cc's two metal5 bottom plates and CZ's (about 1,480 um^2, some
  10 fF to the substrate with their edges) and 5.3 fF to r inside Cc.
- r carries Cc's TopMetal1 plates (about 1,300 um^2), some 5 fF to the
  substrate, and the same 5.3 fF to Z.
- X and Y carry 80 to 90 um of finger columns each (MS, XMPA, MP, M1, the pair
  and M2), next to source columns on vss or vdd.

That floor is near 50 fF a side before any routing. Below it, X and Y keep a
spine across the whole stack (N2 to the top band), because their devices sit
in every row from N2 to N1 and the tank halves must stand at the axis of the
top band to keep the crossing of X short. A floorplan that clusters the X and
Y devices side by side instead of in a stack of rows was not drawn.

The cap_cmim model already holds a perimeter term (CJSW 40 aF/um, about
8.3 fF for Cc's two halves), so part of the extracted 5.3 fF from Z to r
inside Cc may count the same edge twice. This was not checked.

## 6. Resonance

The table below gives the section's centre in MHz and its Q at each corner,
one row per run.

| Run                               | typical      | slow_cold    | fast_hot     | slow_fast_rc |
|-----------------------------------|--------------|--------------|--------------|--------------|
| schematic, build/sim-res-sch4     | 458.3, 893.8 | 371.2, 9.331 | 551.6, 7.02  | 466.9, 11.79 |
| step 1, build/sim-res-step1       | 369.0, 8.735 | 299.2, 5.307 | 443.3, 53.19 | 372.7, 5.242 |
| step 2, build/sim-res-step2       | 370.3, 8.489 | 300.2, 5.198 | 444.8, 47.93 | 373.9, 5.131 |
| step 3, build/sim-res-step3       | 370.6, 8.224 | 300.5, 5.134 | 445.1, 37.61 | 374.3, 5.059 |
| step 4, build/sim-res-step5       | 372.5, 8.368 | 302.0, 5.181 | 447.5, 41.45 | 376.3, 5.112 |
| step 5, build/sim-res-step6       | 376.4, 7.674 | 305.2, 4.941 | 452.0, 27.3  | 380.3, 4.867 |
| step 6, build/sim-res-step7       | 383.4, 7.308 | 311.3, 4.762 | 459.8, 23.94 | 388.2, 4.705 |
| step 7, build/sim-res-step8       | 384.7, 6.939 | 312.4, 4.632 | 461.2, 19.67 | 389.6, 4.566 |
| step 8, build/sim-res-step9       | 386.8, 7.022 | 314.0, 4.662 | 463.7, 20.53 | 391.7, 4.604 |
| step 9, build/sim-res-step10      | 386.7, 7.015 | 314.0, 4.660 | 463.6, 20.44 | 391.6, 4.601 |

The step runs simulate the extracted layout. The schematic run reads a Q of
893.8 at typical, so the schematic section at typical stands at the edge of
oscillation and misses the section_alone_q row (at most 80) there.

The extracted Q falls as the loads fall (typical 8.735 at step 1, 7.015 at
step 9), and from step 5 on it misses the section_alone_q row (at least 5)
at slow_cold and slow_fast_rc (4.660 and 4.601 at step 9). The section is
still tuned on its schematic, which carries no wire load, so the Q at code 8
on the extracted netlist follows how the load is spread over X, Y, Z and r.

## 7. Failures met

1. `make venv all -j 2` in a new worktree stopped in `make layout` with
   "No module named 'klayout'". Cause: the GDS target does not depend on the
   venv, so layout/extblock.py ran before pip had installed klayout. A second
   `make layout` passed.
2. Metal2 source drops of 0.2 um failed M2.a (step 8). Cause: a wire centred
   on the 5 nm grid comes out 0.195 um wide. Fix: they stay 0.3 um.

