ks_integrator1 noise in the integration phase
* run by klover.noise, which puts the corner's models and netlist in place of these includes
* and gives the unit capacitor sizes cs_w, cs_l, ci_w and ci_l
.include ../circuits/ks_bias.sp
.include ../circuits/ks_integrator1.sp
* integration phase held, loop closed through Cint1; inductors set the operating point only
vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p
vinp inp 0 0.9
vinn inn 0 0.9
vlow low 0 0
vhigh high 0 {vdd}

.subckt noise_copy vdd pd vrefp vrefn inp inn low high outp outn vcm vcmi s1e i1e
xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn low high s1e high low i1e
+ low high low high low high low high low high high low low high ks_integrator1
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_integrator2 samples only in P1, so in this phase its switches are open and only their wiring loads the outputs
cwp outp 0 24f
cwn outn 0 24f
.ends

* copy n: closed loop for .noise
xn vdd pd vrefp vrefn inp inn low high outpn outnn vcmn vcmin low high noise_copy
lnsp xn.xdut.sump vcmin 1e12
lnsn xn.xdut.sumn vcmin 1e12
lnop outpn vcmn 1e12
lnon outnn vcmn 1e12
lnc xn.xdut.cmc xn.xdut.cmref 1e12
vnoise probe 0 dc 0 ac 1
rprobe probe 0 1 noisy=0

* copy y: summing nodes driven, outputs held, for the summing-node capacitance
xy vdd pd vrefp vrefn inp inn low high outpy outny vcmy vcmiy low high noise_copy
vysp xy.xdut.sump vcmiy dc 0 ac 0.5
vysn xy.xdut.sumn vcmiy dc 0 ac 0.5 180
vyop outpy vcmy dc 0
vyon outny vcmy dc 0
lyc xy.xdut.cmc xy.xdut.cmref 1e12

* copy z: top plates released and held at VCMI, for the charge that stays on the summing node in both phases
xz vdd pd vrefp vrefn inp inn low high outpz outnz vcmz vcmiz low low noise_copy
vzsp xz.xdut.sump vcmiz dc 0 ac 0.5
vzsn xz.xdut.sumn vcmiz dc 0 ac 0.5 180
vztp xz.xdut.topp vcmiz dc 0
vztn xz.xdut.topn vcmiz dc 0
vzop outpz vcmz dc 0
vzon outnz vcmz dc 0
lzc xz.xdut.cmc xz.xdut.cmref 1e12

* unit capacitors at this corner
vunit unit_top 0 dc 0 ac 1
xcsunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
vint int_top 0 dc 0 ac 1
xciunit int_top 0 sky130_fd_pr__cap_mim_m3_1 w={ci_w} l={ci_l}

.control
set num_threads=1
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let summing_f = imag(i(vysn) - i(vysp)) / omega
* the top-plate sources count with the summing node, so a top plate's coupling to its own summing node cancels
let held_f = imag(i(vzsn) + i(vztn) - i(vzsp) - i(vztp)) / omega
let cs_unit_f = imag(-i(vunit)) / omega
let ci_unit_f = imag(-i(vint)) / omega
print summing_f held_f cs_unit_f ci_unit_f
noise v(outpn, outnn) vnoise dec 40 1 1g
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
rusage time
.endc
.end
