import json
from pathlib import Path

import numpy as np
import pytest

from klover import model, spectrum

CASES = Path(__file__).parent / "cases"
SEEDS = json.loads((CASES / "model_seeds.json").read_text())
RATE = 32000.0
COUNT = 64000


def tone_in_noise(amplitude, sigma, frequency=70.0):
    draw = np.random.default_rng(SEEDS["tone_in_noise"])
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * frequency * n / RATE + 0.3) + sigma * draw.standard_normal(COUNT)


def expected_db(amplitude, sigma):
    # 499 bins of 0.5 Hz from 1 to 250 Hz, each holding 2 sigma^2 / COUNT of one-sided noise
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * 499 / COUNT))


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.05, 2e-3)])
def test_tone_in_white_noise_gives_the_known_ratio(amplitude, sigma):
    measured = spectrum.signal_to_noise_db(tone_in_noise(amplitude, sigma), RATE, 70.0)
    assert measured == pytest.approx(expected_db(amplitude, sigma), abs=0.5)


def test_tone_on_another_bin_counts_as_noise():
    sequence = tone_in_noise(0.5, 1e-3)
    assert spectrum.signal_to_noise_db(sequence, RATE, 75.0) < expected_db(0.5, 1e-3) - 40


def test_off_bin_tone_and_bad_sequences_fail():
    sequence = tone_in_noise(0.5, 1e-3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.signal_to_noise_db(sequence, RATE, 70.2)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.signal_to_noise_db(sequence[:10], RATE, 70.0)
    broken = sequence.copy()
    broken[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.signal_to_noise_db(broken, RATE, 70.0)


@pytest.mark.parametrize("values", [[70.0, 80.0], [80.0, 70.0]])
def test_power_mean_weights_the_worse_record(values):
    assert spectrum.power_mean_db(values) == pytest.approx(72.596, abs=1e-3)
    assert spectrum.power_mean_db([73.0]) == pytest.approx(73.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power_mean_db([])


def record_of(bits, cycle_a, first=16):
    bits = np.concatenate((np.zeros(first, int), bits))
    cycle_a = np.concatenate((np.tile([1, 0], first // 2), cycle_a))
    count = len(bits)
    return model.Record(start_ns=np.arange(count) * 15625.0, bits=bits, cycle_a=cycle_a, v1=np.zeros(count),
                        running=(np.arange(count) >= first).astype(int), first_cycle_a=first,
                        v1_end_b=np.zeros((count - first) // 2))


def test_pair_means_follow_cycle_a():
    record = record_of(np.array([1, 1, 0, 1, 0, 0]), np.array([1, 0, 1, 0, 1, 0]))
    window = slice(16, None)
    assert np.array_equal(spectrum.pair_means(record.bits[window], record.cycle_a[window]), [1.0, 0.0, -1.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pair_means(record.bits[17:-1], record.cycle_a[17:-1])


def test_short_or_misaligned_record_fails():
    alternating = np.tile([1, 0], 64000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pair_mean_sndr_db(record_of(alternating[:-2], np.tile([1, 0], 63999)))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pair_mean_sndr_db(record_of(alternating, np.tile([0, 1], 64000)))


RECORD = """# start_ns bit cycle_a v1 v2 running
31251.0 0 1 0.0 0.0 0
46876.0 0 0 0.0 0.0 0
62501.0 1 1 0.0 -2.5e-02 1
78126.0 0 0 1.5e-03 3.0e-02 1
# end 2
"""


def test_record_is_read(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    record = model.read_record(path, wake_cycles=2)
    assert record.first_cycle_a == 2
    assert np.array_equal(record.bits, [0, 0, 1, 0]) and np.array_equal(record.v1_end_b, [1.5e-3])
    assert np.array_equal(record.v2, [0.0, 0.0, -2.5e-2, 3.0e-2])


@pytest.mark.parametrize("text", [
    RECORD.replace("# end 2\n", ""),
    RECORD.replace("62501.0 1 1 0.0 -2.5e-02 1", "62501.0 1 1 nan -2.5e-02 1"),
    RECORD.replace("62501.0 1 1 0.0 -2.5e-02 1", "62501.0 1 1 0.0 inf 1"),
    RECORD.replace("78126.0 0 0 1.5e-03 3.0e-02 1", "78126.0 0 0 1.5e-03 1"),
    RECORD.replace("78126.0 0 0", "78126.0 2 0"),
    RECORD.replace("# end 2", "# end 3"),
    RECORD.replace("46876.0 0 0 0.0 0.0 0", "46876.0 0 0 0.0 0.0 1"),
    RECORD.replace("v1 v2 running", "v1 running"),
    RECORD.splitlines(keepends=True)[0],
    "",
])
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_record(path, wake_cycles=2)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "absent.txt", wake_cycles=2)
