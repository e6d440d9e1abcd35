import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rawfile  # noqa: E402

CASES = ROOT / "tests" / "cases"
BINARY = CASES / "raw_rc_binary.raw"
ASCII = CASES / "raw_rc_ascii.raw"


def test_binary_and_ascii_agree():
    binary = rawfile.read(BINARY)
    ascii_ = rawfile.read(ASCII)
    assert list(binary) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert list(ascii_) == list(binary)
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_rc_step_known_answer(path):
    data = rawfile.read(path)
    time, vin, vout = data["time"], data["v(in)"], data["v(out)"]

    # 1 kohm, 1 pF, input ramps 0 to 1 V from 1 ns to 1.1 ns and stays high until 5.1 ns
    tau, t1, rise = 1e-9, 1e-9, 0.1e-9
    expected = 1 - tau / rise * np.expm1(rise / tau) * np.exp(-(5.1e-9 - t1) / tau)
    assert np.interp(5.1e-9, time, vout) == pytest.approx(expected, abs=2e-3)
    assert np.interp(3e-9, time, vin) == pytest.approx(1.0)

    # ngspice's source current flows into the + terminal, so a delivering source reads negative
    current = data["i(v1)"]
    np.testing.assert_allclose(current, -(vin - vout) / 1e3, rtol=1e-6, atol=1e-12)
    assert current[np.argmin(np.abs(time - 1.5e-9))] < 0


def test_vector_lookup():
    data = rawfile.read(BINARY)
    assert rawfile.vector(data, "OUT") is data["v(out)"]
    assert rawfile.vector(data, "v1") is data["i(v1)"]
    assert rawfile.vector(data, "time") is data["time"]
    with pytest.raises(KeyError):
        rawfile.vector(data, "th1")
    both = {"time": data["time"], "v(x)": data["v(in)"], "i(x)": data["i(v1)"]}
    with pytest.raises(rawfile.RawFileError, match="ambiguous"):
        rawfile.vector(both, "x")


def test_names_lower_case(tmp_path):
    content = BINARY.read_bytes().replace(b"\tv(out)\t", b"\tV(OUT)\t", 1)
    path = tmp_path / "upper.raw"
    path.write_bytes(content)
    assert "v(out)" in rawfile.read(path)


def _garble(tmp_path, source, change):
    path = tmp_path / "garbled.raw"
    path.write_bytes(change(source.read_bytes()))
    return path


@pytest.mark.parametrize("source, change, message", [
    (BINARY, lambda b: b[:-8], "truncated"),
    (BINARY, lambda b: b[:len(b) // 2], "truncated"),
    (BINARY, lambda b: b + b"\0" * 8, "after the data"),
    (BINARY, lambda b: b + b, "after the data"),
    (BINARY, lambda b: b.replace(b"No. Points: 75", b"No. Points: 76"), "truncated"),
    (BINARY, lambda b: b.replace(b"No. Variables: 4", b"No. Variables: 5"), "variable lines"),
    (BINARY, lambda b: b.replace(b"Flags: real", b"Flags: complex"), "flags"),
    (BINARY, lambda b: b.replace(b"Transient Analysis", b"AC Analysis"), "not a transient"),
    (BINARY, lambda b: b.replace(b"\t1\tv(in)", b"\t1\tv(out)"), "named twice"),
    (BINARY, lambda b: b.replace(b"\t0\ttime", b"\t0\tv(ck)"), "not time"),
    (BINARY, lambda b: b.replace(b"Binary:", b"Bunary:"), "Binary"),
    (BINARY, lambda b: b.replace(b"Plotname:", b"Plotnome:"), "unexpected header line"),
    (BINARY, lambda b: b"", "empty"),
    (ASCII, lambda b: b[:b.rindex(b"\n", 0, len(b) - 2)], "truncated"),
    (ASCII, lambda b: b + b" 75\t1.0\n\t1.0\n\t1.0\n\t1.0\n", "after the data"),
    (ASCII, lambda b: b.replace(b" 7\t", b" 8\t", 1), "out of sequence"),
    (ASCII, lambda b: b.replace(b"0.000000000000000e+00", b"0.0000000000000x0e+00", 1), "not a real number"),
    (ASCII, lambda b: b.replace(b"Variables:", b"Variabels:"), "unexpected header line"),
])
def test_garbled_files_fail(tmp_path, source, change, message):
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(_garble(tmp_path, source, change))


def test_time_backwards_fails(tmp_path):
    content = bytearray(BINARY.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    values = np.frombuffer(bytes(content[start:]), dtype="<f8").reshape(-1, 4).copy()
    values[10, 0] = values[20, 0]
    path = tmp_path / "backwards.raw"
    path.write_bytes(bytes(content[:start]) + values.tobytes())
    with pytest.raises(rawfile.RawFileError, match="backwards"):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "nothing.raw")


def test_text_file_fails(tmp_path):
    path = tmp_path / "deck.raw"
    shutil.copy(CASES / "raw_rc.sp", path)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
