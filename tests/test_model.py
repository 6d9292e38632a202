# ==============================================================================
# test_model.py    Known-answer tests of the filter model
# ==============================================================================

import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sim  # noqa: E402
from model import coverage, filter as filter_model, measure, section, spread  # noqa: E402
from model.section import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# benches/model.py shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


# ------------------------------------------------------------------------------
# A gyrator of known centre and Q
# ------------------------------------------------------------------------------
# Z follows X through a small Rf and a large Cc, and Y's loss is negligible,
# so the section is a parallel tank: L = C_Y / (gm1 gm2) against C_X, loaded
# by G_X - G_neg.

GM1, GM2, C_X, C_Y = 1e-3, 0.4e-3, 400e-15, 150e-15
G_X, G_NEG = 500e-6, 400e-6


def resistor_y(ohms):
    return (1.0 / ohms + 0j, -1.0 / ohms + 0j, -1.0 / ohms + 0j, 1.0 / ohms + 0j)


def gyrator(rf=1.0, c_z=1e-21, g_y=1e-9, g_neg=G_NEG, c_c=1e-6, gm1=GM1):
    return section.Section(
        gm1=gm1, gm2=GM2, gmb2=0.0, g_y=g_y, g_x=G_X, g_neg=g_neg,
        c_x=C_X, c_y=C_Y, c_z=c_z, c_xy=0.0, c_yx=0.0, c_yz=0.0, c_zy=0.0,
        r0=rf / 2.0, ladder=resistor_y(rf / 2.0), ladder_low=resistor_y(rf / 2.0),
        f_ladder=403.5e6, c_c=c_c, i_m2=50e-6).check()


def tank_centre():
    return 1.0 / (2.0 * math.pi * math.sqrt(C_Y / (GM1 * GM2) * C_X))


def tank_q(g_neg=G_NEG):
    return 2.0 * math.pi * tank_centre() * C_X / (G_X - g_neg)


def flat(value):
    return filter_model.Transfer(np.array([100e6, 1e9]), np.array([value, value]))


def pole(freq, gain, f_pole):
    return gain / (1.0 + 1j * freq / f_pole)


def stages(buffer_pole=50e9):
    points = tuple((f, complex(pole(f, 0.8, buffer_pole))) for f in (403.5e6, 800e6))
    return filter_model.Stages(gm_input=5e-3, gm_couple=1e-3, front=flat(0.9), couple=flat(1.0),
                               buffer=points, source=flat(0.5))


def two_sections(first=None, second=None):
    return filter_model.Filter(first or gyrator(), second or gyrator(), stages())


def test_section_resonates_at_the_tank_centre():
    assert section.resonance(gyrator(), 350e6) == pytest.approx(tank_centre(), rel=1e-4)


def test_section_terms_give_the_tank_q():
    terms = section.terms(gyrator(), 350e6)
    assert terms["Q"] == pytest.approx(tank_q(), rel=1e-3)
    assert terms["k"] == pytest.approx(1.0, rel=1e-3)
    assert terms["Q_X"] == pytest.approx(tank_q(), rel=1e-3)
    assert terms["r"] == pytest.approx(G_NEG / G_X, rel=1e-3)
    assert terms["Q0"] == pytest.approx(2.0 * math.pi * tank_centre() * C_X / G_X, rel=1e-3)


def test_slope_q_matches_the_bandwidth_of_x():
    # With Rf the susceptance no longer follows an ideal L, and Q_X follows X's own -3 dB width
    item = gyrator(rf=3e3, c_z=120e-15, g_y=100e-6, g_neg=200e-6)
    terms = section.terms(item, 350e6)
    freq = np.geomspace(terms["f0"] / 1.5, terms["f0"] * 1.5, 20001)
    impedance = 1.0 / section.tank_admittance(item, 2.0 * math.pi * freq)
    assert terms["k"] > 1.05
    assert terms["Q_X"] == pytest.approx(measure.q_3db(freq, impedance), rel=0.05)


def test_q0_is_the_plans_expression_of_its_named_terms():
    terms = section.terms(gyrator(rf=2e3, c_z=100e-15, g_y=300e-6), 350e6)
    q0 = section.tank_q(terms["s"], terms["eta"], terms["A1"], terms["F_Rf"], terms["u"])
    assert q0 == pytest.approx(terms["Q0"], rel=1e-9)
    assert terms["Q"] == pytest.approx(terms["Q0"] / (1.0 - terms["r"]), rel=1e-9)
    assert terms["Q0"] <= terms["Q0_max"] * (1.0 + 1e-9)


def test_tank_bound_is_reached_at_its_own_s():
    # Q0 peaks at s = sqrt(eta A1 F_Rf (1 + u)), where it equals the bound
    eta, a1, f_rf, u = 1.5, 7.7, 1.2, 2.0
    s_best = math.sqrt(eta * a1 * f_rf * (1.0 + u))
    assert section.tank_q(s_best, eta, a1, f_rf, u) == pytest.approx(section.tank_q_bound(eta, a1, f_rf, u))
    assert section.tank_q(0.5 * s_best, eta, a1, f_rf, u) < section.tank_q_bound(eta, a1, f_rf, u)


def test_tank_admittance_of_a_gyrator_with_rf():
    rf, c_z, g_y = 3e3, 120e-15, 300e-6
    item = gyrator(rf=rf, c_z=c_z, g_y=g_y)
    for freq in (100e6, 403.5e6, 700e6):
        s = 2j * math.pi * freq
        expected = (G_X - G_NEG + s * C_X + s * c_z / (1.0 + s * rf * c_z)
                    + GM1 * GM2 / ((g_y + s * C_Y) * (1.0 + s * rf * c_z)))
        assert complex(section.tank_admittance(item, 2.0 * math.pi * freq)) == pytest.approx(expected, rel=1e-6)


def test_filter_centre_and_q_of_two_equal_tanks():
    # Two equal tanks in cascade narrow the -3 dB band by sqrt(sqrt(2) - 1)
    filter_ = two_sections()
    assert filter_model.centre(filter_, measure) == pytest.approx(tank_centre(), rel=1e-3)
    expected_q = tank_q() / math.sqrt(math.sqrt(2.0) - 1.0)
    assert filter_model.loaded_q(filter_, measure) == pytest.approx(expected_q, rel=0.02)


def test_filter_q_follows_g_neg():
    # r from 0.8 to 0.9 halves the tank's loss, which doubles its Q
    low = filter_model.loaded_q(two_sections(), measure)
    high = filter_model.loaded_q(two_sections(gyrator(g_neg=450e-6), gyrator(g_neg=450e-6)), measure)
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_filter_gain_at_centre():
    # At resonance each tank is 1 / (G_X - G_neg), and the pole of the buffer is far off
    filter_ = two_sections()
    expected = 0.9 * 5e-3 / (G_X - G_NEG) * 1.0 * 1e-3 / (G_X - G_NEG) * 0.8
    assert filter_model.gain_db(filter_, tank_centre()) == pytest.approx(20.0 * math.log10(expected), abs=0.02)


def test_scaled_rf_moves_the_centre_down():
    base = gyrator(rf=3e3, c_z=120e-15, g_y=300e-6)
    doubled = section.scaled(base, {"rf": 2.0})
    assert section.rf_total(doubled) == pytest.approx(2.0 * section.rf_total(base))
    assert section.resonance(doubled, 350e6) < section.resonance(base, 350e6)


# ------------------------------------------------------------------------------
# Stages and noise
# ------------------------------------------------------------------------------

def test_degenerated_gm():
    # a source load equal to the devices' own gm + gmb + gds halves the drain current
    assert filter_model.degenerated_gm(10e-3, 11e-3, 11e-3) == pytest.approx(5e-3)
    assert filter_model.degenerated_gm(10e-3, 11e-3, 33e-3) == pytest.approx(7.5e-3)


def test_one_pole_fit_recovers_the_pole():
    points = tuple((f, complex(pole(f, 0.8, 1.2e9))) for f in (403.5e6, 800e6))
    fitted = filter_model.one_pole(points)
    value = complex(fitted(2j * math.pi * 600e6))
    assert abs(value) == pytest.approx(abs(pole(600e6, 0.8, 1.2e9)), rel=1e-9)


@pytest.mark.parametrize("gains", [(0.5, 0.8), (0.8, 0.8), (0.8, 0.1)])
def test_one_pole_refuses_a_gain_that_does_not_fit(gains):
    with pytest.raises(ModelError):
        filter_model.one_pole(((403.5e6, gains[0]), (800e6, gains[1])))


def test_transfer_interpolates_between_points():
    transfer = filter_model.Transfer(np.array([100e6, 400e6]), np.array([1.0 + 0j, 3.0 + 2j]))
    assert complex(transfer(np.array([200e6]))[0]) == pytest.approx(2.0 + 1j)


@pytest.mark.parametrize("freq, values", [
    ([400e6, 100e6], [1.0, 2.0]),
    ([100e6, 400e6], [1.0, np.nan]),
    ([100e6], [1.0]),
    ([100e6, 400e6, 500e6], [1.0, 2.0]),
])
def test_transfer_refuses_garbled_points(freq, values):
    with pytest.raises(ModelError):
        filter_model.Transfer(np.array(freq), np.array(values))


def test_transfer_read_outside_its_sweep_fails():
    with pytest.raises(ModelError):
        flat(1.0)(np.array([2e9]))


class ConstantNoise:
    def noise_density(self, freq):
        return np.full(np.shape(freq), 10e-9)


def test_channel_noise_of_a_flat_density():
    # 10 nV/rtHz over 3 MHz
    assert filter_model.channel_noise(ConstantNoise(), 402e6, 405e6) == pytest.approx(10e-9 * math.sqrt(3e6))


def test_channel_noise_refuses_a_reversed_channel():
    with pytest.raises(ModelError):
        filter_model.channel_noise(ConstantNoise(), 405e6, 402e6)


def test_input_noise_of_a_lone_x_source():
    # A current at X1 alone is referred through the input pair and the source
    noise = filter_model.SectionNoise(x=1e-22, y=0.0, z=0.0, rf=0.0)
    quiet = filter_model.SectionNoise(x=0.0, y=0.0, z=0.0, rf=0.0)
    filter_ = replace(two_sections(), first_noise=noise, second_noise=quiet)
    expected = math.sqrt(2.0 * 1e-22) / (0.9 * 5e-3) / 0.5
    assert float(filter_.noise_density(np.array([tank_centre()]))[0]) == pytest.approx(expected, rel=1e-9)


def test_filter_without_noise_sources_fails():
    with pytest.raises(ModelError):
        two_sections().noise_density(np.array([400e6]))


# ------------------------------------------------------------------------------
# Worst values and coverage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.5, -2.5], [-2.5, 1.5]])
def test_worst_keeps_the_sign_of_the_largest(values):
    assert model_bench.worst(values) == -2.5


def test_worst_of_nothing_fails():
    with pytest.raises(sim.BenchError):
        model_bench.worst([])


@pytest.mark.parametrize("errors", [[0.5, -1.5, 2.5, -0.9], [-0.9, 2.5, -1.5, 0.5]])
def test_covered_in_either_order(errors):
    assert coverage.covered(errors, 2.0) == 0.75
    assert coverage.covered(errors, 1.0) == 0.5


@pytest.mark.parametrize("errors", [[], [1.0, np.nan]])
def test_covered_refuses_no_or_bad_errors(errors):
    with pytest.raises(ModelError):
        coverage.covered(errors, 2.0)


def codes_of_gyrators():
    """Three codes whose centres lie below, near and above 403.5 MHz."""
    return [two_sections(gyrator(gm1=gm1), gyrator(gm1=gm1)) for gm1 in (0.85e-3, 1e-3, 1.15e-3)]


def test_coverage_without_spread_keeps_the_nominal_best_code():
    filters = codes_of_gyrators()
    centres = [filter_model.centre(item, measure) for item in filters]
    nominal_best = measure.best_code(centres, 403.5e6)
    assert nominal_best == 1
    zero = spread.independent({name: 0.0 for name in spread.TERMS})
    best_codes, errors = coverage.run(filters, zero, 403.5e6, 5, seed=1)
    assert list(best_codes) == [nominal_best] * 5
    assert errors == pytest.approx([100.0 * (centres[nominal_best] / 403.5e6 - 1.0)] * 5, rel=1e-3)


def test_coverage_is_the_same_for_the_same_seed():
    filters = codes_of_gyrators()
    terms = spread.independent({name: 0.01 for name in spread.TERMS})
    first = coverage.run(filters, terms, 403.5e6, 4, seed=7)
    second = coverage.run(filters, terms, 403.5e6, 4, seed=7)
    assert list(first[0]) == list(second[0])
    assert list(first[1]) == list(second[1])


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def test_spread_file_reads():
    terms = spread.load(CASES / "spread_good.toml")
    assert terms.of("gm1") == 0.012
    assert terms.of("rf") == 0.004
    gm1, g_y = spread.TERMS.index("gm1"), spread.TERMS.index("g_y")
    assert terms.covariance()[gm1, g_y] == pytest.approx(0.9 * 0.012 * 0.008)


@pytest.mark.parametrize("name", ["spread_garbled.toml", "spread_missing_term.toml", "spread_few_samples.toml",
                                  "spread_negative.toml", "spread_asymmetric.toml", "spread_short_row.toml",
                                  "no_such_spread.toml"])
def test_spread_file_refused(name):
    with pytest.raises(ModelError):
        spread.load(CASES / name)


def sample_rows(count=10):
    """Rows where gm1 and G_Y rise together and gm2 falls as they rise."""
    rows = []
    for k in range(count):
        step = 0.01 if k % 2 else -0.01
        row = {name: 1.0 + (0.002 if k % 3 else -0.001) for name in spread.TERMS}
        row.update(gm1=1.0 + step, g_y=2.0 * (1.0 + step), gm2=1.0 - 0.5 * step)
        rows.append(row)
    return rows


def test_spread_of_samples():
    terms = spread.spread_of(sample_rows())
    gm1, gm2, g_y = (spread.TERMS.index(name) for name in ("gm1", "gm2", "g_y"))
    assert terms.of("gm1") == pytest.approx(0.01 * math.sqrt(10.0 / 9.0))
    assert terms.of("gm2") == pytest.approx(0.005 * math.sqrt(10.0 / 9.0))
    assert terms.correlation[gm1, g_y] == pytest.approx(1.0)
    assert terms.correlation[gm1, gm2] == pytest.approx(-1.0)


def test_spread_file_round_trip(tmp_path):
    terms = spread.spread_of(sample_rows())
    path = tmp_path / "spread.toml"
    path.write_text(spread.text(terms, 10))
    again = spread.load(path)
    assert again.sigma == pytest.approx(terms.sigma, abs=1e-5)
    assert again.correlation == pytest.approx(terms.correlation, abs=1e-4)


def test_correlated_draws_keep_their_correlation():
    terms = spread.spread_of(sample_rows())
    draws = coverage.factors(terms, np.random.default_rng(3), 2000)
    gm1 = np.array([draw["gm1"] for draw in draws])
    g_y = np.array([draw["g_y"] for draw in draws])
    assert np.allclose(gm1, g_y, atol=1e-6)
    assert np.std(gm1) == pytest.approx(terms.of("gm1"), rel=0.1)


def test_spread_of_too_few_samples_fails():
    with pytest.raises(ModelError):
        spread.spread_of(sample_rows(3))


def test_spread_of_a_still_term_fails():
    rows = sample_rows()
    for row in rows:
        row["rf"] = 1.0
    with pytest.raises(ModelError):
        spread.spread_of(rows)


def test_operating_point_without_a_device_fails():
    with pytest.raises(sim.BenchError):
        model_bench.load_op(CASES / "model_op_missing.txt")


@pytest.mark.parametrize("name", ["wrdata_gain.dat", "wrdata_text.dat", "wrdata_empty.dat"])
def test_sweep_with_other_columns_fails(name):
    with pytest.raises(measure.MeasureError):
        model_bench.load_ac(CASES / name)


def test_touchstone_holds_the_response(tmp_path):
    filter_ = two_sections()
    path = tmp_path / "model_code08.s2p"
    filter_model.touchstone(filter_, path, "test filter")
    network = skrf.Network(str(path))
    k = int(np.argmin(np.abs(network.f - 400e6)))
    assert complex(network.s[k, 1, 0]) == pytest.approx(complex(filter_.response(np.array([network.f[k]]))[0]))
    assert "test filter" in path.read_text()
