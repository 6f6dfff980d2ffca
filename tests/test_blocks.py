import math

import numpy as np
import pytest

from klover import agreement, blocks, deck
from klover.waveform import WaveformError


def loop_log(amplifier_db=80.0, loop_db=72.0, unity_hz=4e5):
    return f"dc_gain_db = {amplifier_db}\nloop_gain_db = {loop_db}\nunity_hz = {unity_hz}\n"


def test_loop_figures_give_gain_feedback_and_time_constant():
    found = blocks.loop_figures(loop_log())
    assert found["gain"] == pytest.approx(1e4)
    assert found["beta"] == pytest.approx(10 ** (-8 / 20))
    assert found["tau_s"] == pytest.approx(1 / (2 * math.pi * 4e5))
    # a loop above its own amplifier, or a missing figure, is refused
    with pytest.raises(blocks.BlockError):
        blocks.loop_figures(loop_log(loop_db=85.0))
    with pytest.raises(deck.DeckError):
        blocks.loop_figures(loop_log().replace("unity_hz", "unity"))


def test_printed_takes_the_meas_and_print_copies_but_not_two_values():
    assert deck.printed("x            =  1.5e+00\nx = 1.5000000000e+00\n", "x") == 1.5
    with pytest.raises(deck.DeckError):
        deck.printed("x = 1.5\nx = 2.5\n", "x")
    with pytest.raises(deck.DeckError):
        deck.printed("x = nan\n", "x")


def step_log(up=0.48, down=0.48, slew=0.5, swing=1.6):
    return f"step_up_v = {up}\nstep_down_v = {down}\nslew_v_per_us = {slew}\nswing_v = {swing}\n"


def test_step_figures_in_si_units_and_wrong_steps_refused():
    found = blocks.step_figures(step_log(), 0.48)
    assert found == {"slew_v_per_s": pytest.approx(5e5), "swing_v": pytest.approx(1.6)}
    with pytest.raises(blocks.BlockError):
        blocks.step_figures(step_log(up=0.2), 0.48)
    with pytest.raises(blocks.BlockError):
        blocks.step_figures(step_log(down=-0.48), 0.48)
    with pytest.raises(blocks.BlockError):
        blocks.step_figures(step_log(swing=0.3), 0.48)


def test_comparator_offset_from_a_monotonic_ramp():
    log = "decisions = 41\nones = 18\nchanges = 1\noffset_mv = 0.25\n"
    assert blocks.comparator_offset(log) == pytest.approx(0.25e-3)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_offset(log.replace("changes = 1", "changes = 3"))
    with pytest.raises(blocks.BlockError):
        blocks.comparator_offset(log.replace("ones = 18", "ones = 41"))


def test_inband_fit_recovers_white_density_and_corner():
    frequency = np.logspace(0, 4, 161)
    white, corner, beta, referral = 1.2e-7, 2000.0, 0.5, 2.5
    density = white * np.sqrt(1 + corner / frequency) / (beta * referral)
    found_white, found_corner = blocks.inband_fit(frequency, density, beta, referral)
    assert found_white == pytest.approx(white, rel=1e-6)
    assert found_corner == pytest.approx(corner, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.inband_fit(frequency[frequency > 300], density[frequency > 300], beta, referral)


def rule(toggle, first, second):
    """The shaping rule: cap of y[2k] (1 for B) and the toggle after the pair."""
    cap = int((first == 1) != (toggle == 1))
    if first == second:
        return cap, toggle
    plus_on_b = cap if first == 1 else 1 - cap
    return cap, plus_on_b


def shaping_record(bits, next_rule=rule, vdd=1.8):
    """A synthetic record of the shaping deck: one P1 pulse a fast cycle after RST falls."""
    period, steps = 15.625e-6, 40
    cycles = len(bits) + 2
    time = np.arange(cycles * steps + 1) * period / steps
    phase = (time % period) / period
    p1 = np.where(phase < 0.5, vdd, 0.0)
    rst = np.where(time < 2 * period - 0.25 * period, vdd, 0.0)
    columns = {name: np.zeros_like(time) for name in ("cycle_a", "y", "dap", "dan", "dbp", "dbn", "toggle")}
    toggle = 0
    for k in range(len(bits) // 2):
        first, second = bits[2 * k], bits[2 * k + 1]
        cap, after = next_rule(toggle, first, second)
        for fast, bit, on in ((2 * k, first, cap), (2 * k + 1, second, 1 - cap)):
            inside = (time >= (fast + 2) * period) & (time < (fast + 3) * period)
            columns["cycle_a"][inside] = vdd * (fast % 2 == 0)
            columns["y"][inside] = vdd * (bit == 1)
            columns["toggle"][inside] = vdd * toggle
            select = "d" + "ab"[on] + "np"[bit == 1]
            columns[select][inside] = vdd
            if fast % 2:
                held = "d" + "ab"[cap] + "np"[first == 1]
                columns[held][inside] = vdd
        toggle = after
    return {"time": time, "p1": p1, "rst": rst, **columns}


PATTERN = [1 if bit == "1" else -1 for bit in "0001110001110110100101011101100110001000" + "00"]


def test_shaping_table_of_the_rule():
    assert blocks.shaping_table(shaping_record(PATTERN)) == (6, 150)


def test_shaping_table_of_a_toggle_that_never_moves():
    cap_mask, next_mask = blocks.shaping_table(shaping_record(PATTERN, lambda t, a, b: (rule(t, a, b)[0], t)))
    assert next_mask == 0
    assert cap_mask & 0b11 == 0b10


def test_shaping_table_refuses_two_bits_on_one_cap():
    record = shaping_record(PATTERN)
    record["dbn"] = np.maximum(record["dbn"], record["dan"])
    with pytest.raises(blocks.BlockError):
        blocks.shaping_table(record)


def test_largest_difference_in_both_orders_and_mismatched_windows():
    low = [{"input_v": 0.3, "corrected": 0.75}, {"input_v": -0.25, "corrected": 0.29}]
    high = [{"input_v": 0.3, "corrected": 0.752}, {"input_v": -0.25, "corrected": 0.285}]
    assert agreement.largest_difference(low, high) == pytest.approx(0.005)
    assert agreement.largest_difference(high, low) == pytest.approx(0.005)
    assert agreement.largest_difference(low[::-1], high[::-1]) == pytest.approx(0.005)
    with pytest.raises(WaveformError):
        agreement.largest_difference(low, high[::-1])
    with pytest.raises(WaveformError):
        agreement.largest_difference(low, high[:1])
