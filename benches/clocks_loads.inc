* switch and pin loads as in the modulator
* Wiring: every capacitor on the net in the extracted ks_integrator1 (netlists/ks_integrator1.spice that
* signoff sim writes for loop1 at tt from build/layout/ks_integrator1.gds, commit 576999a), couplings
* taken to ground. Integrator 2 and the comparator are not drawn, so their wiring is the estimate inside
* ks_clocks. Gates: one kit device of the summed width of every switch on the net in ks_integrator1,
* ks_integrator2 and ks_comparator, its source and drain at the level that the switch passes.
vload_vcmi load_vcmi 0 0.2
vload_vrefn load_vrefn 0 0.6
vload_vcm load_vcm 0 0.9
vload_vrefp load_vrefp 0 1.2

* integrator 1 phases
cwire_s1 S1 0 15.14f
cwire_s1b S1B 0 17.52f
cwire_s1e S1E 0 19.50f
cwire_i1 I1 0 23.02f
cwire_i1b I1B 0 27.19f
cwire_i1e I1E 0 19.45f
xgate_s1 load_vcm S1 load_vcm 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_s1b load_vcm S1B load_vcm VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_s1e load_vcmi S1E load_vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_i1 load_vcm I1 load_vcm 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgate_i1b load_vcm I1B load_vcm VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgate_i1e load_vcmi I1E load_vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC cap selects, one minimum switch each
cwire_dap DAP 0 15.06f
cwire_dapb DAPB 0 20.40f
cwire_dan DAN 0 17.95f
cwire_danb DANB 0 16.20f
cwire_dbp DBP 0 15.37f
cwire_dbpb DBPB 0 19.30f
cwire_dbn DBN 0 18.93f
cwire_dbnb DBNB 0 16.19f
xgate_dap load_vrefn DAP load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dapb load_vrefp DAPB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dan load_vrefn DAN load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_danb load_vrefp DANB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dbp load_vrefn DBP load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dbpb load_vrefp DBPB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dbn load_vrefn DBN load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_dbnb load_vrefp DBNB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast phases: integrator 1 refresh switches, integrator 2 input, dump and refresh switches
cwire_p1 P1 0 28.67f
cwire_p1b P1B 0 26.86f
cwire_p2 P2 0 28.92f
cwire_p2b P2B 0 27.95f
xgate_p1 load_vcm P1 load_vcm 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_p1_min load_vcm P1 load_vcm 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_p1b load_vcm P1B load_vcm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_p1b_min load_vcm P1B load_vcm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_p1e load_vcmi P1E load_vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p2 load_vcm P2 load_vcm 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_p2_min load_vcm P2 load_vcm 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_p2b load_vcm P2B load_vcm VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_p2b_min load_vcm P2B load_vcm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_p2e load_vcmi P2E load_vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator 2 reference selects
xgate_d2p load_vrefn D2P load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_d2pb load_vrefp D2PB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_d2n load_vrefn D2N load_vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_d2nb load_vrefp D2NB load_vrefp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator tail and reset devices
xgate_cmp_tail tail_load CMP 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_cmp_reset VDD CMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
rtail_load tail_load 0 1meg

* resets in both integrators and the comparator's latch gating
cwire_rst RST 0 32.41f
cwire_rstb RSTB 0 23.26f
xgate_rst load_vcm RST load_vcm 0 sky130_fd_pr__nfet_01v8 w=14.2 l=0.15 ad=4.118 as=4.118 pd=28.98 ps=28.98
xgate_rst_top load_vcmi RST load_vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_rstb load_vcm RSTB load_vcm VDD sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 ad=4.118 as=4.118 pd=28.98 ps=28.98
xgate_rstb_latch_p VDD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xgate_rstb_latch_n 0 RSTB 0 0 sky130_fd_pr__nfet_01v8 w=3.18 l=0.15 ad=0.9222 as=0.9222 pd=6.94 ps=6.94

* decimator input and pin wiring, as in the modulator bench
cbit BIT 0 50f
ccycle CYCLE_A 0 50f
