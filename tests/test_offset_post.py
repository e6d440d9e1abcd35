import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_post  # noqa: E402

LOG = ROOT / "tests" / "cases" / "offset_bisect.log"


def run(arguments=(), folder=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "scripts/offset_post.py", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def bisection_log(threshold, low=-0.05, high=0.05, steps=10):
    """Lines of an ideal bisection about threshold, as the offset deck prints them."""
    lines = [f"bisect 1 {low:g} 0", f"bisect 2 {high:g} 1"]
    for step in range(3, steps + 1):
        middle = 0.5 * (low + high)
        decision = int(middle > threshold)
        lines.append(f"bisect {step} {middle:.9g} {decision}")
        if decision:
            high = middle
        else:
            low = middle
    return lines


def write_log(tmp_path, lines):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("\n".join(["Circuit: offset", *lines, "Note: done"]) + "\n")
    return folder


def test_ngspice_log():
    # the deck's comparator trips at 3.3 mV; ten steps from +-50 mV end on [3.125, 3.51562] mV
    result, figures = run(("--log", str(LOG)))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(3.32031, abs=1e-4)
    assert figures["bracket_mv"] == pytest.approx(0.390625, abs=1e-4)


def test_nominal_is_subtracted():
    result, figures = run(("--log", str(LOG), "--nominal", "0.001"))
    assert figures["offset_mv"] == pytest.approx(2.32031, abs=1e-4)


@pytest.mark.parametrize("threshold", [-0.0071, 0.0123])
def test_sign_of_offset(tmp_path, threshold):
    result, figures = run(folder=write_log(tmp_path, bisection_log(threshold, steps=14)))
    assert result.returncode == 0, result.stderr
    bracket = 100 / 2 ** 12
    assert figures["bracket_mv"] == pytest.approx(bracket, rel=1e-5)
    assert figures["offset_mv"] == pytest.approx(threshold * 1e3, abs=bracket / 2)


def test_high_end_first(tmp_path):
    lines = bisection_log(0.0033)
    lines[0], lines[1] = lines[1].replace("bisect 2", "bisect 1"), lines[0].replace("bisect 1", "bisect 2")
    result, figures = run(folder=write_log(tmp_path, lines))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(3.32031, abs=1e-4)


def test_exponent_format_accepted():
    lines = ["bisect 1.000000e+00 -5.000000e-02 0.000000e+00", "bisect 2 5.000000e-02 1.000000e+00",
             "bisect 3 0.000000e+00 1"]
    assert offset_post.bisect(offset_post.parse(lines)) == (-0.05, 0.0)


def broken(change):
    lines = bisection_log(0.0033)
    change(lines)
    return lines


def flip(index):
    def change(lines):
        fields = lines[index].split()
        fields[3] = "0" if fields[3] == "1" else "1"
        lines[index] = " ".join(fields)
    return change


@pytest.mark.parametrize("lines, message", [
    (broken(flip(5)), "midpoint"),
    (broken(flip(8)), "midpoint"),
    (broken(flip(1)), "both decide"),
    (broken(flip(0)), "both decide"),
    (broken(lambda lines: lines.__delitem__(4)), "consecutively"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 4 0.02")), "not 'bisect"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 4 0.025 2")), "bad step"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 4 nan 1")), "bad step"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 4 0.03 1")), "midpoint"),
    (broken(lambda lines: lines.extend(bisection_log(0.0033)[:3])), "consecutively"),
    (["bisect 1 0.05 0", "bisect 2 -0.05 1", "bisect 3 0 1"], "not above"),
    (["bisect 1 -0.05 0", "bisect 2 0.05 1"], "at least 3"),
    ([], "at least 3"),
])
def test_inconsistent_steps_fail(tmp_path, lines, message):
    result, figures = run(folder=write_log(tmp_path, lines))
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    result, figures = run(folder=tmp_path)
    assert result.returncode != 0 and figures == {}
    result, figures = run()
    assert result.returncode != 0 and figures == {}
    assert "SIGNOFF_DIR" in result.stderr
