# ==============================================================================
# spread.py    Mismatch spread of the section terms
# ==============================================================================

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model.section import ModelError  # noqa: E402

TERMS       = ("gm1", "gm2", "g_y", "g_neg", "c_x", "c_y", "c_z", "rf")
MIN_SAMPLES = 10
TOLERANCE   = 2e-4
COMMAND     = ("signoff sim signoff/boltpass.toml section --corner typical --samples 30 -j 2 "
               "--out build/sim-spread")
SAMPLES     = "spec/section/typical_every_code_0_sample_*"


# ------------------------------------------------------------------------------
# Spread of the terms
# ------------------------------------------------------------------------------
# sigma/mean of each term and the correlation of their relative deviations,
# both in the order of TERMS. The terms share bias lines and devices, so they
# move together (gm1 and G_Y almost exactly), and a draw keeps that.

@dataclass(frozen=True)
class Spread:
    sigma:       np.ndarray
    correlation: np.ndarray

    def __post_init__(self):
        sigma = np.asarray(self.sigma, dtype=float)
        correlation = np.asarray(self.correlation, dtype=float)
        count = len(TERMS)
        if sigma.shape != (count,) or correlation.shape != (count, count):
            raise ModelError(f"a spread needs {count} terms and a {count} by {count} correlation")
        if not (np.all(np.isfinite(sigma)) and np.all(np.isfinite(correlation))):
            raise ModelError("a spread holds a non-finite value")
        if np.any(sigma < 0.0) or np.any(sigma >= 0.5):
            raise ModelError("each sigma/mean must lie from 0 to 0.5")
        if np.any(np.abs(correlation - correlation.T) > TOLERANCE):
            raise ModelError("the correlation is not symmetric")
        if np.any(np.abs(np.diag(correlation) - 1.0) > TOLERANCE) or np.any(np.abs(correlation) > 1.0 + TOLERANCE):
            raise ModelError("the correlation needs a unit diagonal and entries within -1 to 1")
        if np.linalg.eigvalsh(0.5 * (correlation + correlation.T)).min() < -len(TERMS) * TOLERANCE:
            raise ModelError("the correlation is not positive semidefinite")
        object.__setattr__(self, "sigma", sigma)
        object.__setattr__(self, "correlation", correlation)

    def of(self, name):
        return float(self.sigma[TERMS.index(name)])

    def covariance(self):
        """Covariance of the relative deviations, nearest positive semidefinite one.

        The file holds the correlation rounded to four places, which can
        leave an eigenvalue of a near-singular matrix a little below zero.
        """
        values, vectors = np.linalg.eigh(0.5 * (self.correlation + self.correlation.T))
        correlation = (vectors * np.clip(values, 0.0, None)) @ vectors.T
        return correlation * np.outer(self.sigma, self.sigma)


def independent(sigma):
    """A spread of uncorrelated terms from a table of sigma/mean."""
    return Spread(np.array([sigma[name] for name in TERMS]), np.eye(len(TERMS)))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: {where} is not a finite number")
    return float(value)


def _table(path, data, key):
    table = data.get(key)
    if not isinstance(table, dict):
        raise ModelError(f"{path}: no [{key}] table")
    unknown = sorted(set(table) - set(TERMS))
    if unknown:
        raise ModelError(f"{path}: unknown terms {', '.join(unknown)} in [{key}]")
    missing = [name for name in TERMS if name not in table]
    if missing:
        raise ModelError(f"{path}: [{key}] has no {', '.join(missing)}")
    return table


def load(path):
    """The spread of a spread file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise ModelError(f"{path}: {problem}") from None
    samples = data.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < MIN_SAMPLES:
        raise ModelError(f"{path}: samples must be a whole number of at least {MIN_SAMPLES}")

    sigma = _table(path, data, "sigma_over_mean")
    rows = _table(path, data, "correlation")
    correlation = []
    for name in TERMS:
        row = rows[name]
        if not isinstance(row, list) or len(row) != len(TERMS):
            raise ModelError(f"{path}: correlation row {name} needs {len(TERMS)} numbers")
        correlation.append([_number(path, f"correlation of {name}", value) for value in row])
    values = [_number(path, f"term {name}", sigma[name]) for name in TERMS]
    try:
        return Spread(np.array(values), np.array(correlation))
    except ModelError as problem:
        raise ModelError(f"{path}: {problem}") from None


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def sample_terms(folder):
    """Terms of resonator 1 at code 0 from one sample of the section bench.

    Every term but G_neg comes from the node admittances, which hold half the
    differential voltages and so the differential mode that sets the centre.
    One side's devices spread further: M2's loop holds the mean of the two
    sides' currents, and alone M2's gm spreads about twice as far. G_neg
    takes the spread of the p side's pair gm, since the bench prints no
    differential figure for it.
    """
    import section_post
    import sim

    op = sim.load_prints(folder / "section_op0.txt")
    matrices = section_post.load_terms(folder, 0)
    f_low, f_high = section_post.TERM_FREQS
    high = matrices[f_high]
    w = 2.0 * math.pi * f_high
    x, y, z, n0, r = (section_post.TERM_NODES.index(name) for name in ("x", "y", "z", "n0", "r"))
    rf, _ = section_post.ladder_terms(matrices[f_low], f_low)
    return {
        "gm1":   high[y, z].real,
        "gm2":   -high[x, y].real,
        "g_y":   high[y, y].real,
        "g_neg": op["neg_gm"],
        "c_x":   section_post.x_capacitance(high, f_high),
        "c_y":   high[y, y].imag / w,
        "c_z":   (high[z, z] + high[z, r]).imag / w,
        "rf":    rf,
    }


def spread_of(rows):
    """Spread of the terms over the rows, with sample sigma."""
    if len(rows) < MIN_SAMPLES:
        raise ModelError(f"only {len(rows)} samples, at least {MIN_SAMPLES} needed")
    values = np.array([[row[name] for name in TERMS] for row in rows], dtype=float)
    means = values.mean(axis=0)
    if not np.all(means > 0.0):
        raise ModelError(f"term {TERMS[int(np.argmin(means))]} has a mean of {means.min():.4g}")
    deviations = values / means - 1.0
    sigma = deviations.std(axis=0, ddof=1)
    if not np.all(sigma > 0.0):
        raise ModelError(f"term {TERMS[int(np.argmin(sigma))]} does not move over the samples")
    return Spread(sigma, np.corrcoef(deviations.T))


def text(spread, count):
    width = max(len(name) for name in TERMS)
    lines = ["# Generated by model/spread.py from the mismatch samples of",
             f"#   {COMMAND}",
             "# Rerun that command and the generator to renew it; do not edit by hand.",
             "# Terms of resonator 1 at code 0: sigma/mean over the samples, and the",
             "# correlation of their relative deviations, in the order of [sigma_over_mean].",
             "",
             f"samples = {count}",
             "",
             "[sigma_over_mean]"]
    lines += [f"{name.ljust(width)} = {value:.5f}" for name, value in zip(TERMS, spread.sigma)]
    lines += ["", "[correlation]"]
    for name, row in zip(TERMS, spread.correlation):
        lines.append(f"{name.ljust(width)} = [{', '.join(f'{value:7.4f}' for value in row)}]")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: spread.py RUN_FOLDER OUTPUT.toml")
    run_folder, output = Path(arguments[0]), Path(arguments[1])
    folders = sorted(run_folder.glob(SAMPLES))
    rows = [sample_terms(folder) for folder in folders]
    output.write_text(text(spread_of(rows), len(rows)))
    print(f"{len(rows)} samples written to {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
