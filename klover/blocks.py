"""Parameters of the real-number model from block benches at one corner.

Each deck in benches/ is filled in with the corner's header and netlist (extracted where a block is
drawn) and run once. The figures are turned into the model's parameters in SI units."""
import math
from pathlib import Path

import numpy as np

from klover import deck, noise
from klover.waveform import WaveformError, crossings, read_table, sample

VREF_V = 0.6
# v1 that benches/model_int2.sp holds at the input of integrator 2
INT2_STEP_INPUT_V = 0.4
SHAPING_COLUMNS = ("p1", "rst", "cycle_a", "y", "dap", "dan", "dbp", "dbn", "toggle")


class BlockError(RuntimeError):
    pass


def loop_figures(log):
    """OTA DC gain, feedback factor and closed-loop time constant from a loop1 or loop2 log."""
    amplifier_db = deck.printed(log, "dc_gain_db")
    loop_db = deck.printed(log, "loop_gain_db")
    unity_hz = deck.printed(log, "unity_hz")
    if not 0 < loop_db < amplifier_db or unity_hz <= 0:
        raise BlockError(f"loop figures out of order: amplifier {amplifier_db} dB, loop {loop_db} dB, unity {unity_hz} Hz")
    return {"gain": 10 ** (amplifier_db / 20), "beta": 10 ** ((loop_db - amplifier_db) / 20),
            "tau_s": 1 / (2 * math.pi * unity_hz)}


def step_figures(log, expected_step_v):
    """Slew rate and swing from a model_int deck, after a check that the first steps came out right."""
    values = {name: deck.printed(log, name) for name in ("step_up_v", "step_down_v", "slew_v_per_us", "swing_v")}
    # a step far from its charge ratio means that the deck's phases, not the amplifier, are wrong
    for name in ("step_up_v", "step_down_v"):
        if not 0.5 < values[name] / expected_step_v < 1.2:
            raise BlockError(f"{name} is {values[name]:.4g} V against {expected_step_v:.4g} V from the charge ratio")
    if values["slew_v_per_us"] <= 0 or values["swing_v"] <= expected_step_v:
        raise BlockError(f"slew {values['slew_v_per_us']:.4g} V/us or swing {values['swing_v']:.4g} V is not a figure")
    return {"slew_v_per_s": values["slew_v_per_us"] * 1e6, "swing_v": values["swing_v"]}


def comparator_offset(log):
    """Offset in volts at v2, from a monotonic run of decisions over the ramp."""
    ones, changes = deck.printed(log, "ones"), deck.printed(log, "changes")
    if deck.printed(log, "decisions") != 41 or changes != 1 or not 0 < ones < 41:
        raise BlockError(f"the comparator ramp gave {ones:g} ones in 41 with {changes:g} changes, so no offset within 2 mV")
    return deck.printed(log, "offset_mv") * 1e-3


def inband_fit(frequency, density, beta, referral):
    """White density and flicker corner of the OTA's in-band noise at the input, S = W^2 (1 + fc/f)."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= noise.BAND[0]) & (frequency <= noise.BAND[1])
    if inside.sum() < 8:
        raise BlockError("the noise spectrum has fewer than 8 points in band")
    power = (density[inside] * beta * referral) ** 2
    slope, white = np.polyfit(1 / frequency[inside], power, 1)
    if white <= 0:
        white = float(np.mean(power[frequency[inside] > 100]))
        slope = max(float(np.polyfit(1 / frequency[inside], power - white, 1)[0]), 0.0)
    return math.sqrt(white), max(slope, 0.0) / white


def collect(header, netlist, folder, temperature_c):
    """Run the block decks and return the model parameters with the figures that they came from."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    kelvin = temperature_c + 273.15

    # capacitors: unit counts from the netlist, unit values and summing node from the noise deck
    filled, counts = noise.build_deck(header, netlist)
    cs_count, ci_count, _ = counts
    log = deck.run(filled, folder, "noise")
    found = noise.figures(log, folder / "noise_spectrum.dat", counts, temperature_c)
    unit1 = abs(deck.printed(log, "cs_unit_f"))
    dac_count, _ = noise.unit_count(text, "ks_integrator1", "topp", "lap")
    cs1 = cs_count * unit1
    cdac = dac_count * unit1
    cint1 = ci_count * abs(deck.printed(log, "ci_unit_f"))

    filled = deck.fill("model_int2.sp", header, netlist)
    int2_log = deck.run(filled, folder, "model_int2")
    unit2 = abs(deck.printed(int2_log, "unit2_f"))
    cs2 = noise.unit_count(text, "ks_integrator2", "topp", "lsp")[0] * unit2
    cdac2 = noise.unit_count(text, "ks_integrator2", "topp", "ldp")[0] * unit2
    cint2 = noise.unit_count(text, "ks_integrator2", "sump", "outp")[0] * unit2

    # amplifiers in their integration-phase feedback
    loop1 = loop_figures(deck.run(deck.fill("loop1.sp", header, netlist), folder, "loop1"))
    loop2 = loop_figures(deck.run(deck.fill("loop2.sp", header, netlist), folder, "loop2"))
    cp1 = cint1 / loop1["beta"] - cint1 - cs1 - 2 * cdac
    cp2 = cint2 / loop2["beta"] - cint2 - cs2 - cdac2

    # large steps
    step1 = step_figures(deck.run(deck.fill("model_int1.sp", header, netlist), folder, "model_int1"),
                         (cs1 + 2 * cdac) * VREF_V / cint1)
    step2 = step_figures(int2_log, (cs2 * INT2_STEP_INPUT_V + cdac2 * VREF_V) / cint2)

    # noise: per-sample sigmas of the two white terms and the in-band fit, all at the input
    frequency, density = noise.read_spectrum(folder / "noise_spectrum.dat")
    white, corner = inband_fit(frequency, density, found["beta"], found["referral"])

    offset = comparator_offset(deck.run(deck.fill("model_comparator.sp", header, netlist), folder, "model_comparator"))

    # the cap assignment that the clock block wires, over a bit pattern
    deck.run(deck.fill("model_shaping.sp", header, netlist), folder, "model_shaping")
    cap_mask, next_mask = shaping_table(read_table(folder / "shaping.dat", SHAPING_COLUMNS))

    parameters = {
        "cs1_f": cs1, "cdac_f": cdac, "cint1_f": cint1, "cp1_f": cp1,
        "cs2_f": cs2, "cdac2_f": cdac2, "cint2_f": cint2, "cp2_f": cp2,
        "gain1": loop1["gain"], "tau1_s": loop1["tau_s"], "slew1_v_per_s": step1["slew_v_per_s"], "swing1_v": step1["swing_v"],
        "gain2": loop2["gain"], "tau2_s": loop2["tau_s"], "slew2_v_per_s": step2["slew_v_per_s"], "swing2_v": step2["swing_v"],
        "ktc1_sigma_v": math.sqrt(8 * noise.BOLTZMANN * kelvin / cs1),
        "sampled1_sigma_v": found["sampled_ota_uvrms"] * 1e-6 / math.sqrt(noise.IN_BAND_SHARE),
        "ota1_white_v_per_rthz": white, "ota1_flicker_corner_hz": corner,
        "noise2_sigma_v": math.sqrt(4 * noise.BOLTZMANN * kelvin * (cs2 + cdac2)) / cs2,
        "comparator_offset_v": offset,
        "shaping_cap_mask": cap_mask, "shaping_next_mask": next_mask,
    }
    figures = {"ktc_uvrms": found["ktc_uvrms"], "sampled_ota_uvrms": found["sampled_ota_uvrms"],
               "inband_ota_uvrms": found["inband_ota_uvrms"], "ota1_referral": found["referral"],
               "top_parasitic_pf": found["top_parasitic_pf"], "ota1_gain_db": 20 * math.log10(loop1["gain"]),
               "ota2_gain_db": 20 * math.log10(loop2["gain"])}
    return parameters, figures


def shaping_table(table):
    """The cap assignment that ks_clocks gives, as the model's two masks.

    cap mask bit (2 T + p0) is 1 where y[2k] goes to cap B, and next mask bit (4 T + 2 p0 + p1) is 1
    where the toggle names cap B afterwards; T is 1 where the toggle names cap B and p0, p1 are 1 for
    a +1. Every pair with the toggle on each cap that it reaches must have been seen, always alike."""
    time = table["time"]
    half = 0.5 * max(table["p1"].max(), 1e-3)
    falls = crossings(time, table["rst"], half, rising=False)
    if falls.size != 1:
        raise BlockError(f"RST falls {falls.size} times in the shaping record")
    rises = crossings(time, table["p1"], half)
    falls_p1 = crossings(time, table["p1"], half, rising=False)
    rises = rises[rises > falls[0]]
    middles = [0.5 * (rise + falls_p1[falls_p1 > rise][0]) for rise in rises if np.any(falls_p1 > rise)]
    middles = np.array(middles)
    level = {name: sample(time, table[name], middles) > half for name in
             ("cycle_a", "y", "dap", "dan", "dbp", "dbn", "toggle")}
    first = int(np.argmax(level["cycle_a"]))
    if not level["cycle_a"][first]:
        raise BlockError("no cycle A after RST falls in the shaping record")

    cap_for, next_for, visited = {}, {}, set()
    previous = None
    for k in range((len(middles) - first) // 2):
        a, b = first + 2 * k, first + 2 * k + 1
        if not level["cycle_a"][a] or level["cycle_a"][b]:
            raise BlockError(f"slow cycle {k} of the shaping record is not an A and a B")
        on_a = {name for name in ("dap", "dan", "dbp", "dbn") if level[name][a]}
        on_b = {name for name in ("dap", "dan", "dbp", "dbn") if level[name][b]}
        toggle = int(level["toggle"][a])
        plus_first, plus_second = int(level["y"][a]), int(level["y"][b])
        if len(on_a) != 1 or len(on_b) != 2 or not on_a <= on_b:
            raise BlockError(f"slow cycle {k}: selects {sorted(on_a)} in cycle A and {sorted(on_b)} in cycle B")
        first_select = on_a.pop()
        second_select = (on_b - {first_select}).pop()
        if first_select[1] == second_select[1]:
            raise BlockError(f"slow cycle {k}: both bits went to cap {first_select[1].upper()}")
        if first_select[2] != "np"[plus_first] or second_select[2] != "np"[plus_second]:
            raise BlockError(f"slow cycle {k}: the selects {first_select}, {second_select} do not carry the bits")
        if previous is not None:
            _record(next_for, previous, toggle, "toggle")
        _record(cap_for, (toggle, plus_first), int(first_select[1] == "b"), "cap")
        visited.add(toggle)
        previous = (toggle, plus_first, plus_second)
    missing = [(t, p0, p1) for t in visited for p0 in (0, 1) for p1 in (0, 1) if (t, p0, p1) not in next_for]
    if missing:
        raise BlockError(f"the shaping record never showed the pairs {missing} (toggle, +1 first, +1 second)")
    cap_mask = sum(value << (2 * t + p0) for (t, p0), value in cap_for.items())
    next_mask = sum(value << (4 * t + 2 * p0 + p1) for (t, p0, p1), value in next_for.items())
    return cap_mask, next_mask


def _record(found, key, value, what):
    if found.setdefault(key, value) != value:
        raise BlockError(f"the {what} for {key} differs between slow cycles of the shaping record")
