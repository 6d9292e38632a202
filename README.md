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

The figures come from `signoff run signoff/boltpass.toml`, run whole by
`bash .ci/run` on a clean clone of commit e806f0b with an empty HOME
(2026-12-25), at four corners. Typical is tt,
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
| Kick decay ratio, worst of 16 codes | at most 0.5 | 0.0022 | 0.0020 | 0.207 | 0.0026 |
| Code steps and kicks, worst ratio | at most 0.5 (own) | 0.0015 | 0.071 | 0.039 | 0.0019 |
| Enhancement factor F, worst code | at most 3 (own) | 1.93 | 1.81 | 2.10 | 1.74 |
| Mean M2 current against design (%) | within 10 (own) | +0.02 | +3.0 | -2.3 | +5.6 |
| Common-mode loops' phase margin (deg) | at least 45 (own) | 107.1 | 108.7 | 106.2 | 105.3 |
| Loop unity-gain frequency, M2 / Y loop (MHz) | 10 to 40 (own) | 18.8 / 21.8 | 11.2 / 13.6 | 27.6 / 29.3 | 16.5 / 17.9 |
| Loop current per section (uA) | at most 50 (own) | 28.5 | 15.7 | 48.4 | 21.1 |
| Enabled power (mW) | at most 5.4 | 4.779 | | | |
| Power-down current (uA) | at most 3 | | | 1.892 | |
| Centre temperature coefficient, code 8 (ppm/K) | within 400 (own) | +303.3 | | | |
| Model centre against transistors, worst code (%) | at most 3 | -0.73 | -0.96 | +1.00 | -1.28 |

Over 30 mismatch samples at typical, each trimmed to its own best code, the
centre and gain rows are met, while the rejection falls to 24.59 dB and
misses on 14 of 30 samples. The untrimmed centre's sigma/mean is 2.2 %, and
M2's mean current lies within -7.0 % to +9.4 % of its design value. At the
crossings (typical at -20 and 85 C, slow_cold at 1.32 V, fast_hot at 1.08 V)
the wake and gain rows are met; the centre misses at slow_cold and 1.32 V
(2.009 %), rejection at typical and -20 C (28.3 dB) and at fast_hot and
1.08 V (23.84 dB), and noise at fast_hot and 1.08 V (13.09 nV/rtHz). Over
8 mismatch samples the kick bench reads at most 0.0065 at typical, but 1.001
at fast_hot, where 12 values of samples 1, 4, 5 and 8 pass 0.5 at the
lowest codes, so
stability_mismatch misses there (Bolt-Pass design review, CR-10). The
decoder's bench and reset test report 0 failures.

The datasheet, doc/datasheet.md, gives the same figures with the pins,
operating conditions and plots.

### 1.1 The drawn section

One resonator section is drawn by layout/resonator.tcl (picture in
doc/resonator_layout.png) and signed off in signoff/resonator.toml, which
the clean-clone run of commit e806f0b ran whole:
drc, lvs and pex pass, the area is 42159 um^2, and the own rules (latch-up
reach and wide-metal spacing) read 0. A shorter floorplan cut the wiring on
X, Y, Z and r from about 169 to 132 fF a side, and the couplings from Z to Y
and from X to Z, which cost Q far more than a load to ground, were separated
(design notes 66 to 69). The extracted section still resonates
about 15 % below its schematic. The table gives the section alone at code 8
from the resonance bench (`signoff sim signoff/resonator.toml resonance`,
extracted, run build/sim-res-final, and with `--schematic`, run
build/sim-res-final-sch, both on commit 6fbaf0f, whose section and its
extraction are those of today).

| Corner | Centre, schematic (MHz) | Centre, extracted (MHz) | Q, schematic | Q, extracted |
|---|---|---|---|---|
| typical | 457.1 | 387.4 | 396.7 | 7.79 |
| slow_cold | 370.0 | 314.2 | 9.42 | 4.97 |
| fast_hot | 550.3 | 464.9 | 6.93 | 29.7 |
| slow_fast_rc | 465.6 | 392.1 | 11.95 | 4.93 |

The filter's rows still run on the section's schematic. Its layout key in
signoff/boltpass.toml stays empty, because with one cell drawn the sign-off
fails every row's main item until the other leaves are drawn (Bolt-Pass
design review, CR-4, and design notes 70 and 71). With the section extracted
in both instances the filter fails the centre row at slow_cold, where every
code lies below 403.5 MHz, the gain row at slow_cold and slow_fast_rc, the
rejection row at every corner and crossing, and the noise row at every corner
and crossing but fast_hot. signoff/pending lists the drawn section.

### 1.2 The model

model/ holds a Python model of the filter that reads like the equations of
Bolt-Pass architecture, section 2. The model bench (benches/model.py) runs
at every corner in the same sign-off pass. It simulates the blocks through
the sign-off's netlist (gm, gds and the operating point of M1, M2, the loop
copies and the neg_gm pair, Rf, the ladder's node admittances and the
stages' gate networks at each code), builds the two sections and the stages
from them, and predicts the centre, Q, gain and noise at all 16 codes. It
prints the section's terms (A1, s, eta, u, F_Rf, Q0 and its bound, r, Q and
v_A) for every code, writes the filter's S21 at each code as a Touchstone
file (model_codeNN.s2p in the bench's run folder) and draws the trim
coverage over 1000 mismatch draws. The spread of each term, with their
correlations, comes from 30 mismatch samples of the section bench at
typical, held in model/spread.toml with the command that made it.

The table gives the model against the transistors at every corner, from the
same clean-clone run of commit e806f0b. Agreement is the model less the
transistors, at the worst code, except for noise, which is taken at the
transistors' best code.

| Figure | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|
| Centre (%), model_centre, at most 3 | -0.73 | -0.96 | +1.00 | -1.28 |
| Loaded Q (%) | +4.0 | -3.2 | +102 | -3.9 |
| Gain (dB) | +0.51 | -0.35 | +6.98 | -0.36 |
| Noise density (%) | -0.72 | -1.37 | -1.46 | -2.34 |
| Noise over 402 to 405 MHz (%) | -0.83 | -1.33 | -1.56 | -2.46 |
| Model's channel noise, 402 to 405 MHz (uV rms) | 19.54 | 24.57 | 17.41 | 23.0 |
| Trim coverage, draws within 2 % at their best code | 1.000 | 0.991 | 0.991 | 1.000 |
| Trim coverage, draws within 1 % | 0.558 | 0.745 | 0.605 | 0.641 |

The Q and gain figures at fast_hot come from code 0, where resonator 2 sits
near oscillation (transistors Q 67, model 136). There the transistors' Q is
read from a sweep 1.16 % a point, coarse for a bandwidth of 1.5 %, and two
runs of the same circuit read 53 and 67. From code 2 up the model holds its
Q within 10 % and its gain within 1.2 dB at fast_hot.

### 1.3 The decoder's flow

rf_decoder goes through the kit's OpenROAD flow (ORFS under `FLOW_HOME`)
from the same SystemVerilog, by flow/config.mk and mk/flow.mk. The flow
bench runs it, proves with Yosys that the routed netlist is equivalent to
the simulated one, and times the routed decoder with OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 5 % derate
on a 10 ns virtual clock. In the clean-clone run of commit e806f0b the
worst slack is 0.822 ns at the slow corner and 0.336 ns at the fast corner
(both hold, at therm[7]; setup 2.404 and 3.339 ns), with no routing
violation. One extraction at nominal RC serves both corners.

### 1.4 Planted faults

Three planted faults are patches that the sign-off applies to a copy of the
project, each beginning with a line saying that it is a deliberate test bug.

| Fault | Slip | Row that must fail |
|---|---|---|
| neg_gm_pair_wide | the cross-coupled pair typed at 8.0u for 4.0u | stability (kick bench) |
| model_m2_without_copies | the model's gm2 without the loop's copies of M2 | model_centre |
| decoder_reversed_lines | the thermometer lines in reverse order | logic_bench |

The planted fault in the layout is not built yet and stands in
signoff/pending.

### 1.5 Open items

signoff/pending lists every row still missed with its best figure, and what
is not built yet. The clean-clone CI run of commit e806f0b took 43 minutes
against the specification's aim of 30, and ended in SIGNOFF OPEN with the
three faults caught. The kick, trim and section benches, with their
mismatch samples, take 156 of the 227 CPU-minutes of the filter's rows, and
the faults' reruns another 9 minutes.

## 2. Using it

Two commands do all the set-up from a clean clone. The first runs the main
job: the trim and wake benches on the whole filter at typical (1.2 V, 27 C)
without mismatch samples, printing the centre, gain, rejection, noise and
wake figures whatever the rows say. It fails only when a bench prints no
figures, which is how a failed simulation shows, and takes about five
minutes. The second passes the tests and runs the whole sign-off.

```
make filter
make check
```

`make check` runs the unit tests, prints signoff/pending and then runs
`signoff run signoff/resonator.toml` (the drawn section) and
`signoff run signoff/boltpass.toml` (the filter) whole. `.ci/run` installs what it uses
and calls the two commands as written. `make plots` draws the datasheet's
plots from the last whole run in build/signoff/boltpass.

## 3. Tools

The project needs the sign-off command `signoff` on the PATH, with ngspice,
xschem, Magic, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow
scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a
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
| model/ | the filter's model, its measurement code and the committed mismatch spread |
| flow/ | the decoder's OpenROAD flow configuration, constraints and timing script |
| mk/ | make rules of the logic, the flow and the layout |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests and the decoder testbench, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, its plots and their script, design review table and design notes |
