# ==============================================================================
# pd_post.py    Power-down supply current from the pd deck
# ==============================================================================

import sim
from model import measure

# Last fifth of the deck's 1 us
WINDOW = (0.8e-6, 1.0e-6)


def post():
    t, current = measure.load_table(sim.run_dir() / "pd.dat", 2)
    sim.figure("idd_ua", -measure.mean_between(t, current, *WINDOW) * 1e6)


if __name__ == "__main__":
    sim.main(post)
