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
XCSP1 t l sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSP2 t l sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP1 s o sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
"""


def test_units_are_read_from_the_netlist():
    assert noise.unit_sizes(NETLIST, "ks_integrator1", "xcsp") == [(11.03, 11.03)] * 2
    assert len(noise.unit_sizes(NETLIST, "ks_integrator1", "xcip")) == 1
    with pytest.raises(noise.NoiseError):
        noise.unit_sizes(NETLIST, "ks_integrator2", "xcsp")
    with pytest.raises(noise.NoiseError):
        noise.unit_sizes(NETLIST, "ks_integrator1", "xcdp")


def test_figures_from_a_log_and_spectrum(tmp_path):
    floor = 1e-14
    frequency, density = spectrum(floor, 5e5, 40)
    path = tmp_path / "spectrum.dat"
    np.savetxt(path, np.column_stack([frequency, density]))
    log = "summing_f = 4.5e-12\ncs_unit_f = 2.5e-13\nci_unit_f = 2.5e-13\n"
    values = noise.figures(log, path, 4, 8, 27.0)
    assert values["beta"] == pytest.approx(2.0 / 4.5)
    assert values["referral"] == pytest.approx(2.5)
    assert values["cs1_pf"] == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError):
        noise.figures(log.replace("summing_f", "other"), path, 4, 8, 27.0)
    with pytest.raises(noise.NoiseError):
        noise.figures(log, tmp_path / "absent.dat", 4, 8, 27.0)
