#!/usr/bin/env python3
"""Generator of datasheet_run/, a short signoff output folder of ideal waveforms for tests/test_datasheet_plots.py.

Run from anywhere: python3 tests/cases/datasheet_make_case.py. It rewrites datasheet_run/ beside itself,
less the raw files, which are not committed: the tests write them into their own copy with write_raws().
The runs are shorter than the benches' own (4 ramp samples, an 8-sample transistor sine, a 64-sample
model sine), and each command.log.cmd says so, since the plots take the sample counts from there.
"""

import json
import math
import pathlib
import shutil
import statistics
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sine_post  # noqa: E402
import thermometer  # noqa: E402

OUT = HERE / "datasheet_run"
CORNERS = {"tt": 1.8, "ss_hot": 1.7, "ss_cold": 1.7, "ff_hot": 1.9}
OFFSET_SIGMA_MV = {"tt": 2.0, "ss_hot": 2.4, "ss_cold": 2.9, "ff_hot": 2.2}
OFFSET_SAMPLES = 30

PERIOD = 8e-9
FIRST = 16e-9
CK_DELAY = 0.2e-9
EDGE = 0.1e-9
TH_DELAY = 0.6e-9
T_S = 0.28e-9
LSB = 1 / 64

RAMP_SAMPLES = 4
RAMP_CYCLES = 5
SINE_SAMPLES, SINE_CYCLES = 8, 3
SNDR_SAMPLES, SNDR_CYCLES, SNDR_PEAK = 64, 31, 0.49


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def command(folder, words):
    write(folder / "command.log.cmd", f"cd /project && bash -e -o pipefail -c 'python3 scripts/command_bench.py {words}'\n")


def header(folder, corner):
    vdd = CORNERS[corner]
    write(folder / "header.spice", f"* {corner}\n.param MC_MM_SWITCH=0\n.param vdd={vdd:g}\n.param vddd={vdd:g}\n.option seed=1 klu\n")


def raw(path, title, vectors):
    names = list(vectors)
    lines = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'notype'}" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def clocked_waves(cycles, words, vddd):
    """time, clk, ck and TH waves: a rising clk edge at FIRST + k PERIOD, ck 0.2 ns later, TH 0.6 ns after ck."""
    grid = [0.0]
    for cycle in range(cycles):
        rise = FIRST + cycle * PERIOD
        for edge in (rise, rise + CK_DELAY, rise + CK_DELAY + TH_DELAY, rise + PERIOD / 2, rise + PERIOD / 2 + CK_DELAY):
            grid += [edge - EDGE / 2, edge + EDGE / 2]
    time = np.array(grid + [FIRST + cycles * PERIOD - PERIOD / 4])

    def clock(delay):
        level = np.zeros_like(time)
        for cycle in range(cycles):
            rise = FIRST + cycle * PERIOD + delay
            level = np.maximum(level, np.interp(time, [rise - EDGE / 2, rise + EDGE / 2, rise + PERIOD / 2 - EDGE / 2,
                                                       rise + PERIOD / 2 + EDGE / 2], [0, 1, 1, 0], left=0, right=0))
        return level * vddd

    waves = {"time": time, "ck": clock(CK_DELAY), "clk": clock(0.0)}
    for bit in range(1, thermometer.WIDTH + 1):
        points, level = [(0.0, 0.0)], 0
        for cycle, bits in enumerate(words):
            change = FIRST + cycle * PERIOD + CK_DELAY + TH_DELAY
            if bits[bit - 1] != level:
                points += [(change - EDGE / 2, level * vddd), (change + EDGE / 2, bits[bit - 1] * vddd)]
                level = bits[bit - 1]
        points.append((time[-1], level * vddd))
        waves[f"th{bit}"] = np.interp(time, *zip(*points))
    return waves


def word(code):
    return [1] * code + [0] * (thermometer.WIDTH - code)


# runs

def ramp_run(folder, corner, skew):
    command(folder, f"ramp --samples {RAMP_SAMPLES} --start 15e-9")
    header(folder, corner)
    stop = FIRST + RAMP_SAMPLES * PERIOD
    write(folder / "ramp.sp", "\n".join([
        "* nesaf ramp: datasheet test case",
        ".param period=8n first=16n vcm=1.2",
        f"vinp inp_s 0 pwl(0 0.95 16n 0.95 {stop * 1e9:g}n 1.45)",
        f"vinn inn_s 0 pwl(0 1.45 16n 1.45 {stop * 1e9:g}n 0.95)",
        "vclk clk_s 0 pulse(0 {vddd} {first-50p} 100p 100p {period/2-100p} {period})",
        ".end", ""]))

    paths = np.arange(1, thermometer.WIDTH + 1)
    t_dc = (paths - 32) * LSB + skew * 1e-3 * np.sin(paths)
    lines = [f"# case model parameters at {corner}", f"t_s {T_S!r}"]
    lines += [f"t_dc_{path} {float(value)!r}" for path, value in zip(paths, t_dc)]
    lines += [f"gain_{path} 24.8" for path in paths] + [f"off_c_{path} -0.0015" for path in paths]
    write(folder / "model.params", "\n".join(lines) + "\n")
    return len(thermometer.missing_codes(ramp_codes()[:RAMP_SAMPLES]))


def ramp_codes():
    """The ideal code of the ramp t_s after each rising CLK edge."""
    stop = FIRST + RAMP_SAMPLES * PERIOD
    return sine_post.ideal_codes(-0.5 + (np.arange(RAMP_CYCLES) * PERIOD + T_S) / (stop - FIRST))


def chain_table(path, number, corner):
    f1 = {"tt": 465e6, "ss_hot": 330e6}[corner]
    frequency = np.logspace(6, 10, 21)
    second = 24.8 / (1 + 1j * frequency / f1) ** 2 / 2
    first = 3.33 / (1 + 1j * frequency / (3 * f1)) / 2
    names = [f"v(Q{number}P)", f"v(Q{number}N)", f"v(O{number}P)", f"v(O{number}N)"]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, value in enumerate(frequency):
        columns = [value]
        for part in (second[index], -second[index], first[index], -first[index]):
            columns += [part.real, part.imag]
        lines.append(" " + " ".join(f"{column: .10e}" for column in columns))
    write(path, "\n".join(lines) + "\n")


def sndr_run(folder):
    command(folder, f"sndr --samples {SNDR_SAMPLES} --cycles {SNDR_CYCLES} --peak {SNDR_PEAK}")
    instants = np.arange(SNDR_SAMPLES)
    rng = np.random.default_rng(5)
    values = SNDR_PEAK * np.sin(2 * math.pi * SNDR_CYCLES * instants / SNDR_SAMPLES + 0.3) + rng.normal(0, 0.3 * LSB, SNDR_SAMPLES)
    codes = sine_post.ideal_codes(values)
    lines = [f"{index} {FIRST + index * PERIOD:.10e} {code} {''.join(map(str, word(code)))}" for index, code in enumerate(codes)]
    write(folder / "sndr.codes", "\n".join(lines) + "\n")
    return sine_post.spectral_figures(codes, SNDR_CYCLES)[0]


def sine_run(folder):
    command(folder, f"sine --samples {SINE_SAMPLES} --cycles {SINE_CYCLES} --start 15e-9")
    header(folder, "tt")
    write(folder / "sine.sp", "\n".join([
        "* nesaf sine: datasheet test case",
        ".param period=8n first=16n",
        "vclk clk_s 0 pulse(0 {vddd} {first-50p} 100p 100p {period/2-100p} {period})",
        ".end", ""]))
    return sine_post.spectral_figures(sine_codes()[:SINE_SAMPLES], SINE_CYCLES)[0]


def sine_codes():
    instants = np.arange(SINE_SAMPLES + 2)
    return sine_post.ideal_codes(0.49 * np.sin(2 * math.pi * SINE_CYCLES * instants / SINE_SAMPLES + 0.4))


def write_raws(root):
    """The runs' raw files, into a copy of datasheet_run/ at root."""
    for corner, vddd in CORNERS.items():
        waves = clocked_waves(RAMP_CYCLES, [word(code) for code in ramp_codes()], vddd)
        raw(root / "nesaf" / "spec" / "ramp" / corner / "ramp.raw", "* nesaf ramp: datasheet test case", waves)
    waves = clocked_waves(SINE_SAMPLES + 2, [word(code) for code in sine_codes()], CORNERS["tt"])
    del waves["clk"]
    raw(root / "nesaf_sine" / "spec" / "sine" / "tt" / "sine.raw", "* nesaf sine: datasheet test case", waves)


def report(folder, name, verdict, items, values):
    write(folder / ".signoff", "")
    checks = {}
    if items:
        checks["spec"] = {"status": verdict.lower(), "seconds": 1.0, "figures": {}, "notes": [],
                          "items": [{"name": item, "status": "pass", "text": "case"} for item in items]}
        lines = ["row,where,value,unit,netlist"] + [f"{row},\"{where}\",{value!r},,configured" for row, where, value in values]
        write(folder / "spec" / "values.csv", "\n".join(lines) + "\n")
    else:
        checks["drc"] = {"status": "pass", "seconds": 1.0, "figures": {}, "notes": [], "items": []}
    write(folder / "report.json", json.dumps({"version": 1, "name": name, "top": None, "verdict": verdict, "release": False,
                                              "not_run": [], "figures": {}, "checks": checks, "inputs": {}}, indent=1) + "\n")


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    main_folder, values = OUT / "nesaf", []
    for skew, corner in enumerate(CORNERS):
        folder = main_folder / "spec" / "ramp" / corner
        values.append(("ramp_missing_codes", corner, ramp_run(folder, corner, skew)))
        if corner in ("tt", "ss_hot"):
            for number in (1, 32, 63):
                chain_table(folder / "blocks" / f"chain_ac_{number}.txt", number, corner)

    rng = np.random.default_rng(1)
    for corner, sigma in OFFSET_SIGMA_MV.items():
        printed = []
        for sample in range(1, OFFSET_SAMPLES + 1):
            text = f"{rng.normal(0.2, sigma):.6g}"
            printed.append(float(text))
            write(main_folder / "spec" / "offset" / f"{corner}_sample_{sample}" / "post.log", f"offset_mv = {text}\nbracket_mv = 0.09375\n")
        values.append(("offset_sigma", f"{corner}, sigma of {OFFSET_SAMPLES} samples", statistics.stdev(printed)))

    values.append(("sndr", "ss_hot sample 1", sndr_run(main_folder / "spec" / "sndr" / "ss_hot_sample_1")))
    report(main_folder, "nesaf", "OPEN", ["ramp_missing_codes", "offset_sigma", "sndr"], values)

    sine_folder = OUT / "nesaf_sine"
    sndr = sine_run(sine_folder / "spec" / "sine" / "tt")
    report(sine_folder, "nesaf_sine", "OPEN", ["sine_loss"], [("sine_loss", "tt", 2.5), ("sine_sndr", "tt", sndr)])
    for name in ("pre1_array", "pre1_rails"):
        report(OUT / name, name, "PASS", [], [])


if __name__ == "__main__":
    main()
