# ==============================================================================
# plots.py    Writes the datasheet's PNG plots from a sign-off run
# ==============================================================================

import argparse
import csv
import importlib.util
import math
import re
import struct
import sys
import zlib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sim  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from model import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Run layout and plot constants
# ------------------------------------------------------------------------------

DEFAULT_RUN   = ROOT / "build" / "signoff" / "boltpass"
DEFAULT_GDS   = ROOT / "build" / "gds" / "resonator.gds"
LAYOUT_SCRIPT = ROOT / "layout" / "plot.py"
TARGET        = ROOT / "doc"
CORNERS       = ("typical", "slow_cold", "fast_hot", "slow_fast_rc")
PLOTS         = ("response", "centre", "wake", "noise", "coverage", "layout")
WAKE_CORNER   = "typical"
CENTRE_BAND   = 2.0
COVERAGE_MARK = (1.0, 2.0)
NOISE_LIMIT   = 12.0
RESPONSE_MHZ  = (200.0, 1000.0)
COVERAGE_HEAD = ["draw", "best_code", "error_pct"]
FIGURE_SIZE   = (6.0, 3.6)
DPI           = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def spec_folder(run):
    """The spec folder of a run, given the run or the spec folder itself."""
    run = Path(run)
    for folder in (run / "spec", run):
        if (folder / "trim").is_dir() or (folder / "wake").is_dir() or (folder / "model").is_dir():
            return folder
    raise PlotError(f"{run}: no sign-off run here (no spec/trim, spec/wake or spec/model)")


def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


# ------------------------------------------------------------------------------
# Trim bench results
# ------------------------------------------------------------------------------

def printed_best_code(log_path):
    """The best_code figure that the trim bench printed in its log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise PlotError(f"{log_path}: no such file")
    values = re.findall(r"^best_code\s*=\s*(\S+)\s*$", log_path.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{log_path}: {len(values)} best_code figures, expected one")
    try:
        number = float(values[0])
    except ValueError:
        raise PlotError(f"{log_path}: best_code is not a number: {values[0]}") from None
    if number not in sim.CODES:
        raise PlotError(f"{log_path}: best_code {values[0]} is not a code")
    return int(number)


def code_response(folder, code):
    """Frequency and complex gain of one code's search sweep."""
    freq, real, imag = measure.load_table(Path(folder) / trim.gain_file(code), 3)
    return freq, real + 1j * imag


def code_centres(folder):
    """Centre of every code's search sweep."""
    return np.array([measure.peak(*code_response(folder, code)) for code in sim.CODES])


def trim_result(spec, corner):
    """Best code, its response and every code's centre at one corner."""
    folder = corner_folder(spec, "trim", corner)
    best = printed_best_code(folder / "command.log")
    centres = code_centres(folder)
    if measure.best_code(centres, sim.TARGET_HZ) != best:
        raise PlotError(f"{folder}: the centres put the best code at "
                        f"{measure.best_code(centres, sim.TARGET_HZ)}, the log at {best}")
    freq, gain = code_response(folder, best)
    return {"best": best, "centres": centres, "freq": freq, "gain": gain,
            "noise": trim.load_noise_sweep(folder / trim.NOISE_SWEEP_FILE)}


def rejection_point(folder):
    """Gain at the rejection frequency from the best code's AC run."""
    table = measure.load_table(Path(folder) / "trim_ac_1.dat", 5)
    return complex(table[1][0], table[2][0])


# ------------------------------------------------------------------------------
# Wake and trim coverage
# ------------------------------------------------------------------------------

def wake_envelope(path):
    """Output envelope of the wake transient, with its settled final."""
    table = measure.load_table(path, len(wake.COLUMNS))
    record = dict(zip(wake.COLUMNS, table))
    output = record["ifp"] - record["ifn"]
    stamps, envelope = measure.envelope(record["time"], output, sim.PERIOD)
    first = stamps <= wake.T_DISABLE
    if np.count_nonzero(first) < wake.FINAL_PERIODS:
        raise PlotError(f"{path}: the first stretch holds fewer than {wake.FINAL_PERIODS} periods")
    final = float(np.mean(envelope[first][-wake.FINAL_PERIODS:]))
    if not final > 0.0:
        raise PlotError(f"{path}: no settled output")
    return stamps, envelope, final


def load_coverage(path):
    """Signed centre errors of the model's draws, by row of trim_coverage.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != COVERAGE_HEAD:
        raise PlotError(f"{path}: header is not {','.join(COVERAGE_HEAD)}")

    errors = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(COVERAGE_HEAD):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(COVERAGE_HEAD)}")
        try:
            _, code, error = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {','.join(row)}") from None
        if code not in sim.CODES:
            raise PlotError(f"{path}:{number}: best_code {row[1]} is not a code")
        if not math.isfinite(error):
            raise PlotError(f"{path}:{number}: error is not finite")
        errors.append(error)
    if not errors:
        raise PlotError(f"{path}: no draws")
    return np.array(errors)


def coverage_curve(errors):
    """Sorted |error| and the fraction of draws at or below each."""
    magnitude = np.sort(np.abs(np.asarray(errors, dtype=float)))
    return magnitude, np.arange(1, len(magnitude) + 1) / len(magnitude)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_axes(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def generated_note(source):
    return f"Generated by doc/plots.py from {shown(source)}"


def save(figure, name, target, source):
    path = Path(target) / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Comment": generated_note(source)})
    plt.close(figure)
    return path


def tag_png(path, text):
    """Add a Comment text chunk after the PNG header chunk."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PlotError(f"{path}: not a PNG file")
    body = b"tEXt" + b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    header_end = 8 + 4 + 4 + 13 + 4
    Path(path).write_bytes(data[:header_end] + chunk + data[header_end:])


def plot_response(results, spec, target):
    figure, axes = new_axes("Response at the best code", "Frequency (MHz)", "Gain (dB)")
    for corner, result in results.items():
        line, = axes.plot(result["freq"] / 1e6, 20.0 * np.log10(np.abs(result["gain"])), linewidth=1.0,
                          label=f"{corner}, code {result['best']}")
        reject = rejection_point(corner_folder(spec, "trim", corner))
        axes.plot(trim.REJECTION_HZ / 1e6, 20.0 * np.log10(abs(reject)), "o", color=line.get_color(),
                  markersize=4)
    axes.set_xlim(*RESPONSE_MHZ)
    axes.legend(fontsize=7)
    return save(figure, "response.png", target, spec)


def plot_centres(results, spec, target):
    figure, axes = new_axes("Centre against the code", "Code", "Centre (MHz)")
    target_mhz = sim.TARGET_HZ / 1e6
    axes.axhspan(target_mhz * (1 - CENTRE_BAND / 100), target_mhz * (1 + CENTRE_BAND / 100),
                 color="0.85", label=f"{target_mhz:g} MHz +-{CENTRE_BAND:g} %")
    axes.axhline(target_mhz, color="0.4", linewidth=0.8)
    for corner, result in results.items():
        line, = axes.plot(list(sim.CODES), result["centres"] / 1e6, "o-", markersize=3, linewidth=1.0,
                          label=corner)
        axes.plot(result["best"], result["centres"][result["best"]] / 1e6, "s", markersize=7,
                  fillstyle="none", color=line.get_color())
    axes.legend(fontsize=7)
    return save(figure, "centre_codes.png", target, spec)


def plot_wake(spec, target):
    path = corner_folder(spec, "wake", WAKE_CORNER) / wake.WAVE_FILE
    stamps, envelope, final = wake_envelope(path)
    figure, axes = new_axes(f"Wake envelope at {WAKE_CORNER}", "Time (ns)", "Output envelope (mV)")
    band = 10.0 ** (wake.WAKE_TOL_DB / 20.0)
    axes.axhspan(final / band * 1e3, final * band * 1e3, color="0.85", label=f"+-{wake.WAKE_TOL_DB:g} dB of final")
    axes.plot(stamps * 1e9, envelope * 1e3, linewidth=1.0, label="ifp - ifn")
    for edge in (wake.T_ENABLE, wake.T_REENABLE):
        axes.axvline(edge * 1e9, color="0.3", linestyle="--", linewidth=0.8)
    axes.axvline(wake.T_DISABLE * 1e9, color="0.6", linestyle=":", linewidth=0.8)
    axes.legend(fontsize=7)
    return save(figure, "wake.png", target, path)


def plot_noise(results, spec, target):
    figure, axes = new_axes("Input-referred noise at the best code", "Frequency (MHz)", "Noise (nV/rtHz)")
    axes.axhline(NOISE_LIMIT, color="0.4", linestyle="--", linewidth=0.8, label=f"{NOISE_LIMIT:g} nV/rtHz at centre")
    for corner, result in results.items():
        freq, density = result["noise"]
        axes.plot(freq / 1e6, density * 1e9, linewidth=1.0, label=f"{corner}, code {result['best']}")
    axes.axvline(sim.TARGET_HZ / 1e6, color="0.6", linestyle=":", linewidth=0.8)
    axes.legend(fontsize=7)
    return save(figure, "noise.png", target, spec)


def plot_coverage(spec, corners, target):
    curves = {corner: coverage_curve(load_coverage(corner_folder(spec, "model", corner) / "trim_coverage.csv"))
              for corner in corners}
    figure, axes = new_axes("Trim coverage of the model's draws", "Centre error after trim, |%|",
                            "Fraction of draws")
    for corner, (magnitude, fraction) in curves.items():
        axes.step(magnitude, fraction, where="post", linewidth=1.0, label=f"{corner}, {len(magnitude)} draws")
    for mark in COVERAGE_MARK:
        axes.axvline(mark, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_ylim(0.0, 1.02)
    axes.legend(fontsize=7)
    return save(figure, "trim_coverage.png", target, spec)


def plot_layout(gds, target):
    """Picture of the drawn section, by the layout's own renderer."""
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PlotError(f"{gds}: no layout (make layout)")

    module = importlib.util.spec_from_file_location("layout_plot", LAYOUT_SCRIPT)
    renderer = importlib.util.module_from_spec(module)
    module.loader.exec_module(renderer)

    path = Path(target) / "resonator_layout.png"
    try:
        renderer.render(str(gds), str(path))
    except RuntimeError as problem:
        raise PlotError(f"{gds}: {problem}") from None
    if not path.is_file():
        raise PlotError(f"{gds}: no picture written")
    tag_png(path, generated_note(gds))
    return path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_plots(run, corners, plots, target, gds=DEFAULT_GDS):
    written = []
    if "layout" in plots:
        written.append(plot_layout(gds, target))
    if set(plots) <= {"layout"}:
        return written

    spec = spec_folder(run)
    results = {}
    if {"response", "centre", "noise"} & set(plots):
        results = {corner: trim_result(spec, corner) for corner in corners}

    if "response" in plots:
        written.append(plot_response(results, spec, target))
    if "centre" in plots:
        written.append(plot_centres(results, spec, target))
    if "wake" in plots:
        written.append(plot_wake(spec, target))
    if "noise" in plots:
        written.append(plot_noise(results, spec, target))
    if "coverage" in plots:
        written.append(plot_coverage(spec, corners, target))
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="run folder or its spec folder")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--plots", default=",".join(PLOTS), help="comma-separated plots")
    parser.add_argument("--target", default=str(TARGET), help="folder for the PNG files")
    parser.add_argument("--gds", default=str(DEFAULT_GDS), help="GDS of the drawn section")
    options = parser.parse_args(arguments)

    corners = [corner for corner in options.corners.split(",") if corner]
    plots = [plot for plot in options.plots.split(",") if plot]
    unknown = sorted(set(plots) - set(PLOTS))
    if not corners or not plots or unknown:
        parser.error(f"give at least one corner and plot; unknown plots: {', '.join(unknown) or 'none'}")

    try:
        written = write_plots(options.run, corners, plots, options.target, options.gds)
    except (PlotError, measure.MeasureError, sim.BenchError) as problem:
        print(f"plots failed: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)}, {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
