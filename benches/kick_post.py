# ==============================================================================
# kick_post.py    Kick decay ratios and M2 bias from the kick deck
# ==============================================================================

import numpy as np

import sim
from model import measure

# Deck timing and the tank nodes' DC window
T_KICK         = 10e-9
T_SUPPLY       = 10e-9
TANK_LOW_V     = 0.15
TANK_HIGH_V    = 0.60
COLUMNS        = ("time", "outp", "outn", "x1p", "x1n", "x2p", "x2n", "y1", "y2")
TANKS          = ("x1p", "x1n", "x2p", "x2n")


def tank_problems(wave, when):
    problems = []
    for node in TANKS:
        level = float(np.interp(when, wave["time"], wave[node]))
        if not TANK_LOW_V <= level <= TANK_HIGH_V:
            problems.append(f"{node} at {level:.3f} V before the kick at {when * 1e9:.0f} ns, "
                            f"outside {TANK_LOW_V} to {TANK_HIGH_V} V")
    return problems


def judge(code, wave):
    t = wave["time"]
    problems = tank_problems(wave, T_KICK) + tank_problems(wave, T_SUPPLY)

    kicks = (("differential", wave["outp"] - wave["outn"], T_KICK, False),
             ("supply", 0.25 * (wave["x1p"] + wave["x1n"] + wave["x2p"] + wave["x2n"]), T_SUPPLY, True))
    for kind, signal, when, step in kicks:
        try:
            ratio = measure.kick_ratio(t, signal, when, sim.PERIOD, step=step)
        except measure.MeasureError as problem:
            problems.append(f"{kind} kick: {problem}")
            continue
        sim.note(f"code {code:02d} {kind} kick decay ratio {ratio:.4f}")
        sim.figure("decay_ratio", ratio)

    for section, y_node, x_node in (("res1", "y1", "x1p"), ("res2", "y2", "x2p")):
        gate_source = np.interp(T_KICK, t, wave[y_node] - wave[x_node])
        sim.figure(f"m2_vgs_{section}_mv", float(gate_source) * 1e3)
    return [f"code {code:02d} {problem}" for problem in problems]


def post():
    problems = []
    for code in sim.CODES:
        table = measure.load_table(sim.run_dir() / f"kick_code{code}.dat", len(COLUMNS))
        problems += judge(code, dict(zip(COLUMNS, table)))
    for problem in problems:
        sim.note(f"problem: {problem}")
    if problems:
        raise sim.BenchError(f"{len(problems)} problems, the first: {problems[0]}")


if __name__ == "__main__":
    sim.main(post)
