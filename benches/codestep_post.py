# ==============================================================================
# codestep_post.py    Decay ratios after code steps and kicks
# ==============================================================================

import numpy as np

import kick_post
import sim
from model import measure

# ------------------------------------------------------------------------------
# Deck timing and runs
# ------------------------------------------------------------------------------
# Each run of codestep.sp enables the filter at its first code, moves the code
# to its second value at T_CODE and kicks the input at T_KICK. The last run
# holds its code and kicks 100 mV.

T_CODE       = 410e-9
T_KICK       = 415e-9
RUNS         = ((8, 0), (0, 8), (8, 15), (15, 8), (0, 15), (15, 0), (0, 0))
CODE_TOL     = 0.1
COLUMNS      = ("time", "outp", "outn", "x1p", "x1n", "x2p", "x2n", "code0", "code3")


def run_file(number):
    return f"codestep_run{number}.dat"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def code_problems(wave, first, second, vdd):
    """The code pins must sit at the first code before the step and at the second after it."""
    problems = []
    t = wave["time"]
    for pin, bit in (("code0", 0), ("code3", 3)):
        for when, code in ((T_CODE, first), (t[-1], second)):
            level = float(np.interp(when, t, wave[pin]))
            expected = vdd * ((code >> bit) & 1)
            if abs(level - expected) > CODE_TOL * vdd:
                problems.append(f"{pin} at {level:.3f} V at {when * 1e9:.0f} ns, code {code} needs {expected:.3f} V")
    return problems


def late_swing(t, v, period, late=(60, 64)):
    """Peak-to-peak of v over the late periods after the kick."""
    start, stop = T_KICK + late[0] * period, T_KICK + late[1] * period
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("no samples in the late window")
    return float(np.ptp(v[keep]))


def judge(number, wave, vdd):
    """Decay ratios of one run by name, and the problems that stopped a judgement."""
    first, second = RUNS[number]
    label = f"step {first} to {second}" if first != second else f"kick 100 mV at code {first}"
    t = wave["time"]
    problems = code_problems(wave, first, second, vdd) + kick_post.tank_problems(wave, T_CODE)

    output = wave["outp"] - wave["outn"]
    tanks = 0.25 * (wave["x1p"] + wave["x1n"] + wave["x2p"] + wave["x2n"])
    judged = [("kick", output, T_KICK, False)]
    if first != second:
        judged.append(("step", tanks, T_CODE, True))

    ratios = {}
    for kind, signal, when, step in judged:
        try:
            ratios[f"{label}, {kind}"] = measure.kick_ratio(t, signal, when, sim.PERIOD, step=step)
        except measure.MeasureError as problem:
            problems.append(f"{kind}: {problem}")

    # Size and frequency of what is left late, for the record
    x1 = wave["x1p"] - wave["x1n"]
    try:
        frequency = measure.ring_frequency(t, x1, T_KICK + 40 * sim.PERIOD, t[-1])
        sim.note(f"{label}: late X1 {late_swing(t, x1, sim.PERIOD) * 1e3:.3g} mV pp, "
                 f"output {late_swing(t, output, sim.PERIOD) * 1e3:.3g} mV pp, "
                 f"ringing near {frequency / 1e6:.0f} MHz")
    except measure.MeasureError as problem:
        sim.note(f"{label}: late X1 {late_swing(t, x1, sim.PERIOD) * 1e3:.3g} mV pp, no ringing ({problem})")
    return ratios, [f"{label}: {problem}" for problem in problems]


def worst(ratios):
    """Name and value of the largest ratio."""
    if not ratios:
        raise measure.MeasureError("no ratios")
    name = max(ratios, key=ratios.get)
    return name, ratios[name]


# ------------------------------------------------------------------------------
# Post
# ------------------------------------------------------------------------------

def post():
    vdd = float(sim.variable("SIGNOFF_VDD"))
    ratios = {}
    problems = []
    for number in range(len(RUNS)):
        table = measure.load_table(sim.run_dir() / run_file(number), len(COLUMNS))
        found, failed = judge(number, dict(zip(COLUMNS, table)), vdd)
        ratios.update(found)
        problems += failed

    for name, ratio in ratios.items():
        sim.note(f"{name} decay ratio {ratio:.4f}")
    for problem in problems:
        sim.note(f"problem: {problem}")
    if problems:
        raise sim.BenchError(f"{len(problems)} problems, the first: {problems[0]}")

    name, ratio = worst(ratios)
    sim.note(f"worst: {name}")
    sim.figure("worst_ratio", ratio)


if __name__ == "__main__":
    sim.main(post)
