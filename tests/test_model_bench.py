import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_levels"
ACCESS = ROOT / "tests" / "cases" / "model_access"
VDD = 1.8
STEP = 1e-12


def grid(stop):
    return np.arange(0.0, stop, STEP)


def edges(time, changes, start=0.0, edge=100e-12):
    """Piecewise-linear logic waveform: (time, level) changes with linear edges of `edge`."""
    points = [(0.0, start)]
    level = start
    for at, new in sorted(changes):
        points += [(at, level), (at + edge, new)]
        level = new
    points.append((time[-1], level))
    return np.interp(time, [p[0] for p in points], [p[1] * VDD for p in points])


def falling(time, at, rate_mv_ns, restore):
    """Bitline at VDD that falls at a fixed rate from `at` to ground and is precharged at `restore`."""
    value = VDD - np.clip(time - at, 0.0, None) * rate_mv_ns * 1e6
    value = np.clip(value, 0.0, VDD)
    value[time >= restore] = VDD
    return value


# crossings and fits

def test_crossing_interpolates_both_directions():
    time = grid(5e-9)
    wave = edges(time, [(2e-9, 1), (4e-9, 0)], edge=1e-9)
    assert model_bench.crossing(time, wave, 0.9, True) == pytest.approx(2.5e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.9, False) == pytest.approx(4.5e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.45, True) == pytest.approx(2.25e-9, abs=1e-15)


def test_crossing_after_and_missing():
    time = grid(30e-9)
    wave = edges(time, [(5e-9, 1), (10e-9, 0), (20e-9, 1)])
    assert model_bench.crossing(time, wave, 0.9, True, after=12e-9) == pytest.approx(20.05e-9, abs=1e-15)
    with pytest.raises(BenchError):
        model_bench.crossing(time, wave, 0.9, False, after=21e-9)
    with pytest.raises(BenchError):
        model_bench.crossing(time[:10], wave, 0.9, True)


def test_discharge_rate_and_start():
    time = grid(5e-9)
    bitline = falling(time, 1e-9, 2000.0, 4.9e-9)
    rate, leaves = model_bench.discharge(time, bitline, 0.5e-9, VDD)
    assert rate == pytest.approx(2000.0, rel=1e-6)
    assert leaves == pytest.approx(1e-9, abs=1e-14)


def test_discharge_fails_on_a_bitline_that_stays_up():
    time = grid(5e-9)
    bitline = VDD - 0.3 * np.clip(time - 1e-9, 0, 1e-9) / 1e-9
    with pytest.raises(BenchError):
        model_bench.discharge(time, bitline, 0.5e-9, VDD)


# block runs on made-up waveforms

def test_measure_clock():
    time = grid(85e-9)
    clock = [(10e-9 * (k + 1), 1) for k in range(8)] + [(10e-9 * (k + 1) + 5e-9, 0) for k in range(8)]
    gated = [(at + 0.1e-9, level) for at, level in clock if at >= 70e-9]
    waves = {"time": time, "clk": edges(time, clock), "clki": edges(time, gated)}
    fitted = model_bench.measure_clock(waves, [10e-9 * (k + 1) for k in range(8)], VDD)
    assert fitted["clock_gate_ns"] == pytest.approx(0.1, abs=1e-6)


def test_measure_clock_fails_when_the_gate_opens_before_ready():
    time = grid(85e-9)
    clock = [(10e-9 * (k + 1), 1) for k in range(8)] + [(10e-9 * (k + 1) + 5e-9, 0) for k in range(8)]
    gated = [(at + 0.1e-9, level) for at, level in clock if at >= 30e-9]
    waves = {"time": time, "clk": edges(time, clock), "clki": edges(time, gated)}
    with pytest.raises(BenchError):
        model_bench.measure_clock(waves, [10e-9 * (k + 1) for k in range(8)], VDD)


def test_measure_timing():
    time = grid(42e-9)
    waves = {
        "time": time,
        "clki": edges(time, [(10e-9, 1), (20e-9, 0), (30e-9, 1), (40e-9, 0)]),
        "ck": edges(time, [(10.1e-9, 1), (20.1e-9, 0), (30.1e-9, 1), (40.1e-9, 0)]),
        "wlen": edges(time, [(10.25e-9, 1), (13e-9, 0), (30.25e-9, 1), (33e-9, 0)]),
        "rep_wl": edges(time, [(10.45e-9, 1), (13.2e-9, 0), (30.45e-9, 1), (33.2e-9, 0)]),
        "sae": edges(time, [(10.95e-9, 1), (13.5e-9, 0), (30.95e-9, 1), (33.5e-9, 0)]),
        "pre_b": edges(time, [(10.2e-9, 1), (13.6e-9, 0), (30.2e-9, 1), (33.6e-9, 0)]),
    }
    fitted = model_bench.measure_timing(waves, VDD)
    expected = {"clock_buffer_ns": 0.1, "wlen_ns": 0.15, "replica_ns": 0.2, "sae_chain_ns": 0.5,
                "wlen_width_ns": 2.75, "sae_width_ns": 2.55, "precharge_off_ns": -0.05, "precharge_on_ns": 0.6}
    for name, value in expected.items():
        assert fitted[name] == pytest.approx(value, abs=1e-6), name


def column_waves(first, second):
    """Two reads as the column run makes them: a 1 from word 0 on BLB, then a 0 from word 1 on BL."""
    time = grid(42e-9)
    reads = (first, second)
    starts = model_bench.COLUMN_EDGES
    waves = {"time": time,
             "wlen": edges(time, [c for s in starts for c in ((s, 1), (s + 3e-9, 0))]),
             "sae": edges(time, [c for s in starts for c in ((s + 0.7e-9, 1), (s + 3.2e-9, 0))])}
    for word, (start, read) in enumerate(zip(starts, reads)):
        waves[f"wl{word}"] = edges(time, [(start + read["wordline"], 1), (start + 3.1e-9, 0)])
    waves["blb"] = falling(time, starts[0] + first["wordline"] + 0.05e-9 + first["lag"], first["rate"], 16e-9)
    waves["bl"] = falling(time, starts[1] + second["wordline"] + 0.05e-9 + second["lag"], second["rate"], 36e-9)
    waves["q_l"] = edges(time, [(starts[0] + first["latch"], 1), (starts[1] + second["latch"], 0)])
    waves["q"] = edges(time, [(starts[0] + first["latch"] + first["output"], 1),
                              (starts[1] + second["latch"] + second["output"], 0)])
    return waves


SLOW = {"wordline": 0.4e-9, "lag": 0.1e-9, "rate": 2000.0, "latch": 1.2e-9, "output": 0.25e-9}
FAST = {"wordline": 0.3e-9, "lag": 0.02e-9, "rate": 4000.0, "latch": 1.0e-9, "output": 0.15e-9}


@pytest.mark.parametrize("first, second", [(SLOW, FAST), (FAST, SLOW)])
def test_measure_column_takes_the_worse_read(first, second):
    fitted = model_bench.measure_column(column_waves(first, second), VDD)
    # wlen crosses half supply 50 ps after its start, as do the other edges
    assert fitted["wordline_ns"] == pytest.approx(0.4, abs=1e-6)
    assert fitted["bitline_lag_ns"] == pytest.approx(0.1, abs=1e-6)
    assert fitted["bitline_rate_mv_per_ns"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["latch_ns"] == pytest.approx(1.2 - 0.7, abs=1e-6)
    assert fitted["output_ns"] == pytest.approx(0.25, abs=1e-6)
    assert fitted["sae_ns"] == pytest.approx(0.7, abs=1e-6)
    # at SAE the slow bitline has fallen for 0.7 - 0.4 - 0.1 ns at 2000 mV/ns
    assert fitted["column_split_mv"] == pytest.approx(400.0, rel=1e-6)


def test_worst_read_both_orders():
    one = {"wordline_ns": 0.4, "bitline_lag_ns": 0.02, "sae_ns": 0.7, "bitline_rate_mv_per_ns": 3000.0,
           "latch_ns": 0.5, "output_ns": 0.1, "column_split_mv": 900.0}
    two = {"wordline_ns": 0.3, "bitline_lag_ns": 0.05, "sae_ns": 0.8, "bitline_rate_mv_per_ns": 2500.0,
           "latch_ns": 0.6, "output_ns": 0.2, "column_split_mv": 950.0}
    for reads in ([one, two], [two, one]):
        worst = model_bench.worst_read(reads)
        assert worst == {"wordline_ns": 0.4, "bitline_lag_ns": 0.05, "sae_ns": pytest.approx(0.75),
                         "bitline_rate_mv_per_ns": 2500.0, "latch_ns": 0.6, "output_ns": 0.2,
                         "column_split_mv": 900.0}
    with pytest.raises(BenchError):
        model_bench.worst_read([])


# printed figures and files

def test_figures_known_text():
    text = "title\nmodel_access_ns = 1.667\n  split = 9.5e2\nnote: done\n"
    assert model_bench.figures(text, ["model_access_ns", "split"]) == {"model_access_ns": 1.667, "split": 950.0}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = fast\n", "a = 1\nb = 2\nb = 3\n", "a = 1\nb = nan\n", ""])
def test_figures_missing_or_garbled(text):
    with pytest.raises(BenchError):
        model_bench.figures(text, ["a", "b"])


def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n")
    waves = model_bench.read_waves(path, ["a", "b"])
    assert list(waves["time"]) == [0, 1e-9]
    assert list(waves["b"]) == [1.8, 0]


@pytest.mark.parametrize("text", [" time v(a)\n 0 0\n 1 1\n", " time v(a) v(b)\n 0 0 1\n 1 x 1\n",
                                  " time v(a) v(b)\n 0 0 1\n", ""])
def test_read_waves_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_waves(path, ["a", "b"])


def test_read_waves_missing(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_waves(tmp_path / "absent.txt", ["a"])


def test_resolve_inlines_and_drops_provided():
    text = model_bench.resolve(CASES / "top.spice", {"leaf"})
    assert model_bench.subckt_names(text) == {"inner", "top"}
    assert "r1 a b 1k" in text
    assert "2k" not in text and ".include" not in text
    assert text.count(".ends") == 2


def test_resolve_fails_on_a_missing_include():
    with pytest.raises(BenchError):
        model_bench.resolve(CASES / "broken.spice", set())


def test_levels_need_every_listed_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt timing a b\n.ends\n")
    with pytest.raises(BenchError):
        model_bench.levels(netlist)


def test_agreement():
    assert model_bench.agreement(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.agreement(0.95, 1.0) == pytest.approx(5.0)
    with pytest.raises(BenchError):
        model_bench.agreement(1.0, 0.0)


def test_agreement_of_perr_in_both_orders():
    # relative to the slice, so a model that is late by 0.5 ns and one early by 0.5 ns differ
    assert model_bench.agreement(2.5, 2.0) == pytest.approx(25.0)
    assert model_bench.agreement(2.0, 2.5) == pytest.approx(20.0)
    for model, transistor in ((0.0, 2.0), (2.0, 0.0), (-2.0, 2.0)):
        with pytest.raises(BenchError):
            model_bench.agreement(model, transistor)


def test_params_text_needs_every_parameter():
    values = {name: 0.5 for name in model_bench.PARAMETERS}
    text = model_bench.params_text(values, "tt")
    assert text.startswith("// generated by scripts/model_bench.py")
    assert all(f"parameter real {name} = 0.5;" in text for name in model_bench.PARAMETERS)
    del values["latch_ns"]
    with pytest.raises(BenchError):
        model_bench.params_text(values, "tt")


def test_committed_parameters_are_complete():
    text = (ROOT / "model" / "pegrise_params.svh").read_text()
    assert text.startswith("// generated by scripts/model_bench.py")
    assert all(f"parameter real {name} = " in text for name in model_bench.PARAMETERS)


def test_bench_fails_without_signoff_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, ROOT / "scripts/model_bench.py"], env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0


# the model in Icarus

PARAMETERS = {"vdd_v": 1.8, "clock_gate_ns": 0.1, "clock_buffer_ns": 0.2, "wlen_ns": 0.15,
              "replica_ns": 0.2, "sae_chain_ns": 0.5, "latch_ns": 0.45, "output_ns": 0.15,
              "wordline_ns": 0.4, "bitline_lag_ns": 0.05, "bitline_rate_mv_per_ns": 3000.0,
              "wlen_width_ns": 2.75, "vdda_clamp_v": 1.3, "retention_current_ua": 0.001,
              "retention_limit_v": 0.2, "vdda_on_tau_ns": 1.0, "vdda_retention_tau_ns": 2000.0,
              "vddp_trickle_tau_ns": 5.0, "vddp_discharge_tau_ns": 1000.0, "vdda_off_v": 0.1,
              "vdda_off_tau_ns": 1e6, "vdda_wake_tau_ns": 5.0, "off_bank_current_ua": 0.0002, "read_tree_ns": 0.9}


def test_model_access_is_the_sum_of_its_stages(tmp_path):
    params = tmp_path / "params.svh"
    params.write_text(model_bench.params_text(PARAMETERS, "test"))
    model = model_bench.run_model(params, tmp_path)
    assert model["model_access_ns"] == pytest.approx(1.75, abs=1e-3)
    assert model["model_split_mv"] == pytest.approx(3000.0 * (0.7 - 0.45), abs=0.1)
    assert model["model_read_errors"] == 0
    # PERR follows the sense latch, so the output stage gives way to the read tree
    assert model["model_perr_ns"] == pytest.approx(1.75 - 0.15 + 0.9, abs=1e-3)
    assert model["model_perr_errors"] == 0


@pytest.mark.parametrize("old, new", [
    ("words[a_held] = {^d_held, d_held};", "words[a_held] = {1'b0, d_held};"),
    ("words[a_held] = {^d_held, d_held};", "words[a_held] = {~^d_held, d_held};"),
    ("perr_held = ^value;", "perr_held = ^value[15:0];"),
])
def test_model_testbench_catches_a_wrong_parity(tmp_path, old, new):
    text = (ROOT / "model" / "pegrise.sv").read_text()
    assert old in text
    model = tmp_path / "pegrise.sv"
    model.write_text(text.replace(old, new))
    params = tmp_path / "params.svh"
    params.write_text(model_bench.params_text(PARAMETERS, "test"))
    assert model_bench.run_model(params, tmp_path, model)["model_perr_errors"] > 0


def test_model_perr_is_untimed_when_it_never_moves(tmp_path):
    text = (ROOT / "model" / "pegrise.sv").read_text()
    model = tmp_path / "pegrise.sv"
    model.write_text(text.replace("perr_held = ^value;", "perr_held = 1'b0;"))
    params = tmp_path / "params.svh"
    params.write_text(model_bench.params_text(PARAMETERS, "test"))
    figures = model_bench.run_model(params, tmp_path, model)
    with pytest.raises(BenchError):
        model_bench.agreement(figures["model_perr_ns"], 2.0)


def test_model_flags_a_split_under_six_sigma(tmp_path):
    params = tmp_path / "params.svh"
    params.write_text(model_bench.params_text(dict(PARAMETERS, bitline_rate_mv_per_ns=300.0), "test"))
    model = model_bench.run_model(params, tmp_path)
    assert model["model_split_mv"] == pytest.approx(75.0, abs=0.1)
    assert model["model_read_errors"] == 5
    assert model["model_perr_errors"] == 5


# power-down fit

def retention_sweep(lost_below=None, clamp_sign=1.0, rail=None):
    """A made-up sweep from 1.8 to 0 V in 0.1 V steps.

    The clamp gives 10 nA a volt below 1.45 V and the column leaks 1/16 nA, so with 16 columns the
    rail settles at 1.35 V, where the supply gives the clamp's 1 nA plus 0.5 nA of its own.
    `lost_below` maps a word to the lowest rail at which it still holds; every other word holds
    down to 0.1 V.
    """
    rail = np.round(np.arange(1.8, -0.05, -0.1), 6) if rail is None else np.asarray(rail)
    clamp = 10e-9 * (1.45 - rail)
    waves = {"rail": rail, "clamp": -clamp_sign * clamp, "column": np.full(rail.size, 1e-9 / 16),
             "supply": -(clamp + 0.5e-9)}
    lost_below = {} if lost_below is None else lost_below
    for word in range(16):
        element, cell = divmod(word, 8)
        floor = lost_below.get(word, 0.1)
        held = rail >= floor - 1e-9
        high = np.where(held, rail, rail / 2)
        low = np.where(held, 0.0, rail / 2)
        first, second = (high, low) if model_bench.retained(word) else (low, high)
        for node, value in zip(range(4), (first, second, first, second)):
            waves[f"xcol.xe{element}.xc{cell}_x{node}"] = value
    return waves


def test_measure_retention_known_answer():
    fit = model_bench.measure_retention(retention_sweep(), columns=16)
    assert fit["vdda_clamp_v"] == pytest.approx(1.35, abs=1e-6)
    assert fit["retention_current_ua"] == pytest.approx(1.5e-3, rel=1e-6)
    assert fit["retention_limit_v"] == pytest.approx(0.1, abs=1e-6)


def test_measure_retention_scales_the_leakage_by_the_columns():
    # half the columns halve the leakage to 0.5 nA, met by the clamp at 1.40 V
    fit = model_bench.measure_retention(retention_sweep(), columns=8)
    assert fit["vdda_clamp_v"] == pytest.approx(1.40, abs=1e-6)


@pytest.mark.parametrize("lost", [{0: 0.5, 5: 0.3}, {0: 0.3, 5: 0.5}])
def test_measure_retention_limit_is_the_first_cell_lost_in_either_order(lost):
    fit = model_bench.measure_retention(retention_sweep(lost))
    assert fit["retention_limit_v"] == pytest.approx(0.5, abs=1e-6)


def test_measure_retention_fails_on_a_swapped_clamp_current():
    with pytest.raises(BenchError, match="never met"):
        model_bench.measure_retention(retention_sweep(clamp_sign=-1.0))


def test_measure_retention_fails_when_the_pattern_is_lost_at_the_rail():
    with pytest.raises(BenchError, match="lost at the settled rail"):
        model_bench.measure_retention(retention_sweep({3: 1.5}))


def test_measure_retention_fails_without_a_loss():
    waves = retention_sweep(rail=np.round(np.arange(1.8, 0.95, -0.1), 6))
    with pytest.raises(BenchError, match="no cell was lost"):
        model_bench.measure_retention(waves)


def test_measure_retention_fails_on_a_rising_sweep():
    waves = retention_sweep()
    waves = {name: values[::-1] for name, values in waves.items()}
    with pytest.raises(BenchError, match="must fall"):
        model_bench.measure_retention(waves)


def test_retention_deck_holds_the_pattern_it_checks(monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "")
    deck = model_bench.retention_deck("header.spice", "netlist.spice", 1.8)
    assert deck.count(".nodeset ") == 16
    # word 1 is a retained 1: x0 and x2 high
    assert ".nodeset v(xcol.xe0.xc1_x0)={vdd} v(xcol.xe0.xc1_x2)={vdd} v(xcol.xe0.xc1_x1)=0" in deck
    assert "dc vrail 1.8 0.01 -0.01" in deck
    assert "vclamp rail vdda_hdr 0" in deck and "vcolumn rail vdda_col 0" in deck
    assert "gmin=1e-15" in deck


# rail time constants

def exponential(time, at, initial, final, tau):
    return final + (initial - final) * np.exp(-np.clip(time - at, 0.0, None) / tau)


@pytest.mark.parametrize("initial, final", [(0.0, VDD), (VDD, 0.0), (VDD, 1.3), (0.0, 1.3)])
def test_time_constant_of_an_exponential(initial, final):
    time = np.linspace(0.0, 20e-9, 2001)
    wave = exponential(time, 1e-9, initial, final, 2e-9)
    assert model_bench.time_constant(time, wave, 1e-9, final) == pytest.approx(2e-9, rel=1e-3)


def test_time_constant_of_a_ramp_is_its_time_to_63_percent():
    time = np.linspace(0.0, 10e-9, 1001)
    wave = np.clip(time - 1e-9, 0.0, 4e-9) / 4e-9 * VDD
    assert model_bench.time_constant(time, wave, 1e-9, VDD) == pytest.approx(4e-9 * (1 - np.exp(-1)), rel=1e-3)


def garbled_steps():
    time = np.linspace(0.0, 20e-9, 201)
    wave = exponential(time, 1e-9, 0.0, VDD, 2e-9)
    nan = wave.copy()
    nan[50] = np.nan
    return [
        (time[:3], wave[:3], {}),
        (time, np.full(time.size, VDD), {}),
        (time, 0.5 * wave, {}),
        (time, nan, {}),
        (time[::-1], wave, {}),
        (time, wave[:100], {}),
        (time, wave, {"before": 2e-9}),
        (np.array([0.0, 1e-9, 1.01e-9, 20e-9]), np.array([0.0, 0.0, VDD, VDD]), {}),
    ]


@pytest.mark.parametrize("time, wave, options", garbled_steps())
def test_time_constant_fails_on_a_missing_or_garbled_step(time, wave, options):
    with pytest.raises(BenchError):
        model_bench.time_constant(time, wave, 1e-9, VDD, **options)


def test_slowest_in_both_orders():
    assert model_bench.slowest([1e-3, 2e-5]) == 1e-3
    assert model_bench.slowest([2e-5, 1e-3]) == 1e-3
    with pytest.raises(BenchError):
        model_bench.slowest([])


def rails_waves(on=5e-9, wake=3e-9, trickle=0.5e-9, discharge=40e-9, main_first=False):
    """The rails of a wake-up: the kept rail from 1.3 V and the off one from ground, both from the
    trickle's edge, and VDDP from ground through the trickle."""
    time = np.concatenate([np.linspace(0.0, 200e-9, 20001), np.linspace(201e-9, 2e-6, 1800)])
    wake_at, down = model_bench.WAKE_AT, model_bench.POWER_DOWN_AT
    second = wake_at + model_bench.SEGMENT_PERIOD
    # the gates cross half supply 50 ps after their source's change
    closed, opened = wake_at + 50e-12, down + 50e-12
    vdda0 = np.where(time < opened, exponential(time, closed, 1.3, VDD, on), VDD)
    vdda1 = np.where(time < opened, exponential(time, closed, 0.0, VDD, wake), VDD)
    vddp = np.where(time < opened, exponential(time, closed, 0.0, VDD, trickle),
                    exponential(time, opened, VDD, 0.0, discharge))
    trickle_at, main_at = (second, wake_at) if main_first else (wake_at, second)
    return {"time": time, "trickle_b": edges(time, [(trickle_at, 0), (down, 1)], start=1),
            "arr_b": edges(time, [(main_at, 0), (down, 1)], start=1),
            "per_b0": edges(time, [(wake_at, 0), (down, 1)], start=1),
            "per_b1": edges(time, [(second, 0), (down, 1)], start=1), "vdda0": vdda0, "vdda1": vdda1, "vddp": vddp}


def test_measure_rails_known_answer():
    fit = model_bench.measure_rails(rails_waves(), VDD)
    assert fit["vdda_on_tau_ns"] == pytest.approx(5.0, rel=0.02)
    assert fit["vdda_wake_tau_ns"] == pytest.approx(3.0, rel=0.02)
    assert fit["vddp_trickle_tau_ns"] == pytest.approx(0.5, rel=0.02)
    assert fit["vddp_discharge_tau_ns"] == pytest.approx(40.0, rel=0.02)


def test_measure_rails_keeps_the_banks_apart():
    fit = model_bench.measure_rails(rails_waves(on=3e-9, wake=5e-9), VDD)
    assert fit["vdda_on_tau_ns"] == pytest.approx(3.0, rel=0.02)
    assert fit["vdda_wake_tau_ns"] == pytest.approx(5.0, rel=0.02)


def test_measure_rails_fails_when_the_main_switch_closes_first():
    with pytest.raises(BenchError, match="before their trickle"):
        model_bench.measure_rails(rails_waves(main_first=True), VDD)


def test_measure_rails_fails_when_the_trickle_is_cut_off():
    with pytest.raises(BenchError, match="cut off"):
        model_bench.measure_rails(rails_waves(trickle=50e-9), VDD)


def test_measure_rails_fails_when_the_off_bank_does_not_rise_before_power_down():
    with pytest.raises(BenchError, match="cut off"):
        model_bench.measure_rails(rails_waves(wake=200e-9), VDD)


def test_measure_rails_fails_on_an_off_bank_that_stays_at_ground():
    waves = rails_waves()
    waves["vdda1"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        model_bench.measure_rails(waves, VDD)


def clamp_waves(fall, rise, clamp=1.3, off=0.1, off_tau=1e-2, off_current=70e-12):
    """The power-down copies: bank 0 falling onto the clamp, bank 1 falling to its off level, and
    both banks of the other copy rising onto the clamp."""
    time = np.concatenate([np.linspace(0.0, 10e-9, 1001), np.geomspace(11e-9, 2.0, 2000)])
    at = model_bench.WAKE_AT + 50e-12
    return {"time": time, "arr_b": edges(time, [(model_bench.WAKE_AT, 1)]),
            "vddar_rise": edges(time, [(model_bench.WAKE_AT, 1)]),
            "vdda0_fall": exponential(time, at, VDD, clamp, fall),
            "vdda1_fall": exponential(time, at, VDD, off, off_tau),
            "vdda0_rise": exponential(time, at, 0.0, clamp, rise),
            "vdda1_rise": exponential(time, at, 0.0, clamp, rise),
            "off_current": np.where(time > at, off_current, 1e-6)}


@pytest.mark.parametrize("fall, rise", [(1e-3, 5e-5), (5e-5, 1e-3)])
def test_measure_clamp_takes_the_slower_step(fall, rise):
    fit = model_bench.measure_clamp(clamp_waves(fall, rise), VDD, 1.3)
    assert fit["vdda_retention_tau_ns"] == pytest.approx(1e6, rel=0.01)


def test_measure_clamp_takes_the_slower_bank():
    waves = clamp_waves(1e-4, 1e-4)
    waves["vdda1_rise"] = exponential(waves["time"], model_bench.WAKE_AT + 50e-12, 0.0, 1.3, 2e-3)
    fit = model_bench.measure_clamp(waves, VDD, 1.3)
    assert fit["vdda_retention_tau_ns"] == pytest.approx(2e6, rel=0.01)


def test_measure_clamp_off_bank_known_answer():
    fit = model_bench.measure_clamp(clamp_waves(1e-3, 5e-5, off=0.15, off_tau=2e-2, off_current=70e-12), VDD, 1.3)
    assert fit["vdda_off_v"] == pytest.approx(0.15, abs=1e-4)
    assert fit["vdda_off_tau_ns"] == pytest.approx(2e7, rel=0.01)
    assert fit["off_bank_current_ua"] == pytest.approx(7e-5, rel=1e-6)


def test_measure_clamp_off_bank_is_apart_from_the_kept_one():
    # an off bank that falls faster than the kept one must not take the kept bank's constant
    fit = model_bench.measure_clamp(clamp_waves(1e-2, 5e-5, off_tau=1e-3), VDD, 1.3)
    assert fit["vdda_off_tau_ns"] == pytest.approx(1e6, rel=0.01)
    assert fit["vdda_retention_tau_ns"] == pytest.approx(1e7, rel=0.01)


def test_measure_clamp_fails_on_a_rail_that_never_reaches_the_clamp():
    with pytest.raises(BenchError):
        model_bench.measure_clamp(clamp_waves(1e-3, 5e-5, clamp=1.3), VDD, 0.9)


def test_measure_clamp_fails_when_the_off_bank_has_not_settled():
    with pytest.raises(BenchError, match="to settle"):
        model_bench.measure_clamp(clamp_waves(1e-3, 5e-5, off_tau=0.5), VDD, 1.3)


def test_measure_clamp_fails_when_the_off_bank_does_not_fall():
    with pytest.raises(BenchError, match="no step"):
        model_bench.measure_clamp(clamp_waves(1e-3, 5e-5, off=1.78), VDD, 1.3)


@pytest.mark.parametrize("current", [-70e-12, 0.0, np.nan])
def test_measure_clamp_fails_on_a_wrong_off_bank_current(current):
    with pytest.raises(BenchError, match="delivered"):
        model_bench.measure_clamp(clamp_waves(1e-3, 5e-5, off_current=current), VDD, 1.3)


# settled levels

def test_settled_level_of_an_exponential():
    time = np.linspace(0.0, 1.0, 1001)
    wave = exponential(time, 0.0, VDD, 0.2, 0.05)
    assert model_bench.settled_level(time, wave, 0.0) == pytest.approx(0.2, abs=1e-6)


def test_settled_level_of_a_flat_rail_with_solver_noise():
    time = np.linspace(0.0, 1.0, 1001)
    wave = 0.5 + 1e-5 * np.sin(time * 100.0)
    assert model_bench.settled_level(time, wave, 0.0) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("wave", [
    exponential(np.linspace(0.0, 1.0, 1001), 0.0, VDD, 0.2, 0.3),
    0.2 + 0.1 * np.linspace(0.0, 1.0, 1001),
    0.2 + 0.01 * np.linspace(0.0, 1.0, 1001) ** 2,
    0.5 + 0.05 * np.sin(np.linspace(0.0, 1.0, 1001) * 25.0),
])
def test_settled_level_fails_on_a_rail_still_moving(wave):
    with pytest.raises(BenchError):
        model_bench.settled_level(np.linspace(0.0, 1.0, 1001), wave, 0.0)


def test_settled_level_fails_on_missing_or_garbled_input():
    time = np.linspace(0.0, 1.0, 1001)
    wave = exponential(time, 0.0, VDD, 0.2, 0.05)
    nan = wave.copy()
    nan[500] = np.nan
    for args in ((time, nan, 0.0), (time, wave[:500], 0.0), (time[::-1], wave, 0.0), (time, wave, 1.0),
                 (time, wave, -1.0), (np.array([0.0, 0.1, 0.99, 1.0]), np.array([1.0, 0.5, 0.2, 0.2]), 0.0)):
        with pytest.raises(BenchError):
            model_bench.settled_level(*args)


# the decks' instances

def ports_of(subckt, text):
    match = re.search(rf"^\.subckt {subckt}\s+((?:.*\n\+.*)*.*)$", text, re.M)
    assert match, subckt
    return match.group(1).replace("\n+", " ").split()


def cell_ports():
    column = ports_of("column", (ROOT / "spice" / "column.spice").read_text())
    loads = ports_of("column_loads", (ROOT / "spice" / "slice.spice").read_text())
    header = re.findall(r"^C \{devices/iopin\.sym\}.*\blab=(\w+)\}", (ROOT / "xschem" / "sleep_header.sch").read_text(),
                        re.M)
    module = re.search(r"module sequencer \((.*?)\);", (ROOT / "rtl" / "sequencer.sv").read_text(), re.S).group(1)
    sequencer = re.findall(r"\b(?:input|output)\s+logic\s+(\w+)", module) + ["vdd", "vss"]
    return {"column": column, "column_loads": loads, "sleep_header": header, "sequencer": sequencer}


def instances(deck, cell):
    """Each instance of `cell` in a deck as a map from the cell's ports to the deck's nets."""
    ports = cell_ports()[cell]
    found = []
    for line in deck.replace("\n+ ", " ").splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            assert len(words) - 2 == len(ports), line
            found.append(dict(zip(ports, words[1:-1])))
    return found


def test_cell_ports_are_the_new_ones():
    ports = cell_ports()
    assert ports["sleep_header"][:9] == ["vdd", "vddar", "vdda0", "vdda1", "vddp", "trickle_b", "arr_b", "clamp_b0",
                                         "clamp_b1"]
    assert ports["sequencer"][:4] == ["clk", "pd", "ret0", "ret1"]
    assert ports["column"][-5:] == ["vdda0", "vdda1", "vddp", "vdd", "vss"]
    assert ports["column_loads"][-5:] == ["vdda0", "vdda1", "vddp", "vdd", "vss"]


def all_decks(monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "")
    timing = {name: 0.5 for name in ("replica_ns", "sae_chain_ns", "wlen_width_ns", "precharge_off_ns",
                                     "precharge_on_ns", "sae_width_ns")}
    return {"clock": model_bench.clock_deck("header.spice", "netlist.spice")[0],
            "timing": model_bench.timing_deck("header.spice", "netlist.spice"),
            "column": model_bench.column_deck("header.spice", "netlist.spice", timing),
            "retention": model_bench.retention_deck("header.spice", "netlist.spice", 1.8),
            "rails": model_bench.rails_deck("header.spice", "netlist.spice", 1.3),
            "clamp": model_bench.clamp_deck("header.spice", "netlist.spice")}


def test_decks_instantiate_every_cell_by_its_ports(monkeypatch):
    counts = {cell: 0 for cell in cell_ports()}
    for deck in all_decks(monkeypatch).values():
        for cell in counts:
            counts[cell] += len(instances(deck, cell))
    assert counts == {"column": 5, "column_loads": 3, "sleep_header": 4, "sequencer": 1}


def test_decks_keep_and_cut_the_banks_as_meant(monkeypatch):
    decks = all_decks(monkeypatch)
    (retention,) = instances(decks["retention"], "sleep_header")
    assert [retention[port] for port in ("vdda0", "vdda1", "trickle_b", "arr_b", "clamp_b0", "clamp_b1")] == \
        ["vdda_hdr", "vdda_hdr", "vdd", "vdd", "0", "0"]
    (rails,) = instances(decks["rails"], "sleep_header")
    assert [rails[port] for port in ("trickle_b", "arr_b", "clamp_b0", "clamp_b1")] == \
        ["trickle_b", "arr_b", "0", "clamp_b1"]
    fall, rise = instances(decks["clamp"], "sleep_header")
    assert [fall[port] for port in ("vdda1", "trickle_b", "arr_b", "clamp_b0", "clamp_b1")] == \
        ["off_fall", "trickle_b", "arr_b", "0", "clamp_b1"]
    assert [rise[port] for port in ("trickle_b", "arr_b", "clamp_b0", "clamp_b1")] == ["vdd", "vdd", "0", "0"]
    assert "voff off_fall vdda1_fall 0" in decks["clamp"]
    (sequencer,) = instances(decks["clock"], "sequencer")
    assert sequencer["ret0"] == sequencer["ret1"] == "vdd" and sequencer["pd"] == "pd"


def test_rails_deck_wakes_the_trickle_a_period_before_the_main_switch(monkeypatch):
    deck = all_decks(monkeypatch)["rails"].replace("\n+ ", " ")
    wake, period = model_bench.WAKE_AT, model_bench.SEGMENT_PERIOD
    assert period == pytest.approx(20e-9)

    def falls(pin):
        """Start of the pin's first falling edge."""
        line = next(line for line in deck.splitlines() if line.startswith(f"v{pin}_src "))
        points = [(float(at), level) for at, level in re.findall(r"(\S+) (\{vdd\}|0)", line.split("pwl(")[1])]
        return next(at for (at, level), (_, after) in zip(points, points[1:]) if level == "{vdd}" and after == "0")
    assert falls("trickle_b") == pytest.approx(wake)
    assert falls("per_b0") == pytest.approx(wake)
    assert falls("arr_b") == pytest.approx(wake + period)
    assert falls("per_b1") == pytest.approx(wake + period)
    assert falls("clamp_b1") == pytest.approx(wake)


def test_rail_decks_load_the_rails_with_seventeen_columns(monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "")
    rails = model_bench.rails_deck("header.spice", "netlist.spice", 1.3)
    for line in ("fcolumn_a0 vdda0 0 vcolumn_a0 16", "fcolumn_a1 vdda1 0 vcolumn_a1 16", "fcolumn_p vddp 0 vcolumn_p 16"):
        assert line in rails
    assert ".ic v(vdda0)=1.3 v(vdda1)=0" in rails
    # only the kept bank holds a pattern
    assert rails.count(".ic v(xcol.xe0.") == 8 and "xcol.xe1." not in rails
    clamp = model_bench.clamp_deck("header.spice", "netlist.spice")
    for copy in ("fall", "rise"):
        for bank in (0, 1):
            assert f"fcolumn{bank}_{copy} vdda{bank}_{copy} 0 vcolumn{bank}_{copy} 16" in clamp
    assert clamp.count(".ic v(xcol_fall.") == 16
    assert "gmin=1e-15" in clamp
    assert "i(voff)" in clamp



# read tree

def tree_waves(rise, fall, inverted=False):
    """Input 0 through the bench buffer, and PERR after it by `rise` and `fall` seconds."""
    time = grid(model_bench.TREE_STOP)
    changes = list(model_bench.TREE_EDGES)
    later = [(at + (rise if level else fall), 1 - level if inverted else level) for at, level in changes]
    return {"time": time, "in0": edges(time, changes), "perr": edges(time, later, start=1 if inverted else 0)}


@pytest.mark.parametrize("rise, fall", [(0.6e-9, 0.8e-9), (0.8e-9, 0.6e-9)])
def test_measure_read_tree_takes_the_slower_edge(rise, fall):
    fit = model_bench.measure_read_tree(tree_waves(rise, fall), VDD)
    assert fit["read_tree_ns"] == pytest.approx(0.8, abs=1e-6)


def test_measure_read_tree_fails_on_an_inverted_output():
    with pytest.raises(BenchError):
        model_bench.measure_read_tree(tree_waves(0.6e-9, 0.8e-9, inverted=True), VDD)


def test_measure_read_tree_fails_when_perr_lags_past_the_next_edge():
    with pytest.raises(BenchError, match="did not follow"):
        model_bench.measure_read_tree(tree_waves(12e-9, 0.6e-9), VDD)


def test_measure_read_tree_fails_on_a_stuck_output():
    waves = tree_waves(0.6e-9, 0.8e-9)
    waves["perr"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        model_bench.measure_read_tree(waves, VDD)


def test_read_tree_deck(monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: ".subckt read_tree a b\n.ends")
    deck = model_bench.read_tree_deck("header.spice", "netlist.spice")
    assert "xtree in0 " + " ".join(["0"] * 16) + " ready perr vdd vdd 0 read_tree" in deck
    assert "xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1" in deck
    assert "cload_perr perr 0 20f" in deck
    assert "xdrv_in0 in0_src 0 0 vbench vbench in0 sky130_fd_sc_hd__buf_2" in deck
    monkeypatch.setattr(model_bench, "levels", lambda netlist: ".subckt column a b\n.ends")
    with pytest.raises(BenchError, match="no read_tree"):
        model_bench.read_tree_deck("header.spice", "netlist.spice")


# the slice read from the committed access deck

def test_slice_figures_known_run():
    found = model_bench.slice_figures((ACCESS / "slice_run.log").read_text())
    assert found["access_ns"] == pytest.approx(1.662)
    assert found["perr_ns"] == pytest.approx(2.531)


@pytest.mark.parametrize("old, new", [("perr_ns = 2.531", ""), ("perr_ns = 2.531", "perr_ns = 1000"),
                                      ("perr_ns = 2.531", "perr_ns = no"), ("access_ns = 1.662", ""),
                                      ("access_ns = 1.662", "access_ns = 1000"),
                                      ("read_errors = 0", "read_errors = 2")])
def test_slice_figures_missing_or_failed(old, new):
    text = (ACCESS / "slice_run.log").read_text()
    assert old in text
    with pytest.raises(BenchError):
        model_bench.slice_figures(text.replace(old, new))


def netlist_file(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt timing a b\n.ends\n")
    return netlist


def test_slice_deck_inlines_the_access_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "* the slice's levels")
    deck = model_bench.slice_deck("header.spice", netlist_file(tmp_path), ACCESS / "access.sp")
    lines = deck.splitlines()
    assert lines[:4] == ["Slice read with its own stored pattern", ".include header.spice",
                         f".include {netlist_file(tmp_path)}", "* the slice's levels"]
    assert ".ic v(xdut.xarr.xcol0.xe0.xc0_x0)={vdd}" in deck
    assert deck.count(".include") == 2


def test_slice_deck_fails_without_the_slice(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "")
    with pytest.raises(BenchError, match="does not include the slice"):
        model_bench.slice_deck("header.spice", netlist_file(tmp_path), ACCESS / "no_slice.sp")
    with pytest.raises(BenchError, match="no access deck"):
        model_bench.slice_deck("header.spice", netlist_file(tmp_path), ACCESS / "absent.sp")


def test_committed_access_deck_times_perr(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "levels", lambda netlist: "")
    deck = model_bench.slice_deck("header.spice", netlist_file(tmp_path))
    assert "access_ns" in deck and "perr_ns" in deck
