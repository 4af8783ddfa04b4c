import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import node_capacitance  # noqa: E402

CASE = ROOT / "tests/cases/element_capacitance.spice"


def netlist(values, coupling=()):
    """An extracted element with one capacitor to vss on each storage node, values[cell][node] in fF."""
    lines = [".subckt element bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda vss"]
    lines += [f"Cw{cell}{node} xc{cell}_x{node} vss {value}f" for cell, row in enumerate(values) for node, value in enumerate(row)]
    lines += [f"Cc{n} {a} {b} {value}f" for n, (a, b, value) in enumerate(coupling)]
    return "\n".join(lines + [".ends element"])


def test_known_answer():
    totals = node_capacitance.net_capacitance(CASE.read_text())
    cells = node_capacitance.cell_capacitance(totals)
    assert cells[5] == pytest.approx(2.5e-15, rel=1e-6)
    assert cells[0] == pytest.approx(4e-15, rel=1e-6)
    assert cells[1] == pytest.approx(8e-15, rel=1e-6)
    assert cells[7] == pytest.approx(32e-15, rel=1e-6)
    assert totals["xc5_x1"] == pytest.approx(0.75e-15, rel=1e-6)
    assert totals["wl3"] == pytest.approx(2e-15, rel=1e-6)
    assert node_capacitance.least(cells) == 5


@pytest.mark.parametrize("light, heavy", [(2, 6), (6, 2)])
def test_least_in_both_orders(light, heavy):
    values = [[5.0] * 4 for _ in range(8)]
    values[light] = [4.0, 4.0, 4.0, 4.1]
    values[heavy] = [4.0, 4.0, 4.0, 4.2]
    cells = node_capacitance.cell_capacitance(node_capacitance.net_capacitance(netlist(values)))
    assert node_capacitance.least(cells) == light


def test_coupling_counts_on_both_nodes():
    values = [[5.0] * 4 for _ in range(8)]
    values[3] = [4.0] * 4
    cells = node_capacitance.cell_capacitance(node_capacitance.net_capacitance(netlist(values, [("xc3_x0", "xc4_x0", 3.0)])))
    assert cells[3] == pytest.approx(19e-15, rel=1e-6)
    assert cells[4] == pytest.approx(23e-15, rel=1e-6)
    assert node_capacitance.least(cells) == 3


def test_missing_node_fails():
    values = [[5.0] * 4 for _ in range(8)]
    text = "\n".join(line for line in netlist(values).split("\n") if "xc6_x2" not in line)
    with pytest.raises(ValueError, match="xc6_x2"):
        node_capacitance.cell_capacitance(node_capacitance.net_capacitance(text))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        node_capacitance.net_capacitance(netlist([[5.0] * 4 for _ in range(8)]).replace("5.0f", "five", 1))


def test_empty_or_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        node_capacitance.net_capacitance(".subckt element a b\n.ends element\n")
    assert node_capacitance.main([str(tmp_path / "absent.spice")]) == 1


@pytest.mark.parametrize("deck", ["element_strike.sp", "strike.sp"])
def test_struck_cell_has_least_capacitance(deck):
    """Both strike benches must strike the cell that the present layout loads least."""
    subprocess.run(["signoff", "extract", "signoff/element.toml", "element"], cwd=ROOT, check=True)
    extracted = ROOT / "build/extracted/element.spice"
    cells = node_capacitance.cell_capacitance(node_capacitance.net_capacitance(extracted.read_text()))
    bench = (ROOT / "benches" / deck).read_text()
    struck = set(re.findall(r"(?m)^i\w+\s+0\s+xe\.xc(\d+)\.x[0-3]\s", bench))
    assert len(re.findall(r"(?m)^i\w+\s+0\s+xe\.xc\d+\.x[0-3]\s", bench)) == 4
    assert struck == {str(node_capacitance.least(cells))}
    watched = set(re.findall(r"xe\.xc(\d+)\.", bench[bench.index(".control"):]))
    assert watched == struck
