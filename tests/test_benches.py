# ==============================================================================
# test_benches.py    Python parts of the bench scripts
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import kick_post  # noqa: E402
import sim  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = sim.PERIOD


# ------------------------------------------------------------------------------
# Code bits
# ------------------------------------------------------------------------------

def code_bit_expressions():
    text = (ROOT / "benches" / "fixture.spice").read_text()
    found = re.findall(r"^Vcode(\d)\s+\S+\s+0\s+\{(.*)\}\s*$", text, flags=re.MULTILINE)
    return {int(bit): expression for bit, expression in found}


@pytest.mark.parametrize("code", range(16))
def test_fixture_code_bits(code):
    expressions = code_bit_expressions()
    assert sorted(expressions) == [0, 1, 2, 3]
    for bit, expression in expressions.items():
        level = eval(expression, {"floor": math.floor, "vdd": 1.2, "code": code})
        assert level == pytest.approx(1.2 * ((code >> bit) & 1))


# ------------------------------------------------------------------------------
# ngspice logs and print files
# ------------------------------------------------------------------------------

def test_clean_log_passes():
    assert sim.END_MARKER in sim.check_log(CASES / "ngspice_clean.log")


@pytest.mark.parametrize("name", ["ngspice_timestep.log", "ngspice_unfinished.log",
                                  "ngspice_missing_vector.log"])
def test_bad_log_fails(name):
    with pytest.raises(sim.BenchError):
        sim.check_log(CASES / name)


def test_load_prints():
    values = sim.load_prints(CASES / "noise_print.txt")
    assert values["frequency"] == 403.5e6
    assert values["onoise_n.xdut.xres1.xrf.nr1_body thermal noise"] == 1.9e-8
    assert values["onoise_n.xdut.xres1.xm2.nsg13_lv_nmos_flicker"] == 0.0


@pytest.mark.parametrize("name", ["print_garbled.txt", "print_nan.txt", "wrdata_empty.dat",
                                  "no_such_file.txt"])
def test_load_prints_rejects_bad_files(name):
    with pytest.raises(sim.BenchError):
        sim.load_prints(CASES / name)


# ------------------------------------------------------------------------------
# Noise report of the trim bench
# ------------------------------------------------------------------------------

def test_contributors_ranked_in_either_order():
    noise = sim.load_prints(CASES / "noise_print.txt")
    expected = ["n.xdut.xres1.xm2.nsg13_lv_nmos", "n.xdut.xres1.xrf.nr1", "n.xdut.xgin.xrs.nr1"]
    assert [name for name, _ in trim.contributors(noise)] == expected
    reversed_noise = dict(reversed(list(noise.items())))
    assert [name for name, _ in trim.contributors(reversed_noise)] == expected


def test_resistor_thermal_noise():
    count, thermal = trim.resistor_thermal(sim.load_prints(CASES / "noise_print.txt"))
    assert count == 2
    assert thermal == pytest.approx(math.hypot(1.9e-8, 1.0e-8))


def test_noise_report_lists_sources_without_figures(capsys):
    trim.report_noise(sim.load_prints(CASES / "noise_print.txt"), 5.0)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert "n.xdut.xres1.xm2.nsg13_lv_nmos 6.000 nV/rtHz" in lines[0]
    assert not any("=" in line for line in lines)


def test_noise_without_resistor_thermal_fails():
    with pytest.raises(sim.BenchError):
        trim.report_noise(sim.load_prints(CASES / "noise_print_no_resistor.txt"), 5.0)


# ------------------------------------------------------------------------------
# Code search summary
# ------------------------------------------------------------------------------

def test_search_summary(capsys):
    centres = 390e6 * 1.03 ** np.arange(16)
    q_values = np.linspace(12.0, 9.0, 16)
    search = trim.Search(centres, q_values)
    assert search.best == 1
    assert search.steps == pytest.approx(np.full(15, 3.0))

    search.report()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("code 00 centre  390.000 MHz")
    assert lines[7].endswith("step  +3.00 %")
    assert lines[16] == "best code 01 centre 401.700 MHz"
    assert not any("=" in line for line in lines)


def test_best_code_at_the_end_is_reported(capsys):
    trim.Search(420e6 * 1.03 ** np.arange(16), np.full(16, 10.0)).report()
    assert "leaves no spare code" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Figure output and environment
# ------------------------------------------------------------------------------

def test_figure_line(capsys):
    sim.figure("gain_db", 12.345678)
    assert capsys.readouterr().out == "gain_db = 12.35\n"


def test_figure_refuses_nan():
    with pytest.raises(sim.BenchError):
        sim.figure("gain_db", float("nan"))


def test_note_has_no_equals_sign(capsys):
    sim.note("step = 3 %")
    assert "=" not in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.BenchError):
        sim.run_dir()


def test_bench_failure_exits_non_zero(capsys):
    def broken():
        raise sim.BenchError("x = 1")
    with pytest.raises(SystemExit) as stop:
        sim.main(broken)
    assert stop.value.code == 1
    assert "=" not in capsys.readouterr().err


def test_unexpected_failure_exits_non_zero(capsys):
    def broken():
        return {}["gain = 3"]
    with pytest.raises(SystemExit) as stop:
        sim.main(broken)
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "KeyError" in error
    assert "=" not in error


# ------------------------------------------------------------------------------
# Wake stretches
# ------------------------------------------------------------------------------

def test_wake_after_an_edge():
    t = np.arange(0.0, 1.0e-6, PERIOD / 64)
    amplitude = 0.03 * np.clip((t - 200e-9) / 100e-9, 0.0, 1.0)
    half = 0.5 * amplitude * np.sin(2 * np.pi * t / PERIOD)
    part = {"time": t, "ifp": 0.35 + half, "ifn": 0.35 - half}
    expected = 100e-9 * 10 ** (-1.0 / 20.0)
    assert wake.wake_after(part, 200e-9) == pytest.approx(expected, abs=PERIOD)
    assert wake.final_amplitude(t, part["ifp"] - part["ifn"]) == pytest.approx(0.03, rel=1e-3)


def test_stretch_keeps_its_window():
    t = np.linspace(0.0, 1.0, 11)
    part = wake.stretch({"time": t, "ifp": 2 * t}, 0.25, 0.65)
    assert part["time"] == pytest.approx([0.3, 0.4, 0.5, 0.6])
    assert part["ifp"] == pytest.approx([0.6, 0.8, 1.0, 1.2])


# ------------------------------------------------------------------------------
# Deck post scripts
# ------------------------------------------------------------------------------

def kick_wave(tank=0.3, scale=2e-3):
    t = np.arange(0.0, 1.19e-6, PERIOD / 50)
    w0 = 2 * np.pi / PERIOD

    def ring(t_kick, q):
        s = np.clip(t - t_kick, 0.0, None)
        return scale * (s / PERIOD) * np.exp(-w0 * s / (2 * q)) * np.sin(w0 * s)

    differential = ring(kick_post.T_KICK, 20.0)
    common = ring(kick_post.T_SUPPLY, 10.0)
    return {"time": t, "outp": 0.35 + differential / 2, "outn": 0.35 - differential / 2,
            "x1p": tank + common, "x1n": tank + common, "x2p": tank + common, "x2n": tank + common,
            "im2_res1": np.full(len(t), 81e-6), "im2_res2": np.full(len(t), 79e-6)}


def test_kick_judge_prints_both_ratios(capsys):
    assert kick_post.judge(3, kick_wave()) == []
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert [line.split(" = ")[0] for line in figures] == ["decay_ratio", "decay_ratio",
                                                          "im2_res1_ua", "im2_res2_ua"]
    assert float(figures[0].split(" = ")[1]) < 0.05
    assert figures[2] == "im2_res1_ua = 81"
    assert figures[3] == "im2_res2_ua = 79"


@pytest.mark.parametrize("tank", [0.10, 0.65])
def test_kick_tank_outside_window_fails(tank, capsys):
    problems = kick_post.judge(3, kick_wave(tank=tank))
    assert len(problems) == 8
    assert all("outside" in problem for problem in problems)


def test_kick_dead_stage_fails(capsys):
    problems = kick_post.judge(3, kick_wave(scale=10e-6))
    assert len(problems) == 2
    assert all("below 100 uV" in problem for problem in problems)

