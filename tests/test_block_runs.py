import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import block_runs  # noqa: E402
from block_runs import BlockRunError  # noqa: E402

# the AC grid of the chain deck: 20 points a decade from 1 MHz to 10 GHz
FREQUENCY = np.logspace(6, 10, 81)


# tables

def test_dc_table_reads_real_vectors():
    sweep, vectors = block_runs.read_table(CASES / "block_runs_dc.txt")
    assert sweep[0] == pytest.approx(-0.01) and sweep.size == 5
    assert set(vectors) == {"q1p", "q1n", "q2p", "q2n"}
    assert not np.iscomplexobj(vectors["q1p"])
    assert vectors["q2n"][-1] == pytest.approx(1.24)


def test_ac_table_pairs_columns_into_complex_vectors():
    frequency, vectors = block_runs.read_table(CASES / "block_runs_ac.txt")
    assert frequency[0] == pytest.approx(1e6)
    plus = block_runs.table_vector(vectors, "Q32P", "block_runs_ac.txt")
    assert plus[0] == pytest.approx(12.4078735 - 0.0488588543j)
    assert block_runs.table_vector(vectors, "Q32N", "block_runs_ac.txt")[0].real == pytest.approx(-12.4033165)


@pytest.mark.parametrize("name", ["block_runs_ragged.txt", "block_runs_garbled.txt", "block_runs_absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(BlockRunError):
        block_runs.read_table(CASES / name)


def test_missing_vector_fails():
    _, vectors = block_runs.read_table(CASES / "block_runs_dc.txt")
    with pytest.raises(BlockRunError, match="Q3P"):
        block_runs.table_vector(vectors, "Q3P", "block_runs_dc.txt")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BlockRunError):
        block_runs.load_raw(tmp_path / "chain_sine.raw", ["time"])


# static thresholds

def test_thresholds_and_gains_of_a_known_sweep():
    sweep = np.arange(-0.55, 0.5501, 0.004)
    # linear near each crossing, so interpolation is exact; path 2 has twice path 1's gain
    outputs = {1: 20 * (sweep - 0.1013), 2: np.clip(40 * (sweep + 0.2471), -1.5, 1.5)}
    thresholds, gains = block_runs.static_thresholds(sweep, outputs)
    assert thresholds[1] == pytest.approx(0.1013, abs=1e-12)
    assert thresholds[2] == pytest.approx(-0.2471, abs=1e-12)
    assert gains[1] == pytest.approx(20)
    assert gains[2] == pytest.approx(40)


def test_crossings_of_a_curved_sweep():
    sweep = np.arange(-0.55, 0.5501, 0.004)
    thresholds, gains = block_runs.static_thresholds(sweep, {1: 1.2 * np.tanh(20 * (sweep - 0.0105))})
    assert thresholds[1] == pytest.approx(0.0105, abs=2e-6)
    assert gains[1] == pytest.approx(24, rel=0.01)


@pytest.mark.parametrize("output, message", [
    (lambda x: 20 * x + 30, "0 times"),
    (lambda x: np.sin(20 * x), "times"),
    (lambda x: -20 * x, "inverted"),
])
def test_a_path_without_one_rising_crossing_fails(output, message):
    sweep = np.arange(-0.55, 0.5501, 0.004)
    with pytest.raises(BlockRunError, match=message):
        block_runs.static_thresholds(sweep, {5: output(sweep)})


# poles and delays

@pytest.mark.parametrize("first, second", [(3e8, 9e8), (9e8, 3e8), (4.6e8, 4.6e8)])
def test_pole_fit_recovers_two_known_poles_in_order(first, second):
    response = block_runs.two_pole_response(FREQUENCY, first, second)
    f1, f2, residual = block_runs.fit_two_poles(FREQUENCY, response)
    assert f1 == pytest.approx(min(first, second), rel=1e-4)
    assert f2 == pytest.approx(max(first, second), rel=1e-4)
    assert residual < 1e-6


def test_pole_fit_tells_a_factor_of_two():
    f1, f2, _ = block_runs.fit_two_poles(FREQUENCY, block_runs.two_pole_response(FREQUENCY, 1.5e8, 9e8))
    assert f1 == pytest.approx(1.5e8, rel=1e-4) and f2 == pytest.approx(9e8, rel=1e-4)


def test_pole_fit_reports_a_third_pole_as_residual():
    response = block_runs.two_pole_response(FREQUENCY, 4e8, 6e8) / (1 + 1j * FREQUENCY / 1.5e9)
    _, _, residual = block_runs.fit_two_poles(FREQUENCY, response)
    assert 1e-3 < residual < 0.1


def test_pole_fit_of_a_flat_response_fails():
    with pytest.raises(BlockRunError):
        block_runs.fit_two_poles(FREQUENCY, np.ones(FREQUENCY.size, complex))


def test_delay_sign_and_size():
    reference = block_runs.two_pole_response(FREQUENCY, 4e8, 5e8)
    late = reference * np.exp(-2j * math.pi * FREQUENCY * 30e-12)
    early = reference * np.exp(2j * math.pi * FREQUENCY * 12e-12)
    assert block_runs.relative_delay(FREQUENCY, late, reference) == pytest.approx(30e-12, rel=1e-6)
    assert block_runs.relative_delay(FREQUENCY, early, reference) == pytest.approx(-12e-12, rel=1e-6)


def test_delay_interpolation_over_paths():
    delays = block_runs.interpolate_delays(10e-12, -6e-12)
    assert delays[1] == pytest.approx(10e-12)
    assert delays[32] == 0
    assert delays[63] == pytest.approx(-6e-12)
    # the parabola through the three points
    x = 16 - 32
    expected = (-6e-12 - 10e-12) / 62 * x + (-6e-12 + 10e-12) / (2 * 31 ** 2) * x ** 2
    assert delays[16] == pytest.approx(expected)


# dynamic term

def synthetic_path(threshold, delay, rise, fall, f1=4e8, f2=7e8, gain=24.0):
    """A path whose output crosses zero where y(t - delay) = threshold + dyn * dy/dt."""
    sine = (block_runs.SINE_PEAK, block_runs.SINE_FREQUENCY, block_runs.SINE_PHASE, f1, f2)
    times = np.arange(0, 45e-9, 5e-12)
    level, slope = block_runs.sine_response(times - delay, *sine)
    dynamic = np.where(slope >= 0, rise, fall)
    return times, gain * (level - threshold - dynamic * slope), sine


@pytest.mark.parametrize("rise, fall", [(20e-12, -10e-12), (-10e-12, 20e-12)])
def test_dynamic_terms_of_a_known_shift(rise, fall):
    times, output, sine = synthetic_path(0.2, 15e-12, rise, fall)
    terms, counts = block_runs.dynamic_terms(times, output, 0.2, 15e-12, sine, block_runs.SETTLE)
    assert counts == {"rise": 2, "fall": 2}
    assert terms["rise"] == pytest.approx(rise, abs=0.05e-12)
    assert terms["fall"] == pytest.approx(fall, abs=0.05e-12)


def test_dynamic_term_without_shift_is_zero():
    times, output, sine = synthetic_path(-0.3, -20e-12, 0.0, 0.0)
    terms, _ = block_runs.dynamic_terms(times, output, -0.3, -20e-12, sine, block_runs.SETTLE)
    assert abs(terms["rise"]) < 0.05e-12 and abs(terms["fall"]) < 0.05e-12


def test_path_above_the_sine_has_no_terms():
    times, output, sine = synthetic_path(0.6, 0.0, 0.0, 0.0)
    terms, counts = block_runs.dynamic_terms(times, output, 0.6, 0.0, sine, block_runs.SETTLE)
    assert terms == {"rise": None, "fall": None} and counts == {"rise": 0, "fall": 0}


def test_missing_terms_come_from_the_neighbour_towards_the_middle():
    values = {path: float(path) for path in block_runs.PATHS}
    values[1] = values[2] = values[63] = None
    filled, fills = block_runs.fill_from_neighbours(values)
    assert filled[1] == 3.0 and filled[2] == 3.0 and filled[63] == 62.0
    assert sorted(fills) == [(1, 3), (2, 3), (63, 62)]


def test_no_term_anywhere_fails():
    with pytest.raises(BlockRunError):
        block_runs.fill_from_neighbours({path: None for path in block_runs.PATHS})


# comparators

def test_flip_point_is_the_midpoint_of_the_change():
    assert block_runs.flip_point([0.3, 0.1, 0.2, 0.4], [1, 0, 0, 1]) == pytest.approx(0.25)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0]])
def test_flip_point_without_one_rise_fails(decisions):
    with pytest.raises(BlockRunError):
        block_runs.flip_point([1, 2, 3, 4], decisions)


def test_offsets_from_a_ramp():
    values = np.arange(-0.05, 0.0501, 0.0025)
    outcomes = {1: (values > 0.0113).astype(int), 2: (values > -0.0213).astype(int)}
    offsets = block_runs.comparator_offsets(values, outcomes, skip=0)
    assert offsets[1] == pytest.approx(0.01125)
    assert offsets[2] == pytest.approx(-0.02125)


def test_offset_outside_the_ramp_fails():
    values = np.arange(-0.05, 0.0501, 0.0025)
    with pytest.raises(BlockRunError, match="comparator 7"):
        block_runs.comparator_offsets(values, {7: np.zeros(values.size, int)}, skip=0)


def equivalent_time(t_s, offsets, slope=4.5e9, start=200e-12, step=2e-12, cycles=60):
    """Decisions of ideal comparators on segments rising and falling in turn, one step later each cycle."""
    delays = start + step * np.arange(cycles)
    kinds = np.where(np.arange(cycles) % 2 == 0, 1, -1)
    outcomes = {}
    for path, offset in offsets.items():
        # the input at the sampling instant against the comparator's own offset
        level = kinds * slope * (t_s - delays)
        outcomes[path] = (level > offset).astype(int)
    return delays, kinds, outcomes


def test_sampling_instant_cancels_offsets():
    offsets = {1: 0.02, 2: -0.015, 3: 0.0}
    delays, kinds, outcomes = equivalent_time(251e-12, offsets)
    flips = block_runs.sampling_flips(delays, kinds, outcomes)
    # a positive offset needs the rising segment earlier, so it flips earlier
    assert flips[1][0] < flips[3][0] < flips[2][0]
    assert flips[1][1] > flips[3][1] > flips[2][1]
    assert block_runs.sampling_instant(flips) == pytest.approx(251e-12, abs=1.5e-12)


def test_sampling_instant_moves_with_the_clock():
    early = block_runs.sampling_instant(block_runs.sampling_flips(*equivalent_time(231e-12, {1: 0.003})))
    late = block_runs.sampling_instant(block_runs.sampling_flips(*equivalent_time(271e-12, {1: 0.003})))
    assert late - early == pytest.approx(40e-12, abs=2.5e-12)


def test_sampling_outside_the_window_fails():
    with pytest.raises(BlockRunError, match="comparator 1"):
        block_runs.sampling_flips(*equivalent_time(500e-12, {1: 0.0}))


def test_crossings_pair_with_their_edges():
    edges = 2.05e-9 + 8e-9 * np.arange(4)
    rising = np.array([edges[1] + 250e-12, edges[3] + 254e-12])
    falling = np.array([edges[2] + 252e-12])
    delays, kinds = block_runs.pair_crossings(edges, rising, falling)
    assert list(kinds) == [0, 1, -1, 1]
    assert np.allclose(delays[1:], [250e-12, 252e-12, 254e-12])


def test_output_delay_from_clock_to_th():
    times = np.arange(0, 40e-9, 10e-12)
    edges = 2.05e-9 + 8e-9 * np.arange(4)
    outcome = np.array([0, 1, 0, 0])
    # TH rises 0.6 ns after edge 1 and falls 0.5 ns after edge 2
    wave = np.where((times > edges[1] + 0.6e-9) & (times < edges[2] + 0.5e-9), 1.8, 0.0)
    delays = block_runs.output_delays(times, {1: wave}, edges, {1: outcome}, 1.8)
    assert np.allclose(np.sort(delays), [0.5e-9, 0.6e-9], atol=11e-12)


def test_no_th_change_fails():
    times = np.arange(0, 40e-9, 10e-12)
    edges = 2.05e-9 + 8e-9 * np.arange(4)
    with pytest.raises(BlockRunError):
        block_runs.output_delays(times, {1: np.zeros(times.size)}, edges, {1: np.zeros(4, int)}, 1.8)


def test_undecided_th_fails():
    times = np.arange(0, 40e-9, 10e-12)
    edges = 2.05e-9 + 8e-9 * np.arange(3)
    with pytest.raises(BlockRunError, match="undecided"):
        block_runs.read_decisions(times, {4: np.full(times.size, 0.9)}, edges, 1.8)


# parameter file

def full_parameters():
    return {name: 1e-12 * (index + 1) for index, name in enumerate(block_runs.parameter_names())}


def test_parameter_file_holds_every_name(tmp_path):
    values = full_parameters()
    block_runs.write_parameters(tmp_path / "model.params", values, ["generated by a test"])
    text = (tmp_path / "model.params").read_text()
    assert text.startswith("# generated by a test\n")
    assert len(block_runs.parameter_names()) == 6 + 6 * 63
    for name in ("a1", "f2_hz", "t_s", "t_q", "t_dc_1", "gain_63", "off_c_32", "tau_1", "dyn_rise_7", "dyn_fall_63"):
        assert f"\n{name} " in text
    assert block_runs.read_parameters(tmp_path / "model.params") == values


def test_nan_parameter_fails(tmp_path):
    values = full_parameters()
    values["dyn_fall_12"] = float("nan")
    with pytest.raises(BlockRunError, match="dyn_fall_12"):
        block_runs.write_parameters(tmp_path / "model.params", values, [])
    assert not (tmp_path / "model.params").exists()


def test_missing_parameter_fails(tmp_path):
    values = full_parameters()
    del values["tau_40"]
    with pytest.raises(BlockRunError, match="tau_40"):
        block_runs.write_parameters(tmp_path / "model.params", values, [])


@pytest.mark.parametrize("change", ["t_s 2.7e-10 extra", "t_s fast", "t_s 2e-10\nt_s 2e-10"])
def test_garbled_parameter_file_fails(tmp_path, change):
    values = full_parameters()
    del values["t_s"]
    path = tmp_path / "model.params"
    path.write_text("\n".join(f"{name} {value!r}" for name, value in values.items()) + f"\n{change}\n")
    with pytest.raises(BlockRunError):
        block_runs.read_parameters(path)


def test_committed_typical_parameters_read_back():
    values = block_runs.read_parameters(CASES / "model_tt.params")
    assert 15 < values["a1"] * values["a2"] < 40
    assert values["f1_hz"] <= values["f2_hz"]
    assert values["t_dc_1"] < values["t_dc_32"] < values["t_dc_63"]
    assert values["tau_32"] == 0


# environment

def test_sample_from_the_header():
    assert block_runs.sample_description(CASES / "block_runs_header_nominal.spice", "tt") == "corner tt, no mismatch"
    assert "seed 3" in block_runs.sample_description(CASES / "block_runs_header_sample.spice", "ss_hot")


def test_header_supplies_must_match_the_corner():
    header = CASES / "block_runs_header_sample.spice"
    assert "seed 3" in block_runs.sample_description(header, "ss_hot", {"vdd": 1.7, "vddd": 1.7})
    with pytest.raises(BlockRunError, match="vddd"):
        block_runs.sample_description(header, "ss_hot", {"vdd": 1.7, "vddd": 1.8})


def test_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 klu\n")
    with pytest.raises(BlockRunError):
        block_runs.sample_description(header, "tt")


def test_script_outside_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "scripts/block_runs.py", "--out", str(tmp_path)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr
    assert not (tmp_path / "model.params").exists()


def test_failed_simulation_stops_the_script(tmp_path):
    header = str(CASES / "block_runs_header_broken.spice")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_VDDD": "1.8", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "scripts/block_runs.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "chain_dc_ac" in result.stderr
    log = (tmp_path / "block_runs.log").read_text()
    assert "failed" in log and "FAILED" in log
    assert not (tmp_path / "model.params").exists()
