import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import node_capacitance  # noqa: E402
import reduce_extraction  # noqa: E402

NETLIST = """* element, extracted by Magic
.subckt element bl blb wl0 vdda vss
X0 bl wl0 xc0_x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 bl wl0 0.2f
C1 bl vss 1.5f
C2 xc0_x0 xc0_x1 0.8f
C3 vss bl 0.5f
C4 xc0_x0 vdda 0.3f
C5 wl0 xc0_x1 4e-16
.ends
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            key = tuple(sorted(words[1:3]))
            assert key not in found, f"{key} appears twice"
            found[key] = node_capacitance.number(words[3])
    return found


def test_small_couplings_go_to_ground_on_both_nets():
    found = capacitors(reduce_extraction.reduce(NETLIST))
    assert found[("bl", "vss")] == pytest.approx(2.2e-15)
    assert found[("vss", "wl0")] == pytest.approx(0.6e-15)
    assert found[("vss", "xc0_x1")] == pytest.approx(0.4e-15)
    assert found[("xc0_x0", "xc0_x1")] == pytest.approx(0.8e-15)
    assert found[("vdda", "xc0_x0")] == pytest.approx(0.3e-15)
    assert ("bl", "wl0") not in found and ("wl0", "xc0_x1") not in found
    assert len(found) == 5


def test_every_net_keeps_its_total():
    before = node_capacitance.net_capacitance(NETLIST)
    after = node_capacitance.net_capacitance(reduce_extraction.reduce(NETLIST))
    for net in ("bl", "wl0", "xc0_x0", "xc0_x1"):
        assert after[net] == pytest.approx(before[net])


def test_devices_and_ports_are_kept():
    text = reduce_extraction.reduce(NETLIST)
    assert ".subckt element bl blb wl0 vdda vss" in text
    assert "X0 bl wl0 xc0_x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("text", [
    NETLIST.replace("0.8f", "big"),
    NETLIST.replace("C2 xc0_x0 xc0_x1 0.8f", "C2 xc0_x0"),
    NETLIST.replace(".ends\n", ""),
    ".subckt element a b\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        reduce_extraction.reduce(text)


def test_missing_netlist_fails(tmp_path):
    assert reduce_extraction.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
