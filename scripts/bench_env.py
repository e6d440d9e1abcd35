"""What a post script takes from the signoff run around it: its folder, the corner's vddd, and how figures print."""

import os

import numpy as np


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
