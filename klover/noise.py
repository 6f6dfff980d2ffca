"""In-band input-referred noise of the first integrator, from .noise and computed kT/C.

python3 -m klover.noise   (a signoff command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
                           SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD)

ngspice has no periodic noise analysis, so the figure is an estimate in three terms:
switch kT/C over both phases of Cs1 and the DAC caps (8 kT / Cs1 per slow sample), the
OTA's wideband noise frozen at the end of each integration and folded into the band, and
the OTA's in-band flicker and thermal noise. Both OTA terms are referred to the input by
(Cs1 + Cdac + Cp) / Cs1. The integration-phase switches also appear in the .noise
spectrum, so their noise is counted twice, which errs high.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from klover import print_figures

BOLTZMANN = 1.380649e-23
SLOW_RATE = 32000.0
BAND = (1.0, 250.0)
IN_BAND_SHARE = BAND[1] / (SLOW_RATE / 2)
WIDEBAND_TOP = 1e9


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


def unit_sizes(netlist_text, cell, prefix):
    """(w, l) of the MIM units of one cell whose instance names start with prefix."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not found:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    sizes = []
    for line in found.group(0).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith(prefix.lower()) and "sky130_fd_pr__cap_mim_m3_1" in line.lower():
            values = dict(re.findall(r"(?i)\b(w|l)\s*=\s*([0-9.eE+-]+)", line))
            sizes.append((float(values["w"]), float(values["l"])))
    if not sizes:
        raise NoiseError(f"{cell} has no MIM instance named {prefix}*")
    return sizes


FIXTURE = """
* integration phase held, loop closed through Cint1; inductors set the operating point only
vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p
vinp inp 0 0.9
vinn inn 0 0.9
vlow low 0 0
vhigh high 0 {vdd}

.subckt noise_copy vdd pd vrefp vrefn inp inn low high outp outn vcm vcmi
xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn low high low high low high
+ low high low high low high low high low high high low low high ks_integrator1
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_integrator2 samples only in P1, so in this phase its switches are open and only their wiring loads the outputs
cwp outp 0 24f
cwn outn 0 24f
.ends

* copy n: closed loop for .noise
xn vdd pd vrefp vrefn inp inn low high outpn outnn vcmn vcmin noise_copy
lnsp xn.xdut.sump vcmin 1e12
lnsn xn.xdut.sumn vcmin 1e12
lnop outpn vcmn 1e12
lnon outnn vcmn 1e12
lnc xn.xdut.cmc xn.xdut.cmref 1e12
vnoise probe 0 dc 0 ac 1
rprobe probe 0 1 noisy=0

* copy y: summing nodes driven, outputs held, for the summing-node capacitance
xy vdd pd vrefp vrefn inp inn low high outpy outny vcmy vcmiy noise_copy
vysp xy.xdut.sump vcmiy dc 0 ac 0.5
vysn xy.xdut.sumn vcmiy dc 0 ac 0.5 180
vyop outpy vcmy dc 0
vyon outny vcmy dc 0
lyc xy.xdut.cmc xy.xdut.cmref 1e12

* unit capacitors at this corner
vunit unit_top 0 dc 0 ac 1
xcsunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
vint int_top 0 dc 0 ac 1
xciunit int_top 0 sky130_fd_pr__cap_mim_m3_1 w={ci_w} l={ci_l}

.control
set num_threads=1
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let summing_f = imag(i(vysn) - i(vysp)) / omega
let cs_unit_f = imag(-i(vunit)) / omega
let ci_unit_f = imag(-i(vint)) / omega
print summing_f cs_unit_f ci_unit_f
noise v(outpn, outnn) vnoise dec 40 1 1g
setplot noise1
wrdata {spectrum} onoise_spectrum
rusage time
.endc
.end
"""


def build_deck(header, netlist, spectrum, vdd):
    text = Path(netlist).read_text()
    cs_units = unit_sizes(text, "ks_integrator1", "xcsp")
    ci_units = unit_sizes(text, "ks_integrator1", "xcip")
    if len(set(cs_units)) != 1 or len(set(ci_units)) != 1:
        raise NoiseError("Cs1 or Cint1 is not built from equal units")
    body = FIXTURE.replace("{vdd}", str(vdd)).replace("{spectrum}", str(spectrum))
    body = body.replace("{cs_w}", str(cs_units[0][0])).replace("{cs_l}", str(cs_units[0][1]))
    body = body.replace("{ci_w}", str(ci_units[0][0])).replace("{ci_l}", str(ci_units[0][1]))
    deck = f"ks_integrator1 noise in the integration phase\n.include {header}\n.include {netlist}\n{body}"
    return deck, len(cs_units), len(ci_units)


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise NoiseError(f"ngspice printed {name} {len(found)} times")
    return float(found[0])


def read_spectrum(path):
    try:
        values = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read the noise spectrum {path}: {error}") from None
    if values.ndim != 2 or values.shape[1] < 2:
        raise NoiseError(f"{path} is not a two-column spectrum")
    return values[:, 0], values[:, 1]


def figures(log, spectrum_path, cs_count, ci_count, temperature_c):
    summing = abs(printed(log, "summing_f"))
    cs1 = cs_count * abs(printed(log, "cs_unit_f"))
    cint1 = ci_count * abs(printed(log, "ci_unit_f"))
    if not 0 < cint1 < summing:
        raise NoiseError(f"the summing-node capacitance {summing:.3g} F is not above Cint1 {cint1:.3g} F")
    beta = cint1 / summing
    referral = (summing - cint1) / cs1
    frequency, density = read_spectrum(spectrum_path)
    terms = {
        "ktc_uvrms": ktc_term(cs1, temperature_c) * 1e6,
        "sampled_ota_uvrms": sampled_ota_term(frequency, density, beta, referral) * 1e6,
        "inband_ota_uvrms": inband_ota_term(frequency, density, beta, referral) * 1e6,
    }
    return {"input_noise_uvrms": total(*terms.values()), **terms,
            "cs1_pf": cs1 * 1e12, "beta": beta, "referral": referral}


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"noise: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    spectrum = folder / "noise_spectrum.dat"
    try:
        deck, cs_count, ci_count = build_deck(header, netlist, spectrum, vdd)
        (folder / "noise.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = run.stdout + run.stderr
        (folder / "noise.log").write_text(log)
        print(log)
        if run.returncode or re.search(r"(?im)^error", log):
            raise NoiseError("ngspice failed; see noise.log")
        values = figures(log, spectrum, cs_count, ci_count, temperature_c)
    except (NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
