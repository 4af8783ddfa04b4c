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
OUTPUTS = ["ready", "clki", "arr_b", "per_b0", "per_b1", "per_b2", "per_b3", "wl_clamp"]


def variant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "sequencer.sv"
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
    return variant(tmp_path, "ready    <= ~step_b[2];", "ready    <= ~step_b[1];")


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
