# ==============================================================================
# coverage.py    Trim coverage over mismatch draws
# ==============================================================================

from dataclasses import replace

import numpy as np

from model import filter as filter_model
from model import measure
from model import section as section_model
from model import spread
from model.section import ModelError

WINDOW = 0.25
POINTS = 201


def factors(spread_terms, generator, count):
    """Factors 1 + x for each term, one row a draw, x normal with the spread's covariance."""
    deviations = generator.multivariate_normal(np.zeros(len(spread.TERMS)), spread_terms.covariance(), size=count)
    if np.any(deviations <= -1.0):
        raise ModelError("a draw scaled a term to zero or below")
    return [dict(zip(spread.TERMS, 1.0 + row)) for row in deviations]


def centres(filters, nominal_centres):
    """Model centre at every code, each searched within WINDOW of the nominal model's."""
    found = []
    for filter_, nominal in zip(filters, nominal_centres):
        freq = np.geomspace(nominal * (1.0 - WINDOW), nominal * (1.0 + WINDOW), POINTS)
        found.append(measure.peak(freq, filter_.response(freq)))
    return np.array(found)


def run(filters, spread_terms, target_hz, count, seed):
    """Best code and its signed centre error in percent for each draw.

    filters holds the nominal model at each code. A draw is one chip: its
    factors hold at every code, and each section takes its own.
    """
    generator = np.random.default_rng(seed)
    first = factors(spread_terms, generator, count)
    second = factors(spread_terms, generator, count)
    nominal = [filter_model.centre(item, measure) for item in filters]

    best_codes, errors = [], []
    for first_factors, second_factors in zip(first, second):
        drawn = [replace(item, first=section_model.scaled(item.first, first_factors),
                         second=section_model.scaled(item.second, second_factors)) for item in filters]
        found = centres(drawn, nominal)
        best = measure.best_code(found, target_hz)
        best_codes.append(best)
        errors.append(100.0 * (found[best] / target_hz - 1.0))
    return np.array(best_codes), np.array(errors)


def covered(errors, limit_pct):
    """Fraction of draws whose best code lands within limit_pct of the target."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite centre errors to count")
    return float(np.mean(np.abs(errors) <= limit_pct))
