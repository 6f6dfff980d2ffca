import numpy as np
import pytest

from klover import measure, plot_wakeup
from klover.loop import simulate
from klover.waveform import WaveformError, read_table

PERIOD = measure.FAST_PERIOD
STEP = 50e-9


AWAKE = 300e-6


def clock_table(stop, a_on_even=True, release=20e-6, vdd=1.8, awake=AWAKE):
    """CLK with 2 ns edges, PD released once, CYCLE_A high in every other fast cycle and RST falling at awake."""
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time, PERIOD)
    clk = np.clip(phase / 2e-9, 0, 1) * (phase < PERIOD / 2) + np.clip(1 - (phase - PERIOD / 2) / 2e-9, 0, 1) * (phase >= PERIOD / 2)
    cycle = np.floor(time / PERIOD).astype(int)
    cycle_a = ((cycle % 2 == 0) == a_on_even).astype(float)
    return {"time": time, "clk": vdd * clk, "cycle_a": vdd * cycle_a, "pd": vdd * (time < release),
            "rst": vdd * (time < awake), "cycle": cycle}


def write(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")


def modulator_table(bits, v1, current=25e-6, sum_offset=0.03, sum_ramp=0.0, a_on_even=True):
    table = clock_table(5.2e-3, a_on_even)
    cycle = table.pop("cycle")
    settled = np.mod(table["time"], PERIOD) >= 50e-9
    table["bit"] = 1.8 * np.where(settled, bits[cycle], bits[np.maximum(cycle - 1, 0)])
    table["v1"] = v1(table["time"], cycle)
    table["v2"] = 0.02 * (2 * bits[np.minimum(cycle + 1, len(bits) - 1)] - 1)
    table["charge"] = current * table["time"] + 1e-12 * np.sin(2 * np.pi * table["time"] / PERIOD) ** 2
    table["vcmi"] = np.full_like(table["time"], 0.2)
    for stage in ("1", "2"):
        table[f"sum{stage}p"] = 0.2 + sum_offset + sum_ramp * table["time"] / table["time"][-1] + 0.01 * np.sin(table["time"] * 1e4)
        table[f"sum{stage}n"] = 0.2 + sum_offset + sum_ramp * table["time"] / table["time"][-1] - 0.01 * np.sin(table["time"] * 1e4)
    return table


def test_bit_mean_and_current_of_a_known_pattern():
    bits = np.random.default_rng(3).integers(0, 2, 400)
    first = 2 * int(np.ceil(AWAKE / PERIOD / 2)) + 32
    bits[first - 1], bits[first + 255] = 1, 0
    table = modulator_table(bits, lambda time, cycle: np.zeros_like(time))
    figures = measure.modulator_figures(table)
    edges = measure.window(table)
    assert int(round(edges[0] / PERIOD)) == first
    assert first % 2 == 0
    assert edges[0] >= AWAKE + 32 * PERIOD - 1e-9
    assert figures["bit_mean"] == pytest.approx(bits[first:first + 256].mean(), abs=1e-12)
    # a strobe on the wrong side of the P1 edge takes the previous cycle's bit
    assert bits[first - 1:first + 255].mean() != pytest.approx(figures["bit_mean"], abs=1e-6)
    assert figures["supply_current_ua"] == pytest.approx(25.0, rel=1e-4)
    assert figures["sum1_cm_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["sum2_cm_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("wrong_cycle", [None, 60])
def test_dac_step_spread_finds_a_cap_that_took_the_wrong_bit(wrong_cycle):
    bits = np.random.default_rng(5).integers(0, 2, 400)
    first = 2 * int(np.ceil(AWAKE / PERIOD / 2))
    signs = 2 * bits - 1
    # v1 at the end of each fast cycle: 0.12 V of input a slow cycle, less one DAC cap step for each bit of the pair
    steps = np.zeros(400)
    for cycle in range(first + 1, 400, 2):
        steps[cycle] = 0.12 - measure.DAC_CAP_STEP_V * (signs[cycle - 1] + signs[cycle])
    if wrong_cycle is not None:
        steps[first + 2 * wrong_cycle + 1] += 2 * measure.DAC_CAP_STEP_V
    level = np.cumsum(steps)
    table = modulator_table(bits, lambda time, cycle: level[cycle])
    spread = measure.dac_step_spread(table, AWAKE)
    if wrong_cycle is None:
        assert spread == pytest.approx(0.0, abs=1e-9)
    else:
        assert spread == pytest.approx(2 * measure.DAC_CAP_STEP_V, rel=1e-6)


@pytest.mark.parametrize("a_on_even", [True, False])
def test_window_opens_on_cycle_a_in_both_alignments(a_on_even):
    table = modulator_table(np.zeros(400, dtype=int), lambda time, cycle: np.zeros_like(time), a_on_even=a_on_even)
    edges = measure.window(table)
    first = int(round(edges[0] / PERIOD))
    assert (first % 2 == 0) == a_on_even
    assert len(edges) == 257


def test_summing_node_drift_and_error():
    table = modulator_table(np.zeros(400, dtype=int), lambda time, cycle: np.zeros_like(time), sum_offset=-0.012, sum_ramp=0.02)
    figures = measure.modulator_figures(table)
    edges = measure.window(table)
    expected_drift = 0.02 * (edges[-1] - edges[0]) / table["time"][-1] * 1e3
    assert figures["sum1_cm_drift_mv"] == pytest.approx(expected_drift, rel=1e-3)
    strobes = measure.clock_edges(table) - measure.STROBE_LEAD
    strobes = strobes[strobes >= 20e-6 + measure.CM_BY]
    error = np.abs(-0.012 + 0.02 * strobes / table["time"][-1])
    assert figures["sum1_cm_error_mv"] == pytest.approx(error.max() * 1e3, rel=1e-4)


@pytest.mark.parametrize("start", [0, 1, 37])
@pytest.mark.parametrize("level", [0.5, -0.25])
def test_corrected_mean_removes_the_state_of_integrator_one(start, level):
    slow = 400
    y, u1, _ = simulate(np.full(slow, level), 0.5, 0.375, 0.25)
    bits = (y + 1) / 2
    window = slice(2 * start + 64, 2 * start + 64 + 256)
    first, last = (window.start // 2, window.stop // 2)
    corrected = measure.corrected_mean(bits[window], u1[first], u1[last], a1=0.5)
    assert corrected == pytest.approx((level + 1) / 2, abs=1e-12)
    # the opposite sign misses by twice the correction
    wrong = measure.corrected_mean(bits[window], u1[last], u1[first], a1=0.5)
    assert abs(wrong - corrected) == pytest.approx(abs(u1[last] - u1[first]) / 64, rel=1e-9)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_corrected_mean_of_an_eight_bit_cycle(order):
    # four slow cycles: three pairs of ones and one unequal pair, in either order
    pattern = np.array([1, 1, 1, 1, *order, 1, 1], dtype=float)
    bits = np.tile(pattern, 16)
    x = 2 * 0.875 - 1
    u1_start = 0.1
    # each slow cycle moves u1 by a1 (x - pair mean); whole repeats of the pattern leave it unchanged
    u1_end = u1_start
    assert measure.corrected_mean(bits, u1_start, u1_end) == pytest.approx(0.875, abs=1e-12)
    # cut after the unequal pair and read the state there
    cut = bits[:6]
    pair = 0.5 * (cut[0::2] + cut[1::2]) * 2 - 1
    u1_cut = u1_start + measure.A1 * np.sum(x - pair)
    assert measure.corrected_mean(cut, u1_start, u1_cut) == pytest.approx(0.875, abs=1e-12)


def test_corrected_mean_refuses_half_cycles():
    with pytest.raises(WaveformError):
        measure.corrected_mean(np.ones(7), 0.0, 0.0)


def wake_table(tau_first, tau_second, release=1e-3, stop=2.2e-3):
    table = clock_table(stop, release=release)
    table.pop("cycle")
    time = table["time"]
    after = np.clip(time - release, 0, None)
    table["vcmi"] = np.full_like(time, 0.2)
    for stage, tau, start in (("1", tau_first, 0.5), ("2", tau_second, -0.4)):
        common = 0.9 + start * np.exp(-after / tau)
        table[f"out{stage}p"] = common + 0.05
        table[f"out{stage}n"] = common - 0.05
        table[f"sum{stage}p"] = np.full_like(time, 0.21)
        table[f"sum{stage}n"] = np.full_like(time, 0.21)
    return table


def expected_wake(tau, start, release=1e-3):
    strobes = np.arange(0, 2.2e-3, PERIOD) + PERIOD - measure.STROBE_LEAD
    strobes = strobes[strobes > release]
    error = np.abs(start) * np.exp(-(strobes - release) / tau)
    return (strobes[np.nonzero(error > measure.WAKE_TOLERANCE)[0][-1] + 1] - release) * 1e6


@pytest.mark.parametrize("taus", [(40e-6, 90e-6), (90e-6, 40e-6)])
def test_wakeup_takes_the_slower_common_mode(taus):
    figures = measure.wakeup_figures(wake_table(*taus))
    slower = max(expected_wake(taus[0], 0.5), expected_wake(taus[1], 0.4))
    assert figures["wakeup_us"] == pytest.approx(slower, abs=0.5)
    assert figures["final_span_mv"] < 0.05
    assert figures["sum1_cm_error_mv"] == pytest.approx(10.0, abs=1e-6)


def test_wakeup_fails_when_never_settled():
    with pytest.raises(WaveformError):
        measure.wakeup_figures(wake_table(40e-6, 2e-3))


def test_wakeup_strobes_give_each_stage_its_own_settling():
    release, times, stages = measure.wakeup_strobes(wake_table(40e-6, 90e-6))
    assert release == pytest.approx(1e-3, abs=STEP)
    assert times[0] > release
    for stage, tau, start in (("1", 40e-6, 0.5), ("2", 90e-6, -0.4)):
        common, settled, final, _ = stages[stage]
        assert common.size == times.size
        assert (settled - release) * 1e6 == pytest.approx(expected_wake(tau, start), abs=0.5)
        assert final == pytest.approx(0.9, abs=1e-4)


def test_wakeup_plot_refuses_missing_and_garbled_records(tmp_path):
    record = tmp_path / "wakeup.dat"
    write(record, wake_table(40e-6, 90e-6))
    assert plot_wakeup.main([str(record), str(tmp_path / "wakeup.png")]) == 0
    assert (tmp_path / "wakeup.png").stat().st_size > 0
    assert plot_wakeup.main([str(tmp_path / "absent.dat"), str(tmp_path / "absent.png")]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(record.read_text().replace("e-0", "e-o", 1))
    assert plot_wakeup.main([str(garbled), str(tmp_path / "garbled.png")]) == 1
    table = wake_table(40e-6, 90e-6)
    del table["out2n"]
    write(tmp_path / "short.dat", table)
    assert plot_wakeup.main([str(tmp_path / "short.dat"), str(tmp_path / "short.png")]) == 1
    assert not any((tmp_path / name).exists() for name in ("absent.png", "garbled.png", "short.png"))


def test_garbled_and_missing_records(tmp_path):
    good = tmp_path / "modulator.dat"
    write(good, {"time": np.arange(5) * 1e-6, "clk": np.zeros(5)})
    with pytest.raises(WaveformError, match="no column"):
        read_table(good, ("time", "clk", "bit"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk\n0 1\n1e-6 x\n")
    with pytest.raises(WaveformError, match="not numbers"):
        read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time clk\n0 1\n1e-6\n")
    with pytest.raises(WaveformError):
        read_table(short)
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.dat")
    assert measure.main(["modulator", str(tmp_path)]) == 1
    assert measure.main(["nothing"]) == 2


def test_command_line_prints_the_figures(tmp_path, capsys):
    bits = np.tile([1, 1, 1, 0], 100)
    table = modulator_table(bits, lambda time, cycle: np.zeros_like(time))
    write(tmp_path / "modulator.dat", table)
    assert measure.main(["modulator", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["bit_mean"]) == pytest.approx(0.75, abs=1e-9)
    assert float(printed["supply_current_ua"]) == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("awake", [250e-6, 470e-6])
def test_window_waits_for_the_wake_counter(awake):
    table = clock_table(5.2e-3, awake=awake)
    table.pop("cycle")
    table["bit"] = np.zeros_like(table["time"])
    edges = measure.window(table)
    assert awake + 32 * PERIOD <= edges[0] < awake + 35 * PERIOD
    table["cycle_a"][:] = 0.0
    with pytest.raises(WaveformError, match="no cycle-A"):
        measure.window(table)
    table["rst"][:] = 1.8
    with pytest.raises(WaveformError, match="RST falls 0 times"):
        measure.window(table)


def test_decision_errors_compare_each_bit_with_v2():
    bits = np.tile([1, 0, 1, 1], 100)
    table = modulator_table(bits, lambda time, cycle: np.zeros_like(time))
    cycle = np.floor(table["time"] / PERIOD).astype(int)
    # modulator_table holds v2 through each cycle with the sign that leads to the next cycle's bit, 20 mV from zero
    assert measure.decision_errors(table, AWAKE) == 0
    # one wrong sign far from zero counts, one within the margin does not
    late = table["time"] > AWAKE + 40 * PERIOD
    first_late = int(np.argmax(late))
    wrong = cycle == cycle[first_late] + 1
    table["v2"][wrong] *= -1
    assert measure.decision_errors(table, AWAKE) == 1
    table["v2"][wrong] *= 0.1
    assert measure.decision_errors(table, AWAKE) == 0
    table["v2"][:] = 0.001
    with pytest.raises(WaveformError, match="away from zero"):
        measure.decision_errors(table, AWAKE)
