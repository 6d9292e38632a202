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
                  (2 x active_inductor, neg_gm, tank cap)
 iref, en ─ bias (constant-gm core, replicas, hold one-shot) ─ bias lines to every block
 code[3:0] ─ rf_decoder (logic, kit standard cells) ─ therm[14:0] ─ Rf ladders of all four active inductors
```

## 1. Results

The table below gives the figures of the whole filter on transistors, from
the schematic (no block is drawn yet), as printed by the sign-off run named
under it. Limits are the specification's. A figure that misses its limit is
listed in signoff/pending with its reason.

RESULTS_TABLE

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
| xschem/ | leaf cells: active_inductor, neg_gm, gm_input, gm_couple and out_buffer are hand-written; bias.sch is written by bias_sch.py beside it |
| spice/ | hand-written levels above the leaves: resonator and boltpass |
| rtl/ | rf_decoder in SystemVerilog, its Yosys script and the converter to the kit's standard-cell SPICE |
| benches/ | ngspice decks and command benches with their measurement scripts |
| model/ | measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests and the decoder testbench, with tests/cases/ |
| doc/ | design review table and design notes |
