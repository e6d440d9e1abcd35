#!/usr/bin/env python3
"""Post script of the sine bench: SNDR and SFDR of the codes beside an ideal 6-bit quantiser."""

import argparse
import cmath
import math
import sys

import numpy as np

import bench_env
import rawfile
import thermometer

LSB = 1.0 / 64
# a delay past half a clock period is no chain delay, so the fit found the wrong phase
MAX_DELAY = 4e-9


class PostError(Exception):
    pass


def load(data):
    names = ["time", "ck", "vin"] + [f"th{bit}" for bit in range(1, thermometer.WIDTH + 1)]
    return bench_env.read_vectors(data, names)


def decision_instants(time, clock, threshold, samples, start):
    """Falling ck edges that read TH, and the rising edge before each, where the decision is made."""
    rising = thermometer.edges(time, clock, threshold, "rising")
    falling = thermometer.edges(time, clock, threshold, "falling")
    falls = falling[falling > start]
    if falls.size < samples:
        raise PostError(f"ck has {falls.size} falling edges after {start:g} s, {samples} are needed")
    falls = falls[:samples]
    index = np.searchsorted(rising, falls) - 1
    if index[0] < 0:
        raise PostError(f"no rising ck edge before the falling edge at {falls[0]:g} s; start later")
    return rising[index], falls


def ideal_codes(vin):
    """Comparator k trips at (k - 32) LSB, and the code counts the comparators that tripped."""
    return np.clip(np.floor(np.asarray(vin) / LSB) + 32, 0, thermometer.WIDTH).astype(int)


def bin_powers(record):
    """Power in each bin 0..N/2 of a real record, one-sided, so that the bins add up to the mean square."""
    record = np.asarray(record, dtype=float)
    count = record.size
    spectrum = np.abs(np.fft.rfft(record)) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def error_power(record, cycles):
    """Mean-square error of a coherent record about its sine, in the record's units squared."""
    powers = bin_powers(record)
    return np.delete(powers, [0, cycles]).sum()


def spectral_figures(record, cycles):
    """SNDR and SFDR in dB of a coherent record whose signal lies in bin `cycles`."""
    powers = bin_powers(record)
    if not 0 < cycles < powers.size - 1:
        raise PostError(f"signal bin {cycles} is not inside the first Nyquist zone of {len(record)} samples")
    signal = powers[cycles]
    others = np.delete(powers, [0, cycles])
    if signal <= 0 or signal <= others.max():
        raise PostError(f"bin {cycles} is not the largest, so the record holds no sine at the given cycles")
    noise = others.sum()
    if noise <= 0:
        raise PostError("the record has no error at all, so its SNDR is not finite")
    return 10 * math.log10(signal / noise), 10 * math.log10(signal / others.max())


def chain_response(frequency, f1, f2):
    """Gain and phase (rad) at `frequency` of the chain's two real poles, unity at DC."""
    if not (f1 > 0 and f2 > 0):
        raise PostError(f"the chain's poles must be positive frequencies, not {f1:g} and {f2:g} Hz")
    response = 1 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))
    return abs(response), cmath.phase(response)


def chain_reference(clock_edges, peak, frequency, phase_deg, f1, f2, t_s):
    """Ideal codes of the sine as the chain passes it, sampled t_s after each rising CLK edge.

    The input is peak sin(2 pi f t + phase), as ngspice's SIN source gives it with no delay. We let
    the chain scale it by |H(j w)| and shift it by arg H, as it does in the steady state, and
    quantise it at t_r + t_s, where path 32 decides. The reference then follows the chain's own
    gain and delay, not a fit to the codes, so the loss does not move with the sine's phase.
    """
    gain, phase = chain_response(frequency, f1, f2)
    instants = np.asarray(clock_edges, dtype=float) + t_s
    passed = gain * peak * np.sin(2 * math.pi * frequency * instants + math.radians(phase_deg) + phase)
    return ideal_codes(passed), gain, -phase / (2 * math.pi * frequency)


def clock_edges_before(ck_edges, clk_edges, period):
    """The rising CLK edge that leads each rising CK edge, by less than half a period."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    index = np.searchsorted(clk_edges, ck_edges, side="right") - 1
    if np.any(index < 0):
        raise PostError("a rising ck edge comes before every rising clk edge")
    lead = np.asarray(ck_edges) - clk_edges[index]
    if np.any(lead >= period / 2):
        raise PostError(f"a rising ck edge lags its clk edge by {lead.max() * 1e9:.3g} ns, more than half a period")
    return clk_edges[index]


def sine_phase(record, cycles):
    """Phase (rad) of the sine at bin `cycles`, as a cosine: record ~ A cos(theta n + phase) + c."""
    count = len(record)
    theta = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(theta), np.sin(theta), np.ones(count)])
    (a, b, _), *_ = np.linalg.lstsq(basis, np.asarray(record, dtype=float), rcond=None)
    return math.atan2(-b, a)


def measure(data, samples, cycles, start=0.0, vddd=1.8, chain=None):
    """Figures of the run's codes. With chain (peak, frequency, phase_deg, f1, f2, t_s), the ideal
    quantiser follows the chain, as chain_reference says; without, it follows a fit to the codes."""
    if samples < 8:
        raise PostError("samples must be at least 8")
    if math.gcd(samples, cycles) != 1:
        raise PostError(f"{cycles} cycles in {samples} samples is not coherent with distinct phases")
    vectors = load(data)
    time = vectors["time"]
    threshold = vddd / 2

    decisions, reads = decision_instants(time, vectors["ck"], threshold, samples, start)
    period = np.diff(decisions)
    if np.ptp(period) > 0.01 * period.mean():
        raise PostError("the decision instants are not evenly spaced")
    frequency = cycles / (samples * period.mean())

    waves = [vectors[f"th{bit}"] for bit in range(1, thermometer.WIDTH + 1)]
    bits = np.column_stack([thermometer.digitise(time, wave, reads, threshold) for wave in waves])
    codes = thermometer.codes(bits)
    sndr, sfdr = spectral_figures(codes, cycles)

    if chain is not None:
        if abs(chain["frequency"] - frequency) > 1e-3 * frequency:
            raise PostError(f"the sine is at {chain['frequency'] / 1e6:.6g} MHz, but {cycles} cycles in "
                            f"{samples} samples of this clock are {frequency / 1e6:.6g} MHz")
        clk = bench_env.read_vectors(data, ["clk"])["clk"]
        clk_edges = clock_edges_before(decisions, thermometer.edges(time, clk, threshold, "rising"), period.mean())
        ideal, gain, chain_delay = chain_reference(clk_edges, chain["peak"], chain["frequency"], chain["phase_deg"],
                                                   chain["f1"], chain["f2"], chain["t_s"])
        delay = np.mean(decisions - (clk_edges + chain["t_s"] - chain_delay))
        return _figures(codes, ideal, bits, sndr, sfdr, delay, cycles) | {"chain_gain": gain}, codes, ideal

    # The chain's delay shifts the converter's effective sampling instants, and the ideal
    # quantiser samples the input at the same instants, so that a constant delay is no loss.
    # On 64 samples the ideal SNDR swings by 4 dB with a few ps of phase, so a sine fit alone
    # places the ideal too loosely. The fit gives a first guess, and the delay within 250 ps of
    # it whose ideal codes come closest to the converter's is taken.
    vin_at_decisions = np.interp(decisions, time, vectors["vin"])
    shift = sine_phase(codes, cycles) - sine_phase(vin_at_decisions, cycles)
    shift = (shift + math.pi) % (2 * math.pi) - math.pi
    guess = -shift / (2 * math.pi * frequency)
    if not -MAX_DELAY < guess < MAX_DELAY:
        raise PostError(f"the codes lag the input by {guess * 1e9:.3g} ns, more than half a period")
    trials = guess + np.arange(-250, 251) * 1e-12
    if (decisions[0] - trials.max() < time[0]) or (decisions[-1] - trials.min() > time[-1]):
        raise PostError("an effective sampling instant lies outside the simulated time")
    errors = np.array([np.sum((codes - ideal_codes(np.interp(decisions - trial, time, vectors["vin"]))) ** 2)
                       for trial in trials])
    best = np.flatnonzero(errors == errors.min())
    delay = trials[best[np.argmin(np.abs(trials[best] - guess))]]
    ideal = ideal_codes(np.interp(decisions - delay, time, vectors["vin"]))
    return _figures(codes, ideal, bits, sndr, sfdr, delay, cycles), codes, ideal


def _figures(codes, ideal, bits, sndr, sfdr, delay, cycles):
    ideal_sndr, _ = spectral_figures(ideal, cycles)
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "ideal_sndr_db": ideal_sndr,
        "loss_db": ideal_sndr - sndr,
        "excess_lsb2": error_power(codes, cycles) - error_power(ideal, cycles),
        "delay_ns": delay * 1e9,
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "codes_off": int(np.count_nonzero(codes != ideal)),
        "bubbles": len(thermometer.bubbles(bits)),
    }



def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sine bench from its raw file.")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/sine.raw)")
    parser.add_argument("--samples", type=int, required=True, help="falling ck edges to read")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the samples")
    parser.add_argument("--start", type=float, default=0.0, help="ignore falling edges up to this time (s)")
    arguments = parser.parse_args(argv)

    try:
        path = bench_env.raw_path(arguments.raw, "sine.raw")
        vddd = bench_env.corner_vddd()

        data = rawfile.read(path)
        figures, codes, ideal = measure(data, arguments.samples, arguments.cycles, arguments.start, vddd)
    except (PostError, bench_env.BenchEnvError, rawfile.RawFileError, ValueError) as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1

    print("sine_post: codes " + " ".join(map(str, codes)), file=sys.stderr)
    print("sine_post: ideal " + " ".join(map(str, ideal)), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {bench_env.format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
