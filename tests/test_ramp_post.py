import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ramp_post  # noqa: E402
import rawfile  # noqa: E402
import thermometer  # noqa: E402

RAMP = ROOT / "tests" / "cases" / "ramp_small.raw"

# The deck's loads: 1 kohm and 2 kohm on 1.8 V, 10 kohm plus a 1 mA half-period pulse on vddd,
# 7 kohm between the references and 8 kohm on a 0.8 V bias source
P_PRE1 = 1.8 ** 2 / 1e3 * 1e3
P_PRE2 = 1.8 ** 2 / 2e3 * 1e3
P_COMP = (1.8 ** 2 / 10e3 + 1.8 * 0.5e-3) * 1e3
P_LADDER = (1.47344 - 0.92656) ** 2 / 7e3 * 1e3
P_BIAS = 0.8 ** 2 / 8e3 * 1e3

EXPECTED = {
    "missing_codes": 59,
    "bubbles": 1,
    "nonmonotonic": 2,
    "codes_seen": 5,
    "th_late_ns": 1.4,
    "th_early_ns": 0.3,
    "power_mw": P_PRE1 + P_PRE2 + P_COMP + P_LADDER + P_BIAS,
    "p_pre1_mw": P_PRE1,
    "p_pre2_mw": P_PRE2,
    "p_comp_mw": P_COMP,
    "p_ladder_mw": P_LADDER,
}


def run(folder=None, arguments=("--samples", "5"), environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env["SIGNOFF_VDDD"] = "1.8"
    env.update(environment or {})
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, "scripts/ramp_post.py", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def bench_folder(tmp_path, data=None):
    folder = tmp_path / "run"
    folder.mkdir()
    if data is None:
        shutil.copy(RAMP, folder / "ramp.raw")
    else:
        write_raw(folder / "ramp.raw", data)
    return folder


def write_raw(path, data):
    names = list(data)
    values = np.column_stack([data[name] for name in names])
    header = ["Title: test copy", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


def ramp_data():
    return rawfile.read(RAMP)


def assert_figures(figures, expected=EXPECTED):
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_whole_command(tmp_path):
    result, figures = run(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert_figures(figures)
    assert "missing codes 1 3 6 7" in result.stderr


def test_raw_option(tmp_path):
    result, figures = run(arguments=("--raw", str(RAMP), "--samples", "5"))
    assert result.returncode == 0, result.stderr
    assert_figures(figures)


def test_start_skips_a_sample(tmp_path):
    result, figures = run(bench_folder(tmp_path), ("--samples", "4", "--start", "7e-9"))
    assert result.returncode == 0, result.stderr
    assert figures["codes_seen"] == 4
    assert figures["missing_codes"] == 60
    assert figures["bubbles"] == 1
    assert figures["nonmonotonic"] == 2
    assert figures["p_comp_mw"] == pytest.approx(P_COMP, rel=1e-6)


def test_rising_edges_would_read_other_codes():
    # TH changes after the rising edge, so reading there gives the cycle before and a different count
    data = ramp_data()
    time = data["time"]
    rising = thermometer.edges(time, rawfile.vector(data, "ck"), 0.9, "rising")[:5]
    bits = np.column_stack([thermometer.digitise(time, rawfile.vector(data, f"th{bit}"), rising, 0.9)
                            for bit in range(1, 64)])
    codes = thermometer.codes(bits)
    assert len(set(codes.tolist())) != EXPECTED["codes_seen"]
    assert len(thermometer.missing_codes(codes)) != EXPECTED["missing_codes"]

    figures, codes = ramp_post.measure(data, 5)
    assert codes.tolist() == [2, 5, 4, 63, 0]


def test_current_sign_matters(tmp_path):
    data = ramp_data()
    data["i(i_vdd1)"] = -data["i(i_vdd1)"]
    result, figures = run(bench_folder(tmp_path, data))
    assert result.returncode == 0, result.stderr
    assert figures["p_pre1_mw"] == pytest.approx(-P_PRE1, rel=1e-6)
    assert figures["p_pre1_mw"] != pytest.approx(EXPECTED["p_pre1_mw"], rel=1e-3)


def test_ladder_is_net_power():
    figures, _ = ramp_post.measure(ramp_data(), 5)
    gross = (1.47344 + 0.92656) * (1.47344 - 0.92656) / 7e3 * 1e3
    assert figures["p_ladder_mw"] == pytest.approx(P_LADDER, rel=1e-6)
    assert figures["p_ladder_mw"] != pytest.approx(gross, rel=1e-2)


def test_power_uses_whole_periods():
    time = np.linspace(0, 40, 4001)
    voltage = np.ones_like(time)
    current = -np.where((time % 8) < 4, 1.0, 0.0)
    assert ramp_post.mean_power(time, voltage, current, 2.0, 34.0) == pytest.approx(0.5, rel=1e-3)
    assert ramp_post.mean_power(time, voltage, current, 0.0, 36.0) == pytest.approx(20 / 36, rel=1e-3)


@pytest.mark.parametrize("late_first", [True, False])
def test_th_timing_both_orders(late_first):
    time = np.linspace(0, 20, 2001)
    starts, ends = np.array([0.0, 10.0]), np.array([10.0, 20.0])
    late = np.where(time > 10.0 + 3.0, 1.8, 0.0)
    early = np.where(time > 1.0, 1.8, 0.0)
    middle = np.where(time > 10.0 + 2.0, 1.8, 0.0)
    waves = [late, middle, early] if late_first else [early, middle, late]
    result_late, result_early = ramp_post.th_timing(time, waves, 0.9, starts, ends)
    assert result_late == pytest.approx(3.0 + 0.005)
    assert result_early == pytest.approx(1.0 + 0.005)

    # crossings before the first sampled cycle are not counted
    result_late, result_early = ramp_post.th_timing(time, waves, 0.9, np.array([2.0, 10.0]), ends)
    assert result_late == pytest.approx(3.0 + 0.005)
    assert result_early == pytest.approx(2.0 + 0.005)


def test_fewer_edges_than_asked_fails(tmp_path):
    result, figures = run(bench_folder(tmp_path), ("--samples", "6"))
    assert result.returncode != 0
    assert figures == {}
    assert "falling edges" in result.stderr


def test_missing_vector_fails(tmp_path):
    data = ramp_data()
    del data["v(th17)"]
    result, figures = run(bench_folder(tmp_path, data))
    assert result.returncode != 0 and figures == {}
    assert "th17" in result.stderr


def test_missing_current_fails(tmp_path):
    data = ramp_data()
    del data["i(i_ibias)"]
    result, figures = run(bench_folder(tmp_path, data))
    assert result.returncode != 0 and figures == {}
    assert "i_ibias" in result.stderr


def test_nan_fails(tmp_path):
    data = ramp_data()
    data["i(i_vdd2)"][40] = np.nan
    result, figures = run(bench_folder(tmp_path, data))
    assert result.returncode != 0 and figures == {}
    assert "i_vdd2" in result.stderr


def test_no_clock_edges_fails(tmp_path):
    data = ramp_data()
    data["v(ck)"] = np.zeros_like(data["v(ck)"])
    result, figures = run(bench_folder(tmp_path, data))
    assert result.returncode != 0 and figures == {}
    assert "no rising" in result.stderr


def test_supply_level_is_used(tmp_path):
    # with vddd at 4 V the 1.8 V clock never crosses 2 V
    result, figures = run(bench_folder(tmp_path), environment={"SIGNOFF_VDDD": "4.0"})
    assert result.returncode != 0 and figures == {}


def test_bad_supply_level_fails(tmp_path):
    result, figures = run(bench_folder(tmp_path), environment={"SIGNOFF_VDDD": "typical"})
    assert result.returncode != 0 and figures == {}


def test_garbled_raw_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ramp.raw").write_bytes(RAMP.read_bytes()[:-100])
    result, figures = run(folder)
    assert result.returncode != 0 and figures == {}
    assert "truncated" in result.stderr


def test_missing_inputs_fail(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == {}
    result, figures = run(None)
    assert result.returncode != 0 and figures == {}
    assert "SIGNOFF_DIR" in result.stderr
    result, figures = run(bench_folder(tmp_path), arguments=())
    assert result.returncode != 0 and figures == {}


@pytest.mark.parametrize("late_first", [True, False])
def test_th_timing_late_in_first_cycle(late_first):
    time = np.linspace(0, 20, 2001)
    starts, ends = np.array([0.0, 10.0]), np.array([10.0, 20.0])
    late = np.where(time > 7.0, 1.8, 0.0)
    early = np.where(time > 10.5, 1.8, 0.0)
    waves = [late, early] if late_first else [early, late]
    result_late, result_early = ramp_post.th_timing(time, waves, 0.9, starts, ends)
    assert result_late == pytest.approx(7.005)
    assert result_early == pytest.approx(0.505)


def test_missing_supply_fails(tmp_path):
    result, figures = run(bench_folder(tmp_path), environment={"SIGNOFF_VDDD": None})
    assert result.returncode != 0
    assert "SIGNOFF_VDDD" in result.stderr
    assert figures == {}
