"""Figures of the transistor-level modulator decks from their wrdata records.

python3 -m klover.measure modulator|wakeup [folder]
"""
import os
import sys
from pathlib import Path

import numpy as np

from klover import print_figures
from klover.waveform import WaveformError, crossings, read_table, sample

FAST_PERIOD = 1 / 64000
FULL_SCALE_V = 0.6
A1 = 0.4
# v1 step of one DAC cap, which is half of Cs1, for a bit of +-1
DAC_CAP_STEP_V = A1 / 2 * FULL_SCALE_V

SETTLE_CYCLES = 32
AVERAGE_CYCLES = 256
CM_BY = 600e-6
BIT_DELAY = 1e-6
STROBE_LEAD = 100e-9
WAKE_TOLERANCE = 10e-3
DECISION_MARGIN = 5e-3
FINAL_STROBES = 16


def clock_edges(table):
    """Rising CLK edges that leave room to read the bit after them."""
    clock = table["clk"]
    edges = crossings(table["time"], clock, 0.5 * clock.max())
    return edges[edges + BIT_DELAY <= table["time"][-1]]


def cycle_a_edges(table, edges):
    """P1 edges that open a cycle A, from the CYCLE_A output sampled just after each edge."""
    flag = table["cycle_a"]
    level = sample(table["time"], flag, edges + BIT_DELAY)
    return edges[level > 0.5 * flag.max()]


def bits_at(table, edges):
    bit = table["bit"]
    return (sample(table["time"], bit, edges + BIT_DELAY) > 0.5 * bit.max()).astype(float)


def corrected_mean(bits, u1_start, u1_end, a1=A1):
    """Bit mean (0 to 1) over whole slow cycles, corrected by the change of integrator 1's state.

    bits holds an even count of fast-cycle bits starting on a cycle A; u1 is v1
    over the 0.6 V reference, read at the end of B,P2 on each side of the window.
    Over K slow cycles the pair mean equals x - (u1[K] - u1[0]) / (a1 K)."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0 or bits.size % 2:
        raise WaveformError(f"a corrected mean needs whole slow cycles, not {bits.size} bits")
    slow_cycles = bits.size // 2
    return bits.mean() + (u1_end - u1_start) / (2 * a1 * slow_cycles)


def window(table, after=None, settle=SETTLE_CYCLES, count=AVERAGE_CYCLES):
    """Fast P1 edges of the averaging window: the first cycle-A edge after `after`, plus settle cycles.

    By default the window opens at the first cycle A after the wake counter lets RST fall."""
    if after is None:
        after = reset_release(table)
    edges = clock_edges(table)
    openers = cycle_a_edges(table, edges)
    openers = openers[openers >= after]
    if openers.size == 0:
        raise WaveformError(f"no cycle-A P1 edge after {after * 1e6:.1f} us")
    first = int(np.searchsorted(edges, openers[0] - 1e-9)) + settle
    if first + count >= len(edges):
        raise WaveformError(f"the record holds {len(edges) - first} fast cycles after the settle, "
                            f"and the window needs {count + 1}")
    chosen = edges[first:first + count + 1]
    if np.any(np.abs(np.diff(chosen) - FAST_PERIOD) > 0.01 * FAST_PERIOD):
        raise WaveformError("the clock edges in the window are not one fast period apart")
    return chosen


def common_mode_strobes(table, positive, negative, edges):
    """Common mode of a node pair at the end of each P2 (just before each P1 edge)."""
    at = edges - STROBE_LEAD
    return 0.5 * (sample(table["time"], table[positive], at) + sample(table["time"], table[negative], at))


def window_mean(table, edges):
    """(plain, corrected) bit means over the fast cycles that start at edges[:-1]."""
    bits = bits_at(table, edges[:-1])
    u1_start, u1_end = sample(table["time"], table["v1"], [edges[0] - STROBE_LEAD, edges[-1] - STROBE_LEAD]) / FULL_SCALE_V
    return bits.mean(), corrected_mean(bits, u1_start, u1_end)


def decision_errors(table, after, margin=DECISION_MARGIN):
    """Decisions from `after` on whose bit disagrees with the sign of v2 held at the end of P2.

    Inputs within `margin` of zero are left out, because there the comparator's own offset decides."""
    edges = clock_edges(table)
    edges = edges[edges - STROBE_LEAD > after]
    edges = edges[edges + BIT_DELAY < table["time"][-1]]
    v2 = sample(table["time"], table["v2"], edges - STROBE_LEAD)
    bits = bits_at(table, edges)
    judged = np.abs(v2) >= margin
    if not judged.any():
        raise WaveformError("no decision after the wake-up has v2 away from zero")
    return int(np.sum((v2[judged] > 0) != (bits[judged] > 0.5)))


def dac_step_spread(table, after):
    """Spread of integrator 1's step over each slow cycle from `after` on, less the DAC caps' share from its two bits.

    At a DC input the remainder is the same in every slow cycle, so a cap that took the wrong bit or missed
    its charge stands out by twice DAC_CAP_STEP_V."""
    edges = clock_edges(table)
    openers = cycle_a_edges(table, edges)
    openers = openers[openers >= after]
    if openers.size == 0:
        raise WaveformError(f"no cycle-A P1 edge after {after * 1e6:.1f} us")
    edges = edges[int(np.searchsorted(edges, openers[0] - 1e-9)):]
    pairs = (len(edges) - 1) // 2
    if pairs < 2:
        raise WaveformError("the record holds fewer than two slow cycles after the wake-up")
    signs = 2 * bits_at(table, edges[:2 * pairs]) - 1
    v1 = sample(table["time"], table["v1"], edges[:2 * pairs + 1:2] - STROBE_LEAD)
    remainder = np.diff(v1) + DAC_CAP_STEP_V * (signs[0::2] + signs[1::2])
    return np.ptp(remainder)


def modulator_figures(table):
    awake = reset_release(table)
    edges = window(table, awake)
    plain, corrected = window_mean(table, edges)
    # the same window one slow cycle later must agree once corrected
    _, shifted = window_mean(table, window(table, awake, settle=SETTLE_CYCLES + 2))
    charge = sample(table["time"], table["charge"], [edges[0], edges[-1]])
    figures = {
        "bit_mean": plain,
        "bit_mean_corrected": corrected,
        "shifted_mean_difference": abs(shifted - corrected),
        "supply_current_ua": (charge[1] - charge[0]) / (edges[-1] - edges[0]) * 1e6,
        "window_start_us": edges[0] * 1e6,
        "decision_errors": decision_errors(table, awake),
        "dac_step_spread_mv": dac_step_spread(table, awake) * 1e3,
    }

    figures |= summing_node_errors(table, release_time(table))
    for stage in ("1", "2"):
        in_window = common_mode_strobes(table, f"sum{stage}p", f"sum{stage}n", edges)
        figures[f"sum{stage}_cm_drift_mv"] = np.ptp(in_window) * 1e3
    return figures


def release_time(table):
    release = crossings(table["time"], table["pd"], 0.5 * table["pd"].max(), rising=False)
    if release.size != 1:
        raise WaveformError(f"PD falls {release.size} times in the record; the deck needs exactly one release")
    return release[0]


def reset_release(table):
    falls = crossings(table["time"], table["rst"], 0.5 * table["rst"].max(), rising=False)
    if falls.size != 1:
        raise WaveformError(f"RST falls {falls.size} times in the record; the deck needs exactly one wake-up")
    return falls[0]


def summing_node_errors(table, release):
    """Largest distance of each summing-node common mode from VCMI, over the P2 ends from CM_BY after release."""
    edges = clock_edges(table)
    late = edges[edges - STROBE_LEAD >= release + CM_BY]
    if late.size == 0:
        raise WaveformError(f"the record ends before {CM_BY * 1e6:.0f} us after the release")
    figures = {}
    for stage in ("1", "2"):
        reference = sample(table["time"], table["vcmi"], late - STROBE_LEAD)
        common = common_mode_strobes(table, f"sum{stage}p", f"sum{stage}n", late)
        figures[f"sum{stage}_cm_error_mv"] = np.max(np.abs(common - reference)) * 1e3
    return figures


def settling_time(times, values, tolerance=WAKE_TOLERANCE, final_count=FINAL_STROBES):
    """(time, final, span): the first strobe after which every strobe stays within tolerance of final."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if values.size < 2 * final_count:
        raise WaveformError(f"{values.size} strobes are too few to take a final value from the last {final_count}")
    final = values[-final_count:].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    settled_from = 0 if outside.size == 0 else outside[-1] + 1
    if settled_from > values.size - final_count:
        raise WaveformError("the strobes do not stay within tolerance of their final value before the record ends")
    return times[settled_from], final, np.ptp(values[-final_count:])


def wakeup_strobes(table):
    """(release, strobe times, {stage: (strobes, settled time, final, span)}) for both output common modes."""
    release = release_time(table)
    edges = clock_edges(table)
    edges = edges[edges - STROBE_LEAD > release]
    times = edges - STROBE_LEAD
    stages = {}
    for stage in ("1", "2"):
        common = common_mode_strobes(table, f"out{stage}p", f"out{stage}n", edges)
        stages[stage] = (common, *settling_time(times, common))
    return release, times, stages


def wakeup_figures(table):
    release, _, stages = wakeup_strobes(table)
    figures = {}
    for stage, (_, settled, final, _) in stages.items():
        figures[f"out{stage}_wake_us"] = (settled - release) * 1e6
        figures[f"out{stage}_final_v"] = final
    figures["wakeup_us"] = max(figures["out1_wake_us"], figures["out2_wake_us"])
    figures["final_span_mv"] = max(span for *_, span in stages.values()) * 1e3
    return figures | summing_node_errors(table, release)


BENCHES = {
    "modulator": ("modulator.dat", ("time", "clk", "pd", "rst", "cycle_a", "bit", "v1", "v2", "charge", "vcmi",
                                    "sum1p", "sum1n", "sum2p", "sum2n"), modulator_figures),
    "wakeup": ("wakeup.dat", ("time", "clk", "pd", "vcmi", "out1p", "out1n", "out2p", "out2n",
                              "sum1p", "sum1n", "sum2p", "sum2n"), wakeup_figures),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m klover.measure {'|'.join(BENCHES)} [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    name, columns, figures = BENCHES[argv[0]]
    try:
        values = figures(read_table(folder / name, columns))
    except WaveformError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
