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

The table below gives the figures of the whole filter on transistors, from
the schematic, as printed by the sign-off run named under it. No block is
drawn yet, so the extracted column that the section's layout will add is
empty. Limits are the specification's, and rows marked "own" are the
project's. A figure that misses its limit is listed in signoff/pending with
its reason.

The figures come from `signoff run signoff/boltpass.toml`, run whole in the
work tree on commit 0e3664e (2026-12-24), on the schematic netlists at four
corners. Typical is tt, 1.2 V, 27 C. slow_cold is ss, 1.08 V, -20 C with
slow passives, and fast_hot is ff, 1.32 V, 85 C with fast passives.
slow_fast_rc is ss, 1.08 V, -20 C with fast passives, the headroom corner.

| Row | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|---|
| Centre error at the best code (%) | at most 2 | 1.36 | 1.59 | 0.07 | 0.83 |
| Untrimmed centre error at code 8 (%) | reported | +2.37 | -18.3 | +23.9 | +2.42 |
| Codes from the best code to the nearer end | at least 1 (own) | 7 | 1 | 2 | 7 |
| Widest step between codes (%) | at most 4 (own) | 3.92 | 3.83 | 3.85 | 3.53 |
| Gain at centre into the mixer load (dB) | at least 6 | 14.29 | 3.14, missed | 29.93 | 5.66, missed |
| Rejection at 915 MHz (dB) | at least 30 | 28.72, missed | 25.52, missed | 39.31 | 22.53, missed |
| Input-referred noise (nV/rtHz) | at most 12 | 11.61 | 15.54, missed | 10.35 | 13.95, missed |
| Wake-up (ns) | at most 400 | 185 | 809.5, missed | 150.3 | bench fails, missed |
| Wake-up after 150 ns off (ns) | at most 400 (own) | 192 | 192 | 149.9 | bench fails, missed |
| Envelope drift over the last 500 ns (dB) | at most 0.1 (own) | 0.123, missed | 2.68, missed | 0.045 | 3.63, missed |
| Transient gain of the wake tone (dB) | at least 6 | 13.06 | 1.73, missed | 21.58 | bench fails, missed |
| Transient gain less AC gain (dB) | within 1 (own) | -1.18, missed | -1.37, missed | -8.35, missed | bench fails, missed |
| Bias lines settled after enable (ns) | at most 300 | 158.0 | 198.9 | 134.4 | 208.8 |
| Kick decay ratio, worst of 16 codes | at most 0.5 | met, worst 0.081 of all four corners | | | |
| Code steps and kicks, worst ratio | at most 0.5 (own) | 0.0034 | 0.965, missed | 0.0078 | 0.749, missed |
| Enhancement factor F, worst code | at most 3 (own) | 1.98 | 1.84 | 2.15 | 1.77 |
| Mean M2 current against design (%) | within 10 (own) | +0.6 | +2.3 | -0.9 | +5.2 |
| Common-mode loops' phase margin (deg) | at least 45 (own) | 103.6 | 103.2 | 104.0 | 101.4 |
| Enabled power (mW) | at most 5.4 | 5.32 | | | |
| Power-down current (uA) | at most 3 | | | 1.74 | |
| Centre temperature coefficient, code 8 (ppm/K) | within 400 (own) | +331 | | | |

Over 30 mismatch samples at typical, each trimmed to its own best code, the
centre error is at most 1.64 % and the gain at least 9.6 dB, both met, while
the rejection falls to 24.5 dB and misses on 25 of 30 samples. The kick
decay ratio over 8 samples is at most 0.0089 (the first cut read 0.74), the
mean of M2's currents stays within -7.6 % to +5.8 % of its design value, and
the untrimmed centre's sigma/mean is 2.4 % (stretch goal 1 %). At the
crossings the centre and gain rows are met, while rejection (26.8 dB at
typical and -20 C, 29.8 dB at slow_cold and 1.32 V, 24.4 dB at fast_hot and
1.08 V), noise (12.22 nV/rtHz at typical and -20 C, 13.04 at fast_hot and
1.08 V) and wake (564 ns at typical and -20 C) are missed.

The decoder's bench and reset test report 0 failures and 0 unknown outputs
on the RTL and the mapped netlist. The centre now holds at every corner, and
the first cut's temperature term, M2's current and the mismatch stability
are fixed. The slow corners' Q and gain, the rejection, and the wake at the
slow corners are not met yet. The model, the decoder's flow, the layout and
the planted faults are not built yet. signoff/pending lists each of these
with its best figure.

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
`signoff run signoff/boltpass.toml` whole. `.ci/run` installs what it uses
and calls `make check`.

## 3. Tools

The project needs the sign-off command `signoff` on the PATH, with ngspice,
xschem, Yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a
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
| rtl/ | rf_decoder in SystemVerilog, its Yosys script and the converter to the kit's standard-cell SPICE |
| benches/ | ngspice decks and command benches with their measurement scripts |
| model/ | measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests and the decoder testbench, with tests/cases/ |
| doc/ | design review table and design notes |
