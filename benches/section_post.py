# ==============================================================================
# section_post.py    Centre, Q, F and terms of one section per code
# ==============================================================================

import math

import numpy as np

import sim
from model import measure

# M2 carries this many times the current of the loop's PMOS source MU1 (its
# two copies share MU1 at 4.5/16 of its width, and its larger drain voltage
# adds the rest).
M2_UNITS = 2.4

# Nodes of the terms' test currents, in the order of each file's columns
TERM_NODES = ("x", "y", "z", "n0", "r")
TERM_FREQS = (1e6, 403.5e6)


def enhancement(freq, closed, opened, centre):
    """F = G_loss / G_net: the response at the centre over that with neg_gm's drive opened."""
    freq, closed = np.asarray(freq, dtype=float), np.abs(np.asarray(closed))
    opened = np.abs(np.asarray(opened))
    if not freq[0] < centre < freq[-1]:
        raise measure.MeasureError(f"centre {centre:.6g} Hz outside the sweep")
    closed_at = float(np.interp(centre, freq, closed))
    opened_at = float(np.interp(centre, freq, opened))
    if not (closed_at > 0.0 and opened_at > 0.0):
        raise measure.MeasureError("zero response at the centre")
    return closed_at / opened_at


def node_admittance(responses):
    """Admittance matrix Y[i, j] of the nodes, from the voltages at every node
    (row) for a unit current into each node in turn (column)."""
    impedance = np.asarray(responses, dtype=complex)
    count = len(TERM_NODES)
    if impedance.shape != (count, count):
        raise measure.MeasureError(f"responses of shape {impedance.shape}, expected {count} by {count}")
    if not np.all(np.isfinite(impedance)):
        raise measure.MeasureError("non-finite node voltage")
    if np.linalg.cond(impedance) > 1e12:
        raise measure.MeasureError("node voltages do not resolve the admittances")
    return np.linalg.inv(impedance)


def ladder_terms(admittance, freq):
    """Rf from X to the Cc end (R0 and the rest of the ladder in series), and
    the capacitance to ground of the ladder's nodes from n0 to the Cc end."""
    x, n0, r = (TERM_NODES.index(name) for name in ("x", "n0", "r"))
    across = (admittance[x, n0], admittance[n0, r])
    if not all(value.real < 0.0 for value in across):
        raise measure.MeasureError("the ladder does not conduct between X, n0 and its Cc end")
    resistance = sum((-1.0 / value).real for value in across)
    shunt = admittance[n0, :].sum() + admittance[r, :].sum()
    return resistance, shunt.imag / (2.0 * math.pi * freq)


def x_capacitance(admittance, freq):
    """Capacitance of X to ground and to the held nodes, R0's series branch left out."""
    x, n0 = TERM_NODES.index("x"), TERM_NODES.index("n0")
    return (admittance[x, x] + admittance[x, n0]).imag / (2.0 * math.pi * freq)


def load_terms(folder, code):
    """Admittance matrices of one code at 1 MHz and 403.5 MHz."""
    columns = {freq: [] for freq in TERM_FREQS}
    for node in TERM_NODES:
        table = measure.load_table(folder / f"section_terms{code}_{node}.dat", 1 + 2 * len(TERM_NODES))
        for freq in TERM_FREQS:
            rows = np.nonzero(np.isclose(table[0], freq, rtol=1e-6))[0]
            if len(rows) != 1:
                raise measure.MeasureError(f"code {code}, current into {node}: no single row at {freq:.6g} Hz")
            columns[freq].append(table[1::2, rows[0]] + 1j * table[2::2, rows[0]])
    return {freq: node_admittance(np.array(columns[freq]).T) for freq in TERM_FREQS}


def conductance_y(op):
    """Parts of G_Y in siemens: R_L from its drop and current, gds1 and the PMOS source's gds."""
    current = op["m1_ids"] - op["mp_ids"]
    drop = op["v_hdr"] - op["v_y"]
    if not (current > 0.0 and drop > 0.0):
        raise sim.BenchError(f"R_L carries {current:.3g} A over {drop:.3g} V")
    parts = {"r_l": current / drop, "gds1": op["m1_gds"], "gds_p": op["mp_gds"]}
    parts["total"] = sum(parts.values())
    return parts


def m2_error_pct(op):
    """Mean of M2's two currents against its design value, in percent."""
    design = M2_UNITS * op["unit"]
    if not design > 0.0:
        raise sim.BenchError("the loop's PMOS unit carries no current")
    return 100.0 * (0.5 * (op["m2p_ids"] + op["m2n_ids"]) / design - 1.0)


def worst(errors):
    """The error of largest magnitude, sign kept."""
    if len(errors) == 0:
        raise sim.BenchError("no errors to rank")
    return max(errors, key=abs)


def codes_run(first_op):
    """Every code, or code 0 alone where the deck ran the mismatch rows."""
    every = sim.load_prints(first_op).get("every")
    if every not in (0.0, 1.0):
        raise sim.BenchError("the deck did not say which codes it ran")
    return list(sim.CODES) if every == 1.0 else [0]


def post():
    folder = sim.run_dir()
    q_values, f_values, m2_errors = [], [], []
    for code in codes_run(folder / "section_op0.txt"):
        op = sim.load_prints(folder / f"section_op{code}.txt")
        freq, real, imag = measure.load_table(folder / f"section_code{code}.dat", 3)
        freq_open, real_open, imag_open = measure.load_table(folder / f"section_open{code}.dat", 3)
        if len(freq_open) != len(freq) or not np.allclose(freq_open, freq):
            raise sim.BenchError(f"code {code}: the two sweeps differ in frequency")
        gain = real + 1j * imag
        centre = measure.peak(freq, gain)
        q_value = measure.q_3db(freq, gain)
        factor = enhancement(freq, gain, real_open + 1j * imag_open, centre)
        g_y = conductance_y(op)
        error = m2_error_pct(op)
        terms = load_terms(folder, code)
        rf_low, ladder_c = ladder_terms(terms[1e6], 1e6)
        rf_high, _ = ladder_terms(terms[403.5e6], 403.5e6)
        c_x = x_capacitance(terms[403.5e6], 403.5e6)

        sim.note(f"code {code:02d} section centre {centre / 1e6:8.3f} MHz q {q_value:6.2f} f {factor:5.2f}")
        sim.note(f"code {code:02d} gm1 {op['m1_gm'] * 1e3:.3f} mS gm2 {op['m2_gm'] * 1e3:.3f} mS "
                 f"gmb2 {op['m2_gmb'] * 1e3:.3f} mS neg_gm {op['neg_gm'] * 1e3:.3f} mS at {op['neg_ids'] * 1e6:.1f} uA")
        sim.note(f"code {code:02d} G_Y {g_y['total'] * 1e6:.1f} uS: 1/R_L {g_y['r_l'] * 1e6:.1f}, "
                 f"gds1 {g_y['gds1'] * 1e6:.1f}, PMOS source {g_y['gds_p'] * 1e6:.1f} uS")
        sim.note(f"code {code:02d} C_Z device part {op['m1_cgg'] * 1e15:.1f} fF (M1 gate), "
                 f"C_Y device part {(op['m2_cgg'] + op['mp_cjd'] + op['m1_cjd']) * 1e15:.1f} fF "
                 f"(M2 gate, PMOS and M1 drains), beside the cmim")
        sim.note(f"code {code:02d} Rf: {rf_low / 1e3:.3f} kOhm ({rf_high / 1e3:.3f} at 403.5 MHz)")
        sim.note(f"code {code:02d} ladder nodes: {ladder_c * 1e15:.1f} fF")
        sim.note(f"code {code:02d} C_X: {c_x * 1e15:.1f} fF at 403.5 MHz")
        sim.note(f"code {code:02d} M2 {op['m2p_ids'] * 1e6:.2f} and {op['m2n_ids'] * 1e6:.2f} uA, "
                 f"unit {op['unit'] * 1e6:.2f} uA, mean {error:+.1f} % from design, "
                 f"Y {op['v_y']:.3f} V X {op['v_x']:.3f} V Z {op['v_z']:.3f} V")
        q_values.append(q_value)
        f_values.append(factor)
        m2_errors.append(error)

    sim.figure("q_min", min(q_values))
    sim.figure("q_max", max(q_values))
    sim.figure("f_max", max(f_values))
    sim.figure("m2_error_pct", worst(m2_errors))


if __name__ == "__main__":
    sim.main(post)
