#!/usr/bin/env python3
"""Encoder bench: nesaf_adc's self-checking testbench in Icarus, and the encoder through d_cosim."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

import bench_env
import model_run
import rawfile
import thermometer

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
MODEL_SOURCES = (ROOT / "model" / "nesaf_model.sv", ROOT / "model" / "nesaf_adc.sv")
TESTBENCH = ROOT / "model" / "nesaf_adc_tb.sv"
TESTBENCH_TOP = "nesaf_adc_tb"
ENCODER = ROOT / "rtl" / "nesaf_encoder.sv"
COSIM_WRAPPER = ROOT / "rtl" / "nesaf_encoder_cosim.sv"
COSIM_TOP = "nesaf_encoder_cosim"
COSIM_VVP = "nesaf_encoder_cosim.vvp"
COSIM_DECK = ROOT / "benches" / "encoder_cosim.sp"
COSIM_RAW = "encoder_cosim.raw"
CELL_LIBRARY = pathlib.Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# the flip-flops' clock-to-Q; every other cell of the functional models switches in zero time
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

WIDTH = 63
SIMULATION_MINUTES = 5

# What the testbench plans. A run that reports other counts has lost or gained a case.
PLANNED = {"ramp_codes": 64, "bubble_words": 248, "x_edge_words": 6, "double_bubble_words": 119}
RESULT_NAMES = ("words_checked", "ramp_words", "ramp_codes", "bubble_words", "x_edge_words", "failures",
                "x_edge_failures", "reset_unknowns", "x_edge_unknowns", "reset_nonzero", "double_bubble_words",
                "double_bubble_errors")

# d_cosim deck: TH is read just before the capturing fall, D 3 ns after the stated latency of 12 ns
COSIM_PERIOD = 8e-9
COSIM_RECORD_AFTER = 3.9e-9
COSIM_CHECK_AFTER = 15e-9
COSIM_WORDS = 72
# a logic level lies within 10 % of a rail
RAIL_MARGIN = 0.1

# Messages of d_cosim, the Icarus shim and the XSPICE bridges that void a co-simulation. A port
# count mismatch is only a warning in ngspice, but it means that bits land on the wrong ports.
COSIM_PROBLEM = re.compile(
    r"mismatched XSPICE/co-simulator|d_cosim failed|Cannot open shared library|no entry function|"
    r"Icarus shim failed|impossible delay|Event queue overflow|time reversal|event is in the past|"
    r"XSPICE time is behind|requested output in the past|Input queue size|Top module has no ports|"
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit|"
    r"Unable to find definition of model|unknown subckt|is not a valid .* line",
    re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    pass


def note(text):
    print(f"encoder_bench: {text}", file=sys.stderr, flush=True)


def run_tool(command, log, cwd, minutes=SIMULATION_MINUTES):
    """Runs a tool with its output in log; returns the output and the exit status."""
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {minutes} minutes") from None
    output = result.stdout + result.stderr
    pathlib.Path(log).write_text(output)
    return output, result.returncode


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


# Icarus testbench

def cell_models():
    """The kit's functional cell models, for a gate-level netlist."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
    paths = [pathlib.Path(pdk) / CELL_LIBRARY / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"no cell models {', '.join(missing)}")
    return paths


def compile_testbench(folder, encoder_files, defines=()):
    """Compiles the testbench around nesaf_adc with the given encoder sources; returns the .vvp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [pathlib.Path(path) for path in [*encoder_files, *MODEL_SOURCES, TESTBENCH]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    target = folder / f"{TESTBENCH_TOP}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", TESTBENCH_TOP, "-o", str(target),
               *[f"-D{define}" for define in defines], *map(str, sources)]
    output, status = run_tool(command, folder / "iverilog.log", folder)
    if status != 0 or not target.is_file():
        raise BenchError(f"iverilog failed to compile the testbench:\n{tail(output)}")
    return target


def parse_results(text):
    """{name: count} of the testbench's results: each name once, a whole number, then 'end'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise BenchError("the results end early (no 'end' line)")
    results = {}
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"\d+", words[1]):
            raise BenchError(f"unparsed result line: {line!r}")
        name, value = words
        if name not in RESULT_NAMES:
            raise BenchError(f"unknown result {name}")
        if name in results:
            raise BenchError(f"result {name} is given twice")
        results[name] = int(value)
    missing = [name for name in RESULT_NAMES if name not in results]
    if missing:
        raise BenchError(f"the results lack {', '.join(missing)}")
    return results


def check_plan(results):
    """Stops a run whose testbench checked other cases than it plans."""
    wrong = [f"{name} = {results[name]} (planned {count})" for name, count in PLANNED.items()
             if results[name] != count]
    if wrong:
        raise BenchError(f"the testbench did not run every case: {', '.join(wrong)}")
    checked = results["ramp_words"] + results["bubble_words"] + results["x_edge_words"]
    if results["words_checked"] != checked or results["ramp_words"] == 0:
        raise BenchError(f"words_checked = {results['words_checked']}, but ramp, bubbles and the x edge "
                         f"make {checked}")


def run_testbench(folder, encoder_files, defines=(), params=PARAMS):
    """Compiles and runs the testbench; returns its checked results."""
    folder = pathlib.Path(folder).resolve()
    if not pathlib.Path(params).is_file():
        raise BenchError(f"no parameter file {params}")
    target = compile_testbench(folder, encoder_files, defines)
    results_path = folder / "results.txt"
    results_path.unlink(missing_ok=True)
    start = time.monotonic()
    output, status = run_tool(["vvp", "-n", str(target), f"+params={pathlib.Path(params).resolve()}",
                               f"+results={results_path}"], folder / "vvp.log", folder)
    note(f"vvp ran the testbench in {time.monotonic() - start:.1f} s; log in {folder / 'vvp.log'}")
    if status != 0 or model_run.FAILURE.search(output):
        raise BenchError(f"the testbench stopped with exit status {status}:\n{tail(output)}")
    if not results_path.is_file():
        raise BenchError("the testbench wrote no results")
    results = parse_results(results_path.read_text())
    check_plan(results)
    return results


# d_cosim

def build_cosim(folder):
    """Compiles the d_cosim wrapper into folder; returns the path of nesaf_encoder_cosim.vvp.

    ngspice must run in folder, because benches/encoder_cosim.spice names the file without a path.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = (COSIM_WRAPPER, ENCODER)
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    target = folder / COSIM_VVP
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(target), *map(str, sources)]
    output, status = run_tool(command, folder / "iverilog_cosim.log", folder)
    if status != 0 or not target.is_file():
        raise BenchError(f"iverilog failed to compile the d_cosim wrapper:\n{tail(output)}")
    return target


def cosim_log_problems(text):
    """The lines of an ngspice log that void a d_cosim run (port counts, loading, timing); empty if none."""
    return [line.strip() for line in text.splitlines() if COSIM_PROBLEM.search(line)]


def deck_vddd(text):
    """The value of '.param vddd=...' in a deck."""
    found = re.findall(r"^\.param\s+vddd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError("the deck needs exactly one plain '.param vddd=VALUE'")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"vddd = {found[0]} is not a number") from None


def gray(code):
    return code ^ (code >> 1)


def majority_count(word):
    """Ones of a thermometer word (TH1 first) after three-input majority with TH_0 = 1 and TH_64 = 0."""
    bits = [1, *[int(bit) for bit in word], 0]
    return sum(1 for k in range(1, len(bits) - 1) if bits[k - 1] + bits[k] + bits[k + 1] >= 2)


def logic_levels(values, vddd):
    """1 or 0 for values within 10 % of a rail, -1 for any other."""
    values = np.asarray(values, dtype=float)
    levels = np.full(values.shape, -1, dtype=int)
    levels[values <= RAIL_MARGIN * vddd] = 0
    levels[values >= (1 - RAIL_MARGIN) * vddd] = 1
    return levels


def cosim_compare(data, vddd):
    """Words compared and wrong in a d_cosim run: TH before each capturing fall against D after the latency."""
    names = ["clk", "rst_n", *[f"th{k}" for k in range(1, WIDTH + 1)], *[f"d{bit}" for bit in range(6)]]
    try:
        vectors = bench_env.read_vectors(data, names + ["time"])
    except bench_env.BenchEnvError as error:
        raise BenchError(f"the raw file: {error}") from None
    time_points = vectors["time"]

    edges = thermometer.edges(time_points, vectors["clk"], vddd / 2, "rising")
    released = thermometer.edges(time_points, vectors["rst_n"], vddd / 2, "rising")
    if len(released) != 1:
        raise BenchError(f"RST_N rises {len(released)} times, once expected")
    edges = edges[(edges > released[0]) & (edges + COSIM_CHECK_AFTER <= time_points[-1])]
    if len(edges) != COSIM_WORDS:
        raise BenchError(f"{len(edges)} clock cycles can be checked, {COSIM_WORDS} expected")

    def levels(name, instants):
        return logic_levels(np.interp(instants, time_points, vectors[name]), vddd)

    records = edges + COSIM_RECORD_AFTER
    words = np.array([levels(f"th{k}", records) for k in range(1, WIDTH + 1)]).T
    if np.any(words < 0):
        raise BenchError("a TH node sits between the rails when it is read, so the stimulus is garbled")
    outputs = np.array([levels(f"d{bit}", edges + COSIM_CHECK_AFTER) for bit in range(6)]).T

    failures = 0
    for index, (word, output) in enumerate(zip(words, outputs)):
        expected = gray(majority_count(word))
        if np.any(output < 0) or sum(int(bit) << position for position, bit in enumerate(output)) != expected:
            failures += 1
            shown = "".join("x" if bit < 0 else str(bit) for bit in output[::-1])
            note(f"d_cosim word {index}: D = {shown}, expected {expected:06b}")
    return len(words), failures


def run_cosim(folder):
    """Runs benches/encoder_cosim.sp in folder; returns the words compared and the wrong ones."""
    folder = pathlib.Path(folder).resolve()
    if not COSIM_DECK.is_file():
        raise BenchError(f"no deck {COSIM_DECK}")
    vddd = deck_vddd(COSIM_DECK.read_text())
    build_cosim(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    raw = folder / COSIM_RAW
    raw.unlink(missing_ok=True)
    start = time.monotonic()
    log = folder / "ngspice_cosim.log"
    output, status = run_tool(["ngspice", "-b", str(COSIM_DECK)], log, folder)
    note(f"ngspice ran the d_cosim deck in {time.monotonic() - start:.1f} s; log in {log}")
    problems = cosim_log_problems(output)
    if status != 0 or problems:
        raise BenchError(f"ngspice exit status {status}: {'; '.join(problems[:3]) or tail(output, 5)}")
    try:
        data = rawfile.read(raw)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None
    return cosim_compare(data, vddd)


# command line

def out_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --out, or run under signoff, which sets SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def rtl_figures(folder):
    results = run_testbench(folder / "rtl", [ENCODER])
    words, failures = run_cosim(folder / "cosim")
    return {
        "words_checked": results["words_checked"],
        "ramp_words": results["ramp_words"],
        "ramp_codes": results["ramp_codes"],
        "bubble_words": results["bubble_words"],
        "x_edge_words": results["x_edge_words"],
        "failures": results["failures"] + results["x_edge_failures"],
        "reset_unknowns": results["reset_unknowns"] + results["x_edge_unknowns"],
        "reset_nonzero": results["reset_nonzero"],
        "double_bubble_words": results["double_bubble_words"],
        "double_bubble_errors": results["double_bubble_errors"],
        "cosim_words": words,
        "cosim_failures": failures,
    }


def gate_figures(folder, netlist):
    """The testbench on a netlist of nesaf_encoder. The x edge is printed apart, because the kit's
    flip-flop primitives turn Q unknown on a clock through x wherever D differs from Q."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    results = run_testbench(folder / "gate", [*cell_models(), netlist], CELL_DEFINES)
    return {
        "gate_words_checked": results["words_checked"],
        "gate_failures": results["failures"],
        "gate_unknowns": results["reset_unknowns"],
        "gate_reset_nonzero": results["reset_nonzero"],
        "gate_x_edge_words": results["x_edge_words"],
        "gate_x_edge_failures": results["x_edge_failures"],
        "gate_x_edge_unknowns": results["x_edge_unknowns"],
        "gate_double_bubble_errors": results["double_bubble_errors"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking encoder bench around the model, and d_cosim.")
    parser.add_argument("--out", help="folder for everything the bench builds (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="gate-level netlist of nesaf_encoder to run in place of the RTL")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        folder = out_folder(arguments.out)
        if arguments.netlist:
            figures = gate_figures(folder, arguments.netlist)
        else:
            figures = rtl_figures(folder)
    except (BenchError, model_run.ModelError) as error:
        print(f"encoder_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    note(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
