ks_bias start-up from power-down and from a supply ramp, outputs and supply current

vsupply vdd 0 pwl(0 0 10u {vdd})
vmeter vdd vdd_bias 0
vpower pd_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
rpower pd_source pd 1k

vrefp refp_source 0 1.2
rrefp refp_source refp 100
crefp refp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source refn 100
crefn refn 0 100p

xdut vdd_bias 0 pd refp refn vcm vcmi ib1 ib2 ks_bias

* ota bias diodes
vib1 ib1_load ib1 0
xib1 ib1_load ib1_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leakage on the shared references
rvcm vcm 0 10meg
rvcmi vcmi 0 10meg

.control
save v(xdut.degen) @r.xdut.xrcore4.rbody[i] v(vcm) v(vcmi) i(vmeter) i(vib1)

* power-down release with VDD up
tran 0.1u 200u 0 0.5u
meas tran final_pd find v(xdut.degen) at=199u
let error_pd = abs(v(xdut.degen) / final_pd - 1)
meas tran settle_pd when error_pd=0.01 cross=last
let startup_pd_us = (settle_pd - 20e-6) * 1e6
print startup_pd_us
set startup_pd = "$&startup_pd_us"

* supply ramp with PD low
alter @vpower[pwl] = [ 0 0 1 0 ]
tran 0.1u 200u 0 0.5u
meas tran final_ramp find v(xdut.degen) at=199u
let error_ramp = abs(v(xdut.degen) / final_ramp - 1)
meas tran settle_ramp when error_ramp=0.01 cross=last
let startup_ramp_us = settle_ramp * 1e6
print startup_ramp_us

let startup_us = $startup_pd
if startup_ramp_us > startup_us
  let startup_us = startup_ramp_us
end
print startup_us

meas tran core find @r.xdut.xrcore4.rbody[i] at=199u
meas tran vcmi_v find v(vcmi) at=199u
meas tran vcm_v find v(vcm) at=199u
meas tran supply avg i(vmeter) from=150u to=199u
meas tran ib avg i(vib1) from=150u to=199u
let core_ua = abs(core) * 1e6
let supply_ua = abs(supply) * 1e6
let ib_ua = abs(ib) * 1e6
print core_ua supply_ua ib_ua
rusage time accept traniter
.endc

.end
