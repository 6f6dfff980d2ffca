import numpy as np

FAST_RATE = 64000.0
SLOW_RATE = FAST_RATE / 2
BAND = (1.0, 250.0)
FULL_SCALE_V = 0.6


def simulate(x, a1, a2, b2, u2_start=0.0):
    """Run the multirate loop on slow-rate input samples x (normalised to full scale).

    Returns the fast bitstream y (+1/-1), u1 at the start of each slow cycle and
    u2 before each fast decision."""
    slow = len(x)
    y = np.empty(2 * slow)
    u1_trace = np.empty(slow)
    u2_trace = np.empty(2 * slow)
    u1, u2 = 0.0, float(u2_start)
    for k in range(slow):
        u1_trace[k] = u1

        # integrator 2 and comparator, twice on the held u1
        for n in (2 * k, 2 * k + 1):
            bit = 1.0 if u2 >= 0.0 else -1.0
            y[n] = bit
            u2_trace[n] = u2
            u2 += a2 * u1 - b2 * bit

        # integrator 1, once on the pair mean
        u1 += a1 * (x[k] - 0.5 * (y[2 * k] + y[2 * k + 1]))
    return y, u1_trace, u2_trace


def pair_means(bits, first_is_a=True):
    """Mean of the two bits of each slow cycle, from a fast bitstream aligned to cycle A."""
    bits = np.asarray(bits, dtype=float)
    if not first_is_a:
        bits = bits[1:]
    bits = bits[: 2 * (len(bits) // 2)]
    return 0.5 * (bits[0::2] + bits[1::2])


def sine(level_dbfs, frequency, count, rate=SLOW_RATE):
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(count) / rate)


def signal_to_noise_db(sequence, rate, frequency, band=BAND, spread=4):
    """In-band signal to noise-and-distortion ratio of a coherently sampled tone.

    A 4-term Blackman-Harris window keeps the shaped out-of-band noise from
    leaking into the band; the tone takes its bin and `spread` bins each side."""
    sequence = np.asarray(sequence, dtype=float)
    count = len(sequence)
    if count < 64 or not np.all(np.isfinite(sequence)):
        raise ValueError("the sequence is too short or holds non-finite values")
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * window)) ** 2
    width = rate / count
    tone = int(round(frequency / width))
    if abs(tone * width - frequency) > 1e-6 * rate:
        raise ValueError(f"{frequency} Hz is not on a bin of a {count}-point record at {rate} Hz")
    bins = np.arange(len(power))
    in_band = (bins * width >= band[0]) & (bins * width <= band[1])
    near_tone = np.abs(bins - tone) <= spread
    # the bins next to DC hold the window's image of the removed mean
    near_dc = bins <= spread
    signal = power[near_tone].sum()
    noise_bins = in_band & ~near_tone & ~near_dc
    noise = power[noise_bins].mean() * in_band.sum()
    return 10 * np.log10(signal / noise)
