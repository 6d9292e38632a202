# ==============================================================================
# filter.py    Two sections with input, coupling and output stages
# ==============================================================================

import math
from dataclasses import dataclass

import control
import numpy as np
import skrf
from scipy import integrate

from model import section as section_model
from model.section import ModelError

# Code 0 at slow_cold sits near 258 MHz with a Q near 3.5, so the sweep
# starts at 150 MHz to keep its lower -3 dB edge inside for a Q down to 1.5.
BOLTZMANN  = 1.380649e-23
SWEEP_HZ   = (150e6, 800e6)
POINTS     = 2901
PORT_OHMS  = 100.0


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def degenerated_gm(gm, source_devices, source_load):
    """Drain current per volt of gate, drain held, for a pair side.

    source_devices is gm + gmb + gds of every device whose source is the
    pair's, and source_load the rest of the source node's conductance.
    """
    return gm * source_load / (source_devices + source_load)


def one_pole(points):
    """A0 / (1 + s / wp) through the magnitudes of two (frequency, gain) points."""
    (f_a, gain_a), (f_b, gain_b) = points
    ratio = (abs(gain_a) / abs(gain_b)) ** 2
    if not f_b > f_a or not ratio > 1.0:
        raise ModelError("the gain does not fall between its two points")
    if not f_b * f_b > ratio * f_a * f_a:
        raise ModelError("the gain falls faster than one pole")
    f_pole = math.sqrt((f_b * f_b - ratio * f_a * f_a) / (ratio - 1.0))
    gain_dc = abs(gain_a) * math.sqrt(1.0 + (f_a / f_pole) ** 2)
    w_pole = 2.0 * math.pi * f_pole
    return control.tf([gain_dc * w_pole], [1.0, w_pole])


@dataclass(frozen=True)
class Transfer:
    """A voltage ratio read from a sweep, interpolated on log frequency."""
    freq:   np.ndarray
    values: np.ndarray

    def __post_init__(self):
        freq, values = np.asarray(self.freq, dtype=float), np.asarray(self.values, dtype=complex)
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "values", values)
        if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
            raise ModelError("a transfer needs two or more points of equal count")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
            raise ModelError("a transfer holds a non-finite point")
        if np.any(freq <= 0.0) or np.any(np.diff(freq) <= 0.0):
            raise ModelError("a transfer's frequency must be positive and rising")

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.any(freq < self.freq[0] * (1.0 - 1e-9)) or np.any(freq > self.freq[-1] * (1.0 + 1e-9)):
            raise ModelError(f"a transfer read outside {self.freq[0]:.4g} to {self.freq[-1]:.4g} Hz")
        x, grid = np.log(freq), np.log(self.freq)
        return np.interp(x, grid, self.values.real) + 1j * np.interp(x, grid, self.values.imag)


@dataclass(frozen=True)
class Stages:
    gm_input:   float       # per side, drain current over the pair's differential gate voltage
    gm_couple:  float       # per side, drain current over its differential gate voltage
    front:      Transfer    # input pair's gates over the input pins, X1 held
    couple:     Transfer    # coupling pair's gates over X1, X2 held
    buffer:     tuple       # IF over X2, two (frequency, gain) points
    source:     Transfer    # input pins over the source EMF

    def buffer_gain(self, freq):
        return one_pole(self.buffer)(2j * math.pi * np.asarray(freq, dtype=float))


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------
# Current densities in A^2/Hz, one side, each side's sources independent.

def thermal(kelvin, conductance):
    return 4.0 * BOLTZMANN * kelvin * conductance


@dataclass(frozen=True)
class SectionNoise:
    x:   float      # at X: M2 and copies, sink, neg_gm pair and its sources, the driving stage
    y:   float      # at Y: M1, the PMOS source, R_L
    z:   float      # at Z: its rhigh bias
    rf:  float      # across Rf, from X into Z


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    first:        section_model.Section
    second:       section_model.Section
    stages:       Stages
    first_noise:  SectionNoise = None
    second_noise: SectionNoise = None

    def drives(self, freq):
        """Current per side into X1 and X2 per volt of differential input at the pins."""
        w = 2.0 * math.pi * np.asarray(freq, dtype=float)
        to_x1 = self.stages.front(freq) * self.stages.gm_input
        x1 = to_x1 / section_model.tank_admittance(self.first, w)
        to_x2 = x1 * self.stages.couple(freq) * self.stages.gm_couple
        return to_x1, to_x2

    def response(self, freq):
        """Differential IF voltage over differential input voltage at the pins."""
        w = 2.0 * math.pi * np.asarray(freq, dtype=float)
        _, to_x2 = self.drives(freq)
        x2 = to_x2 / section_model.tank_admittance(self.second, w)
        return x2 * self.stages.buffer_gain(freq)

    def noise_density(self, freq):
        """Input-referred differential noise in V/rtHz, referred to the source EMF."""
        if self.first_noise is None or self.second_noise is None:
            raise ModelError("the filter has no noise sources")
        w = 2.0 * math.pi * np.asarray(freq, dtype=float)
        total = np.zeros(np.shape(w))

        # Each node's current reaches X as the share T = Z[X, node] / Z[X, X]
        for section, noise, drive in zip((self.first, self.second), (self.first_noise, self.second_noise),
                                         self.drives(freq)):
            transfer = section_model.noise_transfer(section, w)
            share = transfer / transfer[..., :1]
            power = (noise.x + noise.y * np.abs(share[..., 1]) ** 2 + noise.z * np.abs(share[..., 2]) ** 2
                     + noise.rf * np.abs(share[..., 2] - 1.0) ** 2)
            total = total + 2.0 * power / np.abs(drive) ** 2
        return np.sqrt(total) / np.abs(self.stages.source(freq))


def sweep():
    return np.geomspace(*SWEEP_HZ, POINTS)


def centre(filter_, measure):
    freq = sweep()
    return measure.peak(freq, filter_.response(freq))


def loaded_q(filter_, measure):
    freq = sweep()
    return measure.q_3db(freq, filter_.response(freq))


def gain_db(filter_, freq):
    return 20.0 * math.log10(abs(complex(filter_.response(np.array([freq]))[0])))


def channel_noise(filter_, low, high, points=301):
    """RMS input-referred noise over the channel, V."""
    if not 0.0 < low < high:
        raise ModelError("the channel needs 0 < low < high")
    freq = np.linspace(low, high, points)
    return math.sqrt(integrate.simpson(filter_.noise_density(freq) ** 2, x=freq))


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------
# S21 carries the model's voltage gain from the input pins to the IF nodes.
# The model computes no port impedance, so S11, S12 and S22 are written as 0.

def touchstone(filter_, path, title, points=601):
    freq = np.linspace(*SWEEP_HZ, points)
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = filter_.response(freq)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=PORT_OHMS)
    network.comments = (f"{title}\nS21 is the model's voltage gain from the input pins to the IF nodes; "
                        "S11, S12 and S22 are not modelled and are written as 0")
    network.write_touchstone(str(path))
