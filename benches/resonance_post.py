# ==============================================================================
# resonance_post.py    Centre and Q of one section alone
# ==============================================================================

import numpy as np

import sim
from model import measure


def post():
    folder = sim.run_dir()
    freq, real, imag = measure.load_table(folder / "resonance.dat", 3)
    impedance = real + 1j * imag
    sim.figure("section_centre_mhz", measure.peak(freq, impedance) / 1e6)
    sim.figure("section_q", measure.q_3db(freq, impedance))
    sim.figure("section_peak_kohm", float(np.max(np.abs(impedance))) / 1e3)


if __name__ == "__main__":
    sim.main(post)
