#!/usr/bin/env python3
"""Command benches ramp, sine and sndr: the model beside the transistors at the run's corner and sample."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import bench_env
import encoder_bench
import model_run
import ramp_post
import rawfile
import sine_post
import thermometer

ROOT = Path(__file__).resolve().parents[1]
WIDTH = thermometer.WIDTH
NEAR_THRESHOLD = 1e-3
# CLK leads CK by about 0.2 ns, so a tolerance of 0.1 ns tells the two clocks apart as well as
# neighbouring periods.
EDGE_TOLERANCE = 0.1e-9
MODEL_STEP = 5e-12

TRANSISTOR_MINUTES = 60
BLOCK_MINUTES = 20
MODEL_MINUTES = 10

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                           r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)

GRAY_BITS = 6
ENCODER_READ_PERIODS = 2.0
# The encoder runs on the ramp's saved waveforms in a second, digital ngspice run. With d_cosim in
# the transistor run, the first 150 ns at tt took 3047 time points instead of 2045 and 4.2 minutes
# instead of 2.7, and any event-driven instance, even a lone bridge on CLK, cost as much.
REPLAY_DECK = "ramp_encoder.sp"
REPLAY_TOLERANCE = 1e-4
REPLAY_BAND = (0.05, 0.95)

# sndr: 1999 cycles in 4096 samples at 125 MS/s, inside the compressed range
SNDR_PERIOD = 8e-9
SNDR_FIRST = 16e-9
SNDR_VCM = 1.2
SNDR_PHASE_DEG = 17.0


class BenchError(Exception):
    pass


def note(text):
    print(f"command_bench: {text}", file=sys.stderr, flush=True)


# parameter file

def read_params(path):
    """{name: value} of a model parameter file: one 'name value' a line, '#' comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    params = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, text = words
        if name in params:
            raise BenchError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        params[name] = value
    if not params:
        raise BenchError(f"{path}: no parameters")
    return params


def param(params, name):
    if name not in params:
        raise BenchError(f"the parameter file has no {name}")
    return params[name]


def path_values(params, stem):
    """The values stem_1 to stem_63, in path order."""
    missing = [f"{stem}_{k}" for k in range(1, WIDTH + 1) if f"{stem}_{k}" not in params]
    if missing:
        raise BenchError(f"the parameter file has no {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    return np.array([params[f"{stem}_{k}"] for k in range(1, WIDTH + 1)])


def static_thresholds(params):
    """T_K = t_dc_K + off_c_K / gain_K, the model's threshold of path K on a slow input."""
    gains = path_values(params, "gain")
    if np.any(gains <= 0):
        raise BenchError(f"gain_{np.flatnonzero(gains <= 0)[0] + 1} is not positive")
    return path_values(params, "t_dc") + path_values(params, "off_c") / gains


# deck parameters and sources

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.I)


def evaluate(text, scope):
    """Value of a SPICE number or {expression} over the parameters in scope."""
    expression = text.strip().strip("{}'").strip()
    python = NUMBER.sub(lambda match: repr(float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)), expression)
    if not re.fullmatch(r"[\w.+\-*/() ]+", python):
        raise BenchError(f"cannot evaluate {text!r}")
    unknown = [name for name in re.findall(r"(?<![\w.])[a-z_]\w*", python, re.I) if name.lower() not in scope]
    if unknown:
        raise BenchError(f"{text!r} uses {', '.join(unknown)}, which the deck does not define")
    try:
        return float(eval(python.lower(), {"__builtins__": {}}, dict(scope)))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise BenchError(f"cannot evaluate {text!r}: {error}") from None


def deck_cards(text):
    """The deck's cards outside .control, continuation lines joined, comments dropped."""
    cards, control = [], False
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            cards.append(stripped)
    return cards


def deck_scope(text, given):
    """The deck's .param values, in order, over the given ones (vdd, vddd)."""
    scope = {name.lower(): value for name, value in given.items()}
    for card in deck_cards(text):
        if card.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", card[6:]):
                scope[name.lower()] = evaluate(value, scope)
    return scope


def source(text, scope, name, function):
    """The evaluated arguments of the deck's source `name`, which must be of the given function."""
    for card in deck_cards(text):
        words = card.split(None, 3)
        if words[0].lower() == name.lower():
            match = re.fullmatch(rf"(?i)\s*{function}\s*\((.*)\)\s*", words[3] if len(words) > 3 else "")
            if not match:
                raise BenchError(f"source {name} is not a {function} source: {card!r}")
            return [evaluate(word, scope) for word in re.findall(r"\{[^}]*\}|'[^']*'|[^\s,]+", match[1])]
    raise BenchError(f"the deck has no source {name}")


def deck_clock(text, scope):
    """(first, period): the 50 % time of CLK's first rising edge and its period, from source vclk."""
    values = source(text, scope, "vclk", "pulse")
    if len(values) < 7:
        raise BenchError("source vclk's pulse has no period")
    low, high, delay, rise, _, _, period = values[:7]
    if not high > low or period <= 0:
        raise BenchError("source vclk is no rising clock")
    return delay + rise / 2, period


def deck_ramp(text, scope):
    """Breakpoints (times, VINP - VINN) of the sources vinp and vinn, and their common mode."""
    sides = []
    for name in ("vinp", "vinn"):
        values = source(text, scope, name, "pwl")
        if len(values) < 4 or len(values) % 2:
            raise BenchError(f"source {name}'s pwl is not time and value pairs")
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        if np.any(np.diff(times) < 0):
            raise BenchError(f"source {name}'s pwl runs backwards in time")
        sides.append((times, levels))
    times = np.unique(np.concatenate([sides[0][0], sides[1][0]]))
    common = (np.interp(times, *sides[0]) + np.interp(times, *sides[1])) / 2
    if np.ptp(common) > 1e-6:
        raise BenchError("vinp and vinn do not keep one common mode")
    return times, np.interp(times, *sides[0]) - np.interp(times, *sides[1]), float(common[0])


def deck_sine(text, scope):
    """(differential peak, frequency, phase in degrees, common mode) of the sources vinp and vinn."""
    positive = source(text, scope, "vinp", "sin")
    negative = source(text, scope, "vinn", "sin")
    for name, values in (("vinp", positive), ("vinn", negative)):
        if len(values) != 6 or values[3] != 0 or values[4] != 0:
            raise BenchError(f"source {name} must give offset, amplitude, frequency, 0, 0 and phase")
    if positive[0] != negative[0] or positive[2] != negative[2] or positive[5] != negative[5] or positive[1] != -negative[1]:
        raise BenchError("vinp and vinn are not one differential sine")
    return 2 * positive[1], positive[2], positive[5], positive[0]


# model stimulus and codes

def read_model_codes(path, samples):
    """(edge times, codes) of the model's codes file, which must hold exactly `samples` lines."""
    try:
        edges, codes, _ = model_run.read_codes(path, samples)
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    return edges, codes


def align(clk_edges, model_edges, tolerance=EDGE_TOLERANCE):
    """Index of the model's line at each of the transistors' CLK edges."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    model_edges = np.asarray(model_edges, dtype=float)
    after = np.clip(np.searchsorted(model_edges, clk_edges), 0, model_edges.size - 1)
    before = np.maximum(after - 1, 0)
    index = np.where(np.abs(model_edges[before] - clk_edges) < np.abs(model_edges[after] - clk_edges), before, after)
    distance = np.abs(model_edges[index] - clk_edges)
    if np.any(distance > tolerance):
        worst = int(np.argmax(distance))
        raise BenchError(f"no model edge within {tolerance * 1e9:g} ns of the CLK edge at {clk_edges[worst] * 1e9:.4g} ns")
    return index


# comparison

def code_differences(transistor, model):
    transistor, model = np.asarray(transistor), np.asarray(model)
    if transistor.shape != model.shape:
        raise BenchError(f"{transistor.size} transistor codes against {model.size} model codes")
    return np.abs(model - transistor)


def near_threshold(inputs, thresholds, margin=NEAR_THRESHOLD):
    """True for each input within margin of any threshold."""
    gaps = np.abs(np.asarray(inputs, dtype=float)[:, np.newaxis] - np.asarray(thresholds)[np.newaxis, :])
    return np.any(gaps <= margin, axis=1)


def code_diff_samples(transistor, model, inputs, thresholds, margin=NEAR_THRESHOLD):
    """Samples whose codes differ at all, less those whose input lies within margin of a threshold."""
    differ = code_differences(transistor, model) != 0
    return int(np.count_nonzero(differ & ~near_threshold(inputs, thresholds, margin)))


def excess_difference(transistor, model, ideal, cycles):
    """(model's excess error, |model's - transistors' excess error|), in LSB^2, against one ideal record."""
    ideal_error = sine_post.error_power(ideal, cycles)
    transistor_excess = sine_post.error_power(transistor, cycles) - ideal_error
    model_excess = sine_post.error_power(model, cycles) - ideal_error
    return model_excess, abs(model_excess - transistor_excess)


def dnl(thresholds):
    """Largest |DNL| in LSB of codes 1 to 62, each width against their mean width."""
    widths = np.diff(np.asarray(thresholds, dtype=float))
    if widths.size != WIDTH - 1:
        raise BenchError(f"{widths.size + 1} thresholds, {WIDTH} expected")
    if widths.mean() <= 0:
        raise BenchError("the thresholds fall with the code, so no code width is defined")
    return float(np.max(np.abs(widths / widths.mean() - 1)))


def coherent_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent record, no window."""
    try:
        return sine_post.spectral_figures(codes, cycles)
    except sine_post.PostError as error:
        raise BenchError(str(error)) from None


# runs

def corner_environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VDDD")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("HEADER", "NETLIST"):
        if not Path(os.environ[f"SIGNOFF_{name}"]).is_file():
            raise BenchError(f"SIGNOFF_{name} names no file: {os.environ[f'SIGNOFF_{name}']}")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    values["vddd"] = bench_env.corner_vddd()
    try:
        values["vdd"] = float(values["vdd"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {values['vdd']!r}, not a voltage") from None
    values["dir"] = Path(values["dir"])
    return values


def descendants(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            children = (task / "children").read_text().split()
        except OSError:
            continue
        for child in map(int, children):
            found += [child, *descendants(child)]
    return found


def run_logged(argv, log, minutes, cwd=ROOT, env=None):
    """Run a tool with its output in log; a failure, a time-out or a kill raises BenchError."""
    started = time.monotonic()
    name = Path(argv[1] if Path(argv[0]).name.startswith("python") else argv[0]).name
    with open(log, "wb") as stream:
        process = subprocess.Popen([str(word) for word in argv], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > minutes * 60:
                # end the tool's own children too, or a killed block run leaves its ngspice behind
                for child in [process.pid, *descendants(process.pid)]:
                    try:
                        os.kill(child, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
                os.wait4(process.pid, 0)
                process.returncode = -signal.SIGKILL
                raise BenchError(f"{name} had not finished after {minutes} minutes; see {log}")
            time.sleep(0.5)
    process.returncode = os.waitstatus_to_exitcode(status)
    note(f"{name} took {(time.monotonic() - started) / 60:.2f} minutes, peak memory {usage.ru_maxrss / 1024:.0f} MB")
    if process.returncode != 0:
        raise BenchError(f"{name} exited with {process.returncode}; see {log}")


def block_runs(folder):
    run_logged([sys.executable, ROOT / "scripts" / "block_runs.py", "--out", folder], folder / "block_runs.out", BLOCK_MINUTES)
    params = folder / "model.params"
    if not params.is_file():
        raise BenchError(f"block_runs.py wrote no {params}")
    return read_params(params)


def run_model(folder, stem, params, stimulus):
    """Codes of the model on a stimulus given as model_run's dict, with the file's keys."""
    path = folder / f"{stem}.stim"
    try:
        model_run.write_stimulus(path, stimulus | {"step": MODEL_STEP})
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    codes = folder / f"{stem}.codes"
    codes.unlink(missing_ok=True)
    run_logged([sys.executable, ROOT / "scripts" / "model_run.py", "--params", params, "--stimulus", path,
                "--codes", codes, "--simulator", "icarus", "--build", folder / "model_build"], folder / f"{stem}.model.log", MODEL_MINUTES)
    return read_model_codes(codes, stimulus["samples"])


def with_params(text, overrides):
    """The deck's text with the values of some of its .param entries replaced."""
    lines = text.splitlines()
    for name, value in overrides.items():
        pattern = re.compile(rf"(?i)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|'[^']*'|\S+)")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f"the deck defines .param {name} {len(found)} times, expected once")
        lines[found[0]] = pattern.sub(lambda match: match[1] + str(value), lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def compose_deck(deck, folder, header, netlist, text=None):
    """The bench's deck after the corner's header and the cells, its own copy of the core without the array."""
    deck = ROOT / deck
    core = ROOT / "spice" / "nesaf_core.spice"
    lines = (deck.read_text() if text is None else text).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} has no title line")
    composed = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            included = (deck.parent / match[1]).resolve()
            if not included.is_file():
                raise BenchError(f"{deck} includes {match[1]}, which does not exist")
            if included == core:
                included = core_without_array(core, folder / core.name)
            line = f".include {included}"
        composed.append(line)
    path = folder / deck.name
    path.write_text("\n".join(composed) + "\n")
    return path


def core_without_array(core, copy):
    # The array must come from the netlist, which holds its extracted layout, never from its SPICE source.
    kept, dropped = [], 0
    for line in core.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and Path(match[1]).name == "nesaf_pre1_array.spice":
            dropped += 1
            continue
        if match:
            line = f".include {(core.parent / match[1]).resolve()}"
        kept.append(line)
    if dropped != 1:
        raise BenchError(f"{core} includes nesaf_pre1_array.spice {dropped} times, not once")
    copy.write_text("\n".join(kept) + "\n")
    return copy


def run_transistors(folder, deck, raw, temperature=None):
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    (folder / raw).unlink(missing_ok=True)
    log = folder / f"{Path(deck).stem}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    run_logged(["ngspice", "-b", deck], log, TRANSISTOR_MINUTES, cwd=folder, env=environment)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0][:200]}; see {log}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temperature is not None and temperatures != {float(temperature)}:
        raise BenchError(f"ngspice ran at {sorted(temperatures)} C, not at the corner's {temperature} C; see {log}")
    if "Transient op finished" in text:
        note("an operating point converged only by ngspice's transient fallback")
    if not (folder / raw).is_file():
        raise BenchError(f"ngspice wrote no {raw}; see {log}")
    try:
        return rawfile.read(folder / raw)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None


def clock_timing(data, ck_edges, period, threshold):
    """The rising CLK edge of each decision, and the median delay from it to CK."""
    vectors = bench_env.read_vectors(data, ["time", "clk"])
    clk_edges = thermometer.edges(vectors["time"], vectors["clk"], threshold, "rising")
    try:
        leading = sine_post.clock_edges_before(ck_edges, clk_edges, period)
    except sine_post.PostError as error:
        raise BenchError(str(error)) from None
    return leading, float(np.median(ck_edges - leading))


def waveform_corners(times, values, low, high, tolerance=REPLAY_TOLERANCE):
    """Indices of the points that a PWL copy of a waveform keeps.

    Both ends, every point between low and high, where the encoder's bridges read the wave, and
    every point that lies off the line through its two neighbours by more than tolerance.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    keep = np.zeros(values.size, dtype=bool)
    keep[[0, -1]] = True
    keep |= (values > low) & (values < high)
    if values.size > 2:
        span = times[2:] - times[:-2]
        safe = np.where(span > 0, span, 1.0)
        line = values[:-2] + (values[2:] - values[:-2]) * (times[1:-1] - times[:-2]) / safe
        keep[1:-1] |= (span <= 0) | (np.abs(values[1:-1] - line) > tolerance)
    return np.flatnonzero(keep)


def pwl_source(node, times, values):
    pairs = [f"{time:.15g} {value:.9g}" for time, value in zip(times, values)]
    lines = [f"v{node} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return lines + ["+ )"]


def replay_deck(data, vddd):
    """A deck that drives the encoder's d_cosim subcircuit with the ramp's saved CLK, rst_n and TH."""
    nodes = ["clk", "rst_n"] + [f"th{bit}" for bit in range(1, WIDTH + 1)]
    vectors = bench_env.read_vectors(data, ["time"] + nodes)
    times = vectors["time"]
    lines = ["* nesaf ramp: the encoder's RTL on the transistors' CLK, rst_n and TH, through d_cosim",
             f".param vddd={vddd:.9g}", f".include {ROOT / 'benches' / 'encoder_cosim.spice'}", ""]
    for node in nodes:
        kept = waveform_corners(times, vectors[node], REPLAY_BAND[0] * vddd, REPLAY_BAND[1] * vddd)
        lines += pwl_source(node, times[kept], vectors[node][kept])
    lines += ["", "xencoder " + " ".join(nodes + [f"d{bit}" for bit in range(GRAY_BITS)]) + " nesaf_encoder_dig",
              ".control", f"tran 20p {times[-1]:.9g} 0 100p",
              "write ramp_encoder.raw " + " ".join(f"d{bit}" for bit in range(GRAY_BITS)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replay_encoder(folder, data, vddd):
    """Runs the encoder through d_cosim on the ramp's waveforms; returns the replay's raw data."""
    try:
        encoder_bench.build_cosim(folder)
    except encoder_bench.BenchError as error:
        raise BenchError(str(error)) from None
    (folder / REPLAY_DECK).write_text(replay_deck(data, vddd))
    replay = run_transistors(folder, REPLAY_DECK, "ramp_encoder.raw")
    log = folder / (Path(REPLAY_DECK).stem + ".log")
    problems = encoder_bench.cosim_log_problems(log.read_text(errors="replace"))
    if problems:
        raise BenchError(f"d_cosim: {problems[0][:200]}; see {log}")
    return replay


def encoder_words(data, clk_edges, period, vddd):
    """The Gray word on D for each decision edge, read midway between D's updates.

    The encoder shows a decision from 1.5 to 2.5 periods after its rising CLK edge, so the word is
    read 2 periods after it; -1 stands for a word with a bit between the rails.
    """
    vectors = bench_env.read_vectors(data, ["time"] + [f"d{bit}" for bit in range(GRAY_BITS)])
    instants = clk_edges + ENCODER_READ_PERIODS * period
    if instants[-1] > vectors["time"][-1]:
        raise BenchError(f"the run ends at {vectors['time'][-1]:g} s, before the last word at {instants[-1]:g} s")
    levels = np.column_stack([encoder_bench.logic_levels(np.interp(instants, vectors["time"], vectors[f"d{bit}"]), vddd)
                              for bit in range(GRAY_BITS)])
    words = levels @ (1 << np.arange(GRAY_BITS))
    words[np.any(levels < 0, axis=1)] = -1
    return words


def encoder_errors(codes, words):
    """Words that differ from the Gray code of the count of ones of the same sample."""
    codes, words = np.asarray(codes), np.asarray(words)
    if codes.shape != words.shape:
        raise BenchError(f"{words.size} encoder words for {codes.size} samples")
    return int(np.count_nonzero(words != encoder_bench.gray(codes)))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {bench_env.format_figure(value)}", flush=True)


# benches

def ramp(arguments):
    corner = corner_environment()
    folder = corner["dir"]
    params = block_runs(folder)
    t_s = param(params, "t_s")
    thresholds = path_values(params, "t_dc")

    text = (ROOT / "benches" / "ramp.sp").read_text()
    scope = deck_scope(text, {"vdd": corner["vdd"], "vddd": corner["vddd"]})
    first, period = deck_clock(text, scope)
    times, values, vcm = deck_ramp(text, scope)
    stimulus = {"period": period, "first": first, "samples": arguments.samples + 1, "input": "pwl",
                "pwl": list(zip(times, values)), "vcm": vcm}
    edges, model_codes = run_model(folder, "ramp", folder / "model.params", stimulus)

    deck = compose_deck("benches/ramp.sp", folder, corner["header"], corner["netlist"])
    data = run_transistors(folder, deck.name, "ramp.raw", os.environ.get("SIGNOFF_TEMP"))
    replay = replay_encoder(folder, data, corner["vddd"])
    threshold = corner["vddd"] / 2
    figures, codes = ramp_post.measure(data, arguments.samples, arguments.start, corner["vddd"])

    vectors = bench_env.read_vectors(data, ["time", "ck"] + [f"th{bit}" for bit in range(1, WIDTH + 1)])
    ck_edges, _, _ = ramp_post.sampled_cycles(vectors["time"], vectors["ck"], threshold, arguments.samples, arguments.start)
    clk_edges, clk_to_ck = clock_timing(data, ck_edges, period, threshold)
    waves = [vectors[f"th{bit}"] for bit in range(1, WIDTH + 1)]
    changes = ramp_post.th_changes(vectors["time"], waves, threshold, clk_edges, clk_edges + period)

    model_codes = model_codes[align(clk_edges, edges)]

    # the source's differential input where the model decides
    inputs = np.interp(clk_edges + t_s, times, values)
    differences = code_differences(codes, model_codes)
    words = encoder_words(replay, clk_edges, period, corner["vddd"])
    figures |= {
        "model_code_diff": int(differences.max()),
        "code_diff_samples": code_diff_samples(codes, model_codes, inputs, thresholds),
        "encoder_errors": encoder_errors(codes, words),
        "clk_to_ck_ns": clk_to_ck * 1e9,
    }
    if changes.size:
        figures["t_q_ns"] = float(np.median(changes)) * 1e9
        figures["th_late_clk_ns"] = float(changes.max()) * 1e9
        figures["th_early_clk_ns"] = float(changes.min()) * 1e9
    note("transistor codes " + " ".join(map(str, codes)))
    note("model codes " + " ".join(map(str, model_codes)))
    note("encoder words " + " ".join(f"{word:02d}" if word >= 0 else "xx" for word in words))
    print_figures(figures)


def sine(arguments):
    corner = corner_environment()
    folder = corner["dir"]
    params = block_runs(folder)

    text = (ROOT / "benches" / "sine.sp").read_text()
    # signoff sim --at phase=DEG moves the sine's phase, for a look at another set of sample phases
    if os.environ.get("SIGNOFF_PHASE"):
        try:
            phase = float(os.environ["SIGNOFF_PHASE"])
        except ValueError:
            raise BenchError(f"SIGNOFF_PHASE is {os.environ['SIGNOFF_PHASE']!r}, not a phase in degrees") from None
        text = with_params(text, {"phase": f"{phase:.9g}"})
        note(f"sine phase {phase:.9g} degrees, set by SIGNOFF_PHASE")
    scope = deck_scope(text, {"vdd": corner["vdd"], "vddd": corner["vddd"]})
    first, period = deck_clock(text, scope)
    peak, frequency, phase_deg, vcm = deck_sine(text, scope)
    chain = {"peak": peak, "frequency": frequency, "phase_deg": phase_deg,
             "f1": param(params, "f1_hz"), "f2": param(params, "f2_hz"), "t_s": param(params, "t_s")}
    stimulus = {"period": period, "first": first, "samples": arguments.samples + 1, "input": "sine",
                "amplitude": peak, "frequency": frequency, "phase_deg": phase_deg, "vcm": vcm}
    edges, model_codes = run_model(folder, "sine", folder / "model.params", stimulus)

    deck = compose_deck("benches/sine.sp", folder, corner["header"], corner["netlist"], text)
    data = run_transistors(folder, deck.name, "sine.raw", os.environ.get("SIGNOFF_TEMP"))
    try:
        figures, codes, ideal = sine_post.measure(data, arguments.samples, arguments.cycles, arguments.start, corner["vddd"], chain)
    except sine_post.PostError as error:
        raise BenchError(str(error)) from None

    threshold = corner["vddd"] / 2
    vectors = bench_env.read_vectors(data, ["time", "ck"])
    decisions, _ = sine_post.decision_instants(vectors["time"], vectors["ck"], threshold, arguments.samples, arguments.start)
    clk_edges, clk_to_ck = clock_timing(data, decisions, period, threshold)

    model_codes = model_codes[align(clk_edges, edges)]
    model_excess, excess_diff = excess_difference(codes, model_codes, ideal, arguments.cycles)
    model_sndr, _ = coherent_figures(model_codes, arguments.cycles)
    figures |= {
        "code_diff_max": int(code_differences(codes, model_codes).max()),
        "model_excess_lsb2": model_excess,
        "excess_diff_lsb2": excess_diff,
        "model_sndr_db": model_sndr,
        "clk_to_ck_ns": clk_to_ck * 1e9,
    }
    note("transistor codes " + " ".join(map(str, codes)))
    note("model codes " + " ".join(map(str, model_codes)))
    note("ideal codes " + " ".join(map(str, ideal)))
    print_figures(figures)


def sndr(arguments):
    corner = corner_environment()
    folder = corner["dir"]
    params = block_runs(folder)
    frequency = arguments.cycles / (arguments.samples * SNDR_PERIOD)
    stimulus = {"period": SNDR_PERIOD, "first": SNDR_FIRST, "samples": arguments.samples, "input": "sine",
                "amplitude": arguments.peak, "frequency": frequency, "phase_deg": SNDR_PHASE_DEG, "vcm": SNDR_VCM}
    edges, codes = run_model(folder, "sndr", folder / "model.params", stimulus)
    expected = SNDR_FIRST + SNDR_PERIOD * np.arange(arguments.samples)
    align(expected, edges)
    sndr_db, sfdr_db = coherent_figures(codes, arguments.cycles)
    print_figures({"sndr_db": sndr_db, "sfdr_db": sfdr_db, "dnl_lsb": dnl(static_thresholds(params)),
                   "code_min": int(codes.min()), "code_max": int(codes.max())})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command benches that put the model beside the transistors.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("ramp", "sine"):
        bench = benches.add_parser(name)
        bench.add_argument("--samples", type=int, required=True, help="falling ck edges to read")
        bench.add_argument("--start", type=float, default=0.0, help="ignore falling edges up to this time (s)")
        if name == "sine":
            bench.add_argument("--cycles", type=int, required=True, help="sine cycles in the samples")
    bench = benches.add_parser("sndr")
    bench.add_argument("--samples", type=int, required=True, help="codes of the coherent record")
    bench.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    bench.add_argument("--peak", type=float, required=True, help="differential peak of the sine (V)")
    arguments = parser.parse_args(argv)

    try:
        {"ramp": ramp, "sine": sine, "sndr": sndr}[arguments.bench](arguments)
    except (BenchError, bench_env.BenchEnvError, ramp_post.PostError, sine_post.PostError,
            rawfile.RawFileError, ValueError) as error:
        note(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
