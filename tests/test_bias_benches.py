# ==============================================================================
# test_bias_benches.py    Start-up, hold and leakage measurements of the bias
# ==============================================================================

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pd_post  # noqa: E402
import power_post  # noqa: E402
import sim  # noqa: E402
import startup_post as sp  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


# ------------------------------------------------------------------------------
# Start-up record
# ------------------------------------------------------------------------------

def ramp(t, start, width, v0, v1):
    """v0 before start, a straight ramp over width, v1 after."""
    return v0 + (v1 - v0) * np.clip((t - start) / width, 0.0, 1.0)


def startup_wave(stop=sp.T_STOP + 0.1e-9, taus=(20e-9,) * 6, second_taus=None, run_delay=40e-9,
                 width=100e-9, os_fall=1e-9, osb_rise=0.5e-9, skew=0.0, os_low_before=False):
    t = np.arange(0.0, stop, 0.1e-9)
    second_taus = second_taus or taus
    wave = {"vdd": np.full_like(t, VDD)}

    run = np.zeros_like(t)
    os = np.full_like(t, VDD)
    osb = np.zeros_like(t)
    for edge, stop_time in ((sp.T_ENABLE, sp.T_DISABLE), (sp.T_REENABLE, None)):
        run_time = edge + run_delay
        release = run_time + width
        on = (t >= edge) if stop_time is None else (t >= edge) & (t < stop_time + 2e-9)
        run = np.where(on, ramp(t, run_time - 0.1e-9, 0.2e-9, 0.0, VDD), run)
        os = np.where(on, ramp(t, release - os_fall / 2, os_fall, VDD, 0.0), os)
        osb = np.where(on, ramp(t, release + skew - osb_rise / 2, osb_rise, 0.0, VDD), osb)
    if os_low_before:
        os = np.where(t < sp.T_ENABLE, 0.0, os)
    wave["run"], wave["os"], wave["osb"] = run, os, osb

    finals = (0.34, 0.67, 0.55, 0.63, 0.84, 0.95)
    for name, final, tau, second in zip(sp.LINES, finals, taus, second_taus):
        first = final * (1.0 - np.exp(-np.clip(t - sp.T_ENABLE, 0.0, None) / tau))
        again = final * (1.0 - np.exp(-np.clip(t - sp.T_REENABLE, 0.0, None) / second))
        wave[name] = np.where(t < sp.T_DISABLE, first, np.where(t < sp.T_REENABLE, 0.0, again))
    return t, wave


def write_startup(folder, t, wave):
    columns = [t] + [wave[name] for name in sp.COLUMNS]
    np.savetxt(folder / "startup.dat", np.column_stack(columns))


def run_startup(folder, monkeypatch, capsys, **options):
    write_startup(folder, *startup_wave(**options))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    sp.post()
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.MULTILINE)}


@pytest.mark.parametrize("slow", [0, 5])
def test_startup_takes_the_slowest_line(tmp_path, monkeypatch, capsys, slow):
    taus = [10e-9] * 6
    taus[slow] = 30e-9
    figures = run_startup(tmp_path, monkeypatch, capsys, taus=taus)
    assert figures["settle_ns"] == pytest.approx(30.0 * math.log(100.0), abs=0.2)


def test_startup_takes_the_slower_enable(tmp_path, monkeypatch, capsys):
    figures = run_startup(tmp_path, monkeypatch, capsys, taus=[10e-9] * 6, second_taus=[25e-9] * 6)
    assert figures["settle_ns"] == pytest.approx(25.0 * math.log(100.0), abs=0.2)


def test_hold_timing(tmp_path, monkeypatch, capsys):
    figures = run_startup(tmp_path, monkeypatch, capsys, run_delay=40e-9, width=100e-9,
                          os_fall=1e-9, osb_rise=0.5e-9, skew=0.3e-9)
    assert figures["hold_ns"] == pytest.approx(100.0, abs=0.05)
    assert figures["hold_short_ns"] == pytest.approx(100.0, abs=0.05)
    assert figures["release_ns"] == pytest.approx(140.0, abs=0.05)
    assert figures["os_edge_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["os_skew_ns"] == pytest.approx(0.3, abs=0.02)


def test_hold_skew_keeps_its_sign(tmp_path, monkeypatch, capsys):
    figures = run_startup(tmp_path, monkeypatch, capsys, skew=-0.4e-9)
    assert figures["os_skew_ns"] == pytest.approx(-0.4, abs=0.02)


def test_unsettled_line_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, *startup_wave(taus=[10e-9] * 5 + [150e-9]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.BenchError, match="still moves"):
        sp.post()


def test_os_low_before_enable_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, *startup_wave(os_low_before=True))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.BenchError, match="while en is low"):
        sp.post()


def test_hold_that_never_ends_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, *startup_wave(width=2e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.MeasureError):
        sp.post()


def test_short_startup_record_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, *startup_wave(stop=1.0e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.BenchError):
        sp.post()


@pytest.mark.parametrize("case", [None, "wrdata_text.dat"])
def test_missing_or_garbled_startup_record_fails(tmp_path, monkeypatch, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "startup.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.MeasureError):
        sp.post()


# ------------------------------------------------------------------------------
# Power-down branches
# ------------------------------------------------------------------------------

def run_pd(folder, monkeypatch, capsys, branches="pd_branches.dat"):
    shutil.copy(CASES / "pd_idd.dat", folder / "pd.dat")
    shutil.copy(CASES / branches, folder / "pd_branches.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    pd_post.post()
    return capsys.readouterr().out


def test_pd_figures_and_largest_branch(tmp_path, monkeypatch, capsys):
    out = run_pd(tmp_path, monkeypatch, capsys)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.MULTILINE)}
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["bias_idd_ua"] == pytest.approx(0.6, rel=1e-3)
    branches = re.findall(r"^branch (\S+) (\S+) uA$", out, flags=re.MULTILINE)
    assert [name for name, _ in branches] == ["xres1.xindp.xm2", "xlines.xmpn", "xcore.xmp1", "xhold.xmoc1"]
    assert float(branches[0][1]) == pytest.approx(1.0)
    assert "unlisted 0.400 uA" in out
    assert "=" not in out.replace(" = ", "")


def test_pd_ranking_in_either_order():
    currents = {"xcore.xmp1": 0.2e-6, "xres1.xindp.xm2": 1.0e-6, "xlines.xmpn": 0.3e-6}
    expected = ["xres1.xindp.xm2", "xlines.xmpn", "xcore.xmp1"]
    assert [name for name, _ in pd_post.ranked(currents)] == expected
    reversed_currents = dict(reversed(list(currents.items())))
    assert [name for name, _ in pd_post.ranked(reversed_currents)] == expected


def test_pd_block_totals():
    totals = pd_post.block_totals({"xres1.xindp.xm2": 1.0, "xres1.xindn.xm2": 0.5, "xcore.xmp1": 0.25})
    assert totals == {"xres1": 1.5, "xcore": 0.25}


@pytest.mark.parametrize("case", ["pd_branches_garbled.dat", "pd_branches_unknown.dat", "wrdata_empty.dat"])
def test_pd_bad_branch_table_fails(tmp_path, monkeypatch, capsys, case):
    with pytest.raises(sim.BenchError):
        run_pd(tmp_path, monkeypatch, capsys, case)


def test_pd_missing_branch_table_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "pd_idd.dat", tmp_path / "pd.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.BenchError):
        pd_post.post()


# ------------------------------------------------------------------------------
# Enabled power
# ------------------------------------------------------------------------------

def test_power_and_bias_current(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "power_supply.dat", tmp_path / "power.dat")
    shutil.copy(CASES / "power_branches.dat", tmp_path / "power_branches.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    power_post.post()
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, flags=re.MULTILINE)}
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-3)
    assert figures["bias_ua"] == pytest.approx(30.0, rel=1e-3)


def test_power_without_branch_table_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "power_supply.dat", tmp_path / "power.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.BenchError):
        power_post.post()
