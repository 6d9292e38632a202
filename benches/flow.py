# ==============================================================================
# flow.py    Decoder's OpenROAD flow, slack and routing violations
# ==============================================================================

import math
import re
import subprocess
import time
from pathlib import Path

import sim

# ------------------------------------------------------------------------------
# Flow outputs
# ------------------------------------------------------------------------------

CORNERS   = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CHECKS    = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
ENDPOINTS = tuple(f"therm[{line}]" for line in range(15))
ORFS_PART = Path("orfs") / "{kind}" / "ihp-sg13g2" / "rf_decoder" / "base"
DRC_FILE  = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
ROUTED    = "6_final.v"

DECODER_PORTS = ["vdd", "vss"] + [f"code{bit}" for bit in range(4)] + [f"therm{line}" for line in range(15)]
SUPPLIES      = {"VDD": "vdd", "VSS": "vss"}
SIMULATED     = "rf_decoder_simulated"
PROOF_TEXT    = "SAT proof finished - no model found: SUCCESS!"

# A row's slack is checked against its own required and actual times, to
# 0.2 ps, so that a shifted or swapped column cannot pass as a slack.
SLACK_TOL = 2e-4

ENDPOINT_ROW = re.compile(r"^(\S+) \(([^)]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP_ROW    = re.compile(r"^(\S+) group \S+$")
HEADER_ROWS  = (re.compile(r"^Required\s+Actual$"),
                re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
                re.compile(r"^-+$"))


# ------------------------------------------------------------------------------
# Slack reports
# ------------------------------------------------------------------------------

def endpoint_slacks(text, corner, source="slack report"):
    """Slack of every endpoint, by check, from one corner's report_checks -format end."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != f"corner {corner}" or lines[1] != f"liberty {CORNERS[corner]}":
        raise sim.BenchError(f"{source}: not the {corner} corner's report with {CORNERS[corner]}")

    slacks = {}
    check = None
    for line in lines[2:]:
        if line.startswith("check "):
            check = line.split(" ", 1)[1]
            if check not in CHECKS or check in slacks:
                raise sim.BenchError(f"{source}: unexpected section '{line}'")
            slacks[check] = {}
            continue
        if check is None:
            raise sim.BenchError(f"{source}: '{line}' before any check")
        group = GROUP_ROW.match(line)
        if group:
            if group.group(1) != CHECKS[check]:
                raise sim.BenchError(f"{source}: {group.group(1)} group under the {check} check")
            continue
        if any(header.match(line) for header in HEADER_ROWS):
            continue
        row = ENDPOINT_ROW.match(line)
        if not row:
            raise sim.BenchError(f"{source}: unparsed line '{line}'")
        name, _, required, actual, slack, flag = row.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if check == "setup" else actual - required
        if abs(slack - expected) > SLACK_TOL or (flag == "MET") != (slack >= 0.0):
            raise sim.BenchError(f"{source}: inconsistent {check} row for {name}")
        if name in slacks[check]:
            raise sim.BenchError(f"{source}: {name} listed twice under {check}")
        slacks[check][name] = slack

    for check in CHECKS:
        if check not in slacks:
            raise sim.BenchError(f"{source}: no {check} section")
        untimed = [name for name in ENDPOINTS if name not in slacks[check]]
        if untimed:
            raise sim.BenchError(f"{source}: {', '.join(untimed)} not timed for {check}")
    return slacks


def worst_slack(slacks):
    """Lowest slack over every check and endpoint, with where it lies."""
    worst = None
    for check, rows in slacks.items():
        for name, slack in rows.items():
            if not math.isfinite(slack):
                raise sim.BenchError(f"{check} slack of {name} is not finite")
            if worst is None or slack < worst[0]:
                worst = (slack, check, name)
    if worst is None:
        raise sim.BenchError("no slack to judge")
    return worst


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def drc_violations(text, source="DRC report"):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    expected = "violation type:"
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(expected):
            raise sim.BenchError(f"{source}: unparsed line '{line}'")
        if line.startswith("violation type:"):
            count += 1
            expected = "srcs:"
        elif line.startswith("srcs:"):
            expected = "bbox"
        else:
            expected = "violation type:"
    if expected != "violation type:":
        raise sim.BenchError(f"{source}: last violation is incomplete")
    return count


def logged_violations(text, source="route log"):
    """Violations that the detailed router's log gives after its last iteration."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise sim.BenchError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, flags=re.MULTILINE)
    if not counts:
        raise sim.BenchError(f"{source}: no count of violations")
    return int(counts[-1])


def route_violations(drc_text, log_text):
    counted = drc_violations(drc_text)
    logged = logged_violations(log_text)
    if counted != logged:
        raise sim.BenchError(f"DRC report lists {counted} violations but the route log gives {logged}")
    return counted


# ------------------------------------------------------------------------------
# Simulated decoder against the routed one
# ------------------------------------------------------------------------------

def subcircuits(spice_text, source="netlist"):
    """Ports and instance lines of every subcircuit, by name."""
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 1:
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif current is not None and not keyword.startswith("."):
            circuits[current][1].append(words)
        elif keyword.startswith(".subckt") or keyword.startswith(".ends"):
            raise sim.BenchError(f"{source}: misplaced '{line.strip()}'")
    if current is not None:
        raise sim.BenchError(f"{source}: subcircuit {current} has no .ends")
    return circuits


def simulated_verilog(spice_text, source="netlist"):
    """The simulated rf_decoder subcircuit as a Verilog module of kit cells."""
    circuits = subcircuits(spice_text, source)
    ports, body = circuits.get("rf_decoder", (None, None))
    if ports != DECODER_PORTS or not body:
        raise sim.BenchError(f"{source}: no rf_decoder subcircuit with ports {' '.join(DECODER_PORTS)}")

    wires = set()
    instances = []
    for words in body:
        name, nets, cell = words[0], words[1:-1], words[-1]
        if not name.lower().startswith("x") or cell not in circuits or cell == "rf_decoder":
            raise sim.BenchError(f"{source}: '{' '.join(words)}' is not an instance of a listed cell")
        pins = circuits[cell][0]
        if len(pins) != len(nets):
            raise sim.BenchError(f"{source}: {name} has {len(nets)} nets for {len(pins)} pins of {cell}")
        connections = []
        for pin, net in zip(pins, nets):
            if pin in SUPPLIES:
                if net != SUPPLIES[pin]:
                    raise sim.BenchError(f"{source}: {name} has {pin} on {net}")
                continue
            bus = re.fullmatch(r"(code|therm)(\d+)", net)
            if bus:
                signal = f"{bus.group(1)}[{bus.group(2)}]"
            else:
                signal = f"\\{net} "
                wires.add(signal)
            connections.append(f".{pin}({signal})")
        instances.append(f"  {cell} \\{name} ({', '.join(connections)});")

    lines = [f"module {SIMULATED} (input [3:0] code, output [14:0] therm);"]
    lines += [f"  wire {wire};" for wire in sorted(wires)]
    lines += instances + ["endmodule", ""]
    return "\n".join(lines)


def check_equivalence(netlist, routed, work):
    """Prove with Yosys that the simulated and the routed decoder give the same lines."""
    work = work.resolve()
    simulated = work / "simulated_decoder.v"
    simulated.write_text(simulated_verilog(read(netlist), str(netlist)))
    routed = Path(routed).resolve()
    liberty = Path(sim.variable("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    script = (f"read_liberty -ignore_miss_func {liberty}; read_verilog {simulated}; read_verilog {routed}; "
              f"miter -equiv -flatten -make_assert {SIMULATED} rf_decoder miter; hierarchy -top miter; "
              "sat -verify -prove-asserts miter")
    log = work / "equivalence.log"
    with open(log, "w") as log_file:
        result = subprocess.run(["yosys", "-p", script], cwd=work, stdout=log_file, stderr=subprocess.STDOUT)
    if result.returncode != 0 or PROOF_TEXT not in read(log):
        raise sim.BenchError(f"the routed decoder differs from the simulated one, see {log}")
    sim.note("the routed decoder is equivalent to the simulated one")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise sim.BenchError(f"{path} does not exist")
    return path.read_text(errors="replace")


def run_flow(work):
    log = work / "make.log"
    sim.note(f"running the OpenROAD flow in {work}, log in {log}")
    start = time.monotonic()
    with open(log, "w") as log_file:
        result = subprocess.run(["make", "--no-print-directory", f"FLOW_WORK={work}", "flow"],
                                cwd=sim.ROOT, stdout=log_file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        for line in read(log).splitlines()[-20:]:
            sim.note(line)
        raise sim.BenchError(f"the flow exited with {result.returncode}, see {log}")
    sim.note(f"flow and timing took {time.monotonic() - start:.0f} s")


def bench():
    work = sim.run_dir() / "flow"
    if work.exists():
        raise sim.BenchError(f"{work} exists already")
    work.mkdir()
    run_flow(work)
    check_equivalence(Path(sim.variable("SIGNOFF_NETLIST")), work / str(ORFS_PART).format(kind="results") / ROUTED, work)

    for corner in CORNERS:
        path = work / f"slack_{corner}.rpt"
        slacks = endpoint_slacks(read(path), corner, str(path))
        for check in CHECKS:
            slack, _, name = worst_slack({check: slacks[check]})
            sim.note(f"{corner} corner, worst {check} slack {slack:.4f} ns at {name}")
        sim.figure(f"slack_{corner}_ns", worst_slack(slacks)[0])

    drc = work / str(ORFS_PART).format(kind="reports") / DRC_FILE
    log = work / str(ORFS_PART).format(kind="logs") / ROUTE_LOG
    violations = route_violations(read(drc), read(log))
    print(f"route_violations = {violations}", flush=True)


if __name__ == "__main__":
    sim.main(bench)
