import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import thermometer  # noqa: E402


def word(ones, holes=(), extra=()):
    bits = np.zeros(63, dtype=int)
    bits[:ones] = 1
    for bit in holes:
        bits[bit - 1] = 0
    for bit in extra:
        bits[bit - 1] = 1
    return bits


def test_codes_count_ones():
    words = np.array([word(0), word(1), word(17), word(63), word(5, holes=[3])])
    assert thermometer.codes(words).tolist() == [0, 1, 17, 63, 4]


def test_one_bubble_counts_once():
    words = np.array([word(3), word(6, holes=[4]), word(7), word(8)])
    assert thermometer.bubbles(words).tolist() == [1]


@pytest.mark.parametrize("bits", [
    word(0, extra=[2]),          # one that does not start at TH1
    word(0, extra=[63]),
    word(62, holes=[1]),
    word(10, extra=[12]),        # a one above the first zero
])
def test_bubbles_of_every_kind(bits):
    words = np.array([word(0), bits, word(63)])
    assert thermometer.bubbles(words).tolist() == [1]
    assert thermometer.clean(words).tolist() == [True, False, True]


def test_clean_words_have_no_bubble():
    words = np.array([word(code) for code in range(64)])
    assert thermometer.bubbles(words).size == 0


def test_missing_code_is_named():
    codes = [code for code in range(64) if code != 37]
    assert thermometer.missing_codes(codes) == [37]
    assert thermometer.missing_codes(list(range(64))) == []
    assert thermometer.missing_codes([0, 63]) == list(range(1, 63))


def test_falling_code_counts():
    assert thermometer.nonmonotonic([1, 2, 2, 1, 3, 4]).tolist() == [3]
    assert thermometer.nonmonotonic([5, 4, 3]).tolist() == [1, 2]
    assert thermometer.nonmonotonic([0, 0, 1, 1, 63]).tolist() == []


@pytest.mark.parametrize("bits", [np.zeros((4, 62)), np.zeros(63), np.full((2, 63), 2)])
def test_bad_words_fail(bits):
    with pytest.raises(ValueError):
        thermometer.codes(bits)


def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    rising = thermometer.edges(time, wave, 0.9, "rising")
    falling = thermometer.edges(time, wave, 0.9, "falling")
    assert rising.tolist() == [1.5]
    assert falling.tolist() == [3.5]

    # unequal slopes, so a swapped interpolation would move the answer
    wave = np.array([0.0, 0.0, 1.2, 1.8, 0.0, 0.0])
    assert thermometer.edges(time, wave, 0.9, "rising").tolist() == pytest.approx([1.75])
    assert thermometer.edges(time, wave, 0.3, "falling").tolist() == pytest.approx([3 + 1.5 / 1.8])
    with pytest.raises(ValueError):
        thermometer.edges(time, wave, 0.9, "both")


def test_digitise_at_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0])
    levels = thermometer.digitise(time, wave, [0.4, 0.6, 2.4, 2.6], 0.9)
    assert levels.tolist() == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        thermometer.digitise(time, wave, [3.5], 0.9)
