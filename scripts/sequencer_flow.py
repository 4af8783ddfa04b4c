#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/sequencer/sequencer.v"
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
CLOCK_GATE = ("clock_gate", "sky130_fd_sc_hd__dlclkp_1")
TIME_OUT_S = 1800


class FlowError(Exception):
    pass


def slack_by_corner(log_text):
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("setup_slack", "hold_slack"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        if not math.isfinite(value):
            raise FlowError(f"no timed path behind: {line.strip()}")
        found[(words[0], words[1])] = value
    slack = {}
    for corner in CORNERS:
        for kind in ("setup_slack", "hold_slack"):
            if (kind, corner) not in found:
                raise FlowError(f"no {kind} for the {corner} corner in the final report")
        slack[corner] = (found[("setup_slack", corner)], found[("hold_slack", corner)])
    return slack


def worst_slack(slack):
    setup = min(values[0] for values in slack.values())
    hold = min(values[1] for values in slack.values())
    return setup, hold


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"route metrics have no {key}")
        total += metrics[key]
    return total


def cell_masters(netlist_text):
    masters = {}
    for master, instance in re.findall(r"^\s*(sky130_\w+)\s+(\S+)\s*\(", netlist_text, re.M):
        masters[instance] = master
    if not masters:
        raise FlowError("the final netlist has no cells")
    return masters


def module_ports(netlist_text):
    match = re.search(r"^\s*module\s+sequencer\s*\(([^)]*)\)\s*;", netlist_text, re.M)
    if not match:
        raise FlowError("no module sequencer in the netlist")
    ports = [port.strip() for port in match.group(1).split(",")]
    if not all(re.fullmatch(r"\w+", port) for port in ports):
        raise FlowError(f"unreadable port list: {match.group(1).strip()}")
    return set(ports)


def check_ports(final, synthesised):
    if final != synthesised:
        missing = " ".join(sorted(synthesised - final)) or "none"
        extra = " ".join(sorted(final - synthesised)) or "none"
        raise FlowError(f"the final netlist's ports differ from the synthesised ones (missing {missing}, extra {extra})")


def check_cells(masters):
    instance, master = CLOCK_GATE
    if masters.get(instance) != master:
        raise FlowError(f"{instance} is {masters.get(instance, 'missing')} in the final netlist, not {master}")
    lpflow = sorted(name for name, cell in masters.items() if "lpflow" in cell)
    if lpflow:
        raise FlowError(f"lpflow cells in the final netlist: {' '.join(lpflow)}")


def run(command, log, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                    timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {TIME_OUT_S} s; see {log}")
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}; see {log}")


def flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    if not NETLIST.is_file():
        raise FlowError(f"{NETLIST.relative_to(ROOT)} is missing; run make sequencer")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The synthesised netlist ties the synchronizer's first D input to 1'b1, which OpenROAD turns
    # into an unroutable power net, so a tie cell is put in its place first.
    tied = work / "sequencer_tied.v"
    run(["yosys", "-q", "-p",
         f"read_liberty -lib {liberty}; read_verilog {NETLIST}; "
         "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
         f"write_verilog -noattr {tied}"], work / "tie.log")

    env = dict(os.environ, PROJECT_ROOT=str(ROOT), PDK_ROOT=pdk_root)
    orfs = work / "orfs"
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
         f"NUM_CORES={threads}", f"SYNTH_NETLIST_FILES={tied}"], work / "flow.log", env)

    design = "sky130hd/sequencer/base"
    paths = {
        "final report": orfs / "logs" / design / "6_report.log",
        "route metrics": orfs / "logs" / design / "5_2_route.json",
        "final netlist": orfs / "results" / design / "6_final.v",
    }
    for what, path in paths.items():
        if not path.is_file():
            raise FlowError(f"the flow wrote no {what} ({path})")

    final = paths["final netlist"].read_text()
    check_ports(module_ports(final), module_ports(NETLIST.read_text()))
    check_cells(cell_masters(final))
    violations = route_violations(paths["route metrics"].read_text())
    slack = slack_by_corner(paths["final report"].read_text())
    return violations, slack


def main():
    parser = argparse.ArgumentParser(description="the sequencer through the OpenROAD flow on sky130hd")
    parser.add_argument("--work", type=Path, default=ROOT / "build/flow")
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args()

    try:
        violations, slack = flow(args.work.resolve(), args.threads)
    except FlowError as error:
        print(f"flow failed: {error}")
        return 1

    for corner, (setup, hold) in slack.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    setup, hold = worst_slack(slack)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
