# ==============================================================================
# test_plots.py    Known-answer tests of the datasheet plots' inputs
# ==============================================================================

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import plots  # noqa: E402
import sim  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
COVERAGE = CASES / "plots_run" / "spec" / "model" / "typical" / "trim_coverage.csv"
INPUT_FAILURES = (plots.PlotError, MeasureError, sim.BenchError)


def bandpass(freq, f0, q):
    return 1.0 / (1.0 + 1j * q * (freq / f0 - f0 / freq))


def write_rows(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


# ------------------------------------------------------------------------------
# Noise sweep file
# ------------------------------------------------------------------------------

def noise_sweep(path, points=trim.NOISE_SWEEP_POINTS, start=300e6, stop=500e6):
    freq = np.linspace(start, stop, points)
    inoise = 8e-9 + 1e-17 * (freq - 400e6)
    write_rows(path, [freq, inoise, 40.0 * inoise])
    return freq, inoise


def test_noise_sweep_reads_input_referred_column(tmp_path):
    noise_sweep(tmp_path / "sweep.dat")
    freq, density = trim.load_noise_sweep(tmp_path / "sweep.dat")
    assert len(freq) == 41
    assert freq[20] == pytest.approx(400e6)
    assert density[20] == pytest.approx(8e-9)
    assert density[0] == pytest.approx(7e-9)
    assert density[-1] == pytest.approx(9e-9)


@pytest.mark.parametrize("points, start, stop", [(40, 300e6, 500e6), (41, 300e6, 600e6), (1, 403.5e6, 403.5e6)])
def test_noise_sweep_rejects_other_grids(tmp_path, points, start, stop):
    noise_sweep(tmp_path / "sweep.dat", points, start, stop)
    with pytest.raises(INPUT_FAILURES):
        trim.load_noise_sweep(tmp_path / "sweep.dat")


def test_noise_sweep_rejects_garbled_and_missing(tmp_path):
    noise_sweep(tmp_path / "sweep.dat")
    lines = (tmp_path / "sweep.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e-09", "e-0x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "two_columns.dat").write_text("3e8 1e-9\n")
    for name in ("garbled.dat", "two_columns.dat", "no_such_file.dat"):
        with pytest.raises(INPUT_FAILURES):
            trim.load_noise_sweep(tmp_path / name)


def test_noise_sweep_rejects_zero_density(tmp_path):
    freq = np.linspace(300e6, 500e6, 41)
    density = np.full(41, 8e-9)
    density[7] = 0.0
    write_rows(tmp_path / "sweep.dat", [freq, density, density])
    with pytest.raises(INPUT_FAILURES):
        trim.load_noise_sweep(tmp_path / "sweep.dat")


@pytest.mark.parametrize("density, agrees", [(8e-9, True), (8.1e-9, True), (16e-9, False), (4e-9, False)])
def test_noise_sweep_against_the_single_point(tmp_path, density, agrees):
    noise_sweep(tmp_path / "sweep.dat")
    sweep = trim.load_noise_sweep(tmp_path / "sweep.dat")
    if agrees:
        assert trim.check_noise_sweep(sweep, 400e6, density) == pytest.approx(8e-9)
    else:
        with pytest.raises(sim.BenchError):
            trim.check_noise_sweep(sweep, 400e6, density)


def test_noise_sweep_interpolates_between_points(tmp_path):
    noise_sweep(tmp_path / "sweep.dat")
    sweep = trim.load_noise_sweep(tmp_path / "sweep.dat")
    assert trim.check_noise_sweep(sweep, 402.5e6, 8.025e-9) == pytest.approx(8.025e-9)


def test_noise_sweep_rejects_a_centre_outside_it(tmp_path):
    noise_sweep(tmp_path / "sweep.dat")
    sweep = trim.load_noise_sweep(tmp_path / "sweep.dat")
    with pytest.raises(sim.BenchError):
        trim.check_noise_sweep(sweep, 520e6, 8.0e-9)


# ------------------------------------------------------------------------------
# Best code and centres of the trim bench
# ------------------------------------------------------------------------------

def test_printed_best_code():
    assert plots.printed_best_code(CASES / "trim_command.log") == 7


@pytest.mark.parametrize("name", ["trim_command_twice.log", "trim_command_none.log",
                                  "trim_command_not_code.log", "no_such_file.log"])
def test_printed_best_code_rejects_bad_logs(name):
    with pytest.raises(plots.PlotError):
        plots.printed_best_code(CASES / name)


def trim_folder(folder, centres, best):
    """A trim run folder: one bandpass sweep a code, the log and the noise sweep."""
    folder.mkdir(parents=True)
    freq = np.geomspace(200e6, 800e6, 1205)
    for code, centre in enumerate(centres):
        gain = 4.0 * bandpass(freq, centre, 6.0)
        write_rows(folder / trim.gain_file(code), [freq, gain.real, gain.imag])
    (folder / "command.log").write_text(f"best code {best:02d}\nbest_code = {best}\n")
    noise_sweep(folder / trim.NOISE_SWEEP_FILE)


# Centres falling with the code, so a reversed code order is caught
CENTRES = 520e6 * 0.965 ** np.arange(16)


def test_trim_result_centres_and_best_code(tmp_path):
    best = int(np.argmin(np.abs(CENTRES - sim.TARGET_HZ)))
    trim_folder(tmp_path / "spec" / "trim" / "typical", CENTRES, best)
    result = plots.trim_result(tmp_path / "spec", "typical")
    assert best == 7
    assert result["best"] == 7
    assert result["centres"] == pytest.approx(CENTRES, rel=1e-4)
    assert np.max(np.abs(result["gain"])) == pytest.approx(4.0, rel=1e-3)
    assert result["freq"][np.argmax(np.abs(result["gain"]))] == pytest.approx(CENTRES[7], rel=2e-3)


def test_trim_result_rejects_a_log_that_disagrees(tmp_path):
    trim_folder(tmp_path / "spec" / "trim" / "typical", CENTRES, 8)
    with pytest.raises(plots.PlotError):
        plots.trim_result(tmp_path / "spec", "typical")


def test_trim_result_rejects_a_missing_code(tmp_path):
    folder = tmp_path / "spec" / "trim" / "typical"
    trim_folder(folder, CENTRES, 7)
    (folder / trim.gain_file(11)).unlink()
    with pytest.raises(INPUT_FAILURES):
        plots.trim_result(tmp_path / "spec", "typical")


def test_missing_corner_fails(tmp_path):
    trim_folder(tmp_path / "spec" / "trim" / "typical", CENTRES, 7)
    with pytest.raises(plots.PlotError):
        plots.trim_result(tmp_path / "spec", "fast_hot")


# ------------------------------------------------------------------------------
# Wake envelope
# ------------------------------------------------------------------------------

def wake_record(path, amplitude_p, amplitude_n):
    """The wake bench's columns with the tone on the outputs from t = 0."""
    time = np.arange(0.0, wake.T_STOP, sim.PERIOD / 16)
    tone = np.sin(2.0 * np.pi * sim.TARGET_HZ * time)
    columns = {name: np.zeros_like(time) for name in wake.COLUMNS}
    columns["time"] = time
    columns["ifp"] = amplitude_p * tone
    columns["ifn"] = -amplitude_n * tone
    write_rows(path, [columns[name] for name in wake.COLUMNS])


@pytest.mark.parametrize("amplitude_p, amplitude_n", [(6e-3, 4e-3), (4e-3, 6e-3)])
def test_wake_envelope_is_differential(tmp_path, amplitude_p, amplitude_n):
    wake_record(tmp_path / "wake.dat", amplitude_p, amplitude_n)
    stamps, envelope, final = plots.wake_envelope(tmp_path / "wake.dat")
    assert final == pytest.approx(10e-3, rel=2e-2)
    assert np.median(envelope) == pytest.approx(10e-3, rel=2e-2)
    assert stamps[0] == pytest.approx(sim.PERIOD)


def test_wake_envelope_rejects_wrong_columns(tmp_path):
    write_rows(tmp_path / "wake.dat", [np.linspace(0, 1e-6, 100), np.zeros(100)])
    with pytest.raises(INPUT_FAILURES):
        plots.wake_envelope(tmp_path / "wake.dat")


def test_wake_envelope_rejects_a_silent_output(tmp_path):
    wake_record(tmp_path / "wake.dat", 0.0, 0.0)
    with pytest.raises(plots.PlotError):
        plots.wake_envelope(tmp_path / "wake.dat")


# ------------------------------------------------------------------------------
# Trim coverage from the model
# ------------------------------------------------------------------------------

def test_coverage_known_file():
    errors = plots.load_coverage(COVERAGE)
    assert list(errors) == [0.5, -1.5, 0.2, -2.5, 1.0]
    magnitude, fraction = plots.coverage_curve(errors)
    assert list(magnitude) == [0.2, 0.5, 1.0, 1.5, 2.5]
    assert list(fraction) == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0])


@pytest.mark.parametrize("errors", [[-2.5, 0.5], [0.5, -2.5]])
def test_coverage_counts_magnitude_in_either_order(errors):
    magnitude, fraction = plots.coverage_curve(errors)
    assert list(magnitude) == [0.5, 2.5]
    assert list(fraction) == [0.5, 1.0]


@pytest.mark.parametrize("name", ["trim_coverage_header.csv", "trim_coverage_text.csv",
                                  "trim_coverage_short_row.csv", "trim_coverage_bad_code.csv",
                                  "trim_coverage_empty.csv", "no_such_file.csv"])
def test_coverage_rejects_bad_files(name):
    with pytest.raises(plots.PlotError):
        plots.load_coverage(CASES / name)


# ------------------------------------------------------------------------------
# Drawn section
# ------------------------------------------------------------------------------

def box_gds(path, width_um, height_um):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0.0, 0.0, width_um, height_um))
    layout.write(str(path))


def png_size(path):
    return struct.unpack(">II", path.read_bytes()[16:24])


@pytest.mark.parametrize("width_um, height_um, pixels", [(20.0, 10.0, (900, 450)), (10.0, 30.0, (900, 2700))])
def test_layout_picture_keeps_the_aspect_ratio(tmp_path, width_um, height_um, pixels):
    box_gds(tmp_path / "box.gds", width_um, height_um)
    path = plots.plot_layout(tmp_path / "box.gds", tmp_path)
    assert png_size(path) == pixels
    assert b"tEXtComment\x00Generated by doc/plots.py" in path.read_bytes()


def test_layout_picture_rejects_missing_and_garbled_gds(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    (tmp_path / "empty.gds").write_bytes(b"")
    for name in ("garbled.gds", "empty.gds", "no_such_file.gds"):
        with pytest.raises(plots.PlotError):
            plots.plot_layout(tmp_path / name, tmp_path)
    assert not (tmp_path / "resonator_layout.png").exists()


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_coverage_plot_from_case_run(tmp_path):
    status = plots.main([str(CASES / "plots_run"), "--corners", "typical", "--plots", "coverage",
                         "--target", str(tmp_path)])
    png = tmp_path / "trim_coverage.png"
    assert status == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 100_000


def test_every_plot_from_a_made_run(tmp_path):
    spec = tmp_path / "run" / "spec"
    trim_folder(spec / "trim" / "typical", CENTRES, 7)
    write_rows(spec / "trim" / "typical" / "trim_ac_1.dat", [[915e6], [0.05], [0.0], [0.05], [0.0]])
    (spec / "wake" / "typical").mkdir(parents=True)
    wake_record(spec / "wake" / "typical" / wake.WAVE_FILE, 5e-3, 5e-3)
    (spec / "model" / "typical").mkdir(parents=True)
    (spec / "model" / "typical" / "trim_coverage.csv").write_text(COVERAGE.read_text())

    box_gds(tmp_path / "box.gds", 20.0, 10.0)

    status = plots.main([str(tmp_path / "run"), "--corners", "typical", "--target", str(tmp_path),
                         "--gds", str(tmp_path / "box.gds")])
    assert status == 0
    for name in ("response.png", "centre_codes.png", "wake.png", "noise.png", "trim_coverage.png",
                 "resonator_layout.png"):
        assert (tmp_path / name).stat().st_size < 100_000


def test_script_fails_on_a_missing_input(tmp_path, capsys):
    status = plots.main([str(CASES / "plots_run"), "--corners", "typical,fast_hot", "--plots", "coverage",
                         "--target", str(tmp_path)])
    assert status == 1
    assert "fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "trim_coverage.png").exists()


def test_script_fails_without_a_run(tmp_path):
    assert plots.main([str(tmp_path), "--corners", "typical", "--target", str(tmp_path)]) == 1
