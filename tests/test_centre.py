# ==============================================================================
# test_centre.py    Centre bench's temperature coefficient
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import centre_post  # noqa: E402
import sim  # noqa: E402


def test_tempco_known_answer():
    # +1000 ppm/K over 105 K about 400 MHz is a rise of 42 MHz
    assert centre_post.tempco_ppm(380e6, 422e6, 400e6, -20.0, 85.0) == pytest.approx(1000.0, rel=1e-9)


def test_tempco_sign_follows_the_hot_end():
    assert centre_post.tempco_ppm(422e6, 380e6, 400e6, -20.0, 85.0) == pytest.approx(-1000.0, rel=1e-9)


def test_tempco_refuses_a_bad_reference():
    with pytest.raises(sim.BenchError):
        centre_post.tempco_ppm(380e6, 422e6, 0.0, -20.0, 85.0)
    with pytest.raises(sim.BenchError):
        centre_post.tempco_ppm(380e6, 422e6, 400e6, t_cold=85.0, t_hot=-20.0)


def resonance_table(path, centre, q_value=8.0):
    freq = np.geomspace(200e6, 800e6, 4001)
    gain = 1.0 / (1.0 + 1j * q_value * (freq / centre - centre / freq))
    np.savetxt(path, np.column_stack([freq, gain.real, gain.imag]))


def write_temps(folder, cold=-20.0, hot=85.0):
    (folder / "centre_temps.txt").write_text(f"t_cold = {cold:.6e}\nt_hot = {hot:.6e}\n")


def run_post(folder, monkeypatch, capsys):
    resonance_table(folder / "centre_ac.dat", 400e6)
    resonance_table(folder / "centre_cold.dat", 390e6)
    resonance_table(folder / "centre_hot.dat", 411e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    centre_post.post()
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_post_prints_centre_and_tempco(tmp_path, monkeypatch, capsys):
    write_temps(tmp_path)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["centre_mhz"]) == pytest.approx(400.0, rel=1e-3)
    assert float(figures["tempco_ppm"]) == pytest.approx(500.0, rel=2e-2)


def test_post_takes_the_deck_temperatures(tmp_path, monkeypatch, capsys):
    # the same 21 MHz rise over 50 K instead of 105 K
    write_temps(tmp_path, cold=0.0, hot=50.0)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["tempco_ppm"]) == pytest.approx(1050.0, rel=2e-2)


def test_post_without_the_temperatures_fails(tmp_path, monkeypatch):
    resonance_table(tmp_path / "centre_ac.dat", 400e6)
    resonance_table(tmp_path / "centre_cold.dat", 390e6)
    resonance_table(tmp_path / "centre_hot.dat", 411e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        sim.main(centre_post.post)
    assert stopped.value.code != 0


def test_post_without_the_hot_sweep_fails(tmp_path, monkeypatch):
    write_temps(tmp_path)
    resonance_table(tmp_path / "centre_ac.dat", 400e6)
    resonance_table(tmp_path / "centre_cold.dat", 390e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        sim.main(centre_post.post)
    assert stopped.value.code != 0
