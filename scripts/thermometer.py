"""Thermometer-word checks and waveform digitising for the converter's TH outputs."""

import numpy as np

WIDTH = 63


def _words(bits):
    words = np.asarray(bits)
    if words.ndim != 2 or words.shape[1] != WIDTH:
        raise ValueError(f"thermometer words must be samples x {WIDTH}, got shape {words.shape}")
    if not np.all((words == 0) | (words == 1)):
        raise ValueError("thermometer bits must be 0 or 1")
    return words.astype(np.int8)


def codes(bits):
    """Number of ones in each word (TH1 first)."""
    return _words(bits).sum(axis=1).astype(int)


def clean(bits):
    """True where a word is ones from TH1 upward and zeros above, with no hole."""
    words = _words(bits)
    ideal = np.arange(WIDTH)[np.newaxis, :] < words.sum(axis=1)[:, np.newaxis]
    return np.all(words == ideal, axis=1)


def bubbles(bits):
    """Indices of the words that are not a clean thermometer."""
    return np.flatnonzero(~clean(bits))


def missing_codes(sample_codes):
    """Codes of 0..63 that never appear."""
    seen = set(int(code) for code in np.asarray(sample_codes).ravel())
    return [code for code in range(WIDTH + 1) if code not in seen]


def nonmonotonic(sample_codes):
    """Indices of the samples whose code is below the sample before."""
    sample_codes = np.asarray(sample_codes)
    return np.flatnonzero(np.diff(sample_codes) < 0) + 1


def digitise(time, wave, instants, threshold):
    """Logic level of wave at each instant: 1 above threshold, else 0, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the simulated time")
    return (np.interp(instants, time, wave) > threshold).astype(np.int8)


def edges(time, wave, threshold, direction):
    """Times where wave crosses threshold, rising or falling, by linear interpolation."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > threshold
    if direction == "rising":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = wave[starts], wave[starts + 1]
    fraction = (threshold - before) / (after - before)
    return time[starts] + fraction * (time[starts + 1] - time[starts])
