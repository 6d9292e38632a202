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
# T_ENABLE, falls at T_DISABLE once the filter has settled and rises again
# OFF_TIME later. Each enabled stretch lasts SETTLED before the next edge or
# the end, and the last FINAL_PERIODS periods of a stretch give its final value.

TONE_V        = 10e-3
T_ENABLE      = 100e-9
SETTLED       = 1.0e-6
OFF_TIME      = 150e-9
T_DISABLE     = T_ENABLE + SETTLED
T_REENABLE    = T_DISABLE + OFF_TIME
T_STOP        = T_REENABLE + SETTLED
STEP          = sim.PERIOD / 32
FINAL_PERIODS = 20
WAKE_TOL_DB   = 1.0
Z_TOL_V       = 2e-3

# Trapezoidal integration is kept, because gear damps the resonators
# numerically and would shorten the ring-up.
OPTIONS       = "reltol=1e-4"

COLUMNS = ("time", "ifp", "ifn", "inp", "inn", "x2p", "x2n", "z1", "oneshot")
WAVE_FILE = "wake_tran.dat"


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def run_transient(setup, code, tone_emf):
    params = {"code": code, "enabled": 0, "tone": f"{tone_emf:.6g}", "f_tone": f"{sim.TARGET_HZ:.9g}",
              "t_enable": f"{T_ENABLE:.6g}", "t_disable": f"{T_DISABLE:.6g}",
              "t_reenable": f"{T_REENABLE:.6g}"}
    nodes = "v(ifp) v(ifn) v(inp) v(inn) v($x2p) v($x2n) v($z1) v($oneshot)"
    control = [f"save {nodes}",
               f"tran {STEP:.6g} {T_STOP:.6g} 0 {STEP:.6g}",
               f"wrdata {setup.path(WAVE_FILE)} {nodes}"]
    text = sim.deck_text(setup, f"Bolt-Pass wake at code {code}", params, control, OPTIONS)
    sim.run_deck(setup, "wake_tran", text, [WAVE_FILE])
    return dict(zip(COLUMNS, measure.load_table(setup.path(WAVE_FILE), len(COLUMNS))))


def stretch(wave, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return {name: values[keep] for name, values in wave.items()}


def final_amplitude(t, v):
    _, env = measure.envelope(t, v, sim.PERIOD)
    return float(np.mean(env[-FINAL_PERIODS:]))


def wake_after(part, t_edge):
    t = part["time"]
    stamps, env = measure.envelope(t, part["ifp"] - part["ifn"], sim.PERIOD)
    return measure.wake_time(stamps, env, t_edge, WAKE_TOL_DB, FINAL_PERIODS)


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

    # Transient
    wave = run_transient(setup, code, tone_emf)
    first = stretch(wave, 0.0, T_DISABLE)
    second = stretch(wave, T_DISABLE, T_STOP)
    t = first["time"]

    # Final gain and X2 swing
    output = final_amplitude(t, first["ifp"] - first["ifn"])
    tone = final_amplitude(t, first["inp"] - first["inn"])
    gain_db = 20.0 * math.log10(output / tone)
    gain_ac_db = 20.0 * math.log10(abs(gain_ac))
    sim.note(f"tone at the input pins {tone * 1e3:.3f} mV peak, output {output * 1e3:.3f} mV peak")

    swings = []
    for side in ("x2p", "x2n"):
        _, env = measure.envelope(t, first[side], sim.PERIOD)
        swings.append(float(np.max(env[-FINAL_PERIODS:])))

    # Z settling and one-shot
    # Z carries the tone, so its settling is judged on the mean of each period.
    stamps, z_mean = measure.period_mean(t, first["z1"], sim.PERIOD)
    if z_mean[-1] == 0.0:
        raise sim.BenchError("Z ends at 0 V")
    z_settle = measure.settle_time(stamps, z_mean, T_ENABLE, Z_TOL_V / abs(z_mean[-1]))
    # The hold switches close while en is low, so the hold ends at the first
    # fall of os after each enable edge.
    hold = measure.falling_edge(t, first["oneshot"], setup.vdd / 2, T_ENABLE) - T_ENABLE
    hold_short = measure.falling_edge(second["time"], second["oneshot"], setup.vdd / 2, T_REENABLE) - T_REENABLE

    sim.figure("wake_ns", wake_after(first, T_ENABLE) * 1e9)
    sim.figure("gain_db", gain_db)
    sim.figure("gain_ac_db", gain_ac_db)
    sim.figure("gain_delta_db", gain_db - gain_ac_db)
    sim.figure("x2_swing_mv", max(swings) * 1e3)
    sim.figure("z_settle_ns", z_settle * 1e9)
    sim.figure("oneshot_ns", hold * 1e9)
    sim.figure("oneshot_short_ns", hold_short * 1e9)
    sim.figure("wake_short_ns", wake_after(second, T_REENABLE) * 1e9)


if __name__ == "__main__":
    sim.main(bench)
