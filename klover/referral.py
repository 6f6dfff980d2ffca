"""Input referral of OTA1's noise, checked with a DC source in series with one OTA1 input.

python3 -m klover.referral   (a signoff command bench; the decks are benches/noise.sp and benches/referral.sp)

The noise deck gives the factor (Cs1 + 2 Cdac + C_top) / Cs1 as klover.noise computes it. A source in series
with the gates on sump holds the summing nodes apart by the source in both phases, which is how OTA1's own
noise acts at low frequency, so the input that gives the same drift of v1 must move by the factor times the
source, with the opposite sign. referral_ratio is the measured factor over the computed one.
"""
import re
import sys
from pathlib import Path

from klover import deck, noise, print_figures

SHIFT_V = 5e-3
STEP_V = 10e-3
CELL = "ks_integrator1"
COPY = "ks_integrator1_shifted"
OTA = "ks_ota1"
MOSFET = re.compile(r"(?i)sky130_fd_pr__[np]fet_\w+")


class ReferralError(RuntimeError):
    pass


def _joined(lines):
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _gate_positions(words, ota_ports):
    """Indices of the words of one device line that are gates of OTA1's input pair."""
    if len(words) > 5 and MOSFET.fullmatch(words[5]):
        return [2]
    model = [word for word in words[1:] if "=" not in word]
    if ota_ports and model and model[-1].lower() == OTA:
        return [1 + ota_ports.index("inp"), 1 + ota_ports.index("inn")]
    return []


def shifted_copy(netlist_text, node="sump", other="sumn"):
    """ks_integrator1 of the netlist as ks_integrator1_shifted, with a source `shift` between node and its gates.

    The gates are found on transistors (an extracted, flat netlist) or on the ks_ota1 instance (the
    schematic). Both halves of the pair must have as many gates, so that a renamed net or a missed
    device stops the bench instead of leaving part of the pair on the summing node."""
    found = re.search(rf"(?ims)^\.subckt\s+{CELL}\s.*?^\.ends\b.*?$", netlist_text)
    if not found:
        raise ReferralError(f"the netlist has no subcircuit {CELL}")
    lines = _joined(found.group(0).splitlines())
    ota = re.search(rf"(?im)^\.subckt\s+{OTA}\s+(.*)$", netlist_text)
    ota_ports = [port.lower() for port in ota.group(1).split() if "=" not in port] if ota else []

    body, moved, counted = [], 0, 0
    gate = f"{node}_gate"
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for position in _gate_positions(words, ota_ports):
            if words[position].lower() == node:
                words[position] = gate
                moved += 1
            elif words[position].lower() == other:
                counted += 1
        body.append(" ".join(words))
    if moved == 0 or moved != counted:
        raise ReferralError(f"{CELL} has {moved} input-pair gates on {node} and {counted} on {other}")
    header = lines[0].split()
    header[1] = COPY
    return "\n".join([" ".join(header) + " shift=0", *body, f"vshift {gate} {node} dc {{shift}}", ".ends", ""])


def measured_factor(values, shift=SHIFT_V, step=STEP_V):
    """Referral factor from the v1 drifts of the three copies (zero input, source, known input)."""
    drift = {name: values[f"v1{name}_last"] - values[f"v1{name}_first"] for name in ("a", "s", "x")}
    gain = drift["x"] - drift["a"]
    # the known input must drive v1 by about a1 = 0.4 of itself, or the copies did not integrate
    if not 0.1 < gain / (step * 4) < 1.0:
        raise ReferralError(f"the known input of {step * 1e3:g} mV moved v1 by {gain * 1e3:.4g} mV over four "
                            "slow cycles, so the copies are not integrating")
    shift_at_input = step * (drift["s"] - drift["a"]) / gain
    return -shift_at_input / shift


def main():
    try:
        header, netlist, folder, temperature_c = deck.environment()
    except deck.DeckError as error:
        print(f"referral: {error}", file=sys.stderr)
        return 2
    try:
        text, counts = noise.build_deck(header, netlist)
        computed = noise.figures(deck.run(text, folder, "noise"), folder / "noise_spectrum.dat", counts,
                                 temperature_c)

        copy = folder / f"{COPY}.spice"
        copy.write_text(shifted_copy(Path(netlist).read_text()))
        filled = deck.fill("referral.sp", header, netlist, {"shift": SHIFT_V, "step": STEP_V}, includes=[copy])
        log = deck.run(filled, folder, "referral")
        drifts = {f"v1{name}_{end}": deck.printed(log, f"v1{name}_{end}")
                  for name in ("a", "s", "x") for end in ("first", "last")}
        measured = measured_factor(drifts)
    except (noise.NoiseError, deck.DeckError, ReferralError, OSError) as error:
        print(f"referral: {error}", file=sys.stderr)
        return 1
    print_figures({"referral_ratio": measured / computed["referral"], "referral_measured": measured,
                   "referral": computed["referral"], "cs1_pf": computed["cs1_pf"], "dac_pf": computed["dac_pf"],
                   "top_parasitic_pf": computed["top_parasitic_pf"], "shift_mv": SHIFT_V * 1e3})
    return 0


if __name__ == "__main__":
    sys.exit(main())
