import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_run  # noqa: E402
import sine_post  # noqa: E402
import thermometer  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 1.0 / 64
T_S = 0.3e-9


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    model_run.build("icarus", folder)
    return folder


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    model_run.build("verilator", folder)
    return folder


def run(folder, params, stimulus, tmp_path, simulator="icarus"):
    return model_run.simulate(params, CASES / stimulus, tmp_path / "codes.txt", simulator, folder)


def variant(tmp_path, base, changes=None, extra_lines=()):
    """A copy of a parameter case with some values replaced and lines added."""
    changes = changes or {}
    lines = []
    for line in (CASES / base).read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    path = tmp_path / "variant.params"
    path.write_text("\n".join(lines + list(extra_lines)) + "\n")
    return path


def every_path(prefix, value):
    return {f"{prefix}_{k}": value for k in range(1, 64)}


def step_response(t, f1, f2):
    """Unit step response of 1 / ((1 + s/w1)(1 + s/w2)), zero before the step."""
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    t = np.maximum(t, 0.0)
    if w1 == w2:
        return 1 - np.exp(-w1 * t) * (1 + w1 * t)
    return 1 - (w2 * np.exp(-w1 * t) - w1 * np.exp(-w2 * t)) / (w2 - w1)


def margin(values):
    """Distance of each value from the nearest ideal threshold, in LSB."""
    fraction = np.asarray(values) / LSB
    return np.abs(fraction - np.round(fraction))


# the two simulators

@pytest.mark.parametrize("stimulus", ["model_ramp.stim", "model_sine.stim"])
def test_icarus_and_verilator_agree(icarus, verilator, tmp_path, stimulus):
    params = CASES / "model_mixed.params"
    edges_icarus, codes_icarus, words_icarus = run(icarus, params, stimulus, tmp_path)
    edges_verilator, codes_verilator, words_verilator = run(verilator, params, stimulus, tmp_path, "verilator")
    assert codes_icarus.tolist() == codes_verilator.tolist()
    assert np.array_equal(words_icarus, words_verilator)
    assert np.array_equal(edges_icarus, edges_verilator)
    assert len(set(codes_icarus.tolist())) > 30


# ideal thresholds

def test_ideal_ramp_gives_every_code_where_a_quantiser_puts_it(icarus, tmp_path):
    edges, codes, words = run(icarus, CASES / "model_ideal.params", "model_ramp.stim", tmp_path)
    period, first = 8e-9, 16e-9
    assert np.allclose(edges, first + period * np.arange(128), rtol=0, atol=1e-15)

    # the ramp of benches/ramp.sp, seen at the decision instant
    instants = edges + T_S
    vd = np.interp(instants, [first - period / 2, first + 127.5 * period], [-0.5, 0.5])
    assert margin(vd).min() > 0.2
    assert codes.tolist() == sine_post.ideal_codes(vd).tolist()
    assert thermometer.missing_codes(codes) == []
    assert len(thermometer.bubbles(words)) == 0
    assert codes[0] == 0 and codes[-1] == 63


def test_comparator_offset_enters_divided_by_the_gain(icarus, tmp_path):
    # half an LSB at the input with a gain of 12; a slower input grid keeps the run short
    changes = {**every_path("off_c", 12 * LSB / 2), **every_path("gain", 12.0)}
    params = variant(tmp_path, "model_ideal.params", changes)
    period, first = 8e-9, 16e-9
    ramp = {"period": period, "first": first, "samples": 128, "step": 50e-12, "input": "pwl", "vcm": 1.2,
            "pwl": [(0.0, -0.5), (first - period / 2, -0.5), (first + 127.5 * period, 0.5)]}
    codes, _ = model_run.run_model(params, ramp, "icarus", icarus)
    instants = first + period * np.arange(128) + T_S
    vd = np.interp(instants, [first - period / 2, first + 127.5 * period], [-0.5, 0.5])
    assert codes.tolist() == sine_post.ideal_codes(vd - LSB / 2).tolist()
    assert codes.tolist() != sine_post.ideal_codes(vd).tolist()


# the poles

STEP_DELAYS = 50e-12 * np.arange(1, 41)


def step_codes(f1, f2, tau=0.0):
    vd = -0.49 + 0.98 * step_response(STEP_DELAYS - tau, f1, f2)
    assert margin(vd).min() > 0.005
    return sine_post.ideal_codes(vd)


@pytest.mark.parametrize("f1, f2, tau", [
    (300e6, 700e6, 0.0),
    (700e6, 300e6, 0.0),
    (450e6, 450e6, 0.0),
    (300e6, 700e6, 0.2e-9),
])
def test_step_seen_at_the_decision_follows_two_poles(icarus, tmp_path, f1, f2, tau):
    changes = {"f1_hz": f1, "f2_hz": f2, **every_path("tau", tau)}
    params = variant(tmp_path, "model_poles.params", changes)
    _, codes, _ = run(icarus, params, "model_step.stim", tmp_path)
    assert codes.tolist() == step_codes(f1, f2, tau).tolist()


@pytest.mark.parametrize("f1, f2", [(300e6, 700e6), (700e6, 300e6)])
def test_sine_seen_at_the_decision_follows_two_poles(icarus, tmp_path, f1, f2):
    # the input changes every 5 ps here, so the state is carried over many intervals
    params = variant(tmp_path, "model_poles.params", {"f1_hz": f1, "f2_hz": f2})
    edges, codes, _ = run(icarus, params, "model_sine.stim", tmp_path)
    omega = 2 * math.pi * 31 / (64 * 8e-9)
    response = 1 / ((1 + 1j * omega / (2 * math.pi * f1)) * (1 + 1j * omega / (2 * math.pi * f2)))
    vd = 0.49 * abs(response) * np.sin(omega * (edges + T_S) + math.radians(17) + np.angle(response))
    clear = margin(vd) > 0.01
    assert np.count_nonzero(~clear) <= 2
    assert codes[clear].tolist() == sine_post.ideal_codes(vd[clear]).tolist()


def test_step_codes_tell_a_factor_of_two_in_the_poles():
    expected = step_codes(300e6, 700e6)
    for scale in (0.5, 2.0):
        assert np.count_nonzero(step_codes(300e6 * scale, 700e6 * scale) != expected) > 20
    # a sign slip in tau shows too
    assert np.count_nonzero(step_codes(300e6, 700e6, 0.2e-9) != step_codes(300e6, 700e6, -0.2e-9)) > 20


# the dynamic term

RAMP_SLOPE = 0.98 / 320e-9
DYNAMIC = 1e-8


def ramp_codes(edges, rising, dynamic):
    """Ideal codes of the ramp after 450 MHz poles, whose steady ramp response lags by 2 / w."""
    lag = 2 / (2 * math.pi * 450e6)
    sign = 1 if rising else -1
    vd = -sign * 0.49 + sign * RAMP_SLOPE * (edges + T_S - lag - 8e-9)
    effective = vd - dynamic * sign * RAMP_SLOPE
    return sine_post.ideal_codes(effective), margin(effective)


@pytest.mark.parametrize("params, dyn_rise, dyn_fall", [
    ("model_dyn.params", 0.0, 0.0),
    ("model_dyn_rise.params", DYNAMIC, 0.0),
    ("model_dyn_fall.params", 0.0, DYNAMIC),
])
def test_dynamic_term_follows_the_direction(icarus, tmp_path, params, dyn_rise, dyn_fall):
    results = {}
    for stimulus, rising, dynamic in (("model_rise.stim", True, dyn_rise), ("model_fall.stim", False, dyn_fall)):
        edges, codes, _ = run(icarus, CASES / params, stimulus, tmp_path)
        expected, distance = ramp_codes(edges, rising, dynamic)
        clear = distance > 0.02
        assert np.count_nonzero(~clear) <= 2
        assert codes[clear].tolist() == expected[clear].tolist()
        base, _ = ramp_codes(edges, rising, 0.0)
        results[rising] = codes - base

    # about 2 LSB lower on a rising input with dyn_rise, higher on a falling one with dyn_fall
    shift_rising, shift_falling = results[True].mean(), results[False].mean()
    assert shift_rising == pytest.approx(-DYNAMIC * RAMP_SLOPE / LSB if dyn_rise else 0.0, abs=0.3)
    assert shift_falling == pytest.approx(DYNAMIC * RAMP_SLOPE / LSB if dyn_fall else 0.0, abs=0.3)


# parameter files that must stop the model

@pytest.mark.parametrize("simulator", model_run.SIMULATORS)
@pytest.mark.parametrize("case, message", [
    ("model_missing.params", "tau_17"),
    ("model_garbled.params", "line 75"),
])
def test_bad_parameter_case_stops_the_model(request, tmp_path, simulator, case, message):
    folder = request.getfixturevalue(simulator)
    with pytest.raises(model_run.ModelError, match=message):
        run(folder, CASES / case, "model_short.stim", tmp_path, simulator)


@pytest.mark.parametrize("changes, extra_lines, message", [
    ({}, ["gain_12 24.0"], "gain_12 is given twice"),
    ({}, ["gain_64 24.0"], "unknown name gain_64"),
    ({}, ["t_dc_07 0.1"], "unknown name t_dc_07"),
    ({}, ["t_s 0.3e-9 0.4e-9"], "not a name and a plain number"),
    ({"t_s": "nan"}, [], "not a name and a plain number"),
    ({"off_c_3": "1e999"}, [], "not finite"),
    ({"t_q": "0.3e-9"}, [], "not later than the latest decision"),
    ({"t_q": "9e-9"}, [], "CLK rose 8e-09 s after the edge before"),
    ({"tau_63": "0.4e-9"}, [], "decides"),
    ({"f2_hz": "0"}, [], "must be positive"),
    ({"gain_40": "-24"}, [], "gain_40 must be positive"),
])
def test_bad_parameter_value_stops_the_model(icarus, tmp_path, changes, extra_lines, message):
    params = variant(tmp_path, "model_ideal.params", changes, extra_lines)
    with pytest.raises(model_run.ModelError, match=message):
        run(icarus, params, "model_short.stim", tmp_path)


def test_command_fails_on_a_missing_name(tmp_path, capsys):
    status = model_run.main(["--params", str(CASES / "model_missing.params"), "--stimulus",
                             str(CASES / "model_short.stim"), "--codes", str(tmp_path / "codes.txt"),
                             "--build", str(tmp_path / "build")])
    assert status == 1
    assert "tau_17" in capsys.readouterr().err


# stimulus and codes files

def test_stimulus_from_a_dict_matches_the_file(icarus, tmp_path):
    stimulus = {"period": 8e-9, "first": 16e-9, "samples": 64, "step": 5e-12, "input": "sine",
                "amplitude": 0.49, "frequency": 31 / (64 * 8e-9), "phase_deg": 17.0, "vcm": 1.2}
    codes, words = model_run.run_model(CASES / "model_tt.params", stimulus, "icarus", icarus)
    _, file_codes, file_words = run(icarus, CASES / "model_tt.params", "model_sine.stim", tmp_path)
    assert codes.tolist() == file_codes.tolist()
    assert np.array_equal(words, file_words)
    assert words.shape == (64, 63)


@pytest.mark.parametrize("line, message", [
    ("colour red", "unknown key colour"),
    ("samples 3", "exactly one line 'samples N'"),
    ("period 4e-9", "period is given twice"),
    ("amplitude 0.1", "gives amplitude for a pwl input"),
    ("pwl 1e-9", "pwl wants a time and a voltage"),
])
def test_bad_stimulus_stops_the_bench(icarus, tmp_path, line, message):
    stimulus = tmp_path / "bad.stim"
    stimulus.write_text((CASES / "model_short.stim").read_text() + line + "\n")
    with pytest.raises(model_run.ModelError, match=message):
        model_run.simulate(CASES / "model_ideal.params", stimulus, tmp_path / "codes.txt", "icarus", icarus)


def test_stimulus_writer_refuses_missing_and_unknown_keys():
    sine = {"period": 8e-9, "first": 16e-9, "samples": 4, "step": 5e-12, "input": "sine",
            "amplitude": 0.49, "frequency": 60e6, "phase_deg": 17.0, "vcm": 1.2}
    model_run.stimulus_text(sine)
    with pytest.raises(model_run.ModelError, match="lacks phase_deg"):
        model_run.stimulus_text({key: value for key, value in sine.items() if key != "phase_deg"})
    with pytest.raises(model_run.ModelError, match="no key pwl"):
        model_run.stimulus_text({**sine, "pwl": [(0, 0)]})
    with pytest.raises(model_run.ModelError, match="samples"):
        model_run.stimulus_text({**sine, "samples": 2.5})


def good_line(index, ones):
    return f"{index} {16e-9 + index * 8e-9:.10e} {ones} {'1' * ones}{'0' * (63 - ones)}"


@pytest.mark.parametrize("lines, message", [
    ([good_line(0, 3)], "1 lines, 2 were asked for"),
    ([good_line(0, 3), good_line(1, 4) + " extra"], "garbled"),
    ([good_line(0, 3), good_line(2, 4)], "index 2"),
    ([good_line(0, 3), good_line(1, 4).replace(" 4 ", " 5 ")], "code 5 but 4 ones"),
    ([good_line(0, 3), good_line(1, 4)[:-1] + "x"], "not 63 bits"),
    ([good_line(1, 3).replace("1 ", "0 ", 1), good_line(0, 4).replace("0 ", "1 ", 1)], "edge times must rise"),
])
def test_garbled_codes_file_fails(tmp_path, lines, message):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_run.ModelError, match=message):
        model_run.read_codes(path, 2)


def test_good_codes_file_reads_back(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(good_line(0, 3) + "\n" + good_line(1, 63) + "\n")
    edges, codes, words = model_run.read_codes(path, 2)
    assert codes.tolist() == [3, 63]
    assert words[0, :4].tolist() == [1, 1, 1, 0]
    assert edges[1] - edges[0] == pytest.approx(8e-9)
