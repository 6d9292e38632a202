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

import codestep_post  # noqa: E402
import kick_post  # noqa: E402
import sim  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = sim.PERIOD


# ------------------------------------------------------------------------------
# Code bits
# ------------------------------------------------------------------------------

def fixture_code_drives():
    """Each code drive's DC value and PWL levels as functions of code and next_code."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    argument_a, argument_b, body = re.search(r"^\.func\s+code_bit\((\w+),\s*(\w+)\)\s*\{(.*)\}\s*$",
                                             text, flags=re.MULTILINE).groups()

    def code_bit(value, bit):
        return eval(body, {"floor": math.floor, argument_a: value, argument_b: bit})

    drives = {}
    for bit, dc, pwl in re.findall(r"^Vcode(\d)\s+\S+\s+0\s+DC\s+\{(.*?)\}\s+PWL\((.*)\)\s*$",
                                   text, flags=re.MULTILINE):
        drives[int(bit)] = (dc, re.findall(r"\{(.*?)\}", pwl))
    return drives, code_bit


@pytest.mark.parametrize("code, next_code", [(c, 15 - c) for c in range(16)] + [(8, 0), (0, 8)])
def test_fixture_code_bits(code, next_code):
    drives, code_bit = fixture_code_drives()
    assert sorted(drives) == [0, 1, 2, 3]
    names = {"floor": math.floor, "code_bit": code_bit, "vdd": 1.2, "code": code,
             "next_code": next_code, "t_code": 5e-9, "ctrl_edge": 200e-12}
    for bit, (dc, pwl) in drives.items():
        before = 1.2 * ((code >> bit) & 1)
        after = 1.2 * ((next_code >> bit) & 1)
        values = [eval(expression, names) for expression in pwl]
        assert eval(dc, names) == pytest.approx(before)
        assert values == pytest.approx([before, 5e-9, before, 5.2e-9, after])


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


def wake_part(stop=1.3e-6, drift_db_per_us=0.0, offset=0.0):
    t = np.arange(0.0, stop, PERIOD / 32)
    amplitude = 0.03 * 10 ** (drift_db_per_us * t / 1e-6 / 20.0)
    half = 0.5 * amplitude * np.sin(2 * np.pi * t / PERIOD)
    level = 0.30 + offset * np.exp(-t / 100e-9)
    return {"time": t, "ifp": 0.35 + half, "ifn": 0.35 - half, "x1p": level + half, "x1n": level - half,
            "x2p": level + 2 * half, "x2n": level - 2 * half, "z1": 0.55 - offset * np.exp(-t / 100e-9),
            "z2": np.full(len(t), 0.56), "x1": level, "x2": level}


def test_wake_release_errors_against_the_operating_point():
    part = wake_part(offset=0.05)
    levels = {"z1": 0.55, "z2": 0.55, "x1": 0.30, "x2": 0.29}
    errors = wake.release_errors(part, 100e-9, levels)
    decay = 0.05 * math.exp(-(100e-9 - PERIOD / 2) / 100e-9)
    assert errors["z1"] == pytest.approx(-decay, rel=0.01)
    assert errors["x1"] == pytest.approx(decay, rel=0.01)
    assert errors["z2"] == pytest.approx(0.01, abs=1e-9)
    assert errors["x2"] == pytest.approx(0.01 + decay, rel=0.01)


def test_wake_release_errors_need_every_level():
    with pytest.raises(KeyError):
        wake.release_errors(wake_part(), 100e-9, {"z1": 0.55, "x1": 0.3, "x2": 0.3})


@pytest.mark.parametrize("rate", [0.3, -0.3])
def test_wake_drift_of_the_output(rate):
    drift = wake.drift(wake_part(drift_db_per_us=rate))
    assert drift == pytest.approx(abs(rate) * (500e-9 - 20 * PERIOD) / 1e-6, abs=0.02)


def test_wake_swing_takes_the_larger_side():
    part = wake_part()
    assert wake.swing(part, "x1p") == pytest.approx(0.015, rel=1e-3)
    assert wake.swing(part, "x2n") == pytest.approx(0.030, rel=1e-3)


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
            "y1": np.full(len(t), tank + 0.61), "y2": np.full(len(t), tank + 0.59)}


def test_kick_judge_prints_both_ratios(capsys):
    assert kick_post.judge(3, kick_wave()) == []
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert [line.split(" = ")[0] for line in figures] == ["decay_ratio", "decay_ratio",
                                                          "m2_vgs_res1_mv", "m2_vgs_res2_mv"]
    assert float(figures[0].split(" = ")[1]) < 0.05
    assert float(figures[2].split(" = ")[1]) == pytest.approx(610.0, abs=0.5)
    assert float(figures[3].split(" = ")[1]) == pytest.approx(590.0, abs=0.5)


@pytest.mark.parametrize("tank", [0.10, 0.65])
def test_kick_tank_outside_window_fails(tank, capsys):
    problems = kick_post.judge(3, kick_wave(tank=tank))
    assert len(problems) == 8
    assert all("outside" in problem for problem in problems)


def test_kick_dead_stage_fails(capsys):
    problems = kick_post.judge(3, kick_wave(scale=10e-6))
    assert len(problems) == 2
    assert all("below 100 uV" in problem for problem in problems)


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

def test_codestep_runs_match_the_deck():
    text = (ROOT / "benches" / "codestep.sp").read_text()
    firsts = [int(value) for value in re.findall(r"^alterparam code = (\d+)$", text, flags=re.MULTILINE)]
    seconds = [int(value) for value in re.findall(r"^alterparam next_code = (\d+)$", text, flags=re.MULTILINE)]
    files = re.findall(r"^wrdata (\S+)", text, flags=re.MULTILINE)
    assert list(zip(firsts, seconds)) == list(codestep_post.RUNS)
    assert files == [codestep_post.run_file(number) for number in range(len(codestep_post.RUNS))]


def codestep_wave(first, second, q_kick=20.0, q_step=10.0, scale=2e-3, step=5e-3, vdd=1.2):
    t = np.arange(350e-9, 577e-9, PERIOD / 50)
    w0 = 2 * np.pi / PERIOD

    def ring(t_start, q, size):
        s = np.clip(t - t_start, 0.0, None)
        return size * (s / PERIOD) * np.exp(-w0 * s / (2 * q)) * np.sin(w0 * s)

    def pin(bit):
        before = vdd * ((first >> bit) & 1)
        after = vdd * ((second >> bit) & 1)
        return np.where(t < codestep_post.T_CODE + 0.2e-9, before, after)

    differential = ring(codestep_post.T_KICK, q_kick, scale)
    common = 0.3 + step * (t > codestep_post.T_CODE) + ring(codestep_post.T_CODE, q_step, scale)
    return {"time": t, "outp": 0.35 + differential / 2, "outn": 0.35 - differential / 2,
            "x1p": common, "x1n": common, "x2p": common, "x2n": common,
            "code0": pin(0), "code3": pin(3)}


def write_codestep(folder, growing=None):
    for number, (first, second) in enumerate(codestep_post.RUNS):
        q_kick = -50.0 if number == growing else 20.0
        wave = codestep_wave(first, second, q_kick=q_kick)
        np.savetxt(folder / codestep_post.run_file(number),
                   np.column_stack([wave[name] for name in codestep_post.COLUMNS]))


def worst_figure(text):
    return float(re.search(r"^worst_ratio = (\S+)$", text, flags=re.MULTILINE).group(1))


def test_codestep_judge_names_kick_and_step(capsys):
    ratios, problems = codestep_post.judge(0, codestep_wave(8, 0), 1.2)
    assert problems == []
    assert sorted(ratios) == ["step 8 to 0, kick", "step 8 to 0, step"]
    assert all(ratio < 0.05 for ratio in ratios.values())
    assert "=" not in capsys.readouterr().out


def test_codestep_kick_only_run_has_no_step():
    ratios, problems = codestep_post.judge(6, codestep_wave(0, 0), 1.2)
    assert problems == []
    assert list(ratios) == ["kick 100 mV at code 0, kick"]


@pytest.mark.parametrize("growing", [0, 5])
def test_codestep_post_takes_the_worst_run(tmp_path, monkeypatch, capsys, growing):
    write_codestep(tmp_path, growing=growing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codestep_post.post()
    out = capsys.readouterr().out
    assert worst_figure(out) > 1.0
    first, second = codestep_post.RUNS[growing]
    assert f"worst: step {first} to {second}, kick" in out


def test_codestep_post_of_a_stable_filter(tmp_path, monkeypatch, capsys):
    write_codestep(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codestep_post.post()
    assert worst_figure(capsys.readouterr().out) < 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_codestep_worst_in_either_order(order):
    ratios = dict(list({"step 8 to 0, kick": 0.3, "step 0 to 8, step": 0.7, "step 8 to 15, kick": 0.1}.items())[::order])
    assert codestep_post.worst(ratios) == ("step 0 to 8, step", 0.7)


def test_codestep_code_that_never_moved_fails():
    wave = codestep_wave(8, 8)
    problems = codestep_post.code_problems(wave, 8, 0, 1.2)
    assert len(problems) == 1
    assert "code3" in problems[0]


def test_codestep_dead_step_fails():
    ratios, problems = codestep_post.judge(0, codestep_wave(8, 0, scale=10e-6, step=0.0), 1.2)
    assert ratios == {}
    assert len(problems) == 2
    assert all("below 100 uV" in problem for problem in problems)


def test_codestep_post_missing_run_fails(tmp_path, monkeypatch):
    write_codestep(tmp_path)
    (tmp_path / codestep_post.run_file(3)).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(sim.MeasureError):
        codestep_post.post()


def test_codestep_post_garbled_run_fails(tmp_path, monkeypatch):
    write_codestep(tmp_path)
    (tmp_path / codestep_post.run_file(2)).write_text("0.0 0.35 0.35 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(sim.MeasureError):
        codestep_post.post()
