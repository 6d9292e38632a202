# ==============================================================================
# pd_post.py    Power-down supply current and its largest branches
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

import sim
from model import measure

# Last fifth of the deck's 1 us
WINDOW = (0.8e-6, 1.0e-6)

BIAS_BLOCKS = ("xcore", "xlines", "xhold")
SHOWN       = 8
SUPPLY      = ("time", "vdd", "vdd#branch")
DEVICE      = re.compile(r"@n\.xdut\.(.+)\.nsg13_lv_[np]mos\[ids\]")


# ------------------------------------------------------------------------------
# Branch table
# ------------------------------------------------------------------------------

def load_named(path):
    """Columns of a wrdata file with a header of vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise sim.BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise sim.BenchError(f"{path}: no header or too few rows")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise sim.BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise sim.BenchError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise sim.BenchError(f"{path}:{number}: NaN or infinite entry")
        rows.append(values)

    data = np.array(rows).T
    columns = {}
    for name, column in zip(names, data):
        columns.setdefault(name, column)
    return columns


def branch_currents(columns, window=WINDOW):
    """Mean magnitude of each device's drain current over window, by instance path."""
    if "time" not in columns:
        raise sim.BenchError("branch table has no time column")
    currents = {}
    for name, column in columns.items():
        if name in SUPPLY:
            continue
        match = DEVICE.fullmatch(name)
        if not match:
            raise sim.BenchError(f"branch table holds an unknown vector {name}")
        currents[match.group(1)] = abs(measure.mean_between(columns["time"], column, *window))
    if not currents:
        raise sim.BenchError("branch table holds no device")
    return currents


def ranked(currents):
    """Branches from the largest current down; equal currents in name order."""
    return sorted(currents.items(), key=lambda item: (-item[1], item[0]))


def bias_total(currents):
    """Supply current of the bias leaves alone."""
    return sum(current for name, current in currents.items() if name.split(".")[0] in BIAS_BLOCKS)


def block_totals(currents):
    totals = {}
    for name, current in currents.items():
        block = name.split(".")[0]
        totals[block] = totals.get(block, 0.0) + current
    return totals


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def post():
    folder = sim.run_dir()
    t, supply = measure.load_table(folder / "pd.dat", 2)
    idd = -measure.mean_between(t, supply, *WINDOW)
    currents = branch_currents(load_named(folder / "pd_branches.dat"))

    for name, current in ranked(currents)[:SHOWN]:
        sim.note(f"branch {name} {current * 1e6:.3f} uA")
    for block, current in ranked(block_totals(currents)):
        sim.note(f"block {block} {current * 1e6:.3f} uA")
    sim.note(f"unlisted {(idd - sum(currents.values())) * 1e6:.3f} uA")

    sim.figure("idd_ua", idd * 1e6)
    sim.figure("bias_idd_ua", bias_total(currents) * 1e6)


if __name__ == "__main__":
    sim.main(post)
