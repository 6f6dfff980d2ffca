"""Loop coefficients of the multirate modulator from its ideal difference equations.

python3 -m klover.coefficients [--quick]
"""
import argparse
import itertools
import sys

import numpy as np

from klover.loop import FAST_RATE, FULL_SCALE_V, SLOW_RATE, pair_means, signal_to_noise_db, simulate, sine

TONE_HZ = 70.0
FAST_CYCLES = 128000
START_STATES = 4
SEED = 20261223

UNIT_INT1_PF = 0.25
UNIT_INT2_PF = 0.1
CS1_UNITS = 4
CDAC2_UNITS = 2

U1_LIMIT_V = 0.55
OTA2_RANGE_V = 0.7
U2_SHARE = 0.8
INNER_PEAK_LIMIT = 0.85
# the inner loop starts to overload where SQNR falls between -6 and -3 dBFS
HEADROOM_LOSS_DB = 1.0


def run_level(gain, level_dbfs, cycles=FAST_CYCLES, states=START_STATES):
    """Bitstream statistics for a loop gain g = a1 a2 / b2, with a1 = 1 and b2 = 1.

    The bitstream depends on g alone, so u1 comes out as u1/a1 and u2 as u2/b2."""
    draw = np.random.default_rng(SEED)
    x = sine(level_dbfs, TONE_HZ, cycles // 2)
    pair_db, raw_db, u1_peak, u2_peak, inner_peak = [], [], 0.0, 0.0, 0.0
    for _ in range(states):
        y, u1, u2 = simulate(x, 1.0, gain, 1.0, u2_start=draw.uniform(-0.5, 0.5))
        pair_db.append(signal_to_noise_db(pair_means(y), SLOW_RATE, TONE_HZ))
        raw_db.append(signal_to_noise_db(y, FAST_RATE, TONE_HZ))
        u1_peak = max(u1_peak, np.max(np.abs(u1)))
        u2_peak = max(u2_peak, np.max(np.abs(u2)))
        inner_peak = max(inner_peak, gain * np.max(np.abs(u1)))

    def power_mean(values):
        return -10 * np.log10(np.mean(10 ** (-np.asarray(values) / 10)))

    return {"pair_db": power_mean(pair_db), "raw_db": power_mean(raw_db),
            "u1": u1_peak, "u2": u2_peak, "inner": inner_peak}


def candidates():
    for cint1, cs2, cint2 in itertools.product((8, 9, 10), range(1, 6), (6, 8, 10, 12)):
        a1 = CS1_UNITS / cint1
        a2 = cs2 / cint2
        b2 = CDAC2_UNITS / cint2
        yield {"cint1": cint1, "cs2": cs2, "cdac2": CDAC2_UNITS, "cint2": cint2,
               "a1": a1, "a2": a2, "b2": b2, "gain": a1 * a2 / b2}


def judge(choice, at_6db, at_3db):
    u1_v = choice["a1"] * at_6db["u1"] * FULL_SCALE_V
    u2_v = choice["b2"] * max(at_6db["u2"], at_3db["u2"]) * FULL_SCALE_V
    return {"u1_v": u1_v, "u2_v": u2_v,
            "u1_ok": u1_v <= U1_LIMIT_V,
            "u2_ok": u2_v <= U2_SHARE * OTA2_RANGE_V,
            "stable": at_3db["pair_db"] >= at_6db["pair_db"] - HEADROOM_LOSS_DB,
            "inner_ok": at_6db["inner"] <= INNER_PEAK_LIMIT}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--quick", action="store_true", help="one start state and a quarter of the record")
    args = parser.parse_args(argv)
    cycles, states = (FAST_CYCLES // 4, 1) if args.quick else (FAST_CYCLES, START_STATES)

    by_gain = {}
    rows = []
    for choice in candidates():
        if not 0.4 <= choice["gain"] <= 1.0 + 1e-9:
            continue
        key = round(choice["gain"], 9)
        if key not in by_gain:
            by_gain[key] = (run_level(key, -6, cycles, states), run_level(key, -3, cycles, states))
        rows.append((choice, *by_gain[key], judge(choice, *by_gain[key])))

    print("gain  sqnr_-6dB  sqnr_-3dB  peak_a2u1/b2  u1_pk_V  u2_pk_V  Cint1/0.25p  Cs2:Cdac2:Cint2/0.1p  passes")
    for choice, at_6db, at_3db, verdict in sorted(rows, key=lambda row: (row[0]["gain"], row[0]["cint1"], row[0]["cint2"])):
        marks = "".join(flag for flag, ok in (("u1 ", verdict["u1_ok"]), ("u2 ", verdict["u2_ok"]),
                                               ("stable ", verdict["stable"]), ("0.85", verdict["inner_ok"])) if ok)
        print(f"{choice['gain']:.3f}  {at_6db['pair_db']:9.1f}  {at_3db['pair_db']:9.1f}  {at_6db['inner']:12.2f}  "
              f"{verdict['u1_v']:7.2f}  {verdict['u2_v']:7.2f}  {choice['cint1']:11d}  "
              f"{choice['cs2']}:{choice['cdac2']}:{choice['cint2']:<18}  {marks}")

    # The 0.85 bound on the peak of a2 u1 / b2 holds only at g = 0.44 and below, where the
    # ideal SQNR is about 69 dB, so the swings that it protects are bounded directly.
    allowed = [row for row in rows if row[3]["u1_ok"] and row[3]["u2_ok"] and row[3]["stable"]]
    all_three = [row for row in rows if row[3]["u1_ok"] and row[3]["inner_ok"] and row[3]["stable"]]
    if not allowed:
        print("no candidate meets the swing and stability bounds", file=sys.stderr)
        return 1
    best = max(allowed, key=lambda row: (round(row[1]["pair_db"], 1), row[0]["cint1"] == 8, -row[0]["cint2"]))
    if all_three:
        strict = max(all_three, key=lambda row: row[1]["pair_db"])
        print(f"\nbest under the 0.85 bound: g = {strict[0]['gain']:.3f}, {strict[1]['pair_db']:.1f} dB at -6 dBFS")
    choice = best[0]
    print(f"chosen: a1 = {choice['a1']:.4f}, a2 = {choice['a2']:.4f}, b2 = {choice['b2']:.4f}, g = {choice['gain']:.3f}")
    print(f"        Cs1 = 1 pF, Cint1 = {choice['cint1'] * UNIT_INT1_PF:g} pF, "
          f"Cs2 = {choice['cs2'] * UNIT_INT2_PF:g} pF, Cdac2 = {choice['cdac2'] * UNIT_INT2_PF:g} pF, "
          f"Cint2 = {choice['cint2'] * UNIT_INT2_PF:g} pF")

    print("\nlevel_dBFS  sqnr_pairs_dB  sqnr_raw_bit_dB  peak_a2u1/b2  u1_pk_V  u2_pk_V")
    for level in range(-20, 1, 2):
        stats = run_level(choice["gain"], level, cycles, states)
        print(f"{level:10d}  {stats['pair_db']:13.1f}  {stats['raw_db']:15.1f}  {stats['inner']:12.2f}  "
              f"{choice['a1'] * stats['u1'] * FULL_SCALE_V:7.2f}  {choice['b2'] * stats['u2'] * FULL_SCALE_V:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
