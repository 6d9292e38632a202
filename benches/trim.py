# ==============================================================================
# trim.py    Code search, gain, rejection and noise at best code
# ==============================================================================

import bisect
import math

import numpy as np

import sim
from model import measure

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
# The search sweep has 2000 points a decade (0.115 % apart), and the parabola
# of measure.peak refines each centre well inside 0.1 %.

SEARCH_SWEEP     = "dec 2000 200meg 800meg"
REJECTION_HZ     = 915e6
NOISE_LISTED     = 5
RESISTOR_THERMAL = "_body thermal noise"

# Input-referred noise sweep around the band, for the datasheet
NOISE_SWEEP_POINTS = 41
NOISE_SWEEP_HZ     = (300e6, 500e6)
NOISE_SWEEP_FILE   = "trim_noise_sweep.dat"
NOISE_SWEEP_MATCH  = 0.02


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

class Search:
    def __init__(self, centres, q_values):
        self.centres = np.array(centres)
        self.q_values = np.array(q_values)
        self.steps = measure.steps_pct(self.centres)
        self.best = measure.best_code(self.centres, sim.TARGET_HZ)

    @property
    def best_centre(self):
        return float(self.centres[self.best])

    def report(self):
        for code in sim.CODES:
            line = f"code {code:02d} centre {self.centres[code] / 1e6:8.3f} MHz q {self.q_values[code]:5.2f}"
            if code > 0:
                line += f" step {self.steps[code - 1]:+6.2f} %"
            sim.note(line)
        sim.note(f"best code {self.best:02d} centre {self.best_centre / 1e6:.3f} MHz")
        if self.best in (sim.CODES[0], sim.CODES[-1]):
            sim.note(f"best code {self.best} is at the end of the range and leaves no spare code")


def gain_file(code):
    return f"search_code{code:02d}.dat"


def search_codes(setup):
    """AC sweep at every code, the centre and loaded Q of each, and the best code."""
    control = []
    for code in sim.CODES:
        control += [f"alterparam code = {code}", "reset", f"ac {SEARCH_SWEEP}",
                    "let gain = v(ifp,ifn)/v(inp,inn)",
                    f"wrdata {setup.path(gain_file(code))} gain"]
    text = sim.deck_text(setup, "Bolt-Pass trim search over all codes", {"enabled": 1}, control)
    sim.run_deck(setup, "search", text, [gain_file(code) for code in sim.CODES])

    centres = []
    q_values = []
    for code in sim.CODES:
        freq, real, imag = measure.load_table(setup.path(gain_file(code)), 3)
        gain = real + 1j * imag
        try:
            centres.append(measure.peak(freq, gain))
            q_values.append(measure.q_3db(freq, gain))
        except measure.MeasureError as problem:
            raise sim.BenchError(f"code {code}: {problem}") from None
    return Search(centres, q_values)


# ------------------------------------------------------------------------------
# AC at one code
# ------------------------------------------------------------------------------

def ac_gains(setup, name, code, freqs):
    """Complex gain from the input pins and from the source EMF at each frequency."""
    control = []
    outputs = []
    for i, freq in enumerate(freqs):
        outputs.append(f"{name}_{i}.dat")
        control += [f"ac lin 1 {freq:.9g} {freq:.9g}",
                    "let gain = v(ifp,ifn)/v(inp,inn)",
                    "let gain_emf = v(ifp,ifn)/v(emf)",
                    f"wrdata {setup.path(outputs[-1])} gain gain_emf"]
    params = {"code": code, "enabled": 1}
    sim.run_deck(setup, name, sim.deck_text(setup, f"Bolt-Pass AC at code {code}", params, control), outputs)

    gains = []
    for output in outputs:
        _, real, imag, real_emf, imag_emf = measure.load_table(setup.path(output), 5)
        gains.append((complex(real[0], imag[0]), complex(real_emf[0], imag_emf[0])))
    return gains


# ------------------------------------------------------------------------------
# Noise and M2 bias at the best code
# ------------------------------------------------------------------------------

def noise_and_bias(setup, code, freq):
    """Output noise density at freq by contributor, and M2's gate-source voltage per section."""
    # A single-point .noise makes no integrated plot, so the sweep's density
    # curves land in noise2. The sweep file's reader checks its frequencies.
    start, stop = NOISE_SWEEP_HZ
    control = ["op",
               "let vgs2_res1 = v($y1) - v($x1p)",
               "let vgs2_res2 = v($y2) - v($x2p)",
               f"print vgs2_res1 vgs2_res2 > {setup.path('trim_op.txt')}",
               f"noise v(ifp,ifn) vsig lin 1 {freq:.9g} {freq:.9g} 1",
               "setplot noise1",
               f"print all > {setup.path('trim_noise.txt')}",
               f"noise v(ifp,ifn) vsig lin {NOISE_SWEEP_POINTS} {start:.9g} {stop:.9g}",
               "setplot noise2",
               f"wrdata {setup.path(NOISE_SWEEP_FILE)} inoise_spectrum onoise_spectrum"]
    params = {"code": code, "enabled": 1}
    text = sim.deck_text(setup, f"Bolt-Pass noise at code {code}", params, control)
    log = sim.run_deck(setup, "noise", text, ["trim_op.txt", "trim_noise.txt", NOISE_SWEEP_FILE])

    sim.refuse_klu(log)

    bias = sim.load_prints(setup.path("trim_op.txt"))
    noise = sim.load_prints(setup.path("trim_noise.txt"))
    for name in ("frequency", "onoise_spectrum"):
        if name not in noise:
            raise sim.BenchError(f"noise run has no {name}")
    if not math.isclose(noise["frequency"], freq, rel_tol=1e-6):
        raise sim.BenchError(f"noise taken at {noise['frequency']:.6g} Hz, not at {freq:.6g} Hz")
    if "inoise_spectrum" not in noise:
        raise sim.BenchError("noise run has no inoise_spectrum")
    check_noise_sweep(load_noise_sweep(setup.path(NOISE_SWEEP_FILE)), freq, noise["inoise_spectrum"])
    return noise, bias["vgs2_res1"], bias["vgs2_res2"]


def load_noise_sweep(path):
    """Frequency and input-referred noise density of the sweep file.

    ngspice refers inoise_spectrum to vsig, the source EMF, as the noise_nv
    figure is.
    """
    freq, inoise, _ = measure.load_table(path, 3)
    start, stop = NOISE_SWEEP_HZ
    expected = np.linspace(start, stop, NOISE_SWEEP_POINTS)
    if len(freq) != NOISE_SWEEP_POINTS or not np.allclose(freq, expected, rtol=1e-6):
        raise sim.BenchError(f"{path}: not the {NOISE_SWEEP_POINTS}-point sweep from "
                             f"{start / 1e6:g} to {stop / 1e6:g} MHz")
    if not np.all(inoise > 0.0):
        raise sim.BenchError(f"{path}: zero or negative noise density")
    return freq, inoise


def check_noise_sweep(sweep, freq, density):
    """The sweep must read the single-point input-referred density at freq."""
    sweep_freq, sweep_density = sweep
    if not sweep_freq[0] <= freq <= sweep_freq[-1]:
        raise sim.BenchError(f"centre {freq / 1e6:.3f} MHz lies outside the noise sweep")
    value = float(np.interp(freq, sweep_freq, sweep_density))
    if not math.isclose(value, density, rel_tol=NOISE_SWEEP_MATCH):
        raise sim.BenchError(f"noise sweep reads {value * 1e9:.3f} nV/rtHz at {freq / 1e6:.3f} MHz, "
                             f"the single point {density * 1e9:.3f}")
    return value


def contributors(noise):
    """Each device's total output noise density, largest first."""
    names = sorted(name[len("onoise_"):] for name in noise
                   if name.startswith("onoise_") and name != "onoise_spectrum")

    # A device's total is the name that its own sources extend with "_"
    devices = {}
    for name in names:
        following = bisect.bisect_left(names, name + "_")
        if following < len(names) and names[following].startswith(name + "_"):
            devices[name] = noise["onoise_" + name]
    return sorted(devices.items(), key=lambda item: item[1], reverse=True)


def resistor_thermal(noise):
    """Root-sum-square output noise of the kit resistors' body thermal noise."""
    terms = [value for name, value in noise.items() if name.endswith(RESISTOR_THERMAL)]
    return len(terms), math.sqrt(sum(value * value for value in terms))


def report_noise(noise, gain_emf):
    total = noise["onoise_spectrum"]
    for rank, (device, density) in enumerate(contributors(noise)[:NOISE_LISTED], start=1):
        sim.note(f"noise source {rank} {device} {density / gain_emf * 1e9:.3f} nV/rtHz input-referred, "
                 f"{100.0 * (density / total) ** 2:.1f} % of output power")

    count, thermal = resistor_thermal(noise)
    if count == 0 or not thermal > 0.0:
        raise sim.BenchError("no thermal noise from rppd or rhigh in .noise")
    sim.note(f"rppd and rhigh thermal noise {thermal / gain_emf * 1e9:.3f} nV/rtHz input-referred "
             f"from {count} resistors")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench():
    setup = sim.Setup()

    # Code search
    search = search_codes(setup)
    search.report()
    best = search.best
    centre = search.best_centre

    # Gain, rejection and noise at the best code
    (gain_centre, gain_emf), (gain_reject, _) = ac_gains(setup, "trim_ac", best, [centre, REJECTION_HZ])
    noise, vgs2_res1, vgs2_res2 = noise_and_bias(setup, best, centre)
    report_noise(noise, abs(gain_emf))

    gain_db = 20.0 * math.log10(abs(gain_centre))
    untrimmed_pct = 100.0 * (search.centres[sim.NOMINAL] / sim.TARGET_HZ - 1.0)

    sim.figure("centre_error_pct", 100.0 * abs(centre / sim.TARGET_HZ - 1.0))
    sim.figure("untrimmed_error_pct", abs(untrimmed_pct))
    sim.figure("untrimmed_signed_pct", untrimmed_pct)
    sim.figure("best_code", best)
    sim.figure("code_margin", min(best - sim.CODES[0], sim.CODES[-1] - best))
    sim.figure("largest_step_pct", float(np.max(search.steps)))
    sim.figure("smallest_step_pct", float(np.min(search.steps)))
    sim.figure("gain_db", gain_db)
    sim.figure("rejection_db", gain_db - 20.0 * math.log10(abs(gain_reject)))
    sim.figure("noise_nv", noise["onoise_spectrum"] / abs(gain_emf) * 1e9)
    sim.figure("q_loaded", float(search.q_values[best]))
    sim.figure("q_min", float(np.min(search.q_values)))
    sim.figure("q_max", float(np.max(search.q_values)))
    sim.figure("m2_vgs_res1_mv", vgs2_res1 * 1e3)
    sim.figure("m2_vgs_res2_mv", vgs2_res2 * 1e3)


if __name__ == "__main__":
    sim.main(bench)
