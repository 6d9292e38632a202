# ==============================================================================
# startup_post.py    Bias settling and hold timing from the startup deck
# ==============================================================================

import numpy as np

import sim
from model import measure

# Deck timing and tolerance
T_ENABLE   = 20e-9
T_DISABLE  = 620e-9
T_REENABLE = 770e-9
T_STOP     = 1.37e-6
TOLERANCE  = 0.01

# A final counts once the line moved by at most a quarter of the tolerance
# over the last 100 ns before it.
DRIFT_SPAN  = 100e-9
DRIFT_SHARE = 0.25

# Each final is taken 1 ns before en falls, ahead of the pull-downs.
FINAL_MARGIN = 1e-9

# os is checked high from 5 ns after en falls until en rises again.
OS_DELAY = 5e-9

COLUMNS = ("vdd", "run", "os", "osb", "vbn", "vbp", "vz", "vgn", "vgi", "vgb")
LINES   = COLUMNS[4:]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def value_at(t, v, when):
    return float(np.interp(when, t, v))


def line_settle(t, v, t_edge, t_final):
    """Time from t_edge until v stays within TOLERANCE of its value at t_final."""
    final = value_at(t, v, t_final)
    drift = abs(final - value_at(t, v, t_final - DRIFT_SPAN))
    if drift > DRIFT_SHARE * TOLERANCE * abs(final):
        raise sim.BenchError(f"line still moves {drift * 1e3:.2f} mV in the last "
                             f"{DRIFT_SPAN * 1e9:.0f} ns before {t_final * 1e9:.0f} ns")
    inside = t <= t_final
    times = np.append(t[inside], t_final)
    values = np.append(v[inside], final)
    return measure.settle_time(times, values, t_edge, TOLERANCE)


def rising_edge(t, v, level, t_from):
    """Time of the first rise through level after t_from."""
    return measure.falling_edge(t, -v, -level, t_from)


def transition(t, v, low, high, t_from, rising):
    """Time between the low and high crossings of the first edge after t_from."""
    if rising:
        start = rising_edge(t, v, low, t_from)
        return rising_edge(t, v, high, start) - start
    start = measure.falling_edge(t, v, high, t_from)
    return measure.falling_edge(t, v, low, start) - start


class Hold:
    """Hold timing after one enable edge: run sets, then os falls and osb rises."""

    def __init__(self, t, run, os, osb, vdd, t_edge):
        half = vdd / 2
        self.edge_time = t_edge
        self.run = rising_edge(t, run, half, t_edge)
        self.release = measure.falling_edge(t, os, half, t_edge)
        if self.release < self.run:
            raise sim.BenchError("os fell before run was set")
        self.width = self.release - self.run
        self.delay = self.release - t_edge
        osb_rise = rising_edge(t, osb, half, t_edge)
        self.skew = osb_rise - self.release
        window = self.release - 2e-9
        self.transition = max(transition(t, os, 0.1 * vdd, 0.9 * vdd, window, rising=False),
                        transition(t, osb, 0.1 * vdd, 0.9 * vdd, window, rising=True))


def check_high(t, v, level, start, stop, name):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise sim.BenchError(f"no samples of {name} between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    lowest = float(np.min(v[inside]))
    if lowest < level:
        raise sim.BenchError(f"{name} falls to {lowest:.3f} V between {start * 1e9:.0f} and "
                             f"{stop * 1e9:.0f} ns, while en is low")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def post():
    table = measure.load_table(sim.run_dir() / "startup.dat", len(COLUMNS) + 1)
    t = table[0]
    if t[-1] < T_STOP * (1 - 1e-6):
        raise sim.BenchError(f"record ends at {t[-1] * 1e9:.1f} ns, before {T_STOP * 1e9:.0f} ns")
    wave = dict(zip(COLUMNS, table[1:]))
    vdd = float(np.mean(wave["vdd"]))

    check_high(t, wave["os"], 0.9 * vdd, T_ENABLE / 2, T_ENABLE, "os")
    check_high(t, wave["os"], 0.9 * vdd, T_DISABLE + OS_DELAY, T_REENABLE, "os")

    settle = 0.0
    for name in LINES:
        first = line_settle(t, wave[name], T_ENABLE, T_DISABLE - FINAL_MARGIN)
        second = line_settle(t, wave[name], T_REENABLE, T_STOP - FINAL_MARGIN)
        sim.note(f"{name} settles to {value_at(t, wave[name], T_DISABLE - FINAL_MARGIN):.4f} V in "
                 f"{first * 1e9:.1f} ns, and in {second * 1e9:.1f} ns after 150 ns off")
        settle = max(settle, first, second)

    holds = [Hold(t, wave["run"], wave["os"], wave["osb"], vdd, edge) for edge in (T_ENABLE, T_REENABLE)]
    for label, hold in zip(("first enable", "after 150 ns off"), holds):
        sim.note(f"{label}: run set at {(hold.run - hold.edge_time) * 1e9:.1f} ns, hold "
                 f"{hold.width * 1e9:.1f} ns, released {hold.delay * 1e9:.1f} ns after the edge")

    sim.figure("settle_ns", settle * 1e9)
    sim.figure("hold_ns", holds[0].width * 1e9)
    sim.figure("hold_short_ns", holds[1].width * 1e9)
    sim.figure("release_ns", max(hold.delay for hold in holds) * 1e9)
    sim.figure("os_edge_ns", max(hold.transition for hold in holds) * 1e9)
    sim.figure("os_skew_ns", max((hold.skew for hold in holds), key=abs) * 1e9)


if __name__ == "__main__":
    sim.main(post)
