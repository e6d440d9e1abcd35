#!/usr/bin/env python3
"""Block runs of the real-number model at the corner and sample of the signoff run around it."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time as clock

import numpy as np

import bench_env
import rawfile
import thermometer

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PATHS = range(1, 64)
MIDDLE = 32

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# the sine bench's input: 31 cycles in 64 samples at 125 MS/s, starting at 17 degrees
SINE_FREQUENCY = 31 / (64 * 8e-9)
SINE_PHASE = 17.0
# a little over full scale after the chain's poles, so that y crosses T_1 and T_63
SINE_PEAK = 0.52
SETTLE = 10e-9
SINE_PERIODS = 2
# the model's Nyquist slope at mid-scale is taken for this peak
NYQUIST_PEAK = 0.49

TAU_FREQUENCY = 61e6
FIT_MAX_FREQUENCY = 3e9
# The chain has further poles above 1 GHz, so two real poles miss its response by about 0.03 rms
# up to 3 GHz at tt, and by 0.2 % at 61 MHz.
FIT_RESIDUAL_LIMIT = 0.05
# the echoed thresholds carry six significant digits
ECHO_TOLERANCE = 5e-6

CLOCK_PERIOD = 8e-9
# 50 % of the first CLK edge at the source; the pin lags it by a fraction of a picosecond
CLOCK_FIRST = 2.05e-9
# TH is read just before the next rising edge
READ_DELAY = 7.5e-9

# Each cycle of 63 comparators costs about 2.5 s, so the ramp takes 3 mV a cycle. That is 0.15 mV
# at the chain's input, and +-60 mV holds 4.8 sigma of the comparator's offset.
OFFSET_RANGE = 0.06
OFFSET_STEP = 3e-3
APERTURE_CLIP = 0.3
COARSE_STEP = 20e-12
COARSE_WINDOW = (-60e-12, 240e-12)
# A wide fine window comes from the spread of the offsets, which also spreads the flips over the
# steps, so the step may grow there and the pass keeps to 30 cycles.
FINE_STEP = 2e-12
FINE_CYCLES = 30
FINE_MARGIN = 2e-12

PARAMETER_ORDER = ("a1", "a2", "f1_hz", "f2_hz", "t_s", "t_q")
PATH_PARAMETERS = ("t_dc", "gain", "off_c", "tau", "dyn_rise", "dyn_fall")


class BlockRunError(Exception):
    pass


def parameter_names():
    return list(PARAMETER_ORDER) + [f"{name}_{path}" for name in PATH_PARAMETERS for path in PATHS]


# wrdata tables

def read_table(path):
    """A table that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    Returns the scale and {name: values}, complex where wrdata gave a vector two columns.
    """
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise BlockRunError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BlockRunError(f"{path}: not a text table") from None
    if len(lines) < 3:
        raise BlockRunError(f"{path}: {len(lines)} lines, so no table of at least two points")

    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    short = [number for number, row in enumerate(rows, start=2) if len(row) != len(names)]
    if short:
        raise BlockRunError(f"{path}: line {short[0]} does not have the {len(names)} columns that the header names")
    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise BlockRunError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise BlockRunError(f"{path}: NaN or infinite values")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column].lower()
        if name in vectors:
            raise BlockRunError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            vectors[name] = values[:, column]
            column += 1
    return values[:, 0], vectors


def table_vector(vectors, name, path):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise BlockRunError(f"{path}: no vector {name}")


# static thresholds

def zero_crossings(x, y):
    """Zero crossings of y(x) by linear interpolation: positions and the slope of each segment."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= 0
    starts = np.flatnonzero(above[:-1] != above[1:])
    slope = (y[starts + 1] - y[starts]) / (x[starts + 1] - x[starts])
    return x[starts] - y[starts] / slope, slope


def static_thresholds(sweep, differences):
    """t_dc and gain of each path from {path: Q_KP - Q_KN} over the DC sweep."""
    if np.any(np.diff(sweep) <= 0):
        raise BlockRunError("the DC sweep does not rise monotonically")
    thresholds, gains = {}, {}
    for path, difference in differences.items():
        positions, slopes = zero_crossings(sweep, difference)
        if positions.size != 1:
            raise BlockRunError(f"path {path} crosses zero {positions.size} times in the DC sweep, not once")
        if slopes[0] <= 0:
            raise BlockRunError(f"path {path} falls through zero, so its output is inverted")
        thresholds[path] = float(positions[0])
        gains[path] = float(slopes[0])
    return thresholds, gains


# small signal

def two_pole_response(frequency, f1, f2):
    s = 1j * np.asarray(frequency, dtype=float)
    return 1 / ((1 + s / f1) * (1 + s / f2))


def fit_two_poles(frequency, response, fit_max=FIT_MAX_FREQUENCY):
    """Two real poles (f1 <= f2, Hz) fitted to a complex response normalised to 1 at low frequency.

    Returns f1, f2 and the rms of the complex error over the points up to fit_max.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    used = frequency <= fit_max
    if np.count_nonzero(used) < 4:
        raise BlockRunError(f"{np.count_nonzero(used)} points up to {fit_max:g} Hz, too few for a fit")
    f, h = frequency[used], response[used]
    if np.min(np.abs(h)) > 1 / math.sqrt(2):
        raise BlockRunError(f"the response stays above -3 dB up to {f[-1]:g} Hz, so no poles lie in the fit")

    # Start from the best pair on a coarse grid. Equal poles are a saddle of the cost, where the
    # gradient cannot split them, so the start must not be forced there.
    grid = np.geomspace(f[1], 100 * f[-1], 120)
    best = None
    for index, first in enumerate(grid):
        costs = [np.sum(np.abs(two_pole_response(f, first, second) - h) ** 2) for second in grid[index:]]
        position = int(np.argmin(costs))
        if best is None or costs[position] < best[0]:
            best = (costs[position], first, grid[index + position])
    logs = np.log([best[1], best[2]])

    # Levenberg-Marquardt on the logarithms of the poles
    def residual(parameters):
        return two_pole_response(f, *np.exp(parameters)) - h

    damping = 1e-3
    error = residual(logs)
    cost = np.sum(np.abs(error) ** 2)
    for _ in range(200):
        poles = np.exp(logs)
        model = two_pole_response(f, *poles)
        columns = [model * (1j * f / pole) / (1 + 1j * f / pole) for pole in poles]
        jacobian = np.column_stack([np.concatenate([column.real, column.imag]) for column in columns])
        stacked = np.concatenate([error.real, error.imag])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ stacked
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        trial = logs + step
        trial_error = residual(trial)
        trial_cost = np.sum(np.abs(trial_error) ** 2)
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.max(np.abs(step)) < 1e-12
            logs, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    f1, f2 = sorted(float(value) for value in np.exp(logs))
    if f2 > 10 * f[-1]:
        raise BlockRunError(f"the fit puts a pole at {f2:g} Hz, far above the {f[-1]:g} Hz that it saw")
    rms = float(np.sqrt(cost / f.size))
    return f1, f2, rms


def relative_delay(frequency, response, reference, at=TAU_FREQUENCY):
    """Delay (s) of response behind reference at one frequency, from their unwrapped phase difference."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise BlockRunError(f"the AC sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {at:g} Hz")
    phase = np.unwrap(np.angle(np.asarray(response) / np.asarray(reference)))
    return float(-np.interp(at, frequency, phase) / (2 * math.pi * at))


def interpolate_delays(tau_first, tau_last):
    """tau_K over K from the parabola through (1, tau_first), (32, 0) and (63, tau_last)."""
    half = MIDDLE - 1
    linear = (tau_last - tau_first) / (2 * half)
    square = (tau_last + tau_first) / (2 * half ** 2)
    return {path: linear * (path - MIDDLE) + square * (path - MIDDLE) ** 2 for path in PATHS}


# dynamic term

def sine_response(times, peak, frequency, phase_degrees, f1, f2):
    """y = H(s) applied to peak sin(w t + phase) once settled, and dy/dt."""
    gain = complex(two_pole_response(frequency, f1, f2))
    omega = 2 * math.pi * frequency
    angle = omega * np.asarray(times, dtype=float) + math.radians(phase_degrees) + np.angle(gain)
    amplitude = peak * abs(gain)
    return amplitude * np.sin(angle), amplitude * omega * np.cos(angle)


def dynamic_terms(times, difference, threshold, delay, sine, start):
    """Least-squares shift of the threshold per unit slope, for rising and for falling input.

    sine is (peak, frequency, phase in degrees, f1, f2). Returns {"rise": value or None,
    "fall": value or None} and the number of crossings used in each direction.
    """
    positions, _ = zero_crossings(times, difference)
    positions = positions[positions >= start]
    levels, slopes = sine_response(positions - delay, *sine)
    shifts = levels - threshold
    terms, counts = {}, {}
    for direction, chosen in (("rise", slopes >= 0), ("fall", slopes < 0)):
        counts[direction] = int(np.count_nonzero(chosen))
        if counts[direction] == 0:
            terms[direction] = None
        else:
            terms[direction] = float(np.sum(shifts[chosen] * slopes[chosen]) / np.sum(slopes[chosen] ** 2))
    return terms, counts


def fill_from_neighbours(values):
    """Fill each missing path's value from the nearest measured path towards the middle.

    values is {path: value or None}; returns the filled dict and [(path, source)] of the fills.
    """
    filled, fills = dict(values), []
    for path in PATHS:
        if values[path] is not None:
            continue
        step = 1 if path < MIDDLE else -1
        source = path
        while values[source] is None and source != MIDDLE:
            source += step
        if values[source] is None:
            raise BlockRunError(f"path {path} has no value, and neither has any path between it and the middle")
        filled[path] = values[source]
        fills.append((path, source))
    return filled, fills


# comparators

def flip_point(values, decisions):
    """Midpoint between the last 0 and the first 1 of decisions that go from 0 to 1 as values rise."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    order = np.argsort(values)
    values, decisions = values[order], decisions[order]
    if decisions.size < 2 or np.all(decisions == decisions[0]):
        raise BlockRunError(f"the decisions never change over {values[0]:g} to {values[-1]:g}")
    if decisions[0] != 0 or np.any(np.diff(decisions) < 0):
        raise BlockRunError(f"the decisions {''.join(map(str, decisions))} do not go once from 0 to 1")
    first = int(np.argmax(decisions))
    return 0.5 * (values[first - 1] + values[first])


def clock_edges(times, clk, vddd):
    edges = thermometer.edges(times, clk, vddd / 2, "rising")
    if edges.size < 2:
        raise BlockRunError(f"CLK has {edges.size} rising edges")
    periods = np.diff(edges)
    if np.max(np.abs(periods - CLOCK_PERIOD)) > 5e-12:
        raise BlockRunError("the CLK edges at the pin are not 8 ns apart")
    return edges


def read_decisions(times, outputs, edges, vddd):
    """TH of each comparator read READ_DELAY after each edge that has room for it: {path: 0/1 array}."""
    edges = edges[edges + READ_DELAY <= times[-1]]
    result = {}
    for path, wave in outputs.items():
        levels = np.interp(edges + READ_DELAY, times, wave)
        undecided = np.abs(levels - vddd / 2) < 0.25 * vddd
        if np.any(undecided):
            cycle = int(np.argmax(undecided))
            raise BlockRunError(f"TH{path} is undecided ({levels[cycle]:.3f} V) at cycle {cycle}")
        result[path] = (levels > vddd / 2).astype(int)
    return edges, result


def comparator_offsets(ramp_values, outcomes, skip=1):
    """off_c of each comparator: the ramp's value where its decisions first go high."""
    offsets = {}
    for path, outcome in outcomes.items():
        try:
            offsets[path] = flip_point(ramp_values[skip:len(outcome)], outcome[skip:])
        except BlockRunError as error:
            raise BlockRunError(f"comparator {path} on the offset ramp: {error}") from None
    return offsets


def pair_crossings(edges, rising, falling):
    """For each clock edge, the input crossing within half a period of it: delays and directions."""
    crossings = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, int), -np.ones(falling.size, int)])
    delays, kinds = [], []
    for edge in edges:
        nearest = int(np.argmin(np.abs(crossings - edge))) if crossings.size else None
        if nearest is None or abs(crossings[nearest] - edge) > CLOCK_PERIOD / 2:
            delays.append(np.nan)
            kinds.append(0)
        else:
            delays.append(crossings[nearest] - edge)
            kinds.append(directions[nearest])
    return np.array(delays), np.array(kinds)


def sampling_flips(delays, kinds, outcomes):
    """Each comparator's flip delay on rising and on falling segments: {path: (rise, fall)}.

    A rising segment decides 1 while it crosses before the sampling instant, a falling one 0.
    """
    rising = kinds == 1
    falling = kinds == -1
    flips = {}
    for path, outcome in outcomes.items():
        count = len(outcome)
        try:
            rise = flip_point(delays[:count][rising[:count]], 1 - outcome[rising[:count]])
            fall = flip_point(delays[:count][falling[:count]], outcome[falling[:count]])
        except BlockRunError as error:
            raise BlockRunError(f"comparator {path} on the sampling segments: {error}") from None
        flips[path] = (rise, fall)
    return flips


def sampling_instant(flips):
    """t_s: the mean over comparators and both directions, where each comparator's offset cancels."""
    return float(np.mean([(rise + fall) / 2 for rise, fall in flips.values()]))


def output_delays(times, outputs, edges, outcomes, vddd):
    """CLK edge to TH crossing half vddd, for every cycle whose decision changed TH."""
    result = []
    for path, outcome in outcomes.items():
        wave = outputs[path]
        rising = thermometer.edges(times, wave, vddd / 2, "rising")
        falling = thermometer.edges(times, wave, vddd / 2, "falling")
        for cycle in range(1, len(outcome)):
            if outcome[cycle] == outcome[cycle - 1]:
                continue
            candidates = rising if outcome[cycle] else falling
            inside = candidates[(candidates > edges[cycle]) & (candidates < edges[cycle] + READ_DELAY)]
            if inside.size != 1:
                raise BlockRunError(f"TH{path} changes {inside.size} times after edge {cycle}, not once")
            result.append(inside[0] - edges[cycle])
    if not result:
        raise BlockRunError("no TH changed, so t_q cannot be read")
    return np.array(result)


# parameter file

def format_value(value):
    return repr(float(value))


def write_parameters(path, values, header):
    """Write `name value` lines in the model's order; every name present and finite."""
    names = parameter_names()
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockRunError(f"parameters missing: {', '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    extra = sorted(set(values) - set(names))
    if extra:
        raise BlockRunError(f"unknown parameters: {', '.join(extra)}")
    bad = [name for name in names if not math.isfinite(float(values[name]))]
    if bad:
        raise BlockRunError(f"parameters not finite: {', '.join(bad)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {format_value(values[name])}" for name in names]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file, which must hold every name exactly once."""
    values = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BlockRunError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BlockRunError(f"{path}:{number}: not 'name value': {line!r}")
        name, text_value = fields
        try:
            value = float(text_value)
        except ValueError:
            raise BlockRunError(f"{path}:{number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockRunError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise BlockRunError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in parameter_names() if name not in values]
    if missing:
        raise BlockRunError(f"{path}: missing {', '.join(missing[:8])}")
    return values


# runs

class Runner:
    """Assembles each deck behind the run's header and cells, runs ngspice and logs the result."""

    def __init__(self, folder, header, netlist, log):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.log = log

    def run(self, deck, parameters, outputs, name=None):
        name = name or deck
        source = DECKS / f"{deck}.sp"
        try:
            title, body = source.read_text().split("\n", 1)
        except (OSError, ValueError):
            raise BlockRunError(f"cannot read the deck {source}") from None
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f".param {key}={format_value(value)}" for key, value in parameters.items()]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        started = clock.monotonic()
        with open(self.folder / f"{name}.log", "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = clock.monotonic() - started
        memory = usage.ru_maxrss / 1024 ** 2

        text = (self.folder / f"{name}.log").read_text(errors="replace")
        failure = re.compile(r"\berror\b|timestep too small", re.I)
        problems = [line.strip() for line in text.splitlines() if failure.search(line)]
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if process.returncode != 0 or problems or missing:
            if problems:
                detail = problems[0]
            elif process.returncode != 0:
                detail = f"ngspice exited with {process.returncode}"
            else:
                detail = f"ngspice wrote no {missing[0]}"
            self.log.write(f"{name:<22} {seconds:7.1f} s {memory:5.2f} GB  failed\n")
            raise BlockRunError(f"{name}: {detail} (see blocks/{name}.log)")
        self.log.write(f"{name:<22} {seconds:7.1f} s {memory:5.2f} GB  ran\n")
        self.log.flush()
        return text

    def result(self, text):
        self.log.write("".join(f"    {line}\n" for line in text.splitlines()))
        self.log.flush()


def chain_static(runner):
    log = runner.run("chain_dc_ac", {}, ["chain_dc.txt", "chain_ac_1.txt", "chain_ac_32.txt", "chain_ac_63.txt"])
    folder = runner.folder

    # thresholds and gains from the sweep, checked against ngspice's own crossings
    sweep, vectors = read_table(folder / "chain_dc.txt")
    sides = {path: tuple(table_vector(vectors, f"Q{path}{side}", "chain_dc.txt") for side in "PN") for path in PATHS}
    thresholds, gains = static_thresholds(sweep, {path: plus - minus for path, (plus, minus) in sides.items()})
    echoed = dict(re.findall(r"^threshold (\d+) (\S+)\s*$", log, re.M))
    for path in (1, MIDDLE, 63):
        try:
            value = float(echoed[str(path)])
        except (KeyError, ValueError):
            raise BlockRunError(f"chain_dc_ac: no threshold of path {path} in the log") from None
        if abs(value - thresholds[path]) > ECHO_TOLERANCE:
            raise BlockRunError(f"chain_dc_ac: ngspice put T_{path} at {value:g} V, "
                                f"the sweep at {thresholds[path]:g} V")
    plus, minus = sides[MIDDLE]
    vcm2 = 0.5 * float(np.interp(thresholds[MIDDLE], sweep, plus + minus))

    # small signal at T_1, T_32 and T_63
    responses, first_stage, grids = {}, {}, []
    for path in (1, MIDDLE, 63):
        name = f"chain_ac_{path}.txt"
        frequency, vectors = read_table(folder / name)
        grids.append(frequency)
        responses[path] = table_vector(vectors, f"Q{path}P", name) - table_vector(vectors, f"Q{path}N", name)
        first_stage[path] = table_vector(vectors, f"O{path}P", name) - table_vector(vectors, f"O{path}N", name)
        if not np.iscomplexobj(responses[path]):
            raise BlockRunError(f"{name}: the AC vectors are not complex")
        if abs(frequency[0] - 1e6) > 1:
            raise BlockRunError(f"{name}: the sweep starts at {frequency[0]:g} Hz, not 1 MHz")

    if any(grid.shape != frequency.shape or np.any(grid != frequency) for grid in grids):
        raise BlockRunError("the three AC sweeps do not share one frequency grid")

    a1 = abs(first_stage[MIDDLE][0])
    a2 = abs(responses[MIDDLE][0]) / a1
    f1, f2, residual = fit_two_poles(frequency, responses[MIDDLE] / responses[MIDDLE][0])
    if residual > FIT_RESIDUAL_LIMIT:
        raise BlockRunError(f"the two-pole fit misses path 32's response by {residual:.3g} rms "
                            f"up to {FIT_MAX_FREQUENCY:g} Hz")
    tau_first = relative_delay(frequency, responses[1], responses[MIDDLE])
    tau_last = relative_delay(frequency, responses[63], responses[MIDDLE])

    runner.result(f"T_1 {thresholds[1] * 1e3:.3f} mV, T_32 {thresholds[MIDDLE] * 1e3:.3f} mV, "
                  f"T_63 {thresholds[63] * 1e3:.3f} mV, gain_32 {gains[MIDDLE]:.2f}, a1 {a1:.3f}, a2 {a2:.3f}, "
                  f"poles {f1 / 1e6:.1f} and {f2 / 1e6:.1f} MHz (fit error {residual:.4f} rms), "
                  f"tau_1 {tau_first * 1e12:.2f} ps, tau_63 {tau_last * 1e12:.2f} ps, vcm2 {vcm2:.4f} V")
    return dict(thresholds=thresholds, gains=gains, a1=a1, a2=a2, f1=f1, f2=f2,
                delays=interpolate_delays(tau_first, tau_last), vcm2=vcm2)


def chain_dynamic(runner, static):
    stop = SETTLE + SINE_PERIODS / SINE_FREQUENCY + 0.1e-9
    runner.run("chain_sine", {"vpeak": SINE_PEAK, "fin": SINE_FREQUENCY, "phase": SINE_PHASE, "stop_time": stop},
               ["chain_sine.raw"])
    names = ["time", "inp_source", "inn_source"] + [f"q{path}{side}" for path in PATHS for side in "pn"]
    data = load_raw(runner.folder / "chain_sine.raw", names)
    times = data["time"]
    if times[-1] < stop - 1e-12:
        raise BlockRunError(f"chain_sine: the run ends at {times[-1]:g} s, before {stop:g} s")

    # the source must be the sine that y is computed from
    source = data["inp_source"] - data["inn_source"]
    expected = SINE_PEAK * np.sin(2 * math.pi * SINE_FREQUENCY * times + math.radians(SINE_PHASE))
    if np.max(np.abs(source - expected)) > 1e-5 * SINE_PEAK:
        raise BlockRunError("chain_sine: the source is not the sine that the script assumes")

    sine = (SINE_PEAK, SINE_FREQUENCY, SINE_PHASE, static["f1"], static["f2"])
    rise, fall, counts = {}, {}, {}
    for path in PATHS:
        terms, counts[path] = dynamic_terms(times, data[f"q{path}p"] - data[f"q{path}n"],
                                            static["thresholds"][path], static["delays"][path], sine, SETTLE)
        rise[path], fall[path] = terms["rise"], terms["fall"]
    rise, rise_fills = fill_from_neighbours(rise)
    fall, fall_fills = fill_from_neighbours(fall)

    crossings = sum(count["rise"] + count["fall"] for count in counts.values())
    text = (f"{crossings} crossings, dyn_rise_32 {rise[MIDDLE] * 1e12:.2f} ps, "
            f"dyn_fall_32 {fall[MIDDLE] * 1e12:.2f} ps, "
            f"rise {min(rise.values()) * 1e12:.2f} to {max(rise.values()) * 1e12:.2f} ps, "
            f"fall {min(fall.values()) * 1e12:.2f} to {max(fall.values()) * 1e12:.2f} ps")
    for direction, fills in (("rising", rise_fills), ("falling", fall_fills)):
        for path, source in fills:
            text += f"\npath {path} has no {direction} crossing and takes path {source}'s value"
    runner.result(text)
    return rise, fall


def load_raw(path, names):
    try:
        data = rawfile.read(path)
        return bench_env.read_vectors(data, names)
    except (rawfile.RawFileError, bench_env.BenchEnvError) as error:
        raise BlockRunError(str(error)) from None


def comparator_waves(path):
    names = ["time", "clk", "ck", "inp_source", "inn_source"] + [f"th{index}" for index in PATHS]
    data = load_raw(path, names)
    return data, {index: data[f"th{index}"] for index in PATHS}


def offset_run(runner, vcm2, vddd):
    cycles = int(round(2 * OFFSET_RANGE / OFFSET_STEP))
    start = CLOCK_FIRST + CLOCK_PERIOD
    parameters = {"vcm2": vcm2, "ramp_low": -OFFSET_RANGE, "ramp_high": OFFSET_RANGE, "ramp_start": start,
                  "ramp_stop": start + cycles * CLOCK_PERIOD,
                  "stop_time": start + cycles * CLOCK_PERIOD + READ_DELAY + 0.1e-9}
    runner.run("comp_offset", parameters, ["comp_offset.raw"])
    data, outputs = comparator_waves(runner.folder / "comp_offset.raw")
    times = data["time"]
    edges = clock_edges(times, data["clk"], vddd)
    edges, outcomes = read_decisions(times, outputs, edges, vddd)
    if edges.size < cycles + 2:
        raise BlockRunError(f"comp_offset: {edges.size} decisions, {cycles + 2} expected")
    ck = thermometer.edges(times, data["ck"], vddd / 2, "rising")
    following = np.searchsorted(ck, edges)
    if np.any(following >= ck.size):
        raise BlockRunError("comp_offset: CK does not rise after every CLK edge")
    clock_to_ck = float(np.median(ck[following] - edges))
    ramp = data["inp_source"] - data["inn_source"]

    def offsets(sampling):
        values = np.interp(edges + sampling, times, ramp)
        return comparator_offsets(values, outcomes)

    first = offsets(0.0)
    runner.result(f"{edges.size} decisions, offsets {min(first.values()) * 1e3:.1f} to "
                  f"{max(first.values()) * 1e3:.1f} mV, CLK to CK {clock_to_ck * 1e12:.1f} ps")
    return offsets, clock_to_ck


def aperture_run(runner, name, vcm2, vddd, slope, start, stop, step):
    cycles = int(math.ceil((stop - start) / step)) + 1
    parameters = {"vcm2": vcm2, "clip": APERTURE_CLIP, "half_width": APERTURE_CLIP / slope,
                  "first_crossing": CLOCK_FIRST + start, "step": step,
                  "stop_time": CLOCK_FIRST + cycles * CLOCK_PERIOD + READ_DELAY + 0.1e-9}
    runner.run("comp_aperture", parameters, ["comp_aperture.raw"], name=name)
    data, outputs = comparator_waves(runner.folder / "comp_aperture.raw")
    times = data["time"]
    edges = clock_edges(times, data["clk"], vddd)
    edges, outcomes = read_decisions(times, outputs, edges, vddd)
    if edges.size < cycles + 1:
        raise BlockRunError(f"{name}: {edges.size} decisions, {cycles + 1} expected")

    # the stiff source's own crossings; the 50 ohm and the input gate add about 0.1 ps
    source = data["inp_source"] - data["inn_source"]
    rising = thermometer.edges(times, source, 0.0, "rising")
    falling = thermometer.edges(times, source, 0.0, "falling")
    delays, kinds = pair_crossings(edges, rising, falling)
    if kinds[0] != 0 or np.any(kinds[1:] == 0) or np.any(kinds[1:-1] == kinds[2:]):
        raise BlockRunError(f"{name}: the input does not cross once a cycle, rising and falling in turn")
    measured = {path: outcome[1:] for path, outcome in outcomes.items()}
    flips = sampling_flips(delays[1:], kinds[1:], measured)
    output = output_delays(times, outputs, edges, outcomes, vddd)
    return flips, output


def comparators(runner, static, vddd):
    offsets, clock_to_ck = offset_run(runner, static["vcm2"], vddd)
    slope = static["gains"][MIDDLE] * 2 * math.pi * SINE_FREQUENCY * NYQUIST_PEAK

    # coarse pass about CK, then a fine pass over every comparator's flips
    start, stop = clock_to_ck + COARSE_WINDOW[0], clock_to_ck + COARSE_WINDOW[1]
    flips, _ = aperture_run(runner, "comp_aperture_coarse", static["vcm2"], vddd, slope, start, stop, COARSE_STEP)
    every = [value for pair in flips.values() for value in pair]
    runner.result(f"flips {min(every) * 1e12:.1f} to {max(every) * 1e12:.1f} ps after CLK, "
                  f"t_s about {sampling_instant(flips) * 1e12:.1f} ps")
    start = min(every) - COARSE_STEP - FINE_MARGIN
    stop = max(every) + COARSE_STEP + FINE_MARGIN
    step = max(FINE_STEP, (stop - start) / FINE_CYCLES)
    flips, output = aperture_run(runner, "comp_aperture_fine", static["vcm2"], vddd, slope, start, stop, step)
    t_s = sampling_instant(flips)
    t_q = float(np.median(output))

    # offsets read where the comparators sample, and the rising-only estimate beside t_s
    off_c = offsets(t_s)
    rising_only = float(np.mean([rise + off_c[path] / slope for path, (rise, _) in flips.items()]))
    runner.result(f"t_s {t_s * 1e12:.2f} ps in {step * 1e12:.1f} ps steps (rising segments with offsets "
                  f"{rising_only * 1e12:.2f} ps), t_q {t_q * 1e12:.1f} ps over {output.size} TH changes, "
                  f"slope {slope / 1e9:.2f} V/ns")
    return off_c, t_s, t_q


# environment

def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        if not os.environ.get(name):
            raise BlockRunError(f"{name} is not set; run this script from a signoff command bench")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BlockRunError(f"{name} names {values[name]}, which is no file")
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD"):
        try:
            supply = float(values[name])
        except ValueError:
            raise BlockRunError(f"{name} is {values[name]!r}, not a voltage") from None
        if not 0.5 < supply < 5:
            raise BlockRunError(f"{name} = {supply:g} V is no plausible supply")
        values[name] = supply
    return values


def sample_description(header_path, corner, supplies=None):
    """The corner and mismatch sample as the run's header sets them.

    supplies, {"vdd": volts, "vddd": volts} from the environment, must match the header's.
    """
    text = pathlib.Path(header_path).read_text()
    for name, value in (supplies or {}).items():
        given = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.I | re.M)
        try:
            matches = given is not None and abs(float(given.group(1)) - value) < 1e-9
        except ValueError:
            matches = False
        if not matches:
            raise BlockRunError(f"{header_path}: no '.param {name}={value:g}', the corner's {name}")
    switch = re.search(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", text, re.I | re.M)
    seed = re.search(r"^\.options?\b.*\bseed\s*=\s*(\d+)", text, re.I | re.M)
    if switch is None or switch.group(1) not in ("0", "1"):
        raise BlockRunError(f"{header_path}: no '.param MC_MM_SWITCH=0' or '=1' line")
    if switch.group(1) == "0":
        return f"corner {corner}, no mismatch"
    if seed is None:
        raise BlockRunError(f"{header_path}: mismatch is on but no seed is set")
    return f"corner {corner}, mismatch sample with seed {seed.group(1)}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder for model.params, the log and the runs (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BlockRunError("no --out given and SIGNOFF_DIR is not set")
        folder = pathlib.Path(folder).resolve()
        settings = environment()
        description = sample_description(settings["SIGNOFF_HEADER"], settings["SIGNOFF_CORNER"],
                                         {"vdd": settings["SIGNOFF_VDD"], "vddd": settings["SIGNOFF_VDDD"]})
        runs = folder / "blocks"
        runs.mkdir(parents=True, exist_ok=True)
        (runs / ".spiceinit").write_text(SPICEINIT)
        (folder / "model.params").unlink(missing_ok=True)
    except (BlockRunError, OSError) as error:
        print(f"block_runs: {error}", file=sys.stderr)
        return 1

    with open(folder / "block_runs.log", "w") as log:
        log.write(f"block runs at {description}, vdd {settings['SIGNOFF_VDD']:g} V, "
                  f"vddd {settings['SIGNOFF_VDDD']:g} V\n")
        log.flush()
        started = clock.monotonic()
        runner = Runner(runs, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], log)
        try:
            static = chain_static(runner)
            rise, fall = chain_dynamic(runner, static)
            off_c, t_s, t_q = comparators(runner, static, settings["SIGNOFF_VDDD"])

            values = {"a1": static["a1"], "a2": static["a2"], "f1_hz": static["f1"], "f2_hz": static["f2"],
                      "t_s": t_s, "t_q": t_q}
            for path in PATHS:
                values[f"t_dc_{path}"] = static["thresholds"][path]
                values[f"gain_{path}"] = static["gains"][path]
                values[f"off_c_{path}"] = off_c[path]
                values[f"tau_{path}"] = static["delays"][path]
                values[f"dyn_rise_{path}"] = rise[path]
                values[f"dyn_fall_{path}"] = fall[path]
            write_parameters(folder / "model.params", values,
                             [f"generated by scripts/block_runs.py at {description}"])
        except (BlockRunError, OSError) as error:
            log.write(f"\nFAILED: {error}\n")
            print(f"block_runs: {error}", file=sys.stderr)
            return 1
        log.write(f"all runs {clock.monotonic() - started:.1f} s, parameters in {folder / 'model.params'}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
