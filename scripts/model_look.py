#!/usr/bin/env python3
"""The model's ramp and Nyquist sine at one parameter file, shaped like the ramp and sine benches."""

import argparse
import pathlib
import sys

import encoder_bench
import model_run
import sine_post
import thermometer

PERIOD, FIRST = 8e-9, 16e-9
RAMP_SAMPLES = 128
SINE_SAMPLES, SINE_CYCLES = 64, 31
STEP = 5e-12

# -0.5 V to +0.5 V over 128 cycles, starting half a period before the first edge, as benches/ramp.sp
RAMP = {
    "period": PERIOD, "first": FIRST, "samples": RAMP_SAMPLES, "step": STEP, "input": "pwl", "vcm": 1.2,
    "pwl": [(0.0, -0.5), (FIRST - PERIOD / 2, -0.5), (FIRST + (RAMP_SAMPLES - 0.5) * PERIOD, 0.5)],
}

# as benches/sine.sp
SINE = {
    "period": PERIOD, "first": FIRST, "samples": SINE_SAMPLES, "step": STEP, "input": "sine",
    "amplitude": 0.49, "frequency": SINE_CYCLES / (SINE_SAMPLES * PERIOD), "phase_deg": 17.0, "vcm": 1.2,
}


def look(params, simulator, build):
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)

    ramp_codes, ramp_words, ramp_gray = model_run.run_model(params, RAMP, simulator, build, gray=True)
    sine_codes, _, sine_gray = model_run.run_model(params, SINE, simulator, build, gray=True)
    sndr, sfdr = sine_post.spectral_figures(sine_codes, SINE_CYCLES)

    figures = {
        "missing_codes": len(thermometer.missing_codes(ramp_codes)),
        "bubbles": len(thermometer.bubbles(ramp_words)),
        "nonmonotonic": len(thermometer.nonmonotonic(ramp_codes)),
        "encoder_errors": encoder_errors(ramp_words, ramp_gray),
        "sndr_db": sndr,
        "sfdr_db": sfdr,
    }
    return figures, ramp_codes, ramp_words, ramp_gray, sine_codes, sine_gray


def encoder_errors(thermometer_words, gray_words):
    """D words that differ from the Gray code of the majority-corrected count of ones of the same decision."""
    expected = [encoder_bench.gray(encoder_bench.majority_count(word)) for word in thermometer_words]
    return sum(1 for want, got in zip(expected, gray_words) if want != got)


def gray_text(words):
    return " ".join(f"{word:06b}" for word in words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ramp and sine figures of the real-number model.")
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--simulator", choices=model_run.SIMULATORS, default="icarus")
    parser.add_argument("--build", default="build/model", help="folder for the compiled testbench")
    arguments = parser.parse_args(argv)

    try:
        figures, ramp_codes, ramp_words, ramp_gray, sine_codes, sine_gray = look(arguments.params, arguments.simulator, arguments.build)
    except (model_run.ModelError, sine_post.PostError, ValueError) as error:
        print(f"model_look: {error}", file=sys.stderr)
        return 1

    print(f"model_look: {arguments.params}, {arguments.simulator}")
    print("model_look: ramp codes " + " ".join(map(str, ramp_codes)))
    print("model_look: ramp D " + gray_text(ramp_gray))
    print("model_look: sine codes " + " ".join(map(str, sine_codes)))
    print("model_look: sine D " + gray_text(sine_gray))
    missing = thermometer.missing_codes(ramp_codes)
    if missing:
        print(f"model_look: missing codes {' '.join(map(str, missing))}")
    for name, samples in (("bubbles", thermometer.bubbles(ramp_words)),
                          ("non-monotonic steps", thermometer.nonmonotonic(ramp_codes))):
        if len(samples):
            print(f"model_look: {name} at ramp samples {' '.join(map(str, samples))}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
