import numpy as np
import pytest

from klover import noise

KT_300 = noise.BOLTZMANN * 300.0


def spectrum(floor, corner_hz, points_per_decade=400):
    frequency = np.logspace(0, 9, 9 * points_per_decade + 1)
    return frequency, np.sqrt(floor / (1 + (frequency / corner_hz) ** 2))


def test_noiseless_ota_leaves_exactly_the_ktc_term():
    cs1 = 1e-12
    expected = np.sqrt(8 * KT_300 / cs1 / 64)
    assert noise.ktc_term(cs1, 300 - 273.15) == pytest.approx(expected, rel=1e-12)
    frequency = np.logspace(0, 9, 200)
    silent = np.zeros_like(frequency)
    terms = [noise.ktc_term(cs1, 26.85), noise.sampled_ota_term(frequency, silent, 0.45, 2.1),
             noise.inband_ota_term(frequency, silent, 0.45, 2.1)]
    assert noise.total(*terms) == pytest.approx(expected, rel=1e-12)


def test_ktc_term_at_the_fast_corner():
    # the architecture's figure: Cs1 of 0.88 pF at 85 C gives 26.5 uVrms in band
    assert noise.ktc_term(0.88e-12, 85.0) * 1e6 == pytest.approx(26.5, abs=0.1)


@pytest.mark.parametrize("beta, referral", [(0.45, 2.1), (0.3, 3.0)])
def test_white_floor_and_bandwidth_give_the_formula(beta, referral):
    floor, corner_hz = 1e-14, 5e5
    frequency, density = spectrum(floor, corner_hz)
    expected = np.sqrt(floor * corner_hz * np.pi / 2 * beta ** 2 / 64) * referral
    got = noise.sampled_ota_term(frequency, density, beta, referral)
    assert got == pytest.approx(expected, rel=5e-3)
    assert abs(got / expected - np.sqrt(2)) > 0.3
    assert abs(got / expected - 0.5) > 0.3


def test_inband_term_of_a_flat_floor():
    floor = 4e-14
    frequency, density = spectrum(floor, 1e8)
    expected = np.sqrt(floor * 249.0) * 0.5 * 2.0
    assert noise.inband_ota_term(frequency, density, 0.5, 2.0) == pytest.approx(expected, rel=1e-3)


def test_spectrum_faults_are_refused():
    frequency, density = spectrum(1e-14, 1e6)
    bad = density.copy()
    bad[10] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, bad, 1, 250)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[frequency > 10], density[frequency > 10], 1, 250)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency[::-1], density[::-1], 1, 250)
    with pytest.raises(noise.NoiseError):
        noise.ktc_term(0.0, 27.0)


NETLIST = """
.subckt ks_integrator1 a b
XCSP1 topp lsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSP2 lsp topp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 sump outp sky130_fd_pr__cap_mim_m3_1
+ w=11.03 l=11.03
XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03u l=11.03u
XCIP5 sump outp sky130_fd_pr__cap_mim_m3_1 w=1.103e-05 l=1.103e-05
.ends
.subckt ks_integrator2 a b
X7 TOPP LSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X8 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X9 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X3 topp ldp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
""" + "".join(f"X1{k} sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92\n" for k in range(8)) + ".ends\n"


def test_units_are_found_by_their_nets():
    assert noise.mim_units(NETLIST, "ks_integrator1", "topp", "lsp") == [(11.03, 11.03)] * 2
    assert noise.unit_count(NETLIST, "ks_integrator1", "sump", "OUTP") == (5, (11.03, 11.03))
    assert noise.unit_count(NETLIST, "ks_integrator2", "topp", "lsp")[0] == 3
    with pytest.raises(noise.NoiseError):
        noise.mim_units(NETLIST, "ks_integrator3", "topp", "lsp")
    with pytest.raises(noise.NoiseError):
        noise.mim_units(NETLIST, "ks_integrator1", "topp", "ldp")
    with pytest.raises(noise.NoiseError):
        noise.unit_count(NETLIST.replace("XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
                                         "XCIP3 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"),
                         "ks_integrator1", "sump", "outp")


def test_loop_gain_from_unit_counts():
    # a1 = 2/5, a2 = 3/8 and b2 = 1/8, so g = 0.4 * 3 = 1.2
    assert noise.loop_gain(NETLIST) == pytest.approx(1.2)
    with pytest.raises(noise.NoiseError):
        noise.loop_gain(NETLIST.replace("X3 topp ldp", "X3 topp lsp"))


def test_sndr_budget_sums_powers():
    signal = 0.6 * 10 ** (-6 / 20) / np.sqrt(2)
    # with no thermal noise the budget is the SQNR, and equal powers lose 3 dB
    assert noise.sndr_budget(75.8, 0.0) == pytest.approx(75.8, abs=1e-9)
    equal = signal / 10 ** (75.8 / 20)
    assert noise.sndr_budget(75.8, equal) == pytest.approx(75.8 - 10 * np.log10(2), abs=1e-9)
    # the architecture's case: 75.8 dB and 31 uVrms give 73.2 dB
    assert noise.sndr_budget(75.8, 31e-6) == pytest.approx(73.2, abs=0.1)


def test_spice_numbers():
    assert noise.spice_number("11.03") == 11.03
    assert noise.spice_number("11.03u") == pytest.approx(11.03e-6)
    assert noise.spice_number("2meg") == 2e6
    with pytest.raises(noise.NoiseError):
        noise.spice_number("w")


def test_figures_from_a_log_and_spectrum(tmp_path):
    floor = 1e-14
    frequency, density = spectrum(floor, 5e5, 40)
    path = tmp_path / "spectrum.dat"
    np.savetxt(path, np.column_stack([frequency, density]))
    # 4 units of Cs1, 8 of Cint1 and 4 of the DAC caps switch 2.1 pF with 0.1 pF of top plate
    log = "summing_f = 4.5e-12\nheld_f = 2.4e-12\ncs_unit_f = 2.5e-13\nci_unit_f = 2.5e-13\n"
    values = noise.figures(log, path, (4, 8, 4), 27.0)
    assert values["beta"] == pytest.approx(2.0 / 4.5)
    assert values["referral"] == pytest.approx(2.1)
    assert values["top_parasitic_pf"] == pytest.approx(0.1)
    assert values["cs1_pf"] == pytest.approx(1.0) and values["dac_pf"] == pytest.approx(1.0)
    expected = noise.sampled_ota_term(frequency, density, 2.0 / 4.5, 2.1) * 1e6
    assert values["sampled_ota_uvrms"] == pytest.approx(expected, rel=1e-12)
    for missing in ("summing_f", "held_f", "cs_unit_f"):
        with pytest.raises(noise.NoiseError):
            noise.figures(log.replace(missing, "other"), path, (4, 8, 4), 27.0)
    with pytest.raises(noise.NoiseError):
        noise.figures(log, tmp_path / "absent.dat", (4, 8, 4), 27.0)
    # phases swapped, and a held capacitance below Cint1
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("4.5e-12", "2.3e-12"), path, (4, 8, 4), 27.0)
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("2.4e-12", "1.9e-12"), path, (4, 8, 4), 27.0)


def test_referral_counts_only_the_switched_capacitance():
    # the summing node's own 0.9 pF of gates and wiring stays out of the factor
    factor, top = noise.referral_factor(4.5e-12, 2.4e-12, 1e-12, 1e-12)
    assert factor == pytest.approx(2.1) and top == pytest.approx(0.1e-12)
    assert abs(factor - (4.5e-12 - 2.0e-12) / 1e-12) > 0.3
    # a switched capacitance short of the capacitors themselves is a wrong phase or node
    with pytest.raises(noise.NoiseError):
        noise.referral_factor(4.5e-12, 3.0e-12, 1e-12, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.referral_factor(4.5e-12, 2.4e-12, 1e-12, 0.0)
