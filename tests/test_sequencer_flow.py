import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "flow_report.log").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
NETLIST = (CASES / "flow_final.v").read_text()


# slack

def test_slack_known_answer():
    slack = sequencer_flow.slack_by_corner(REPORT)
    assert slack == {"slow": (4.25, 0.20), "fast": (5.94, 0.13)}
    assert sequencer_flow.worst_slack(slack) == (4.25, 0.13)


@pytest.mark.parametrize("slow, fast", [((-0.3, 0.5), (0.2, -0.1)), ((0.2, -0.1), (-0.3, 0.5))],
                         ids=["setup slow", "setup fast"])
def test_worst_slack_in_both_orders(slow, fast):
    assert sequencer_flow.worst_slack({"slow": slow, "fast": fast}) == (-0.3, -0.1)


def test_negative_slack_is_read_with_its_sign():
    text = REPORT.replace("hold_slack fast 0.13", "hold_slack fast -0.13")
    assert sequencer_flow.worst_slack(sequencer_flow.slack_by_corner(text))[1] == -0.13


@pytest.mark.parametrize("old, new", [
    ("hold_slack fast 0.13\n", ""),
    ("setup_slack slow 4.25\n", ""),
    ("setup_slack slow 4.25", "setup_slack slow four"),
    ("hold_slack slow 0.20", "hold_slack slow INF"),
], ids=["no fast hold", "no slow setup", "garbled", "no timed path"])
def test_bad_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.slack_by_corner(REPORT.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.slack_by_corner("")


# violations

def test_violations_known_answer():
    # the antenna count appears twice, before and after repair, and the last one stands
    assert sequencer_flow.route_violations(ROUTE) == 3 + 2


@pytest.mark.parametrize("text", [
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__antenna__violating__nets": 2,', '"detailedroute__antenna__violating__nets": "2",'),
    ROUTE[:40],
    "",
], ids=["no drc count", "text count", "cut", "empty"])
def test_bad_metrics_fail(text):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.route_violations(text)


# cells

def test_cells_known_answer():
    masters = sequencer_flow.cell_masters(NETLIST)
    assert masters["clock_gate"] == "sky130_fd_sc_hd__dlclkp_1"
    assert len(masters) == 4
    sequencer_flow.check_cells(masters)


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__dlclkp_1 clock_gate", "sky130_fd_sc_hd__dlclkp_2 clock_gate"),
    ("sky130_fd_sc_hd__dlclkp_1 clock_gate", "sky130_fd_sc_hd__dlclkp_1 clock_gate_1"),
    ("sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8 clkbuf_0_clk"),
], ids=["resized", "renamed", "lpflow"])
def test_changed_cells_fail(old, new):
    assert old in NETLIST
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.check_cells(sequencer_flow.cell_masters(NETLIST.replace(old, new)))


def test_netlist_without_cells_fails():
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.cell_masters("module sequencer (clk);\nendmodule\n")


# ports

def test_ports_known_answer():
    assert sequencer_flow.module_ports(NETLIST) == {"clk", "pd", "ready", "clki"}


def test_ports_across_lines():
    text = "module sequencer (arr_b,\n    clamp_b0,\n    ret1);\n output arr_b;\nendmodule\n"
    assert sequencer_flow.module_ports(text) == {"arr_b", "clamp_b0", "ret1"}


def test_ports_compared_both_ways():
    ports = sequencer_flow.module_ports(NETLIST)
    sequencer_flow.check_ports(ports, set(ports))
    with pytest.raises(sequencer_flow.FlowError, match="missing pd"):
        sequencer_flow.check_ports(ports - {"pd"}, ports)
    with pytest.raises(sequencer_flow.FlowError, match="extra ret0"):
        sequencer_flow.check_ports(ports | {"ret0"}, ports)


@pytest.mark.parametrize("text", [
    NETLIST.replace("module sequencer", "module other"),
    NETLIST.replace("(clk, pd, ready, clki);", "(clk, pd ready, clki);"),
    "",
], ids=["other module", "garbled", "empty"])
def test_bad_port_list_fails(text):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.module_ports(text)


# the flow itself

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(sequencer_flow.FlowError, match="FLOW_HOME"):
        sequencer_flow.flow(tmp_path / "work", 1)
