#!/usr/bin/env python3
"""Datasheet plots from the reports and run folders of one CI run of signoff."""

import argparse
import csv
import functools
import json
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import bench_env  # noqa: E402
import block_runs  # noqa: E402
import command_bench  # noqa: E402
import ramp_post  # noqa: E402
import rawfile  # noqa: E402
import sine_post  # noqa: E402
import thermometer  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "scripts/datasheet_plots.py"

# the configurations that one `make test` runs side by side
CONFIGURATIONS = ("nesaf", "nesaf_sine", "pre1_array", "pre1_rails")
VERDICTS = ("PASS", "OPEN")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
CHAIN_CORNERS = ("tt", "ss_hot")
CHAIN_PATHS = (1, 32, 63)
OFFSET_SAMPLES = 30
SNDR_CORNER, SNDR_SAMPLE = "ss_hot", 1
SINE_CORNER = "tt"
# the transistor sine's rows; sine_sndr is a stretch row, so the report lists sine_loss as its item
SINE_ITEM, SINE_ROW = "sine_loss", "sine_sndr"

# a full-scale sine spans all 64 codes, so its amplitude is 32 codes
FULL_SCALE_POWER = 32.0 ** 2 / 2
# the benches print six significant digits
AGREEMENT = 2e-5

# inches, so 640 by 400 pixels
FIGURE_SIZE, DPI = (6.4, 4.0), 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:green"}
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "^", "ff_hot": "v"}
PATH_COLOURS = {1: "tab:orange", 32: "tab:blue", 63: "tab:green"}
CORNER_STYLES = {"tt": "-", "ss_hot": "--"}
TH = [f"th{bit}" for bit in range(1, thermometer.WIDTH + 1)]

NETLISTS = ("In every run the first preamplifier array and the second stage are extracted from their layouts, "
            "and the other blocks are schematics.")


class PlotError(Exception):
    pass


# reports and run folders

class Run:
    """One configuration's signoff run: its report, the span of time it ran in, and its table of values."""

    def __init__(self, build, name):
        self.name = name
        self.folder = build / name
        report_path = self.folder / "report.json"
        if not report_path.is_file():
            raise PlotError(f"{report_path} is missing, so signoff run {name} did not finish")
        try:
            self.report = json.loads(report_path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise PlotError(f"{report_path}: cannot read ({error})") from None
        if not isinstance(self.report, dict) or self.report.get("name") != name:
            raise PlotError(f"{report_path} is not the report of configuration {name}")
        verdict = self.report.get("verdict")
        if verdict not in VERDICTS:
            raise PlotError(f"{report_path}: the verdict is SIGNOFF {verdict}, not PASS or OPEN")

        # signoff opens .signoff when a run starts and empties the folder, and writes the report last
        mark = self.folder / ".signoff"
        if not mark.is_file():
            raise PlotError(f"{mark} is missing, so {self.folder} is no signoff output folder")
        self.start = mark.stat().st_mtime
        self.end = report_path.stat().st_mtime
        if self.end < self.start:
            raise PlotError(f"{report_path} is older than the start of the run in {self.folder}")

        self.items = self._items()

    def _items(self):
        spec = self.report.get("checks", {}).get("spec")
        if spec is None:
            return set()
        try:
            return {item["name"] for item in spec["items"]}
        except (KeyError, TypeError):
            raise PlotError(f"{self.folder / 'report.json'}: the spec check has no list of items") from None

    @functools.cached_property
    def values(self):
        path = self.file(self.folder / "spec" / "values.csv")
        values = {}
        with open(path, newline="") as stream:
            table = csv.reader(stream)
            if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
                raise PlotError(f"{path}: not signoff's table of values")
            for number, line in enumerate(table, start=2):
                try:
                    row, where, value = line[0], line[1], float(line[2])
                except (IndexError, ValueError):
                    raise PlotError(f"{path}:{number}: garbled line {line}") from None
                values.setdefault((row, where), []).append(value)
        return values

    def file(self, path):
        """path, once it is known to be written by this run: after it started and before its report."""
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        written = path.stat().st_mtime
        if written < self.start:
            raise PlotError(f"{path} is older than the run in {self.folder}, so it is left from another run")
        if written > self.end:
            raise PlotError(f"{path} is newer than {self.folder / 'report.json'}, so the report did not judge it")
        return path

    def bench(self, bench, point):
        folder = self.folder / "spec" / bench / point
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing: no run of bench {bench} at {point.replace('_sample_', ' sample ')}")
        return folder

    def item(self, row):
        if row not in self.items:
            raise PlotError(f"{self.folder / 'report.json'} has no item {row} in its spec check")

    def value(self, row, where):
        """The one value of a row at a point, as the report's table lists it."""
        found = self.values.get((row, where), [])
        if len(found) != 1:
            raise PlotError(f"{self.folder / 'spec' / 'values.csv'} lists {len(found)} values of row {row} "
                            f"at {where}, so the report did not judge that run alone")
        return found[0]

    def agree(self, row, where, computed, path):
        listed = self.value(row, where)
        if abs(computed - listed) > AGREEMENT * max(1.0, abs(listed)):
            raise PlotError(f"{path} gives {row} {computed:.6g} at {where}, the report {listed:.6g}: "
                            "the run folder is not the one that the report judged")


def read_runs(build):
    if not build.is_dir():
        raise PlotError(f"{build} is no folder")
    runs = {name: Run(build, name) for name in CONFIGURATIONS}
    # The configurations run side by side, so a rerun of one alone shows as a gap in time.
    ordered = sorted(runs.values(), key=lambda run: run.start)
    reach = ordered[0].end
    for run in ordered[1:]:
        if run.start > reach:
            raise PlotError(f"signoff run {run.name} started after the runs before it had ended, "
                            "so the reports do not come from one CI run")
        reach = max(reach, run.end)
    return runs


def bench_command(run, folder, bench):
    """The options of the run's command_bench.py command line, as signoff logged it."""
    path = run.file(folder / "command.log.cmd")
    try:
        words = shlex.split(path.read_text())
        argv = shlex.split(words[words.index("-c") + 1])
        start = next(index for index, word in enumerate(argv) if word.endswith("command_bench.py"))
    except (ValueError, IndexError, StopIteration):
        raise PlotError(f"{path}: no command_bench.py command line") from None
    if argv[start + 1:start + 2] != [bench]:
        raise PlotError(f"{path}: the command runs no {bench} bench")
    options, pairs = {}, argv[start + 2:]
    if len(pairs) % 2:
        raise PlotError(f"{path}: options do not come in pairs: {' '.join(pairs)}")
    for name, text in zip(pairs[0::2], pairs[1::2]):
        try:
            options[name.removeprefix("--")] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} is {text!r}, not a number") from None
    for name in ("samples", "cycles"):
        if name in options and options[name] != int(options[name]):
            raise PlotError(f"{path}: --{name} is not a whole number")
    return options


def option(options, name, folder):
    if name not in options:
        raise PlotError(f"the command of {folder} has no --{name}")
    return options[name]


def supplies(run, folder):
    """(vdd, vddd) of the run's corner, from its header."""
    path = run.file(folder / "header.spice")
    text = path.read_text(errors="replace")
    found = {}
    for name in ("vdd", "vddd"):
        values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise PlotError(f"{path}: {len(values)} values of {name}, one expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise PlotError(f"{path}: {name} is {values[0]!r}, not a voltage") from None
    return found["vdd"], found["vddd"]


def read_raw(run, path):
    try:
        return rawfile.read(run.file(path))
    except rawfile.RawFileError as error:
        raise PlotError(str(error)) from None


def read_params(run, path):
    try:
        return command_bench.read_params(run.file(path))
    except command_bench.BenchError as error:
        raise PlotError(str(error)) from None


def sampled_codes(time, waves, instants, threshold):
    bits = np.column_stack([thermometer.digitise(time, wave, instants, threshold) for wave in waves])
    return thermometer.codes(bits)


def limit(row, bound):
    """A bound of a row of the specification's locked limits."""
    path = ROOT / "signoff" / "nesaf.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return float(entry[bound]), entry.get("unit", "")
    raise PlotError(f"{path} has no {bound} for row {row}")


# measurements

def ramp_corner(run, corner):
    """Transistor codes, the input at each decision and the model's static thresholds of one ramp run."""
    folder = run.bench("ramp", corner)
    options = bench_command(run, folder, "ramp")
    samples, start = int(option(options, "samples", folder)), options.get("start", 0.0)
    vdd, vddd = supplies(run, folder)
    threshold = vddd / 2
    params = read_params(run, folder / "model.params")
    deck_path = run.file(folder / "ramp.sp")
    data = read_raw(run, folder / "ramp.raw")
    try:
        text = deck_path.read_text()
        scope = command_bench.deck_scope(text, {"vdd": vdd, "vddd": vddd})
        _, period = command_bench.deck_clock(text, scope)
        times, values, _ = command_bench.deck_ramp(text, scope)
        thresholds = command_bench.static_thresholds(params)
        t_s = command_bench.param(params, "t_s")

        vectors = bench_env.read_vectors(data, ["time", "ck"] + TH)
        time = vectors["time"]
        cycle_starts, instants, _ = ramp_post.sampled_cycles(time, vectors["ck"], threshold, samples, start)
        codes = sampled_codes(time, [vectors[name] for name in TH], instants, threshold)
        # the bench's own input at the decision: the source, t_s after the rising CLK edge
        clk_edges, _ = command_bench.clock_timing(data, cycle_starts, period, threshold)
        inputs = np.interp(clk_edges + t_s, times, values)
    except (command_bench.BenchError, ramp_post.PostError, bench_env.BenchEnvError, ValueError) as error:
        raise PlotError(f"{folder}: {error}") from None

    run.agree("ramp_missing_codes", corner, len(thermometer.missing_codes(codes)), folder / "ramp.raw")
    return {"inputs": inputs, "codes": codes, "thresholds": thresholds, "samples": samples}


def chain_response(run, corner, path):
    """Frequency and the chain's differential gain (complex, V/V) at threshold T_path."""
    name = f"chain_ac_{path}.txt"
    table = run.file(run.bench("ramp", corner) / "blocks" / name)
    try:
        frequency, vectors = block_runs.read_table(table)
        gain = block_runs.table_vector(vectors, f"Q{path}P", name) - block_runs.table_vector(vectors, f"Q{path}N", name)
    except block_runs.BlockRunError as error:
        raise PlotError(str(error)) from None
    if not np.iscomplexobj(gain) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PlotError(f"{table}: no complex AC response over rising frequencies")
    return frequency, gain


def offset_corner(run, corner, row="offset_sigma"):
    pattern = re.compile(rf"{re.escape(corner)}, sigma of (\d+) samples")
    counts = [int(match[1]) for name, where in run.values if name == row and (match := pattern.fullmatch(where))]
    if len(counts) != 1:
        raise PlotError(f"{run.folder / 'spec' / 'values.csv'} lists no sigma of row {row} at {corner}")
    samples = counts[0]
    if samples < OFFSET_SAMPLES:
        raise PlotError(f"row {row} has {samples} samples at {corner}, fewer than {OFFSET_SAMPLES}")

    offsets = []
    for sample in range(1, samples + 1):
        log = run.file(run.bench("offset", f"{corner}_sample_{sample}") / "post.log")
        found = re.findall(r"(?m)^offset_mv\s*=\s*(.*?)\s*$", log.read_text(errors="replace"))
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} lines 'offset_mv = number', one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{log}: offset_mv is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{log}: offset_mv is not finite")
        offsets.append(value)
    sigma = statistics.stdev(offsets)
    run.agree(row, f"{corner}, sigma of {samples} samples", sigma, run.folder / "spec" / "offset" / f"{corner}_sample_*")
    return np.array(offsets), sigma


def model_sndr(run):
    point = f"{SNDR_CORNER} sample {SNDR_SAMPLE}"
    folder = run.bench("sndr", point.replace(" ", "_"))
    options = bench_command(run, folder, "sndr")
    samples, cycles = int(option(options, "samples", folder)), int(option(options, "cycles", folder))
    path = run.file(folder / "sndr.codes")
    try:
        _, codes = command_bench.read_model_codes(path, samples)
        sndr, sfdr = sine_post.spectral_figures(codes, cycles)
    except (command_bench.BenchError, sine_post.PostError) as error:
        raise PlotError(f"{path}: {error}") from None
    run.item("sndr")
    run.agree("sndr", point, sndr, path)
    return {"codes": codes, "cycles": cycles, "rate": 1 / command_bench.SNDR_PERIOD, "sndr": sndr, "sfdr": sfdr}


def transistor_sine(run):
    folder = run.bench("sine", SINE_CORNER)
    options = bench_command(run, folder, "sine")
    samples, cycles = int(option(options, "samples", folder)), int(option(options, "cycles", folder))
    start = options.get("start", 0.0)
    vdd, vddd = supplies(run, folder)
    deck_path = run.file(folder / "sine.sp")
    data = read_raw(run, folder / "sine.raw")
    try:
        text = deck_path.read_text()
        scope = command_bench.deck_scope(text, {"vdd": vdd, "vddd": vddd})
        _, period = command_bench.deck_clock(text, scope)
        vectors = bench_env.read_vectors(data, ["time", "ck"] + TH)
        time = vectors["time"]
        _, reads = sine_post.decision_instants(time, vectors["ck"], vddd / 2, samples, start)
        codes = sampled_codes(time, [vectors[name] for name in TH], reads, vddd / 2)
        sndr, sfdr = sine_post.spectral_figures(codes, cycles)
    except (command_bench.BenchError, sine_post.PostError, bench_env.BenchEnvError, ValueError) as error:
        raise PlotError(f"{folder}: {error}") from None
    run.item(SINE_ITEM)
    run.agree(SINE_ROW, SINE_CORNER, sndr, folder / "sine.raw")
    return {"codes": codes, "cycles": cycles, "rate": 1 / period, "sndr": sndr, "sfdr": sfdr}


def gather(build):
    runs = read_runs(build)
    main, sine = runs["nesaf"], runs["nesaf_sine"]
    main.item("ramp_missing_codes")
    main.item("offset_sigma")
    return {
        "runs": runs,
        "ramp": {corner: ramp_corner(main, corner) for corner in CORNERS},
        "chain": {(corner, path): chain_response(main, corner, path) for corner in CHAIN_CORNERS for path in CHAIN_PATHS},
        "offset": {corner: offset_corner(main, corner) for corner in CORNERS},
        "model_sine": model_sndr(main),
        "transistor_sine": transistor_sine(sine),
        "offset_limit": limit("offset_sigma", "max"),
        "dnl_limit": limit("dnl", "max"),
    }


# drawing

def figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(fig, path, title, caption):
    fig.savefig(path, dpi=DPI, metadata={"Title": title, "Description": caption, "Software": GENERATOR})
    plt.close(fig)


def corner_list(corners):
    return ", ".join(corners[:-1]) + f" and {corners[-1]}"


def ramp_plot(found, out, origin):
    ramp = found["ramp"]
    samples = {result["samples"] for result in ramp.values()}
    fig, (transfer, dnl) = figure(1, 2, layout="constrained")
    low = min(result["inputs"].min() for result in ramp.values()) * 1000
    high = max(result["inputs"].max() for result in ramp.values()) * 1000
    span = np.linspace(low, high, 2001)
    transfer.step(span, sine_post.ideal_codes(span / 1000), where="post", color="0.6", linewidth=0.8, label="ideal")
    for corner, result in ramp.items():
        transfer.plot(result["inputs"] * 1000, result["codes"], MARKERS[corner], color=COLOURS[corner],
                      markersize=3, fillstyle="none", markeredgewidth=0.6, label=corner)
    transfer.set_xlabel("differential input VINP - VINN (mV)")
    transfer.set_ylabel("output code")
    transfer.set_title("Ramp transfer, transistors")
    transfer.set_ylim(-2, 65)
    transfer.legend(loc="upper left")
    transfer.grid(alpha=0.3)

    bound, _ = found["dnl_limit"]
    codes = np.arange(1, thermometer.WIDTH)
    for corner, result in ramp.items():
        widths = np.diff(result["thresholds"])
        dnl.plot(codes, widths / widths.mean() - 1, "-", marker=MARKERS[corner], color=COLOURS[corner],
                 markersize=2, linewidth=0.7, label=corner)
    for sign in (1, -1):
        dnl.axhline(sign * bound, color="k", linestyle=":", linewidth=0.8,
                    label=f"\u00b1{bound:g} LSB" if sign > 0 else None)
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title("DNL of the model's static thresholds")
    dnl.set_xlim(0, 63)
    dnl.set_ylim(-1.6 * bound, 2.0 * bound)
    dnl.legend(loc="upper center", ncols=3, handlelength=1.5, columnspacing=0.8)
    dnl.grid(alpha=0.3)

    title = "Ramp transfer and DNL over corners"
    corners = corner_list(list(ramp))
    caption = (f"Left, the output code of the whole converter on transistors against the differential input at "
               f"each decision, {' or '.join(map(str, sorted(samples)))} samples of the ramp at each corner, beside "
               f"an ideal 6-bit quantiser. Right, the DNL of the model's static thresholds (t_dc + off_c / gain "
               f"of each path) from the block runs at each corner, without mismatch. "
               f"{origin(found['runs']['nesaf'], 'ramp bench', corners)}. {NETLISTS}")
    save(fig, out / "ramp_transfer.png", title, caption)
    return caption


def offset_plot(found, out, origin):
    sigmas = {corner: sigma for corner, (_, sigma) in found["offset"].items()}
    corner = max(sigmas, key=sigmas.get)
    offsets, sigma = found["offset"][corner]
    bound, unit = found["offset_limit"]
    mean = offsets.mean()

    fig, axes = figure(layout="constrained")
    reach = math.ceil(max(np.abs(offsets).max(), bound) + 1)
    axes.hist(offsets, bins=np.arange(-reach, reach + 0.5, 0.5), color="tab:blue", alpha=0.75,
              edgecolor="white", label=f"{offsets.size} samples")
    for sign in (1, -1):
        axes.axvline(mean + sign * sigma, color="tab:blue", linestyle="--", linewidth=1,
                     label=f"mean \u00b1 sigma, sigma = {sigma:.2f} {unit}" if sign > 0 else None)
        axes.axvline(sign * bound, color="tab:red", linestyle=":", linewidth=1.2,
                     label=f"\u00b1{bound:g} {unit}, the sigma limit" if sign > 0 else None)
    axes.set_xlabel(f"input-referred offset ({unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator-path offset at {corner}, {offsets.size} mismatch samples")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)

    others = corner_list([f"{value:.2f} {unit} at {name}" for name, value in sigmas.items()])
    caption = (f"Input-referred offset of the middle comparator path of a section of the averaged array over "
               f"{offsets.size} mismatch samples at {corner}, the corner with the largest sigma. The limit on "
               f"sigma is {bound:g} {unit}, and these samples read {others}; the figure to plan with is in "
               f"the datasheet's offset budget. "
               f"{origin(found['runs']['nesaf'], 'offset bench', f'{corner}, samples 1 to {offsets.size}')}. {NETLISTS}")
    save(fig, out / "offset_histogram.png", axes.get_title(), caption)
    return caption


def chain_plot(found, out, origin):
    fig, (magnitude, phase) = figure(2, 1, sharex=True, layout="constrained")
    for (corner, path), (frequency, gain) in found["chain"].items():
        style = {"color": PATH_COLOURS[path], "linestyle": CORNER_STYLES[corner], "linewidth": 1}
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"T_{path}, {corner}", **style)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), **style)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("Preamplifier chain, small-signal response at three thresholds")
    magnitude.legend(loc="lower left", ncols=2)
    magnitude.grid(alpha=0.3, which="both")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(alpha=0.3, which="both")

    corners = corner_list(list(CHAIN_CORNERS))
    caption = (f"Differential gain and phase of the preamplifier chain, from the converter's input to the second "
               f"stage's output, at the thresholds T_1, T_32 and T_63, from the block runs of the ramp bench. "
               f"{origin(found['runs']['nesaf'], 'ramp bench', corners)}. {NETLISTS}")
    save(fig, out / "chain_ac.png", magnitude.get_title(), caption)
    return caption


def spectrum(axes, record, title):
    codes = np.asarray(record["codes"], dtype=float)
    powers = sine_post.bin_powers(codes - codes.mean())[1:]
    frequency = np.arange(1, powers.size + 1) * record["rate"] / codes.size / 1e6
    # a coherent record leaves some bins exactly empty, and those have no level to draw
    held = powers > 0
    frequency, level = frequency[held], 10 * np.log10(powers[held] / FULL_SCALE_POWER)
    floor = np.floor(level.min() / 10) * 10 - 10
    if codes.size > 256:
        axes.plot(frequency, level, color="tab:blue", linewidth=0.5)
    else:
        axes.vlines(frequency, floor, level, color="tab:blue", linewidth=1)
        axes.plot(frequency, level, "o", color="tab:blue", markersize=2.5)
    axes.set_ylim(floor, 5)
    axes.set_xlim(0, record["rate"] / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(title)
    axes.text(0.04, 0.95, f"SNDR {record['sndr']:.1f} dB\nSFDR {record['sfdr']:.1f} dB", transform=axes.transAxes,
              ha="left", va="top", fontsize=7, bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.grid(alpha=0.3)


def spectrum_plot(found, out, origin):
    model, transistors = found["model_sine"], found["transistor_sine"]
    tone = {name: record["cycles"] * record["rate"] / record["codes"].size / 1e6
            for name, record in (("model", model), ("transistors", transistors))}
    fig, (left, right) = figure(1, 2, layout="constrained")
    spectrum(left, model, f"Model, {model['codes'].size} samples, {SNDR_CORNER} sample {SNDR_SAMPLE}")
    spectrum(right, transistors, f"Transistors, {transistors['codes'].size} samples, {SINE_CORNER}")
    point = f"{SNDR_CORNER} sample {SNDR_SAMPLE}"
    caption = (f"Output spectrum of a sine near Nyquist in dBFS, without a window. Left, the real-number model at "
               f"{tone['model']:.2f} MHz over {model['codes'].size} coherent samples at {point}, with the parameters "
               f"of that run's own block runs ({origin(found['runs']['nesaf'], 'sndr bench', point)}). Right, the "
               f"whole converter on transistors at {tone['transistors']:.2f} MHz over {transistors['codes'].size} "
               f"samples at {SINE_CORNER}, without mismatch "
               f"({origin(found['runs']['nesaf_sine'], 'sine bench', SINE_CORNER)}). {NETLISTS}")
    save(fig, out / "spectrum.png", "Output spectrum near Nyquist, model and transistors", caption)
    return caption


def draw(found, out, commit):
    out.mkdir(parents=True, exist_ok=True)

    def origin(run, bench, where):
        return f"CI run of commit {commit}, signoff/{run.name}.toml, {bench} at {where}"

    captions = {
        "ramp_transfer.png": ramp_plot(found, out, origin),
        "offset_histogram.png": offset_plot(found, out, origin),
        "chain_ac.png": chain_plot(found, out, origin),
        "spectrum.png": spectrum_plot(found, out, origin),
    }
    lines = [f"<!-- Generated by {GENERATOR} from the CI run of commit {commit}; do not edit. -->", ""]
    for name, caption in captions.items():
        lines += [f"**{name}**. {caption}", ""]
    (out / "captions.md").write_text("\n".join(lines))
    return captions


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one CI run's signoff results.")
    parser.add_argument("--commit", required=True, help="commit that the CI run built")
    parser.add_argument("--build", required=True, type=Path, help="the run's build/signoff folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNGs and captions.md")
    arguments = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
            raise PlotError(f"{arguments.commit!r} is no commit hash")
        found = gather(arguments.build)
        draw(found, arguments.out, arguments.commit)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: four plots and captions.md in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
