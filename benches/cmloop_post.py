# ==============================================================================
# cmloop_post.py    Unity-gain frequency and phase margin of both loops
# ==============================================================================

import math

import numpy as np

import sim
from model import measure


def margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain T, negative feedback being T > 0 at DC."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or len(freq) != len(loop_gain) or len(freq) < 3:
        raise measure.MeasureError("frequency and loop gain must be 1-D and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise measure.MeasureError("non-finite entries")
    if np.any(np.diff(freq) <= 0.0):
        raise measure.MeasureError("frequency must rise")
    if not loop_gain[0].real > 1.0:
        raise measure.MeasureError(f"loop gain {loop_gain[0].real:.3g} at {freq[0]:.3g} Hz: not a negative-feedback loop")

    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise measure.MeasureError("the loop gain never falls below one")
    k = int(below[0])
    position = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    ugf = math.exp(math.log(freq[k - 1]) + position * (math.log(freq[k]) - math.log(freq[k - 1])))

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = phase[k - 1] + position * (phase[k] - phase[k - 1])
    return ugf, 180.0 + phase_at


def post():
    folder = sim.run_dir()
    op = sim.load_prints(folder / "cmloop_op.txt")
    sim.note(f"loop currents: M2 loop unit {op['unit'] * 1e6:.2f} uA, Y loop tail {op['tail'] * 1e6:.2f} uA, "
             f"replica {op['rep'] * 1e6:.2f} uA; vpx {op['vpx_dc']:.3f} V vpy {op['vpy_dc']:.3f} V")
    sim.figure("loop_current_ua", 1e6 * (op["unit"] + op["tail"] + op["rep"]))

    margins = []
    for loop in ("x", "y"):
        freq, real, imag = measure.load_table(folder / f"cmloop_{loop}.dat", 3)
        ugf, phase_margin = margin(freq, real + 1j * imag)
        sim.figure(f"ugf_{loop}_mhz", ugf / 1e6)
        sim.figure(f"pm_{loop}_deg", phase_margin)
        margins.append(phase_margin)
    sim.figure("pm_min_deg", min(margins))


if __name__ == "__main__":
    sim.main(post)
