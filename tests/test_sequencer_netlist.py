import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gate_spice.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SMALL_LIBRARY = CASES / "gate_netlist_cells.spice"
PAIR = CASES / "gate_netlist_pair.json"

SEQUENCER_PORTS = ("clk pd ret0 ret1 rst_n ready clki trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 "
                   "per_b3 wl_clamp vdd vss").split()
POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

PAIR_ANSWER = [
    ".subckt pair d clk rst_n q y vdd vss",
    "xflop clk net7 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
    "xgate d vdd vss vss vdd vdd net7 sky130_fd_sc_hd__and2_1",
    "xinverter q vss vss vdd vdd y sky130_fd_sc_hd__inv_1",
    ".ends pair",
]


def run(netlist, library, output, top="pair"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(library), str(output), "--top", top],
        capture_output=True, text=True)


def body(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


def kit_ports(path):
    text = path.read_text().replace("\n+", " ")
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def broken_case(tmp_path, change):
    design = json.loads(PAIR.read_text())
    change(design["modules"]["pair"])
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(design))
    return path


# known answers

@pytest.mark.parametrize("library", [KIT_LIBRARY, SMALL_LIBRARY], ids=["kit", "continued"])
def test_pair_known_answer(tmp_path, library):
    output = tmp_path / "pair.spice"
    result = run(PAIR, library, output)
    assert result.returncode == 0, result.stderr
    assert body(output) == PAIR_ANSWER


# inputs that must fail

def unknown_cell(module):
    module["cells"]["inverter"]["type"] = "sky130_fd_sc_hd__inv_99"


def unconnected_pin(module):
    del module["cells"]["flop"]["connections"]["RESET_B"]


def foreign_pin(module):
    module["cells"]["inverter"]["connections"]["Z"] = [6]


def shorted_ports(module):
    module["ports"]["y"]["bits"] = [5]


def floating_port(module):
    module["cells"]["inverter"]["connections"]["Y"] = [8]


def undriven_pin(module):
    module["cells"]["gate"]["connections"]["B"] = ["x"]


def missing_top(module):
    module.clear()


@pytest.mark.parametrize("change, message", [
    (unknown_cell, "not in the cell library"),
    (unconnected_pin, "pin RESET_B is unconnected"),
    (foreign_pin, "lacks"),
    (shorted_ports, "are the same net"),
    (floating_port, "port y reaches no cell"),
    (undriven_pin, "driven by 'x'"),
    (missing_top, "has no ports"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    output = tmp_path / "pair.spice"
    output.write_text("stale\n")
    result = run(broken_case(tmp_path, change), KIT_LIBRARY, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    result = run(CASES / "gate_netlist_garbled.json", KIT_LIBRARY, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.json", KIT_LIBRARY, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read gate netlist" in result.stderr


def test_missing_library_fails(tmp_path):
    result = run(PAIR, tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr


def test_wrong_top_fails(tmp_path):
    result = run(PAIR, KIT_LIBRARY, tmp_path / "out.spice", top="sequencer")
    assert result.returncode != 0
    assert "module sequencer not found" in result.stderr


# built sequencer against the kit

@pytest.fixture(scope="module")
def sequencer():
    result = subprocess.run(["make", "-C", str(ROOT), "sequencer"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spice = ROOT / "build/sequencer/sequencer.spice"
    verilog = ROOT / "build/sequencer/sequencer.v"
    return body(spice), verilog.read_text()


def verilog_instances(text):
    instances = {}
    pattern = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
    for kind, name, pins in pattern.findall(text):
        instances[name.lstrip("\\")] = (kind, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
    return instances


def test_sequencer_ports(sequencer):
    lines, _ = sequencer
    assert lines[0].split() == [".subckt", "sequencer"] + SEQUENCER_PORTS
    assert lines[-1].split()[0] == ".ends"


def test_sequencer_pin_order(sequencer):
    lines, verilog = sequencer
    kit = kit_ports(KIT_LIBRARY)
    gates = verilog_instances(verilog)
    assert gates, "no cells found in the gate-level Verilog"

    # the Verilog names each pin, so it must agree with the SPICE read by the
    # kit's positional order, up to a consistent renaming of internal nets
    renamed = {"1'h1": "vdd", "1'h0": "vss"}
    renamed.update({port: port for port in SEQUENCER_PORTS[:-2]})
    seen = set()
    for line in lines[1:-1]:
        words = line.split()
        instance, nodes, kind = words[0], words[1:-1], words[-1]
        assert kind in kit, f"{kind} is not a kit cell"
        assert len(nodes) == len(kit[kind]), f"{instance} has {len(nodes)} nodes, {kind} has {len(kit[kind])}"
        name = instance[1:]
        assert name in gates, f"{instance} is not in the gate-level Verilog"
        assert gates[name][0] == kind
        seen.add(name)
        for pin, net in zip(kit[kind], nodes):
            if pin in POWER:
                assert net == POWER[pin], f"{instance} {pin} on {net}"
                continue
            assert pin in gates[name][1], f"{instance} pin {pin} missing in the Verilog"
            wire = gates[name][1][pin].strip()
            assert renamed.setdefault(wire, net) == net, f"{instance} pin {pin}: {wire} is on {net}"
    assert seen == set(gates)
    assert len(set(renamed.values())) == len(renamed), "two Verilog nets share one SPICE node"


def test_sequencer_keeps_clock_gate(sequencer):
    lines, _ = sequencer
    kit = kit_ports(KIT_LIBRARY)["sky130_fd_sc_hd__dlclkp_1"]
    gates = [line.split() for line in lines if line.endswith(" sky130_fd_sc_hd__dlclkp_1")]
    assert len(gates) == 1
    nodes = dict(zip(kit, gates[0][1:-1]))
    assert nodes["CLK"] == "clk"
    assert nodes["GCLK"] == "clki"


def test_macro_connects_sequencer_by_name():
    text = (ROOT / "spice/macro.spice").read_text().replace("\n+", " ")
    instances = [line.split() for line in text.splitlines() if line.split()[:1] == ["xseq"]]
    assert len(instances) == 1
    assert instances[0][1:] == SEQUENCER_PORTS + ["sequencer"]
