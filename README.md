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
work tree on commit 8b2c529 (2026-12-24), at four corners. Typical is tt,
1.2 V, 27 C. slow_cold is ss, 1.08 V, -20 C with slow passives, and fast_hot
is ff, 1.32 V, 85 C with fast passives. slow_fast_rc is ss, 1.08 V, -20 C
with fast passives, the headroom corner. Every figure is from the schematic:
the resonator section is drawn (section 1.1), but the filter's rows do not
run on its extracted netlist yet.

| Row | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|---|
| Centre error at the best code (%) | at most 2 | 1.23 | 0.02 | 0.63 | 1.47 |
| Untrimmed centre error at code 8 (%) | reported | 4.81 | 16.1 | 26.6 | 4.56 |
| Codes from the best code to the nearer end | at least 1 (own) | 7 | 2 | 1 | 7 |
| Widest step between codes (%) | at most 4 (own) | 3.65 | 3.63 | 3.45 | 3.15 |
| Gain at centre into the mixer load (dB) | at least 6 | 15.66 | 5.67, missed | 34.98 | 6.58 |
| Rejection at 915 MHz (dB) | at least 30 | 29.55, missed | 27.67, missed | 43.84 | 23.45, missed |
| Input-referred noise (nV/rtHz) | at most 12 | 11.47 | 14.48, missed | 10.28 | 13.74, missed |
| Wake-up (ns) | at most 400 | 234.6 | 291.6 | 190.0 | 256.9 |
| Wake-up after 150 ns off (ns) | at most 400 (own) | 236.6 | 288.7 | 189.5 | 241.6 |
| Envelope drift over the last 500 ns (dB) | at most 0.1 (own) | 0.003 | 0.053 | 0.009 | 0.036 |
| Transient gain of the wake tone (dB) | at least 6 | 14.12 | 4.57, missed | 22.34 | 5.95, missed |
| Transient gain less AC gain (dB) | within 1 (own) | -1.48, missed | -1.11, missed | -12.22, missed | -0.60 |
| Bias lines settled after enable (ns) | at most 300 | 242.7 | 284.0 | 208.0 | 222.8 |
| Kick decay ratio, worst of 16 codes | at most 0.5 | met at every corner | | | |
| Code steps and kicks, worst ratio | at most 0.5 (own) | 0.0016 | 0.071 | 0.025 | 0.0019 |
| Enhancement factor F, worst code | at most 3 (own) | 1.93 | 1.81 | 2.09 | 1.73 |
| Mean M2 current against design (%) | within 10 (own) | +1.3 | +4.5 | -1.1 | +7.1 |
| Common-mode loops' phase margin (deg) | at least 45 (own) | 107.1 | 109.0 | 106.3 | 105.5 |
| Loop unity-gain frequency, M2 / Y loop (MHz) | 10 to 40 (own) | 18.6 / 21.7 | 11.0 / 13.5 | 27.2 / 29.2 | 16.3 / 18.2 |
| Loop current per section (uA) | at most 50 (own) | 28.5 | 15.7 | 48.4 | 21.1 |
| Enabled power (mW) | at most 5.4 | 4.779 | | | |
| Power-down current (uA) | at most 3 | | | 1.892 | |
| Centre temperature coefficient, code 8 (ppm/K) | within 400 (own) | +301.5 | | | |

Over 30 mismatch samples at typical, each trimmed to its own best code, the
centre and gain rows are met, while the rejection falls to 24.47 dB and
misses on 15 of 30 samples. The untrimmed centre's sigma/mean is 2.2 %, and
M2's mean current lies within -5.8 % to +10.9 % of its design value (one
sample over 10 %). At the crossings (typical at -20 and 85 C, slow_cold at
1.32 V, fast_hot at 1.08 V) the wake and gain rows are met; the centre misses
at slow_cold and 1.32 V (2.16 %), rejection at typical and -20 C (28.19 dB)
and at fast_hot and 1.08 V (24.34 dB), and noise at fast_hot and 1.08 V
(13.19 nV/rtHz). The decoder's bench and reset test report 0 failures.

### 1.1 The drawn section

One resonator section is drawn by layout/resonator.tcl (picture in
doc/resonator_layout.png) and signed off in signoff/resonator.toml, which
`signoff run signoff/resonator.toml` ran in the work tree on commit 3c545d4: drc, lvs and pex pass, the area is 39315 um^2, and the own rules
(latch-up reach and wide-metal spacing) read 0. The extracted section
resonates about 20 % below its schematic, because the wiring puts 43 to
55 fF on X, Y and Z. The table gives the section alone at code 8 from the
resonance bench (`signoff sim signoff/resonator.toml resonance`, extracted
and with `--schematic`), on the layout before the ladder re-fit.

| Corner | Centre, schematic (MHz) | Centre, extracted (MHz) | Q, schematic | Q, extracted |
|---|---|---|---|---|
| typical | 447.5 | 357.5 | 62.1 | 5.8 |
| slow_cold | 362.2 | 289.9 | 6.9 | 3.8 |
| fast_hot | 539.2 | 429.0 | 6.8 | 16.5 |
| slow_fast_rc | 456.8 | 361.8 | 8.5 | 3.8 |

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
