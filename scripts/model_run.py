#!/usr/bin/env python3
"""Runs the real-number model's testbench in Icarus or Verilator and reads back its codes and Gray words."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "nesaf_model.sv", ROOT / "rtl" / "nesaf_encoder.sv", ROOT / "model" / "nesaf_adc.sv",
           ROOT / "model" / "nesaf_model_tb.sv")
INCLUDES = (ROOT / "model" / "nesaf_text.svh",)
TOP = "nesaf_model_tb"
WIDTH = 63
BITS = 6
SIMULATORS = ("icarus", "verilator")

# Icarus prints FATAL: and ERROR:, Verilator %Fatal and %Error, with the time in brackets before them
FAILURE = re.compile(r"^\s*(\[\d+\]\s*)?(FATAL|ERROR|%Fatal|%Error|VVP ERROR)", re.MULTILINE | re.IGNORECASE)

COMMON_KEYS = ("period", "first", "samples", "step")
SINE_KEYS = ("amplitude", "frequency", "phase_deg", "vcm")


class ModelError(Exception):
    pass


# stimulus files

def stimulus_text(stimulus):
    """The stimulus file for a dict with the file's keys; a pwl input gives its points under "pwl"."""
    kind = stimulus.get("input")
    if kind not in ("pwl", "sine"):
        raise ModelError(f"input must be pwl or sine, not {kind!r}")
    allowed = set(COMMON_KEYS) | {"input"} | ({"pwl", "vcm"} if kind == "pwl" else set(SINE_KEYS))
    required = set(COMMON_KEYS) | ({"pwl"} if kind == "pwl" else set(SINE_KEYS))
    unknown = sorted(set(stimulus) - allowed)
    missing = sorted(required - set(stimulus))
    if unknown:
        raise ModelError(f"a {kind} stimulus has no key {', '.join(unknown)}")
    if missing:
        raise ModelError(f"the stimulus lacks {', '.join(missing)}")

    samples = stimulus["samples"]
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ModelError(f"samples must be a positive whole number, not {samples!r}")

    def number(value, name):
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        return format(value, ".15g")

    lines = []
    for key in ("period", "first", "step"):
        lines.append(f"{key} {number(stimulus[key], key)}")
    lines.append(f"samples {int(samples)}")
    lines.append(f"input {kind}")
    if kind == "sine":
        for key in SINE_KEYS:
            lines.append(f"{key} {number(stimulus[key], key)}")
    else:
        if "vcm" in stimulus:
            lines.append(f"vcm {number(stimulus['vcm'], 'vcm')}")
        points = list(stimulus["pwl"])
        if not points:
            raise ModelError("a pwl input needs at least one point")
        for point_time, value in points:
            lines.append(f"pwl {number(point_time, 'a pwl time')} {number(value, 'a pwl voltage')}")
    return "\n".join(lines) + "\n"


def write_stimulus(path, stimulus):
    pathlib.Path(path).write_text(stimulus_text(stimulus))


def stimulus_samples(path):
    """The samples line of a stimulus file; the testbench checks the rest."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the stimulus {path}: {error}") from None
    found = [line.split("#")[0].split() for line in lines]
    found = [words for words in found if words and words[0] == "samples"]
    if len(found) != 1 or len(found[0]) != 2 or not found[0][1].isdigit() or int(found[0][1]) < 1:
        raise ModelError(f"{path} needs exactly one line 'samples N' with N at least 1")
    return int(found[0][1])


# compiling and running

def build(simulator, folder):
    """Compiles the testbench into folder unless it is already newer than the sources; returns its command.

    Runs that may compile at the same time need folders of their own.
    """
    if simulator not in SIMULATORS:
        raise ModelError(f"simulator must be one of {', '.join(SIMULATORS)}, not {simulator!r}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        target = folder / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(target), *map(str, SOURCES)]
        run_command = ["vvp", "-n", str(target)]
    else:
        # every delay that the model and its testbench schedule is at least 1 fs, never #0
        target = folder / "verilator" / TOP
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", f"-I{ROOT / 'model'}",
                   "--build-jobs", "2", "--top-module", TOP,
                   "-Mdir", str(folder / "verilator"), "-o", TOP, *map(str, SOURCES)]
        run_command = [str(target)]

    newest = max(source.stat().st_mtime for source in SOURCES + INCLUDES)
    if target.is_file() and target.stat().st_mtime > newest:
        return run_command
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{simulator}_build.log").write_text(log)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"{simulator} failed to compile the model:\n{tail(log)}")
    return run_command


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def read_codes(path, samples):
    """Edge times, codes and thermometer words (TH1 first) of a codes file with exactly `samples` lines."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the codes {path}: {error}") from None
    if len(lines) != samples:
        raise ModelError(f"{path} has {len(lines)} lines, {samples} were asked for")

    edges, codes, words = [], [], []
    for number, line in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError("four fields expected")
            index, edge, code, word = int(fields[0]), float(fields[1]), int(fields[2]), fields[3]
        except ValueError as error:
            raise ModelError(f"{path} line {number + 1} is garbled ({error}): {line}") from None
        if index != number:
            raise ModelError(f"{path} line {number + 1} has index {index}")
        if len(word) != WIDTH or set(word) - {"0", "1"}:
            raise ModelError(f"{path} line {number + 1}: the thermometer is not {WIDTH} bits of 0 and 1")
        bits = [int(bit) for bit in word]
        if sum(bits) != code:
            raise ModelError(f"{path} line {number + 1}: code {code} but {sum(bits)} ones")
        if not math.isfinite(edge) or (edges and edge <= edges[-1]):
            raise ModelError(f"{path} line {number + 1}: edge times must rise")
        edges.append(edge)
        codes.append(code)
        words.append(bits)
    return np.array(edges), np.array(codes, dtype=int), np.array(words, dtype=np.int8).reshape(-1, WIDTH)


def read_words(path, samples):
    """Edge times and D words (as integers) of a words file, one line a decision, exactly `samples` lines."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the words {path}: {error}") from None
    if len(lines) != samples:
        raise ModelError(f"{path} has {len(lines)} lines, {samples} were asked for")

    edges, words = [], []
    for number, line in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError("three fields expected")
            index, edge, word = int(fields[0]), float(fields[1]), fields[2].lower()
        except ValueError as error:
            raise ModelError(f"{path} line {number + 1} is garbled ({error}): {line}") from None
        if index != number:
            raise ModelError(f"{path} line {number + 1} has index {index}")
        if len(word) != BITS:
            raise ModelError(f"{path} line {number + 1}: D is not {BITS} bits: {word}")
        if set(word) & set("xz"):
            raise ModelError(f"{path} line {number + 1}: D = {word} holds x or z at decision {index}")
        if set(word) - {"0", "1"}:
            raise ModelError(f"{path} line {number + 1}: D is not {BITS} bits of 0 and 1: {word}")
        if not math.isfinite(edge) or (edges and edge <= edges[-1]):
            raise ModelError(f"{path} line {number + 1}: edge times must rise")
        edges.append(edge)
        words.append(int(word, 2))
    return np.array(edges), np.array(words, dtype=int)


def simulate(params, stimulus, codes, simulator="icarus", build_folder=None, words=None):
    """Runs the testbench on files and checks its output; returns edge times, codes and thermometer words.

    With `words`, the converter's D words are written there too, for read_words.
    """
    samples = stimulus_samples(stimulus)
    for name, path in (("parameter", params), ("stimulus", stimulus)):
        if not pathlib.Path(path).is_file():
            raise ModelError(f"no {name} file {path}")

    with tempfile.TemporaryDirectory() as scratch:
        command = build(simulator, build_folder or scratch)
        codes = pathlib.Path(codes).resolve()
        codes.unlink(missing_ok=True)
        command += [f"+params={pathlib.Path(params).resolve()}", f"+stimulus={pathlib.Path(stimulus).resolve()}",
                    f"+codes={codes}"]
        if words is not None:
            words = pathlib.Path(words).resolve()
            words.unlink(missing_ok=True)
            command.append(f"+words={words}")
        start = time.monotonic()
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        seconds = time.monotonic() - start

    print(f"model_run: {simulator} ran {pathlib.Path(stimulus).name} in {seconds:.2f} s", file=sys.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        raise ModelError(f"{simulator} stopped with exit status {result.returncode}:\n{tail(output)}")
    return read_codes(codes, samples)


def run_model(params, stimulus, simulator="icarus", build=None, gray=False):
    """Codes and thermometer words of one run; `stimulus` is a file or a dict for write_stimulus.

    With `gray`, the converter's D words of the same decisions come third.
    """
    with tempfile.TemporaryDirectory() as scratch:
        if isinstance(stimulus, dict):
            path = pathlib.Path(scratch) / "model.stim"
            write_stimulus(path, stimulus)
            stimulus = path
        words_path = pathlib.Path(scratch) / "words.txt" if gray else None
        _, codes, words = simulate(params, stimulus, pathlib.Path(scratch) / "codes.txt", simulator, build,
                                   words_path)
        if not gray:
            return codes, words
        _, d_words = read_words(words_path, len(codes))
    return codes, words, d_words


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the model's testbench and writes its codes.")
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--stimulus", required=True, help="stimulus file")
    parser.add_argument("--codes", required=True, help="output, one line a rising CLK edge")
    parser.add_argument("--words", help="output, the D word of each decision")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--build", help="folder for the compiled testbench (default a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        _, codes, _ = simulate(arguments.params, arguments.stimulus, arguments.codes, arguments.simulator,
                               arguments.build, arguments.words)
        if arguments.words:
            read_words(arguments.words, len(codes))
    except ModelError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"model_run: {len(codes)} codes in {os.path.relpath(arguments.codes)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
