# ==============================================================================
# test_flow.py    Flow bench's report readers and equivalence
# ==============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import flow  # noqa: E402
import sim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def slacks(name, corner="slow"):
    return flow.endpoint_slacks(text(name), corner, name)


# ------------------------------------------------------------------------------
# Slack reports
# ------------------------------------------------------------------------------

def test_known_report_gives_its_worst_slack():
    rows = slacks("flow_slack_slow.rpt")
    assert len(rows["setup"]) == 15 and len(rows["hold"]) == 15
    assert rows["setup"]["therm[13]"] == pytest.approx(2.6583, abs=1e-6)
    assert flow.worst_slack({"setup": rows["setup"]})[0] == pytest.approx(2.6583, abs=1e-6)
    assert flow.worst_slack(rows) == (pytest.approx(0.5636, abs=1e-6), "hold", "therm[7]")


def test_violated_setup_keeps_its_sign():
    assert flow.worst_slack(slacks("flow_slack_setup_violated.rpt")) == \
        (pytest.approx(-0.2417, abs=1e-6), "setup", "therm[13]")


def test_violated_hold_listed_last_is_found():
    assert flow.worst_slack(slacks("flow_slack_hold_violated.rpt")) == \
        (pytest.approx(-0.0364, abs=1e-6), "hold", "therm[7]")


@pytest.mark.parametrize("order", [1, -1])
def test_worse_of_two_in_either_order(order):
    setup = dict(list({"therm[0]": 0.40, "therm[1]": -0.30}.items())[::order])
    hold = {"therm[0]": 0.10}
    checks = dict(list({"setup": setup, "hold": hold}.items())[::order])
    assert flow.worst_slack(checks) == (-0.30, "setup", "therm[1]")
    checks["hold"] = {"therm[0]": -0.50}
    assert flow.worst_slack(checks) == (-0.50, "hold", "therm[0]")


@pytest.mark.parametrize("name", ["flow_slack_untimed.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_swapped.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(sim.BenchError):
        slacks(name)


def test_report_of_another_corner_fails():
    with pytest.raises(sim.BenchError):
        slacks("flow_slack_slow.rpt", corner="fast")


def test_empty_report_fails():
    with pytest.raises(sim.BenchError):
        flow.endpoint_slacks("", "slow")
    with pytest.raises(sim.BenchError):
        flow.worst_slack({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(sim.BenchError):
        flow.read(tmp_path / "slack_slow.rpt")


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_route_with_violations_counts_them():
    assert flow.route_violations(text("flow_route_drc_five.rpt"), text("flow_route_five.log")) == 5


def test_clean_route_counts_zero():
    assert flow.route_violations(text("flow_route_drc_clean.rpt"), text("flow_route_clean.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(sim.BenchError):
        flow.route_violations(text("flow_route_drc_clean.rpt"), text("flow_route_five.log"))
    with pytest.raises(sim.BenchError):
        flow.route_violations(text("flow_route_drc_five.rpt"), text("flow_route_clean.log"))


def test_truncated_drc_report_fails():
    with pytest.raises(sim.BenchError):
        flow.drc_violations(text("flow_route_drc_truncated.rpt"))
    with pytest.raises(sim.BenchError):
        flow.drc_violations("violation type: Short\nsomething else\n")


def test_unfinished_route_log_fails():
    unfinished = text("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(sim.BenchError):
        flow.logged_violations(unfinished)
    with pytest.raises(sim.BenchError):
        flow.logged_violations("[INFO DRT-0198] Complete detail routing.\n")


# ------------------------------------------------------------------------------
# Simulated decoder against the routed one
# ------------------------------------------------------------------------------

def test_simulated_netlist_becomes_verilog():
    verilog = flow.simulated_verilog(text("flow_decoder.spice"))
    assert "module rf_decoder_simulated (input [3:0] code, output [14:0] therm);" in verilog
    assert "  sg13g2_nand2b_1 \\x_24_ (.Y(therm[1]), .A_N(code[1]), .B(\\_05_ ));" in verilog
    assert verilog.count("sg13g2_") == 21


def test_short_instance_fails():
    with pytest.raises(sim.BenchError):
        flow.simulated_verilog(text("flow_decoder_short_instance.spice"))


def test_netlist_without_decoder_fails():
    with pytest.raises(sim.BenchError):
        flow.simulated_verilog(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(sim.BenchError):
        flow.simulated_verilog(text("flow_decoder.spice").replace(".ends\n", "", 1).rsplit(".ends", 1)[0])


def equivalence(tmp_path, name):
    if shutil.which("yosys") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("yosys and PDK_ROOT are needed for the equivalence check")
    flow.check_equivalence(CASES / name, CASES / "flow_routed.v", tmp_path)


def test_routed_decoder_is_the_simulated_one(tmp_path):
    equivalence(tmp_path, "flow_decoder.spice")
    assert flow.PROOF_TEXT in (tmp_path / "equivalence.log").read_text()


def test_swapped_pins_are_not_equivalent(tmp_path):
    with pytest.raises(sim.BenchError):
        equivalence(tmp_path, "flow_decoder_swapped.spice")
    assert "SAT proof finished - model found: FAIL!" in (tmp_path / "equivalence.log").read_text()
