import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "scripts"))
from test_benches import run_deck  # noqa: E402

SUPPLY, RAIL = 1.8, 1.3
RELEASE, READ_EDGE, WRITE_EDGE = 30.5e-9, 130e-9, 150e-9
FIGURES = ("release_errors", "vdda_release", "vddp_release", "peak_ma", "droop_mv", "q_low", "read_errors",
           "perr_first_read", "state_errors", "cells_between", "wakeup_ns")
# the first read's clock edge, where the cells of a bank that was off are judged
FIRST_READ = 130.1e-9


COLUMNS = 17


def checkerboard(word, bit):
    """The data bits alternate, and the parity column holds each word's even parity, 0 in every word."""
    return (word + bit) % 2 if bit < 16 else 0


def node_name(word, bit, node):
    return f"xdut.xarr.xcol{bit}.xe{word // 8}.xc{word % 8}_{node}"


def cell_wave(word, bit, written=True, at_release=None, off=False):
    """A storage node X0 or X2: at the rail while it holds a 1 in power-down, at the supply once the rail
    is up, word 9 written with the complement of its data bits on edge 9 unless written is False (its
    parity stays 0). In a bank that was off it starts at ground and powers up to the checkerboard."""
    stored = checkerboard(word, bit)
    start = at_release if at_release is not None else (RAIL if stored and not off else 0)
    points = [(0, start), (RELEASE + 5e-9, start), (RELEASE + 10e-9, SUPPLY if stored else 0)]
    if word == 9 and written and bit < 16:
        points += [(WRITE_EDGE + 1e-9, SUPPLY if stored else 0), (WRITE_EDGE + 1.2e-9, 0 if stored else SUPPLY)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def q_wave(bit, delay, value=None):
    """Q[b]: low until the first read, then b % 2 (or value) from delay after the read's edge to the end."""
    level = SUPPLY * (bit % 2 if value is None else value)
    at = READ_EDGE + delay
    return f"0 0 {at:.6g} 0 {at + 0.1e-9:.6g} {level:.6g}"


def wakeup(tmp_path, delays=None, q_values=None, cells=None, extra=(), early_q=None, perr="0 0", kept=(1, 1),
           rail1_up=SUPPLY):
    """Run the wake-up checks on made-up waveforms and return the stdout of ngspice and its figures. A bank
    that kept is 0 for starts at ground and its rail comes up to rail1_up."""
    delays = delays or {}
    q_values = q_values or {}
    cells = cells or {}
    rail1_start = RAIL if kept[1] else 0
    lines = ["wake-up checks on known waveforms", f"vbench vbench 0 {SUPPLY}",
             f"vret0 ret0 0 {SUPPLY * kept[0]}", f"vret1 ret1 0 {SUPPLY * kept[1]}",
             "vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n 10)", "vready ready 0 pwl(0 0 90n 0 90.1n 1.8)",
             f"vdda0 xdut.vdda0 0 pwl(0 {RAIL} 35n {RAIL} 40n {SUPPLY})",
             f"vdda1 xdut.vdda1 0 pwl(0 {rail1_start} 35n {rail1_start} 40n {rail1_up})",
             "vvddp xdut.vddp 0 pwl(0 0 35n 0 40n 1.8)",
             # 5 mA drawn through 1 ohm for 10 ns after the release
             f"vsup vdd_pin 0 {SUPPLY}", "rsup vdd_pin vdd 1", "bload vdd 0 i = (time > 40n && time < 50n) ? 5m : 0"]
    for bit in range(16):
        wave = q_wave(bit, delays.get(bit, 1.2e-9), q_values.get(bit))
        if bit == early_q:
            wave = f"0 0 100n 0 100.1n 1.8 110n 1.8 110.1n 0"
        lines.append(f"vq{bit} q{bit} 0 pwl({wave})")
    lines.append(f"vperr perr 0 pwl({perr})")
    index = 0
    for word in range(16):
        for bit in range(COLUMNS):
            for node in ("x0", "x2"):
                name = node_name(word, bit, node)
                off = word >= 8 and not kept[1]
                lines.append(f"vc{index} {name} 0 pwl({cells.get(name, cell_wave(word, bit, off=off))})")
                index += 1
    lines += [".control", "set num_threads=1", f"set columns = {COLUMNS}", "set complement = 0",
              f".include {BENCHES / 'cells.ctl'}", "tran 100p 189n 0 1n", "let supply = v(vbench)[0]",
              "let half = supply / 2", f".include {BENCHES / 'wakeup_checks.ctl'}", *extra,
              *[f"echo \"{name} = $&{name}\"" for name in FIGURES], ".endc", ".end"]
    found = run_deck(tmp_path, lines)
    return {name: float(found[name]) for name in FIGURES}


def test_a_clean_wake_up_is_timed_to_its_last_rising_q(tmp_path):
    found = wakeup(tmp_path, delays={5: 1.5e-9})
    assert found["release_errors"] == found["read_errors"] == found["state_errors"] == 0
    # the last Q crosses half supply halfway up its 0.1 ns edge
    assert found["wakeup_ns"] == pytest.approx((READ_EDGE + 1.55e-9 - RELEASE) * 1e9, abs=2e-3)
    assert found["q_low"] == 1
    assert found["perr_first_read"] == 0
    assert found["vdda_release"] == pytest.approx(RAIL, abs=1e-6)
    assert found["peak_ma"] == pytest.approx(5, rel=1e-3)
    assert found["droop_mv"] == pytest.approx(5, rel=1e-3)


@pytest.mark.parametrize("late", [1, 15])
def test_wake_up_takes_the_later_q_in_either_order(tmp_path, late):
    found = wakeup(tmp_path, delays={late: 2.0e-9, 16 - late: 1.6e-9})
    assert found["wakeup_ns"] == pytest.approx((READ_EDGE + 2.05e-9 - RELEASE) * 1e9, abs=2e-3)


@pytest.mark.parametrize("bit", [0, 7])
def test_a_wrong_first_read_fails_the_wake_up(tmp_path, bit):
    found = wakeup(tmp_path, q_values={bit: 1 - bit % 2})
    assert found["read_errors"] == 2
    # a figure that fails the 200 ns row, since no read was correct
    assert found["wakeup_ns"] == 1000


@pytest.mark.parametrize("level, errors", [(0.7, 0), (0.6, 1)])
def test_cells_at_release_are_judged_against_half_the_array_rail(tmp_path, level, errors):
    # a 1 held at 0.7 V is above half of the 1.3 V rail though under half the supply
    name = node_name(3, 0, "x0")
    found = wakeup(tmp_path, cells={name: cell_wave(3, 0, at_release=level)})
    assert found["release_errors"] == errors


def test_a_low_cell_that_rose_at_release_is_counted(tmp_path):
    name = node_name(4, 0, "x2")
    found = wakeup(tmp_path, cells={name: cell_wave(4, 0, at_release=0.9)})
    assert found["release_errors"] == 1


def test_the_written_word_must_hold_its_complement_at_the_end(tmp_path):
    cells = {node_name(9, bit, node): cell_wave(9, bit, written=False) for bit in range(16) for node in ("x0", "x2")}
    found = wakeup(tmp_path, cells=cells)
    assert found["release_errors"] == 0
    assert found["state_errors"] == 32


def test_q_high_before_the_first_read_is_flagged(tmp_path):
    assert wakeup(tmp_path, early_q=4)["q_low"] == 0


@pytest.mark.parametrize("perr, high", [("0 0 147n 0 147.1n 1.8", 1), ("0 0 149n 0 149.1n 1.8", 0)])
def test_perr_is_sampled_with_q_at_the_first_read(tmp_path, perr, high):
    found = wakeup(tmp_path, perr=perr)
    assert found["perr_first_read"] == high
    assert found["read_errors"] == found["state_errors"] == 0
    assert found["wakeup_ns"] == pytest.approx((READ_EDGE + 1.25e-9 - RELEASE) * 1e9, abs=2e-3)


def test_parity_cells_are_checked_at_release_and_at_the_end(tmp_path):
    # the parity column of word 9 holds 0 after the write, since the written word has eight ones
    cells = {node_name(9, 16, "x0"): cell_wave(9, 16, at_release=0.9), node_name(2, 16, "x2"): "0 0 160n 0 161n 1.8"}
    found = wakeup(tmp_path, cells=cells)
    assert found["release_errors"] == 1
    assert found["state_errors"] == 1


def test_with_bank_1_off_its_words_are_not_judged_but_word_9_is(tmp_path):
    found = wakeup(tmp_path, kept=(1, 0))
    assert found["release_errors"] == found["read_errors"] == found["state_errors"] == 0
    assert found["cells_between"] == 0
    assert found["wakeup_ns"] == pytest.approx((READ_EDGE + 1.25e-9 - RELEASE) * 1e9, abs=2e-3)
    # word 9 not written is still judged in a bank that was off
    cells = {node_name(9, bit, node): cell_wave(9, bit, written=False, off=True) for bit in range(16)
             for node in ("x0", "x2")}
    assert wakeup(tmp_path, kept=(1, 0), cells=cells)["state_errors"] == 32


@pytest.mark.parametrize("level, between", [(0.9, 1), (0.3, 0), (1.5, 0)])
def test_a_powered_up_cell_between_the_rails_at_the_first_read_is_counted(tmp_path, level, between):
    # node X0 of word 12, bit 3 sits at level through the first read's edge and settles afterwards
    name = node_name(12, 3, "x0")
    wave = f"0 0 {RELEASE + 5e-9:.6g} 0 {RELEASE + 10e-9:.6g} {level} {FIRST_READ + 1e-9:.6g} {level} {FIRST_READ + 2e-9:.6g} 0"
    found = wakeup(tmp_path, kept=(1, 0), cells={name: wave})
    assert found["cells_between"] == between


def test_a_kept_cell_at_mid_rail_is_not_counted_as_between(tmp_path):
    # cells_between judges only the bank that was off; a kept bank's losses are data errors
    name = node_name(12, 3, "x0")
    wave = f"0 1.3 {RELEASE + 10e-9:.6g} 1.3 {RELEASE + 11e-9:.6g} 0.7"
    found = wakeup(tmp_path, cells={name: wave})
    assert found["cells_between"] == 0
    assert found["state_errors"] == 1


def test_a_bank_rail_left_down_at_the_first_read_fails(tmp_path):
    found = wakeup(tmp_path, kept=(1, 0), rail1_up=1.0)
    assert found["cells_between"] == 1000


def test_with_bank_0_off_the_wake_up_is_not_judged(tmp_path):
    found = wakeup(tmp_path, kept=(0, 1))
    assert found["wakeup_ns"] == 1000
    assert found["state_errors"] >= 1000


def test_a_missing_cell_fails(tmp_path):
    lines = ["missing cell", "vbench vbench 0 1.8", "vret0 ret0 0 1.8", "vret1 ret1 0 1.8",
             "vdda0 xdut.vdda0 0 1.3", "vdda1 xdut.vdda1 0 1.3", ".control", "set columns = 17",
             "set complement = 0", f".include {BENCHES / 'cells.ctl'}", "tran 1n 189n", "let half = 0.9",
             f".include {BENCHES / 'wakeup_checks.ctl'}", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert re.search(r"(?m)^Error: .*xdut\.xarr\.xcol|xdut\.xarr\.xcol\S* is not available", done.stdout + done.stderr)


def test_a_wake_up_without_a_retention_level_prints_failing_figures(tmp_path):
    # the wakeup deck's own control section, with a balance that found no level
    deck = (BENCHES / "wakeup.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()[1:]
    assert control.count(".include balance.ctl") == 1
    control = ["let balance_v = -1" if line == ".include balance.ctl" else line for line in control]
    control = [f".include {BENCHES / line.split()[1]}" if line.startswith(".include ") else line for line in control]
    lines = ["no retention level", "vbench vbench 0 1.8", "rbench vbench 0 1k", ".control", *control, ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    # ngspice exits 1 here only because the deck ran no analysis
    done = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert "no retention level was found" in done.stdout, done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(found["wakeup_ns"]) > 200
    assert float(found["data_errors"]) > 0
    assert float(found["cells_between"]) > 0
    assert float(found["peak_supply_ma"]) > 20
