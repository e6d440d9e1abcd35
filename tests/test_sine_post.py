import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rawfile  # noqa: E402
import sine_post  # noqa: E402
from test_ramp_post import write_raw  # noqa: E402

SAMPLES, CYCLES = 64, 31
PERIOD, FIRST, STEP = 8e-9, 16e-9, 50e-12
FREQUENCY = CYCLES / (SAMPLES * PERIOD)
PEAK, PHASE = 0.49, 0.3
VDDD = 1.8
CLK_LEAD = 0.2e-9


def sine(time, peak=PEAK):
    return peak * np.sin(2 * math.pi * FREQUENCY * time + PHASE)


def waves(codes, delay=0.0, peak=PEAK):
    """A run whose TH outputs settle to `codes` 1 ns after each decision and hold them to the next."""
    # the grid is offset from the edges, so that no point lies exactly on the logic threshold
    time = np.concatenate([[0.0], np.arange(17e-12, FIRST + SAMPLES * PERIOD + 2e-9, STEP)])
    phase = (time - FIRST + PERIOD / 4) % PERIOD - PERIOD / 4
    ck = VDDD * np.clip(np.minimum(phase + 50e-12, PERIOD / 2 - phase + 50e-12) / 100e-12, 0, 1)
    ck[time < FIRST - PERIOD / 4] = 0.0
    data = {"time": time, "ck": ck, "clk": np.interp(time + CLK_LEAD, time, ck), "vin": sine(time, peak)}
    cycle = np.clip(np.floor((time - FIRST - 1e-9) / PERIOD).astype(int), -1, SAMPLES - 1)
    held = np.where(cycle >= 0, np.asarray(codes)[np.maximum(cycle, 0)], 0)
    for bit in range(1, 64):
        data[f"th{bit}"] = np.where(held >= bit, VDDD, 0.0)
    return data


def decisions():
    return FIRST + np.arange(SAMPLES) * PERIOD


def ideal_at(delay, peak=PEAK):
    return sine_post.ideal_codes(sine(decisions() - delay, peak))


def fit(codes):
    """Signal power and mean-square residual of a least-squares sine fit in time, not the FFT."""
    theta = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    basis = np.column_stack([np.cos(theta), np.sin(theta), np.ones(SAMPLES)])
    coefficients, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    residual = codes - basis @ coefficients
    return (coefficients[0] ** 2 + coefficients[1] ** 2) / 2, np.mean(residual ** 2)


def fit_sndr(codes):
    signal, error = fit(codes)
    return 10 * math.log10(signal / error)


def run(tmp_path, data, arguments=("--samples", "64", "--cycles", "31"), vddd="1.8"):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if data is not None:
        write_raw(folder / "sine.raw", data)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vddd is not None:
        env["SIGNOFF_VDDD"] = vddd
    result = subprocess.run([sys.executable, "scripts/sine_post.py", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_spectral_figures_known_answer():
    theta = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    record = 20 * np.cos(theta) + 2 * np.cos(3 * theta + 0.4) + 1 * np.cos(5 * theta)
    sndr, sfdr = sine_post.spectral_figures(record, CYCLES)
    assert sndr == pytest.approx(10 * math.log10(400 / 5), abs=1e-9)
    assert sfdr == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("second, third", [(2.0, 0.5), (0.5, 2.0)])
def test_sfdr_takes_the_largest_spur_in_either_order(second, third):
    theta = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    record = 20 * np.cos(theta) + second * np.cos(3 * theta) + third * np.cos(5 * theta)
    _, sfdr = sine_post.spectral_figures(record, CYCLES)
    assert sfdr == pytest.approx(20.0, abs=1e-9)


def test_bin_powers_add_up_to_the_mean_square():
    record = np.random.default_rng(3).normal(size=SAMPLES)
    assert sine_post.bin_powers(record).sum() == pytest.approx(np.mean(record ** 2))


def test_ideal_quantiser_thresholds():
    lsb = 1 / 64
    assert list(sine_post.ideal_codes([-1.0, -31.5 * lsb, -0.5 * lsb, 0.5 * lsb, 30.5 * lsb, 31.5 * lsb, 1.0])) \
        == [0, 0, 31, 32, 62, 63, 63]


def test_ideal_run_loses_nothing(tmp_path):
    result, figures = run(tmp_path, waves(ideal_at(0.0)))
    assert result.returncode == 0, result.stderr
    assert figures["loss_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["excess_lsb2"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sndr_db"] == pytest.approx(fit_sndr(ideal_at(0.0)), abs=0.01)
    assert figures["delay_ns"] == pytest.approx(0.0, abs=0.02)
    assert figures["codes_off"] == 0
    assert (figures["code_min"], figures["code_max"]) == (0, 63)


def test_constant_delay_is_no_loss_and_has_its_sign(tmp_path):
    result, figures = run(tmp_path, waves(ideal_at(0.5e-9)))
    assert result.returncode == 0, result.stderr
    assert figures["delay_ns"] == pytest.approx(0.5, abs=0.03)
    assert abs(figures["loss_db"]) < 0.3


def test_dynamic_error_is_a_positive_loss(tmp_path):
    # rising samples near mid-scale one code high, falling ones one code low: a third harmonic
    codes = ideal_at(0.0).copy()
    slope = np.cos(2 * math.pi * FREQUENCY * decisions() + PHASE)
    codes[(np.abs(slope) > 0.8) & (slope > 0)] += 1
    codes[(np.abs(slope) > 0.8) & (slope < 0)] -= 1
    result, figures = run(tmp_path, waves(codes))
    assert result.returncode == 0, result.stderr
    assert figures["sndr_db"] == pytest.approx(fit_sndr(codes), abs=0.01)
    # no constant delay explains an error that changes sign with the slope
    assert abs(figures["delay_ns"]) < 0.25
    data = waves(codes)
    sampled = np.interp(decisions() - figures["delay_ns"] * 1e-9, data["time"], data["vin"])
    assert figures["ideal_sndr_db"] == pytest.approx(fit_sndr(sine_post.ideal_codes(sampled)), abs=0.01)
    assert figures["loss_db"] == pytest.approx(figures["ideal_sndr_db"] - figures["sndr_db"], abs=1e-4)
    assert figures["loss_db"] > 2
    assert figures["excess_lsb2"] == pytest.approx(fit(codes)[1] - fit(sine_post.ideal_codes(sampled))[1], abs=1e-4)
    assert figures["excess_lsb2"] > 0
    assert figures["codes_off"] >= 8


def test_lost_end_codes_are_counted(tmp_path):
    codes = np.clip(ideal_at(0.0), 1, 62)
    result, figures = run(tmp_path, waves(codes))
    assert result.returncode == 0, result.stderr
    assert (figures["code_min"], figures["code_max"]) == (1, 62)
    assert figures["loss_db"] > 0


def test_missing_vector_fails(tmp_path):
    data = waves(ideal_at(0.0))
    del data["th17"]
    result, _ = run(tmp_path, data)
    assert result.returncode != 0
    assert "th17" in result.stderr


def test_nan_fails(tmp_path):
    data = waves(ideal_at(0.0))
    data["vin"][500] = np.nan
    result, _ = run(tmp_path, data)
    assert result.returncode != 0


def test_truncated_file_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    write_raw(folder / "sine.raw", waves(ideal_at(0.0)))
    content = (folder / "sine.raw").read_bytes()
    (folder / "sine.raw").write_bytes(content[:-1000])
    result, _ = run(tmp_path, None)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path, None)
    assert result.returncode != 0


def test_too_few_samples_fails(tmp_path):
    data = waves(ideal_at(0.0))
    result, _ = run(tmp_path, data, arguments=("--samples", "64", "--cycles", "31", "--start", "100e-9"))
    assert result.returncode != 0


def test_wrong_cycle_count_fails(tmp_path):
    result, _ = run(tmp_path, waves(ideal_at(0.0)), arguments=("--samples", "64", "--cycles", "29"))
    assert result.returncode != 0


def test_swapped_input_polarity_fails(tmp_path):
    data = waves(ideal_at(0.0))
    data["vin"] = -data["vin"]
    result, _ = run(tmp_path, data)
    assert result.returncode != 0


def test_missing_vddd_fails(tmp_path):
    result, _ = run(tmp_path, waves(ideal_at(0.0)), vddd=None)
    assert result.returncode != 0


def test_reads_the_raw_format(tmp_path):
    write_raw(tmp_path / "x.raw", waves(ideal_at(0.0)))
    figures, codes, ideal = sine_post.measure(rawfile.read(tmp_path / "x.raw"), SAMPLES, CYCLES, vddd=VDDD)
    assert np.array_equal(codes, ideal)


def chain(t_s=0.1e-9, f1=1e15, f2=1e15):
    return {"peak": PEAK, "frequency": FREQUENCY, "phase_deg": math.degrees(PHASE), "f1": f1, "f2": f2, "t_s": t_s}


def clk_edges():
    return decisions() - CLK_LEAD


@pytest.mark.parametrize("f1, f2, gain, phase", [(FREQUENCY, FREQUENCY, 0.5, -math.pi / 2),
                                                  (FREQUENCY, 1e30, 1 / math.sqrt(2), -math.pi / 4),
                                                  (1e30, FREQUENCY, 1 / math.sqrt(2), -math.pi / 4)])
def test_chain_response_known_answer(f1, f2, gain, phase):
    assert sine_post.chain_response(FREQUENCY, f1, f2) == pytest.approx((gain, phase), abs=1e-12)


def test_chain_response_needs_positive_poles():
    with pytest.raises(sine_post.PostError):
        sine_post.chain_response(FREQUENCY, 0.0, 1e9)


def test_chain_reference_takes_gain_and_delay():
    # poles at the input frequency halve the sine and delay it by a quarter period
    codes, gain, delay = sine_post.chain_reference(clk_edges(), PEAK, FREQUENCY, math.degrees(PHASE),
                                                   FREQUENCY, FREQUENCY, 0.3e-9)
    assert gain == pytest.approx(0.5)
    assert delay == pytest.approx(1 / (4 * FREQUENCY))
    expected = sine_post.ideal_codes(0.5 * sine(clk_edges() + 0.3e-9 - 1 / (4 * FREQUENCY)))
    assert np.array_equal(codes, expected)
    assert codes.max() - codes.min() < 34

    # a later decision, not an earlier one
    later, _, _ = sine_post.chain_reference(clk_edges(), PEAK, FREQUENCY, math.degrees(PHASE), 1e15, 1e15, 0.3e-9)
    assert np.array_equal(later, sine_post.ideal_codes(sine(clk_edges() + 0.3e-9)))
    assert not np.array_equal(later, sine_post.ideal_codes(sine(clk_edges() - 0.3e-9)))


def test_chain_reference_run_loses_nothing(tmp_path):
    reference, _, _ = sine_post.chain_reference(clk_edges(), PEAK, FREQUENCY, math.degrees(PHASE), 300e6, 500e6, 0.1e-9)
    write_raw(tmp_path / "x.raw", waves(reference))
    figures, codes, ideal = sine_post.measure(rawfile.read(tmp_path / "x.raw"), SAMPLES, CYCLES, vddd=VDDD,
                                              chain=chain(0.1e-9, 300e6, 500e6))
    assert np.array_equal(ideal, reference)
    assert figures["loss_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["excess_lsb2"] == pytest.approx(0.0, abs=1e-9)
    gain, phase = sine_post.chain_response(FREQUENCY, 300e6, 500e6)
    assert figures["chain_gain"] == pytest.approx(gain)
    # the ideal samples the input at the decision less the chain's delay, CLK to decision and poles
    assert figures["delay_ns"] == pytest.approx((CLK_LEAD - 0.1e-9 - phase / (2 * math.pi * FREQUENCY)) * 1e9, abs=1e-3)


def test_chain_reference_is_not_fitted(tmp_path):
    # codes one sample late differ from the chain's reference at most samples, though a circular
    # shift leaves their spectrum, and so every power figure, as it was
    reference, _, _ = sine_post.chain_reference(clk_edges(), PEAK, FREQUENCY, math.degrees(PHASE), 1e15, 1e15, 0.0)
    write_raw(tmp_path / "x.raw", waves(np.roll(reference, 1)))
    figures, _, _ = sine_post.measure(rawfile.read(tmp_path / "x.raw"), SAMPLES, CYCLES, vddd=VDDD, chain=chain(0.0))
    assert figures["codes_off"] > 40
    assert figures["loss_db"] == pytest.approx(0.0, abs=1e-9)


def test_chain_needs_clk(tmp_path):
    data = waves(ideal_at(0.0))
    del data["clk"]
    write_raw(tmp_path / "x.raw", data)
    with pytest.raises(Exception, match="clk"):
        sine_post.measure(rawfile.read(tmp_path / "x.raw"), SAMPLES, CYCLES, vddd=VDDD, chain=chain())


def test_chain_at_another_frequency_fails(tmp_path):
    write_raw(tmp_path / "x.raw", waves(ideal_at(0.0)))
    other = chain() | {"frequency": FREQUENCY * 1.01}
    with pytest.raises(sine_post.PostError, match="MHz"):
        sine_post.measure(rawfile.read(tmp_path / "x.raw"), SAMPLES, CYCLES, vddd=VDDD, chain=other)
