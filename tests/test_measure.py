# ==============================================================================
# test_measure.py    Known-answer tests of the measurement code
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.measure import DeadStageError, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_CENTRE = 403.5e6
PERIOD = 1.0 / F_CENTRE


def bandpass(freq, f0, q):
    return 1.0 / (1.0 + 1j * q * (freq / f0 - f0 / freq))


def full_sweep():
    return np.geomspace(200e6, 800e6, 1205)


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def test_load_table_columns():
    freq, real, imag = measure.load_table(CASES / "wrdata_gain.dat", 3)
    assert list(freq) == [2e8, 3e8, 4e8, 5e8]
    assert real[2] == 4.0
    assert imag[0] == -0.3


@pytest.mark.parametrize("name", ["wrdata_nan.dat", "wrdata_short_row.dat", "wrdata_text.dat",
                                  "wrdata_empty.dat", "no_such_file.dat"])
def test_load_table_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.load_table(CASES / name, 3)


def test_load_table_rejects_wrong_column_count():
    with pytest.raises(MeasureError):
        measure.load_table(CASES / "wrdata_gain.dat", 5)


# ------------------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------------------

def test_peak_dense_sweep():
    freq = full_sweep()
    assert measure.peak(freq, bandpass(freq, 401.7e6, 8.0)) == pytest.approx(401.7e6, rel=1e-4)


def test_peak_refines_coarse_sweep_to_a_tenth_of_a_percent():
    freq = np.geomspace(200e6, 800e6, 61)
    f0 = 407.9e6
    gain = bandpass(freq, f0, 10.0) ** 2
    raw = freq[np.argmax(np.abs(gain))]
    assert abs(raw / f0 - 1.0) > 0.002
    assert measure.peak(freq, gain) == pytest.approx(f0, rel=1e-3)


@pytest.mark.parametrize("f0", [190e6, 850e6])
def test_peak_at_end_of_sweep_fails(f0):
    freq = full_sweep()
    with pytest.raises(MeasureError):
        measure.peak(freq, bandpass(freq, f0, 8.0))


def test_peak_rejects_falling_frequency():
    freq = full_sweep()[::-1]
    with pytest.raises(MeasureError):
        measure.peak(freq, bandpass(freq, 400e6, 8.0))


def test_q_one_section():
    freq = full_sweep()
    assert measure.q_3db(freq, bandpass(freq, 396.0e6, 8.0)) == pytest.approx(8.0, rel=5e-3)


def test_q_two_sections():
    freq = full_sweep()
    gain = bandpass(freq, 410.0e6, 10.0) ** 2
    expected = 10.0 / math.sqrt(math.sqrt(2.0) - 1.0)
    assert measure.q_3db(freq, gain) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("start, stop", [(395e6, 800e6), (200e6, 412e6)])
def test_q_missing_crossing_fails(start, stop):
    freq = np.geomspace(start, stop, 801)
    with pytest.raises(MeasureError):
        measure.q_3db(freq, bandpass(freq, F_CENTRE, 10.0))


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("centres, expected", [
    ([403.0e6, 390.0e6, 420.0e6], 0),
    ([420.0e6, 390.0e6, 403.0e6], 2),
    ([390.0e6, 400.0e6, 410.0e6], 1),
])
def test_best_code(centres, expected):
    assert measure.best_code(centres, F_CENTRE) == expected


def test_best_code_tie_goes_low():
    assert measure.best_code([400.0e6, 407.0e6], F_CENTRE) == 0
    assert measure.best_code([380.0e6, 400.0e6, 407.0e6], F_CENTRE) == 1


def test_best_code_rejects_bad_centre():
    with pytest.raises(MeasureError):
        measure.best_code([400.0e6, float("nan")], F_CENTRE)
    with pytest.raises(MeasureError):
        measure.best_code([], F_CENTRE)


def test_steps_in_code_order():
    steps = measure.steps_pct([400.0e6, 412.8e6, 396.288e6])
    assert steps == pytest.approx([3.2, -4.0])


# ------------------------------------------------------------------------------
# Envelope and settling
# ------------------------------------------------------------------------------

def test_envelope_of_a_tone():
    t = np.arange(0.0, 100 * PERIOD, PERIOD / 97)
    stamps, amplitude = measure.envelope(t, 0.3 + 5e-3 * np.sin(2 * np.pi * t / PERIOD + 0.4), PERIOD)
    assert len(amplitude) == 99
    assert stamps[0] == pytest.approx(PERIOD)
    assert amplitude == pytest.approx(np.full(99, 5e-3), rel=2e-3)


def test_envelope_follows_a_step():
    t = np.arange(0.0, 40 * PERIOD, PERIOD / 50)
    amplitude = np.where(t < 20 * PERIOD, 1e-3, 4e-3)
    _, env = measure.envelope(t, amplitude * np.sin(2 * np.pi * t / PERIOD), PERIOD)
    assert env[5] == pytest.approx(1e-3, rel=2e-3)
    assert env[30] == pytest.approx(4e-3, rel=2e-3)


def rising_envelope(t_edge, tau, overshoot=False):
    stamps = np.arange(1, 1000) * PERIOD
    decay = np.exp(-np.clip(stamps - t_edge, 0.0, None) / tau)
    if overshoot:
        env = np.where(stamps > t_edge, 1.0 + 2.0 * decay, 1e-4)
    else:
        env = np.where(stamps > t_edge, 1.0 - decay, 1e-4)
    return stamps, 0.02 * env


@pytest.mark.parametrize("t_edge", [100e-9, 180e-9])
def test_wake_from_below(t_edge):
    tau = 50e-9
    expected = -tau * math.log(1.0 - 10 ** (-1.0 / 20.0))
    stamps, env = rising_envelope(t_edge, tau)
    wake = measure.wake_time(stamps, env, t_edge)
    assert expected - PERIOD <= wake <= expected + 1e-12


def test_wake_from_above():
    tau = 50e-9
    expected = -tau * math.log((10 ** (1.0 / 20.0) - 1.0) / 2.0)
    stamps, env = rising_envelope(100e-9, tau, overshoot=True)
    wake = measure.wake_time(stamps, env, 100e-9)
    assert expected - PERIOD <= wake <= expected + 1e-12


def test_wake_of_a_growing_envelope_fails():
    stamps = np.arange(1, 400) * PERIOD
    with pytest.raises(MeasureError):
        measure.wake_time(stamps, 1e-6 * np.exp(stamps / 10e-9), 10e-9)


def test_wake_of_a_dead_output_fails():
    stamps = np.arange(1, 400) * PERIOD
    with pytest.raises(MeasureError):
        measure.wake_time(stamps, np.zeros(len(stamps)), 10e-9)


def test_wake_against_a_given_final():
    tau = 50e-9
    stamps, env = rising_envelope(100e-9, tau)
    expected = -tau * math.log(1.0 - 1.1 * 10 ** (-1.0 / 20.0))
    wake = measure.wake_time(stamps, env, 100e-9, final=0.022)
    assert expected - PERIOD <= wake <= expected + 1e-12
    assert wake > measure.wake_time(stamps, env, 100e-9) + 10e-9


@pytest.mark.parametrize("final", [0.04, 0.01])
def test_wake_against_a_final_never_reached_fails(final):
    stamps, env = rising_envelope(100e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.wake_time(stamps, env, 100e-9, final=final)


def drifting_envelope(rate_db_per_us, stop=1.5e-6):
    stamps = np.arange(1, int(stop / PERIOD)) * PERIOD
    ripple = 1.0 + 0.01 * np.sin(2 * np.pi * stamps / (3 * PERIOD))
    return stamps, 0.02 * ripple * 10 ** (rate_db_per_us * stamps / 1e-6 / 20.0)


@pytest.mark.parametrize("rate, expected", [(-0.6, 0.3), (0.2, 0.1), (0.0, 0.0)])
def test_drift_over_the_last_window(rate, expected):
    stamps, env = drifting_envelope(rate)
    drift = measure.drift_db(stamps, env, 500e-9, 20)
    # the blocks' centres lie one block apart less than the window
    span = (len(env[stamps > stamps[-1] - 500e-9]) // 20 - 1) * 20 * PERIOD
    assert drift == pytest.approx(abs(rate) * span / 1e-6, abs=0.01)
    assert drift == pytest.approx(expected, abs=0.06)


def test_drift_sees_a_dip_and_recovery():
    stamps, env = drifting_envelope(0.0)
    env = env * np.where(np.abs(stamps - 1.25e-6) < 50e-9, 0.9, 1.0)
    assert measure.drift_db(stamps, env, 500e-9, 20) > 0.5
    assert measure.drift_db(stamps, env, 200e-9, 20) < 0.05


@pytest.mark.parametrize("window, block", [(2e-6, 20), (500e-9, 0), (60e-9, 20)])
def test_drift_bad_window_fails(window, block):
    stamps, env = drifting_envelope(0.0)
    with pytest.raises(MeasureError):
        measure.drift_db(stamps, env, window, block)


def test_drift_of_a_dead_output_fails():
    stamps, _ = drifting_envelope(0.0)
    with pytest.raises(MeasureError):
        measure.drift_db(stamps, np.zeros(len(stamps)), 500e-9, 20)


def exponential(t_edge, start, final, tau):
    t = np.arange(0.0, 600e-9, 0.05e-9)
    v = np.where(t > t_edge, final + (start - final) * np.exp(-(t - t_edge) / tau), start)
    return t, v


@pytest.mark.parametrize("start, expected", [(0.0, 20e-9 * math.log(100.0)),
                                             (1.0, 20e-9 * math.log(0.4 / 0.006))])
def test_settle_time(start, expected):
    t, v = exponential(50e-9, start, 0.6, 20e-9)
    assert measure.settle_time(t, v, 50e-9, 0.01) == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_counts_from_the_edge():
    t, v = exponential(80e-9, 0.0, 0.6, 20e-9)
    assert measure.settle_time(t, v, 50e-9, 0.01) == pytest.approx(30e-9 + 20e-9 * math.log(100.0), abs=0.1e-9)


def test_settle_time_of_zero_final_fails():
    t = np.arange(0.0, 300e-9, 0.05e-9)
    v = 0.6 * np.clip(1.0 - (t - 50e-9) / 100e-9, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 50e-9, 0.01)


def test_settle_time_to_a_given_final():
    t, v = exponential(50e-9, 0.0, 0.6, 20e-9)
    assert measure.settle_time(t, v, 50e-9, 0.01, final=0.6) == pytest.approx(20e-9 * math.log(100.0), abs=0.1e-9)
    assert measure.settle_time(t, v, 50e-9, 0.01, final=0.602) == pytest.approx(
        20e-9 * math.log(0.6 / 0.00402), abs=0.1e-9)


@pytest.mark.parametrize("final", [0.62, 0.58])
def test_settle_time_short_of_a_given_final_fails(final):
    t, v = exponential(50e-9, 0.0, 0.6, 20e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 50e-9, 0.01, final=final)


def trapezoid(t, rise, fall, edge=0.2e-9, high=1.2):
    return high * np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0.0, 1.0)


def test_pulse_width():
    t = np.arange(0.0, 300e-9, 0.05e-9)
    v = trapezoid(t, 5e-9, 15e-9) + trapezoid(t, 50e-9, 150e-9)
    assert measure.pulse_width(t, v, 0.6, 20e-9) == pytest.approx(100e-9, abs=0.01e-9)
    assert measure.pulse_width(t, v, 0.6, 0.0) == pytest.approx(10e-9, abs=0.01e-9)


def test_pulse_that_never_falls_fails():
    t = np.arange(0.0, 300e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        measure.pulse_width(t, trapezoid(t, 50e-9, 900e-9), 0.6, 0.0)


def test_falling_edge():
    t = np.arange(0.0, 300e-9, 0.05e-9)
    v = 1.2 - trapezoid(t, 20e-9, 120e-9)
    assert measure.falling_edge(t, 1.2 - v, 0.6, 0.0) == pytest.approx(120e-9, abs=0.05e-9)
    assert measure.falling_edge(t, v, 0.6, 0.0) == pytest.approx(20e-9, abs=0.05e-9)
    with pytest.raises(MeasureError):
        measure.falling_edge(t, v, 0.6, 200e-9)


def test_means():
    t = np.concatenate((np.linspace(0.0, 0.5, 11), np.linspace(0.5001, 1.0, 400)))
    v = np.where(t <= 0.5, 0.0, 2.0)
    assert measure.mean_between(t, v, 0.0, 1.0) == pytest.approx(1.0, abs=1e-3)
    assert measure.mean_between(t, v, 0.6, 0.9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.mean_between(t, v, 0.5, 1.5)

    t = np.arange(0.0, 30 * PERIOD, PERIOD / 64)
    _, means = measure.period_mean(t, 0.5 + 0.1 * np.sin(2 * np.pi * t / PERIOD), PERIOD)
    assert means == pytest.approx(np.full(len(means), 0.5), abs=1e-5)


# ------------------------------------------------------------------------------
# Kick response
# ------------------------------------------------------------------------------

def kicked(response, t_kick=37e-9, v0=0.45, stop_periods=70):
    t = np.arange(0.0, t_kick + stop_periods * PERIOD, PERIOD / 100)
    before = v0 - 0.05 * np.clip((t_kick - 5e-9 - t) / (t_kick - 5e-9), 0.0, 1.0)
    after = v0 + response(np.clip(t - t_kick, 0.0, None))
    return t, np.where(t < t_kick, before, after)


def two_sections(q, scale=1e-3):
    w0 = 2 * np.pi * F_CENTRE
    return lambda s: scale * (s / PERIOD) * np.exp(-w0 * s / (2 * q)) * np.sin(w0 * s)


@pytest.mark.parametrize("early, late", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_kick_ratio_windows(early, late):
    def response(s):
        return np.where(s < 30 * PERIOD, early, late) * np.sin(2 * np.pi * s / PERIOD)
    t, v = kicked(response)
    assert measure.kick_ratio(t, v, 37e-9, PERIOD) == pytest.approx(late / early, rel=1e-2)


def test_kick_two_sections_q25_decays():
    t, v = kicked(two_sections(25.0))
    envelope = lambda n: n * math.exp(-math.pi * n / 25.0)  # noqa: E731
    expected = envelope(60.25) / envelope(5.75)
    ratio = measure.kick_ratio(t, v, 37e-9, PERIOD)
    assert ratio < 0.5
    assert ratio == pytest.approx(expected, rel=0.05)


def test_kick_two_sections_q20_reads_small():
    t, v = kicked(two_sections(20.0))
    assert measure.kick_ratio(t, v, 37e-9, PERIOD) < 0.05


def test_kick_two_sections_growing_fails_the_limit():
    t, v = kicked(two_sections(-50.0))
    assert measure.kick_ratio(t, v, 37e-9, PERIOD) > 1.0


def test_kick_dead_stage_raises():
    t, v = kicked(two_sections(25.0, scale=20e-6))
    with pytest.raises(DeadStageError):
        measure.kick_ratio(t, v, 37e-9, PERIOD)
    assert issubclass(DeadStageError, MeasureError)


def test_kick_record_too_short_fails():
    t, v = kicked(two_sections(25.0), stop_periods=50)
    with pytest.raises(MeasureError):
        measure.kick_ratio(t, v, 37e-9, PERIOD)


def settling_step(q, shift):
    ringing = two_sections(q)
    return lambda s: shift * (1 - np.exp(-s / (5 * PERIOD))) + ringing(s)


def test_kick_step_judged_about_its_new_level():
    t, v = kicked(settling_step(25.0, 5e-3))
    assert measure.kick_ratio(t, v, 37e-9, PERIOD) > 0.5
    assert measure.kick_ratio(t, v, 37e-9, PERIOD, step=True) < 0.05


def test_kick_step_growing_still_fails():
    t, v = kicked(settling_step(-50.0, 5e-3))
    assert measure.kick_ratio(t, v, 37e-9, PERIOD, step=True) > 1.0


# ------------------------------------------------------------------------------
# Ringing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [307e6, 614e6])
def test_ring_frequency_of_a_tone(frequency):
    t = np.arange(0.0, 160e-9, 0.1e-9)
    v = 0.4 + 0.1 * np.sin(2 * np.pi * frequency * t + 1.0)
    assert measure.ring_frequency(t, v, 50e-9, 150e-9) == pytest.approx(frequency, rel=5e-3)


def test_ring_frequency_window_only():
    t = np.arange(0.0, 160e-9, 0.1e-9)
    v = np.where(t < 80e-9, np.sin(2 * np.pi * 200e6 * t), np.sin(2 * np.pi * 400e6 * t))
    assert measure.ring_frequency(t, v, 90e-9, 155e-9) == pytest.approx(400e6, rel=5e-3)
    assert measure.ring_frequency(t, v, 0.0, 75e-9) == pytest.approx(200e6, rel=5e-3)


@pytest.mark.parametrize("start, stop", [(100e-9, 200e-9), (-1e-9, 50e-9), (60e-9, 50e-9)])
def test_ring_frequency_bad_window_fails(start, stop):
    t = np.arange(0.0, 160e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.ring_frequency(t, np.sin(2 * np.pi * 307e6 * t), start, stop)


def test_ring_frequency_of_a_still_signal_fails():
    t = np.arange(0.0, 160e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.ring_frequency(t, 0.4 + 1e-3 * t / 160e-9, 50e-9, 150e-9)


def test_ring_frequency_garbled_input_fails():
    t = np.arange(0.0, 160e-9, 0.1e-9)
    v = np.sin(2 * np.pi * 307e6 * t)
    v[700] = np.nan
    with pytest.raises(MeasureError):
        measure.ring_frequency(t, v, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        measure.ring_frequency(t[::-1], v, 50e-9, 150e-9)
