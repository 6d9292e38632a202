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


# ------------------------------------------------------------------------------
# Ladder and X terms
# ------------------------------------------------------------------------------

def stamp(matrix, first, second, admittance):
    """A two-terminal branch between two nodes, or to ground where second is None."""
    matrix[first, first] += admittance
    if second is not None:
        matrix[second, second] += admittance
        matrix[first, second] -= admittance
        matrix[second, first] -= admittance


def section_nodes(freq, r0=300.0, rest=9000.0, c_n0=40e-15, c_r=60e-15, c_x=500e-15):
    """Node admittances of a lumped section: a gyrator M2 (y to x, one way),
    R0 and the rest of the ladder, Cc to Z and the ladder's shunt capacitance."""
    s = 2j * math.pi * freq
    x, y, z, n0, r = range(5)
    matrix = np.zeros((5, 5), dtype=complex)
    stamp(matrix, x, None, 1.3e-3 + s * c_x)
    stamp(matrix, x, y, s * 45e-15)
    stamp(matrix, y, None, 600e-6 + s * 6e-15)
    stamp(matrix, z, None, 10e-6 + s * 120e-15)
    stamp(matrix, x, n0, 1.0 / r0)
    stamp(matrix, n0, r, 1.0 / rest)
    stamp(matrix, n0, None, s * c_n0)
    stamp(matrix, r, None, s * c_r)
    stamp(matrix, r, z, s * 2e-12)
    matrix[x, y] -= 650e-6
    matrix[y, z] += 4.3e-3
    return matrix


@pytest.mark.parametrize("freq", [1e6, 403.5e6])
def test_ladder_and_x_terms_of_a_known_section(freq):
    responses = np.linalg.inv(section_nodes(freq))
    admittance = section_post.node_admittance(responses)
    resistance, capacitance = section_post.ladder_terms(admittance, freq)
    assert resistance == pytest.approx(9300.0, rel=1e-6)
    assert capacitance == pytest.approx(100e-15, rel=1e-6)
    assert section_post.x_capacitance(admittance, freq) == pytest.approx(545e-15, rel=1e-6)


def test_ladder_terms_follow_the_ladder():
    responses = np.linalg.inv(section_nodes(1e6, rest=2000.0, c_n0=10e-15, c_r=5e-15))
    resistance, capacitance = section_post.ladder_terms(section_post.node_admittance(responses), 1e6)
    assert resistance == pytest.approx(2300.0, rel=1e-6)
    assert capacitance == pytest.approx(15e-15, rel=1e-6)


def test_swapped_injection_sign_fails():
    responses = np.linalg.inv(section_nodes(1e6))
    responses[:, 3] *= -1.0
    with pytest.raises(measure.MeasureError):
        section_post.ladder_terms(section_post.node_admittance(responses), 1e6)


def test_short_or_garbled_responses_fail():
    responses = np.linalg.inv(section_nodes(1e6))
    with pytest.raises(measure.MeasureError):
        section_post.node_admittance(responses[:4, :4])
    responses[2, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        section_post.node_admittance(responses)
    with pytest.raises(measure.MeasureError):
        section_post.node_admittance(np.ones((5, 5)))


def write_terms(folder, freqs):
    """wrdata files of a lumped section, one a test current, as the bench writes them."""
    responses = [np.linalg.inv(section_nodes(freq)) for freq in freqs]
    for column, node in enumerate(section_post.TERM_NODES):
        lines = []
        for freq, voltages in zip(freqs, responses):
            fields = [freq]
            for value in voltages[:, column]:
                fields += [value.real, value.imag]
            lines.append(" ".join(f"{field:.12e}" for field in fields))
        (folder / f"section_terms3_{node}.dat").write_text("\n".join(lines) + "\n")


def test_terms_read_from_files(tmp_path):
    write_terms(tmp_path, [1e6, 403.5e6, 806e6])
    terms = section_post.load_terms(tmp_path, 3)
    resistance, capacitance = section_post.ladder_terms(terms[1e6], 1e6)
    assert resistance == pytest.approx(9300.0, rel=1e-6)
    assert capacitance == pytest.approx(100e-15, rel=1e-6)
    assert section_post.x_capacitance(terms[403.5e6], 403.5e6) == pytest.approx(545e-15, rel=1e-6)


def test_terms_without_the_rf_row_fail(tmp_path):
    write_terms(tmp_path, [1e6, 806e6])
    with pytest.raises(measure.MeasureError):
        section_post.load_terms(tmp_path, 3)


def test_missing_terms_file_fails(tmp_path):
    write_terms(tmp_path, [1e6, 403.5e6, 806e6])
    (tmp_path / "section_terms3_n0.dat").unlink()
    with pytest.raises(measure.MeasureError):
        section_post.load_terms(tmp_path, 3)
