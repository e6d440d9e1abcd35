#!/usr/bin/env python3
"""Post script of the ramp bench: codes, TH timing and power from ramp.raw."""

import argparse
import sys

import numpy as np

import bench_env
import rawfile
import thermometer

SOURCES = ("vdd1", "vdd2", "vddd", "vrt", "vrb", "ibias")
BLOCK_SOURCES = {
    "p_pre1_mw": ("vdd1",),
    "p_pre2_mw": ("vdd2",),
    "p_comp_mw": ("vddd",),
    "p_ladder_mw": ("vrt", "vrb"),
}


class PostError(Exception):
    pass


def load(data):
    names = ["time", "ck"] + [f"th{bit}" for bit in range(1, thermometer.WIDTH + 1)]
    names += [f"{kind}_{source}" for source in SOURCES for kind in ("v", "i")]
    return bench_env.read_vectors(data, names)


def sampled_cycles(time, clock, threshold, samples, start):
    rising = thermometer.edges(time, clock, threshold, "rising")
    falling = thermometer.edges(time, clock, threshold, "falling")
    if rising.size == 0 or falling.size == 0:
        raise PostError("ck has no rising or no falling edge")

    falls = falling[falling > start]
    if falls.size < samples:
        raise PostError(f"ck has {falls.size} falling edges after {start:g} s, {samples} are needed")
    falls = falls[:samples]

    # Each sampled cycle runs from the decision edge before its falling edge to the next rising edge.
    index = np.searchsorted(rising, falls) - 1
    if index[0] < 0:
        raise PostError(f"no rising ck edge before the falling edge at {falls[0]:g} s; start later")
    if index[-1] + 1 >= rising.size:
        raise PostError(f"the run ends before the rising ck edge after the last sample at {falls[-1]:g} s")
    return rising[index], falls, rising[index + 1]


def th_changes(time, bits_waves, threshold, cycle_starts, cycle_ends):
    """Delay of every TH change from the start of the cycle that it falls in."""
    delays = [np.empty(0)]
    for wave in bits_waves:
        crossings = np.concatenate([thermometer.edges(time, wave, threshold, "rising"),
                                    thermometer.edges(time, wave, threshold, "falling")])
        cycle = np.searchsorted(cycle_starts, crossings, side="right") - 1
        inside = cycle >= 0
        inside[inside] &= crossings[inside] < cycle_ends[cycle[inside]]
        delays.append(crossings[inside] - cycle_starts[cycle[inside]])
    return np.concatenate(delays)


def th_timing(time, bits_waves, threshold, cycle_starts, cycle_ends):
    delays = th_changes(time, bits_waves, threshold, cycle_starts, cycle_ends)
    if delays.size == 0:
        return None, None
    return delays.max(), delays.min()


def mean_power(time, voltage, current, begin, end):
    """Mean of -v*i over [begin, end], the power that the source delivers."""
    inner = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inner], [end]])
    power = -np.interp(points, time, voltage) * np.interp(points, time, current)
    return np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points)) / (end - begin)


def measure(data, samples, start=0.0, vddd=1.8):
    if samples < 1:
        raise PostError("samples must be at least 1")
    vectors = load(data)
    time = vectors["time"]
    threshold = vddd / 2

    cycle_starts, instants, cycle_ends = sampled_cycles(time, vectors["ck"], threshold, samples, start)
    # the cycles must tile one stretch, or the power window would not be whole periods
    if np.any(cycle_starts[1:] != cycle_ends[:-1]):
        raise PostError("the sampled cycles are not consecutive clock periods")

    waves = [vectors[f"th{bit}"] for bit in range(1, thermometer.WIDTH + 1)]
    bits = np.column_stack([thermometer.digitise(time, wave, instants, threshold) for wave in waves])
    codes = thermometer.codes(bits)
    late, early = th_timing(time, waves, threshold, cycle_starts, cycle_ends)

    begin, end = cycle_starts[0], cycle_ends[-1]
    power = {source: mean_power(time, vectors[f"v_{source}"], vectors[f"i_{source}"], begin, end)
             for source in SOURCES}

    figures = {
        "missing_codes": len(thermometer.missing_codes(codes)),
        "bubbles": len(thermometer.bubbles(bits)),
        "nonmonotonic": len(thermometer.nonmonotonic(codes)),
        "codes_seen": len(set(codes.tolist())),
    }
    if late is not None:
        figures["th_late_ns"] = late * 1e9
        figures["th_early_ns"] = early * 1e9
    figures["power_mw"] = sum(power.values()) * 1e3
    for name, sources in BLOCK_SOURCES.items():
        figures[name] = sum(power[source] for source in sources) * 1e3
    return figures, codes



def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the ramp bench from its raw file.")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/ramp.raw)")
    parser.add_argument("--samples", type=int, required=True, help="falling ck edges to read")
    parser.add_argument("--start", type=float, default=0.0, help="ignore falling edges up to this time (s)")
    arguments = parser.parse_args(argv)

    try:
        path = bench_env.raw_path(arguments.raw, "ramp.raw")
        vddd = bench_env.corner_vddd()

        data = rawfile.read(path)
        figures, codes = measure(data, arguments.samples, arguments.start, vddd)
    except (PostError, bench_env.BenchEnvError, rawfile.RawFileError, ValueError) as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        return 1

    if "th_late_ns" not in figures:
        print("ramp_post: no TH output changed in the sampled cycles, so th_late_ns and th_early_ns "
              "are not printed", file=sys.stderr)
    missing = thermometer.missing_codes(codes)
    if missing:
        print(f"ramp_post: missing codes {' '.join(map(str, missing))}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {bench_env.format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
