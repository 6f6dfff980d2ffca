ks_ota1 and ks_ota2 tail headroom and output branch current with the summing node at VCMI - 0.15, VCMI and VCMI + 0.15 V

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
xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias

* summing-node excursion
vshift sum vcmi 0

x1 vdd 0 sum sum out1p out1n cmc1 cmref1 ib1 ks_ota1
v1p out1p vcm 0
v1n out1n vcm 0
v1c cmc1 cmref1 0

x2 vdd 0 sum sum out2p out2n cmc2 cmref2 ib2 ks_ota2
v2p out2p vcm 0
v2n out2n vcm 0
v2c cmc2 cmref2 0

.control
save v(vdd) v(x1.tail) v(x2.tail) @m.x1.xt1.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xt1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xsp1.msky130_fd_pr__nfet_01v8[id] @m.x1.xsp2.msky130_fd_pr__nfet_01v8[id] @m.x1.xsp3.msky130_fd_pr__nfet_01v8[id] @m.x1.xsp4.msky130_fd_pr__nfet_01v8[id] @m.x1.xsp5.msky130_fd_pr__nfet_01v8[id] @m.x1.xsp6.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn1.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn2.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn3.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn4.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn5.msky130_fd_pr__nfet_01v8[id] @m.x1.xsn6.msky130_fd_pr__nfet_01v8[id] @m.x1.xin1.msky130_fd_pr__pfet_01v8[id] @m.x1.xin2.msky130_fd_pr__pfet_01v8[id] @m.x1.xin3.msky130_fd_pr__pfet_01v8[id] @m.x1.xin4.msky130_fd_pr__pfet_01v8[id] @m.x1.xip1.msky130_fd_pr__pfet_01v8[id] @m.x1.xip2.msky130_fd_pr__pfet_01v8[id] @m.x1.xip3.msky130_fd_pr__pfet_01v8[id] @m.x1.xip4.msky130_fd_pr__pfet_01v8[id] @m.x2.xsp1.msky130_fd_pr__nfet_01v8[id] @m.x2.xsp2.msky130_fd_pr__nfet_01v8[id] @m.x2.xsp3.msky130_fd_pr__nfet_01v8[id] @m.x2.xsn1.msky130_fd_pr__nfet_01v8[id] @m.x2.xsn2.msky130_fd_pr__nfet_01v8[id] @m.x2.xsn3.msky130_fd_pr__nfet_01v8[id] @m.x2.xin1.msky130_fd_pr__pfet_01v8[id] @m.x2.xin2.msky130_fd_pr__pfet_01v8[id] @m.x2.xip1.msky130_fd_pr__pfet_01v8[id] @m.x2.xip2.msky130_fd_pr__pfet_01v8[id]

* one unit of each bias-branch group
save @m.x1.xbp1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xbp1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xf1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xpb.msky130_fd_pr__pfet_01v8[vds] @m.x1.xpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xbn1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xbn1.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xdn.msky130_fd_pr__nfet_01v8[vds] @m.x1.xdn.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xdl.msky130_fd_pr__pfet_01v8[vds] @m.x1.xdl.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xnl.msky130_fd_pr__nfet_01v8[vds] @m.x1.xnl.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xde.msky130_fd_pr__pfet_01v8[vds] @m.x1.xde.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xne.msky130_fd_pr__nfet_01v8[vds] @m.x1.xne.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x2.xbp1.msky130_fd_pr__pfet_01v8[vds] @m.x2.xbp1.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xf1.msky130_fd_pr__pfet_01v8[vds] @m.x2.xf1.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xpb.msky130_fd_pr__pfet_01v8[vds] @m.x2.xpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x2.xbn1.msky130_fd_pr__nfet_01v8[vds] @m.x2.xbn1.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.xdn.msky130_fd_pr__nfet_01v8[vds] @m.x2.xdn.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.xdl.msky130_fd_pr__pfet_01v8[vds] @m.x2.xdl.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x2.xnl.msky130_fd_pr__nfet_01v8[vds] @m.x2.xnl.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.xde.msky130_fd_pr__pfet_01v8[vds] @m.x2.xde.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xne.msky130_fd_pr__nfet_01v8[vds] @m.x2.xne.msky130_fd_pr__nfet_01v8[vdsat]
dc vshift -0.15 0.15 0.15
let margin1 = v(vdd) - v(x1.tail) - @m.x1.xt1.msky130_fd_pr__pfet_01v8[vdsat]
let margin2 = v(vdd) - v(x2.tail) - @m.x2.xt1.msky130_fd_pr__pfet_01v8[vdsat]
let ota1_tail_margin_v = vecmin(margin1)
let ota2_tail_margin_v = vecmin(margin2)
print ota1_tail_margin_v ota2_tail_margin_v

* output branch current: what the folding sinks carry beyond the pair current, which is all that the
* loads and cascodes of that side get
let sink1p = abs(@m.x1.xsp1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsp2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsp3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsp4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsp5.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsp6.msky130_fd_pr__nfet_01v8[id])
let pair1p = abs(@m.x1.xin1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xin2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xin3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xin4.msky130_fd_pr__pfet_01v8[id])
let sink1n = abs(@m.x1.xsn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsn2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsn3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsn4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsn5.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsn6.msky130_fd_pr__nfet_01v8[id])
let pair1n = abs(@m.x1.xip1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xip2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xip3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xip4.msky130_fd_pr__pfet_01v8[id])
let sink2p = abs(@m.x2.xsp1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x2.xsp2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x2.xsp3.msky130_fd_pr__nfet_01v8[id])
let pair2p = abs(@m.x2.xin1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x2.xin2.msky130_fd_pr__pfet_01v8[id])
let sink2n = abs(@m.x2.xsn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x2.xsn2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x2.xsn3.msky130_fd_pr__nfet_01v8[id])
let pair2n = abs(@m.x2.xip1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x2.xip2.msky130_fd_pr__pfet_01v8[id])
let branch1 = min(sink1p - pair1p, sink1n - pair1n)
let branch2 = min(sink2p - pair2p, sink2n - pair2n)
let ota1_branch_ua = vecmin(branch1) * 1e6
let ota2_branch_ua = vecmin(branch2) * 1e6
print ota1_branch_ua ota2_branch_ua

* bias branches
let ota1_reference_margin_v = vecmin(abs(@m.x1.xbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbp1.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_feed_margin_v = vecmin(abs(@m.x1.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xf1.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_cascode_feed_margin_v = vecmin(abs(@m.x1.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpb.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_sink_reference_margin_v = vecmin(abs(@m.x1.xbn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbn1.msky130_fd_pr__nfet_01v8[vdsat]))
let ota1_cascode_diode_margin_v = vecmin(abs(@m.x1.xdn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xdn.msky130_fd_pr__nfet_01v8[vdsat]))
let ota1_replica_margin_v = vecmin(abs(@m.x1.xdl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xdl.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_replica_sink_margin_v = vecmin(abs(@m.x1.xnl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnl.msky130_fd_pr__nfet_01v8[vdsat]))
let ota1_pmos_cascode_diode_margin_v = vecmin(abs(@m.x1.xde.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xde.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_pmos_cascode_sink_margin_v = vecmin(abs(@m.x1.xne.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xne.msky130_fd_pr__nfet_01v8[vdsat]))
let ota2_reference_margin_v = vecmin(abs(@m.x2.xbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xbp1.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_feed_margin_v = vecmin(abs(@m.x2.xf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xf1.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_cascode_feed_margin_v = vecmin(abs(@m.x2.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xpb.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_sink_reference_margin_v = vecmin(abs(@m.x2.xbn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xbn1.msky130_fd_pr__nfet_01v8[vdsat]))
let ota2_cascode_diode_margin_v = vecmin(abs(@m.x2.xdn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xdn.msky130_fd_pr__nfet_01v8[vdsat]))
let ota2_replica_margin_v = vecmin(abs(@m.x2.xdl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xdl.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_replica_sink_margin_v = vecmin(abs(@m.x2.xnl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xnl.msky130_fd_pr__nfet_01v8[vdsat]))
let ota2_pmos_cascode_diode_margin_v = vecmin(abs(@m.x2.xde.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x2.xde.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_pmos_cascode_sink_margin_v = vecmin(abs(@m.x2.xne.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xne.msky130_fd_pr__nfet_01v8[vdsat]))
let ota1_margins = vector(9)
let ota1_margins[0] = ota1_reference_margin_v
let ota1_margins[1] = ota1_feed_margin_v
let ota1_margins[2] = ota1_cascode_feed_margin_v
let ota1_margins[3] = ota1_sink_reference_margin_v
let ota1_margins[4] = ota1_cascode_diode_margin_v
let ota1_margins[5] = ota1_replica_margin_v
let ota1_margins[6] = ota1_replica_sink_margin_v
let ota1_margins[7] = ota1_pmos_cascode_diode_margin_v
let ota1_margins[8] = ota1_pmos_cascode_sink_margin_v
let ota1_bias_margin_v = vecmin(ota1_margins)
let ota2_margins = vector(9)
let ota2_margins[0] = ota2_reference_margin_v
let ota2_margins[1] = ota2_feed_margin_v
let ota2_margins[2] = ota2_cascode_feed_margin_v
let ota2_margins[3] = ota2_sink_reference_margin_v
let ota2_margins[4] = ota2_cascode_diode_margin_v
let ota2_margins[5] = ota2_replica_margin_v
let ota2_margins[6] = ota2_replica_sink_margin_v
let ota2_margins[7] = ota2_pmos_cascode_diode_margin_v
let ota2_margins[8] = ota2_pmos_cascode_sink_margin_v
let ota2_bias_margin_v = vecmin(ota2_margins)
print ota1_reference_margin_v ota1_feed_margin_v ota1_cascode_feed_margin_v ota1_sink_reference_margin_v ota1_cascode_diode_margin_v ota1_replica_margin_v ota1_replica_sink_margin_v ota1_pmos_cascode_diode_margin_v ota1_pmos_cascode_sink_margin_v
print ota2_reference_margin_v ota2_feed_margin_v ota2_cascode_feed_margin_v ota2_sink_reference_margin_v ota2_cascode_diode_margin_v ota2_replica_margin_v ota2_replica_sink_margin_v ota2_pmos_cascode_diode_margin_v ota2_pmos_cascode_sink_margin_v
print ota1_bias_margin_v ota2_bias_margin_v
rusage time accept traniter
.endc

.end
