"""Long runs of the real-number model at one parameter set, written to doc/model_runs.rst and two plots.

python3 -m klover.model_runs PARAMETERS.json BUILD_FOLDER DOC_FOLDER [--jobs 2]
"""
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from klover import model, spectrum

SEEDS_FILE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_seeds.json"
TONE_HZ = 70.0
LEVEL_DBFS = -6.0
THREE_SIGMA_MISMATCH = 0.0054
SUM_TOLERANCE_DB = 0.5
LEVELS = (-60, -54, -48, -42, -36, -30, -24, -18, -12, -6, -3, 0)
LEVEL_RECORDS = 4
LONG_CYCLES = 8 * spectrum.SNDR_FAST_CYCLES
# the sine phase moves with the record, so that deterministic runs also average over several records
PHASE_STEP = 0.7

GROUPS = (
    ("kT/C noise", ("ktc_sigma",)),
    ("OTA 1 sampled noise", ("ota1_sampled_sigma",)),
    ("OTA 1 in-band noise", ("ota1_density", "ota1_flicker_corner")),
    ("OTA 1 finite gain", ("ota1_gain", "cp1")),
    ("OTA 1 settling and slew", ("ota1_tau", "ota1_slew")),
    ("OTA 1 clipping", ("ota1_swing",)),
    ("DAC mismatch, shaped", ("dac_mismatch", "shaping")),
    ("integrator 2", ("ota2_gain", "ota2_tau", "ota2_slew", "ota2_swing", "cp2", "int2_sigma")),
    ("comparator offset", ("comparator_offset",)),
)


class RunsError(RuntimeError):
    pass


def one_record(job):
    name, parameters, level, index, seed, cycles, folder = job
    stimulus = model.Sine(level, TONE_HZ, phase=PHASE_STEP * index, vref=model.full_parameters(parameters)["vref"])
    started = time.perf_counter()
    record = model.run(parameters, Path(folder) / name / str(index), stimulus=stimulus, fast_cycles=cycles, seed=seed)
    seconds = time.perf_counter() - started
    figure = spectrum.pair_mean_sndr_db(record, TONE_HZ, fast_cycles=cycles)
    means = None
    if cycles > spectrum.SNDR_FAST_CYCLES:
        window = slice(record.first_cycle_a, record.first_cycle_a + cycles)
        means = spectrum.pair_means(record.bits[window], record.cycle_a[window])
    return name, figure, seconds, means


def event_counts(parameters, folder, seed):
    """Event counts that vvp prints for one record at -6 dBFS."""
    model.run(parameters, folder, stimulus=model.Sine(LEVEL_DBFS, TONE_HZ), fast_cycles=spectrum.SNDR_FAST_CYCLES,
              seed=seed, statistics=True)
    log = (Path(folder) / "vvp.log").read_text()
    counts = {}
    for key in ("time steps", "thread schedule events", "assign events"):
        found = re.search(rf"^\s*(\d+) {key}", log, re.M)
        if not found:
            raise RunsError(f"vvp printed no count of {key}")
        counts[key] = int(found.group(1))
    return counts


def with_changes(parameters, **changes):
    values = dict(parameters)
    values.update(changes)
    return values


def plan(typical, seeds, folder):
    ideal = {}
    configurations = {"ideal": ideal, "typical": typical}
    for sign, mismatch in (("+", THREE_SIGMA_MISMATCH), ("-", -THREE_SIGMA_MISMATCH)):
        for shaping in (1, 0):
            configurations[f"typical d{sign} shaping{shaping}"] = with_changes(typical, dac_mismatch=mismatch,
                                                                               shaping=shaping)
            configurations[f"ideal d{sign} shaping{shaping}"] = {"dac_mismatch": mismatch, "shaping": shaping}
    for group, names in GROUPS:
        missing = [name for name in names if name not in typical]
        if missing:
            raise RunsError(f"the parameter set gives no {', '.join(missing)} for {group}")
        configurations[f"alone {group}"] = {name: typical[name] for name in names}
    jobs = [(name, parameters, LEVEL_DBFS, index, seed, spectrum.SNDR_FAST_CYCLES, folder)
            for name, parameters in configurations.items() for index, seed in enumerate(seeds)]
    for level in LEVELS:
        for set_name, parameters in (("ideal", ideal), ("typical", typical)):
            jobs += [(f"level {set_name} {level}", parameters, float(level), index, seed, spectrum.SNDR_FAST_CYCLES,
                      folder) for index, seed in enumerate(seeds[:LEVEL_RECORDS])]
    jobs.append(("long typical", typical, LEVEL_DBFS, 0, seeds[0], LONG_CYCLES, folder))
    return configurations, jobs


def sum_check(figures):
    """Added noise of each non-ideality alone, power-summed onto the ideal loop, against the parameter set."""
    ideal = 10 ** (-figures["ideal"] / 10)
    rows = []
    for group, _ in GROUPS:
        alone = figures[f"alone {group}"]
        rows.append((group, alone, figures["ideal"] - alone, 10 ** (-alone / 10) - ideal))
    predicted = -10 * math.log10(ideal + sum(row[3] for row in rows))
    return rows, predicted, figures["typical"]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    line = lambda cells: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return "\n".join([rule, line(header), rule.replace("-", "="), *(x for row in rows for x in (line(row), rule))])


def write_plots(long_means, levels, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(long_means)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count)
              + 0.14128 * np.cos(4 * np.pi * n / count) - 0.01168 * np.cos(6 * np.pi * n / count))
    magnitude = np.abs(np.fft.rfft((long_means - long_means.mean()) * window))
    frequency = np.arange(magnitude.size) * spectrum.SLOW_RATE / count
    level = 20 * np.log10(np.maximum(2 * magnitude / window.sum(), 1e-12))
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axis.axvspan(*spectrum.BAND, color="0.9", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("pair means (dBFS, Blackman-Harris)")
    axis.set_title(f"model, parameter set, {LEVEL_DBFS:g} dBFS at {TONE_HZ:g} Hz, {count} pair means")
    axis.set_xlim(1, spectrum.SLOW_RATE / 2)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(doc / "model_spectrum.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, values in levels.items():
        axis.plot(LEVELS, values, marker="o", markersize=3, label=name)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR, 1 to 250 Hz (dB)")
    axis.set_title("model, pair means, power mean of records")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(doc / "model_sndr_level.png")
    plt.close(figure)


def report(parameter_path, figures, seeds, seconds, counts, long_figure):
    rows, predicted, measured = sum_check(figures)
    held = abs(predicted - measured) <= SUM_TOLERANCE_DB
    seconds_mean = float(np.mean(seconds))
    lines = [
        f".. Written by make model-runs (python3 -m klover.model_runs) from {parameter_path}.",
        "",
        "Model runs",
        "==========",
        "",
        "These figures come from the real-number model (model/ks_modulator_model.sv) run in Icarus Verilog, "
        f"with the parameter set {parameter_path}. The model bench wrote that set from the block benches at "
        "its corner (make model-parameters), with the DAC caps 0.54% apart. These runs are longer than CI "
        "allows, and the sndr row itself is judged by the model bench at every corner. Each "
        f"figure is SNDR from 1 to 250 Hz on the pair means of {spectrum.SNDR_FAST_CYCLES} fast cycles after "
        f"the wake, with a {TONE_HZ:g} Hz sine, and the power mean of {len(seeds)} records that differ in noise "
        "seed and sine phase.",
        "",
        "Summary",
        "-------",
        "",
        table(("run", f"SNDR at {LEVEL_DBFS:g} dBFS"), [
            ("ideal loop (defaults)", f"{figures['ideal']:.1f} dB"),
            ("parameter set", f"{figures['typical']:.1f} dB"),
            (f"parameter set, one record of {LONG_CYCLES} fast cycles", f"{long_figure:.1f} dB"),
        ]),
        "",
        "DAC mismatch and shaping",
        "------------------------",
        "",
        f"The A-B pair is set at three sigma of the kit's MIM mismatch (d = {THREE_SIGMA_MISMATCH:.2%}) in both "
        "signs. The first columns keep every other value of the parameter set, the last two change only d on the "
        "ideal loop.",
        "",
        table(("d", "set, shaping on", "set, shaping off", "ideal loop, on", "ideal loop, off"), [
            (f"{sign}{THREE_SIGMA_MISMATCH:.2%}",
             *(f"{figures[f'{base} d{sign} shaping{shaping}']:.1f} dB" for base in ("typical", "ideal")
               for shaping in (1, 0)))
            for sign in ("+", "-")]),
        "",
        "Each non-ideality alone",
        "-----------------------",
        "",
        "Each row runs the ideal loop with one group of values from the parameter set. The loss is the drop from "
        "the ideal loop, and the added noise is the noise power that the group adds, relative to the signal. "
        "The added noise of every row, summed onto the ideal loop's own, predicts the figure of the whole set.",
        "",
        table(("non-ideality", "SNDR alone", "loss", "added noise"), [
            (group, f"{alone:.1f} dB", f"{loss:+.2f} dB",
             f"{10 * math.log10(added):.1f} dB" if added > 0 else "none measurable")
            for group, alone, loss, added in rows]),
        "",
        f"The power sum predicts {predicted:.2f} dB and the parameter set gives {measured:.2f} dB, a difference of "
        f"{abs(predicted - measured):.2f} dB against the {SUM_TOLERANCE_DB} dB allowed. The check "
        + ("held." if held else "FAILED: the non-idealities do not add as independent noise at this set."),
        "",
        "SNDR against level",
        "------------------",
        "",
        f"Power means of {LEVEL_RECORDS} records at each level.",
        "",
        table(("level", "ideal loop", "parameter set"), [
            (f"{level} dBFS", f"{figures[f'level ideal {level}']:.1f} dB", f"{figures[f'level typical {level}']:.1f} dB")
            for level in LEVELS]),
        "",
        ".. image:: model_sndr_level.png",
        "",
        "Spectrum",
        "--------",
        "",
        f"Pair means of one record of {LONG_CYCLES} fast cycles with the parameter set, Blackman-Harris window.",
        "",
        ".. image:: model_spectrum.png",
        "",
        "Run time",
        "--------",
        "",
        f"A record of {spectrum.SNDR_FAST_CYCLES} fast cycles took {seconds_mean:.1f} s of wall time on average "
        f"({min(seconds):.1f} to {max(seconds):.1f} s over {len(seconds)} records, two at a time). vvp counted "
        f"{counts['time steps']} time steps, {counts['thread schedule events']} thread schedule events and "
        f"{counts['assign events']} assign events for one such record with the parameter set.",
        "",
    ]
    return "\n".join(lines), held, predicted, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters")
    parser.add_argument("build")
    parser.add_argument("doc")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        typical = model.load_parameters(args.parameters)
        seeds = json.loads(SEEDS_FILE.read_text())["runs"]
        build, doc = Path(args.build), Path(args.doc)
        configurations, jobs = plan(typical, seeds, build)
        results = {}
        seconds = []
        long_means = long_figure = None
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for name, figure, spent, means in pool.map(one_record, jobs):
                results.setdefault(name, []).append(figure)
                if name == "long typical":
                    long_means, long_figure = means, figure
                else:
                    seconds.append(spent)
        figures = {name: spectrum.power_mean_db(values) for name, values in results.items()}
        counts = event_counts(typical, build / "events", seeds[0])
        text, held, predicted, measured = report(args.parameters, figures, seeds, seconds, counts, long_figure)
        levels = {name: [figures[f"level {key} {level}"] for level in LEVELS]
                  for name, key in (("ideal loop", "ideal"), ("parameter set", "typical"))}
        write_plots(long_means, levels, doc)
        (doc / "model_runs.rst").write_text(text)
    except (model.ModelError, spectrum.SpectrumError, RunsError, OSError, ValueError, KeyError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"sum check: predicted {predicted:.2f} dB, measured {measured:.2f} dB: {'held' if held else 'FAILED'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
