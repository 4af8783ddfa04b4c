import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_bench  # noqa: E402

SCRIPT = ROOT / "scripts" / "sequencer_bench.py"
RTL = ROOT / "rtl" / "sequencer.sv"
STAND_IN = ROOT / "tests" / "cases" / "pegrise_stand_in.sv"
OUTPUTS = ["ready", "clki", "trickle_b", "arr_b", "clamp_b0", "clamp_b1", "per_b0", "per_b1", "per_b2", "per_b3",
           "wl_clamp"]


def variant(tmp_path, old, new, source=RTL, name="sequencer.sv"):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def synchronous_reset(tmp_path):
    text = RTL.read_text()
    for old in ("or negedge rst_n", "or negedge reset_n"):
        assert old in text
        text = text.replace(old, "")
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    return path


def ready_early(tmp_path):
    return variant(tmp_path, "ready <= ~step_b[2];", "ready <= ~step_b[1];")


def ret_swapped(tmp_path):
    return variant(tmp_path, "clamp_b0 <= ~ret0;\n        clamp_b1 <= ~ret1;",
                   "clamp_b0 <= ~ret1;\n        clamp_b1 <= ~ret0;")


def run(*options):
    return subprocess.run([sys.executable, SCRIPT, *map(str, options)], capture_output=True, text=True,
                          timeout=300)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(values) == 1, output
    return int(values[0])


# known answers

def test_reset_test_passes_the_sequencer(tmp_path):
    assert sequencer_bench.reset_test(RTL, tmp_path) == []


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    misses = sequencer_bench.reset_test(synchronous_reset(tmp_path), tmp_path)
    power_on = [line for line in misses
                if line.startswith("miss clock low at power-on at 5.0 ns:") and "unknown after RST_N fell" in line]
    # the clock gate's AND holds clki low with the clock stopped low, enable or not
    assert sorted(line.split(": ")[1].split()[0] for line in power_on) == sorted(set(OUTPUTS) - {"clki"})


def test_reset_test_counts_the_edge_of_ready(tmp_path):
    misses = sequencer_bench.reset_test(ready_early(tmp_path), tmp_path)
    assert len(misses) == 4
    assert all("ready = 1 on edge 5 after the release" in line for line in misses)


def test_bench_passes_the_sequencer_around_the_stand_in(tmp_path):
    assert sequencer_bench.model_bench(RTL, STAND_IN, tmp_path) == []


def test_bench_catches_ready_one_edge_early(tmp_path):
    failures = sequencer_bench.model_bench(ready_early(tmp_path), STAND_IN, tmp_path)
    assert any("ready = 1 on wake-up edge 3 from power-on" in line for line in failures)


def test_bench_catches_swapped_ret_bits(tmp_path):
    failures = sequencer_bench.model_bench(ret_swapped(tmp_path), STAND_IN, tmp_path)
    assert any("clamp_b1..0 = 10 on the edge that samples PD with RET = 10" in line for line in failures)
    assert any("word 0 holds" in line and "lost" in line for line in failures)


def test_bench_catches_ret_taken_while_powered_down(tmp_path):
    failures = sequencer_bench.model_bench(variant(tmp_path, "if (!trickle_b) begin", "if (1'b1) begin"),
                                           STAND_IN, tmp_path)
    assert any("clamp_b1..0 = 11 with RET moved from 11 to 00" in line for line in failures)


def test_bench_catches_ret_kept_through_pd_during_the_wake_up(tmp_path):
    # sampling only while the main switches are closed misses the entry at wake-up step 1
    failures = sequencer_bench.model_bench(variant(tmp_path, "if (!trickle_b) begin", "if (!arr_b) begin"),
                                           STAND_IN, tmp_path)
    assert failures
    assert all("wake-up step 1" in line for line in failures)
    assert any("clamp_b1..0 = 00 on the edge after PD with RET = 10 at wake-up step 1" in line
               for line in failures)


def test_bench_catches_clamps_left_cut_on_wake_up(tmp_path):
    failures = sequencer_bench.model_bench(
        variant(tmp_path, "      clamp_b0 <= 1'b0;\n      clamp_b1 <= 1'b0;\n      step_b <= {",
                "      step_b <= {"), STAND_IN, tmp_path)
    assert any("clamp_b1..0 = 01 on wake-up edge 1 with RET = 10" in line for line in failures)


def test_bench_catches_a_cut_bank_that_keeps_its_words(tmp_path):
    keeping = variant(tmp_path, "(clamp_b1 === 1'b1) ? 0.0 : 1.2", "1.2", source=STAND_IN, name="pegrise.sv")
    failures = sequencer_bench.model_bench(RTL, keeping, tmp_path)
    assert any("bank 1 rail at 1.200 V after" in line for line in failures)
    assert any("lost word 8 reads" in line for line in failures)


def test_bench_catches_a_kept_bank_that_loses_its_words(tmp_path):
    losing = variant(tmp_path, "(clamp_b0 === 1'b1) ? 0.0 : 1.2", "0.0", source=STAND_IN, name="pegrise.sv")
    failures = sequencer_bench.model_bench(RTL, losing, tmp_path)
    assert any("bank 0 rail at 0.000 V kept in power-down with RET = 11" in line for line in failures)
    assert any(re.search(r"word 3 reads xxxx on wake-up edge 5 with RET = 11, \w+ stored", line)
               for line in failures)


def test_reset_test_catches_clamps_cut_by_the_reset(tmp_path):
    cut = variant(tmp_path, "      clamp_b0 <= 1'b0;\n      clamp_b1 <= 1'b0;\n      step_b <= 4'b1111;\n"
                  "      ready <= 1'b0;\n      wl_clamp <= 1'b1;\n    end else if",
                  "      clamp_b0 <= 1'b1;\n      clamp_b1 <= 1'b1;\n      step_b <= 4'b1111;\n"
                  "      ready <= 1'b0;\n      wl_clamp <= 1'b1;\n    end else if")
    misses = sequencer_bench.reset_test(cut, tmp_path)
    assert any("clamp_b0 = 1 after RST_N fell at power-on, reset value 0" in line for line in misses)
    assert any("clamp_b1 = 1 after RST_N fell with the clock stopped low in power-down" in line for line in misses)
    assert all("clamp_b" in line for line in misses)


def test_bench_catches_an_access_on_the_edge_that_samples_pd(tmp_path):
    gate_on_ready = variant(tmp_path, ".GATE(ready & ~pd)", ".GATE(ready)")
    failures = sequencer_bench.model_bench(gate_on_ready, STAND_IN, tmp_path)
    assert any("access on the edge that samples PD" in line for line in failures)


def test_command_prints_both_figures():
    result = run("--model", STAND_IN, "--sequencer", RTL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "failures") == 0


def test_command_counts_every_line(tmp_path):
    result = run("--model", STAND_IN, "--sequencer", ready_early(tmp_path))
    assert result.returncode == 0
    assert figure(result.stdout, "unknown_outputs") == 4
    assert figure(result.stdout, "failures") == len(re.findall(r"^given: failure ", result.stdout, re.M))


# the closing line

CLOSED = "miss a at 1.0 ns: ready unknown\nmiss b at 2.0 ns: clki unknown\nreset test finished, 2 misses\n"


def test_lines_are_counted():
    assert len(sequencer_bench.faults(CLOSED, sequencer_bench.RESET)) == 2


@pytest.mark.parametrize("output", [
    CLOSED.replace("2 misses", "3 misses"),
    CLOSED.replace("reset test finished, 2 misses\n", ""),
    CLOSED.replace("2 misses", "two misses"),
    "",
], ids=["count", "unclosed", "garbled", "empty"])
def test_bad_output_fails(output):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.faults(output, sequencer_bench.RESET)


# missing inputs

def test_missing_model_fails(tmp_path):
    result = run("--model", tmp_path / "pegrise.sv", "--sequencer", RTL)
    assert result.returncode == 1
    assert "is missing" in result.stdout
    assert not re.search(r"^failures = ", result.stdout, re.M)


def test_missing_sequencer_fails(tmp_path):
    result = run("--model", STAND_IN, "--sequencer", tmp_path / "sequencer.sv")
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_sequencer_that_does_not_compile_fails(tmp_path):
    broken = variant(tmp_path, "endmodule", "")
    result = run("--model", STAND_IN, "--sequencer", broken)
    assert result.returncode == 1
    assert "iverilog failed" in result.stdout
