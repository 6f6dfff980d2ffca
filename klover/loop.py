import numpy as np

from klover.spectrum import signal_to_noise_db  # noqa: F401  (kept here for klover.coefficients)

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
