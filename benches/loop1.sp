ks_integrator1 differential and common-mode loop gain in the integration phase
* ks_bias feeds the cell. Where it is a cell of the configuration (klover_sigma), signoff drops this copy of it.
.include ../circuits/ks_bias.sp

* The loops close inside the cell, so no wire can be broken from here. Each loop is taken instead as the return
* ratio of the amplifier, from two-port admittances measured on identical copies with both ports forced by
* sources (ports reached through the cell's net names). The network is passive, so its forward admittance
* equals the measured reverse one, and the amplifier's own transconductance is the difference.
* Copies a and b: port 1 is the ota input (sumn - sump), port 2 the output (OUTP - OUTN).
* Copies c and d: port 1 is cmc, port 2 the output common mode.

vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p
vinp inp_source 0 0.9
rinp inp_source inp 1k
vinn inn_source 0 0.9
rinn inn_source inn 1k

* integration phase held: I1, I1E and P2 high, the others low
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs1e s1e 0 0
vi1 i1 0 {vdd}
vi1b i1b 0 0
vi1e i1e 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

.subckt loop1_copy vdd pd vrefp vrefn inp inn s1 s1b s1e i1 i1b i1e low high p1 p1b p2 p2b rst rstb outp outn vcm vcmi
xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn s1 s1b s1e i1 i1b i1e
+ low high low high low high low high p1 p1b p2 p2b rst rstb ks_integrator1
* diode on the unused bias output
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_integrator2 samples only in P1, so in this phase its switches are open and only their wiring loads the outputs
cwp outp 0 24f
cwn outn 0 24f
.ends

xa vdd pd vrefp vrefn inp inn s1 s1b s1e i1 i1b i1e low high p1 p1b p2 p2b rst rstb outpa outna vcma vcmia loop1_copy
xb vdd pd vrefp vrefn inp inn s1 s1b s1e i1 i1b i1e low high p1 p1b p2 p2b rst rstb outpb outnb vcmb vcmib loop1_copy
xc vdd pd vrefp vrefn inp inn s1 s1b s1e i1 i1b i1e low high p1 p1b p2 p2b rst rstb outpc outnc vcmc vcmic loop1_copy
xd vdd pd vrefp vrefn inp inn s1 s1b s1e i1 i1b i1e low high p1 p1b p2 p2b rst rstb outpd outnd vcmd vcmid loop1_copy

* copy a: differential drive at the ota input, output held
vasp xa.xdut.sump vcmia dc 0 ac 0.5 180
vasn xa.xdut.sumn vcmia dc 0 ac 0.5
vaop outpa vcma dc 0
vaon outna vcma dc 0
la xa.xdut.cmc xa.xdut.cmref 1e12

* copy b: differential drive at the output, ota input held
vbsp xb.xdut.sump vcmib dc 0
vbsn xb.xdut.sumn vcmib dc 0
vbop outpb vcmb dc 0 ac 0.5
vbon outnb vcmb dc 0 ac 0.5 180
lb xb.xdut.cmc xb.xdut.cmref 1e12

* copy c: drive at cmc, outputs held; the summing nodes find their level through inductors
vcc xc.xdut.cmc xc.xdut.cmref dc 0 ac 1
vcop outpc vcmc dc 0
vcon outnc vcmc dc 0
lcp xc.xdut.sump vcmic 1e12
lcn xc.xdut.sumn vcmic 1e12

* copy d: common-mode drive at the output, cmc held
vdc xd.xdut.cmc xd.xdut.cmref dc 0
vdop outpd vcmd dc 0 ac 1
vdon outnd vcmd dc 0 ac 1
ldp xd.xdut.sump vcmid 1e12
ldn xd.xdut.sumn vcmid 1e12

.control
ac dec 20 1 1g

* port admittances, currents taken into the cell
let y11 = (i(vasp) - i(vasn)) / 2
let y21 = (i(vaon) - i(vaop)) / 2
let y22 = (i(vbon) - i(vbop)) / 2
let y12 = (i(vbsp) - i(vbsn)) / 2
let amp = (y21 - y12) * y11 / (y11 * y22 - y12 * y12)
let loop = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)

let c11 = -i(vcc)
let c21 = -i(vcop) - i(vcon)
let c22 = -i(vdop) - i(vdon)
let c12 = -i(vdc)
let cmloop = -(c21 - c12) * c12 / (c11 * c22 - c12 * c12)

* phases wrapped into (-360, 0] at the crossing, so an unstable loop reads below zero
let amp_db = db(amp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let cm_db = db(cmloop)
let cm_deg = 180 / pi * cph(cmloop)
meas ac dc_gain_db find amp_db at=1
meas ac loop_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac cm_unity_hz when cm_db=0 fall=1
meas ac cm_unity_deg find cm_deg at=cm_unity_hz
let phase_margin_deg = 180 + unity_deg - 360 * ceil(unity_deg / 360)
let cm_phase_margin_deg = 180 + cm_unity_deg - 360 * ceil(cm_unity_deg / 360)
print dc_gain_db loop_gain_db unity_hz phase_margin_deg cm_unity_hz cm_phase_margin_deg
rusage time accept traniter
.endc

.end
