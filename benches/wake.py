# ==============================================================================
# wake.py    Wake-up from the enable edge at the best code
# ==============================================================================

import math

import numpy as np

import sim
import trim
from model import measure

# ------------------------------------------------------------------------------
# Enable sequence
# ------------------------------------------------------------------------------
# One transient holds both wake-ups. The tone runs from t = 0, en rises at
# T_ENABLE, falls at T_DISABLE and rises again OFF_TIME later. The first
# stretch runs long enough that its last DRIFT_WINDOW shows the envelope
# settled, and that settled final judges both wake-ups. The second stretch
# only has to show the wake after a short off time.

TONE_V        = 10e-3
T_ENABLE      = 100e-9
SETTLED       = 1.0e-6
SHORT         = 500e-9
OFF_TIME      = 150e-9
T_DISABLE     = T_ENABLE + SETTLED
T_REENABLE    = T_DISABLE + OFF_TIME
T_STOP        = T_REENABLE + SHORT
STEP          = sim.PERIOD / 32
FINAL_PERIODS = 20
DRIFT_WINDOW  = 500e-9
WAKE_TOL_DB   = 1.0
Z_TOL_V       = 2e-3

# Trapezoidal integration is kept, because gear damps the resonators
# numerically and would shorten the ring-up.
OPTIONS       = "reltol=1e-4"

COLUMNS = ("time", "ifp", "ifn", "inp", "inn", "x1p", "x1n", "x2p", "x2n", "z1", "z2", "oneshot")
NODES   = "v(ifp) v(ifn) v(inp) v(inn) v($x1p) v($x1n) v($x2p) v($x2n) v($z1) v($z2) v($oneshot)"
LEVELS  = ("z1", "z2", "x1", "x2")
WAVE_FILE = "wake_tran.dat"
OP_FILE   = "wake_op.txt"


# ------------------------------------------------------------------------------
# Operating point and transient
# ------------------------------------------------------------------------------

def settled_levels(setup, code):
    """Z of each section and the common mode of each tank at the enabled operating point."""
    control = ["op",
               "let z1 = v($z1)",
               "let z2 = v($z2)",
               "let x1 = 0.5 * (v($x1p) + v($x1n))",
               "let x2 = 0.5 * (v($x2p) + v($x2n))",
               f"print {' '.join(LEVELS)} > {setup.path(OP_FILE)}"]
    text = sim.deck_text(setup, f"Bolt-Pass operating point at code {code}", {"code": code, "enabled": 1}, control)
    sim.run_deck(setup, "wake_op", text, [OP_FILE])
    levels = sim.load_prints(setup.path(OP_FILE))
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise sim.BenchError(f"operating point has no {', '.join(missing)}")
    return levels


def run_transient(setup, code, tone_emf):
    params = {"code": code, "enabled": 0, "tone": f"{tone_emf:.6g}", "f_tone": f"{sim.TARGET_HZ:.9g}",
              "t_enable": f"{T_ENABLE:.6g}", "t_disable": f"{T_DISABLE:.6g}",
              "t_reenable": f"{T_REENABLE:.6g}"}
    control = [f"save {NODES}",
               f"tran {STEP:.6g} {T_STOP:.6g} 0 {STEP:.6g}",
               f"wrdata {setup.path(WAVE_FILE)} {NODES}"]
    text = sim.deck_text(setup, f"Bolt-Pass wake at code {code}", params, control, OPTIONS)
    sim.run_deck(setup, "wake_tran", text, [WAVE_FILE])
    wave = dict(zip(COLUMNS, measure.load_table(setup.path(WAVE_FILE), len(COLUMNS))))
    wave["x1"] = 0.5 * (wave["x1p"] + wave["x1n"])
    wave["x2"] = 0.5 * (wave["x2p"] + wave["x2n"])
    return wave


def stretch(wave, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return {name: values[keep] for name, values in wave.items()}


# ------------------------------------------------------------------------------
# Envelope, final and drift
# ------------------------------------------------------------------------------

def final_amplitude(t, v):
    _, env = measure.envelope(t, v, sim.PERIOD)
    return float(np.mean(env[-FINAL_PERIODS:]))


def output_envelope(part):
    return measure.envelope(part["time"], part["ifp"] - part["ifn"], sim.PERIOD)


def wake_after(part, t_edge, final=None):
    stamps, env = output_envelope(part)
    return measure.wake_time(stamps, env, t_edge, WAKE_TOL_DB, FINAL_PERIODS, final)


def drift(part):
    stamps, env = output_envelope(part)
    return measure.drift_db(stamps, env, DRIFT_WINDOW, FINAL_PERIODS)


def swing(part, node):
    """Largest amplitude of one tank node over the final periods."""
    _, env = measure.envelope(part["time"], part[node], sim.PERIOD)
    return float(np.max(env[-FINAL_PERIODS:]))


def release_errors(part, t_release, levels):
    """Each level's mean over the period that ends at the release, less its settled value."""
    errors = {}
    for name in LEVELS:
        start = max(t_release - sim.PERIOD, part["time"][0])
        errors[name] = measure.mean_between(part["time"], part[name], start, t_release) - levels[name]
    return errors


def z_settle(part, t_edge, final):
    """Time for Z's period mean to come within Z_TOL_V of its settled value, or None if it never does."""
    stamps, z_mean = measure.period_mean(part["time"], part["z1"], sim.PERIOD)
    try:
        return measure.settle_time(stamps, z_mean, t_edge, Z_TOL_V / abs(final), final)
    except measure.MeasureError as problem:
        sim.note(f"Z of resonator 1 is not within {Z_TOL_V * 1e3:.0f} mV of its operating point: {problem}")
        return None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench():
    setup = sim.Setup()

    # Best code
    search = trim.search_codes(setup)
    search.report()
    code = search.best

    # AC gain and tone level
    # The AC gain is taken at the tone's frequency, so that its difference
    # from the transient gain shows compression alone. The same run scales the
    # source so that the tone measures TONE_V at the input pins.
    [(gain_ac, gain_emf)] = trim.ac_gains(setup, "wake_ac", code, [sim.TARGET_HZ])
    if gain_emf == 0:
        raise sim.BenchError("no AC gain at the tone frequency")
    tone_emf = TONE_V * abs(gain_ac / gain_emf)
    levels = settled_levels(setup, code)

    # Transient
    wave = run_transient(setup, code, tone_emf)
    first = stretch(wave, 0.0, T_DISABLE)
    second = stretch(wave, T_DISABLE, T_STOP)
    t = first["time"]

    # Settled final and gain
    output = final_amplitude(t, first["ifp"] - first["ifn"])
    tone = final_amplitude(t, first["inp"] - first["inn"])
    gain_db = 20.0 * math.log10(output / tone)
    gain_ac_db = 20.0 * math.log10(abs(gain_ac))
    short_end = final_amplitude(second["time"], second["ifp"] - second["ifn"])
    sim.note(f"tone at the input pins {tone * 1e3:.3f} mV peak, output {output * 1e3:.3f} mV peak")
    sim.note(f"second stretch ends {20.0 * math.log10(short_end / output):+.3f} dB from the settled final")

    # Levels at release
    # The hold switches close while en is low, so the hold ends at the first
    # fall of os after each enable edge.
    t_release = measure.falling_edge(t, first["oneshot"], setup.vdd / 2, T_ENABLE)
    t_release_short = measure.falling_edge(second["time"], second["oneshot"], setup.vdd / 2, T_REENABLE)
    errors = release_errors(first, t_release, levels)
    for name in LEVELS:
        sim.note(f"{name} settled at {levels[name]:.4f} V at the operating point")

    sim.figure("gain_db", gain_db)
    sim.figure("gain_ac_db", gain_ac_db)
    sim.figure("gain_delta_db", gain_db - gain_ac_db)
    sim.figure("x1_swing_mv", max(swing(first, "x1p"), swing(first, "x1n")) * 1e3)
    sim.figure("x2_swing_mv", max(swing(first, "x2p"), swing(first, "x2n")) * 1e3)
    for name in LEVELS:
        sim.figure(f"{name}_release_mv", errors[name] * 1e3)
    settle = z_settle(first, T_ENABLE, levels["z1"])
    if settle is not None:
        sim.figure("z_settle_ns", settle * 1e9)
    sim.figure("oneshot_ns", (t_release - T_ENABLE) * 1e9)
    sim.figure("oneshot_short_ns", (t_release_short - T_REENABLE) * 1e9)

    # Settled final and the wake-ups timed against it
    sim.figure("wake_drift_db", drift(first))
    sim.figure("wake_ns", wake_after(first, T_ENABLE, output) * 1e9)
    sim.figure("wake_short_ns", wake_after(second, T_REENABLE, output) * 1e9)

if __name__ == "__main__":
    sim.main(bench)
