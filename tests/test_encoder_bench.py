import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import encoder_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDDD = 1.8


def thermometer(code):
    return [1 if k <= code else 0 for k in range(1, 64)]


# Gray code and bubble correction

def test_gray_known_words():
    assert [encoder_bench.gray(code) for code in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert encoder_bench.gray(63) == 0b100000
    assert encoder_bench.gray(32) == 0b110000
    # neighbouring codes differ in exactly one bit
    for code in range(63):
        assert bin(encoder_bench.gray(code) ^ encoder_bench.gray(code + 1)).count("1") == 1


def test_majority_count_of_clean_words():
    for code in range(64):
        assert encoder_bench.majority_count(thermometer(code)) == code


def test_majority_fills_a_zero_and_clears_a_one():
    word = thermometer(40)
    word[30 - 1] = 0
    assert encoder_bench.majority_count(word) == 40
    word = thermometer(10)
    word[50 - 1] = 1
    assert encoder_bench.majority_count(word) == 10


def test_majority_uses_the_fixed_ends():
    # TH_0 = 1 fills a zero at TH1, TH_64 = 0 clears a one at TH63
    word = thermometer(63)
    word[0] = 0
    assert encoder_bench.majority_count(word) == 63
    word = thermometer(0)
    word[62] = 1
    assert encoder_bench.majority_count(word) == 0


def test_majority_leaves_a_double_bubble():
    word = thermometer(40)
    word[20 - 1] = 0
    word[21 - 1] = 0
    assert encoder_bench.majority_count(word) == 38


# testbench results

GOOD_RESULTS = (CASES / "encoder_results.txt").read_text()


def test_results_parse_and_match_the_plan():
    results = encoder_bench.parse_results(GOOD_RESULTS)
    assert results["words_checked"] == 510
    assert results["double_bubble_errors"] == 89
    encoder_bench.check_plan(results)


@pytest.mark.parametrize("text", [
    "",
    GOOD_RESULTS.replace("end\n", ""),
    GOOD_RESULTS.replace("failures 0\n", "failures zero\n"),
    GOOD_RESULTS.replace("failures 0\n", "failures -1\n"),
    GOOD_RESULTS.replace("failures 0\n", "failures 0 0\n"),
    GOOD_RESULTS.replace("reset_unknowns 0\n", ""),
    GOOD_RESULTS.replace("reset_unknowns 0\n", "reset_unknowns 0\nreset_unknowns 0\n"),
    GOOD_RESULTS.replace("end\n", "glitches 3\nend\n"),
    GOOD_RESULTS[:60],
])
def test_garbled_results_fail(text):
    with pytest.raises(encoder_bench.BenchError):
        encoder_bench.parse_results(text)


@pytest.mark.parametrize("old, new", [
    ("ramp_codes 64", "ramp_codes 63"),
    ("bubble_words 248", "bubble_words 247"),
    ("x_edge_words 6", "x_edge_words 0"),
    ("double_bubble_words 119", "double_bubble_words 0"),
    ("words_checked 510", "words_checked 509"),
])
def test_a_lost_case_fails(old, new):
    results = encoder_bench.parse_results(GOOD_RESULTS.replace(old, new))
    with pytest.raises(encoder_bench.BenchError):
        encoder_bench.check_plan(results)


def test_a_compile_error_fails(tmp_path):
    broken = tmp_path / "nesaf_encoder.sv"
    broken.write_text("module nesaf_encoder (input logic clk;\nendmodule\n")
    with pytest.raises(encoder_bench.BenchError, match="iverilog"):
        encoder_bench.compile_testbench(tmp_path / "build", [broken])


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(encoder_bench.BenchError, match="missing"):
        encoder_bench.compile_testbench(tmp_path / "build", [tmp_path / "none.sv"])


# d_cosim logs and decks

# the head and tail of a clean d_cosim run
CLEAN_LOG = (CASES / "encoder_cosim_clean.log").read_text()


@pytest.mark.parametrize("line", [
    "Instance: a.xencoder.aencoder   Message: Warning: mismatched XSPICE/co-simulator input counts: 64/65.",
    "Instance: a.xencoder.aencoder   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/6.",
    "Cannot open shared library ivlng: ivlng: cannot open shared object file",
    "Icarus shim failed to load VVP library",
    "WARNING: output scheduled with impossible delay (-1e-12) at 1e-08/1e-08.",
    "Error: Event queue overflow at 1.000000e-08.",
])
def test_cosim_log_problems_found(line):
    assert encoder_bench.cosim_log_problems(CLEAN_LOG + line + "\n") == [line]


def test_clean_cosim_log_has_no_problem():
    assert encoder_bench.cosim_log_problems(CLEAN_LOG) == []


def test_deck_vddd():
    assert encoder_bench.deck_vddd("title\n.param vddd=1.8\n") == 1.8
    with pytest.raises(encoder_bench.BenchError):
        encoder_bench.deck_vddd("title\n.param vdd=1.8\n")
    with pytest.raises(encoder_bench.BenchError):
        encoder_bench.deck_vddd("title\n.param vddd=1.8\n.param vddd=1.6\n")


def test_committed_deck_names_vddd_and_the_wrapper():
    assert encoder_bench.deck_vddd(encoder_bench.COSIM_DECK.read_text()) > 0
    text = (ROOT / "benches" / "encoder_cosim.spice").read_text()
    assert encoder_bench.COSIM_VVP in text


# d_cosim comparison on made-up waveforms

def logic_wave(time_points, changes, vddd=VDDD):
    """A waveform at 0 or vddd with 100 ps edges; changes holds (instant, level) in rising time."""
    corners, levels, level = [0.0], [0.0], 0.0
    for instant, new in changes:
        corners += [instant - 50e-12, instant + 50e-12]
        levels += [level, new * vddd]
        level = new * vddd
    return np.interp(time_points, corners, levels)


def cosim_data(words, delay_cycles=0, flip=None):
    """Waveforms of the d_cosim deck for thermometer words, with D the Gray word after the latency."""
    period, first = 8e-9, 16e-9
    stop = first + (len(words) - 1) * period + 16e-9
    time_points = np.arange(0, stop + 1e-12, 10e-12)
    clock = []
    for n in range(len(words) + 2):
        clock += [(first + n * period, 1), (first + n * period + period / 2, 0)]
    data = {"time": time_points, "v(clk)": logic_wave(time_points, clock),
            "v(rst_n)": logic_wave(time_points, [(10e-9, 1)])}
    for k in range(1, 64):
        data[f"v(th{k})"] = logic_wave(time_points, [(first + n * period + 0.5e-9, word[k - 1])
                                                      for n, word in enumerate(words)])
    outputs = [encoder_bench.gray(encoder_bench.majority_count(word)) for word in words]
    for bit in range(6):
        changes = []
        for n, output in enumerate(outputs):
            level = (output >> bit) & 1
            if flip == (n, bit):
                level ^= 1
            changes.append((first + (n + delay_cycles) * period + 12e-9, level))
        data[f"v(d{bit})"] = logic_wave(time_points, changes)
    return data


def deck_words():
    words = [thermometer(code) for code in range(64)]
    for code, position, level in [(40, 32, 0), (40, 33, 0), (30, 32, 1), (30, 33, 1), (63, 1, 0), (0, 63, 1),
                                  (20, 5, 0), (45, 60, 1)]:
        word = thermometer(code)
        word[position - 1] = level
        words.append(word)
    return words


@pytest.fixture(scope="module")
def clean_run():
    return cosim_data(deck_words())


def test_cosim_compare_known_run(clean_run):
    assert encoder_bench.cosim_compare(clean_run, VDDD) == (72, 0)


def test_cosim_compare_finds_one_flipped_bit():
    assert encoder_bench.cosim_compare(cosim_data(deck_words(), flip=(50, 3)), VDDD) == (72, 1)


def test_cosim_compare_finds_a_word_a_cycle_late():
    # a cycle late, every word whose Gray code differs from the one before fails
    words = deck_words()
    grays = [encoder_bench.gray(encoder_bench.majority_count(word)) for word in words]
    changed = sum(1 for before, after in zip([0] + grays, grays) if before != after)
    assert encoder_bench.cosim_compare(cosim_data(words, delay_cycles=1), VDDD) == (72, changed)


def test_cosim_compare_finds_a_word_a_cycle_early():
    words = deck_words()
    grays = [encoder_bench.gray(encoder_bench.majority_count(word)) for word in words]
    changed = sum(1 for before, after in zip(grays, grays[1:] + [grays[-1]]) if before != after)
    # the last word's check has no later word to show, so it passes
    assert encoder_bench.cosim_compare(cosim_data(words, delay_cycles=-1), VDDD) == (72, changed)


def test_cosim_compare_counts_an_unknown_d(clean_run):
    data = dict(clean_run)
    data["v(d2)"] = np.full_like(data["v(d2)"], VDDD / 2)
    assert encoder_bench.cosim_compare(data, VDDD) == (72, 72)


def test_cosim_compare_needs_every_word():
    with pytest.raises(encoder_bench.BenchError, match="cycles"):
        encoder_bench.cosim_compare(cosim_data(deck_words()[:70]), VDDD)


def test_cosim_compare_needs_every_vector(clean_run):
    data = dict(clean_run)
    del data["v(th33)"]
    with pytest.raises(encoder_bench.BenchError, match="th33"):
        encoder_bench.cosim_compare(data, VDDD)


def test_cosim_compare_rejects_a_th_between_rails(clean_run):
    data = dict(clean_run)
    data["v(th7)"] = np.full_like(data["v(th7)"], VDDD / 2)
    with pytest.raises(encoder_bench.BenchError, match="between the rails"):
        encoder_bench.cosim_compare(data, VDDD)


def test_logic_levels():
    assert encoder_bench.logic_levels([0.0, 0.18, 0.19, 0.9, 1.61, 1.62, 1.8], VDDD).tolist() == [0, 0, -1, -1, -1, 1, 1]
