"""SNDR of the real-number model with block parameters from the same corner.

python3 -m klover.model_bench   (a signoff command bench)

The block decks run first (klover.blocks), then the model runs RECORDS fixed-seed records of a
-6 dBFS, 70 Hz sine with the DAC caps apart by the kit's three-sigma mismatch, and sndr_db is the
power mean of their SNDRs on the pair means. parameters.json in the run folder holds the set, in
the form that make model-runs reads."""
import json
import sys
from pathlib import Path

from klover import blocks, deck, model, print_figures, spectrum
from klover.model_runs import LEVEL_DBFS, PHASE_STEP, SEEDS_FILE, THREE_SIGMA_MISMATCH, TONE_HZ

RECORDS = 4


def model_parameters(block):
    """The model's parameter set from the block figures (capacitors in pF)."""
    picofarad = {name: block[f"{name}_f"] * 1e12 for name in ("cs1", "cdac", "cint1", "cp1", "cs2", "cdac2", "cint2", "cp2")}
    return picofarad | {
        "dac_mismatch": THREE_SIGMA_MISMATCH, "shaping": 1,
        "shaping_cap_mask": block["shaping_cap_mask"], "shaping_next_mask": block["shaping_next_mask"],
        "ktc_sigma": block["ktc1_sigma_v"], "ota1_sampled_sigma": block["sampled1_sigma_v"],
        "ota1_density": block["ota1_white_v_per_rthz"], "ota1_flicker_corner": block["ota1_flicker_corner_hz"],
        "ota1_gain": block["gain1"], "ota1_tau": block["tau1_s"], "ota1_slew": block["slew1_v_per_s"],
        "ota1_swing": block["swing1_v"],
        "ota2_gain": block["gain2"], "ota2_tau": block["tau2_s"], "ota2_slew": block["slew2_v_per_s"],
        "ota2_swing": block["swing2_v"], "int2_sigma": block["noise2_sigma_v"],
        "comparator_offset": block["comparator_offset_v"],
    }


def extracted(header, netlist, folder, temperature_c, saved):
    """Block decks run in folder, the model's parameter set written to saved, and (set, block figures)."""
    block, figures = blocks.collect(header, netlist, folder, temperature_c)
    parameters = model_parameters(block)
    Path(saved).write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters, figures


def sndr(parameters, folder, records=RECORDS):
    seeds = json.loads(SEEDS_FILE.read_text())["runs"][:records]
    figures = []
    for index, seed in enumerate(seeds):
        stimulus = model.Sine(LEVEL_DBFS, TONE_HZ, phase=PHASE_STEP * index)
        record = model.run(parameters, Path(folder) / f"record_{index}", stimulus=stimulus,
                           fast_cycles=spectrum.SNDR_FAST_CYCLES, seed=seed)
        figures.append(spectrum.pair_mean_sndr_db(record, TONE_HZ))
    return spectrum.power_mean_db(figures), figures


def main():
    try:
        header, netlist, folder, temperature_c = deck.environment()
    except deck.DeckError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        parameters, figures = extracted(header, netlist, folder, temperature_c, folder / "parameters.json")
        total, each = sndr(parameters, folder)
    except (blocks.BlockError, deck.DeckError, blocks.noise.NoiseError, model.ModelError,
            spectrum.SpectrumError, blocks.WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures({"sndr_db": total, **{f"sndr_record_{index}_db": value for index, value in enumerate(each)}}
                  | parameters | figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
