Klover-Sigma first-integrator input offset, zero input and a DAC pattern of zero mean
.param period=15.625u half={period/2} start={4*period}

* supply, references and a zero differential input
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

* phases with 2 ns edges; reset until the first cycle A at start
vrst rst 0 pwl(0 {vdd} {start} {vdd} {start+2n} 0)
vrstb rstb 0 pwl(0 0 {start} 0 {start+2n} {vdd})
vp1 p1 0 pulse(0 {vdd} {start+5n} 2n 2n {half-10n} {period})
vp1b p1b 0 pulse({vdd} 0 {start+5n} 2n 2n {half-10n} {period})
vp2 p2 0 pulse(0 {vdd} {start+half+5n} 2n 2n {half-10n} {period})
vp2b p2b 0 pulse({vdd} 0 {start+half+5n} 2n 2n {half-10n} {period})
vs1 s1 0 pulse(0 {vdd} {start+5n} 2n 2n {period+half-10n} {2*period})
vs1b s1b 0 pulse({vdd} 0 {start+5n} 2n 2n {period+half-10n} {2*period})
vs1e s1e 0 pulse(0 {vdd} {start+5n} 2n 2n {period+half-14n} {2*period})
vi1 i1 0 pulse(0 {vdd} {start+period+half+5n} 2n 2n {half-10n} {2*period})
vi1b i1b 0 pulse({vdd} 0 {start+period+half+5n} 2n 2n {half-10n} {2*period})
vi1e i1e 0 pulse(0 {vdd} {start+period+half+5n} 2n 2n {half-14n} {2*period})

* cap A takes y[2k] from A,P1 to the end of B,P1 and cap B takes y[2k+1] in B,P1, as in ks_clocks; the pairs
* (+1, -1) and (-1, +1) alternate, so neither a cap mismatch nor a slot error adds to the drift
vdap dap 0 pulse(0 {vdd} {start+20n} 2n 2n {period+half-25n} {4*period})
vdapb dapb 0 pulse({vdd} 0 {start+20n} 2n 2n {period+half-25n} {4*period})
vdbn dbn 0 pulse(0 {vdd} {start+period+20n} 2n 2n {half-25n} {4*period})
vdbnb dbnb 0 pulse({vdd} 0 {start+period+20n} 2n 2n {half-25n} {4*period})
vdan dan 0 pulse(0 {vdd} {start+2*period+20n} 2n 2n {period+half-25n} {4*period})
vdanb danb 0 pulse({vdd} 0 {start+2*period+20n} 2n 2n {period+half-25n} {4*period})
vdbp dbp 0 pulse(0 {vdd} {start+3*period+20n} 2n 2n {half-25n} {4*period})
vdbpb dbpb 0 pulse({vdd} 0 {start+3*period+20n} 2n 2n {half-25n} {4*period})

xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb ks_integrator1

* second integrator's bias diode and sampling caps
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2p1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2p2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2p3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2p4 outp vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2n1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2n2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2n3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2n4 outn vcm sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.tran 10n 380u 0 0.5u

.control
save v(outp) v(outn)
run
rusage time accept traniter
* v1 at the end of B,P2 after two settling slow cycles (124.9 us) and after eight more (374.9 us); a1 = 0.4
let v1 = v(outp) - v(outn)
meas tran v1_first find v1 at=124.9u
meas tran v1_last find v1 at=374.9u
let offset_mv = abs(v1_last - v1_first) / (0.4 * 8) * 1e3
print offset_mv
.endc
.end
