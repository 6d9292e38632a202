# ==============================================================================
# sim.py    Deck writing, ngspice runs and figure output
# ==============================================================================

import math
import os
import subprocess
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------
# Benches start in the project root, and the decks name their includes from it.

ROOT        = Path.cwd()
TARGET_HZ   = 403.5e6
PERIOD      = 1.0 / TARGET_HZ
CODES       = range(16)
NOMINAL     = 8
INCLUDES    = ("benches/probes.spice", "spice/boltpass.spice",
               "benches/fixture.spice")
DUT         = "xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass"
END_MARKER  = "bench deck complete"

# Benches that read operating points inside the section run its schematic
# under names of its own, which the extracted netlist leaves in place.
SCHEMATIC_INCLUDES = ("benches/probes.spice", "benches/fixture.spice", "build/spice/leaves_sch.spice",
                      "build/spice/resonator_sch.spice", "build/spice/boltpass_sch.spice")
SCHEMATIC_DUT      = DUT + "_sch"

# ngspice keeps going after most errors in a .control section, so its log is
# searched for these as well as checked for the end marker.
FATAL_TEXT  = ("error", "timestep too small", "singular matrix", "aborted", "failed!",
               "no such vector", "not available", "unknown parameter", "could not find")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def figure(name, value, digits=4):
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(text.replace("=", ":"), flush=True)


def main(body):
    # Every figure is read from either stream, so no failure text may carry
    # an equals sign, tracebacks included.
    try:
        body()
    except (BenchError, MeasureError, OSError) as problem:
        print(f"bench failed: {problem}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception:
        print(traceback.format_exc().replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)


# ------------------------------------------------------------------------------
# Run folder and environment
# ------------------------------------------------------------------------------

def variable(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_dir():
    folder = Path(variable("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")
    return folder


class Setup:
    def __init__(self):
        self.folder = run_dir()
        self.header = Path(variable("SIGNOFF_HEADER"))
        self.netlist = Path(variable("SIGNOFF_NETLIST"))
        self.vdd = float(variable("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        for include in INCLUDES:
            if not (ROOT / include).is_file():
                raise BenchError(f"{include} does not exist under {ROOT}")

    def path(self, name):
        return self.folder / name


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(setup, title, params, control, options=None, includes=INCLUDES, dut=DUT, extra=()):
    lines = [title, "", f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {include}" for include in includes]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    if options:
        lines.append(f".option {options}")
    lines += ["", dut, *extra, "", ".control", "set wr_singlescale"]
    lines += control
    lines += [f"echo {END_MARKER}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def check_log(log_path):
    text = log_path.read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if any(fatal in lowered for fatal in FATAL_TEXT):
            raise BenchError(f"ngspice, {log_path.name}: {line.strip()}")
    if END_MARKER not in text:
        raise BenchError(f"ngspice, {log_path.name}: the deck stopped before its end")
    return text


def run_deck(setup, name, text, outputs):
    """Write and run one deck, and check that it wrote every output afresh."""
    deck = setup.path(f"{name}.sp")
    log = setup.path(f"{name}.log")
    for output in outputs:
        setup.path(output).unlink(missing_ok=True)
    deck.write_text(text)

    note(f"running {deck.name}")
    with open(log, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=log_file,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    log_text = check_log(log)

    missing = [output for output in outputs if not setup.path(output).is_file()]
    if missing:
        raise BenchError(f"{deck.name} wrote no {', '.join(missing)}")
    return log_text


def refuse_klu(log_text):
    """KLU gives wrong .noise results, so a noise run that picked it fails."""
    if "using klu" in log_text.lower():
        raise BenchError("the noise run used KLU")


# ------------------------------------------------------------------------------
# ngspice print files
# ------------------------------------------------------------------------------

def load_prints(path):
    """Values of a file written by ngspice 'print ... > file', by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, text = line.rpartition(" = ")
        if not separator:
            raise BenchError(f"{path}:{number}: not a print line: {line.strip()}")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: NaN or infinite value")
        values.setdefault(name.strip(), value)
    if not values:
        raise BenchError(f"{path}: no values")
    return values
