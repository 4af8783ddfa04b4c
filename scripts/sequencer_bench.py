#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VIEWS = {"rtl": ROOT / "rtl/sequencer.sv", "gates": ROOT / "build/sequencer/sequencer.v"}
MODEL = ROOT / "model/pegrise.sv"
RESET_TEST = ROOT / "benches/sequencer_reset.sv"
BENCH = ROOT / "benches/sequencer_bench.sv"
TIME_OUT_S = 120

# testbench top, the word of its lines that report a fault, and its closing line
RESET = ("sequencer_reset", "miss", re.compile(r"^reset test finished, (\d+) misses$"))
MODEL_BENCH = ("sequencer_bench", "failure", re.compile(r"^bench finished, (\d+) failures$"))


class BenchError(Exception):
    pass


def simulate(top, sources, work, include=None):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    binary = Path(work) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(binary)]
    if include:
        command.append(f"-I{include}")
    command += [str(source) for source in sources]
    command += [str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v")]
    for step in (command, ["vvp", "-n", str(binary)]):
        try:
            result = subprocess.run(step, capture_output=True, text=True, timeout=TIME_OUT_S)
        except FileNotFoundError:
            raise BenchError(f"{step[0]} is not installed")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{step[0]} ran past {TIME_OUT_S} s for {top}")
        if result.returncode != 0:
            errors = [line for line in result.stderr.splitlines() if "UNIT_DELAY" not in line]
            raise BenchError(f"{step[0]} failed for {top} with exit code {result.returncode}: "
                             + " | ".join(errors[-5:] + result.stdout.splitlines()[-3:]))
    return result.stdout


def faults(output, kind):
    _, word, closing = kind
    reported = []
    count = None
    for line in output.splitlines():
        if line.startswith(word + " "):
            reported.append(line)
        match = closing.match(line.strip())
        if match:
            count = int(match.group(1))
    if count is None:
        raise BenchError(f"the testbench did not finish (no closing line for {word} lines)")
    if count != len(reported):
        raise BenchError(f"the testbench counted {count} but printed {len(reported)} {word} lines")
    return reported


def reset_test(sequencer, work):
    return faults(simulate(RESET[0], [RESET_TEST, sequencer], work), RESET)


def model_bench(sequencer, model, work):
    return faults(simulate(MODEL_BENCH[0], [BENCH, model, sequencer], work, include=Path(model).parent),
                  MODEL_BENCH)


def main():
    parser = argparse.ArgumentParser(description="the sequencer's reset test and its bench around the model")
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--sequencer", type=Path, help="one sequencer source in place of both views")
    parser.add_argument("--reset-only", action="store_true")
    args = parser.parse_args()

    views = {"given": args.sequencer} if args.sequencer else VIEWS
    work = os.environ.get("SIGNOFF_DIR")
    status = 0
    with tempfile.TemporaryDirectory(dir=work) as folder:
        for name, kind, run in (("unknown_outputs", RESET, lambda source: reset_test(source, folder)),
                                ("failures", MODEL_BENCH, lambda source: model_bench(source, args.model, folder))):
            if name == "failures" and args.reset_only:
                continue
            total = 0
            try:
                for view, source in views.items():
                    reported = run(source)
                    for line in reported:
                        print(f"{view}: {line}")
                    total += len(reported)
            except BenchError as error:
                print(f"{kind[0]} could not run: {error}")
                status = 1
                continue
            print(f"{name} = {total}")
    return status


if __name__ == "__main__":
    sys.exit(main())
