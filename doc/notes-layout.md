# notes-layout.md    Drawn resonator section, checks and figures

## 1. Design

layout/resonator.tcl draws one resonator section in Magic. Every device comes
from the kit's generator (magic::gencell sg13g2::...), placed one at a time,
and every wire is a rectangle drawn by the script. The two active inductors
are mirror images about the vertical axis (x = 0): side p is drawn as
generated at x = -u, side n flipped left to right at x = +u.

The rows, from the foot upward, are listed in the table below.

| Row | Content |
|---|---|
| foot | XRX (0.5 x 112 um rppd) lying along the section, then the code bus t0..t14 on metal4 |
| ladders | 15 segments and R0 as a snake of standing rppd, R0 next to the axis, a switch below each segment |
| N1 | M1 of both sides as eight two-finger devices ABBAABBA on the axis, then MS and the hold's NMOS |
| N2 | M2 of both sides as four two-finger devices ABBA on the axis, then MCP/MCN and the gate switches |
| N3 | the neg_gm pair (XMNA, XMNB) as four two-finger devices ABBA on the axis, M2A/M2B beside it |
| P1, P2 | one well: the neg_gm sources (XMPA/XMPB, XMPC/XMPD) at the axis above the pair, MP and MH, then the hold amplifier's mirror and pull-ups |
| P3 | MTS and MTP, each in a well of its own tied to its body net (zs, zh) |
| top | RL, RZ and RG beside the axis, then the capacitors outward; XCC2 stands on XCC |

The cm_loop's single devices sit at the outer end of side n in rows N2, N3
and P1. The tank capacitor is drawn as its two anti-parallel halves, one on
each side of the axis. Every NMOS row has a ptap strip below it, every PMOS
row an ntap strip 1 um high in its well, and the supplies run up both edges
on metal2. The PMOS well holds a further ntap strip above P2's gates, so it is
tied along its foot, between P1 and P2 and along its head.

Drains and gates leave each device upward on metal3 and sources downward on
metal2, to metal4 tracks in the channel between two rows. Nets met in more
than one channel are joined by metal5 spines, each placed at the median of its
net's drops, and the spines of X, Y, Z and r are placed before all others.
Every device size is in one table at the top of the script, and
every position is computed from it.

The section is 166.4 um x 213.8 um (35,581 um^2 as lvs reports it). The
extraction adds 1,115 fF of wiring capacitance (pex figure resonator.wiring_fF).

## 2. Checks

All checks below were run on the GDS of `make layout` after the rhigh step of
section 4 (EXTBlock and nSD over each rhigh) was applied by a scratch copy of
layout/extblock.py, build/scratch/extblock_rhigh.py, which is not committed.

| Check | Command | Result |
|---|---|---|
| drc, lvs, pex | `signoff run signoff/resonator.toml --only drc,lvs,pex -j 2` | pass, pass, pass (140 devices and 26 ports match) |
| own rules | `build/venv/bin/python layout/rules.py build/gds/resonator.gds resonator` | lu_b_uncovered_um2 = 0.0000, wide_space_violations = 0 |

With the committed layout/extblock.py, drc and pex pass and lvs fails: the
four rhigh (RZ of both sides, RA and RB) have no EXTBlock and no nSD, so they
are no devices.

The sizes that the ladder helper proposes (RL 27.5 um, every ladder segment
and R0 5 % longer, the neg_gm pair 4.0u) were put into a scratch copy of the
script. It ran, and drc and the own rules read clean on its GDS (lvs was not
run, because the schematic still holds the old sizes).

## 3. Resonance, extracted layout and schematic

The figures below come from
`signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2`
on the extracted section (run build/sim-res-layout) and from the same command
with `--schematic` (run build/sim-res-sch), both without the estimated wire
loads. The bias leaves are the schematic's in both runs.

| Corner | Centre, schematic (MHz) | Centre, extracted (MHz) | Q, schematic | Q, extracted |
|---|---|---|---|---|
| typical | 447.5 | 357.0 | 62.06 | 5.86 |
| slow_cold | 362.2 | 289.6 | 6.90 | 3.84 |
| fast_hot | 539.2 | 428.4 | 6.79 | 17.34 |
| slow_fast_rc | 456.8 | 361.3 | 8.46 | 3.80 |

The extracted section misses the section_alone_q row (at least 5) at slow_cold
and slow_fast_rc. The centre falls by about 20 % at every corner. The
extracted netlist puts 43 to 55 fF on each of X, Y and Z and about 22 fF on r,
where the schematic carried 5 fF on X only. Nearly all of it is the fringe
of the wires to the substrate (about 0.06 fF/um on any metal) and of the
finger columns, so the length of wire on these nets is what counts. On xp
the longest part is its metal5 spine (about 160 um, from the ladder's channel
to the capacitors'), then about 90 um of metal4 and 80 um of finger columns.

## 4. Failures met

1. Wide vias at wire ends failed M2.c1, M3.c1, V2.c1 and V3.c1 (endcap
   enclosure). Cause: 0.26 um via boxes leave 0.035 um of metal around the
   cut. Fix: single vias are drawn 0.32 um and stacks 0.4 um.
2. M2.b notches beside the switch drain bars. Cause: a 0.3 um riser between
   two via boxes 0.2 um away. Fix: the riser from a switch's drain bar to its
   resistor is as wide as the bar's vias.
3. Thick-oxide and Gat.a3 errors over every MOS of the first rows. Cause: the
   table of row heights read the gate length as the width, so rows overlapped
   the tie strips. Fix: the row height is taken from w per finger.
4. NBL.a on the ntap strips. Cause: an N+ tie under 1 um high draws a buried
   layer too narrow. Fix: ntap strips are 1 um high.
5. Metal3 and metal4 spacing between a source's landing and a drain rising
   from the row below at the same x. Fix: in every channel the nets that
   arrive from the row above hold the highest tracks, so no riser from below
   passes a landing; one remaining case (XM2R against XMT2) is shifted
   0.6 um.
6. A Tcl procedure named port hid Magic's own port command. Fix: renamed pin.
7. LVS found MTPA/MTPB missing. Cause: the gate switches and the hold switch
   MTP shared the instance name xmtp. Fix: the gate switches are xmtg.
8. xp and xn shorted once the spines were spread 2 um apart. Cause: a side's
   own nets share track heights with the other side's, and xp's spine landed
   on side n. Fix: a side's own spine stays in its half.
9. First full extraction: centre 294.6 MHz and Q 2.55 at typical (run
   build/sim-res-layout, the first of its runs), with about 105 fF on X, Y
   and Z. Cause: every spine stood beyond the rows, so every track crossed
   half the section, and adjacent tracks coupled Y to Z (16 fF) and r to X
   (16 fF). Fix: spines stand at their nets' drops, the track pitch is 1 um
   and the spines 2 um apart, which halved the load (centre 354.7 MHz, Q 5.97
   at typical). Moving the resistors out of their own row into the capacitor
   band cut 5,000 um^2 but left the load as it was.
10. M4.b notches where a spine's via and a drop's via sat side by side on one
   track. Cause: both via boxes stood out of the 0.3 um track. Fix: tracks
   are 0.4 um wide, as wide as the largest via box on them.
11. xp carried 63 fF against 48 fF on xn, and yp 53 fF against 44 fF.
   Cause: the spines were placed in the order of their medians, so the
   bias nets took the places near the axis and xp's spine stood 45.7 um out.
   Fix: the spines of X, Y, Z and r choose first (xp 46 fF, yp 43 fF,
   centre 357.0 MHz at typical).

## 5. Open items

- layout/extblock.py must also give every rhigh cell EXTBlock (111/0) and
  nSD (7/0) over its pSD, as the kit's rhigh carries them. Until it does, lvs
  of the section fails on the four rhigh. The scratch copy that was used adds
  "rhigh" to RESISTOR_PREFIXES and inserts the same region on 7/0 for rhigh.
- The wiring of X, Y and Z moves the centre about 21 % low and takes the Q
  under 5 at the slow corners. A shorter floorplan (the capacitors next to
  the core, the ladder beside the M1/M2 rows) is the next step, or the
  section must be re-fitted on the extracted netlist.
- The PMOS well is tied by three full-width ntap strips, not by a ring up its
  sides.

## 6. Hold amplifier's enable devices and X, Y, Z loads

The active inductor's schematic gained four devices, which are now drawn on
both sides. MHF (NMOS 8u/0.13u) and the enable inverter's NMOS MIN (0.5u)
stand at the outer end of row N1, after the hold amplifier's NMOS. MIP
(PMOS 1u) stands at the end of row P1 and MHD (PMOS 1u) at the end of row P2.
MHT's drain is now tm, and ea and tm have tracks of their own in the
channels. MIN is shorter than the two bars of a device's drain and source, so
its source columns are drawn down on metal1 below the diffusion and its
source bar stands there.

The section is now 180.2 um x 218.8 um (39,433 um^2, pex figure
resonator.area_um2), 14 um wider than before because row N1 is longer. The
extraction adds 1,181 fF of wiring (pex figure resonator.wiring_fF).

### 6.1 Checks

The checks below were run on the committed script after `make layout`.

| Check | Command | Result |
|---|---|---|
| drc, lvs, pex | `signoff run signoff/resonator.toml --only drc,lvs,pex -j 2` | pass, pass, pass |
| own rules | `build/venv/bin/python layout/rules.py build/gds/resonator.gds resonator` | lu_b_uncovered_um2 = 0.0000, wide_space_violations = 0 |

### 6.2 Wiring load of the tank and gyrator nodes

Each load below is the sum of the Cw elements on the net in the extracted
netlist build/signoff/resonator/netlists/resonator.spice, to every other net
(supplies and signals). The first column is the layout with the four devices
added and the channels as before, the second the committed layout, in which
xp and xn no longer have adjacent tracks in channel C8. The coupling from xp
to xn is part of both totals.

| Net | With the new devices (fF) | Committed (fF) |
|---|---|---|
| xp | 46.6 | 46.1 |
| xn | 48.3 | 47.3 |
| coupling xp to xn | 9.9 | 6.8 |
| yp | 43.4 | 43.4 |
| yn | 44.9 | 44.9 |
| z, side p | 54.9 | 54.9 |
| z, side n | 55.2 | 55.2 |
| r, side p | 22.8 | 22.7 |
| r, side n | 23.2 | 23.2 |

The aim of 15 fF on each node is not met. Two limits were found. Cc's bottom
plate is z (the schematic's XCC and XCC2 put r on the top plate), and its two
metal5 plates of about 27 um a side carry about 16 fF to the substrate at the
extraction's 7.1 aF/um^2 and 27.5 aF/um, so z cannot reach 15 fF while Cc's
plates stay as they are. The rest of each node is its finger columns, a
metal5 spine of 105 um (Z, Y) to 127 um (X, r) from the lowest channel to the
capacitors' channel C8 at about 0.06 fF/um, and its tracks. Only a floorplan
that brings the capacitors and the ladders' ends next to rows N1 to P1
shortens the spines, and that was not drawn.

### 6.3 Resonance, extracted layout and schematic

The figures below come from
`signoff sim signoff/resonator.toml resonance --corner typical,slow_cold,fast_hot,slow_fast_rc -j 2`
on the extracted section, with the four devices added (run
build/sim-res-step1) and for the committed layout (run build/sim-res-try2),
and from the same command with `--schematic` (run build/sim-res-sch).

| Corner | Centre, schematic (MHz) | Centre, extracted, new devices (MHz) | Centre, extracted, committed (MHz) | Q, schematic | Q, extracted, new devices | Q, extracted, committed |
|---|---|---|---|---|---|---|
| typical | 447.5 | 356.2 | 357.5 | 62.06 | 5.85 | 5.79 |
| slow_cold | 362.2 | 288.9 | 289.9 | 6.90 | 3.84 | 3.82 |
| fast_hot | 539.2 | 427.4 | 429.0 | 6.79 | 17.10 | 16.51 |
| slow_fast_rc | 456.8 | 360.5 | 361.8 | 8.46 | 3.80 | 3.77 |

The extracted section still misses the section_alone_q row (at least 5) at
slow_cold and slow_fast_rc, and its centre stays about 20 % under the
schematic's.

### 6.4 Failures met and attempts

1. LVS found one NMOS and one PMOS short per side, with ea on vss. Cause: at
   w = 0.5 um the drain and source bars of MIN overlapped. Fix: MIN's
   source bar stands below the diffusion (then 0.18 um from the drain bar,
   M2.b, so it was moved 0.06 um further down).
2. Attempt: separating xp from xn and yp from yn in channels C2, C3, C4 and
   C8. One order (xp, vgn, xn in C2) shorted xn to vgn, because MS's drain
   rises to the x track through the vgn landing. Without C2, the loads fell
   by less than 1 fF per node, the centre rose to 358.3 MHz and the Q fell to
   5.26 at typical (scratch run build/sim-res-try). Only the change to C8 is
   kept.
3. Attempt: Cz and Cc next to the axis in the capacitor row. Z stayed at
   55.1 fF, and xp rose to 57.6 fF because the tank halves moved outward.
   Not kept.
4. Attempt: spines 3 um apart instead of 2 um, to cut the coupling from Y to
   Z between their parallel spines. The coupling from yp to z fell from 4.6
   to 4.0 fF, but z of side n rose to 63.0 fF and the wiring to 1,334 fF,
   because spines pushed outward lengthen every track. Not kept.
