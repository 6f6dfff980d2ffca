"""Bitstream means and loop dynamics of the transistors and of the real-number model at three DC inputs.

python3 -m klover.agreement   (a signoff command bench)

Both means are corrected by the change of integrator 1's state across each window, so that
only the converters and not their windows are compared. A corrected mean follows from the charge
balance of integrator 1 alone, so the bench also compares figures of the loop's dynamics in the same
windows, read where integrator 2 and the comparator sample: the rms of v1, which follows a2 / b2, and
the mean step and the mean of v2, which follow integrator 2's settling and the comparator's threshold."""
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
V2_COLUMNS = ("v(xmod.v2p)", "v(xmod.v2n)")


def transistor_windows(table):
    """(input, P1 edges) of each window of the agreement deck's record, after checks of its timing and input."""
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
        results.append((level, window))
    return results


def transistor_means(table, windows):
    """Corrected and plain means of each window."""
    results = []
    for level, edges in windows:
        plain, corrected = measure.window_mean(table, edges)
        results.append({"input_v": level, "plain": plain, "corrected": corrected})
    return results


def loop_figures(v1, v2, v2_before):
    """rms of v1, mean step of v2 and mean of v2 over the pooled windows.

    v1 holds v1 at the end of every slow cycle, v2 at the end of every fast cycle, and v2_before the
    v2 of the fast cycle ahead of each of those, all in volts."""
    v1, v2, v2_before = (np.asarray(values, dtype=float) for values in (v1, v2, v2_before))
    if v1.size == 0 or v2.size == 0 or v2.shape != v2_before.shape:
        raise WaveformError(f"{v1.size} v1 samples and {v2.size} v2 samples against {v2_before.size} before them")
    if not all(np.all(np.isfinite(values)) for values in (v1, v2, v2_before)):
        raise WaveformError("v1 or v2 holds non-finite samples")
    return {"v1_rms": float(np.sqrt(np.mean(v1 ** 2))), "v2_step": float(np.mean(np.abs(v2 - v2_before))),
            "v2_mean": float(np.mean(v2))}


def transistor_dynamics(table, v2_table, windows):
    """Loop figures of the transistor records: v1 and v2 read just before the P1 edges of each window.

    v2 comes from its own record of v2p and v2n at the simulator's time points."""
    v2_time = v2_table["time"]
    v2_difference = v2_table[V2_COLUMNS[0]] - v2_table[V2_COLUMNS[1]]
    v1, v2 = [], []
    for _, edges in windows:
        strobes = np.asarray(edges) - measure.STROBE_LEAD
        v1.append(sample(table["time"], table["v1"], strobes[2::2]))
        v2.append(sample(v2_time, v2_difference, strobes))
    return loop_figures(np.concatenate(v1), np.concatenate([values[1:] for values in v2]),
                        np.concatenate([values[:-1] for values in v2]))


def model_dynamics(record, opens=OPENS, window=WINDOW):
    """The same figures on a model record, whose rows hold v1 and v2 at the end of each fast cycle."""
    if record.v2 is None:
        raise model.ModelError("the model record holds no v2")
    v1, v2, v2_before = [], [], []
    for start in opens:
        first = record.first_cycle_a + 2 * start
        if first < 1 or first + 2 * window > len(record.bits):
            raise model.ModelError(f"the window at slow cycle {start} is not all in the model record")
        v1.append(record.v1[first + 1:first + 2 * window:2])
        v2.append(record.v2[first:first + 2 * window])
        v2_before.append(record.v2[first - 1:first + 2 * window - 1])
    return loop_figures(*(np.concatenate(values) for values in (v1, v2, v2_before)))


def dynamics_difference(transistors, modelled, vref=measure.FULL_SCALE_V):
    """(figure, parts): the v1 rms and v2 step of the model over those of the transistors less one,
    and the difference of the v2 means over the reference; the figure is the largest magnitude.

    The mean of v2 over a window moves with the phase of the loop's idle pattern, by up to about
    half a step at one input, so it is taken against the reference and not against the step."""
    for name in ("v1_rms", "v2_step"):
        if not transistors[name] > 0:
            raise WaveformError(f"the transistors' {name} is {transistors[name]}, so nothing is compared")
    parts = {"v1_rms": modelled["v1_rms"] / transistors["v1_rms"] - 1,
             "v2_step": modelled["v2_step"] / transistors["v2_step"] - 1,
             "v2_mean": (modelled["v2_mean"] - transistors["v2_mean"]) / vref}
    return max(abs(part) for part in parts.values()), parts


def model_record(parameters, folder, seed):
    """The agreement deck's inputs on the model, with the same steps counted from its first cycle A."""
    stimulus = model.Steps(tuple(zip((0,) + STEPS, INPUTS_V)), start=INPUTS_V[0])
    cycles = 2 * (OPENS[-1] + WINDOW + 1)
    return model.run(parameters, folder, stimulus=stimulus, fast_cycles=cycles, seed=seed)


def model_means(parameters, record):
    """Corrected and plain means of the model's record in the same windows."""
    values = model.full_parameters(parameters)
    a1, vref = values["cs1"] / values["cint1"], values["vref"]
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


def read_v2(path):
    return read_table(path, V2_COLUMNS)


def transistor_figures(folder):
    """(means, dynamics) of the transistor records in a run folder."""
    table = read_table(folder / "agreement.dat", ("clk", "pd", "rst", "cycle_a", "bit", "v1", "vin"))
    v2_table = read_v2(folder / "agreement_v2.dat")
    windows = transistor_windows(table)
    return transistor_means(table, windows), transistor_dynamics(table, v2_table, windows)


def figures(transistors, modelled, dynamics, modelled_dynamics):
    difference, parts = dynamics_difference(dynamics, modelled_dynamics)
    values = {"mean_difference": largest_difference(transistors, modelled), "dynamics_difference": difference}
    for name, unit in (("v1_rms", "mv"), ("v2_step", "mv"), ("v2_mean", "mv")):
        values[f"transistor_{name}_{unit}"] = dynamics[name] * 1e3
        values[f"model_{name}_{unit}"] = modelled_dynamics[name] * 1e3
        values[f"{name}_difference"] = parts[name]
    for index, (ours, theirs) in enumerate(zip(transistors, modelled)):
        values[f"input_{index}_v"] = ours["input_v"]
        values[f"transistor_mean_{index}"] = ours["corrected"]
        values[f"model_mean_{index}"] = theirs["corrected"]
        values[f"transistor_plain_mean_{index}"] = ours["plain"]
        values[f"model_plain_mean_{index}"] = theirs["plain"]
    return values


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
        record = model_record(parameters, folder / "model", seed)
        modelled, modelled_dynamics = model_means(parameters, record), model_dynamics(record)

        deck.run(deck.fill("agreement.sp", header, netlist), folder, "agreement", timeout=3600)
        transistors, dynamics = transistor_figures(folder)
    except (KeyError, ValueError, OSError, deck.DeckError, WaveformError, blocks.BlockError,
            blocks.noise.NoiseError, model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print_figures(figures(transistors, modelled, dynamics, modelled_dynamics))
    return 0


if __name__ == "__main__":
    sys.exit(main())
