"""In-band SNDR of coherently sampled tones, and the power mean of several figures."""
import numpy as np

BAND = (1.0, 250.0)
SLOW_RATE = 32000.0
SNDR_FAST_CYCLES = 128000


class SpectrumError(ValueError):
    pass


def signal_to_noise_db(sequence, rate, frequency, band=BAND, spread=4):
    """In-band signal to noise-and-distortion ratio of a coherently sampled tone.

    A 4-term Blackman-Harris window keeps the shaped out-of-band noise from
    leaking into the band; the tone takes its bin and `spread` bins each side."""
    sequence = np.asarray(sequence, dtype=float)
    count = len(sequence)
    if count < 64 or not np.all(np.isfinite(sequence)):
        raise SpectrumError("the sequence is too short or holds non-finite values")
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * window)) ** 2
    width = rate / count
    tone = int(round(frequency / width))
    if abs(tone * width - frequency) > 1e-6 * rate:
        raise SpectrumError(f"{frequency} Hz is not on a bin of a {count}-point record at {rate} Hz")
    bins = np.arange(len(power))
    in_band = (bins * width >= band[0]) & (bins * width <= band[1])
    near_tone = np.abs(bins - tone) <= spread
    # the bins next to DC hold the window's image of the removed mean
    near_dc = bins <= spread
    noise_bins = in_band & ~near_tone & ~near_dc
    if not near_tone[in_band].any() or noise_bins.sum() < 8:
        raise SpectrumError(f"the tone at {frequency} Hz does not leave a measurable band {band[0]} to {band[1]} Hz")
    signal = power[near_tone].sum()
    noise = power[noise_bins].mean() * in_band.sum()
    if not noise > 0:
        raise SpectrumError("the band holds no noise, so the ratio is not finite")
    return 10 * np.log10(signal / noise)


def pair_means(bits, cycle_a):
    """Mean of each cycle-A and cycle-B bit pair as +1/-1 values, from 0/1 arrays that start on a cycle A."""
    bits = np.asarray(bits)
    cycle_a = np.asarray(cycle_a)
    if bits.shape != cycle_a.shape or bits.size < 2 or bits.size % 2:
        raise SpectrumError(f"pair means need an even count of bits with their CYCLE_A flags, not {bits.size}")
    if not (np.all(np.isin(bits, (0, 1))) and np.all(np.isin(cycle_a, (0, 1)))):
        raise SpectrumError("bits and CYCLE_A must be 0 or 1")
    if not (np.all(cycle_a[0::2] == 1) and np.all(cycle_a[1::2] == 0)):
        first = int(np.flatnonzero((cycle_a[0::2] != 1) | (cycle_a[1::2] != 0))[0])
        raise SpectrumError(f"CYCLE_A does not alternate from a cycle A; pair {first} is out of step")
    signed = 2.0 * bits - 1.0
    return 0.5 * (signed[0::2] + signed[1::2])


def pair_mean_sndr_db(record, tone_hz=70.0, fast_cycles=SNDR_FAST_CYCLES, band=BAND):
    """SNDR on the pair means of the fast_cycles after the wake (70 Hz is bin 140 of 128000 cycles)."""
    start = record.first_cycle_a
    if start < 0 or len(record.bits) - start < fast_cycles:
        raise SpectrumError(f"the record holds {len(record.bits) - start} fast cycles after the wake, "
                            f"and the figure needs {fast_cycles}")
    window = slice(start, start + fast_cycles)
    means = pair_means(record.bits[window], record.cycle_a[window])
    return signal_to_noise_db(means, SLOW_RATE, tone_hz, band)


def power_mean_db(values):
    """Ratio in dB of the mean signal power to the mean noise power, for figures taken at one signal level."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("a power mean needs at least one finite figure")
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))
