import pytest

from klover import referral

FLAT = """* extracted
.subckt ks_integrator1 VDD VSS INP INN OUTP OUTN
X0 xota_tail sump xota_foldp xota_tail sky130_fd_pr__pfet_01v8 ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X1 xota_foldp sump xota_tail xota_tail sky130_fd_pr__pfet_01v8
+ ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X2 xota_tail sumn xota_foldn xota_tail sky130_fd_pr__pfet_01v8 ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X3 xota_foldn sumn xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X4 sump I1E topp VSS sky130_fd_pr__nfet_01v8 ad=0.275 pd=1.55 as=0.275 ps=1.55 w=1 l=0.15
X5 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw1 sump topp 1.4e-14
.ends
.subckt ks_bias VDD VSS
.ends
"""

SCHEMATIC = """.subckt ks_integrator1 VDD VSS OUTP OUTN
XOTA VDD VSS sumn sump OUTP OUTN cmc cmref IB ks_ota1
XCIP1 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
.ends
.subckt ks_ota1 VDD VSS INP INN OUTP OUTN CMC CMREF IB
XIP1 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=1
.ends
"""


def test_flat_copy_moves_every_gate_on_sump():
    lines = referral.shifted_copy(FLAT).splitlines()
    assert lines[0] == ".subckt ks_integrator1_shifted VDD VSS INP INN OUTP OUTN shift=0"
    assert lines[1].split()[:2] == ["X0", "xota_tail"] and lines[1].split()[2] == "sump_gate"
    assert lines[2].split()[2] == "sump_gate" and "ad=3" in lines[2]
    assert [line.split()[2] for line in lines[3:5]] == ["sumn", "sumn"]
    # the switch, the capacitor and the wiring stay on the summing node
    assert lines[5].split()[1] == "sump" and lines[6].split()[1] == "sump" and lines[7].split()[1] == "sump"
    assert lines[-2:] == ["vshift sump_gate sump dc {shift}", ".ends"]
    assert "ks_bias" not in "\n".join(lines)


def test_schematic_copy_moves_the_ota_input():
    lines = referral.shifted_copy(SCHEMATIC).splitlines()
    assert lines[1] == "XOTA VDD VSS sumn sump_gate OUTP OUTN cmc cmref IB ks_ota1"
    assert lines[2].split()[:2] == ["XCIP1", "sump"]


@pytest.mark.parametrize("text", [
    FLAT.replace("X1 xota_foldp sump", "X1 xota_foldp sump_wire"),
    FLAT.replace("ks_integrator1", "ks_integrator9"),
    SCHEMATIC.replace("sumn sump OUTP", "sumn sumx OUTP"),
    SCHEMATIC.replace(".subckt ks_ota1", ".subckt ks_ota3"),
])
def test_a_pair_that_cannot_be_found_stops_the_copy(text):
    with pytest.raises(referral.ReferralError):
        referral.shifted_copy(text)


def drifts(offset, a1, factor, shift=referral.SHIFT_V, step=referral.STEP_V, cycles=4):
    return {"v1a_first": 0.01, "v1a_last": 0.01 + offset,
            "v1s_first": 0.02, "v1s_last": 0.02 + offset - cycles * a1 * factor * shift,
            "v1x_first": -0.03, "v1x_last": -0.03 + offset + cycles * a1 * step}


def test_measured_factor_of_known_drifts():
    assert referral.measured_factor(drifts(1.3e-3, 0.4, 2.1)) == pytest.approx(2.1, rel=1e-9)
    assert referral.measured_factor(drifts(-2e-3, 0.35, 2.95)) == pytest.approx(2.95, rel=1e-9)
    # a source that moves the input the other way reads negative
    assert referral.measured_factor(drifts(0.0, 0.4, -2.1)) == pytest.approx(-2.1, rel=1e-9)


def test_copies_that_do_not_integrate_fail():
    values = drifts(1e-3, 0.4, 2.1)
    with pytest.raises(referral.ReferralError):
        referral.measured_factor(values | {"v1x_last": values["v1x_first"] + 1e-3})
    with pytest.raises(KeyError):
        referral.measured_factor({name: value for name, value in values.items() if name != "v1s_last"})
