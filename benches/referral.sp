Klover-Sigma first-integrator offset referral, a DC source in series with one OTA input
* run by klover.referral, which gives shift (the source, V) and step (the known input, V) and supplies
* ks_integrator1_shifted, a copy of the netlist's ks_integrator1 with that source between sump and its gates
.include ../circuits/ks_bias.sp
.param period=15.625u half={period/2} start={4*period}

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p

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

* DAC pairs (+1, -1) and (-1, +1) alternate as in the offset bench, so the DAC adds no drift over two slow cycles
vdap dap 0 pulse(0 {vdd} {start+20n} 2n 2n {period+half-25n} {4*period})
vdapb dapb 0 pulse({vdd} 0 {start+20n} 2n 2n {period+half-25n} {4*period})
vdbn dbn 0 pulse(0 {vdd} {start+period+20n} 2n 2n {half-25n} {4*period})
vdbnb dbnb 0 pulse({vdd} 0 {start+period+20n} 2n 2n {half-25n} {4*period})
vdan dan 0 pulse(0 {vdd} {start+2*period+20n} 2n 2n {period+half-25n} {4*period})
vdanb danb 0 pulse({vdd} 0 {start+2*period+20n} 2n 2n {period+half-25n} {4*period})
vdbp dbp 0 pulse(0 {vdd} {start+3*period+20n} 2n 2n {half-25n} {4*period})
vdbpb dbpb 0 pulse({vdd} 0 {start+3*period+20n} 2n 2n {half-25n} {4*period})

.subckt referral_copy vdd vrefp vrefn inp inn outp outn s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb shift=0
xbias vdd 0 0 vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb ks_integrator1_shifted shift={shift}
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_integrator2 samples only in P1, so while integrator 1 integrates only the wiring loads its outputs
cwp outp 0 24f
cwn outn 0 24f
.ends

* copy a: zero input, no source; copy s: zero input, the source; copy x: the known input, no source
vinp inp_source 0 0.9
rinp inp_source inp 1k
vinn inn_source 0 0.9
rinn inn_source inn 1k
vinpx inpx_source 0 {0.9+step/2}
rinpx inpx_source inpx 1k
vinnx innx_source 0 {0.9-step/2}
rinnx innx_source innx 1k
xa vdd vrefp vrefn inp inn outpa outna s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb referral_copy shift=0
xs vdd vrefp vrefn inp inn outps outns s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb referral_copy shift={shift}
xx vdd vrefp vrefn inpx innx outpx outnx s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb referral_copy shift=0

.tran 10n 255u 0 0.5u

.control
set num_threads=1
save v(outpa) v(outna) v(outps) v(outns) v(outpx) v(outnx)
run
rusage time accept traniter
* v1 at the end of B,P2 after two settling slow cycles (124.9 us) and after four more (249.9 us)
let v1a = v(outpa) - v(outna)
let v1s = v(outps) - v(outns)
let v1x = v(outpx) - v(outnx)
meas tran v1a_first find v1a at=124.9u
meas tran v1a_last find v1a at=249.9u
meas tran v1s_first find v1s at=124.9u
meas tran v1s_last find v1s at=249.9u
meas tran v1x_first find v1x at=124.9u
meas tran v1x_last find v1x at=249.9u
print v1a_first v1a_last v1s_first v1s_last v1x_first v1x_last
.endc
.end
