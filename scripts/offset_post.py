#!/usr/bin/env python3
"""Post script of the offset bench: the threshold found by the deck's bisection."""

import argparse
import math
import os
import re
import sys

STEP_LINE = re.compile(r"^bisect\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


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


def bisect(steps):
    """Check the steps and return the final bracket (low, high): 0 decided at low, 1 at high."""
    if len(steps) < 3:
        raise PostError(f"{len(steps)} bisection steps in the log, at least 3 are needed")
    numbers = [step for step, _, _ in steps]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise PostError(f"the steps are not numbered consecutively: {numbers}")

    # the first two steps are the bracket's ends
    (_, first, first_decision), (_, second, second_decision) = steps[:2]
    if first_decision == second_decision:
        raise PostError(f"the first two steps both decide {first_decision}, so they bracket no threshold")
    low, high = (first, second) if first_decision == 0 else (second, first)
    if not low < high:
        raise PostError(f"decision 1 at {high:g} V is not above decision 0 at {low:g} V")

    for step, vin, decision in steps[2:]:
        middle = 0.5 * (low + high)
        # ngspice echoes six significant digits
        if abs(vin - middle) > 0.01 * (high - low) + 1e-5 * abs(middle):
            raise PostError(f"step {step} tests {vin:g} V, not the bracket's midpoint {middle:g} V")
        if decision == 1:
            high = vin
        else:
            low = vin
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset from the offset bench's bisection.")
    parser.add_argument("--log", help="run log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--nominal", type=float, default=0.0, help="nominal threshold (V)")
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
        low, high = bisect(parse(lines))
    except PostError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {(0.5 * (low + high) - arguments.nominal) * 1e3:.6g}")
    print(f"bracket_mv = {(high - low) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
