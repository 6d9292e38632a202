# ==============================================================================
# startup_post.py    Bias line settling from the startup deck
# ==============================================================================

import sim
from model import measure

# Deck timing and tolerance
T_ENABLE  = 20e-9
T_STOP    = 1.02e-6
TOLERANCE = 0.01


def post():
    t, vbn, vbp = measure.load_table(sim.run_dir() / "startup.dat", 3)
    if t[-1] < T_STOP * (1 - 1e-6):
        raise sim.BenchError(f"record ends at {t[-1] * 1e9:.1f} ns, before {T_STOP * 1e9:.0f} ns")

    times = {}
    for name, line in (("vbn", vbn), ("vbp", vbp)):
        times[name] = measure.settle_time(t, line, T_ENABLE, TOLERANCE)
        sim.note(f"{name} settles to {line[-1]:.4f} V in {times[name] * 1e9:.1f} ns")
    sim.figure("settle_ns", max(times.values()) * 1e9)


if __name__ == "__main__":
    sim.main(post)
