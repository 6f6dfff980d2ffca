import json
import math
from pathlib import Path

import numpy as np
import pytest

from klover import loop, model, spectrum

CASES = Path(__file__).parent / "cases"
SEEDS = json.loads((CASES / "model_seeds.json").read_text())
A1, A2, B2 = 0.4, 0.5, 0.25
SHORT = 32000
SIGNAL_VRMS = 0.3 / math.sqrt(2)


def sine_inputs(level_dbfs, frequency, count, vref=0.6):
    # the same operations as ks_model_top, so that each slow sample is the same double
    amplitude = model.Sine(level_dbfs, frequency).amplitude
    return np.array([(0.0 + amplitude * math.sin(2.0 * math.pi * frequency * k / 32000.0 + 0.0)) / vref
                     for k in range(count)])


def sndr(tmp_path, name, parameters, cycles=SHORT, seed=1):
    record = model.run(parameters, tmp_path / name, stimulus=model.Sine(-6, 70), fast_cycles=cycles, seed=seed)
    return spectrum.pair_mean_sndr_db(record, fast_cycles=cycles)


@pytest.fixture(scope="module")
def ideal_short(tmp_path_factory):
    return sndr(tmp_path_factory.mktemp("ideal"), "ideal", {})


def test_ideal_defaults_give_the_bits_of_the_loop(tmp_path):
    record = model.run({}, tmp_path, stimulus=model.Sine(-6, 70), fast_cycles=128000, seed=1)
    y, u1, _ = loop.simulate(sine_inputs(-6, 70, 64000), A1, A2, B2)
    bits = record.bits[record.first_cycle_a:]
    assert bits.size == 128000
    assert np.array_equal(bits, (y > 0).astype(int))
    assert np.allclose(record.v1_end_b[:-1] / 0.6, u1[1:], atol=1e-11)
    assert spectrum.pair_mean_sndr_db(record) == pytest.approx(
        spectrum.signal_to_noise_db(loop.pair_means(y), 32000.0, 70.0), abs=1e-9)


@pytest.mark.parametrize("volts", [0.0, 0.3, -0.17])
def test_dc_input_gives_the_corrected_mean(tmp_path, volts):
    record = model.run({}, tmp_path, stimulus=model.Dc(volts), fast_cycles=640, seed=1)
    y, _, _ = loop.simulate(np.full(320, volts / 0.6), A1, A2, B2)
    assert np.array_equal(record.bits[record.first_cycle_a:], (y > 0).astype(int))
    corrected = record.corrected_mean(16, 256)
    assert corrected == pytest.approx(0.5 + volts / 1.2, abs=1e-9)
    plain = record.bits[record.first_cycle_a + 32:record.first_cycle_a + 32 + 512].mean()
    assert plain == pytest.approx(0.5 + volts / 1.2, abs=0.01)


def test_wake_holds_sixteen_cycles_from_the_first_edge(tmp_path):
    record = model.run({}, tmp_path, stimulus=model.Dc(0.3), fast_cycles=8, seed=1)
    assert record.start_ns[0] == pytest.approx(31251.0)
    assert record.first_cycle_a == 16
    assert record.start_ns[16] - record.start_ns[0] == pytest.approx(16 * 15625.0)
    assert np.array_equal(record.cycle_a[:18], [1, 0] * 9)
    assert not record.bits[:16].any() and not record.v1[:16].any() and not record.running[:16].any()
    assert record.bits[16] == 1


def toggle_rule(pairs):
    """(cap of y[2k], cap of y[2k+1], toggle before, toggle after) for each bit pair, from reset."""
    toggle, rows = "A", []
    for first, second in pairs:
        other = {"A": "B", "B": "A"}
        cap = other[toggle] if first > 0 else toggle
        before = toggle
        if first != second:
            toggle = cap if first > 0 else other[cap]
        rows.append((cap, other[cap], before, toggle))
    return rows


def test_toggle_rule_gives_the_clocks_pattern():
    rows = [line.split() for line in (CASES / "clocks_pattern.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")][1:]
    assert len(rows) == 8
    pairs = [(int(row[2]), int(row[3])) for row in rows]
    for row, (first_cap, second_cap, before, after) in zip(rows, toggle_rule(pairs)):
        assert (before, after) == (row[1], row[6])
        assert row[4] == f"D{first_cap}{'P' if int(row[2]) > 0 else 'N'}"
        assert row[5] == f"D{second_cap}{'P' if int(row[3]) > 0 else 'N'}"


def caps_of_the_plus_bits(record, volts, mismatch):
    """Cap that took y[2k] in each unequal pair, read from the step of v1 and the known DAC mismatch."""
    u1 = np.concatenate(([0.0], record.v1_end_b / 0.6))
    bits = record.bits[record.first_cycle_a:]
    slow = min(len(u1) - 1, bits.size // 2)
    first, second = 2.0 * bits[0:2 * slow:2] - 1, 2.0 * bits[1:2 * slow:2] - 1
    dac = volts / 0.6 - np.diff(u1[:slow + 1]) / A1
    equal = first == second
    assert np.allclose(dac[equal], first[equal], atol=1e-9)
    # in an unequal pair the DAC charge is y_A d / 2
    on_a = np.sign(dac[~equal] * 2 / mismatch) == first[~equal]
    assert np.all(np.abs(np.abs(dac[~equal]) - mismatch / 2) < 1e-9)
    return first, second, equal, on_a


@pytest.mark.parametrize("shaping", [1, 0])
def test_model_assigns_the_caps_by_the_rule(tmp_path, shaping):
    volts, mismatch = 0.13, 0.1
    record = model.run({"dac_mismatch": mismatch, "shaping": shaping}, tmp_path, stimulus=model.Dc(volts),
                       fast_cycles=4000, seed=1)
    first, second, equal, on_a = caps_of_the_plus_bits(record, volts, mismatch)
    assert (~equal).sum() > 500
    if shaping:
        expected = np.array([row[0] == "A" for row in toggle_rule(zip(first, second))])
        assert np.array_equal(on_a, expected[~equal])
        assert 0.3 < on_a.mean() < 0.7
    else:
        assert on_a.all()


def test_white_input_noise_gives_its_known_ratio(tmp_path):
    # 400 uVrms in band over 33.6 uVrms of quantisation noise
    figure = sndr(tmp_path, "ktc", {"ktc_sigma": 400e-6 * 8}, cycles=128000, seed=SEEDS["noise_answer"])
    assert figure == pytest.approx(20 * math.log10(SIGNAL_VRMS / math.hypot(400e-6, 33.6e-6)), abs=1.0)


def test_flicker_noise_gives_its_known_ratio(tmp_path):
    # 1 uV/sqrt(Hz) with a 500 Hz corner holds 54.8 uVrms from 1 to 250 Hz
    in_band = 1e-6 * math.sqrt(249 + 500 * math.log(250))
    figure = sndr(tmp_path, "flicker", {"ota1_density": 1e-6, "ota1_flicker_corner": 500.0}, cycles=128000,
                  seed=SEEDS["noise_answer"])
    assert figure == pytest.approx(20 * math.log10(SIGNAL_VRMS / math.hypot(in_band, 33.6e-6)), abs=1.0)


@pytest.mark.parametrize("parameters, least_loss_db", [
    ({"ota1_gain": 20.0}, 2.0),
    ({"ota1_gain": 20.0, "cp1": 2.0}, 2.5),
    ({"ota1_tau": 7.8e-6}, 2.0),
    ({"ota1_slew": 3.0e4}, 20.0),
    ({"ota1_swing": 0.3}, 10.0),
    ({"ota2_gain": 5.0, "ota2_tau": 2.0e-6}, 2.0),
    ({"ota2_slew": 2.0e4}, 10.0),
    ({"int2_sigma": 0.05}, 10.0),
    ({"ota1_sampled_sigma": 3.2e-3}, 15.0),
    ({"dac_mismatch": 0.05, "shaping": 0}, 25.0),
])
def test_each_non_ideality_lowers_sndr(tmp_path, ideal_short, parameters, least_loss_db):
    assert sndr(tmp_path, "run", parameters) < ideal_short - least_loss_db


def test_shaping_removes_most_of_the_mismatch_loss(tmp_path, ideal_short):
    shaped = sndr(tmp_path, "on", {"dac_mismatch": 0.05, "shaping": 1})
    plain = sndr(tmp_path, "off", {"dac_mismatch": 0.05, "shaping": 0})
    assert plain < shaped - 20
    assert shaped < ideal_short + 1


def test_comparator_offset_clips_integrator_2(tmp_path):
    # the offset alone only moves u2, so it shows once it pushes u2 into OTA 2's clip
    clipped = sndr(tmp_path, "offset", {"comparator_offset": 0.45, "ota2_swing": 0.6})
    centred = sndr(tmp_path, "centred", {"comparator_offset": 0.0, "ota2_swing": 0.6})
    assert clipped < centred - 5


def test_seeds_repeat_exactly(tmp_path):
    typical = json.loads((CASES / "model_typical.json").read_text())
    first, again = (model.run(typical, tmp_path / name, stimulus=model.Sine(-6, 70), fast_cycles=2000,
                              seed=SEEDS["repeat"][0]) for name in ("a", "b"))
    other = model.run(typical, tmp_path / "c", stimulus=model.Sine(-6, 70), fast_cycles=2000, seed=SEEDS["repeat"][1])
    assert np.array_equal(first.bits, again.bits) and np.array_equal(first.v1, again.v1)
    assert not np.array_equal(first.v1, other.v1)


def test_steps_start_at_their_slow_cycles(tmp_path):
    record = model.run({}, tmp_path, stimulus=model.Steps(((100, 0.3), (300, -0.3)), start=0.0),
                       fast_cycles=1000, seed=1)
    x = np.concatenate((np.zeros(100), np.full(200, 0.3 / 0.6), np.full(200, -0.3 / 0.6)))
    y, _, _ = loop.simulate(x, A1, A2, B2)
    assert np.array_equal(record.bits[record.first_cycle_a:], (y > 0).astype(int))


def test_bad_input_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run({"ota3_gain": 1.0}, tmp_path, stimulus=model.Dc(0.0), fast_cycles=10, seed=1)
    with pytest.raises(model.ModelError):
        model.run({}, tmp_path, stimulus=model.Steps(((5, 0.1), (5, 0.2))), fast_cycles=10, seed=1)
    with pytest.raises(model.ModelError):
        model.run({"wake_cycles": 15}, tmp_path, stimulus=model.Dc(0.0), fast_cycles=10, seed=1)


@pytest.mark.parametrize("parameters", [{"dac_mismatch": 0.0054, "shaping": 0}, {"shaping": 1}])
def test_pair_parameters_stop_a_model_of_another_ratio(tmp_path, parameters):
    with pytest.raises(model.ModelError, match="MR = 2"):
        model.run({"mr": 4} | parameters, tmp_path, stimulus=model.Dc(0.0), fast_cycles=8, seed=1)
    # four DAC caps of a quarter of Cs1 each
    record = model.run({"mr": 4, "shaping": 0, "cdac": 0.25}, tmp_path, stimulus=model.Dc(0.3), fast_cycles=4000,
                       seed=1)
    assert record.bits[record.first_cycle_a:].mean() == pytest.approx(0.75, abs=0.01)
