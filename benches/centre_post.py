# ==============================================================================
# centre_post.py    Centre frequency from the centre deck
# ==============================================================================

import sim
from model import measure


def post():
    freq, real, imag = measure.load_table(sim.run_dir() / "centre_ac.dat", 3)
    sim.figure("centre_mhz", measure.peak(freq, real + 1j * imag) / 1e6, digits=7)


if __name__ == "__main__":
    sim.main(post)
