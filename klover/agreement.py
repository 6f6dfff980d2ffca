"""Bitstream means of the transistors and of the real-number model at three DC inputs.

python3 -m klover.agreement   (a signoff command bench)

Both means are corrected by the change of integrator 1's state across each window, so that
only the converters and not their windows are compared."""
import json
import sys

import numpy as np

from klover import blocks, deck, measure, model, model_bench, print_figures
from klover.model_runs import SEEDS_FILE
from klover.waveform import WaveformError, read_table, sample

INPUTS_V = (0.3, -0.25, 0.01)
# window j opens OPENS[j] slow cycles after the first cycle A and holds WINDOW slow cycles;
# the input steps one slow cycle ahead of windows 1 and 2
OPENS = (0, 34, 67)
STEPS = (33, 66)
WINDOW = 32
FIRST_A_S = 281.25e-6
SLOW_PERIOD = 2 * measure.FAST_PERIOD
INPUT_TOLERANCE_V = 1e-3


def transistor_means(table):
    """Corrected and plain means of each window of the agreement deck's record."""
    awake = measure.reset_release(table)
    edges = measure.clock_edges(table)
    openers = measure.cycle_a_edges(table, edges)
    openers = openers[openers >= awake]
    if openers.size == 0:
        raise WaveformError("no cycle-A P1 edge after RST falls")
    first_a = openers[0]
    if abs(first_a - FIRST_A_S) > 0.1 * measure.FAST_PERIOD:
        raise WaveformError(f"the first cycle A opens at {first_a * 1e6:.2f} us, and the deck's input steps "
                            f"assume {FIRST_A_S * 1e6:.2f} us")
    results = []
    for opens, level in zip(OPENS, INPUTS_V):
        window = measure.window(table, first_a + (opens - 0.5) * SLOW_PERIOD, settle=0, count=2 * WINDOW)
        if abs(window[0] - (first_a + opens * SLOW_PERIOD)) > 0.1 * measure.FAST_PERIOD:
            raise WaveformError(f"the window at {level:+g} V opens at {window[0] * 1e6:.2f} us, not on its slow cycle")

        # Cs1 takes the input at the end of each B,P1; the pins kick at every switch edge in between
        taken = sample(table["time"], table["vin"], window[1:-1:2] + 0.5 * measure.FAST_PERIOD - 0.1e-6)
        if np.max(np.abs(taken - level)) > INPUT_TOLERANCE_V:
            raise WaveformError(f"the sampled input strays {np.max(np.abs(taken - level)) * 1e3:.2f} mV from "
                                f"{level:+g} V in the window at {window[0] * 1e6:.1f} us")
        plain, corrected = measure.window_mean(table, window)
        results.append({"input_v": level, "plain": plain, "corrected": corrected})
    return results


def model_means(parameters, folder, seed):
    """The same windows on the model, with the same steps counted from its first cycle A."""
    stimulus = model.Steps(tuple(zip((0,) + STEPS, INPUTS_V)), start=INPUTS_V[0])
    cycles = 2 * (OPENS[-1] + WINDOW + 1)
    record = model.run(parameters, folder, stimulus=stimulus, fast_cycles=cycles, seed=seed)
    a1 = parameters["cs1"] / parameters["cint1"]
    vref = model.full_parameters(parameters)["vref"]
    results = []
    for opens, level in zip(OPENS, INPUTS_V):
        first = record.first_cycle_a + 2 * opens
        bits = np.asarray(record.bits[first:first + 2 * WINDOW], dtype=float)
        results.append({"input_v": level, "plain": bits.mean(),
                        "corrected": record.corrected_mean(opens, WINDOW, a1=a1, vref=vref)})
    return results


def largest_difference(transistors, modelled):
    """Largest magnitude of the corrected-mean differences, input by input."""
    if not transistors or len(transistors) != len(modelled):
        raise WaveformError(f"{len(transistors)} transistor windows against {len(modelled)} model windows")
    for ours, theirs in zip(transistors, modelled):
        if ours["input_v"] != theirs["input_v"]:
            raise WaveformError(f"windows at {ours['input_v']:+g} V and {theirs['input_v']:+g} V are compared")
    return max(abs(ours["corrected"] - theirs["corrected"]) for ours, theirs in zip(transistors, modelled))


def main():
    try:
        header, netlist, folder, temperature_c = deck.environment()
    except deck.DeckError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    try:
        parameters, _ = model_bench.extracted(header, netlist, folder / "blocks", temperature_c,
                                              folder / "parameters.json")
        seed = json.loads(SEEDS_FILE.read_text())["runs"][0]
        modelled = model_means(parameters, folder / "model", seed)

        log = deck.run(deck.fill("agreement.sp", header, netlist), folder, "agreement", timeout=3600)
        table = read_table(folder / "agreement.dat", ("clk", "pd", "rst", "cycle_a", "bit", "v1", "vin"))
        transistors = transistor_means(table)
    except (KeyError, ValueError, OSError, deck.DeckError, WaveformError, blocks.BlockError,
            blocks.noise.NoiseError, model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    values = {"mean_difference": largest_difference(transistors, modelled)}
    for index, (ours, theirs) in enumerate(zip(transistors, modelled)):
        values[f"input_{index}_v"] = ours["input_v"]
        values[f"transistor_mean_{index}"] = ours["corrected"]
        values[f"model_mean_{index}"] = theirs["corrected"]
        values[f"transistor_plain_mean_{index}"] = ours["plain"]
        values[f"model_plain_mean_{index}"] = theirs["plain"]
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
