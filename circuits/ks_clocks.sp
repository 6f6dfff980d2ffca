.subckt ks_clocks VDD VSS CLK PD Y YB RST RSTB P1 P1B P1E P2 P2B P2E CMP S1 S1B S1E I1 I1B I1E
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB D2P D2PB D2N D2NB BIT CYCLE_A

* power-down synchroniser and clock gate
xpdb PD VSS VSS VDD VDD pdb sky130_fd_sc_hd__inv_1 ; resets the synchroniser and the done flop
xsync1 CLK VDD pdb VSS VSS VDD VDD sync sky130_fd_sc_hd__dfrtp_1 ; first stage, may go metastable on the release edge
xsync2 CLK sync pdb VSS VSS VDD VDD run sky130_fd_sc_hd__dfrtp_1 ; second stage, a whole clock period to resolve
xgate CLK run VSS VSS VDD VDD ckb sky130_fd_sc_hd__nand2_1 ; stops every clock below it in power-down
xck ckb VSS VSS VDD VDD ck sky130_fd_sc_hd__inv_1 ; clock for the counter, the shaping flop and P2E

* wake counter
xcounting PD RSTB VSS VSS VDD VDD counting sky130_fd_sc_hd__nor2_1 ; holds the counter at zero in power-down and once awake
xcount0 ck count0b counting VSS VSS VDD VDD count0 count0b sky130_fd_sc_hd__dfrbp_1 ; ripple stage
xcount1 count0b count1b counting VSS VSS VDD VDD count1 count1b sky130_fd_sc_hd__dfrbp_1 ; ripple stage
xcount2 count1b count2b counting VSS VSS VDD VDD count2 count2b sky130_fd_sc_hd__dfrbp_1 ; ripple stage
xcount3 count2b count3b counting VSS VSS VDD VDD count3 count3b sky130_fd_sc_hd__dfrbp_1 ; falls on the sixteenth edge
xdone count3b VDD pdb VSS VSS VDD VDD RSTB RST sky130_fd_sc_hd__dfrbp_1 ; drives RST and RSTB directly, both move only at wake and power-down

* non-overlapping fast phases
xp1e ckb P2 RST VSS VSS VDD VDD P1E sky130_fd_sc_hd__nor3_1 ; starts only once P2, the last of the P2 group, is low
xp1b P1E P1E VSS VSS VDD VDD P1B sky130_fd_sc_hd__nor2_1 ; slow series pull-up into 60 fF gives P1E its lead in one stage
xp1 P1B VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1 ; last of the P1 group to fall, fed back to P2E
xp2e ck P1 RST VSS VSS VDD VDD P2E sky130_fd_sc_hd__nor3_1 ; starts only once P1 is low
xp2b P2E P2E VSS VSS VDD VDD P2B sky130_fd_sc_hd__nor2_1 ; series pull-up gives P2E its lead
xp2 P2B VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_1 ; last of the P2 group to fall, fed back to P1E
xlow_half P1 ck VSS VSS VDD VDD low_half sky130_fd_sc_hd__nor2_1 ; clock low and P1 fallen, a gate earlier than P2E
xcmp P2 low_half RST VSS VSS VDD VDD CMP sky130_fd_sc_hd__nor3_1 ; rises once P2 is low, stays up through P1, drops before P2B can fall

* cycle flag and integrator 1 phases
xcycle P1 cycleb RSTB VSS VSS VDD VDD CYCLE_A cycleb sky130_fd_sc_hd__dfrbp_1 ; moves on P1 rising while every P2 signal is low, Q drives the pin
xs1 cycleb P1B VSS VSS VDD VDD S1 sky130_fd_sc_hd__nand2_1 ; spans A,P1 to B,P1 without a gap and is low in reset through the flag
xs1b cycleb P1B VSS VSS VDD VDD S1B sky130_fd_sc_hd__and2_1 ; beside S1 rather than after it, so both halves turn off together
xs1e CYCLE_A P1E VSS VSS VDD VDD S1E sky130_fd_sc_hd__or2_1 ; early copy from P1E
xi1 CYCLE_A P2B VSS VSS VDD VDD I1 sky130_fd_sc_hd__nor2_1 ; B,P2 only, follows P2B so it is off well before S1 turns on
xi1b CYCLE_A P2B VSS VSS VDD VDD I1B sky130_fd_sc_hd__or2_1 ; beside I1 rather than after it, so both halves turn off together
xi1e cycleb P2E VSS VSS VDD VDD I1E sky130_fd_sc_hd__and2_1 ; early copy from P2E

* delayed P1
xlate P1 VSS VSS VDD VDD late sky130_fd_sc_hd__clkdlybuf4s50_1 ; gives the comparator and the cap-bit muxes time to settle, slower at ss like both of them
xlateb P1 late VSS VSS VDD VDD lateb sky130_fd_sc_hd__nand2_1 ; falls on late, rises with P1 so every reference switch opens after the top-plate switches
xd2p lateb YB VSS VSS VDD VDD D2P sky130_fd_sc_hd__nor2_1 ; y = +1
xd2pb D2P VSS VSS VDD VDD D2PB sky130_fd_sc_hd__inv_1 ; complement
xd2n lateb Y VSS VSS VDD VDD D2N sky130_fd_sc_hd__nor2_1 ; y = -1
xd2nb D2N VSS VSS VDD VDD D2NB sky130_fd_sc_hd__inv_1 ; complement

* mismatch shaping
* Both DAC caps are charged in B,P1 and open together after S1E, so neither cycle's bit carries the
* charge of a reference switch that opens while the top plate is still held. The cap that takes
* y[2k] is the one the toggle names, which in cycle B is A when shape is high.
xshape ck shape_next RSTB VSS VSS VDD VDD shape shapeb sky130_fd_sc_hd__dfrbp_1 ; takes the bit of the ending cycle before CMP rises again
xshape_next shape Y VSS VSS VDD VDD shape_next sky130_fd_sc_hd__xnor2_1 ; flips on every -1 bit
xfirst ck Y VSS VSS VDD VDD first sky130_fd_sc_hd__dfxtp_1 ; holds y[2k] through cycle B
xbitab Y first shape VSS VSS VDD VDD bitab sky130_fd_sc_hd__mux2i_1 ; bit of cap A, inverted
xbita bitab VSS VSS VDD VDD bita sky130_fd_sc_hd__inv_1 ; bit of cap A
xbitbb first Y shape VSS VSS VDD VDD bitbb sky130_fd_sc_hd__mux2i_1 ; bit of cap B, inverted
xbitb bitbb VSS VSS VDD VDD bitb sky130_fd_sc_hd__inv_1 ; bit of cap B
xdap lateb CYCLE_A bitab VSS VSS VDD VDD DAP sky130_fd_sc_hd__nor3_1 ; cap A to +1 in B,P1
xdapb DAP VSS VSS VDD VDD DAPB sky130_fd_sc_hd__inv_1 ; complement
xdan lateb CYCLE_A bita VSS VSS VDD VDD DAN sky130_fd_sc_hd__nor3_1 ; cap A to -1 in B,P1
xdanb DAN VSS VSS VDD VDD DANB sky130_fd_sc_hd__inv_1 ; complement
xdbp lateb CYCLE_A bitbb VSS VSS VDD VDD DBP sky130_fd_sc_hd__nor3_1 ; cap B to +1 in B,P1
xdbpb DBP VSS VSS VDD VDD DBPB sky130_fd_sc_hd__inv_1 ; complement
xdbn lateb CYCLE_A bitb VSS VSS VDD VDD DBN sky130_fd_sc_hd__nor3_1 ; cap B to -1 in B,P1
xdbnb DBN VSS VSS VDD VDD DBNB sky130_fd_sc_hd__inv_1 ; complement

* wiring to the integrators and the comparator
Cwire_p1 P1 VSS 20f ; wire load estimate, remove once drawn
Cwire_p1b P1B VSS 20f ; wire load estimate, remove once drawn
Cwire_p1e P1E VSS 20f ; wire load estimate, remove once drawn
Cwire_p2 P2 VSS 20f ; wire load estimate, remove once drawn
Cwire_p2b P2B VSS 20f ; wire load estimate, remove once drawn
Cwire_p2e P2E VSS 20f ; wire load estimate, remove once drawn
Cwire_cmp CMP VSS 20f ; wire load estimate, remove once drawn
Cwire_s1 S1 VSS 30f ; wire load estimate, remove once drawn
Cwire_s1b S1B VSS 30f ; wire load estimate, remove once drawn
Cwire_s1e S1E VSS 30f ; wire load estimate, remove once drawn
Cwire_i1 I1 VSS 30f ; wire load estimate, remove once drawn
Cwire_i1b I1B VSS 30f ; wire load estimate, remove once drawn
Cwire_i1e I1E VSS 30f ; wire load estimate, remove once drawn
Cwire_dap DAP VSS 30f ; wire load estimate, remove once drawn
Cwire_dapb DAPB VSS 30f ; wire load estimate, remove once drawn
Cwire_dan DAN VSS 30f ; wire load estimate, remove once drawn
Cwire_danb DANB VSS 30f ; wire load estimate, remove once drawn
Cwire_dbp DBP VSS 30f ; wire load estimate, remove once drawn
Cwire_dbpb DBPB VSS 30f ; wire load estimate, remove once drawn
Cwire_dbn DBN VSS 30f ; wire load estimate, remove once drawn
Cwire_dbnb DBNB VSS 30f ; wire load estimate, remove once drawn
Cwire_d2p D2P VSS 20f ; wire load estimate, remove once drawn
Cwire_d2pb D2PB VSS 20f ; wire load estimate, remove once drawn
Cwire_d2n D2N VSS 20f ; wire load estimate, remove once drawn
Cwire_d2nb D2NB VSS 20f ; wire load estimate, remove once drawn
Cwire_rst RST VSS 30f ; wire load estimate, remove once drawn
Cwire_rstb RSTB VSS 30f ; wire load estimate, remove once drawn

* bit pin
xbit Y VSS VSS VDD VDD BIT sky130_fd_sc_hd__buf_1 ; keeps the pin load off the comparator latch
.ends
