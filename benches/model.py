# ==============================================================================
# model.py    Model of the filter against its transistors
# ==============================================================================

import csv
import math

import numpy as np

import sim
from model import coverage, filter as filter_model, measure, section, spread

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
# The transistor sweep has 200 points a decade (1.16 % apart); the parabola of
# measure.peak places a centre of Q up to 30 within 0.05 % of the true one.
# It reaches past the model's own sweep, so every transfer read from it covers
# the model's frequencies.

SWEEP         = "dec 200 130meg 860meg"
STAGE_SWEEP   = "dec 40 130meg 860meg"
TERM_SWEEP    = "lin 3 1meg 806meg"
TERM_FREQS    = (1e6, 403.5e6)
CHANNEL_HZ    = (402e6, 405e6)
CHANNEL_SWEEP = "lin 7 402meg 405meg"
BUFFER_HZ     = (403.5e6, 800e6)
NODES         = ("x", "y", "z", "n0", "r")
SECTIONS      = (1, 2)
STAGE_PAIRS   = {"in": ("pair",), "cp": ("pair", "fixed")}
DRAWS         = 1000
SEED          = 403
TOUCHSTONE    = "model_code{code:02d}.s2p"
SPREAD_FILE   = "model/spread.toml"

# The pairs' gates are unnamed nets of the gm_input and gm_couple schematics,
# so a redrawn stage may rename them; the deck then stops on a missing vector.
GATES = {"front":  ("xdut.xgmin.net5", "xdut.xgmin.net8"),
         "couple": ("xdut.xgmc.net1", "xdut.xgmc.net4")}

# Devices read at every code: name, path inside the filter, kind and
# parameters. Section devices are those of the p side. The capacitances,
# Cgs included, come from the node admittances instead. sid is the channel's
# thermal noise current density from the kit's model, which short devices
# raise above 4kT (2/3) gm (by 18 % for the input pair at typical).
SECTION_DEVICES = {
    "m1":    ("xindp.xm1",  "nmos", ("ids", "gm", "gds", "sid")),
    "m2":    ("xindp.xm2",  "nmos", ("ids", "gm", "gmb", "gds", "sid")),
    "mp":    ("xindp.xmp",  "pmos", ("gm", "gds", "sid")),
    "ms":    ("xindp.xms",  "nmos", ("gm", "gds", "sid")),
    "copy":  ("xloop.xmcp", "nmos", ("gm", "gmb", "gds", "sid")),
    "neg":   ("xneg.xmna",  "nmos", ("ids", "gm", "gds", "sid")),
    "folda": ("xneg.xmpa",  "pmos", ("gm", "gds", "sid")),
    "foldc": ("xneg.xmpc",  "pmos", ("gm", "gds", "sid")),
}
SECTION_RESISTORS = {"rl": "xindp.xrl", "rz": "xindp.xrz"}

STAGE_DEVICES = {
    "in_pair":  ("xgmin.xmb",  "nmos", ("gm", "gmb", "gds", "sid")),
    "in_tail":  ("xgmin.xmtb", "nmos", ("gm", "gds", "sid")),
    "in_load":  ("xgmin.xmpb", "pmos", ("gm", "gds", "sid")),
    "cp_pair":  ("xgmc.xmb",   "nmos", ("gm", "gmb", "gds", "sid")),
    "cp_fixed": ("xgmc.xmbd",  "nmos", ("gm", "gmb", "gds", "sid")),
    "cp_tail":  ("xgmc.xmtb",  "nmos", ("gm", "gds", "sid")),
    "cp_load":  ("xgmc.xmpb",  "pmos", ("gm", "gds", "sid")),
}
STAGE_RESISTORS = {"in_rd": "xgmin.xrd", "cp_rd": "xgmc.xrd"}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def node_names(number):
    """Each test node of one section, and its neg_gm gate, on the p and n sides."""
    res = f"xdut.xres{number}"
    positive = {"x": f"xdut.x{number}p", "y": f"{res}.yp", "z": f"{res}.xindp.z",
                "n0": f"{res}.xindp.n0", "r": f"{res}.xindp.r", "g": f"{res}.xneg.ga"}
    negative = {"x": f"xdut.x{number}n", "y": f"{res}.yn", "z": f"{res}.xindn.z",
                "n0": f"{res}.xindn.n0", "r": f"{res}.xindn.r", "g": f"{res}.xneg.gb"}
    return positive, negative


def test_currents():
    """One antiphase pair of test currents a node, off until its own sweep, and
    a short across X1 and X2 each, open until its own sweep."""
    lines = ["Cshort1 xdut.x1p xdut.x1n 1e-30", "Cshort2 xdut.x2p xdut.x2n 1e-30"]
    for number in SECTIONS:
        positive, negative = node_names(number)
        for node in NODES:
            lines.append(f"It{number}{node}_p 0 {positive[node]} DC 0 AC 0")
            lines.append(f"It{number}{node}_n {negative[node]} 0 DC 0 AC 0")
    return lines


def op_vectors():
    """Name and ngspice expression of every operating-point figure."""
    vectors = []

    def devices(prefix, path, table):
        for name, (device, kind, parameters) in table.items():
            for parameter in parameters:
                vectors.append((f"{prefix}{name}_{parameter}",
                                f"@n.{path}{device}.nsg13_lv_{kind}[{parameter}]"))

    # r_dc holds the contact resistance at both ends, which r_ac leaves out
    def resistors(prefix, path, table):
        for name, device in table.items():
            vectors.append((f"{prefix}{name}_r", f"@n.{path}{device}.nr1[r_dc]"))

    for number in SECTIONS:
        prefix, path = f"s{number}_", f"xdut.xres{number}."
        devices(prefix, path, SECTION_DEVICES)
        resistors(prefix, path, SECTION_RESISTORS)
    devices("", "xdut.", STAGE_DEVICES)
    resistors("", "xdut.", STAGE_RESISTORS)
    return vectors


def op_file(code):
    return f"model_op{code:02d}.txt"


def ac_file(code):
    return f"model_ac{code:02d}.dat"


def stage_file(name, code):
    return f"model_{name}{code:02d}.dat"


def term_file(number, code, node):
    return f"model_terms{number}_{code:02d}_{node}.dat"


def half(positive, negative):
    return f"(v({positive}) - v({negative}))/2"


def code_control(setup, code):
    lines = [f"alterparam code = {code}", "reset", "op"]

    # Operating point
    names = []
    for name, expression in op_vectors():
        lines.append(f"let {name} = {expression}")
        names.append(name)
    for start in range(0, len(names), 40):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(names[start:start + 40])} {redirect} {setup.path(op_file(code))}")

    # Whole filter and its stages
    lines += [f"ac {SWEEP}",
              "let gain = v(ifp,ifn)/v(inp,inn)",
              "let gain_emf = v(ifp,ifn)/v(emf)",
              "let buffer = v(ifp,ifn)/v($x2p,$x2n)",
              f"wrdata {setup.path(ac_file(code))} gain gain_emf buffer"]

    # Gate networks of the two stages, each with its drains held by a short
    # across its output: the node admittances of X1 and X2 already hold the
    # Miller current of the gate-drain capacitance.
    lines += ["alter cshort1 capacitance = 1",
              f"ac {STAGE_SWEEP}",
              "let front = v({0},{1})/v(inp,inn)".format(*GATES["front"]),
              f"wrdata {setup.path(stage_file('front', code))} front",
              "alter cshort1 capacitance = 1e-30",
              "alter cshort2 capacitance = 1",
              "alter vsig acmag = 0",
              "alter @it1x_p[acmag] = 1",
              "alter @it1x_n[acmag] = 1",
              f"ac {STAGE_SWEEP}",
              "let couple = v({0},{1})/v($x1p,$x1n)".format(*GATES["couple"]),
              f"wrdata {setup.path(stage_file('couple', code))} couple",
              "alter @it1x_p[acmag] = 0",
              "alter @it1x_n[acmag] = 0",
              "alter cshort2 capacitance = 1e-30"]

    # Node admittances of both sections, the source still off
    for number in SECTIONS:
        positive, negative = node_names(number)
        columns = [f"half_{node}" for node in (*NODES, "g")]
        for node in NODES:
            lines += [f"alter @it{number}{node}_p[acmag] = 1",
                      f"alter @it{number}{node}_n[acmag] = 1",
                      f"ac {TERM_SWEEP}"]
            lines += [f"let half_{other} = {half(positive[other], negative[other])}" for other in (*NODES, "g")]
            lines += [f"wrdata {setup.path(term_file(number, code, node))} {' '.join(columns)}",
                      f"alter @it{number}{node}_p[acmag] = 0",
                      f"alter @it{number}{node}_n[acmag] = 0"]
    lines += ["alter vsig acmag = 1", "destroy all"]
    return lines


def nodeset_lines(path):
    """The starting operating point as .nodeset lines.

    Every operating point of the main deck starts from these, the decoder's
    nodes included although they change with the code: each then converges
    in about 0.1 s, against about 1.5 s with those nodes left free.
    """
    lines = [".nodeset " + line[len(".ic "):] for line in path.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise sim.BenchError(f"{path.name} holds no node voltages")
    return lines


DECK_OPTIONS = {"includes": sim.SCHEMATIC_INCLUDES, "dut": sim.SCHEMATIC_DUT}


def simulate_codes(setup):
    """Run the starting operating point, then every code."""
    params = {"enabled": 1, "code": sim.NOMINAL}
    start = sim.deck_text(setup, "Bolt-Pass model bench, starting operating point", params,
                          ["op", f"wrnodev {setup.path('model_start.ic')}"], **DECK_OPTIONS)
    sim.run_deck(setup, "model_start", start, ["model_start.ic"])

    control, outputs = [], []
    for code in sim.CODES:
        control += code_control(setup, code)
        outputs += [op_file(code), ac_file(code), stage_file("front", code), stage_file("couple", code)]
        outputs += [term_file(number, code, node) for number in SECTIONS for node in NODES]
    extra = test_currents() + nodeset_lines(setup.path("model_start.ic"))
    text = sim.deck_text(setup, "Bolt-Pass model bench, block figures and response at every code",
                         params, control, extra=extra, **DECK_OPTIONS)
    sim.run_deck(setup, "model", text, outputs)


def simulate_noise(setup, code, centre_hz):
    """Output noise and gain from the EMF at the centre and over the channel, at one code."""
    # A sweep of one point makes no plot of integrated noise, so the spectra
    # are the plots noise1 and noise3 in this order.
    control = []
    for name, sweep, plot in (("channel", CHANNEL_SWEEP, "noise1"),
                              ("centre", f"lin 1 {centre_hz:.9g} {centre_hz:.9g}", "noise3")):
        control += [f"noise v(ifp,ifn) vsig {sweep}",
                    f"setplot {plot}",
                    f"wrdata {setup.path(f'model_noise_{name}.dat')} onoise_spectrum",
                    f"ac {sweep}",
                    "let gain_emf = v(ifp,ifn)/v(emf)",
                    f"wrdata {setup.path(f'model_gain_{name}.dat')} gain_emf"]
    params = {"enabled": 1, "code": code}
    extra = nodeset_lines(setup.path("model_start.ic"))
    text = sim.deck_text(setup, f"Bolt-Pass model bench, noise at code {code}", params, control,
                         extra=extra, **DECK_OPTIONS)
    outputs = [f"model_{kind}_{name}.dat" for kind in ("noise", "gain") for name in ("centre", "channel")]
    log = sim.run_deck(setup, "model_noise", text, outputs)

    sim.refuse_klu(log)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

X, Y, Z, N0, R = range(len(NODES))


def load_terms(setup, number, code):
    """Admittance matrices of one section at each of TERM_FREQS, and neg_gm's gate over X."""
    columns = {freq: [] for freq in TERM_FREQS}
    gate_ratio = {}
    for node in NODES:
        table = measure.load_table(setup.path(term_file(number, code, node)), 1 + 2 * (len(NODES) + 1))
        for freq in TERM_FREQS:
            rows = np.nonzero(np.isclose(table[0], freq, rtol=1e-6))[0]
            if len(rows) != 1:
                raise sim.BenchError(f"section {number}, code {code}, current into {node}: "
                                     f"no single row at {freq:.6g} Hz")
            voltages = table[1::2, rows[0]] + 1j * table[2::2, rows[0]]
            columns[freq].append(voltages[:len(NODES)])
            if node == "x":
                gate_ratio[freq] = voltages[len(NODES)] / voltages[X]

    matrices = {}
    for freq in TERM_FREQS:
        impedance = np.array(columns[freq]).T
        if np.linalg.cond(impedance) > 1e12:
            raise sim.BenchError(f"section {number}, code {code}: node voltages do not resolve the admittances")
        matrices[freq] = np.linalg.inv(impedance)
    return matrices, gate_ratio


def capacitance(admittance, row, column, freq):
    return admittance[row, column].imag / (2.0 * math.pi * freq)


def section_figures(op, matrices, gate_ratio, number):
    """One section's terms from its operating point and node admittances."""
    s = f"s{number}_"
    f_low, f_high = TERM_FREQS
    high, low = matrices[f_high], matrices[f_low]

    # neg_gm's drain current on X follows its gate, which Cc couples from the
    # other side's X: G_neg = gm Re(-v_gate / v_X) in the differential mode.
    g_neg = op[s + "neg_gm"] * float((-gate_ratio[f_high]).real)
    ladder = (high[N0, N0] + high[N0, X], high[N0, R], high[R, N0], high[R, R] + high[R, Z])
    ladder_low = (low[N0, N0] + low[N0, X], low[N0, R], low[R, N0], low[R, R] + low[R, Z])

    return section.Section(
        gm1=op[s + "m1_gm"],
        gm2=op[s + "m2_gm"] + op[s + "copy_gm"],
        gmb2=op[s + "m2_gmb"] + op[s + "copy_gmb"],
        g_y=1.0 / op[s + "rl_r"] + op[s + "m1_gds"] + op[s + "mp_gds"],
        g_x=(high[X, X] + high[X, N0]).real + g_neg,
        g_neg=g_neg,
        c_x=capacitance(high, X, X, f_high) + capacitance(high, X, N0, f_high),
        c_y=capacitance(high, Y, Y, f_high),
        c_z=capacitance(high, Z, Z, f_high) + capacitance(high, Z, R, f_high),
        c_xy=-capacitance(high, X, Y, f_high),
        c_yx=-capacitance(high, Y, X, f_high),
        c_yz=-capacitance(high, Y, Z, f_high),
        c_zy=-capacitance(high, Z, Y, f_high),
        r0=-1.0 / low[X, N0].real,
        ladder=ladder,
        ladder_low=ladder_low,
        f_ladder=f_high,
        c_c=-capacitance(high, Z, R, f_high),
        i_m2=op[s + "m2_ids"],
    ).check()


def source_node(op, prefix):
    """A stage's source node: gm + gmb + gds of its devices, and the rest of its conductance."""
    devices = sum(op[f"{prefix}_{name}_{parameter}"] for name in STAGE_PAIRS[prefix]
                  for parameter in ("gm", "gmb", "gds"))
    return devices, 2.0 / op[f"{prefix}_rd_r"] + op[f"{prefix}_tail_gds"]


def stage_figures(op, ac, front, couple):
    """Transconductances from the operating point; gate networks and buffer from the sweeps.

    The coupling stage's fixed-gate device shares the pair's source and
    drain, so it loads the source and its current adds to the output.
    """
    gm_input = filter_model.degenerated_gm(op["in_pair_gm"], *source_node(op, "in"))
    gm_couple = filter_model.degenerated_gm(op["cp_pair_gm"], *source_node(op, "cp"))
    points = []
    for target in BUFFER_HZ:
        k = int(np.argmin(np.abs(ac["freq"] - target)))
        points.append((float(ac["freq"][k]), complex(ac["buffer"][k])))
    return filter_model.Stages(gm_input=gm_input, gm_couple=gm_couple,
                               front=filter_model.Transfer(*front), couple=filter_model.Transfer(*couple),
                               buffer=tuple(points),
                               source=filter_model.Transfer(ac["freq"], ac["gain_emf"] / ac["gain"]))


def section_noise(op, number, kelvin, rf, drive):
    """Noise currents of one section's side, with the stage that drives X."""
    s = f"s{number}_"
    at_x = sum(op[s + name + "_sid"] for name in ("m2", "copy", "ms", "neg", "folda", "foldc"))
    at_y = op[s + "m1_sid"] + op[s + "mp_sid"]
    return filter_model.SectionNoise(
        x=at_x + drive,
        y=at_y + filter_model.thermal(kelvin, 1.0 / op[s + "rl_r"]),
        z=filter_model.thermal(kelvin, 1.0 / op[s + "rz_r"]),
        rf=filter_model.thermal(kelvin, 1.0 / rf))


def stage_noise(op, prefix, kelvin):
    """Noise of a degenerated stage at its output, one side, drains held.

    Each source is taken in the differential half-circuit, whose source
    node sees twice the degeneration resistor's conductance.
    """
    devices, load = source_node(op, prefix)
    share = load / (devices + load)
    into_devices = devices / (devices + load)

    # Channel noise partly returns through the source; the load adds in full
    noise = share ** 2 * sum(op[f"{prefix}_{name}_sid"] for name in STAGE_PAIRS[prefix])
    noise += op[f"{prefix}_load_sid"]

    # The tail's current enters the source node
    noise += into_devices ** 2 * op[f"{prefix}_tail_sid"]

    # The degeneration resistor drives both sides in antiphase, worth twice
    # its one-side power against independent sources.
    noise += 2.0 * into_devices ** 2 * filter_model.thermal(kelvin, 1.0 / op[f"{prefix}_rd_r"])
    return noise


# ------------------------------------------------------------------------------
# Model and transistors at one code
# ------------------------------------------------------------------------------

def load_stage(path):
    freq, real, imag = measure.load_table(path, 3)
    return freq, real + 1j * imag


def load_ac(path):
    freq, *parts = measure.load_table(path, 7)
    names = ("gain", "gain_emf", "buffer")
    ac = {name: parts[2 * k] + 1j * parts[2 * k + 1] for k, name in enumerate(names)}
    ac["freq"] = freq
    return ac


def load_op(path):
    op = sim.load_prints(path)
    missing = [name for name, _ in op_vectors() if name not in op]
    if missing:
        raise sim.BenchError(f"{path.name} has no {', '.join(missing[:3])}")
    return op


class Code:
    def __init__(self, setup, code, kelvin):
        self.code = code
        op = load_op(setup.path(op_file(code)))
        ac = load_ac(setup.path(ac_file(code)))

        # Transistors
        self.freq, self.gain = ac["freq"], ac["gain"]
        try:
            self.centre = measure.peak(self.freq, self.gain)
            self.q = measure.q_3db(self.freq, self.gain)
        except measure.MeasureError as problem:
            raise sim.BenchError(f"code {code}, transistors: {problem}") from None
        self.gain_db = 20.0 * math.log10(float(np.interp(self.centre, self.freq, np.abs(self.gain))))

        # Model
        sections = []
        for number in SECTIONS:
            matrices, gate_ratio = load_terms(setup, number, code)
            sections.append(section_figures(op, matrices, gate_ratio, number))
        stages = stage_figures(op, ac, load_stage(setup.path(stage_file("front", code))),
                               load_stage(setup.path(stage_file("couple", code))))
        drives = (stage_noise(op, "in", kelvin), stage_noise(op, "cp", kelvin))
        noise = [section_noise(op, number, kelvin, section.rf_total(item), drive)
                 for number, item, drive in zip(SECTIONS, sections, drives)]
        self.model = filter_model.Filter(sections[0], sections[1], stages, noise[0], noise[1])
        try:
            self.model_centre = filter_model.centre(self.model, measure)
            self.model_q = filter_model.loaded_q(self.model, measure)
        except measure.MeasureError as problem:
            raise sim.BenchError(f"code {code}, model: {problem}") from None
        self.model_gain_db = filter_model.gain_db(self.model, self.model_centre)
        self.terms = [section.terms(item, self.model_centre) for item in sections]

    @property
    def centre_error_pct(self):
        return 100.0 * (self.model_centre / self.centre - 1.0)

    def report(self):
        sim.note(f"code {self.code:02d} transistors {self.centre / 1e6:8.3f} MHz q {self.q:5.2f} "
                 f"gain {self.gain_db:6.2f} dB, model {self.model_centre / 1e6:8.3f} MHz q {self.model_q:5.2f} "
                 f"gain {self.model_gain_db:6.2f} dB, centre {self.centre_error_pct:+6.2f} %")
        for number, item, terms in zip(SECTIONS, (self.model.first, self.model.second), self.terms):
            sim.note(f"code {self.code:02d} section {number} f0 {terms['f0'] / 1e6:.1f} MHz "
                     f"Rf {terms['Rf'] / 1e3:.3f} kOhm ladder {terms['C_lad'] * 1e15:.1f} fF "
                     f"C_X {item.c_x * 1e15:.1f} C_Y {item.c_y * 1e15:.1f} C_Z {item.c_z * 1e15:.1f} fF "
                     f"G_X {terms['G_X'] * 1e6:.0f} G_L {terms['G_L'] * 1e6:.0f} G_neg {terms['G_neg'] * 1e6:.0f} uS")
            bound = f"{terms['Q0_max']:.2f}" if terms["F_Rf"] > 0.0 else "none, F_Rf below 0"
            sim.note(f"code {self.code:02d} section {number} A1 {terms['A1']:.2f} s {terms['s']:.3f} "
                     f"eta {terms['eta']:.2f} u {terms['u']:.2f} F_Rf {terms['F_Rf']:.3f} Q0 {terms['Q0']:.2f} "
                     f"(bound {bound}) r {terms['r']:.3f} Q {terms['Q']:.2f} k {terms['k']:.2f} "
                     f"Q_X {terms['Q_X']:.2f} v_A {terms['v_A'] * 1e3:.1f} mV")


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def write_codes(path, codes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "model_centre_mhz", "transistor_centre_mhz", "model_q", "transistor_q",
                         "model_gain_db", "transistor_gain_db"])
        for item in codes:
            writer.writerow([item.code, f"{item.model_centre / 1e6:.4f}", f"{item.centre / 1e6:.4f}",
                             f"{item.model_q:.4f}", f"{item.q:.4f}", f"{item.model_gain_db:.4f}", f"{item.gain_db:.4f}"])


def write_coverage(path, best_codes, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "best_code", "error_pct"])
        for draw, (best, error) in enumerate(zip(best_codes, errors)):
            writer.writerow([draw, int(best), f"{error:.5f}"])


def input_noise(setup, name):
    """Frequency and input-referred noise density of one .noise run, referred to the EMF."""
    freq, onoise = measure.load_table(setup.path(f"model_noise_{name}.dat"), 2)
    gain_freq, gain_real, gain_imag = measure.load_table(setup.path(f"model_gain_{name}.dat"), 3)
    if len(gain_freq) != len(freq) or not np.allclose(gain_freq, freq, rtol=1e-9):
        raise sim.BenchError(f"the {name} noise and gain sweeps differ in frequency")
    return freq, onoise / np.abs(gain_real + 1j * gain_imag)


def transistor_noise(setup):
    """Input-referred noise density at the centre, and its RMS over the channel."""
    _, centre = input_noise(setup, "centre")
    freq, channel = input_noise(setup, "channel")
    if not (math.isclose(freq[0], CHANNEL_HZ[0]) and math.isclose(freq[-1], CHANNEL_HZ[1])):
        raise sim.BenchError("the channel sweep does not span the channel")
    return float(centre[0]), math.sqrt(float(np.trapezoid(channel ** 2, freq)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise sim.BenchError("no values to rank")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench():
    setup = sim.Setup()
    for include in sim.SCHEMATIC_INCLUDES:
        if not (sim.ROOT / include).is_file():
            raise sim.BenchError(f"{include} does not exist under {sim.ROOT}")
    corner = sim.variable("SIGNOFF_CORNER")
    kelvin = float(sim.variable("SIGNOFF_TEMP")) + 273.15

    # The spread of the terms under mismatch comes from the section bench's
    # 30 samples at typical, the only corner where that bench runs them.
    # Benches share no results, so model/spread.py reads them from a run of
    # that bench outside this one, and its output is committed. The same
    # spread serves every corner, and each section takes its own draw.
    spread_terms = spread.load(sim.ROOT / SPREAD_FILE)

    simulate_codes(setup)
    codes = [Code(setup, code, kelvin) for code in sim.CODES]
    for item in codes:
        item.report()

    # Agreement at every code
    centre_errors = [item.centre_error_pct for item in codes]
    worst_centre = worst(centre_errors)
    sim.note(f"worst centre agreement at code {codes[centre_errors.index(worst_centre)].code:02d}")
    q_errors = [100.0 * (item.model_q / item.q - 1.0) for item in codes]
    gain_errors = [item.model_gain_db - item.gain_db for item in codes]

    # Noise at the transistors' best code, against .noise
    best = measure.best_code([item.centre for item in codes], sim.TARGET_HZ)
    model_best = measure.best_code([item.model_centre for item in codes], sim.TARGET_HZ)
    sim.note(f"transistor best code {best:02d}, model best code {model_best:02d}")
    simulate_noise(setup, best, codes[best].centre)
    measured_density, measured_channel = transistor_noise(setup)
    model_density = float(codes[best].model.noise_density(np.array([codes[best].centre]))[0])
    model_channel_at_best = filter_model.channel_noise(codes[best].model, *CHANNEL_HZ)
    sim.note(f"noise at code {best:02d}, {codes[best].centre / 1e6:.3f} MHz: model {model_density * 1e9:.3f}, "
             f"transistors {measured_density * 1e9:.3f} nV/rtHz; over the channel: model "
             f"{model_channel_at_best * 1e6:.3f}, transistors {measured_channel * 1e6:.3f} uV")

    # Channel noise and trim coverage of the model
    channel = filter_model.channel_noise(codes[model_best].model, *CHANNEL_HZ)
    best_codes, errors = coverage.run([item.model for item in codes], spread_terms, sim.TARGET_HZ, DRAWS, SEED)

    # Files
    write_codes(setup.path("model_codes.csv"), codes)
    write_coverage(setup.path("trim_coverage.csv"), best_codes, errors)
    for item in codes:
        filter_model.touchstone(item.model, setup.path(TOUCHSTONE.format(code=item.code)),
                                f"Bolt-Pass model at code {item.code}, corner {corner}")

    sim.figure("centre_agree_pct", abs(worst_centre))
    sim.figure("centre_agree_signed_pct", worst_centre)
    sim.figure("q_agree_pct", worst(q_errors))
    sim.figure("gain_agree_db", worst(gain_errors))
    sim.figure("noise_agree_pct", 100.0 * (model_density / measured_density - 1.0))
    sim.figure("channel_noise_agree_pct", 100.0 * (model_channel_at_best / measured_channel - 1.0))
    sim.figure("channel_noise_uv", channel * 1e6)
    sim.figure("coverage_2pct", coverage.covered(errors, 2.0))
    sim.figure("coverage_1pct", coverage.covered(errors, 1.0))


if __name__ == "__main__":
    sim.main(bench)
