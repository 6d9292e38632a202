# ==============================================================================
# power_post.py    Enabled power from the power deck
# ==============================================================================

import sim
from model import measure

# Last 200 ns of the deck, 800 ns after the enable edge
WINDOW = (0.82e-6, 1.02e-6)


def post():
    t, current, supply = measure.load_table(sim.run_dir() / "power.dat", 3)
    power = -measure.mean_between(t, current * supply, *WINDOW)
    sim.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    sim.main(post)
