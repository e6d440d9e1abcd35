#!/usr/bin/env python3
"""Post script of the offset bench: the threshold found by the deck's search."""

import argparse
import math
import os
import re
import sys

STEP_LINE = re.compile(r"^bisect\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# the deck's grid: 64 cells over +-3 mV
CELL = 6e-3 / 64


class PostError(Exception):
    pass


def parse(lines):
    """Return [(step, vin, decision)] from the log's bisect lines, in order."""
    steps = []
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not re.match(r"^bisect\b", line):
            continue
        match = STEP_LINE.match(line)
        try:
            if match is None:
                raise ValueError
            step, vin, decision = (float(field) for field in match.groups())
        except ValueError:
            raise PostError(f"log line {number} is not 'bisect STEP VIN DECISION': {line!r}") from None
        # ngspice echoes vectors in exponent form (1.000000e+00), so accept any spelling of 0, 1 and whole steps
        if not math.isfinite(step) or step != int(step) or decision not in (0.0, 1.0) or not math.isfinite(vin):
            raise PostError(f"log line {number} has a bad step, input or decision: {line!r}")
        steps.append((int(step), vin, int(decision)))
    return steps


def bracket(steps, cell=CELL):
    """Check the decisions and return the tightest bracket (low, high): 0 decided at low, 1 at high."""
    if not steps:
        raise PostError("no search steps in the log")
    numbers = [step for step, _, _ in steps]
    if numbers != list(range(len(numbers))):
        raise PostError(f"the steps are not numbered 0, 1, 2 and so on: {numbers}")

    inputs = [vin for _, vin, _ in steps]
    # ngspice echoes six significant digits
    for index, vin in enumerate(inputs):
        if any(abs(vin - other) < 1e-3 * cell for other in inputs[:index]):
            raise PostError(f"step {numbers[index]} tests {vin:g} V again")

    zeros = [vin for _, vin, decision in steps if decision == 0]
    ones = [vin for _, vin, decision in steps if decision == 1]
    if not zeros or not ones:
        seen = "1" if ones else "0"
        raise PostError(f"every step decides {seen}, so the search brackets no threshold")
    low, high = max(zeros), min(ones)
    if not low < high:
        raise PostError(f"decision 1 at {high:g} V is not above decision 0 at {low:g} V")
    if high - low > cell * (1 + 1e-3):
        raise PostError(f"the search ends on a {(high - low) * 1e3:g} mV bracket, wider than {cell * 1e3:g} mV")
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset from the offset bench's search.")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--nominal", type=float, default=0.0, help="nominal threshold (V)")
    parser.add_argument("--cell", type=float, default=CELL, help="widest final bracket allowed (V)")
    arguments = parser.parse_args(argv)

    try:
        path = arguments.log
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PostError("no --log given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "run.log")
        try:
            with open(path, encoding="utf-8", errors="replace") as stream:
                lines = stream.read().splitlines()
        except OSError as error:
            raise PostError(f"{path}: cannot read ({error.strerror})") from None
        low, high = bracket(parse(lines), arguments.cell)
    except PostError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {(0.5 * (low + high) - arguments.nominal) * 1e3:.6g}")
    print(f"bracket_mv = {(high - low) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
