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
           "perr_first_read", "state_errors", "wakeup_ns")


COLUMNS = 17


def checkerboard(word, bit):
    """The data bits alternate, and the parity column holds each word's even parity, 0 in every word."""
    return (word + bit) % 2 if bit < 16 else 0


def node_name(word, bit, node):
    return f"xdut.xarr.xcol{bit}.xe{word // 8}.xc{word % 8}_{node}"


def cell_wave(word, bit, written=True, at_release=None):
    """A storage node X0 or X2: at the rail while it holds a 1 in power-down, at the supply once the rail
    is up, word 9 written with the complement of its data bits on edge 9 unless written is False (its
    parity stays 0)."""
    stored = checkerboard(word, bit)
    start = at_release if at_release is not None else (RAIL if stored else 0)
    points = [(0, start), (RELEASE + 5e-9, start), (RELEASE + 10e-9, SUPPLY if stored else 0)]
    if word == 9 and written and bit < 16:
        points += [(WRITE_EDGE + 1e-9, SUPPLY if stored else 0), (WRITE_EDGE + 1.2e-9, 0 if stored else SUPPLY)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def q_wave(bit, delay, value=None):
    """Q[b]: low until the first read, then b % 2 (or value) from delay after the read's edge to the end."""
    level = SUPPLY * (bit % 2 if value is None else value)
    at = READ_EDGE + delay
    return f"0 0 {at:.6g} 0 {at + 0.1e-9:.6g} {level:.6g}"


def wakeup(tmp_path, delays=None, q_values=None, cells=None, extra=(), early_q=None, perr="0 0"):
    """Run the wake-up checks on made-up waveforms and return the stdout of ngspice and its figures."""
    delays = delays or {}
    q_values = q_values or {}
    cells = cells or {}
    lines = ["wake-up checks on known waveforms", f"vbench vbench 0 {SUPPLY}",
             "vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n 10)", "vready ready 0 pwl(0 0 90n 0 90.1n 1.8)",
             f"vdda xdut.vdda 0 pwl(0 {RAIL} 35n {RAIL} 40n {SUPPLY})", "vvddp xdut.vddp 0 pwl(0 0 35n 0 40n 1.8)",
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
                lines.append(f"vc{index} {name} 0 pwl({cells.get(name, cell_wave(word, bit))})")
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
    assert found["wakeup_ns"] == 179.5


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


def test_a_missing_cell_fails(tmp_path):
    lines = ["missing cell", "vbench vbench 0 1.8", "vdda xdut.vdda 0 1.3", ".control", "set columns = 17",
             "set complement = 0", f".include {BENCHES / 'cells.ctl'}", "tran 1n 189n", "let half = 0.9",
             f".include {BENCHES / 'wakeup_checks.ctl'}", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert re.search(r"(?m)^Error: .*xdut\.xarr\.xcol|xdut\.xarr\.xcol\S* is not available", done.stdout + done.stderr)
