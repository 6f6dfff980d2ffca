Klover-Sigma ks_clocks with the heavier phase loads: non-overlap, early lead, delayed P1 and reference lag
.param period=15.625u

* 64 kHz clock with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})

* switch and pin loads
* the heavier set of the first bench, 60 to 100 fF on every phase beside the wiring estimates in ks_clocks
crst RST 0 60f
crstb RSTB 0 60f
cp1 P1 0 60f
cp1b P1B 0 60f
cp1e P1E 0 60f
cp2 P2 0 60f
cp2b P2B 0 60f
cp2e P2E 0 60f
ccmp CMP 0 20f
cs1 S1 0 100f
cs1b S1B 0 100f
cs1e S1E 0 60f
ci1 I1 0 100f
ci1b I1B 0 100f
ci1e I1E 0 60f
cdap DAP 0 60f
cdapb DAPB 0 60f
cdan DAN 0 60f
cdanb DANB 0 60f
cdbp DBP 0 60f
cdbpb DBPB 0 60f
cdbn DBN 0 60f
cdbnb DBNB 0 60f
cd2p D2P 0 60f
cd2pb D2PB 0 60f
cd2n D2N 0 60f
cd2nb D2NB 0 60f
cbit BIT 0 100f
ccycle CYCLE_A 0 20f

.include clocks_body.inc
.end
