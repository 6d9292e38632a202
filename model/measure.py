# ==============================================================================
# measure.py    Resonance, envelope and kick measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)


class MeasureError(Exception):
    pass


class DeadStageError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(x, y, x_name="time"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{x_name} and values must be 1-D and of equal length")
    if len(x) < 3:
        raise MeasureError(f"only {len(x)} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite entries")
    if np.any(np.diff(x) < 0.0):
        raise MeasureError(f"{x_name} is not in order")
    return x, y


def _sweep(freq, gain):
    freq, gain = _series(freq, gain, "frequency")
    if np.any(freq <= 0.0) or np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequency must be positive and rising")
    magnitude = np.abs(gain).astype(float)
    if not np.any(magnitude > 0.0):
        raise MeasureError("no response anywhere in the sweep")
    return freq, magnitude


def _value_at(t, v, when):
    return float(np.interp(when, t, v))


def _window(t, v, start, stop):
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(([_value_at(t, v, start)], v[first:last], [_value_at(t, v, stop)]))
    return times, values


# ------------------------------------------------------------------------------
# Tables written by ngspice
# ------------------------------------------------------------------------------

def load_table(path, columns):
    """Columns of a wrdata file as arrays, one per column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite entry")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows).T


# ------------------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------------------

def _refined_peak(freq, magnitude):
    k = int(np.argmax(magnitude))
    if k == 0 or k == len(freq) - 1:
        raise MeasureError(f"largest gain at the end of the sweep ({freq[k]:.6g} Hz)")
    if np.any(magnitude[k - 1:k + 2] <= 0.0):
        raise MeasureError("zero gain beside the peak")

    # Parabola in dB over log-frequency through the three points around the peak
    x = np.log(freq[k - 1:k + 2])
    y = 20.0 * np.log10(magnitude[k - 1:k + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0.0:
        return float(freq[k]), float(y[1])
    vertex = -b / (2.0 * a)
    return float(math.exp(vertex)), float(c - b * b / (4.0 * a))


def peak(freq, gain):
    """Centre frequency: the largest |gain|, refined by a parabola."""
    freq, magnitude = _sweep(freq, gain)
    centre, _ = _refined_peak(freq, magnitude)
    return centre


def _crossing(freq, gain_db, level, inner, outer):
    return float(np.interp(level, [gain_db[outer], gain_db[inner]], [freq[outer], freq[inner]]))


def q_3db(freq, gain):
    """Loaded Q: refined centre over the -3 dB bandwidth."""
    freq, magnitude = _sweep(freq, gain)
    centre, peak_db = _refined_peak(freq, magnitude)
    level = peak_db - HALF_POWER_DB
    with np.errstate(divide="ignore"):
        gain_db = 20.0 * np.log10(magnitude)
    k = int(np.argmax(magnitude))

    below = np.nonzero(gain_db[:k] < level)[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB crossing below the centre")
    low = _crossing(freq, gain_db, level, below[-1] + 1, below[-1])

    above = np.nonzero(gain_db[k + 1:] < level)[0]
    if len(above) == 0:
        raise MeasureError("no -3 dB crossing above the centre")
    outer = k + 1 + above[0]
    high = _crossing(freq, gain_db, level, outer - 1, outer)

    return centre / (high - low)


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def _centres(centres):
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) == 0:
        raise MeasureError("no centres")
    if not np.all(np.isfinite(centres)) or np.any(centres <= 0.0):
        raise MeasureError("centres must be positive and finite")
    return centres


def best_code(centres, target_hz):
    """Code whose centre lies closest to the target; a tie goes to the lower code."""
    centres = _centres(centres)
    return int(np.argmin(np.abs(centres - target_hz)))


def steps_pct(centres):
    """Adjacent steps in code order, 100 (f[k+1]/f[k] - 1)."""
    centres = _centres(centres)
    if len(centres) < 2:
        raise MeasureError("a step needs two centres")
    return 100.0 * (centres[1:] / centres[:-1] - 1.0)


# ------------------------------------------------------------------------------
# Envelope and settling
# ------------------------------------------------------------------------------

def _periods(t, period):
    if not period > 0.0:
        raise MeasureError("period must be positive")
    count = int(math.floor((t[-1] - t[0]) / period + 1e-9))
    if count < 1:
        raise MeasureError("record shorter than one period")
    return t[0] + period * np.arange(count + 1)


def envelope(t, v, period):
    """Amplitude (max - min)/2 of each whole period, stamped at the period's end."""
    t, v = _series(t, v)
    bounds = _periods(t, period)
    amplitude = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        _, values = _window(t, v, start, stop)
        amplitude.append(0.5 * (values.max() - values.min()))
    return bounds[1:], np.array(amplitude)


def period_mean(t, v, period):
    """Time-weighted mean of each whole period, stamped at the period's end."""
    t, v = _series(t, v)
    bounds = _periods(t, period)
    means = [mean_between(t, v, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    return bounds[1:], np.array(means)


def mean_between(t, v, t_start, t_stop):
    """Time-weighted mean of v from t_start to t_stop."""
    t, v = _series(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s outside the record")
    times, values = _window(t, v, t_start, t_stop)
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def wake_time(t_env, env, t_edge, tol_db=1.0, final_periods=20, final=None):
    """Time from t_edge after which the envelope stays within tol_db of its final value.

    The final value is the mean of the last final_periods periods unless it is
    given, for example from a longer record that shows it settled.
    """
    t_env, env = _series(t_env, env)
    if final is None:
        if len(env) < final_periods:
            raise MeasureError(f"only {len(env)} periods, the final value needs {final_periods}")
        final = float(np.mean(env[-final_periods:]))
    if not final > 0.0:
        raise MeasureError("final envelope is zero")

    after = t_env > t_edge
    if not np.any(after):
        raise MeasureError("no envelope after the edge")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(env / final))
    outside = after & (error_db > tol_db)
    if outside[-1]:
        raise MeasureError("envelope outside the tolerance at the end of the record")
    if not np.any(outside):
        return 0.0
    return float(t_env[np.nonzero(outside)[0][-1]] - t_edge)


def settle_time(t, v, t_edge, tol_rel, final=None):
    """Time from t_edge after which |v - final| stays within tol_rel |final|.

    The final value is the last one unless it is given. Where v ends outside
    the band about a given final, it never settled and the record fails.
    """
    t, v = _series(t, v)
    if final is None:
        final = float(v[-1])
    elif abs(v[-1] - final) > tol_rel * abs(final):
        raise MeasureError(f"ends {v[-1] - final:+.4g} from its final value, outside the band")
    band = tol_rel * abs(final)
    if not band > 0.0:
        raise MeasureError("tolerance band is zero")
    if t[-1] <= t_edge:
        raise MeasureError("record ends before the edge")

    error = np.abs(v - final)
    outside = (t > t_edge) & (error > band)
    if not np.any(outside):
        return 0.0
    i = int(np.nonzero(outside)[0][-1])
    crossing = float(np.interp(band, [error[i + 1], error[i]], [t[i + 1], t[i]]))
    return max(crossing, t_edge) - t_edge


def drift_db(t_env, env, window, block):
    """Spread in dB of the envelope's means over blocks of block periods in the last window seconds."""
    t_env, env = _series(t_env, env)
    if block < 1:
        raise MeasureError("a block needs at least one period")
    inside = env[t_env > t_env[-1] - window]
    count = len(inside) // block
    if count < 2 or t_env[-1] - t_env[0] < window:
        raise MeasureError(f"record shorter than the window of {window:.4g} s in two blocks")
    means = inside[len(inside) - count * block:].reshape(count, block).mean(axis=1)
    if not np.all(means > 0.0):
        raise MeasureError("zero envelope in the window")
    return float(20.0 * np.log10(means.max() / means.min()))


def falling_edge(t, v, level, t_from):
    """Time of the first fall through level after t_from."""
    t, v = _series(t, v)
    high = v > level
    falls = np.nonzero(high[:-1] & ~high[1:] & (t[1:] > t_from))[0]
    if len(falls) == 0:
        raise MeasureError("no falling crossing")
    i = falls[0]
    return float(np.interp(level, [v[i + 1], v[i]], [t[i + 1], t[i]]))


def pulse_width(t, v, level, t_from):
    """Width of the first pulse above level that starts after t_from."""
    t, v = _series(t, v)
    high = v > level
    rises = np.nonzero((~high[:-1]) & high[1:] & (t[1:] > t_from))[0]
    if len(rises) == 0:
        raise MeasureError("no rising crossing")
    i = rises[0]
    falls = np.nonzero(high[i + 1:-1] & ~high[i + 2:])[0]
    if len(falls) == 0:
        raise MeasureError("pulse never falls")
    j = i + 1 + falls[0]
    t_rise = float(np.interp(level, [v[i], v[i + 1]], [t[i], t[i + 1]]))
    t_fall = float(np.interp(level, [v[j + 1], v[j]], [t[j + 1], t[j]]))
    return t_fall - t_rise


# ------------------------------------------------------------------------------
# Kick response
# ------------------------------------------------------------------------------

def _largest_deviation(t, v, v0, start, stop):
    _, values = _window(t, v, start, stop)
    return float(np.max(np.abs(values - v0)))


def kick_ratio(t, v, t_kick, period, early=(2, 6), late=(60, 64), floor=100e-6, step=False):
    """Largest deviation over the late periods after a kick, over that of the early ones.

    A step (step=True) leaves the signal at a new level for good, so its late
    deviation is taken about the mean of the late window instead of v0.
    """
    t, v = _series(t, v)
    if not t[0] < t_kick:
        raise MeasureError("record starts after the kick")
    if t[-1] < t_kick + late[1] * period:
        raise MeasureError(f"record ends before period {late[1]} after the kick")

    v0 = _value_at(t, v, t_kick)
    early_response = _largest_deviation(t, v, v0, t_kick + early[0] * period, t_kick + early[1] * period)
    late_start, late_stop = t_kick + late[0] * period, t_kick + late[1] * period
    late_level = float(np.mean(_window(t, v, late_start, late_stop)[1])) if step else v0
    late_response = _largest_deviation(t, v, late_level, late_start, late_stop)
    if early_response < floor:
        raise DeadStageError(f"early kick response {early_response * 1e6:.3g} uV, below {floor * 1e6:.3g} uV")
    return late_response / early_response


# ------------------------------------------------------------------------------
# Ringing
# ------------------------------------------------------------------------------

def ring_frequency(t, v, t_start, t_stop):
    """Frequency of v from its rising crossings of its own mean between t_start and t_stop."""
    t, v = _series(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s outside the record")
    keep = (t >= t_start) & (t <= t_stop)
    times, values = t[keep], v[keep] - mean_between(t, v, t_start, t_stop)
    if len(times) < 3:
        raise MeasureError("too few samples in the window")

    rises = np.nonzero((values[:-1] <= 0.0) & (values[1:] > 0.0))[0]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising crossings")
    stamps = [float(np.interp(0.0, values[i:i + 2], times[i:i + 2])) for i in rises]
    return (len(stamps) - 1) / (stamps[-1] - stamps[0])
