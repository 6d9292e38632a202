# ==============================================================================
# section.py    Active inductor and resonator section
# ==============================================================================

import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy import optimize


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Block figures of one section, half-circuit at the tank node X
# ------------------------------------------------------------------------------
# Conductances in S, capacitances in F. gm2 holds M2 and its two loop copies,
# whose gates sit on Y and sources on X, so they act as one wider M2.

@dataclass(frozen=True)
class Section:
    gm1:        float   # M1
    gm2:        float   # M2 and its loop copies
    gmb2:       float
    g_y:        float   # 1/R_L + gds1 + the PMOS source's gds
    g_x:        float   # every conductance on X but G_neg and R0, M2 included
    g_neg:      float   # cross-coupled pair, after its gate coupling
    c_x:        float   # X to ground, Y, Z and the ladder held
    c_y:        float   # Y to ground, X and Z held
    c_z:        float   # Z to ground, Y held, Cc left out
    c_xy:       float   # M2's gate into X's current
    c_yx:       float   # X into Y's current (M2's gate-source)
    c_yz:       float   # Z into Y's current (M1's gate-drain)
    c_zy:       float   # Y into Z's current
    r0:         float   # ladder's fixed segment from X to n0
    ladder:     tuple   # reduced ladder from n0 to r: y11, y12, y21, y22 at f_ladder
    ladder_low: tuple   # the same at 1 MHz
    f_ladder:   float
    c_c:        float   # coupling cap Cc from r to Z
    i_m2:       float   # M2's drain current, A

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if not all(np.all(np.isfinite(part)) for part in values):
                raise ModelError(f"section term {item.name} is not finite")
        for name in ("gm1", "gm2", "g_y", "c_x", "c_y", "c_z", "r0", "c_c", "i_m2", "f_ladder"):
            if not getattr(self, name) > 0.0:
                raise ModelError(f"section term {name} must be positive")
        if len(self.ladder) != 4 or len(self.ladder_low) != 4:
            raise ModelError("the ladder needs four y-parameters at each frequency")
        return self


def scaled(section, factors):
    """A copy with terms multiplied by factors; 'rf' scales R0 and the ladder's resistance."""
    changed = {name: getattr(section, name) * factor for name, factor in factors.items() if name != "rf"}
    if "rf" in factors:
        rf = factors["rf"]
        changed["r0"] = section.r0 * rf
        changed["ladder"] = tuple(value / rf for value in section.ladder)
        changed["ladder_low"] = tuple(value / rf for value in section.ladder_low)
    return replace(section, **changed)


# ------------------------------------------------------------------------------
# Feedback resistor network
# ------------------------------------------------------------------------------

def rf_total(section):
    """Rf from X to the Cc end at 1 MHz: R0 and the ladder in series."""
    y11, y12, y21, y22 = section.ladder_low
    return section.r0 + (-1.0 / y12).real


def ladder_capacitance(section):
    """Capacitance to ground of the ladder's nodes at 1 MHz."""
    y11, y12, y21, y22 = section.ladder_low
    return (y11 + y12 + y21 + y22).imag / (2.0 * math.pi * 1e6)


def ladder_y(section, w):
    """Reduced ladder y-parameters at w.

    Each is G + jwC with G and C linear in w^2 between 1 MHz and f_ladder,
    which follows the distributed line's first terms.
    """
    w_low, w_high = 2.0 * math.pi * 1e6, 2.0 * math.pi * section.f_ladder
    w = np.asarray(w, dtype=float)
    terms = []
    for low, high in zip(section.ladder_low, section.ladder):
        g_low, c_low = low.real, low.imag / w_low
        g_high, c_high = high.real, high.imag / w_high
        t = (w * w - w_low * w_low) / (w_high * w_high - w_low * w_low)
        terms.append(g_low + t * (g_high - g_low) + 1j * w * (c_low + t * (c_high - c_low)))
    return terms


def _cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)


def rf_chain(section, w):
    """ABCD matrix of X to Z: R0, the ladder, Cc."""
    s = 1j * np.asarray(w, dtype=float)
    y11, y12, y21, y22 = ladder_y(section, w)
    ladder = (-y22 / y21, -1.0 / y21, -(y11 * y22 - y12 * y21) / y21, -y11 / y21)
    series_r0 = (1.0, section.r0, 0.0, 1.0)
    series_cc = (1.0, 1.0 / (s * section.c_c), 0.0, 1.0)
    return _cascade(_cascade(series_r0, ladder), series_cc)


# ------------------------------------------------------------------------------
# Node equations of X, Y and Z
# ------------------------------------------------------------------------------

def node_admittance(section, w):
    """Admittance matrix of X, Y and Z, the Rf network taken as a two-port from X to Z."""
    s = 1j * np.asarray(w, dtype=float)
    a, b, c, d = rf_chain(section, w)
    admittance = np.zeros(np.shape(s) + (3, 3), dtype=complex)
    admittance[..., 0, 0] = section.g_x - section.g_neg + s * section.c_x + d / b
    admittance[..., 0, 1] = -(section.gm2 + s * section.c_xy)
    admittance[..., 0, 2] = (b * c - a * d) / b
    admittance[..., 1, 0] = -s * section.c_yx
    admittance[..., 1, 1] = section.g_y + s * section.c_y
    admittance[..., 1, 2] = section.gm1 - s * section.c_yz
    admittance[..., 2, 0] = -1.0 / b
    admittance[..., 2, 1] = -s * section.c_zy
    admittance[..., 2, 2] = s * section.c_z + a / b
    return admittance


def node_impedance(section, w):
    return np.linalg.inv(node_admittance(section, w))


def tank_admittance(section, w):
    """Current into X per volt at X, with Y and Z left free."""
    return 1.0 / node_impedance(section, w)[..., 0, 0]


def noise_transfer(section, w):
    """X's voltage per unit current into X, Y and Z (columns 0, 1, 2)."""
    return node_impedance(section, w)[..., 0, :]


def resonance(section, f_guess):
    """Frequency near f_guess where the tank's susceptance at X crosses zero."""
    def susceptance(freq):
        return float(tank_admittance(section, 2.0 * math.pi * freq).imag)

    grid = f_guess * np.geomspace(0.5, 2.0, 81)
    values = np.array([susceptance(freq) for freq in grid])
    crossings = np.nonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))[0]
    if len(crossings) == 0:
        raise ModelError(f"the section does not resonate within a factor of 2 of {f_guess / 1e6:.1f} MHz")
    k = crossings[np.argmin(np.abs(np.log(grid[crossings] / f_guess)))]
    return optimize.brentq(susceptance, grid[k], grid[k + 1], xtol=1e-3)


# ------------------------------------------------------------------------------
# Terms of the architecture's section 2
# ------------------------------------------------------------------------------
# The loss G_L is what the inductor branch (M2 driven from Y, and the Rf
# network) adds to X's conductance at the section's own resonance, from the
# node equations above. F_Rf is defined from that loss as
# G_L = gm2 s^2 / (A1 F_Rf (1 + u)), so that Q0 = s / (eta + s^2 / (A1 F_Rf
# (1 + u))) holds exactly. Note that the lumped forms of L, w0 and R_s, with
# F_Rf = G_Y / (G_Y - w^2 Rf C_Z C_Y), give the same loss without the factor
# (1 + u), so the two readings of F_Rf differ by it.
#
# Q0 / (1 - r) takes the inductor as an ideal L, whose susceptance falls with
# frequency as fast as C_X's rises. The active inductor's changes faster, so
# the section's own Q at X, from the slope of its susceptance, is k Q0 / (1 - r).

def u_factor(rf, g_y, c_z, c_y):
    """u = Rf G_Y C_Z / C_Y"""
    return rf * g_y * c_z / c_y


def tank_q(s, eta, a1, f_rf, u):
    """Q0 = s / (eta + s^2 / (A1 F_Rf (1 + u)))"""
    return s / (eta + s * s / (a1 * f_rf * (1.0 + u)))


def tank_q_bound(eta, a1, f_rf, u):
    """Largest Q0 over s: (1/2) sqrt(A1 F_Rf (1 + u) / eta)"""
    return 0.5 * math.sqrt(a1 * f_rf * (1.0 + u) / eta)


def negative_ratio(g_neg, g_loss):
    """r = G_neg / G_loss, with G_loss = G_X + G_L"""
    return g_neg / g_loss


def loaded_q(q0, r):
    """Q = Q0 / (1 - r)"""
    return q0 / (1.0 - r)


def slope_factor(section, w, step=1e-4):
    """k = (dB/dw) / (2 C_X) of the tank's susceptance at X; 1 for an ideal L against C_X."""
    dw = w * step
    rise = tank_admittance(section, w + dw).imag - tank_admittance(section, w - dw).imag
    return float(rise / (2.0 * dw)) / (2.0 * section.c_x)


def class_a_limit(i_m2, w, c_x):
    """v_A = I_M2 / (w C_X), the tank swing at which M2 leaves class A"""
    return i_m2 / (w * c_x)


def terms(section, f_guess):
    """Every term of the section at its own resonance, by name."""
    f0 = resonance(section, f_guess)
    w = 2.0 * math.pi * f0
    g_total = float(tank_admittance(section, w).real)
    g_l = g_total - (section.g_x - section.g_neg)
    g_loss = section.g_x + g_l
    if g_l == 0.0 or g_loss == 0.0:
        raise ModelError("the inductor's loss cancels exactly")

    rf = rf_total(section)
    u = u_factor(rf, section.g_y, section.c_z, section.c_y)
    a1 = section.gm1 / section.g_y
    s = w * section.c_x / section.gm2
    eta = section.g_x / section.gm2
    f_rf = section.gm2 * s * s / (a1 * (1.0 + u) * g_l)
    q0 = tank_q(s, eta, a1, f_rf, u)
    r = negative_ratio(section.g_neg, g_loss)
    k = slope_factor(section, w)
    return {
        "f0":     f0,
        "L":      1.0 / (w * w * section.c_x),
        "Rf":     rf,
        "C_lad":  ladder_capacitance(section),
        "u":      u,
        "A1":     a1,
        "s":      s,
        "eta":    eta,
        "F_Rf":   f_rf,
        "G_X":    section.g_x,
        "G_L":    g_l,
        "G_neg":  section.g_neg,
        "Q0":     q0,
        "Q0_max": tank_q_bound(eta, a1, f_rf, u) if f_rf > 0.0 else math.nan,
        "r":      r,
        "Q":      loaded_q(q0, r),
        "k":      k,
        "Q_X":    k * loaded_q(q0, r),
        "v_A":    class_a_limit(section.i_m2, w, section.c_x),
    }
