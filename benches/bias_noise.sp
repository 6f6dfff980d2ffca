ks_bias poly resistor noise at VCMI

vsupply vdd 0 {vdd} ac 1
vpower pd_source 0 0
rpower pd_source pd 1k

vrefp refp_source 0 1.2
rrefp refp_source refp 100
crefp refp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source refn 100
crefn refn 0 100p

xdut vdd 0 pd refp refn vcm vcmi ib1 ib2 ks_bias

* ota bias diodes
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leakage on the shared references
rvcm vcm 0 10meg
rvcmi vcmi 0 10meg

.control
* a 2 Hz band around 10 Hz, with a summary that splits the noise by device
noise v(vcmi) vsupply lin 3 9 11 1
let band = 2

let resistors = 0
foreach name xrcore1 xrcore2 xrcore3 xrcore4 xrvcmi1 xrvcmi2 xrvcmi3 xrvcmi4 xrvcmi5
  let resistors = resistors + onoise_total_r.xdut.{$name}.rbody^2 + onoise_total_r.xdut.{$name}.rhead^2
end
let resistor_noise_nv = sqrt(resistors / band) * 1e9
let vcmi_noise_nv = onoise_total / sqrt(band) * 1e9
print resistor_noise_nv vcmi_noise_nv
rusage time accept traniter
.endc

.end
