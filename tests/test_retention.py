import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "scripts"))
from test_benches import run_deck  # noqa: E402


def include(name):
    return f".include {BENCHES / name}"


def figures(found, names):
    return {name: float(found[name]) for name in names}


# settling of the free rail

STOP = 1e-3


def settle(tmp_path, source, node="v(rail)", stop=STOP):
    """Run the settling checks on a made-up rail sampled at 0.6, 0.8 and 1 ms, and return its final value,
    distance to go and verdict."""
    lines = ["settling on a known waveform", source, ".temp 27", ".control", "set num_threads=1",
             f"tran 1u {stop} 0 2u", f"set settle_node = \"{node}\"",
             "set settle_0 = 0.6m", "set settle_1 = 0.8m", "set settle_2 = 1m", include("settling.ctl"),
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


# free-rail start: estimate and run length by temperature band

# RET as driven, both banks kept, and the cell lists by bank, empty
RET = ["vbench vbench 0 1.8", "vret0 ret0 0 1.8", "vret1 ret1 0 1.8"]
NO_CELLS = [f"set cells_{side}{bank} = ( )" for side in ("high", "low") for bank in ("", "0", "1")]

def free_rail(tmp_path, temp):
    """Run the free-rail start at a temperature on a flat made-up rail and a 1.62 V supply."""
    lines = ["free rail", "vsup vdd 0 1.62", "rload vdd 0 1k", "vsupa vddar 0 1.62", "rarray vddar 0 1meg",
             ".param retention_start=1", "brail xdut.vdda0 0 v = retention_start",
             "brail1 xdut.vdda1 0 v = retention_start", "vperiphery xdut.vddp 0 0", "vbalance balance 0 0",
             "rbalance0 balance xdut.vdda0 10", "rbalance1 balance xdut.vdda1 10", f".temp {temp}", *RET,
             ".save v(xdut.vdda0) v(xdut.vddp) i(vsup) i(vsupa) v(ret0) v(ret1) v(vbench)", ".control",
             "set num_threads=1", *NO_CELLS, include("free_rail.ctl"),
             "echo \"first_run = $first_run\"", ".endc", ".end"]
    return run_deck(tmp_path, lines)


@pytest.mark.parametrize("temp, expected", [(85, 0.556 * 1.62 - 0.15), (27, 0.722 * 1.62), (-40, 0.52 * 1.62)])
def test_start_estimate_follows_the_temperature_band(tmp_path, temp, expected):
    found = free_rail(tmp_path, temp)
    assert float(found["start_v"]) == pytest.approx(expected, abs=1e-5)
    # the rail starts at the estimate and stays there, so it is settled at it
    assert float(found["vdda_final_v"]) == pytest.approx(expected, abs=1e-5)
    assert float(found["vdda_settle_mv"]) < 0.01


@pytest.mark.parametrize("temp, expected", [(85, 8e-3), (0, 8e-3), (-40, 1.5)])
def test_first_run_is_longer_in_the_cold_band(tmp_path, temp, expected):
    assert float(free_rail(tmp_path, temp)["first_run"]) == pytest.approx(expected, rel=1e-6)


def test_a_temperature_under_every_band_gives_zero(tmp_path):
    # a run of no length, which ngspice refuses
    with pytest.raises(AssertionError, match="(?s)first_run = 0.*TSTOP is invalid"):
        free_rail(tmp_path, -274)


# stepped rail and the retention limit

LEAD, RAMP, DWELL, RESTORE, STEP = 10e-6, 2e-6, 10e-6, 5e-6, 0.025


def schedule(top, depth, sweep_from=STEP):
    """(level, end of its dwell, read after its restore) of every level, as the sweep steps them."""
    offsets = [STEP]
    offset = max(sweep_from, 2 * STEP)
    while offset < depth + STEP / 2:
        offsets.append(offset)
        offset += STEP
    steps, time = [], LEAD
    for offset in offsets:
        low_end = time + RAMP + DWELL
        time = low_end + RAMP + RESTORE
        steps.append((top - offset, low_end, time))
    return steps


TOP, DEPTH = 0.625, 0.475
STEPS = schedule(TOP, DEPTH)


def test_steps_run_from_top_to_bottom_with_reads_after_each_restore():
    assert len(STEPS) == 19
    assert STEPS[0][0] == pytest.approx(0.6) and STEPS[-1][0] == pytest.approx(0.15)
    assert all(low_end + RAMP + RESTORE == pytest.approx(read) for _, low_end, read in STEPS)
    assert all(later[1] > earlier[2] for earlier, later in zip(STEPS, STEPS[1:]))


def loss(index, stored):
    """A storage node that gives back `stored` until the dwell of step `index`, and the other value after."""
    at = STEPS[index][1] - 5e-6
    right, wrong = ("v(xdut.vdda0)", "0") if stored else ("0", "v(xdut.vdda0)")
    return f"(time < {at:.6g} ? {right} : {wrong})"


def sweep(tmp_path, nodes, stop=None, depth=DEPTH, sweep_from=STEP, extra=()):
    """Run the sweep on made-up storage nodes, each (stored bit, B-source expression), and return its figures.
    stop cuts the sweep's transient short."""
    high = [f"n{index}" for index, (stored, _) in enumerate(nodes) if stored]
    low = [f"n{index}" for index, (stored, _) in enumerate(nodes) if not stored]
    lines = ["limit search on known steps", f".param retention_start={TOP}", "vstep step 0 pwl(0 {retention_start})",
             "rstep0 step xdut.vdda0 1e18", "rstep1 step xdut.vdda1 1e18", "vbalance balance 0 0",
             "rbalance0 balance xdut.vdda0 10", "rbalance1 balance xdut.vdda1 10", "rhold xdut.vdda0 0 1meg",
             "rhold1 xdut.vdda1 0 1meg", *RET, ".save v(xdut.vdda0) v(xdut.vdda1) v(ret0) v(ret1) v(vbench)"]
    lines += [f"bn{index} n{index} 0 v = {text}" for index, (_, text) in enumerate(nodes)]
    lines += [".control", "set num_threads=1", f"set cells_high = ( {' '.join(high)} )",
              f"set cells_low = ( {' '.join(low)} )", f"set cells_high0 = ( {' '.join(high)} )",
              f"set cells_low0 = ( {' '.join(low)} )", "set cells_high1 = ( )", "set cells_low1 = ( )",
              f"set sweep_top = {TOP}", f"set sweep_step = {STEP}",
              f"set sweep_from = {sweep_from}", f"set sweep_depth = {depth}", f"set sweep_lead = {LEAD}",
              f"set sweep_ramp = {RAMP}", f"set sweep_dwell = {DWELL}", f"set sweep_restore = {RESTORE}"]
    text = (BENCHES / "sweep.ctl").read_text()
    if stop is not None:
        text = text.replace("tran 1n $&stop", f"tran 1n {stop:.6g}")
    (tmp_path / "sweep.ctl").write_text(text.replace(".include lost_nodes.ctl", include("lost_nodes.ctl")))
    lines += [f".include {tmp_path / 'sweep.ctl'}", *extra,
              *[f"echo \"{name} = $&{name}\"" for name in
                ("limit_v", "first_loss_v", "lost_at_first_loss", "losing", "unread")],
              ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return {name: float(value) for name, value in found.items() if not name.startswith(("low", "lost"))
            or name.startswith("lost_at")}


HELD_ONE, HELD_ZERO = (1, "v(xdut.vdda0)"), (0, "0")


def test_sweep_steps_the_rail_as_scheduled(tmp_path):
    extra = []
    for index, (_, low_end, read) in enumerate(STEPS[::6]):
        extra += [f"meas tran level{index} find v(xdut.vdda0) at={low_end:.6g}",
                  f"meas tran restored{index} find v(xdut.vdda0) at={read:.6g}",
                  f"echo \"level{index} = $&level{index}\"", f"echo \"restored{index} = $&restored{index}\""]
    found = sweep(tmp_path, [HELD_ONE, HELD_ZERO], extra=extra)
    for index, (level, _, _) in enumerate(STEPS[::6]):
        assert found[f"level{index}"] == pytest.approx(level, abs=1e-4)
        assert found[f"restored{index}"] == pytest.approx(TOP, abs=1e-4)


@pytest.mark.parametrize("first, second", [(6, 9), (9, 6)])
def test_limit_is_the_level_before_the_first_loss_in_either_order(tmp_path, first, second):
    found = sweep(tmp_path, [HELD_ONE, (1, loss(first, 1)), (0, loss(second, 0)), HELD_ZERO])
    earlier = min(first, second)
    assert found["limit_v"] == pytest.approx(STEPS[earlier - 1][0], abs=1e-4)
    assert found["first_loss_v"] == pytest.approx(STEPS[earlier][0], abs=1e-4)
    assert found["lost_at_first_loss"] == 1
    assert found["unread"] == 0


def test_a_cell_that_comes_back_does_not_move_the_limit(tmp_path):
    at, back = STEPS[4][1] - 5e-6, STEPS[6][1] - 5e-6
    transient = f"(time < {at:.6g} ? v(xdut.vdda0) : (time < {back:.6g} ? 0 : v(xdut.vdda0)))"
    found = sweep(tmp_path, [(1, transient), (1, loss(10, 1)), HELD_ZERO])
    assert found["limit_v"] == pytest.approx(STEPS[3][0], abs=1e-4)


def test_no_loss_gives_the_bottom_level_as_a_bound(tmp_path):
    found = sweep(tmp_path, [HELD_ONE, HELD_ZERO])
    assert found["losing"] == 0
    assert found["limit_v"] == pytest.approx(0.15, abs=1e-4)


def test_a_loss_at_the_first_level_gives_no_limit(tmp_path):
    found = sweep(tmp_path, [(1, loss(0, 1)), HELD_ZERO])
    assert found["limit_v"] < 0
    assert found["first_loss_v"] == pytest.approx(0.6, abs=1e-4)


def test_a_sweep_cut_short_is_counted_unread(tmp_path):
    # cut just after the read of the thirteenth level
    found = sweep(tmp_path, [HELD_ONE, HELD_ZERO], stop=STEPS[12][2] + 1e-6)
    assert found["unread"] == 6


def test_a_continued_sweep_keeps_its_first_level_and_skips_to_its_start(tmp_path):
    # levels 0.6, then 0.45 down to 0.3: the fourth level lost a cell (0.375 V), so the limit is 0.4 V
    steps = schedule(TOP, 0.325, sweep_from=0.175)
    assert [round(level, 4) for level, _, _ in steps] == [0.6, 0.45, 0.425, 0.4, 0.375, 0.35, 0.325, 0.3]
    at = steps[4][1] - 5e-6
    found = sweep(tmp_path, [HELD_ONE, (0, f"(time < {at:.6g} ? 0 : v(xdut.vdda0))")], depth=0.325,
                  sweep_from=0.175)
    assert found["limit_v"] == pytest.approx(0.4, abs=1e-4)
    assert found["first_loss_v"] == pytest.approx(0.375, abs=1e-4)
    assert found["unread"] == 0


# stored pattern and lost nodes

def cells(tmp_path, columns, complement):
    lines = ["stored pattern", "v1 1 0 1", ".control", f"set columns = {columns}", f"set complement = {complement}",
             include("cells.ctl"), "echo \"high = $#cells_high\"", "echo \"low = $#cells_low\"",
             "echo \"first_high = $cells_high[1]\"", "echo \"first_low = $cells_low[1]\"",
             "set high = $#cells_high", "set low = $#cells_low", "echo \"last_low = $cells_low[$low]\"",
             "echo \"last_high = $cells_high[$high]\"", "op", ".endc", ".end"]
    return run_deck(tmp_path, lines)


@pytest.mark.parametrize("complement", [0, 1])
def test_cells_split_by_the_checkerboard(tmp_path, complement):
    found = cells(tmp_path, 16, complement)
    assert found["high"] == found["low"] == "256"
    even, odd = "xdut.xarr.xcol0.xe0.xc0_x0", "xdut.xarr.xcol1.xe0.xc0_x0"
    assert (found["first_low"], found["first_high"]) == ((even, odd) if not complement else (odd, even))
    # word 15 (element 1, cell 7), bit 15: a 0 in the checkerboard
    assert found["last_low" if not complement else "last_high"] == "xdut.xarr.xcol15.xe1.xc7_x2"


@pytest.mark.parametrize("complement", [0, 1])
def test_parity_column_holds_the_even_parity(tmp_path, complement):
    found = cells(tmp_path, 17, complement)
    more, fewer = ("low", "high") if not complement else ("high", "low")
    assert (found[more], found[fewer]) == ("288", "256")
    assert found[f"last_{more}"] == "xdut.xarr.xcol16.xe1.xc7_x2"


def test_lost_nodes_count_both_sides_against_half_the_rail(tmp_path):
    # on a 1 V rail the high node at 0.4 V is lost, and on a 0.6 V rail the low nodes at 0.45 and 0.35 V
    levels = {"high_a": 0.4, "high_b": 0.9, "low_a": 0.45, "low_b": 0.35, "low_c": 0.1}
    lines = ["lost nodes", "vrail xdut.vdda0 0 pwl(0 1 1m 1 1.1m 0.6)", "vrail1 xdut.vdda1 0 1", *RET,
             *[f"v{name} {name} 0 {level}" for name, level in levels.items()],
             ".save v(xdut.vdda0) v(xdut.vdda1) v(ret0) v(ret1) v(vbench) " + " ".join(f"v({name})" for name in levels),
             ".control", "set cells_high0 = ( high_a high_b )", "set cells_low0 = ( low_a low_b low_c )",
             "set cells_high1 = ( )", "set cells_low1 = ( )", "tran 10u 2m", include("lost_nodes.ctl"),
             "meas tran early find lost at=0.5m", "meas tran late find lost at=1.5m", "echo \"early = $&early\"",
             "echo \"late = $&late\"", ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    assert float(found["early"]) == 1
    assert float(found["late"]) == 2


def test_lost_nodes_fail_a_missing_node(tmp_path):
    # ngspice goes on after the error, which fails the run under signoff
    lines = ["lost nodes", "vrail xdut.vdda0 0 1", "vrail1 xdut.vdda1 0 1", *RET, "vhigh high 0 0.9", ".control",
             "set cells_high0 = ( high absent )", "set cells_low0 = ( )", "set cells_high1 = ( )",
             "set cells_low1 = ( )", "tran 10u 1m", include("lost_nodes.ctl"),
             ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert re.search(r"(?m)^Error: .*absent|vector absent is not available", done.stdout + done.stderr)


def test_gmin_record_reads_its_figures(tmp_path):
    import gmin_record
    log = tmp_path / "run.log"
    log.write_text("vdda_v = 1.25\ncurrent_ua = 0.18\nvdda_settle_mv = 0.002\nperiphery_ua = 1.58\n")
    assert gmin_record.figures(log) == {"current_ua": 0.18, "vdda_v": 1.25, "vdda_settle_mv": 0.002,
                                        "periphery_ua": 1.58}


def test_the_balance_first_pass_takes_the_deck_as_read():
    # balance.ctl runs its first pass without a reload, so the deck's values as read must be that pass's
    start = pathlib.Path(ROOT / "benches/power_down.spice").read_text()
    control = pathlib.Path(ROOT / "benches/balance.ctl").read_text()
    deck = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?m)^\.param (.*)$", start))))
    shell = dict(re.findall(r"(?m)^set (balance_top|balance_step) = (\S+)$", control))
    assert set(shell) == {"balance_top", "balance_step"}
    assert float(deck["balance_top"]) == float(shell["balance_top"]) == float(deck["retention_start"])
    assert float(deck["balance_step"]) == float(shell["balance_step"])


def test_gmin_record_decks_change_gmin_and_keep_the_default_solver(tmp_path, monkeypatch):
    import gmin_record
    import records
    monkeypatch.setattr(records, "ROOT", tmp_path)
    gmin_record.write_inputs(pathlib.Path("build/gmin"))
    for gmin, name in ((1e-15, "retention_gmin_15"), (1e-12, "retention_gmin_12")):
        deck = (tmp_path / f"build/gmin/{name}.sp").read_text()
        assert f"\n.option method=gear gmin={gmin:g} rshunt=1e+15\n" in deck and "klu" not in deck.lower()
        assert "\nset free_rail = 1\n" in deck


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


# forced-rail balance

def balance(tmp_path, load, header="3e-9 * v(xdut.vdda0)", lost=None, extra=(), control_extra=()):
    """Run both balance passes on a made-up rail that draws `load` (A, an expression of v(xdut.vdda0) and
    time) while a header supplies `header` through vhead, and return the figures. lost, a B-source
    expression, adds a storage node that should stay high."""
    lines = ["balance on a known load", ".param vdd=1.8", include("power_down.spice"), "bload xdut.vdda0 0 i = " + load,
             "vhead head 0 0", "bhead head 0 i = " + header, *RET,
             ".save v(xdut.vdda0) i(vbalance) i(vhead) v(ret0) v(ret1) v(vbench)"]
    # the nodes that the power-down start sets
    lines += [f"r{index} xdut.{node} 0 1meg" for index, node in
              enumerate(("xhdr.clamp0", "xhdr.cut0", "xhdr.clamp1", "xhdr.cut1", "vddp", "arr_b", "trickle_b",
                         "per_b0", "per_b1", "per_b2", "per_b3", "wl_clamp", "clamp_b0", "clamp_b1"))]
    lines += list(extra)
    control = [".control", "set num_threads=1", "set balance_current = \"i(vhead)\"", *control_extra]
    if lost is not None:
        lines.append(f"bcell cell 0 v = {lost}")
        control += ["set balance_lost", "set cells_high = ( cell )", "set cells_low = ( )", "set cells_high0 = ( cell )",
                    "set cells_low0 = ( )", "set cells_high1 = ( )",
                    "set cells_low1 = ( )"]
    lines += [*control, include("balance.ctl"),
              *[f"echo \"{name} = $&{name}\"" for name in ("balance_v", "balance_header", "balance_lost",
                                                           "balance_settle_pa")],
              ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return figures(found, ("balance_v", "balance_header", "balance_lost", "balance_settle_pa"))


def test_balance_finds_a_straight_crossing(tmp_path):
    # 2 pA a step of 12.5 mV, zero at 0.9137 V
    found = balance(tmp_path, "2e-12 * (v(xdut.vdda0) - 0.9137) / 0.0125")
    assert found["balance_v"] == pytest.approx(0.9137, abs=1e-4)
    assert found["balance_header"] == pytest.approx(3e-9 * 0.9137, rel=1e-3)
    assert found["balance_settle_pa"] < 0.05


@pytest.mark.parametrize("crossing", [0.7831, 1.2467])
def test_balance_finds_a_clamp_against_a_flat_leakage(tmp_path, crossing):
    # a clamp current that doubles every 40 mV down against 8 pA of leakage; the line through four
    # levels 37.5 mV apart misses the curve's crossing by under 2 mV
    load = f"8e-12 - 8e-12 * exp(({crossing} - v(xdut.vdda0)) * 0.6931 / 0.04)"
    assert balance(tmp_path, load)["balance_v"] == pytest.approx(crossing, abs=2e-3)


@pytest.mark.parametrize("load", [
    "2e-12 * (v(xdut.vdda0) - 0.5) / 0.0125",
    "-2e-12 * (v(xdut.vdda0) - 0.9137) / 0.0125",
    "1e-12",
])
def test_balance_fails_without_a_crossing(tmp_path, load):
    # a crossing under the lowest level, a swapped sign, and a load that never crosses
    assert balance(tmp_path, load)["balance_v"] == -1


def test_balance_fails_a_current_still_moving(tmp_path):
    # a drift of 4 pA a millisecond moves the current by 1 pA between the two reads of a level
    found = balance(tmp_path, "2e-12 * (v(xdut.vdda0) - 0.9137) / 0.0125 + 4e-12 * time / 1m")
    assert found["balance_v"] == -1


@pytest.mark.parametrize("drift, header, settled", [(0, "0", True), (6e-12, "0", False), (6e-12, "2e-10", True)])
def test_balance_fails_reads_that_differ_by_more_than_the_tolerance(tmp_path, drift, header, settled):
    # 20 pA a level against a drift of 6 pA a millisecond, 1.2 pA between the two reads of a level, where
    # 0.5 pA and 1% of the header's current are allowed (0.5 pA without a header, about 2.3 pA with 0.18 nA)
    found = balance(tmp_path, f"20e-12 * (v(xdut.vdda0) - 0.9137) / 0.0125 + {drift} * time / 1m",
                    header=f"{header} * v(xdut.vdda0)")
    assert found["balance_settle_pa"] == pytest.approx(drift * 0.2e-3 / 1e-3 * 1e12, abs=0.05)
    assert (found["balance_v"] > 0) == settled


def test_balance_counts_nodes_lost_at_the_levels_about_the_crossing(tmp_path):
    # a high node that falls to ground 3.5 ms into each pass, before the reads of the second pass's
    # third and fourth levels (0.925 and 0.9125 V), which bracket the crossing at 0.9137 V
    found = balance(tmp_path, "2e-12 * (v(xdut.vdda0) - 0.9137) / 0.0125",
                    lost="(time < 3.5m ? v(xdut.vdda0) : 0)")
    assert found["balance_v"] == pytest.approx(0.9137, abs=1e-4)
    assert found["balance_lost"] == 2


@pytest.mark.parametrize("ret1, late", [(1.8, 2), (0, 1)])
def test_lost_nodes_leave_out_a_bank_that_is_off(tmp_path, ret1, late):
    # bank 0's high node at 0.4 V on a 1 V rail is lost; bank 1's low node at 0.5 V on its 0.6 V rail is
    # lost only while RET keeps bank 1
    levels = {"high_a": 0.4, "low_b": 0.5}
    lines = ["lost nodes by bank", "vrail xdut.vdda0 0 1", "vrail1 xdut.vdda1 0 0.6", "vbench vbench 0 1.8",
             "vret0 ret0 0 1.8", f"vret1 ret1 0 {ret1}", *[f"v{name} {name} 0 {level}" for name, level in levels.items()],
             ".save v(xdut.vdda0) v(xdut.vdda1) v(ret0) v(ret1) v(vbench) v(high_a) v(low_b)", ".control",
             "set cells_high0 = ( high_a )", "set cells_low0 = ( )", "set cells_high1 = ( )", "set cells_low1 = ( low_b )",
             "tran 10u 1m", include("lost_nodes.ctl"), "meas tran late find lost at=0.5m", "echo \"late = $&late\"",
             ".endc", ".end"]
    assert float(run_deck(tmp_path, lines)["late"]) == late


def test_balance_finds_a_crossing_close_to_the_lower_end_of_its_coarse_pair(tmp_path):
    # as at ss, -40 C: a few picoamperes flat down to the crossing at 0.9562 V and a steep fall under it,
    # which the coarse pass brackets between 1.05 and 0.95 V
    load = "3e-12 * (1 - exp((0.9562 - v(xdut.vdda0)) / 0.004))"
    found = balance(tmp_path, load)
    # read between the pair about it, 0.9526 V, since the line through four levels misses that pair
    assert found["balance_v"] == pytest.approx(0.9562, abs=5e-3)


@pytest.mark.parametrize("ret1, cut1, wrong", [(0, "1.8", 0), (0, "pwl(0 1.8 1m 1.8 1.1m 0)", 1), (1.8, "0", 0),
                                               (1.8, "1.8", 1)])
def test_clamp_cuts_are_held_to_ret_at_the_balance(tmp_path, ret1, cut1, wrong):
    # bank 1's cut read at 1.5 ms: held, lost after 1 ms, absent while kept, and cut while kept
    lines = ["clamp cuts", "vbench vbench 0 1.8", "vret0 ret0 0 1.8", f"vret1 ret1 0 {ret1}",
             "vcut0 xdut.clamp_b0 0 0", f"vcut1 xdut.clamp_b1 0 {cut1}", ".control", "tran 10u 2m",
             "let standby_ua = 0.12", "let at = 1.5m", include("clamp_cut.ctl"), "echo \"wrong = $&cut_wrong\"",
             "echo \"final_ua = $&standby_ua\"", ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    assert float(found["wrong"]) == wrong
    assert float(found["final_ua"]) == (1000 if wrong else 0.12)

