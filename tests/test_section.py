# ==============================================================================
# test_section.py    Section and common-mode loop measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import cmloop_post  # noqa: E402
import section_post  # noqa: E402
import sim  # noqa: E402
from model import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq)
    return gain / ((1.0 + s / first) * (1.0 + s / second))


def test_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    ugf, phase_margin = cmloop_post.margin(freq, two_pole(freq, 1000.0, 1e4, 30e6))
    low, high = 1e3, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, 1000.0, 1e4, 30e6)) > 1.0 else (low, middle)
    exact = low
    expected_margin = 180.0 - math.degrees(math.atan(exact / 1e4) + math.atan(exact / 30e6))
    assert ugf == pytest.approx(exact, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(3, 10, 1401)
    _, wide = cmloop_post.margin(freq, two_pole(freq, 1000.0, 1e4, 100e6))
    _, narrow = cmloop_post.margin(freq, two_pole(freq, 1000.0, 1e4, 5e6))
    assert wide > 75.0
    assert narrow < 45.0


def test_positive_feedback_fails():
    freq = np.logspace(3, 10, 701)
    with pytest.raises(measure.MeasureError):
        cmloop_post.margin(freq, -two_pole(freq, 1000.0, 1e4, 30e6))


def test_loop_that_never_crosses_fails():
    freq = np.logspace(3, 6, 301)
    with pytest.raises(measure.MeasureError):
        cmloop_post.margin(freq, two_pole(freq, 1000.0, 1e4, 30e6))


def test_garbled_loop_gain_fails():
    freq = np.logspace(3, 10, 701)
    gain = two_pole(freq, 1000.0, 1e4, 30e6)
    gain[100] = np.nan
    with pytest.raises(measure.MeasureError):
        cmloop_post.margin(freq, gain)
    with pytest.raises(measure.MeasureError):
        cmloop_post.margin(freq[::-1], gain)


def test_missing_loop_gain_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "no_such_loop_gain.dat", 3)


# ------------------------------------------------------------------------------
# Enhancement factor
# ------------------------------------------------------------------------------

def parallel_tank(freq, resistance, centre=400e6, capacitance=1e-12):
    omega = 2 * np.pi * np.asarray(freq)
    inductance = 1.0 / ((2 * np.pi * centre) ** 2 * capacitance)
    admittance = 1.0 / resistance + 1j * omega * capacitance + 1.0 / (1j * omega * inductance)
    return 1.0 / admittance


def test_enhancement_of_known_tanks():
    freq = np.logspace(8, 9, 2001)
    closed = parallel_tank(freq, 3000.0)
    opened = parallel_tank(freq, 1000.0)
    assert section_post.enhancement(freq, closed, opened, 400e6) == pytest.approx(3.0, rel=1e-3)
    assert section_post.enhancement(freq, opened, closed, 400e6) == pytest.approx(1 / 3.0, rel=1e-3)


def test_enhancement_outside_the_sweep_fails():
    freq = np.logspace(8, 9, 201)
    with pytest.raises(measure.MeasureError):
        section_post.enhancement(freq, parallel_tank(freq, 3e3), parallel_tank(freq, 1e3), 2e9)


# ------------------------------------------------------------------------------
# Operating point terms
# ------------------------------------------------------------------------------

OP = {"m1_ids": 300e-6, "mp_ids": 180e-6, "v_hdr": 1.18, "v_y": 0.82, "m1_gds": 60e-6,
      "mp_gds": 20e-6, "unit": 20e-6, "m2p_ids": 44e-6, "m2n_ids": 40e-6}


def test_conductance_y_parts():
    parts = section_post.conductance_y(OP)
    assert parts["r_l"] == pytest.approx(120e-6 / 0.36)
    assert parts["total"] == pytest.approx(120e-6 / 0.36 + 80e-6)


def test_conductance_y_with_reversed_current_fails():
    with pytest.raises(sim.BenchError):
        section_post.conductance_y(dict(OP, mp_ids=320e-6))


def test_m2_error():
    assert section_post.m2_error_pct(OP) == pytest.approx(100.0 * (42e-6 / (section_post.M2_UNITS * 20e-6) - 1.0))
    with pytest.raises(sim.BenchError):
        section_post.m2_error_pct(dict(OP, unit=0.0))


def test_worst_error_in_either_order():
    assert section_post.worst([3.0, -7.5, 5.0]) == -7.5
    assert section_post.worst([5.0, -7.5, 3.0]) == -7.5
    assert section_post.worst([-2.0, 6.0]) == 6.0
    assert section_post.worst([6.0, -2.0]) == 6.0
    with pytest.raises(sim.BenchError):
        section_post.worst([])


# ------------------------------------------------------------------------------
# Codes of a run
# ------------------------------------------------------------------------------

def test_codes_of_a_full_run():
    assert section_post.codes_run(CASES / "section_op_every.txt") == list(range(16))


def test_codes_of_a_mismatch_run():
    assert section_post.codes_run(CASES / "section_op_single.txt") == [0]


@pytest.mark.parametrize("name", ["section_op_no_flag.txt", "section_op_bad_flag.txt",
                                  "no_such_op.txt"])
def test_codes_without_a_clear_flag_fail(name):
    with pytest.raises(sim.BenchError):
        section_post.codes_run(CASES / name)
