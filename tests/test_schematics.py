# ==============================================================================
# test_schematics.py    Generated bias schematic matches its generator
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bias_schematic_is_its_generator_output(tmp_path):
    written = tmp_path / "bias.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "bias_sch.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "bias.sch").read_text()
