import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402


def test_committed_decks_match_generator(tmp_path):
    subprocess.run([sys.executable, ROOT / "scripts/benches.py", "--out", tmp_path], check=True)
    for name in benches.BENCHES:
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text(), name


def run_checks(tmp_path, bench, q_wave, extra=()):
    found = read_check_figures(tmp_path, bench, q_wave, extra)
    return float(found["worst_ns"]), float(found["errors"])


def read_check_figures(tmp_path, bench, q_wave, extra=(), perr_wave=None):
    """Run the bench's read checks on a made-up q (and perr) waveform with a 1.8 V supply."""
    stop = benches.edge_time(max(edge for edge, _, _ in bench.reads) + 1)
    deck = [
        "read check on known waveforms",
        bench.stimulus.pwl("clk").replace("{vdd}", "1.8"),
        "rclk clk_src clk 1",
        "vbench vbench 0 1.8",
        f"vq q 0 pwl({q_wave})",
        *([f"vperr perr 0 pwl({perr_wave})"] if perr_wave else []),
        ".control",
        "set num_threads=1",
        f"tran 10p {stop}",
        "let supply = v(vbench)[0]",
        "let half = supply / 2",
        *bench.read_checks(),
        "let worst_ns = worst * 1e9",
        "echo \"worst_ns = $&worst_ns\"",
        "echo \"errors = $&errors\"",
        *extra,
        ".endc",
        ".end",
    ]
    return run_deck(tmp_path, deck)


def run_deck(tmp_path, lines):
    """Run a deck in ngspice and return the 'name = value' lines it echoed."""
    path = tmp_path / "check.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def slice_reads(values):
    bench = benches.Bench()
    for index, value in enumerate(values):
        bench.access(2 + index, index, False, [value])
    bench.clock(3 + len(values))
    return bench


def edges_of(bench, moves):
    """PWL text for q that moves `delay` after the clock's rising edge on each read, to the given level."""
    points = ["0 0"]
    for (edge, _, _), (delay, level) in zip(bench.reads, moves):
        at = benches.edge_time(edge) + delay
        old = points[-1].split()[1]
        points += [f"{at - 50e-12:.6g} {old}", f"{at + 50e-12:.6g} {level}"]
    return " ".join(points)


@pytest.mark.parametrize("delays", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_worst_access_is_the_slower_read_in_either_order(tmp_path, delays):
    bench = slice_reads([0, 1, 0])
    q = edges_of(bench, [(1e-9, 0), (delays[0], 1.8), (delays[1], 0)])
    worst, errors = run_checks(tmp_path, bench, q)
    assert errors == 0
    assert worst == pytest.approx(3.0, abs=0.06)


def test_wrong_read_is_counted(tmp_path):
    bench = slice_reads([0, 1, 1])
    q = edges_of(bench, [(1e-9, 0), (2e-9, 1.8), (2e-9, 0)])
    _, errors = run_checks(tmp_path, bench, q)
    assert errors == 1


def test_falling_read_is_timed_on_its_own_edge(tmp_path):
    bench = slice_reads([1, 0])
    q = edges_of(bench, [(1e-9, 1.8), (4e-9, 0)])
    worst, errors = run_checks(tmp_path, bench, q)
    assert errors == 0
    assert worst == pytest.approx(4.0, abs=0.06)


@pytest.mark.parametrize("q_delay, perr_delay", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_perr_is_timed_apart_from_q(tmp_path, q_delay, perr_delay):
    """PERR follows the same reads as Q with its own delay; each keeps its own worst, and a wrong PERR counts."""
    bench = slice_reads([0, 1, 0])
    q = edges_of(bench, [(1e-9, 0), (q_delay, 1.8), (q_delay, 0)])
    perr = edges_of(bench, [(1e-9, 0), (perr_delay, 1.8), (perr_delay, 1.8)])
    extra = [*bench.read_checks(errors="perr_errors", pins=["perr"], worst="perr_worst", moves="perr_moves"),
             "let perr_ns = perr_worst * 1e9", "echo \"perr_ns = $&perr_ns\"",
             "echo \"perr_errors = $&perr_errors\"", "echo \"perr_moves = $&perr_moves\""]
    found = read_check_figures(tmp_path, bench, q, extra, perr)
    assert float(found["worst_ns"]) == pytest.approx(q_delay * 1e9, abs=0.06)
    assert float(found["perr_ns"]) == pytest.approx(perr_delay * 1e9, abs=0.06)
    assert float(found["perr_errors"]) == 1
    assert float(found["perr_moves"]) == 1


@pytest.mark.parametrize("word, data", [(16, [1]), (-1, [0]), (3, [2]), (3, [0, 1])])
def test_bad_access_is_refused(word, data):
    bench = benches.Bench()
    with pytest.raises(ValueError):
        bench.access(3, word, False, data)


@pytest.mark.parametrize("powered_up, ramp, level", [(True, "0 0 2n 1.8", 1.8), (False, "0 1.2", 1.2)])
def test_supply_is_read_after_the_power_up_ramp(tmp_path, powered_up, ramp, level):
    """A powered-up bench reads its supply at the first clock edge, not at time zero (0 V)."""
    bench = slice_reads([0])
    lines = benches.opening(bench, 3e-8, "100p", 1, powered_up=powered_up)
    deck = ["supply after power-up", f"vbench vbench 0 pwl({ramp})", "vready ready 0 0",
            ".control", "set num_threads=1", *lines, "echo \"half = $&half\"", ".endc", ".end"]
    found = run_deck(tmp_path, deck)
    assert float(found["half"]) == pytest.approx(level / 2, abs=1e-3)


def test_access_deck_powers_up_with_reset_low():
    deck = benches.access_bench()
    ramp = benches.number(benches.ACCESS_POWER_UP)
    assert f"vsup vdd 0 pwl(0 0 {ramp} {{vdd}})" in deck
    assert f"vbench vbench 0 pwl(0 0 {ramp} {{vdd}})" in deck
    release = float(re.search(r"vrst_n_src rst_n_src 0 pwl\(0 0 (\S+) 0", deck).group(1))
    assert release > benches.ACCESS_POWER_UP
