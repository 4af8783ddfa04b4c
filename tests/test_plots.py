import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402
import plots  # noqa: E402

RAMP_DECK = """wrdata reader on a known ramp
.include ../spice/ramp.spice
xramp a b ramp
.control
set num_threads=1
tran 10p 2n 0 10p
echo "done = 1"
.endc
.end
"""

RAMP_CELL = """.subckt ramp a b
va a 0 pwl(0 0 1n 1.8 2n 1.8)
r1 a b 1k
r2 b 0 3k
.ends
"""


def test_reader_reads_what_ngspice_writes_into_a_deck_moved_down_two_folders(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ramp.spice").write_text(RAMP_CELL)
    folder = tmp_path / "build" / "plots"
    folder.mkdir(parents=True)
    deck = plots.add_vectors(RAMP_DECK, "ramp.txt", [("a", "v(a)"), ("b", "v(b)")], depth=2)
    (folder / "ramp.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = plots.read_wrdata(folder / "ramp.txt", ["a", "b"])
    # a ramps 0 to 1.8 V in 1 ns, and b is three quarters of it
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(2e-9)
    assert np.interp(0.5e-9, data["time"], data["a"]) == pytest.approx(0.9, abs=1e-3)
    assert np.interp(0.5e-9, data["time"], data["b"]) == pytest.approx(0.675, abs=1e-3)
    assert plots.first_crossing(data["time"], data["b"], 0.9, True) == pytest.approx(2e-9 / 3, abs=2e-12)


def test_reader_keys_the_columns_by_their_short_names():
    data = plots.read_wrdata(CASES / "plots_wrdata_ramp.txt", ["clk", "q"])
    assert list(data) == ["time", "clk", "q"]
    assert data["clk"].tolist() == [0, 1.8, 1.8, 0]
    assert data["q"].tolist() == [1.8, 1.8, 0, 0]


@pytest.mark.parametrize("names", [["q", "clk"], ["clk"], ["clk", "q", "wl"]])
def test_reader_fails_other_columns(names):
    with pytest.raises(ValueError, match="columns"):
        plots.read_wrdata(CASES / "plots_wrdata_ramp.txt", names)


def test_reader_fails_a_missing_or_truncated_file(tmp_path):
    with pytest.raises(ValueError, match="no wrdata file"):
        plots.read_wrdata(tmp_path / "absent.txt", ["clk", "q"])
    with pytest.raises(ValueError, match="line 4: 2 columns"):
        plots.read_wrdata(CASES / "plots_wrdata_garbled.txt", ["clk", "q"])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("1.80000000e+00  0.00000000e+00", "1.80000000e+00  0.0000000x+00"),
    lambda text: text.replace("3.00000000e-09", "0.50000000e-09"),
    lambda text: text.replace("3.00000000e-09  0.00000000e+00", "3.00000000e-09  nan"),
    lambda text: text.split("\n", 2)[0] + "\n" + text.split("\n", 2)[1],
    lambda text: "",
])
def test_reader_fails_garbled_contents(tmp_path, change):
    path = tmp_path / "garbled.txt"
    path.write_text(change((CASES / "plots_wrdata_ramp.txt").read_text()))
    with pytest.raises(ValueError):
        plots.read_wrdata(path, ["clk", "q"])


TIME = np.linspace(0, 2e-9, 201)
TRIANGLE = np.where(TIME < 1e-9, TIME, 2e-9 - TIME) * 1e9


def test_crossings_tell_a_rising_from_a_falling_edge():
    assert plots.crossings(TIME, TRIANGLE, 0.25, True) == pytest.approx([0.25e-9])
    assert plots.crossings(TIME, TRIANGLE, 0.25, False) == pytest.approx([1.75e-9])
    assert plots.first_crossing(TIME, TRIANGLE, 0.6, False, after=0.5e-9) == pytest.approx(1.4e-9)


def test_a_missing_crossing_fails():
    with pytest.raises(ValueError, match="does not rise"):
        plots.first_crossing(TIME, TRIANGLE, 1.5, True)
    with pytest.raises(ValueError, match="does not fall"):
        plots.first_crossing(TIME, TRIANGLE, 0.5, False, after=1.6e-9)


def pulses(time, starts, width=2e-9, level=1.8):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = level
    return wave


def test_read_edge_is_the_clock_edge_before_q_rises():
    time = np.linspace(0, 50e-9, 50001)
    data = {"time": time, "supply": np.full_like(time, 1.8), "clk": pulses(time, [10e-9, 30e-9], width=10e-9),
            "q": np.where(time > 31.6e-9, 1.8, 0.0)}
    edge, q_rise = plots.read_edge(data)
    assert edge == pytest.approx(30e-9, abs=2e-12)
    assert q_rise - edge == pytest.approx(1.6e-9, abs=2e-12)

    # the access bench powers up from 0 V in 2 ns, and half supply is taken where the supply ends
    data["supply"] = np.minimum(time / 2e-9, 1.0) * 1.8
    data["q"] = np.where(time > 31.6e-9, 1.8, 0.02)
    edge, q_rise = plots.read_edge(data)
    assert edge == pytest.approx(30e-9, abs=2e-12)
    assert q_rise - edge == pytest.approx(1.6e-9, abs=2e-12)

    data["q"] = np.where(time > 5e-9, 1.8, 0.0)
    with pytest.raises(ValueError, match="before the first clock edge"):
        plots.read_edge(data)
    data["q"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="Q does not rise"):
        plots.read_edge(data)


@pytest.mark.parametrize("depths, expected", [((1.0, 2.5), 12e-9), ((2.5, 1.0), 2e-9)])
def test_strike_time_takes_the_deeper_dip_in_either_order(depths, expected):
    time = np.linspace(0, 40e-9, 4001)
    wave = np.full_like(time, 1.8)
    for at, depth in zip((2e-9, 12e-9), depths):
        wave -= depth * np.exp(-((time - at) / 0.2e-9) ** 2)
    # a deeper dip after the slot is left out
    wave -= 3.0 * np.exp(-((time - 30e-9) / 0.2e-9) ** 2)
    assert plots.strike_time(time, wave, 25e-9) == pytest.approx(expected, abs=1e-11)


def test_strike_time_fails_an_empty_slot():
    with pytest.raises(ValueError, match="fewer than two"):
        plots.strike_time(np.array([30e-9, 31e-9]), np.array([1.8, 0.0]), 25e-9)


SETTLED = {"current_ua": 0.177, "vdda_v": 1.2471, "hold_errors": 0}


def test_retention_point_of_a_settled_run():
    figures = plots.printed_figures(CASES / "plots_retention_run.log")
    assert plots.retention_point(figures) == pytest.approx((0.177, 1.2471))


def test_retention_point_marks_a_run_without_a_balance():
    assert plots.retention_point({**SETTLED, "current_ua": 1000, "vdda_v": -1}) is None


@pytest.mark.parametrize("figures", [
    {**SETTLED, "current_ua": 1000},
    {**SETTLED, "current_ua": 1000, "hold_errors": 4},
    {**SETTLED, "hold_errors": 2},
    {**SETTLED, "vdda_v": -1},
    {key: value for key, value in SETTLED.items() if key != "vdda_v"},
])
def test_retention_point_fails_any_other_case(figures):
    with pytest.raises(ValueError):
        plots.retention_point(figures)


def test_printed_figures_fail_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        plots.printed_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("current_ua = 0.1x\n")
    with pytest.raises(ValueError, match="unreadable"):
        plots.printed_figures(tmp_path / "run.log")


def test_run_conditions_from_the_deck_signoff_ran(tmp_path):
    (tmp_path / "run.sp").write_text("* run at sf, 1.62 V, -40 C, res typical\n.param vdd=1.62\n")
    assert plots.run_conditions(tmp_path) == "sf, 1.62 V, -40 C"
    (tmp_path / "run.sp").write_text("Pegrise read access\n")
    with pytest.raises(ValueError, match="no corner"):
        plots.run_conditions(tmp_path)


def test_vectors_are_written_after_the_one_transient_of_the_access_deck():
    deck = plots.add_vectors(benches.access_bench(), "read.txt", plots.READ_VECTORS, ["v(xdut.wl0)"]).split("\n")
    assert deck[2] == ".include ../../spice/slice.spice"
    control = deck.index(".control")
    assert deck[control - 1] == ".save v(xdut.wl0)"
    assert deck[control + 1:control + 3] == ["set wr_singlescale", "set wr_vecnames"]
    transient = next(index for index, line in enumerate(deck) if line.startswith("tran "))
    assert deck[transient + 1] == "let plot_clk = v(clk)"
    assert deck[transient + len(plots.READ_VECTORS) + 1] == (
        "wrdata read.txt plot_clk plot_wl plot_bl plot_blb plot_sae plot_q plot_supply")


def test_vectors_are_written_after_the_wakeup_transient_that_follows_the_balance_passes():
    deck = plots.add_vectors(plots.wakeup_deck(), "wakeup.txt", plots.WAKEUP_VECTORS).split("\n")
    transients = [index for index, line in enumerate(deck) if line.lstrip().startswith("tran ")]
    assert len(transients) == 1
    assert deck.index(".include ../../benches/balance.ctl") < transients[0]
    assert deck[transients[0] + 1].strip().startswith("let plot_")
    assert ".include ../../build/states/checkerboard_retained.spice" in deck
    assert ".include ../../benches/power_down.spice" in deck


def test_vectors_of_the_parity_deck_follow_its_transient_and_keep_its_three_includes():
    deck = plots.add_vectors(plots.parity_deck(), "parity.txt", plots.PARITY_VECTORS).split("\n")
    assert [line for line in deck if line.startswith(".include")] == [
        ".include ../../spice/element.spice", ".include ../../spice/decoder.spice",
        ".include ../../spice/read_tree.spice"]
    transient = next(index for index, line in enumerate(deck) if line.startswith("tran "))
    assert deck[transient + 1] == "let plot_clk = v(clk)"
    assert deck[transient + len(plots.PARITY_VECTORS) + 1] == (
        "wrdata parity.txt plot_clk plot_x0 plot_x1 plot_x2 plot_x3 plot_q plot_perr plot_supply")


@pytest.mark.parametrize("deck", [
    RAMP_DECK.replace("tran 10p 2n 0 10p\n", ""),
    RAMP_DECK.replace(".include ../spice/ramp.spice\n", ""),
    RAMP_DECK.replace(".control\n", ""),
])
def test_a_deck_without_a_transient_one_include_and_control_section_fails(deck):
    with pytest.raises(ValueError, match="where one is expected|no include of spice/|no tran line|outside its control"):
        plots.add_vectors(deck, "out.txt", [("a", "v(a)")])


def test_bench_entry_keeps_the_source_bench_settings():
    entry = plots.bench_entry("plot_write", "build/plots/plot_write.sp", "write")
    assert entry.split("\n")[:3] == ["[[bench]]", 'name = "plot_write"', 'deck = "build/plots/plot_write.sp"']
    assert 'may_fail = ["rise1", "fall1"' in entry
    with pytest.raises(ValueError, match="0 benches named nothing"):
        plots.bench_entry("plot_nothing", "x.sp", "nothing")


def test_retention_plot_marks_the_corner_without_a_balance(tmp_path):
    folders = {}
    for corner, current in zip(plots.CORNERS, (0.0006, 1000, 0.177, 1000, 0.05)):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run at {corner}, 1.62 V, 85 C\n")
        rail = 1.1 if current < 1000 else -1
        (folder / "run.log").write_text(f"hold_errors = 0\nvdda_v = {rail}\ncurrent_ua = {current}\n")
        folders[corner] = folder
    path = tmp_path / "retention.png"
    plots.draw_retention(plots.PLOTS["retention"], folders, path)
    assert 10e3 < path.stat().st_size < 100e3


@pytest.mark.parametrize("order", [("q0", "q1"), ("q1", "q0")])
def test_first_rise_takes_the_earlier_output_in_either_order(order):
    time = np.linspace(0, 200e-9, 20001)
    data = {"time": time, order[0]: np.where(time > 171e-9, 1.8, 0.0), order[1]: np.where(time > 173e-9, 1.8, 0.0)}
    assert plots.first_rise(data, ("q0", "q1"), 0.9, 70e-9) == pytest.approx(171e-9, abs=2e-11)


def test_first_rise_fails_when_no_output_rises_after_the_release():
    time = np.linspace(0, 200e-9, 2001)
    data = {"time": time, "q0": np.zeros_like(time), "q1": np.where(time > 50e-9, 1.8, 0.0)}
    with pytest.raises(ValueError, match="none of Q0, Q1 rises"):
        plots.first_rise(data, ("q0", "q1"), 0.9, 70e-9)


def test_strike_plot_follows_the_struck_cell():
    deck = (ROOT / "benches/strike.sp").read_text()
    struck = set(re.findall(r"(?m)^i\w+\s+0\s+(xe\.xc\d+)\.x[0-3]\s", deck))
    plotted = {expression[2:].rsplit(".", 1)[0] for name, expression in plots.STRIKE_VECTORS if name != "supply"}
    assert len(struck) == 1 and plotted == struck
