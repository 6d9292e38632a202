# ==============================================================================
# test_rf_decoder_spice.py    Transistor-level decoder and converter checks
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
CONVERTER = ROOT / "rtl" / "netlist_to_spice.py"
SYNTH     = ROOT / "rtl" / "synth.tcl"

VDD          = 1.2
RAIL_MARGIN  = 0.1
CODES        = (0, 1, 7, 8, 14, 15)
SLOT         = 10e-9
EDGE         = 100e-12
SAMPLE_AFTER = 9e-9
TIMEOUT      = 300

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_root():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not kit.is_dir():
        pytest.fail(f"kit not found at {kit}")
    return kit


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def cell_spice():
    return kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def run_converter(netlist, output):
    return subprocess.run(
        [sys.executable, str(CONVERTER), str(netlist), str(output), "--cells", str(cell_spice())],
        capture_output=True, text=True, timeout=TIMEOUT)


# ------------------------------------------------------------------------------
# Decoder netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def decoder_spice(tmp_path_factory):
    work = tmp_path_factory.mktemp("rf_decoder")
    netlist = work / "rf_decoder.v"
    spice = work / "rf_decoder.spice"

    synth = subprocess.run([tool("yosys"), "-q", "-c", str(SYNTH), "--", str(netlist)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    assert synth.returncode == 0, synth.stdout + synth.stderr

    convert = run_converter(netlist, spice)
    assert convert.returncode == 0, convert.stdout + convert.stderr
    return spice


def write_deck(work, decoder):
    kit = kit_root()
    end = SLOT * len(CODES)

    sources = []
    for bit in range(4):
        points = []
        for slot, code in enumerate(CODES):
            level = VDD * ((code >> bit) & 1)
            start = slot * SLOT
            points.append(f"{start:.4g} {level:g} {start + SLOT - EDGE:.4g} {level:g}")
        sources.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")

    measures = []
    for slot, code in enumerate(CODES):
        at = slot * SLOT + SAMPLE_AFTER
        for line in range(15):
            measures.append(f".meas tran therm{line}_code{code} find v(therm{line}) at={at:.4g}")

    lines = [
        "* rf_decoder codes at the typical corner",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {decoder}",
        ".temp 25",
        "",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        *sources,
        "xdecoder vdd vss " + " ".join(f"code{bit}" for bit in range(4))
        + " " + " ".join(f"therm{line}" for line in range(15)) + " rf_decoder",
        "",
        ".save " + " ".join(f"v(therm{line})" for line in range(15)),
        f".tran 20p {end:.4g}",
        *measures,
        ".end",
    ]
    deck = work / "rf_decoder_codes.spice"
    deck.write_text("\n".join(lines) + "\n")

    osdi = kit / "libs.tech/ngspice/osdi"
    init = ["set num_threads=1"] + [f"osdi {osdi / model}" for model in OSDI_MODELS]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")
    return deck


# ------------------------------------------------------------------------------
# Transistor-level codes
# ------------------------------------------------------------------------------

def test_codes_reach_rails(decoder_spice, tmp_path):
    deck = write_deck(tmp_path, decoder_spice)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=TIMEOUT)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    values = {}
    for name, value in re.findall(r"^\s*(therm\d+_code\d+)\s*=\s*(\S+)", output, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            pytest.fail(f"measure {name} gave '{value}'")

    wrong = []
    for code in CODES:
        for line in range(15):
            name = f"therm{line}_code{code}"
            assert name in values, f"measure {name} did not run\n{output}"
            target = VDD if code > line else 0.0
            if abs(values[name] - target) > RAIL_MARGIN * VDD:
                wrong.append(f"{name} = {values[name]:.3f} V, expected {target:.1f} V")
    assert not wrong, "\n".join(wrong)


# ------------------------------------------------------------------------------
# Converter failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled_netlist.v", "expected ')'"),
    ("unknown_cell.v",    "cell 'sg13g2_thermo4_1'"),
    ("unknown_pin.v",     "pin 'C'"),
])
def test_converter_rejects(case, message, tmp_path):
    output = tmp_path / "rf_decoder.spice"
    run = run_converter(CASES / case, output)
    assert run.returncode != 0
    assert message in run.stderr, run.stderr
    assert not output.exists()
