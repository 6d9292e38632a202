# ==============================================================================
# power_post.py    Enabled power and bias current from the power deck
# ==============================================================================

import pd_post
import sim
from model import measure

# Last 200 ns of the deck, 800 ns after the enable edge
WINDOW = (0.82e-6, 1.02e-6)


def post():
    folder = sim.run_dir()
    t, current, supply = measure.load_table(folder / "power.dat", 3)
    power = -measure.mean_between(t, current * supply, *WINDOW)
    currents = pd_post.branch_currents(pd_post.load_named(folder / "power_branches.dat"), WINDOW)
    for block, block_current in pd_post.ranked(pd_post.block_totals(currents)):
        sim.note(f"block {block} {block_current * 1e6:.2f} uA")
    sim.figure("power_mw", power * 1e3)
    sim.figure("bias_ua", pd_post.bias_total(currents) * 1e6)


if __name__ == "__main__":
    sim.main(post)
