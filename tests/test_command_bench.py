import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bench_env  # noqa: E402
import command_bench  # noqa: E402
import sine_post  # noqa: E402

LSB = 1 / 64
PERIOD, FIRST = 8e-9, 16e-9


def nominal_thresholds():
    return (np.arange(1, 64) - 32) * LSB


def params_text(t_dc=None, gain=None, off_c=None, extra=""):
    t_dc = nominal_thresholds() if t_dc is None else t_dc
    gain = np.full(63, 20.0) if gain is None else gain
    off_c = np.zeros(63) if off_c is None else off_c
    lines = ["# hand-written for the tests", "a1 3.5", "a2 6.8", "f1_hz 440e6", "f2_hz 460e6", "t_s 3e-10", "t_q 6e-10"]
    for k in range(1, 64):
        lines += [f"t_dc_{k} {t_dc[k - 1]:.12g}", f"gain_{k} {gain[k - 1]:.12g}", f"off_c_{k} {off_c[k - 1]:.12g}"]
    return "\n".join(lines) + "\n" + extra


def ideal_ramp(edges, t_s=0.3e-9):
    values = -0.5 + (edges + t_s - 12e-9) / 1024e-9
    return sine_post.ideal_codes(values), values


# alignment by clock edge

def test_align_pairs_each_clk_edge_with_its_model_line():
    clk = FIRST + PERIOD * np.arange(10)
    model = FIRST + PERIOD * np.arange(12) + 5e-12
    assert command_bench.align(clk, model).tolist() == list(range(10))
    # a model that starts one period early is paired by time, not by line
    assert command_bench.align(clk, model - PERIOD).tolist() == list(range(1, 11))


def test_align_refuses_ck_for_clk():
    clk = FIRST + PERIOD * np.arange(10)
    with pytest.raises(command_bench.BenchError, match="no model edge"):
        command_bench.align(clk + 0.2e-9, clk)


def test_align_refuses_a_model_that_misses_an_edge():
    clk = FIRST + PERIOD * np.arange(10)
    with pytest.raises(command_bench.BenchError, match="no model edge"):
        command_bench.align(clk, clk[1:] + PERIOD)


def test_one_sample_shift_is_caught():
    edges = FIRST + PERIOD * np.arange(128)
    codes, values = ideal_ramp(edges)
    model_edges = np.concatenate([edges, [edges[-1] + PERIOD]])
    late = np.concatenate([[codes[0]], codes])
    model = late[command_bench.align(edges, model_edges)]
    assert command_bench.code_differences(codes, model).max() == 1
    assert command_bench.code_diff_samples(codes, model, values, nominal_thresholds()) > 40

    honest = np.concatenate([codes, [codes[-1]]])[command_bench.align(edges, model_edges)]
    assert command_bench.code_diff_samples(codes, honest, values, nominal_thresholds()) == 0


# code differences

@pytest.mark.parametrize("sign", [1, -1])
def test_model_code_diff_takes_the_largest_either_way(sign):
    transistor = np.array([10, 20, 30, 40])
    model = transistor + sign * np.array([0, 3, -1, 2])
    assert command_bench.code_differences(transistor, model).max() == 3
    assert command_bench.code_differences(model, transistor).max() == 3


def test_code_differences_need_equal_lengths():
    with pytest.raises(command_bench.BenchError):
        command_bench.code_differences([1, 2, 3], [1, 2])


def test_code_diff_samples_leaves_out_only_inputs_within_1_mv():
    thresholds = nominal_thresholds()
    inputs = thresholds[40] + np.array([0.9e-3, -0.9e-3, 1.1e-3, -1.1e-3, 5e-3])
    transistor = np.full(5, 41)
    model = transistor + 1
    assert command_bench.code_diff_samples(transistor, model, inputs, thresholds) == 3
    assert command_bench.code_diff_samples(transistor, transistor, inputs, thresholds) == 0
    assert command_bench.near_threshold(inputs, thresholds).tolist() == [True, True, False, False, False]


# excess error

def test_excess_difference_known_answer():
    theta = 2 * math.pi * 31 * np.arange(64) / 64
    ideal = 30 * np.cos(theta)
    transistor = ideal + 0.5 * np.cos(3 * theta)
    model = ideal + 0.3 * np.cos(5 * theta + 1.0)
    model_excess, difference = command_bench.excess_difference(transistor, model, ideal, 31)
    assert model_excess == pytest.approx(0.045)
    assert difference == pytest.approx(0.125 - 0.045)
    _, swapped = command_bench.excess_difference(model, transistor, ideal, 31)
    assert swapped == pytest.approx(0.125 - 0.045)


def test_excess_difference_against_the_ideal_codes():
    theta = 2 * math.pi * 31 * np.arange(64) / 64
    ideal = sine_post.ideal_codes(0.47 * np.sin(theta + 0.3))
    model_excess, difference = command_bench.excess_difference(ideal, ideal, ideal, 31)
    assert model_excess == pytest.approx(0.0, abs=1e-12)
    assert difference == pytest.approx(0.0, abs=1e-12)
    bumped = ideal.copy()
    bumped[[5, 37]] += 1
    _, difference = command_bench.excess_difference(ideal, bumped, ideal, 31)
    assert 0.01 < difference < 2 / 64


# coherent record and DNL

def test_ideal_quantiser_of_a_full_scale_coherent_sine():
    theta = 2 * math.pi * 1999 * np.arange(4096) / 4096
    codes = sine_post.ideal_codes(0.5 * np.sin(theta + 0.1))
    sndr, sfdr = command_bench.coherent_figures(codes, 1999)
    assert sndr == pytest.approx(6.02 * 6 + 1.76, abs=0.3)
    assert sfdr > sndr + 5

    half = sine_post.ideal_codes(0.25 * np.sin(theta + 0.1))
    assert command_bench.coherent_figures(half, 1999)[0] == pytest.approx(sndr - 6.02, abs=0.5)


def test_coherent_figures_known_spur():
    theta = 2 * math.pi * 1999 * np.arange(4096) / 4096
    record = 20 * np.cos(theta) + 2 * np.cos(3 * theta) + 0.5 * np.cos(5 * theta)
    sndr, sfdr = command_bench.coherent_figures(record, 1999)
    assert sfdr == pytest.approx(20.0)
    assert sndr == pytest.approx(10 * math.log10(200 / (2 + 0.125)))


def test_coherent_figures_need_the_sine_in_its_bin():
    theta = 2 * math.pi * 1999 * np.arange(4096) / 4096
    with pytest.raises(command_bench.BenchError):
        command_bench.coherent_figures(20 * np.cos(theta), 1001)


def test_dnl_of_even_thresholds_is_zero():
    assert command_bench.dnl(nominal_thresholds()) == pytest.approx(0.0, abs=1e-9)


def test_dnl_one_code_twice_as_wide():
    thresholds = nominal_thresholds()
    thresholds[10:] += LSB
    # code 10 is two LSB wide, and the mean width of the 62 codes is 63/62 LSB
    assert command_bench.dnl(thresholds) == pytest.approx(2 * 62 / 63 - 1)
    narrow = nominal_thresholds()
    narrow[10:] -= LSB / 2
    assert command_bench.dnl(narrow) == pytest.approx(1 - 0.5 * 62 / 61.5)


def test_dnl_reads_the_comparator_offset_through_the_gain(tmp_path):
    off_c = np.zeros(63)
    off_c[10:] = 20.0 * LSB
    (tmp_path / "model.params").write_text(params_text(off_c=off_c))
    thresholds = command_bench.static_thresholds(command_bench.read_params(tmp_path / "model.params"))
    assert thresholds[10] - thresholds[9] == pytest.approx(2 * LSB)
    assert command_bench.dnl(thresholds) == pytest.approx(2 * 62 / 63 - 1)


def test_dnl_needs_rising_thresholds():
    with pytest.raises(command_bench.BenchError):
        command_bench.dnl(-nominal_thresholds())
    with pytest.raises(command_bench.BenchError):
        command_bench.dnl(nominal_thresholds()[:40])


# parameter file

def test_read_params(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(params_text())
    params = command_bench.read_params(path)
    assert params["t_s"] == 3e-10
    assert command_bench.path_values(params, "t_dc")[31] == 0.0


@pytest.mark.parametrize("extra, message", [("t_s 1e-10\n", "twice"), ("t_q\n", "name value"),
                                            ("f3_hz fast\n", "not a number"), ("f3_hz nan\n", "not finite")])
def test_garbled_params_fail(tmp_path, extra, message):
    path = tmp_path / "model.params"
    path.write_text(params_text(extra=extra))
    with pytest.raises(command_bench.BenchError, match=message):
        command_bench.read_params(path)


def test_missing_params_fail(tmp_path):
    with pytest.raises(command_bench.BenchError, match="cannot read"):
        command_bench.read_params(tmp_path / "model.params")
    (tmp_path / "empty.params").write_text("# nothing\n")
    with pytest.raises(command_bench.BenchError, match="no parameters"):
        command_bench.read_params(tmp_path / "empty.params")
    (tmp_path / "short.params").write_text(params_text().replace("gain_17 20\n", ""))
    params = command_bench.read_params(tmp_path / "short.params")
    with pytest.raises(command_bench.BenchError, match="gain_17"):
        command_bench.static_thresholds(params)
    with pytest.raises(command_bench.BenchError, match="f9_hz"):
        command_bench.param(params, "f9_hz")


def test_model_codes_garbled_fail(tmp_path):
    word = "1" * 32 + "0" * 31
    good = "".join(f"{index} {FIRST + index * PERIOD!r} 32 {word}\n" for index in range(4))
    path = tmp_path / "model.codes"
    path.write_text(good)
    edges, codes = command_bench.read_model_codes(path, 4)
    assert codes.tolist() == [32] * 4 and edges[1] == pytest.approx(FIRST + PERIOD)
    for text in (good.replace(" 32 ", " 31 ", 1), good.replace("\n3 ", "\n4 "), "".join(good.splitlines(True)[:3])):
        path.write_text(text)
        with pytest.raises(command_bench.BenchError):
            command_bench.read_model_codes(path, 4)


# the decks' stimulus

def corner_scope(text):
    return command_bench.deck_scope(text, {"vdd": 1.8, "vddd": 1.8})


def test_ramp_deck_stimulus():
    text = (ROOT / "benches" / "ramp.sp").read_text()
    scope = corner_scope(text)
    assert command_bench.deck_clock(text, scope) == pytest.approx((FIRST, PERIOD))
    times, values, vcm = command_bench.deck_ramp(text, scope)
    assert vcm == pytest.approx(1.2)
    assert np.interp([0, 12e-9, 524e-9, 1036e-9, 1045e-9], times, values) == pytest.approx([-0.5, -0.5, 0, 0.5, 0.5])


def test_sine_deck_stimulus():
    text = (ROOT / "benches" / "sine.sp").read_text()
    peak, frequency, phase_deg, vcm = command_bench.deck_sine(text, corner_scope(text))
    assert (peak, frequency, phase_deg, vcm) == pytest.approx((0.49, 31 / (64 * PERIOD), 17, 1.2))


def test_deck_parameters_and_their_errors():
    text = "* title\n.param a=2n b={a*4+1p}\n+ c=1meg\nv1 x 0 pulse(0 {b} 1m 2u)\n.control\n.param a=5\n.endc\n"
    scope = command_bench.deck_scope(text, {})
    assert scope["b"] == pytest.approx(8.001e-9)
    assert scope["c"] == pytest.approx(1e6)
    assert command_bench.source(text, scope, "v1", "pulse") == pytest.approx([0, 8.001e-9, 1e-3, 2e-6])
    with pytest.raises(command_bench.BenchError, match="no source"):
        command_bench.source(text, scope, "v2", "pulse")
    with pytest.raises(command_bench.BenchError, match="not a sin source"):
        command_bench.source(text, scope, "v1", "sin")
    with pytest.raises(command_bench.BenchError, match="does not define"):
        command_bench.deck_scope("* title\n.param a={nothing*2}\n", {})


def test_sine_deck_must_be_differential():
    text = "* title\nvinp a 0 sin(1.2 0.245 61e6 0 0 17)\nvinn b 0 sin(1.2 0.245 61e6 0 0 17)\n"
    with pytest.raises(command_bench.BenchError, match="differential"):
        command_bench.deck_sine(text, {})


# deck composition and runs

def test_composed_deck_takes_the_array_from_the_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = command_bench.compose_deck("benches/ramp.sp", tmp_path, header, netlist)
    lines = deck.read_text().splitlines()
    assert lines[0] == (ROOT / "benches" / "ramp.sp").read_text().splitlines()[0]
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes == [str(tmp_path / "nesaf_core.spice"), str(ROOT / "benches" / "th_load.spice")]
    core = (tmp_path / "nesaf_core.spice").read_text()
    assert "nesaf_pre1_array.spice" not in core
    assert core.count(".subckt nesaf_core ") == 1


def spiceinit_of(folder):
    return (folder / ".spiceinit").read_text()


def test_transistor_run_reads_its_raw(tmp_path):
    shutil.copy(CASES / "command_rc.sp", tmp_path)
    data = command_bench.run_transistors(tmp_path, "command_rc.sp", "command_rc.raw", "27")
    assert max(data["clk"]) == pytest.approx(1.8, abs=0.01)
    assert "set num_threads=1" in spiceinit_of(tmp_path)
    assert f"'{ROOT}'" in spiceinit_of(tmp_path)


def test_transistor_run_at_another_temperature_fails(tmp_path):
    shutil.copy(CASES / "command_rc.sp", tmp_path)
    with pytest.raises(command_bench.BenchError, match="not at the corner"):
        command_bench.run_transistors(tmp_path, "command_rc.sp", "command_rc.raw", "85")


def test_failed_transistor_run_fails(tmp_path):
    shutil.copy(CASES / "command_broken.sp", tmp_path)
    (tmp_path / "command_rc.raw").write_text("stale")
    with pytest.raises(command_bench.BenchError):
        command_bench.run_transistors(tmp_path, "command_broken.sp", "command_rc.raw")
    assert not (tmp_path / "command_rc.raw").exists()


def test_transistor_run_without_its_raw_fails(tmp_path):
    shutil.copy(CASES / "command_rc.sp", tmp_path)
    with pytest.raises(command_bench.BenchError, match="wrote no"):
        command_bench.run_transistors(tmp_path, "command_rc.sp", "other.raw")


def test_clock_timing_reads_clk_before_ck():
    time = np.linspace(0, 40e-9, 40001)
    clk = 1.8 * ((time % PERIOD) < PERIOD / 2) * (time > 1e-9)
    data = {"time": time, "clk": clk}
    ck_edges = np.array([8.2e-9, 16.2e-9, 24.2e-9])
    leading, delay = command_bench.clock_timing(data, ck_edges, PERIOD, 0.9)
    assert leading == pytest.approx([8e-9, 16e-9, 24e-9], abs=2e-12)
    assert delay == pytest.approx(0.2e-9, abs=2e-12)
    with pytest.raises(bench_env.BenchEnvError, match="clk"):
        command_bench.clock_timing({"time": time}, ck_edges, PERIOD, 0.9)
    with pytest.raises(command_bench.BenchError, match="half a period"):
        command_bench.clock_timing(data, ck_edges + 4.5e-9, PERIOD, 0.9)


def test_run_logged_fails_on_exit_status_and_time_out(tmp_path):
    command_bench.run_logged([sys.executable, "-c", "print('fine')"], tmp_path / "ok.log", 1)
    assert (tmp_path / "ok.log").read_text() == "fine\n"
    with pytest.raises(command_bench.BenchError, match="exited with 3"):
        command_bench.run_logged([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "bad.log", 1)
    with pytest.raises(command_bench.BenchError, match="had not finished"):
        command_bench.run_logged([sys.executable, "-c", "import time; time.sleep(60)"], tmp_path / "slow.log", 0.02)


def test_command_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for arguments in (["sndr", "--samples", "4096", "--cycles", "1999", "--peak", "0.49"],
                      ["ramp", "--samples", "128"], ["sine", "--samples", "64", "--cycles", "31"]):
        result = subprocess.run([sys.executable, "scripts/command_bench.py", *arguments], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert "SIGNOFF_DIR" in result.stderr
        assert " = " not in result.stdout


# the encoder's replay

def test_waveform_corners_keep_edges_and_drop_flat_runs():
    times = np.arange(11) * 1e-10
    values = np.array([0, 0, 0, 0, 0.5, 1.0, 1.5, 1.8, 1.8, 1.8, 1.8])
    kept = command_bench.waveform_corners(times, values, 0.09, 1.71)
    assert list(kept) == [0, 3, 4, 5, 6, 7, 10]
    rebuilt = np.interp(times, times[kept], values[kept])
    assert np.max(np.abs(rebuilt - values)) < command_bench.REPLAY_TOLERANCE


def test_replay_deck_drives_every_port():
    times = np.linspace(0.0, 4e-9, 41)
    data = {"time": times, "clk": np.where(times > 1e-9, 1.8, 0.0), "rst_n": np.full(41, 1.8)}
    data |= {f"th{bit}": np.zeros(41) for bit in range(1, 64)}
    deck = command_bench.replay_deck(data, 1.8)
    sources = [line.split()[0] for line in deck.splitlines() if line.startswith("v")]
    assert sources == ["vclk", "vrst_n"] + [f"vth{bit}" for bit in range(1, 64)]
    instance = next(line for line in deck.splitlines() if line.startswith("xencoder"))
    assert instance.split()[1:3] == ["clk", "rst_n"]
    assert instance.split()[-7:] == ["d0", "d1", "d2", "d3", "d4", "d5", "nesaf_encoder_dig"]
    assert "tran 20p 4e-09 0 100p" in deck


def test_replay_deck_needs_rst_n():
    times = np.linspace(0.0, 4e-9, 5)
    data = {"time": times, "clk": np.zeros(5)} | {f"th{bit}": np.zeros(5) for bit in range(1, 64)}
    with pytest.raises(bench_env.BenchEnvError):
        command_bench.replay_deck(data, 1.8)


def test_with_params_replaces_one_value():
    text = "* deck\n.param vcm=1.2 vpeak=0.49 phase=17\nvinp a 0 sin(0 1 1 0 0 {phase})\n"
    changed = command_bench.with_params(text, {"phase": "19.8125"})
    assert ".param vcm=1.2 vpeak=0.49 phase=19.8125" in changed
    assert "{phase}" in changed


def test_with_params_needs_exactly_one_definition():
    with pytest.raises(command_bench.BenchError):
        command_bench.with_params("* deck\n.param vcm=1.2\n", {"phase": "19"})
    with pytest.raises(command_bench.BenchError):
        command_bench.with_params("* deck\n.param phase=1\n.param phase=2\n", {"phase": "19"})
