# Bolt-Pass

Bolt-Pass is a tunable fourth-order bandpass preselect filter for the 402 to
405 MHz medical implant band on IHP SG13G2. It sits between the LNA and the
passive mixer of a duty-cycled telemetry receiver, and it wakes from its
enable edge in a few hundred nanoseconds. Its two resonator sections use
Q-enhanced feedback-resistor active inductors: a common-source and
common-drain gyrator whose rppd feedback resistor Rf, reached through a
cap_cmim, raises L and Q. A 4-bit code switches fifteen segments of Rf in
every inductor, and no DC current flows in Rf, so the supply current does not
depend on the code.

```
 inp/inn ─┤Cin├─ gm_input ──▶ X1 ─┤Cc├─ gm_couple ──▶ X2 ─┤Cb├─ out_buffer ─▶ outp/outn ─ mixer switch ─ IF (200 fF)
 (200 Ω diff)    degenerated   │          degenerated   │          NMOS follower
                 NMOS pair     │          NMOS pair     │          + 800 Ω pole
                        resonator 1              resonator 2
                  (2 x active_inductor, neg_gm, cm_loop, tank cap)
 iref, en ─ bias_core ─ bias_lines ─ bias lines to every block;  wake_hold ─ hold of every rhigh-biased gate
 code[3:0] ─ rf_decoder (logic, kit standard cells) ─ therm[14:0] ─ Rf ladders of all four active inductors
```

## 1. Results

The table below gives the figures of the whole filter on transistors, as
printed by the sign-off run named under it. Limits are the specification's,
and rows marked "own" are the project's. A figure that misses its limit is
listed in signoff/pending with its reason.

The figures come from `signoff run signoff/boltpass.toml`, run whole in the
work tree on commit 6fbaf0f (2026-12-24), at four corners. Typical is tt,
1.2 V, 27 C. slow_cold is ss, 1.08 V, -20 C with slow passives, and fast_hot
is ff, 1.32 V, 85 C with fast passives. slow_fast_rc is ss, 1.08 V, -20 C
with fast passives, the headroom corner. Every figure is from the schematic:
the resonator section is drawn (section 1.1), but the filter's rows do not
run on its extracted netlist yet.

| Row | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|---|
| Centre error at the best code (%) | at most 2 | 0.98 | 0.33 | 0.44 | 1.23 |
| Untrimmed centre error at code 8 (%) | reported | 4.55 | 16.3 | 26.3 | 4.31 |
| Codes from the best code to the nearer end | at least 1 (own) | 7 | 2 | 1 | 7 |
| Widest step between codes (%) | at most 4 (own) | 3.65 | 3.63 | 3.44 | 3.14 |
| Gain at centre into the mixer load (dB) | at least 6 | 15.82 | 5.79, missed | 35.67 | 6.74 |
| Rejection at 915 MHz (dB) | at least 30 | 29.69, missed | 27.76, missed | 44.51 | 23.58, missed |
| Input-referred noise (nV/rtHz) | at most 12 | 11.39 | 14.37, missed | 10.22 | 13.61, missed |
| Wake-up (ns) | at most 400 | 234.6 | 291.6 | 187.5 | 256.9 |
| Wake-up after 150 ns off (ns) | at most 400 (own) | 239.1 | 288.7 | 189.5 | 241.6 |
| Envelope drift over the last 500 ns (dB) | at most 0.1 (own) | 0.021 | 0.058 | 0.020 | 0.051 |
| Transient gain of the wake tone (dB) | at least 6 | 14.21 | 4.66, missed | 22.40 | 6.12 |
| Transient gain less AC gain (dB) | within 1 (own) | -1.57, missed | -1.13, missed | -13.03, missed | -0.61 |
| Bias lines settled after enable (ns) | at most 300 | 242.7 | 284.0 | 208.0 | 222.7 |
| Kick decay ratio, worst of 16 codes | at most 0.5 | met at every corner, worst 0.207 at fast_hot | | | |
| Code steps and kicks, worst ratio | at most 0.5 (own) | 0.0015 | 0.071 | 0.039 | 0.0019 |
| Enhancement factor F, worst code | at most 3 (own) | 1.93 | 1.81 | 2.10 | 1.74 |
| Mean M2 current against design (%) | within 10 (own) | +0.02 | +3.0 | -2.3 | +5.6 |
| Common-mode loops' phase margin (deg) | at least 45 (own) | 107.1 | 108.7 | 106.2 | 105.3 |
| Loop unity-gain frequency, M2 / Y loop (MHz) | 10 to 40 (own) | 18.8 / 21.8 | 11.2 / 13.6 | 27.6 / 29.3 | 16.5 / 17.9 |
| Loop current per section (uA) | at most 50 (own) | 28.5 | 15.7 | 48.4 | 21.1 |
| Enabled power (mW) | at most 5.4 | 4.779 | | | |
| Power-down current (uA) | at most 3 | | | 1.892 | |
| Centre temperature coefficient, code 8 (ppm/K) | within 400 (own) | +303.3 | | | |

Over 30 mismatch samples at typical, each trimmed to its own best code, the
centre and gain rows are met, while the rejection falls to 24.59 dB and
misses on 14 of 30 samples. The untrimmed centre's sigma/mean is 2.2 %, and
M2's mean current lies within -7.0 % to +9.4 % of its design value. At the
crossings (typical at -20 and 85 C, slow_cold at 1.32 V, fast_hot at 1.08 V)
the wake and gain rows are met; the centre misses at slow_cold and 1.32 V
(2.009 %), rejection at typical and -20 C (28.3 dB) and at fast_hot and
1.08 V (23.84 dB), and noise at fast_hot and 1.08 V (13.09 nV/rtHz). The
decoder's bench and reset test report 0 failures.

### 1.1 The drawn section

One resonator section is drawn by layout/resonator.tcl (picture in
doc/resonator_layout.png) and signed off in signoff/resonator.toml, which
`signoff run signoff/resonator.toml` ran in the work tree on commit 6fbaf0f:
drc, lvs and pex pass, the area is 42159 um^2, and the own rules (latch-up
reach and wide-metal spacing) read 0. A shorter floorplan cut the wiring on
X, Y, Z and r from about 169 to 132 fF a side, and the couplings from Z to Y
and from X to Z, which cost Q far more than a load to ground, were separated
(design notes, chapters 13 and 15). The extracted section still resonates
about 15 % below its schematic. The table gives the section alone at code 8
from the resonance bench (`signoff sim signoff/resonator.toml resonance`,
extracted, run build/sim-res-final, and with `--schematic`, run
build/sim-res-final-sch).

| Corner | Centre, schematic (MHz) | Centre, extracted (MHz) | Q, schematic | Q, extracted |
|---|---|---|---|---|
| typical | 457.1 | 387.4 | 396.7 | 7.79 |
| slow_cold | 370.0 | 314.2 | 9.42 | 4.97 |
| fast_hot | 550.3 | 464.9 | 6.93 | 29.7 |
| slow_fast_rc | 465.6 | 392.1 | 11.95 | 4.93 |

The filter's rows still run on the section's schematic, and the extracted
column of the filter is not in the table above. Scratch runs of the trim
bench, with the extracted section re-centred (tank halves 4.2 um, C_Z 5.8 um
in a copy of its netlist) in both places and the ladder of the design
notes' chapter 16, put the best code within 0.03 % of the centre at typical
and 1.15 % at fast_hot. They read 11.6 dB of gain and 25.6 dB of rejection at
typical and 18.4 and 27.6 dB at fast_hot, against 16.05 and 30.18 dB and
34.85 and 43.76 dB on the schematic with the same ladder, and the operating
point at slow_cold needed a shunt at every node (design notes, chapter 15). With one cell drawn, the
sign-off also fails every row whose bench uses an undrawn cell, which here
is every row of the filter. The section's layout key in
signoff/boltpass.toml therefore stays empty, and the drawn section stands in
signoff/pending.

The model, the decoder's flow and the planted faults are not built yet.
signoff/pending lists each of these, and every row still missed, with its
best figure.

## 2. Using it

Two commands do all the set-up from a clean clone. The first runs the main
job, the whole filter at the typical corner, and prints the centre, gain,
rejection, noise and wake figures. The second passes the tests and is the
command that CI runs.

```
make filter
make check
```

`make check` runs the unit tests, prints signoff/pending and then runs
`signoff run signoff/resonator.toml` (the drawn section) and
`signoff run signoff/boltpass.toml` (the filter) whole. `.ci/run` installs what it uses
and calls `make check`.

## 3. Tools

The project needs the sign-off command `signoff` on the PATH, with ngspice,
xschem, Magic, Yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. A run whose failures
all stand in signoff/pending ends in SIGNOFF OPEN and is not signed off
either. The Python packages are pinned in requirements.txt and installed into
build/venv.

## 4. Files

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, each drawn by hand with wires: bias_core, bias_lines, wake_hold, gm_input, active_inductor, neg_gm, cm_loop, gm_couple and out_buffer |
| spice/ | hand-written levels above the leaves: resonator and boltpass |
| layout/ | the section's Magic script, its EXTBlock step, the own drawing rules and the picture's script |
| rtl/ | rf_decoder in SystemVerilog, its Yosys script and the converter to the kit's standard-cell SPICE |
| benches/ | ngspice decks and command benches with their measurement scripts |
| model/ | measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests and the decoder testbench, with tests/cases/ |
| doc/ | design review table and design notes |
