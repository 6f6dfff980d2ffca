"""In-band input-referred noise of the first integrator, from .noise and computed kT/C.

python3 -m klover.noise   (a signoff command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
                           SIGNOFF_DIR and SIGNOFF_TEMP; the deck is benches/noise.sp)

ngspice has no periodic noise analysis, so the figure is an estimate in three terms:
switch kT/C over both phases of Cs1 and the DAC caps (8 kT / Cs1 per slow sample), the
OTA's wideband noise frozen at the end of each integration and folded into the band, and
the OTA's in-band flicker and thermal noise. The integration-phase switches also appear in
the .noise spectrum, so their noise is counted twice, which errs high.

Both OTA terms are referred to the input by (Cs1 + 2 Cdac + C_top) / Cs1, the capacitance
that the top-plate switches take on and off the summing node over Cs1. Charge that stays on
the summing node in both phases (Cint1, the OTA's gates, the node's own wiring) moves only a
first difference of the noise into Cint1 and does not count. The switched capacitance is the
summing-node capacitance of the integration phase less that of the sampling phase, with the
top plates held in the second, both from AC runs of the netlist (extracted where drawn).

It also prints an SNDR budget for a -6 dBFS sine: the ideal SQNR of the loop gain that the
netlist's unit counts give, power-summed with this noise estimate.
"""
import re
import sys
from pathlib import Path

import numpy as np

from klover import deck, print_figures
from klover.coefficients import run_level

BOLTZMANN = 1.380649e-23
SLOW_RATE = 32000.0
BAND = (1.0, 250.0)
IN_BAND_SHARE = BAND[1] / (SLOW_RATE / 2)
WIDEBAND_TOP = 1e9
FULL_SCALE_V = 0.6


class NoiseError(RuntimeError):
    pass


def ktc_term(cs1, temperature_c):
    """In-band rms of 8 kT / Cs1 per slow sample, spread evenly up to half the slow rate."""
    if cs1 <= 0:
        raise NoiseError(f"Cs1 of {cs1} F is not a capacitance")
    return np.sqrt(8 * BOLTZMANN * (temperature_c + 273.15) / cs1 * IN_BAND_SHARE)


def integrate(frequency, density, low, high):
    """Integral of a noise density (V/sqrt(Hz)) squared from low to high, trapezoidal on the given points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the noise spectrum is empty, unsorted or holds non-finite values")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise NoiseError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def sampled_ota_term(frequency, output_density, beta, referral):
    """Wideband OTA noise at the summing node, frozen each slow sample, in-band share at the input."""
    variance = integrate(frequency, output_density, BAND[1], WIDEBAND_TOP) * beta ** 2
    return np.sqrt(variance * IN_BAND_SHARE) * referral


def inband_ota_term(frequency, output_density, beta, referral):
    """OTA noise from 1 to 250 Hz at the summing node, referred to the input."""
    return np.sqrt(integrate(frequency, output_density, *BAND)) * beta * referral


def total(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MIM = "sky130_fd_pr__cap_mim_m3_1"


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise NoiseError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


def subcircuit_lines(netlist_text, cell):
    """Device lines of one subcircuit, continuation lines joined and comments dropped."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not found:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    lines = []
    for line in found.group(0).splitlines()[1:-1]:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def mim_units(netlist_text, cell, first, second):
    """(w, l) in um of the MIM devices of one cell that join nets first and second, either way round.

    Devices are found by their nets rather than their names, so that an extracted netlist,
    whose devices are renumbered, reads the same as the schematic."""
    wanted = {first.lower(), second.lower()}
    sizes = []
    for line in subcircuit_lines(netlist_text, cell):
        words = line.split()
        if MIM not in (word.lower() for word in words):
            continue
        nets = {words[1].lower(), words[2].lower()}
        if nets != wanted:
            continue
        values = dict(re.findall(r"(?i)\b(w|l)\s*=\s*(\S+)", line))
        if set(values) != {"w", "l"}:
            raise NoiseError(f"{cell}: a MIM device has no w or l: {line.strip()}")
        scale = [spice_number(values[key]) for key in ("w", "l")]
        # plain numbers are micrometres, as the kit's subcircuit expects
        sizes.append(tuple(size * 1e6 if size < 1e-3 else size for size in scale))
    if not sizes:
        raise NoiseError(f"{cell} has no MIM device between {first} and {second}")
    return sizes


def unit_count(netlist_text, cell, first, second):
    """Number of MIM units between two nets, all of one size."""
    sizes = mim_units(netlist_text, cell, first, second)
    if max(abs(w - sizes[0][0]) + abs(l - sizes[0][1]) for w, l in sizes) > 0.01:
        raise NoiseError(f"{cell}: the capacitor between {first} and {second} is not built from equal units")
    return len(sizes), sizes[0]


def loop_gain(netlist_text):
    """g = a1 a2 / b2 from the unit counts of both integrators."""
    cs1, _ = unit_count(netlist_text, "ks_integrator1", "topp", "lsp")
    cint1, _ = unit_count(netlist_text, "ks_integrator1", "sump", "outp")
    cs2, _ = unit_count(netlist_text, "ks_integrator2", "topp", "lsp")
    cdac2, _ = unit_count(netlist_text, "ks_integrator2", "topp", "ldp")
    cint2, _ = unit_count(netlist_text, "ks_integrator2", "sump", "outp")
    return (cs1 / cint1) * (cs2 / cint2) / (cdac2 / cint2)


def sndr_budget(sqnr_db, thermal_vrms, level_dbfs=-6.0):
    """SNDR of a sine at level_dbfs with the loop's own quantisation noise and a thermal noise power-summed."""
    signal = FULL_SCALE_V * 10 ** (level_dbfs / 20) / np.sqrt(2)
    quantisation = signal / 10 ** (sqnr_db / 20)
    return 20 * np.log10(signal / np.hypot(quantisation, thermal_vrms))


def build_deck(header, netlist):
    """benches/noise.sp for this corner and the unit counts of Cs1, Cint1 and both DAC caps."""
    text = Path(netlist).read_text()
    cs_count, cs_unit = unit_count(text, "ks_integrator1", "topp", "lsp")
    ci_count, ci_unit = unit_count(text, "ks_integrator1", "sump", "outp")
    dac_count = 0
    for plate in ("lap", "lbp"):
        count, dac_unit = unit_count(text, "ks_integrator1", "topp", plate)
        if dac_unit != cs_unit:
            raise NoiseError(f"ks_integrator1: the DAC units on {plate} are not the units of Cs1")
        dac_count += count
    units = {"cs_w": cs_unit[0], "cs_l": cs_unit[1], "ci_w": ci_unit[0], "ci_l": ci_unit[1]}
    return deck.fill("noise.sp", header, netlist, units), (cs_count, ci_count, dac_count)


def read_spectrum(path):
    try:
        values = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read the noise spectrum {path}: {error}") from None
    if values.ndim != 2 or values.shape[1] < 2:
        raise NoiseError(f"{path} is not a two-column spectrum")
    return values[:, 0], values[:, 1]


def referral_factor(summing, held, cs1, cdac_total):
    """(factor, C_top) from the summing-node capacitance of both phases, all in farads."""
    switched = summing - held
    top = switched - cs1 - cdac_total
    # a top plate lighter than its capacitors by more than a few percent means a phase or a node is wrong
    if cs1 <= 0 or cdac_total <= 0 or top < -0.05 * (cs1 + cdac_total):
        raise NoiseError(f"the switched capacitance {switched:.4g} F does not hold Cs1 {cs1:.4g} F and the DAC caps "
                         f"{cdac_total:.4g} F")
    return switched / cs1, top


def figures(log, spectrum_path, counts, temperature_c):
    """The three terms and the referral, with counts = (Cs1 units, Cint1 units, units of both DAC caps)."""
    cs_count, ci_count, dac_count = counts
    try:
        summing = abs(deck.printed(log, "summing_f"))
        held = abs(deck.printed(log, "held_f"))
        unit = abs(deck.printed(log, "cs_unit_f"))
        cint1 = ci_count * abs(deck.printed(log, "ci_unit_f"))
    except deck.DeckError as error:
        raise NoiseError(str(error)) from None
    cs1, cdac_total = cs_count * unit, dac_count * unit
    if not 0 < cint1 < held < summing:
        raise NoiseError(f"the summing-node capacitances {held:.4g} F (sampling) and {summing:.4g} F (integration) "
                         f"are not in order above Cint1 {cint1:.4g} F")
    beta = cint1 / summing
    referral, top = referral_factor(summing, held, cs1, cdac_total)
    frequency, density = read_spectrum(spectrum_path)
    terms = {
        "ktc_uvrms": ktc_term(cs1, temperature_c) * 1e6,
        "sampled_ota_uvrms": sampled_ota_term(frequency, density, beta, referral) * 1e6,
        "inband_ota_uvrms": inband_ota_term(frequency, density, beta, referral) * 1e6,
    }
    return {"input_noise_uvrms": total(*terms.values()), **terms,
            "cs1_pf": cs1 * 1e12, "dac_pf": cdac_total * 1e12, "top_parasitic_pf": top * 1e12,
            "summing_pf": summing * 1e12, "held_pf": held * 1e12, "beta": beta, "referral": referral}


def main():
    try:
        header, netlist, folder, temperature_c = deck.environment()
    except deck.DeckError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    spectrum = folder / "noise_spectrum.dat"
    try:
        text, counts = build_deck(header, netlist)
        log = deck.run(text, folder, "noise")
        values = figures(log, spectrum, counts, temperature_c)

        # the estimate of SNDR that the model replaces
        gain = loop_gain(Path(netlist).read_text())
        sqnr = run_level(gain, -6)["pair_db"]
        values |= {"loop_gain": gain, "ideal_sqnr_db": sqnr,
                   "sndr_budget_db": sndr_budget(sqnr, values["input_noise_uvrms"] * 1e-6)}
    except (NoiseError, deck.DeckError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
