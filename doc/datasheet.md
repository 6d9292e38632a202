# Bolt-Pass datasheet

Tunable fourth-order bandpass preselect filter, 403.5 MHz, IHP SG13G2.

## 1. Description

Bolt-Pass selects the 402 to 405 MHz medical implant band between the LNA
and the passive mixer of a duty-cycled telemetry receiver. Two resonator
sections set the response. Each holds two Q-enhanced active inductors (a
common-source and common-drain gyrator whose rppd feedback resistor Rf is
reached through a cap_cmim), a cap_cmim tank capacitor and a cross-coupled
NMOS negative-conductance cell. A 4-bit code switches fifteen segments of Rf
in every inductor, so the centre can be trimmed to 403.5 MHz at each corner.
The code must be chosen at the supply and temperature of use, because at a
fixed code the centre moves by several percent across the supply range.
No DC current flows in Rf, and the supply current does not depend on the
code. The filter wakes from its enable edge in a few hundred nanoseconds,
because a one-shot ties every rhigh-biased gate to its bias line while the core
starts.

## 2. Block diagram

The signal path runs from left to right, and the bias and code paths are
drawn below it.

```
 inp/inn ─┤Cin├─ gm_input ──▶ X1 ─┤Cc├─ gm_couple ──▶ X2 ─┤Cb├─ out_buffer ─▶ outp/outn ─ mixer switch ─ IF (200 fF)
 (200 Ω diff)    degenerated   │          degenerated   │          NMOS follower
                 NMOS pair     │          NMOS pair     │          + 800 Ω pole
                        resonator 1              resonator 2
                  (2 x active_inductor, neg_gm, cm_loop, tank cap)
 iref, en ─ bias_core ─ bias_lines ─ bias lines to every block;  wake_hold ─ hold of every rhigh-biased gate
 code[3:0] ─ rf_decoder (logic, kit standard cells) ─ therm[14:0] ─ Rf ladders of all four active inductors
```

## 3. Pins

The filter has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | RF input from the LNA, 200 ohm differential source, AC-coupled inside |
| outp, outn | output | RF output to the passive mixer switches, common mode near 0.35 V |
| iref | input | 10 uA reference current, steered into the core while en is high |
| en | input | enable, active high, CMOS levels |
| code0 to code3 | input | tuning code, binary, CMOS levels, code 8 is nominal |

## 4. Operating conditions

Every characteristic in section 5 holds over the conditions below.

| Parameter | Condition |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Source | 200 ohm differential |
| Reference current | 10 uA |
| Load | a passive mixer's sg13_lv switch pair, held on, plus 200 fF per side |

en must be low while the supply rises and rise once vdd is within 1.08 to
1.32 V. With en high during the supply ramp the bias can fail to start until
en is taken low and high again.

## 5. Electrical characteristics

### 5.1 On the schematic

The table gives the figures of the whole filter on transistors at the four
sign-off corners. Every figure comes from the schematic, in the whole run of
`signoff run signoff/boltpass.toml` that `bash .ci/run` made on a clean
clone of commit e806f0b. No figure here comes from the model or from the
extracted layout. Typical is tt, 1.2 V, 27 C.
slow_cold is ss, 1.08 V, -20 C with slow passives, and fast_hot is ff,
1.32 V, 85 C with fast passives. slow_fast_rc is ss, 1.08 V, -20 C with fast
passives, the headroom corner. Limits are the specification's, and rows
marked "own" are the project's. A figure marked "missed" fails its limit
and stands in the sign-off's pending list with its reason. An empty cell is
a corner at which the row does not run.

| Parameter | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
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


### 5.2 With the section extracted

The table below holds the same rows with the drawn section's extracted
netlist in both resonator instances and the schematics of the other leaves.
A cell that reads "fails" was seen to fail with the section extracted in
both instances; the others have not been run.

| Parameter | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|---|
| Centre error at the best code (%) | at most 2 | not run | fails | not run | not run |
| Untrimmed centre error at code 8 (%) | reported | not run | not run | not run | not run |
| Codes from the best code to the nearer end | at least 1 (own) | not run | fails | not run | not run |
| Widest step between codes (%) | at most 4 (own) | not run | not run | not run | not run |
| Gain at centre into the mixer load (dB) | at least 6 | not run | fails | not run | fails |
| Rejection at 915 MHz (dB) | at least 30 | fails | fails | fails | fails |
| Input-referred noise (nV/rtHz) | at most 12 | fails | fails | not run | fails |
| Wake-up (ns) | at most 400 | not run | not run | not run | not run |
| Wake-up after 150 ns off (ns) | at most 400 (own) | not run | not run | not run | not run |
| Envelope drift over the last 500 ns (dB) | at most 0.1 (own) | not run | not run | not run | not run |
| Transient gain of the wake tone (dB) | at least 6 | not run | fails | not run | fails |
| Transient gain less AC gain (dB) | within 1 (own) | not run | not run | not run | not run |
| Bias lines settled after enable (ns) | at most 300 | not run | not run | not run | not run |
| Kick decay ratio, worst of 16 codes | at most 0.5 | not run | not run | not run | not run |
| Code steps and kicks, worst ratio | at most 0.5 (own) | not run | not run | not run | not run |
| Enabled power (mW) | at most 5.4 | not run | | | |
| Power-down current (uA) | at most 3 | | | not run | |

### 5.3 Mismatch and crossings

The run of section 5.1 also holds 30 mismatch samples at typical, each
trimmed to its own best code. The centre and gain rows are met on every
sample, while the rejection falls to 24.59 dB and misses on 14 of 30
samples. At the crossings of the specification's ranges (typical at -20 and
85 C, slow_cold at 1.32 V, fast_hot at 1.08 V) the wake and gain rows are
met. The centre misses at slow_cold and 1.32 V (2.009 %), the rejection at
typical and -20 C (28.3 dB) and at fast_hot and 1.08 V (23.84 dB), and the
noise at fast_hot and 1.08 V (13.09 nV/rtHz). Over 8 mismatch samples the
kick decay ratio stays at or below 0.0065 at typical, while at fast_hot 12
values of samples 1, 4, 5 and 8 exceed 0.5 at the lowest codes (worst
1.001), so the filter is not yet stable under mismatch there. These figures
are from the schematic. With the section extracted, the rejection and noise
rows fail at all four crossings.

### 5.4 Model

The Python model predicts the filter from block simulations made at the
same corner in the same run (Bolt-Pass, section 1.2). The table gives
its agreement with the transistors, model less transistors at the worst of
the 16 codes, and its own channel noise and trim coverage over 1000 mismatch
draws. Figures are from the model bench in the clean-clone run of commit
e806f0b.

| Figure | Limit | typical | slow_cold | fast_hot | slow_fast_rc |
|---|---|---|---|---|---|
| Centre against transistors (%) | within 3 | -0.73 | -0.96 | +1.00 | -1.28 |
| Loaded Q against transistors (%) | reported | +4.0 | -3.2 | +102 | -3.9 |
| Gain against transistors (dB) | reported | +0.51 | -0.35 | +6.98 | -0.36 |
| Noise density at the best code against transistors (%) | reported | -0.72 | -1.37 | -1.46 | -2.34 |
| Channel noise, 402 to 405 MHz, model (uV rms) | reported | 19.54 | 24.57 | 17.41 | 23.0 |
| Draws within 2 % at their best code | reported | 1.000 | 0.991 | 0.991 | 1.000 |
| Draws within 1 % at their best code | reported | 0.558 | 0.745 | 0.605 | 0.641 |

The fast_hot Q and gain figures come from code 0, where resonator 2 is close
to oscillation and a Q near 60 is read from a sweep that is coarse for it.
From code 2 up the model holds Q within 10 % and gain within 1.2 dB there.

### 5.5 Decoder timing

The decoder is placed and routed by the kit's OpenROAD flow and timed with
a 5 % derate on a 10 ns virtual clock, in the same run.

| Figure | Limit | Value |
|---|---|---|
| Worst slack, slow corner (1.08 V, 125 C) (ns) | at least 0 | 0.822 (hold; setup 2.404) |
| Worst slack, fast corner (1.32 V, -40 C) (ns) | at least 0 | 0.336 (hold; setup 3.339) |
| Routing violations | 0 | 0 |

## 6. Plots

The plots are written by doc/plots.py (`make plots`), which reads the run
folders of a sign-off run and the drawn section's GDS in build/. Those below
come from the whole run of section 5.1 (the clean-clone run of commit
e806f0b), at the four corners, on the schematic, except the trim coverage,
which comes from the model bench of the same run.

The response at the best code is the gain from the input pins to the mixer
output. The search sweep ends at 800 MHz, and the dot is the gain at 915 MHz
from the rejection run.

![Response at the best code](response.png)

The centre of every code is marked against 403.5 MHz and its 2 % band, and
the square marks the best code.

![Centre against the code](centre_codes.png)

The wake envelope is that of the differential output for a 10 mV centre
tone. Time runs from the start of the transient. The enable edges at 100 ns
and 1250 ns are dashed, the disabling edge at 1100 ns is dotted, and the
1 dB band about the settled final is shaded.

![Wake envelope](wake.png)

The input-referred noise is referred to the source EMF, with the source
resistors noiseless, at the best code. At typical the sweep reads
11.39 nV/rtHz at the centre, the figure of the single-point analysis, and
the trim bench fails
when the two differ by more than 2 %.

![Input-referred noise](noise.png)

The trim coverage is the share of the model's 1000 mismatch draws at each
corner whose centre lies within a given error of 403.5 MHz after each draw
is trimmed to its own best code.

![Trim coverage](trim_coverage.png)

## 7. The drawn section

One resonator section is drawn and signed off on its own in
signoff/resonator.toml. In the clean-clone run of commit e806f0b its drc,
lvs and pex pass, its
area is 42159 um^2, and the own rules (latch-up reach and wide-metal
spacing) read 0. The extracted section resonates about 15 % below its
schematic, so the filter's rows in section 5.1 still run on the section's
schematic. The table gives the section alone at code 8 from the resonance
bench (`signoff sim signoff/resonator.toml resonance`) on commit 6fbaf0f,
whose section and extraction are unchanged since, extracted (run
build/sim-res-final) and with `--schematic` (run build/sim-res-final-sch).

| Corner | Centre, schematic (MHz) | Centre, extracted (MHz) | Q, schematic | Q, extracted |
|---|---|---|---|---|
| typical | 457.1 | 387.4 | 396.7 | 7.79 |
| slow_cold | 370.0 | 314.2 | 9.42 | 4.97 |
| fast_hot | 550.3 | 464.9 | 6.93 | 29.7 |
| slow_fast_rc | 465.6 | 392.1 | 11.95 | 4.93 |

The section's own row holds its Q at code 8 between 5 and 80. The extracted
section misses the lower limit at slow_cold and slow_fast_rc, and the
schematic section alone exceeds the upper limit at typical.

The picture of the drawn section is written by doc/plots.py from
build/gds/resonator.gds, which `make layout` draws from the section's Magic
script of commit e806f0b.

![The drawn resonator section](resonator_layout.png)
