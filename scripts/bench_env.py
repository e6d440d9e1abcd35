"""What a post script takes from the signoff run around it: its folder, the corner's vddd, and how figures print."""

import os

import numpy as np

import rawfile


class BenchEnvError(Exception):
    pass


def raw_path(given, name):
    """The raw file given on the command line, or NAME in the run's folder."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchEnvError("no --raw given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def corner_vddd():
    """The corner's vddd, which sets the logic threshold, so a missing value must stop the run."""
    if "SIGNOFF_VDDD" not in os.environ:
        raise BenchEnvError("SIGNOFF_VDDD is not set, so the logic threshold is unknown")
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except ValueError:
        raise BenchEnvError(f"SIGNOFF_VDDD is {os.environ['SIGNOFF_VDDD']!r}, not a voltage") from None
    if not 0.5 < vddd < 5:
        raise BenchEnvError(f"SIGNOFF_VDDD = {vddd:g} V is no plausible supply")
    return vddd


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def read_vectors(data, names):
    """The named vectors of a raw file, each present and finite."""
    vectors, missing = {}, []
    for name in names:
        try:
            vectors[name] = rawfile.vector(data, name)
        except KeyError:
            missing.append(name)
    if missing:
        raise BenchEnvError(f"missing vectors: {', '.join(missing)}")
    bad = [name for name, values in vectors.items() if not np.all(np.isfinite(values))]
    if bad:
        raise BenchEnvError(f"NaN or infinite values in: {', '.join(bad)}")
    return vectors
