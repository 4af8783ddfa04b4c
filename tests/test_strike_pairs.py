import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import strike_pairs  # noqa: E402


def threshold_model(thresholds):
    """A stand-in simulation: case i upsets at or above thresholds[i] fC, never where it is None."""
    calls = []

    def upsets_at(charges):
        calls.append(list(charges))
        return [limit is not None and charge >= limit for charge, limit in zip(charges, thresholds)]

    return upsets_at, calls


@pytest.mark.parametrize("thresholds", [[37.0, 150.0], [150.0, 37.0]])
def test_bisection_finds_each_threshold_in_either_order(thresholds):
    upsets_at, _ = threshold_model(thresholds)
    found = strike_pairs.bisect(upsets_at, 2)
    for value, limit in zip(found, thresholds):
        assert limit <= value <= limit + strike_pairs.RESOLUTION_FC


def test_bisection_reports_a_case_that_never_upsets():
    upsets_at, calls = threshold_model([None, 12.0])
    found = strike_pairs.bisect(upsets_at, 2)
    assert found[0] is None
    assert 12.0 <= found[1] <= 17.0
    assert calls[0] == [strike_pairs.HIGHEST_FC] * 2


def test_bisection_refuses_a_short_answer():
    with pytest.raises(ValueError):
        strike_pairs.bisect(lambda charges: [True], 2)


def test_stored_levels():
    assert [strike_pairs.level(node, 1) for node in strike_pairs.NODES] == [1, 0, 1, 0]
    assert [strike_pairs.level(node, 0) for node in strike_pairs.NODES] == [0, 1, 0, 1]


def test_strike_pulls_each_node_toward_the_other_rail():
    charges = [100.0] * len(strike_pairs.cases())
    text = strike_pairs.deck(charges, pathlib.Path("element.spice"), "xc{cell}.{node}")
    peak = 100e-15 / 190e-12
    index = strike_pairs.cases().index((("x0", "x1"), 1))
    high = re.search(rf"(?m)^i{index}_x0 0 xe{index}\.xc3\.x0 exp\(0 (\S+) ", text)
    low = re.search(rf"(?m)^i{index}_x1 0 xe{index}\.xc3\.x1 exp\(0 (\S+) ", text)
    assert float(high.group(1)) == pytest.approx(-peak, rel=1e-4)
    assert float(low.group(1)) == pytest.approx(peak, rel=1e-4)


def test_upset_flags_are_read_in_order():
    text = "noise\nupset_1 = 1\nupset_0 = 0\nupset_2 = 1\n"
    assert strike_pairs.parse_upsets(text, 3) == [False, True, True]


@pytest.mark.parametrize("text", ["upset_0 = 0\nupset_1 = 1\n", "upset_0 = 0\nupset_1 = nan\nupset_2 = 1\n", ""])
def test_missing_or_garbled_flags_fail(text):
    with pytest.raises(ValueError):
        strike_pairs.parse_upsets(text, 3)


def test_missing_element_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["strike_pairs.py", str(tmp_path / "none.spice"), "--out",
                                      str(tmp_path / "table.rst")])
    assert strike_pairs.main() != 0
    assert not (tmp_path / "table.rst").exists()
