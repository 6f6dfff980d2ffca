ks_ota1 and ks_ota2 tail headroom with the summing node at VCMI - 0.15, VCMI and VCMI + 0.15 V

* Both amplifiers sit as in their integrators at zero state: inputs at the summing-node level, outputs held at
* VCM, CMC at CMREF. The margin is the tail's VSD less the vdsat that the kit's model reports for it.

vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p
xbias vdd 0 pd vrefp vrefn vcm vcmi ibp1 ibn1 ibp2 ibn2 ks_bias

* summing-node excursion
vshift sum vcmi 0

x1 vdd 0 sum sum out1p out1n cmc1 cmref1 ibp1 ibn1 ks_ota1
v1p out1p vcm 0
v1n out1n vcm 0
v1c cmc1 cmref1 0

x2 vdd 0 sum sum out2p out2n cmc2 cmref2 ibp2 ibn2 ks_ota2
v2p out2p vcm 0
v2n out2n vcm 0
v2c cmc2 cmref2 0

.control
save v(vdd) v(x1.tail) v(x2.tail) @m.x1.xt1.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xt1.msky130_fd_pr__pfet_01v8[vdsat]
dc vshift -0.15 0.15 0.15
let margin1 = v(vdd) - v(x1.tail) - @m.x1.xt1.msky130_fd_pr__pfet_01v8[vdsat]
let margin2 = v(vdd) - v(x2.tail) - @m.x2.xt1.msky130_fd_pr__pfet_01v8[vdsat]
let ota1_tail_margin_v = vecmin(margin1)
let ota2_tail_margin_v = vecmin(margin2)
print ota1_tail_margin_v ota2_tail_margin_v
rusage time
.endc

.end
