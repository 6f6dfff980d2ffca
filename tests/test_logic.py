import numpy as np
import pytest

from klover import logic
from klover.loop import simulate, sine

FIRST_A = 19
FIRST_WORD = 428


def bit_rows(a_bits, b_bits, first_a=FIRST_A):
    """(cycle, BIT, CYCLE_A) rows from cycle 1: CYCLE_A held high and BIT low until first_a, then pairs."""
    wake = [(cycle, 0, 1) for cycle in range(1, first_a)]
    pairs = []
    for k, (a, b) in enumerate(zip(a_bits, b_bits)):
        pairs += [(first_a + 2 * k, int(a), 1), (first_a + 2 * k + 1, int(b), 0)]
    return np.array(wake + pairs, dtype=np.int64)


def word_cycles(count, first=FIRST_WORD):
    return first + logic.DECIMATION * np.arange(count)


def test_bench_output_known_answer():
    text = ("case dc_plus_0v3: 8 words, VALID from cycle 428, largest |DATA| 1048576\n"
            "FAIL dc_plus_0v3: DATA 5 against 1048576 for 0.300 V\n"
            "cases = 11\nfailures = 1\nreset_unknowns = 0\n"
            "tb/ks_decimator_tb.sv:260: $finish called at 2184890625000 (1ps)\n")
    figures, failures = logic.read_bench_output(text)
    assert figures == {"cases": 11, "failures": 1, "reset_unknowns": 0}
    assert failures == ["FAIL dc_plus_0v3: DATA 5 against 1048576 for 0.300 V"]


@pytest.mark.parametrize("text", [
    "cases = 11\nfailures = 0\n",
    "cases = 11\nfailures = 0\nreset_unknowns = 0\nVVP ERROR: %cmp/u operand width mismatch\n",
    "cases = 11\nfailures = none\nreset_unknowns = 0\n",
    "cases = 11\nfailures = 0\nfailures = 0\nreset_unknowns = 0\n",
    "",
])
def test_bench_output_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.read_bench_output(text)


def test_records_missing_or_garbled(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_records(tmp_path / "absent.txt", 3)
    (tmp_path / "bits.txt").write_text("dc_plus_0v3 1 0 1\ndc_plus_0v3 2 x x\n")
    with pytest.raises(logic.LogicError):
        logic.read_records(tmp_path / "bits.txt", 3)
    (tmp_path / "words.txt").write_text("dc_plus_0v3 428\n")
    with pytest.raises(logic.LogicError):
        logic.read_records(tmp_path / "words.txt", 2)


def test_cases_garbled(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("# case source value first_a words\ndc_plus_0v3 dc 0.3 0\n")
    with pytest.raises(logic.LogicError):
        logic.read_cases(path)
    path.write_text("# only a comment\n")
    with pytest.raises(logic.LogicError):
        logic.read_cases(path)


def test_words_known_answer():
    pairs = 400
    count = 3

    # pair means alternating +1 and 0 average to one half of full scale
    a_bits = np.ones(pairs)
    b_bits = np.arange(pairs) % 2 == 0
    expected, _ = logic.expected_words(bit_rows(a_bits, b_bits), word_cycles(count))
    assert np.all(expected == 2 ** 20)

    # both full-scale streams, the positive one saturated
    expected, _ = logic.expected_words(bit_rows(np.ones(pairs), np.ones(pairs)), word_cycles(count))
    assert np.all(expected == 2 ** 21 - 1)
    expected, _ = logic.expected_words(bit_rows(np.zeros(pairs), np.zeros(pairs)), word_cycles(count))
    assert np.all(expected == -(2 ** 21))


def test_pairs_follow_cycle_a():
    generator = np.random.default_rng(7)
    a_bits = generator.integers(0, 2, 400)
    rows = bit_rows(a_bits, 1 - a_bits)
    expected, _ = logic.expected_words(rows, word_cycles(3))
    assert np.all(expected == 0)

    # the same bits with cycle A one cycle later pair each B bit with the next A bit
    shifted = rows.copy()
    shifted[FIRST_A:, 2] = np.roll(rows[FIRST_A:, 2], 1)
    shifted[FIRST_A - 1, 2] = 1
    expected, _ = logic.expected_words(shifted, word_cycles(3, FIRST_WORD + 1))
    assert np.any(expected != 0)


def test_word_before_its_window_fails():
    rows = bit_rows(np.ones(400), np.zeros(400))
    with pytest.raises(logic.LogicError):
        logic.expected_words(rows, [FIRST_WORD - logic.DECIMATION])


def test_sndr_known_answer():
    # the ideal loop at -6 dBFS: about 80.9 dB after the sinc3 and 75.9 dB on pair means
    slow = (logic.SNDR_WORDS + 8) * logic.DECIMATION // 2
    bits, _, _ = simulate(sine(-6.0, logic.SINE_HZ, slow), 0.4, 0.5, 0.25)
    positive = bits > 0
    rows = bit_rows(positive[0::2], positive[1::2])
    cycles = word_cycles(logic.SNDR_WORDS + 2)
    words = np.column_stack([cycles, logic.expected_words(rows, cycles)[0]])
    figures = logic.sndr_figures(rows, words)
    assert figures["sndr_difference_db"] < 0.01
    assert 79.5 < figures["sndr_data_db"] < 82.0
    assert 75.0 < figures["sndr_pair_means_db"] < 77.0

    # a word register dropping its lowest 12 bits loses the noise floor
    coarse = words.copy()
    coarse[:, 1] = (coarse[:, 1] >> 12) << 12
    assert logic.sndr_figures(rows, coarse)["sndr_difference_db"] > logic.SNDR_TOLERANCE_DB


def test_short_sine_record_fails():
    rows = bit_rows(np.ones(400), np.zeros(400))
    words = np.column_stack([word_cycles(2), np.zeros(2, dtype=np.int64)])
    with pytest.raises(logic.LogicError):
        logic.sndr_figures(rows, words)
