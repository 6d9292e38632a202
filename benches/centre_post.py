# ==============================================================================
# centre_post.py    Centre at code 8 and its temperature coefficient
# ==============================================================================

import sim
from model import measure

def tempco_ppm(centre_cold, centre_hot, centre_nominal, t_cold, t_hot):
    """Centre's temperature coefficient over the sweep, about the nominal centre."""
    if not centre_nominal > 0.0 or not t_hot > t_cold:
        raise sim.BenchError("temperature coefficient needs a positive centre and t_hot above t_cold")
    return 1e6 * (centre_hot - centre_cold) / (centre_nominal * (t_hot - t_cold))


def centre_of(name):
    freq, real, imag = measure.load_table(sim.run_dir() / name, 3)
    return measure.peak(freq, real + 1j * imag)


def post():
    temps = sim.load_prints(sim.run_dir() / "centre_temps.txt")
    t_cold, t_hot = temps["t_cold"], temps["t_hot"]
    nominal = centre_of("centre_ac.dat")
    cold = centre_of("centre_cold.dat")
    hot = centre_of("centre_hot.dat")
    sim.note(f"centre at {t_cold:.0f} C {cold / 1e6:.3f} MHz, at {t_hot:.0f} C {hot / 1e6:.3f} MHz")
    sim.figure("centre_mhz", nominal / 1e6, digits=7)
    sim.figure("tempco_ppm", tempco_ppm(cold, hot, nominal, t_cold, t_hot))


if __name__ == "__main__":
    sim.main(post)
