import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from klover import agreement, model
from klover.waveform import WaveformError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = json.loads((CASES / "model_typical.json").read_text())
SEEDS = json.loads((CASES / "model_seeds.json").read_text())["runs"]
PERIOD = 15.625e-6
FIRST_A = 281.25e-6
STEP_V, V2_SWING, V2_CENTRE = 2e-3, 0.06, -0.015


def tolerance():
    rows = tomllib.loads((ROOT / "signoff" / "klover_sigma.toml").read_text())["spec"]
    found = [row for row in rows if row["figure"] == "agreement.dynamics_difference"]
    assert len(found) == 1
    return found[0]["max"]


# v1 steps to (m + 1) STEP_V in B,P2 of slow cycle m, and v2 ends fast cycle r at V2_CENTRE + V2_SWING (-1)^r
def staircase_v1(slow):
    return (slow + 1) * STEP_V


def square_v2(fast):
    return V2_CENTRE + V2_SWING * (-1.0) ** fast


def expected():
    slow = np.concatenate([np.arange(opens, opens + agreement.WINDOW) for opens in agreement.OPENS])
    fast = np.concatenate([np.arange(2 * opens, 2 * opens + 2 * agreement.WINDOW) for opens in agreement.OPENS])
    return {"v1_rms": np.sqrt(np.mean(staircase_v1(slow) ** 2)), "v2_step": 2 * V2_SWING,
            "v2_mean": np.mean(square_v2(fast))}


def transistor_records():
    """A deck's v1 and v2 records with the staircase and the square wave, and its windows."""
    time = np.arange(0, FIRST_A + 205 * PERIOD, 0.05e-6)
    fast = np.floor((time - FIRST_A - 0.5 * PERIOD) / PERIOD)
    v1 = np.where(fast >= 1, staircase_v1(np.floor((fast - 1) / 2)), 0.0)
    v2 = square_v2(fast)
    windows = [(level, FIRST_A + PERIOD * (2 * opens + np.arange(2 * agreement.WINDOW + 1)))
               for opens, level in zip(agreement.OPENS, agreement.INPUTS_V)]
    v2_table = {"time": time, "v(xmod.v2p)": 0.9 + v2 / 2, "v(xmod.v2n)": 0.9 - v2 / 2}
    return {"time": time, "v1": v1}, v2_table, windows


def model_record(first=16):
    rows = first + 2 * (agreement.OPENS[-1] + agreement.WINDOW + 1)
    fast = np.arange(rows) - first
    v1 = np.where(fast >= 0, staircase_v1(np.floor((fast - 1) / 2)), 0.0)
    return model.Record(start_ns=np.arange(rows) * 15625.0, bits=np.zeros(rows, int),
                        cycle_a=(fast % 2 == 0).astype(int), v1=v1, running=(fast >= 0).astype(int),
                        first_cycle_a=first, v1_end_b=v1[first + 1::2], v2=square_v2(fast))


def test_transistor_figures_of_known_signals():
    figures = agreement.transistor_dynamics(*transistor_records())
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, rel=1e-9)


def test_model_figures_of_the_same_signals():
    figures = agreement.model_dynamics(model_record())
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, rel=1e-9)


def test_difference_catches_a_scale_and_a_sign():
    table, v2_table, windows = transistor_records()
    reference = agreement.transistor_dynamics(table, v2_table, windows)
    assert agreement.dynamics_difference(reference, agreement.model_dynamics(model_record()))[0] < 1e-9

    doubled = dict(v2_table, **{"v(xmod.v2p)": 0.9 + (v2_table["v(xmod.v2p)"] - 0.9) * 2,
                                "v(xmod.v2n)": 0.9 + (v2_table["v(xmod.v2n)"] - 0.9) * 2})
    figure, parts = agreement.dynamics_difference(reference, agreement.transistor_dynamics(table, doubled, windows))
    assert parts["v2_step"] == pytest.approx(1.0) and figure == pytest.approx(1.0)

    swapped = dict(v2_table, **{"v(xmod.v2p)": v2_table["v(xmod.v2n)"], "v(xmod.v2n)": v2_table["v(xmod.v2p)"]})
    _, parts = agreement.dynamics_difference(reference, agreement.transistor_dynamics(table, swapped, windows))
    assert parts["v2_mean"] == pytest.approx(-2 * expected()["v2_mean"] / 0.6)
    assert parts["v2_step"] == pytest.approx(0.0, abs=1e-12)

    halved = agreement.transistor_dynamics(dict(table, v1=table["v1"] / 2), v2_table, windows)
    assert agreement.dynamics_difference(reference, halved)[1]["v1_rms"] == pytest.approx(-0.5)


def test_missing_or_garbled_input_fails(tmp_path):
    table, v2_table, windows = transistor_records()
    with pytest.raises(KeyError):
        agreement.transistor_dynamics(table, {"time": v2_table["time"], "v(xmod.v2p)": v2_table["v(xmod.v2p)"]},
                                      windows)
    broken = dict(table, v1=np.where(table["time"] > 1e-3, np.nan, table["v1"]))
    with pytest.raises(WaveformError):
        agreement.transistor_dynamics(broken, v2_table, windows)
    with pytest.raises(WaveformError):
        agreement.transistor_dynamics(dict(table, time=table["time"] - 1e-3), v2_table, windows)
    with pytest.raises(model.ModelError):
        agreement.model_dynamics(model.Record(**{**model_record().__dict__, "v2": None}))
    with pytest.raises(model.ModelError):
        agreement.model_dynamics(model_record(), opens=(0, 34, 120))
    with pytest.raises(WaveformError):
        agreement.dynamics_difference({"v1_rms": 0.0, "v2_step": 0.1, "v2_mean": 0.0}, expected())
    with pytest.raises(WaveformError):
        agreement.loop_figures([0.1], [0.1, 0.2], [0.2])

    path = tmp_path / "agreement_v2.dat"
    with pytest.raises(WaveformError):
        agreement.read_v2(path)
    path.write_text("time v(xmod.v2p)\n0 0.9\n1e-6 0.91\n")
    with pytest.raises(WaveformError):
        agreement.read_v2(path)
    path.write_text("time v(xmod.v2p) v(xmod.v2n)\n0 0.9 0.9\n1e-6 0.91 x\n")
    with pytest.raises(WaveformError):
        agreement.read_v2(path)


def dynamics(parameters, seed, folder):
    return agreement.model_dynamics(agreement.model_record(TYPICAL | parameters, folder, seed))


@pytest.fixture(scope="module")
def standing_in(tmp_path_factory):
    """The correct model at the first seed, in the place of the transistors."""
    return dynamics({}, SEEDS[0], tmp_path_factory.mktemp("transistors"))


def test_correct_model_at_other_seeds_passes(tmp_path, standing_in):
    for seed in SEEDS[1:5]:
        assert agreement.dynamics_difference(standing_in, dynamics({}, seed, tmp_path))[0] < tolerance()


@pytest.mark.parametrize("error, part", [
    ({"cs2": 0.2}, "v1_rms"),
    ({"comparator_offset": 0.1}, "v2_mean"),
    ({"ota2_tau": 5e-6}, "v2_step"),
])
def test_model_errors_fail(tmp_path, standing_in, error, part):
    figure, parts = agreement.dynamics_difference(standing_in, dynamics(error, SEEDS[1], tmp_path))
    assert figure > tolerance()
    assert abs(parts[part]) == figure
