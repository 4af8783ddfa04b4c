import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402
from test_benches import run_deck  # noqa: E402

STOP = 1e-3
SAMPLES = (0.6e-3, 0.8e-3, 1e-3)


def settle(tmp_path, source, node="v(rail)", stop=STOP):
    """Run the settling checks on a made-up rail and return its final value, distance to go and verdict."""
    lines = ["settling on a known waveform", source, ".temp 27", ".control", "set num_threads=1",
             f"tran 1u {stop} 0 2u",
             *benches.settling_checks(node, SAMPLES, 5.0, "rail"),
             "echo \"final = $&rail_final\"", "echo \"to_go = $&rail_settle_mv\"",
             "echo \"settled = $&rail_settled\"", ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return float(found["final"]), float(found["to_go"]), float(found["settled"])


@pytest.mark.parametrize("sign", [-1, 1])
def test_settling_extrapolates_an_approach_from_either_side(tmp_path, sign):
    # 0.3 V away with a 0.2 ms time constant leaves 0.3 exp(-5) = 2.02 mV after 1 ms
    final, to_go, settled = settle(tmp_path, f"brail rail 0 v = 0.8 + {sign} * 0.3 * exp(-time / 0.2m)")
    assert final == pytest.approx(0.8, abs=2e-4)
    assert to_go == pytest.approx(2.02, abs=0.2)
    assert settled == 1


def test_settling_fails_a_slower_approach(tmp_path):
    # twice the time constant leaves 0.3 exp(-2.5) = 24.6 mV
    final, to_go, settled = settle(tmp_path, "brail rail 0 v = 0.8 - 0.3 * exp(-time / 0.4m)")
    assert final == pytest.approx(0.8, abs=1e-3)
    assert to_go == pytest.approx(24.6, abs=1)
    assert settled == 0


def test_settling_takes_a_flat_rail_as_settled(tmp_path):
    _, to_go, settled = settle(tmp_path, "vrail rail 0 0.76")
    assert to_go < 0.01
    assert settled == 1


@pytest.mark.parametrize("source", [
    "vrail rail 0 pwl(0 0.7 1m 0.8)",
    "brail rail 0 v = 0.76 + 0.003 * sin(2 * 3.14159 * time / 0.8m)",
])
def test_settling_fails_a_ramp_or_a_swing(tmp_path, source):
    _, _, settled = settle(tmp_path, source)
    assert settled == 0


@pytest.mark.parametrize("swing, settled", [(0.1e-3, 1), (2e-3, 0)])
def test_settling_passes_a_reversal_only_as_noise(tmp_path, swing, settled):
    source = f"vrail rail 0 pwl(0 0.76 0.6m 0.76 0.8m {0.76 + swing:.6g} 1m 0.76)"
    assert settle(tmp_path, source)[2] == settled


@pytest.mark.parametrize("node, stop", [("v(nothing)", STOP), ("v(rail)", 0.7e-3)])
def test_settling_fails_an_unread_rail(tmp_path, node, stop):
    _, to_go, settled = settle(tmp_path, "vrail rail 0 0.76", node=node, stop=stop)
    assert to_go == 1000
    assert settled == 0


STEPS = benches.retention_steps(0.6, 0.15, 0.025, 10e-6, 2e-6, 10e-6, 5e-6)


def test_steps_run_from_top_to_bottom_with_reads_after_each_restore():
    assert len(STEPS) == 19
    assert STEPS[0][0] == pytest.approx(0.6) and STEPS[-1][0] == pytest.approx(0.15)
    assert all(low_end + 2e-6 + 5e-6 == pytest.approx(read) for _, low_end, read in STEPS)
    assert all(later[1] > earlier[2] for earlier, later in zip(STEPS, STEPS[1:]))


def loss(index, stored):
    """A storage node that gives back `stored` until the dwell of step `index`, and the other value after."""
    at = STEPS[index][1] - 5e-6
    right, wrong = ("v(rail)", "0") if stored else ("0", "v(rail)")
    return f"(time < {at:.6g} ? {right} : {wrong})"


def limit(tmp_path, nodes, stop=None):
    """Run the limit search on made-up storage nodes, each (stored bit, B-source expression)."""
    stop = stop or STEPS[-1][2] + 2e-6
    lines = ["limit search on known steps", benches.step_source("vrail", "rail", STEPS, 2e-6, 10e-6, "0.9")]
    lines += [f"bn{index} n{index} 0 v = {text}" for index, (_, text) in enumerate(nodes)]
    expected = [(f"n{index}", stored) for index, (stored, _) in enumerate(nodes)]
    lines += [".control", "set num_threads=1", f"tran 0.1u {stop:.6g} 0 1u",
              *benches.lost_nodes(expected, "v(rail)", "lost"),
              *benches.limit_checks(STEPS, "lost", "v(rail)"),
              *[f"echo \"{name} = $&{name}\"" for name in
                ("limit_v", "first_loss_v", "lost_at_first_loss", "losing", "unread")],
              ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return {name: float(value) for name, value in found.items()}


HELD_ONE, HELD_ZERO = (1, "v(rail)"), (0, "0")


@pytest.mark.parametrize("first, second", [(6, 9), (9, 6)])
def test_limit_is_the_level_before_the_first_loss_in_either_order(tmp_path, first, second):
    found = limit(tmp_path, [HELD_ONE, (1, loss(first, 1)), (0, loss(second, 0)), HELD_ZERO])
    earlier = min(first, second)
    assert found["limit_v"] == pytest.approx(STEPS[earlier - 1][0], abs=1e-4)
    assert found["first_loss_v"] == pytest.approx(STEPS[earlier][0], abs=1e-4)
    assert found["lost_at_first_loss"] == 1
    assert found["unread"] == 0


def test_a_cell_that_comes_back_does_not_move_the_limit(tmp_path):
    at, back = STEPS[4][1] - 5e-6, STEPS[6][1] - 5e-6
    transient = f"(time < {at:.6g} ? v(rail) : (time < {back:.6g} ? 0 : v(rail)))"
    found = limit(tmp_path, [(1, transient), (1, loss(10, 1)), HELD_ZERO])
    assert found["limit_v"] == pytest.approx(STEPS[3][0], abs=1e-4)


def test_no_loss_gives_the_bottom_level_as_a_bound(tmp_path):
    found = limit(tmp_path, [HELD_ONE, HELD_ZERO])
    assert found["losing"] == 0
    assert found["limit_v"] == pytest.approx(0.15, abs=1e-4)


def test_a_loss_at_the_first_level_gives_no_limit(tmp_path):
    found = limit(tmp_path, [(1, loss(0, 1)), HELD_ZERO])
    assert found["limit_v"] < 0
    assert found["first_loss_v"] == pytest.approx(0.6, abs=1e-4)


def test_a_sweep_cut_short_is_counted_unread(tmp_path):
    found = limit(tmp_path, [HELD_ONE, HELD_ZERO], stop=STEPS[12][2])
    assert found["unread"] == 6


def test_gmin_record_reads_its_figures(tmp_path):
    import gmin_record
    log = tmp_path / "run.log"
    log.write_text("vdda_v = 1.25\ncurrent_ua = 0.18\nvdda_settle_mv = 0.002\nperiphery_ua = 1.58\n")
    assert gmin_record.figures(log) == {"current_ua": 0.18, "vdda_v": 1.25, "vdda_settle_mv": 0.002,
                                        "periphery_ua": 1.58}


@pytest.mark.parametrize("text", ["", "vdda_v = 1.25\ncurrent_ua = 0.18\n",
                                  "vdda_v = 1.25\ncurrent_ua = 1000\nvdda_settle_mv = 1000\nperiphery_ua = 1.6\n"])
def test_gmin_record_refuses_a_run_without_its_figures(tmp_path, text):
    import gmin_record
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        gmin_record.figures(log)
    with pytest.raises(SystemExit):
        gmin_record.figures(tmp_path / "absent.log")


@pytest.mark.parametrize("temp, expected", [(85, 0.556 * 1.62 - 0.15), (27, 0.722 * 1.62), (-40, 0.52 * 1.62)])
def test_start_estimate_follows_the_temperature_band(tmp_path, temp, expected):
    lines = ["start estimate", "vsup vdd 0 1.62", "rload vdd 0 1k", f".temp {temp}", ".control",
             "set num_threads=1", "op", *benches.start_estimate(benches.RETENTION_START, "start", "@vsup[dc]"),
             "echo \"start = $&start\"", ".endc", ".end"]
    assert float(run_deck(tmp_path, lines)["start"]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("temp, expected", [(85, 8e-3), (0, 8e-3), (-40, 1.5)])
def test_first_run_is_longer_in_the_cold_band(tmp_path, temp, expected):
    lines = ["first run", "vsup vdd 0 1.62", "rload vdd 0 1k", f".temp {temp}", ".control",
             "set num_threads=1", "op",
             *benches.temperature_bands(benches.RETENTION_FIRST_RUN, "first_run", lambda length: f"{length:g}"),
             "echo \"first_run = $&first_run\"", ".endc", ".end"]
    assert float(run_deck(tmp_path, lines)["first_run"]) == pytest.approx(expected, rel=1e-6)


def test_a_temperature_under_every_band_gives_zero(tmp_path):
    lines = ["no band", "vsup vdd 0 1.62", "rload vdd 0 1k", ".temp -40", ".control", "set num_threads=1", "op",
             *benches.temperature_bands(((0, 8e-3),), "first_run", lambda length: f"{length:g}"),
             "echo \"first_run = $&first_run\"", ".endc", ".end"]
    assert float(run_deck(tmp_path, lines)["first_run"]) == 0


# forced-rail balance

def balance(tmp_path, load, header="3e-9 * v(rail)"):
    """Run both balance passes on a made-up rail that draws `load` (A, an expression of v(rail) and time)
    while a header supplies `header` through vhead, and return the figures."""
    lines = ["balance on a known load", ".param retention_start=1", *benches.balance_source("rail"),
             "bload rail 0 i = " + load, "vhead head 0 0", "bhead head 0 i = " + header,
             ".control", "set num_threads=1",
             *benches.balance_checks(header="i(vhead)"),
             "echo \"balance_v = $&balance_v\"", "echo \"balance_header = $&balance_header\"",
             "echo \"balance_settle_pa = $&balance_settle_pa\"", ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return float(found["balance_v"]), float(found["balance_header"])


def test_balance_finds_a_straight_crossing(tmp_path):
    # 2 pA a step of 12.5 mV, zero at 0.9137 V
    rail, header = balance(tmp_path, "2e-12 * (v(rail) - 0.9137) / 0.0125")
    assert rail == pytest.approx(0.9137, abs=1e-4)
    assert header == pytest.approx(3e-9 * 0.9137, rel=1e-3)


@pytest.mark.parametrize("crossing", [0.7831, 1.2467])
def test_balance_finds_a_clamp_against_a_flat_leakage(tmp_path, crossing):
    # a clamp current that doubles every 40 mV down against 8 pA of leakage; the line through four
    # levels 37.5 mV apart misses the curve's crossing by under 2 mV
    load = f"8e-12 - 8e-12 * exp(({crossing} - v(rail)) * 0.6931 / 0.04)"
    rail, _ = balance(tmp_path, load)
    assert rail == pytest.approx(crossing, abs=2e-3)


@pytest.mark.parametrize("load", [
    "2e-12 * (v(rail) - 0.5) / 0.0125",
    "-2e-12 * (v(rail) - 0.9137) / 0.0125",
    "1e-12",
])
def test_balance_fails_without_a_crossing(tmp_path, load):
    # a crossing under the lowest level, a swapped sign, and a load that never crosses
    rail, _ = balance(tmp_path, load)
    assert rail == -1


def test_balance_fails_a_current_still_moving(tmp_path):
    # a drift of 4 pA a millisecond moves the current by 1 pA between the two reads of a level
    rail, _ = balance(tmp_path, "2e-12 * (v(rail) - 0.9137) / 0.0125 + 4e-12 * time / 1m")
    assert rail == -1
