#!/usr/bin/env python3
"""Generator of ramp_small.sp, a deck of ideal sources shaped like the ramp bench; also runs ngspice on it.

Run from anywhere: python3 tests/cases/make_ramp_small.py. It rewrites ramp_small.sp and ramp_small.raw
beside itself.
"""

import pathlib
import subprocess

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 8.0     # ns
RISE = 1.0       # first rising edge of ck starts here (ns)
EDGE = 0.1       # ns
CYCLES = 6
STOP = 41.5      # ns, just after the sixth rising edge

# The code decided at each rising edge, and the word before the first one. Cycle 1 holds a bubble
# (TH3 low under TH4 to TH6), cycles 2 and 4 fall below the cycle before.
INITIAL = [1] * 63
WORDS = [
    [1] * 2 + [0] * 61,
    [1, 1, 0, 1, 1, 1] + [0] * 57,
    [1] * 4 + [0] * 59,
    [1] * 63,
    [0] * 63,
    [0] * 63,
]

# TH delay after the rising edge, 0.6 ns unless listed as (cycle, bit): delay
DEFAULT_DELAY = 0.6
DELAYS = {(3, 63): 1.4, (4, 1): 0.3}


def th_source(bit):
    level = INITIAL[bit - 1]
    points = [(0.0, level * VDD)]
    for cycle, word in enumerate(WORDS):
        value = word[bit - 1]
        if value == level:
            continue
        start = RISE + cycle * PERIOD + DELAYS.get((cycle, bit), DEFAULT_DELAY)
        points += [(start, level * VDD), (start + EDGE, value * VDD)]
        level = value
    pwl = " ".join(f"{time:g}n {volts:g}" for time, volts in points)
    return f"vth{bit} th{bit} 0 pwl({pwl})"


def deck():
    width = PERIOD / 2 - EDGE
    pulse = f"pulse(0 {VDD:g} {RISE:g}n {EDGE:g}n {EDGE:g}n {width:g}n {PERIOD:g}n)"
    lines = [
        "Ideal sources shaped like the ramp bench, for the ramp post script's tests",
        "* Written by make_ramp_small.py, which also runs it; do not edit by hand.",
        f"vck ck 0 {pulse}",
        *[th_source(bit) for bit in range(1, 64)],
        "* supplies and their loads",
        "vdd1 nvdd1 0 dc 1.8",
        "rvdd1 nvdd1 0 1k",
        "vdd2 nvdd2 0 dc 1.8",
        "rvdd2 nvdd2 0 2k",
        "vddd nvddd 0 dc 1.8",
        "rvddd nvddd 0 10k",
        f"iclock nvddd 0 pulse(0 1m {RISE:g}n {EDGE:g}n {EDGE:g}n {width:g}n {PERIOD:g}n)",
        "vrt nvrt 0 dc 1.47344",
        "vrb nvrb 0 dc 0.92656",
        "rladder nvrt nvrb 7k",
        "vibias nibias 0 dc 0.8",
        "ribias nibias 0 8k",
        ".control",
        "set num_threads=1",
        f"tran 1n {STOP:g}n 0 4n",
    ]
    vectors = ["time", "ck"] + [f"th{bit}" for bit in range(1, 64)]
    for source in ("vdd1", "vdd2", "vddd", "vrt", "vrb", "ibias"):
        name = "vibias" if source == "ibias" else source
        lines.append(f"let v_{source} = v(n{source})")
        lines.append(f"let i_{source} = i({name})")
        vectors += [f"v_{source}", f"i_{source}"]
    lines.append("write ramp_small.raw " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    (HERE / "ramp_small.sp").write_text(deck())
    subprocess.run(["ngspice", "-b", "ramp_small.sp"], cwd=HERE, check=True, stdout=subprocess.DEVNULL)


if __name__ == "__main__":
    main()
