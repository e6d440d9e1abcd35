#!/usr/bin/env python3
"""Runs the encoder through the stock ORFS flow and prints its figures as name = number lines."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
GATE_BENCH = ROOT / "scripts" / "encoder_bench.py"
STAGE_DIR = pathlib.Path("sky130hd") / "nesaf_encoder" / "base"
GATE_FIGURES = ("gate_failures", "gate_unknowns")
TH_PORTS = range(1, 64)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise FlowError(f"{what}: {value!r} is not a count")
    return int(value)


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    return metrics[key]


# flow reports

def route_violations(metrics, source="5_2_route.json"):
    """Routing DRC and antenna violations left after the detailed router's last pass."""
    drc = count(metric(metrics, "detailedroute__route__drc_errors", source), "drc_errors")
    antenna = count(metric(metrics, "detailedroute__antenna__violating__nets", source), "antenna nets")
    return drc + antenna


def design_size(metrics, source="6_report.json"):
    """Standard cells (taps included, fill excluded) and their area in um^2."""
    cells = count(metric(metrics, "finish__design__instance__count__stdcell", source), "cells")
    area = number(str(metric(metrics, "finish__design__instance__area__stdcell", source)), "area")
    if cells == 0 or area <= 0:
        raise FlowError(f"{source}: an empty design ({cells} cells, {area} um^2)")
    return cells, area


def worst_slack(text, source="timing log"):
    """Setup and hold slack from one corner's report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: {len(found)} 'worst slack {kind}' lines, expected one")
        slacks[kind] = number(found[0], f"{source}: worst slack {kind}")
    return slacks["max"], slacks["min"]


def config_corners(text):
    found = re.findall(r"^export CORNERS\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise FlowError("config.mk must set CORNERS once")
    corners = found[0].split()
    if not all(re.fullmatch(r"[a-z]\w*", corner) for corner in corners):
        raise FlowError(f"config.mk: unexpected corner names '{found[0]}'")
    return corners


def worst_over_corners(by_corner, corners):
    """The smallest setup and the smallest hold slack over the corners, each with its corner."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(corners, key=lambda corner: by_corner[corner][0])
    hold = min(corners, key=lambda corner: by_corner[corner][1])
    return (by_corner[setup][0], setup), (by_corner[hold][1], hold)


def gate_figures(text):
    """Every gate_* count that the encoder bench printed; gate_failures and gate_unknowns must be among them."""
    figures = {}
    for name, value in re.findall(r"^(gate_\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name in figures:
            raise FlowError(f"encoder bench printed {name} twice")
        figures[name] = count(number(value, name), name)
    for name in GATE_FIGURES:
        if name not in figures:
            raise FlowError(f"encoder bench printed no {name}")
    return figures


def th_port_cells(netlist):
    """For each TH port of a flat Verilog netlist, the cells whose pins it reaches, as 'cell.pin'."""
    loads = {k: [] for k in TH_PORTS}
    instance = re.compile(r"^\s*(\w+)\s+([\w\\$\[\]\.]+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
    for cell, _, pins in instance.findall(netlist):
        for pin, net in re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", pins):
            found = re.fullmatch(r"th\[(\d+)\]", net)
            if found and int(found.group(1)) in loads:
                loads[int(found.group(1))].append(f"{cell}.{pin}")
    return loads


def th_load_mismatches(netlist, cell):
    """TH ports that do not drive exactly one input A of `cell`, the load that the decks put on TH."""
    return [k for k, pins in th_port_cells(netlist).items() if pins != [f"{cell}.A"]]


# steps

def deck_th_cell():
    """The cell that benches/th_load.spice puts on every TH."""
    text = (ROOT / "benches" / "th_load.spice").read_text()
    cells = set(re.findall(r"^xinput_\d+\s.*\s(\S+)\s*$", text, re.MULTILINE))
    if len(cells) != 1:
        raise FlowError(f"benches/th_load.spice names {len(cells)} input cells, expected one")
    return cells.pop()


def run_logged(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT)
    return result.returncode


def make_command(flow_home, work, targets=(), variables=None):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"{name}={value}" for name, value in (variables or {}).items()]
    return command + list(targets)


def tail(path, lines=30):
    return "\n".join(pathlib.Path(path).read_text(errors="replace").splitlines()[-lines:])


def run(out, gate_bench):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder")
    flow_home = pathlib.Path(flow_home)
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # start afresh, or make would take an earlier run's results as up to date
    work = (out / "orfs").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # Yosys's ABC can hang under a long TMPDIR, so we give it a short one.
    env = dict(os.environ, TMPDIR="/tmp")

    # flow
    log = out / "flow.log"
    if run_logged(make_command(flow_home, work), log, work, env) != 0:
        raise FlowError(f"the flow failed; the end of {log}:\n{tail(log)}")

    results = work / "results" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR
    violations = route_violations(read_json(logs / "5_2_route.json"), str(logs / "5_2_route.json"))
    cells, area = design_size(read_json(logs / "6_report.json"), str(logs / "6_report.json"))

    # timing, one corner a session
    corners = config_corners(CONFIG.read_text())
    by_corner = {}
    for corner in corners:
        log = out / f"timing_{corner}.log"
        variables = {"TIMING_CORNER": corner, "RUN_SCRIPT": TIMING_SCRIPT, "RUN_LOG_NAME_STEM": f"timing_{corner}"}
        if run_logged(make_command(flow_home, work, ["run"], variables), log, work, env) != 0:
            raise FlowError(f"the timing session at {corner} failed; the end of {log}:\n{tail(log)}")
        by_corner[corner] = worst_slack(log.read_text(), str(log))
    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(by_corner, corners)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"run_flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    sys.stdout.flush()

    # gate level
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    # the decks load each TH with one of the cells that the flow puts on the port
    mismatches = th_load_mismatches(netlist.read_text(errors="replace"), deck_th_cell())
    print(f"th_load_mismatches = {len(mismatches)}")
    if mismatches:
        print(f"run_flow: TH ports {' '.join(map(str, mismatches[:8]))} are not loaded as the decks assume",
              file=sys.stderr)

    log = out / "gate.log"
    command = [sys.executable, str(gate_bench), "--out", str(out / "gate"), "--netlist", str(netlist)]
    code = run_logged(command, log, ROOT, env)
    text = log.read_text(errors="replace")
    if code != 0:
        raise FlowError(f"the encoder bench on {netlist} exited with {code}; the end of {log}:\n{tail(log)}")
    for name, value in gate_figures(text).items():
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--gate-bench", default=str(GATE_BENCH), help="encoder bench script")
    args = parser.parse_args()

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("run_flow: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        run(out, pathlib.Path(args.gate_bench))
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
