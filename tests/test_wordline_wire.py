import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import node_capacitance  # noqa: E402
import wordline_wire  # noqa: E402


def element(wordlines):
    lines = [".subckt element bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda vss"]
    lines += [f"Cw{k} wl{k} vss {value}f" for k, value in enumerate(wordlines)]
    lines += ["Cc0 wl2 wl3 1.5f", ".ends element"]
    return "\n".join(lines)


def test_known_answer_with_coupling_on_both_wordlines():
    text = wordline_wire.parameters(node_capacitance.net_capacitance(element([1, 2, 3, 4, 5, 6, 7, 8])))
    assert ".param wordline_wire_0 = 1f" in text
    assert ".param wordline_wire_2 = 4.5f" in text
    assert ".param wordline_wire_3 = 5.5f" in text
    assert ".param wordline_wire_7 = 8f" in text


def test_missing_wordline_fails():
    text = "\n".join(line for line in element([1] * 8).splitlines() if not line.startswith("Cw5 "))
    with pytest.raises(ValueError, match="wl5"):
        wordline_wire.parameters(node_capacitance.net_capacitance(text))


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert wordline_wire.main([str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(element([1] * 8).replace("1f", "one", 1))
    assert wordline_wire.main([str(garbled), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_committed_loads_match_the_drawn_element(tmp_path):
    subprocess.run(["signoff", "extract", "signoff/element.toml", "element"], cwd=ROOT, check=True)
    out = tmp_path / "wordline_wire.spice"
    assert wordline_wire.main([str(ROOT / "build/extracted/element.spice"), "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "spice/wordline_wire.spice").read_text()
