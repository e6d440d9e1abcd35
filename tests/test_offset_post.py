import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_post  # noqa: E402

LOG = ROOT / "tests" / "cases" / "offset_search.log"
CELL = 6e-3 / 64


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


def search_log(threshold, centre=0.0):
    """Lines of the offset deck's search about centre, for a comparator that trips above threshold."""
    lines = []
    low, high, low_known, high_known = 16, 48, False, False
    while len(lines) < 16:
        if high - low > 1:
            index = (low + high) // 2
        elif not low_known:
            index = low
        elif not high_known:
            index = high
        else:
            break
        vin = centre + (index - 32) * CELL
        decision = int(vin > threshold)
        lines.append(f"bisect {len(lines)} {vin:.6g} {decision}")
        if index == low:
            if decision:
                if low == 0:
                    break
                high, high_known, low, low_known = low, True, low - 16, False
            else:
                low_known = True
        elif index == high:
            if not decision:
                if high == 64:
                    break
                low, low_known, high, high_known = high, True, high + 16, False
            else:
                high_known = True
        elif decision:
            high, high_known = index, True
        else:
            low, low_known = index, True
    return lines


def write_log(tmp_path, lines):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("\n".join(["Circuit: offset", *lines, "Note: done"]) + "\n")
    return folder


def test_ngspice_log():
    # the deck's comparator trips at 2.7 mV, 1.7 mV above the crossing, so the search moves out once
    result, figures = run(("--log", str(LOG)))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(2.734375, abs=1e-5)
    assert figures["bracket_mv"] == pytest.approx(CELL * 1e3, abs=1e-5)


def test_nominal_is_subtracted():
    result, figures = run(("--log", str(LOG), "--nominal", "0.001"))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(1.734375, abs=1e-5)


@pytest.mark.parametrize("threshold", [-2.96e-3, -2.0e-3, -1.45e-3, -0.31e-3, 0.02e-3, 1.1e-3, 1.47e-3, 2.5e-3, 2.99e-3])
def test_threshold_is_found(tmp_path, threshold):
    centre = -1.2e-3
    lines = search_log(centre + threshold, centre)
    result, figures = run(folder=write_log(tmp_path, lines))
    assert result.returncode == 0, result.stderr
    assert figures["bracket_mv"] == pytest.approx(CELL * 1e3, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx((centre + threshold) * 1e3, abs=CELL * 1e3 / 2 + 1e-6)


def test_typical_search_is_five_steps():
    assert len(search_log(0.3e-3)) == 5


def test_exponent_format_accepted():
    lines = ["bisect 0.000000e+00 -1.000000e-03 0.000000e+00", "bisect 1 -9.0625E-04 1.000000e+00"]
    assert offset_post.bracket(offset_post.parse(lines)) == (-1e-3, -9.0625e-4)


@pytest.mark.parametrize("threshold, seen", [(3.2e-3, "0"), (-3.2e-3, "1")])
def test_threshold_outside_the_grid_fails(tmp_path, threshold, seen):
    lines = search_log(threshold)
    result, figures = run(folder=write_log(tmp_path, lines))
    assert result.returncode != 0 and figures == {}
    assert f"every step decides {seen}" in result.stderr


def broken(change):
    lines = search_log(0.4e-3)
    change(lines)
    return lines


def flip(index):
    def change(lines):
        fields = lines[index].split()
        fields[3] = "0" if fields[3] == "1" else "1"
        lines[index] = " ".join(fields)
    return change


@pytest.mark.parametrize("lines, message", [
    (broken(flip(1)), "not above"),
    (broken(lambda lines: lines.pop()), "wider than"),
    (broken(lambda lines: lines.__delitem__(2)), "numbered"),
    (broken(lambda lines: lines.append(f"bisect {len(lines)} " + " ".join(lines[2].split()[2:]))), "again"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 3 0.02")), "not 'bisect"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 3 0.025 2")), "bad step"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 3 nan 1")), "bad step"),
    (broken(lambda lines: lines.__setitem__(3, "bisect 3.5 0.025 1")), "bad step"),
    (["bisect 0 0.001 0", "bisect 1 0.0009 1"], "not above"),
    (["bisect 0 0 0"], "every step decides 0"),
    ([], "no search steps"),
])
def test_inconsistent_steps_fail(tmp_path, lines, message):
    result, figures = run(folder=write_log(tmp_path, lines))
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_wider_cell_can_be_allowed(tmp_path):
    lines = ["bisect 0 0.001 0", "bisect 1 0.002 1"]
    result, figures = run(("--cell", "1e-3"), folder=write_log(tmp_path, lines))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(1.5)


def test_missing_log_fails(tmp_path):
    result, figures = run(folder=tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "cannot read" in result.stderr
    result, figures = run()
    assert result.returncode != 0 and figures == {}
    assert "SIGNOFF_DIR" in result.stderr
