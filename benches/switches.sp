integrator switch on-resistance against the voltage they pass

* One sweep variable x runs from 0 to 1. Transmission gates pass 0.5 to 1.3 V, the reference switches their
* reference with 50 mV either side, the VCMI switches 0.2 V. Each switch sees 1 mV across it.
* Reset switches act over 16 fast cycles and are left out of tau_fraction.

vdd vdd 0 {vdd}
vx x 0 0
egate vtg 0 vol='0.5 + 0.8 * v(x)'
erefn vrn 0 vol='0.55 + 0.1 * v(x)'
erefp vrp 0 vol='1.15 + 0.1 * v(x)'
vcmi vcmi 0 0.2

* sampling gate of integrator 1, 4/0.15 each side
xsn a1 vdd b1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp a1 0 b1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vs1 vtg a1 0
vs2 b1 vtg 1m

* gate of integrator 2, of the cmfb output side and of integrator 1's refresh caps, 1/0.15
xmn a2 vdd b2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a2 0 b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm1 vtg a2 0
vm2 b2 vtg 1m

* integrator 2's refresh caps, 0.42/0.15
xcn a3 vdd b3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp a3 0 b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vc1 vtg a3 0
vc2 b3 vtg 1m

* top plate and summing node switches, 1/0.15 nmos
xtn a4 vdd b4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vt1 vcmi a4 0
vt2 b4 vcmi 1m

* reference switches, 0.42/0.15 single devices
xrn a5 vdd b5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vr1 vrn a5 0
vr2 b5 vrn 1m
xrp a6 0 b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp1 vrp a6 0
vp2 b6 vrp 1m

.control
dc vx 0 1 0.0125
let sampling_tg_ron_max_kohm = vecmax(1e-3 / abs(i(vs1))) / 1e3
let small_tg_ron_max_kohm = vecmax(1e-3 / abs(i(vm1))) / 1e3
let minimum_tg_ron_max_kohm = vecmax(1e-3 / abs(i(vc1))) / 1e3
let vcmi_nmos_ron_max_kohm = vecmax(1e-3 / abs(i(vt1))) / 1e3
let vrefn_nmos_ron_max_kohm = vecmax(1e-3 / abs(i(vr1))) / 1e3
let vrefp_pmos_ron_max_kohm = vecmax(1e-3 / abs(i(vp1))) / 1e3

* each against the largest capacitor it serves in a 7.8 us phase: Cs1 1 pF, Cs2 0.4 pF (above integrator 1's
* 0.25 pF refresh caps), integrator 2's 0.1 pF refresh caps, Cs1 with both DAC caps on the top plate, one DAC cap
let tau_us = vector(6)
let tau_us[0] = sampling_tg_ron_max_kohm * 1e3 * 1.0e-12 * 1e6
let tau_us[1] = small_tg_ron_max_kohm * 1e3 * 0.4e-12 * 1e6
let tau_us[2] = minimum_tg_ron_max_kohm * 1e3 * 0.1e-12 * 1e6
let tau_us[3] = vcmi_nmos_ron_max_kohm * 1e3 * 2.0e-12 * 1e6
let tau_us[4] = vrefn_nmos_ron_max_kohm * 1e3 * 0.5e-12 * 1e6
let tau_us[5] = vrefp_pmos_ron_max_kohm * 1e3 * 0.5e-12 * 1e6
let tau_fraction = vecmax(tau_us) / 7.8
print sampling_tg_ron_max_kohm small_tg_ron_max_kohm minimum_tg_ron_max_kohm
print vcmi_nmos_ron_max_kohm vrefn_nmos_ron_max_kohm vrefp_pmos_ron_max_kohm tau_fraction
rusage time accept traniter
.endc

.end
