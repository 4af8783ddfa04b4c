import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import setup_hold  # noqa: E402
from setup_hold import Probe  # noqa: E402

SETUP = Probe("d", "setup", "rise")
HOLD = Probe("d", "hold", "fall")


def threshold_model(thresholds):
    """A stand-in run: a search passes at or above its threshold."""
    calls = []

    def passes_at(times):
        calls.append(dict(times))
        return {search: seconds >= thresholds[search] for search, seconds in times.items()}

    return passes_at, calls


def test_bisection_finds_known_times_of_either_sign():
    thresholds = {SETUP: 0.137e-9, HOLD: -0.42e-9}
    passes_at, calls = threshold_model(thresholds)
    found = setup_hold.bisect(passes_at, thresholds)
    for search, limit in thresholds.items():
        assert limit <= found[search] <= limit + setup_hold.RESOLUTION
    assert calls[0] == {SETUP: setup_hold.LOWEST, HOLD: setup_hold.LOWEST}
    assert calls[1] == {SETUP: setup_hold.HIGHEST, HOLD: setup_hold.HIGHEST}
    assert len(calls) == 2 + 9


@pytest.mark.parametrize("limit", [setup_hold.LOWEST - 1e-12, setup_hold.HIGHEST + 1e-12])
def test_bisection_without_an_edge_in_its_bracket_fails(limit):
    passes_at, _ = threshold_model({SETUP: 0.1e-9, HOLD: limit})
    with pytest.raises(ValueError):
        setup_hold.bisect(passes_at, [SETUP, HOLD])


def test_bisection_without_a_verdict_fails():
    with pytest.raises(ValueError):
        setup_hold.bisect(lambda times: {SETUP: True}, [SETUP, HOLD])


@pytest.mark.parametrize("rise, fall", [(0.31e-9, 0.12e-9), (0.12e-9, 0.31e-9)])
def test_worst_takes_the_longer_direction_in_either_order(rise, fall):
    times = {Probe("a", "setup", "rise"): rise, Probe("a", "setup", "fall"): fall}
    seconds, direction = setup_hold.worst(times)[("a", "setup")]
    assert seconds == max(rise, fall)
    assert direction == ("rise" if rise > fall else "fall")


def test_worst_of_negative_times_is_the_least_negative():
    times = {Probe("pd", "hold", "rise"): -0.2e-9, Probe("pd", "hold", "fall"): -0.05e-9}
    assert setup_hold.worst(times)[("pd", "hold")] == (-0.05e-9, "fall")


LOG = """No. of Data Rows : 3000
pass_d_setup_rise = 1
pass_d_setup_fall = 0
valid = 1
"""


def test_verdicts_of_a_log():
    assert setup_hold.parse(LOG, ["d_setup_rise", "d_setup_fall"]) == {"d_setup_rise": True, "d_setup_fall": False}


@pytest.mark.parametrize("text", ["", LOG.replace("valid = 1", "valid = 0"), LOG.replace("valid = 1\n", ""),
                                  LOG.replace("= 0", "= nan"), LOG.replace("pass_d_setup_fall = 0\n", ""),
                                  LOG + "pass_d_setup_rise = 0\n"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        setup_hold.parse(text, ["d_setup_rise", "d_setup_fall"])


def changes(deck, pin):
    """(start, level) of each change of a bench source, from its PWL points."""
    source = re.search(rf"(?ms)^v{pin}_src {pin}_src 0 pwl\((.*?)\)", deck)[1].replace("\n+", " ")
    words = source.split()
    points = [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]
    edge = setup_hold.benches.EDGE
    return [(time - edge, level) for (time, level), (_, before) in zip(points[1:], points) if level != before]


def probe_times(**given):
    times = {f"{kind}_{direction}": 0.0 for kind in setup_hold.KINDS for direction in setup_hold.DIRECTIONS}
    times.update(given)
    return times


def test_setup_moves_the_input_before_the_edge_and_hold_after_it():
    deck = setup_hold.data_deck(probe_times(setup_rise=0.3e-9, hold_fall=0.7e-9))
    edges = setup_hold.Deck(setup_hold.PERIOD)
    found = changes(deck, "d")
    assert found[0] == (pytest.approx(edges.edge(0) - 0.3e-9), "{vdd}")
    assert found[-1][0] == pytest.approx(edges.edge(3) + 0.7e-9)
    assert found[-1][1] == "0"


def test_power_down_probes_run_at_twice_the_clock_rate():
    deck = setup_hold.power_down_deck(probe_times(setup_rise=0.2e-9))
    rises = [time for time, level in changes(deck, "clk") if level == "{vdd}"]
    assert rises[7] - rises[6] == pytest.approx(setup_hold.FAST_PERIOD)
    assert changes(deck, "pd")[0][0] == pytest.approx(rises[6] - 0.2e-9)


def test_address_probes_move_every_bit():
    deck = setup_hold.address_deck(probe_times(setup_rise=0.25e-9))
    firsts = [changes(deck, pin)[0] for pin in setup_hold.ADDRESS]
    assert len(set(firsts)) == 1
    assert firsts[0][1] == "{vdd}"
