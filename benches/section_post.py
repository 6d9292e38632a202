# ==============================================================================
# section_post.py    Centre and loaded Q of one section per code
# ==============================================================================

import sim
from model import measure


def post():
    q_values = []
    for code in sim.CODES:
        freq, real, imag = measure.load_table(sim.run_dir() / f"section_code{code}.dat", 3)
        gain = real + 1j * imag
        centre = measure.peak(freq, gain)
        q_value = measure.q_3db(freq, gain)
        sim.note(f"code {code:02d} section centre {centre / 1e6:8.3f} MHz q {q_value:6.2f}")
        q_values.append(q_value)
    sim.figure("q_min", min(q_values))
    sim.figure("q_max", max(q_values))


if __name__ == "__main__":
    sim.main(post)
