.subckt ks_clocks VDD VSS CLK PD Y YB RST RSTB P1 P1B P1E P2 P2B P2E CMP S1 S1B S1E I1 I1B I1E
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB D2P D2PB D2N D2NB BIT CYCLE_A

* clock input
* CLK reaches one inverter only, so an edge of up to 50 ns is squared before any latch, flip-flop or phase
* gate sees it. Gates with unequal thresholds on a slow CLK edge made the early phases fall slowly enough
* for both flag latches to be transparent together.
xclock_n CLK VSS VSS VDD VDD clock_n sky130_fd_sc_hd__inv_1 ; small input load on CLK, drives one gate
xclock clock_n VSS VSS VDD VDD clock sky130_fd_sc_hd__inv_1 ; second stage gives sub-ns edges from a 50 ns input

* power-down synchroniser
* The synchroniser is clocked only while RST is high. RST falls with the clock high, so the gated clock
* ends on a falling edge and the flip-flops keep run until PD clears them.
xpd_b PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__inv_1 ; resets the synchroniser
xsync_clock clock_n RSTB VSS VSS VDD VDD sync_clock sky130_fd_sc_hd__nor2_1 ; clock while RST is high, low once converting
xsync1 sync_clock VDD pd_b VSS VSS VDD VDD sync sky130_fd_sc_hd__dfrtp_1 ; first stage, may go metastable on the release edge
xsync2 sync_clock sync pd_b VSS VSS VDD VDD run sky130_fd_sc_hd__dfrtp_1 ; second stage, a whole clock period to resolve
xrun_b run VSS VSS VDD VDD run_b sky130_fd_sc_hd__inv_1 ; holds P2E off in power-down
xclock_b clock run VSS VSS VDD VDD clock_b sky130_fd_sc_hd__nand2_1 ; holds P1E off in power-down

* non-overlapping fast phases
* Each main pair follows its early copy through an RC delay, which sets both the early lead and the
* non-overlap to a few ns at every corner. The phases run from the end of power-down, through the wake
* count, so that the wake counter and the cycle flags are latches on the phases. RST holds every switch
* phase derived from them off until then.
xp2e run_b clock P1 VSS VSS VDD VDD P2E sky130_fd_sc_hd__nor3_1 ; starts once P1, the last of the P1 group, is low; run_b at the supply end of the stack
xp2_delay1 P2E p2_delay1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; three 36 kOhm segments into the 5 um MIM cap, about 4 ns at fast
xp2_delay2 p2_delay1 p2_delay2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
xp2_delay3 p2_delay2 p2_delayed VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
xp2_delay_cap p2_delayed VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF, far above the inverter input it loads
xp2b p2_delayed VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_2 ; squares the RC ramp into the switch load
xp2 P2B VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_4 ; fast edge, so the latches on P2 see a short step
xp1e clock_b P2 VSS VSS VDD VDD P1E sky130_fd_sc_hd__nor2_1 ; starts once P2, the last of the P2 group, is low
xp1_delay1 P1E p1_delay1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; as the P2 delay
xp1_delay2 p1_delay1 p1_delay2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
xp1_delay3 p1_delay2 p1_delayed VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
xp1_delay_cap p1_delayed VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 55 fF
xp1b p1_delayed VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_2 ; squares the RC ramp into the switch load
xp1 P1B VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_4 ; fast edge, so the latches on P1 see a short step
xlow_half P1 clock VSS VSS VDD VDD low_half sky130_fd_sc_hd__nor2_1 ; clock low and P1 fallen
xcmp RST low_half P2 VSS VSS VDD VDD CMP sky130_fd_sc_hd__nor3_1 ; rises once P2 is low, stays up through P1, drops before P2B can fall

* delayed P1
* p1_late rises 1.5 to 4 ns after P1 and falls two gates after it. It opens the reference selects after the
* comparator has settled and clocks the cycle flag once P1 is fully up.
xp1_slow1 P1 p1_slow1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; two 36 kOhm segments and the 4 um MIM cap
xp1_slow2 p1_slow1 p1_slow VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
xp1_slow_cap p1_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF
xp1_late_n P1 p1_slow VSS VSS VDD VDD p1_late_n sky130_fd_sc_hd__nand2_1 ; falls once the slow copy is up, rises as soon as P1 falls
xp1_late p1_late_n VSS VSS VDD VDD p1_late sky130_fd_sc_hd__inv_1 ; positive copy for the flag and the cap windows

* cycle flags
* The flag pair is clocked by the delayed P1 and by P2, which the RC delays keep apart by a few ns.
* CYCLE_A moves only once P1 is fully up, so the hold terms that pass from the flag to P1 at the start of B,P1 cannot
* dip. The flags reset to the state before a cycle B and then toggle every cycle.
xcycle next_b p1_late run VSS VSS VDD VDD cycle_b CYCLE_A sky130_fd_sc_hd__dlrbp_1 ; cycle flag, transparent late in P1
xnext cycle_b P2 run VSS VSS VDD VDD next_a next_b sky130_fd_sc_hd__dlrbp_1 ; flag of the next P1, transparent while P2 is high, stable through P1

* wake counter
* Three more latch pairs divide the flags by eight. Each pair's windows are states of the pair below,
* microseconds apart, and the last change moves only between P2 falling and P1 rising, so RST falls
* there, before the first cycle A, sixteen cycles after the first clock edge that the synchroniser saw.
xopen_a1 cycle_b next_b RSTB VSS VSS VDD VDD open_a1 sky130_fd_sc_hd__nor3_1 ; flags in state 11, wake only
xopen_b1 CYCLE_A next_a RSTB VSS VSS VDD VDD open_b1 sky130_fd_sc_hd__nor3_1 ; flags in state 00, wake only
xmaster1 count1_b open_a1 run VSS VSS VDD VDD master1 sky130_fd_sc_hd__dlrtp_1 ; first stage, master
xcount1 master1 open_b1 run VSS VSS VDD VDD count1 count1_b sky130_fd_sc_hd__dlrbp_1 ; first stage, slave
xopen_a2 master1 count1 release_window VSS VSS VDD VDD open_a2 sky130_fd_sc_hd__and3_1 ; first stage in state 11, before P1 only
xopen_b2 master1 count1 VSS VSS VDD VDD open_b2 sky130_fd_sc_hd__nor2_1 ; first stage in state 00
xmaster2 count2_b open_a2 run VSS VSS VDD VDD master2 sky130_fd_sc_hd__dlrtp_1 ; second stage, master
xcount2 master2 open_b2 run VSS VSS VDD VDD count2 count2_b sky130_fd_sc_hd__dlrbp_1 ; second stage, slave
xopen_a3 master2 count2 VSS VSS VDD VDD open_a3 sky130_fd_sc_hd__and2_1 ; second stage in state 11
xopen_b3 master2 count2 VSS VSS VDD VDD open_b3 sky130_fd_sc_hd__nor2_1 ; second stage in state 00
xmaster3 count3_b open_a3 run VSS VSS VDD VDD master3 sky130_fd_sc_hd__dlrtp_1 ; third stage, master
xcount3 master3 open_b3 run VSS VSS VDD VDD count3 count3_b sky130_fd_sc_hd__dlrbp_1 ; third stage, slave
xrelease_window clock_b P2 P1 RSTB VSS VSS VDD VDD release_window sky130_fd_sc_hd__nor4_1 ; clock high with both phases low, closes a phase before the flags move
xdone master3 count3_b master2 count2_b VSS VSS VDD VDD done sky130_fd_sc_hd__nor4_1 ; counter states 01 and 01, reached only after fifteen cycles
xrst done VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1 ; RST moves only at wake and power-down
xrstb RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1 ; RSTB after RST

* integrator 1 phases
xs1 cycle_b P1B RST VSS VSS VDD VDD S1 sky130_fd_sc_hd__a21oi_1 ; spans A,P1 to B,P1 without a gap, off in reset
xs1b CYCLE_A P1 RSTB VSS VSS VDD VDD S1B sky130_fd_sc_hd__o21ai_1 ; complement from P1, so it follows S1
xs1e CYCLE_A P1E RSTB VSS VSS VDD VDD S1E sky130_fd_sc_hd__o21a_1 ; early copy from P1E
xi1 CYCLE_A RST P2B VSS VSS VDD VDD I1 sky130_fd_sc_hd__nor3_1 ; B,P2 only, follows P2B so it is off well before S1 turns on
xi1b P2 cycle_b RSTB VSS VSS VDD VDD I1B sky130_fd_sc_hd__nand3_1 ; beside I1 rather than after it, P2 at the output end of the stack
xi1e P2E cycle_b RSTB VSS VSS VDD VDD I1E sky130_fd_sc_hd__and3_1 ; early copy from P2E, P2E at the output end of the stack

* integrator 2 selects
xd2p RST YB p1_late_n VSS VSS VDD VDD D2P sky130_fd_sc_hd__nor3_1 ; y = +1, from the delayed P1
xd2pb D2P VSS VSS VDD VDD D2PB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half
xd2n RST Y p1_late_n VSS VSS VDD VDD D2N sky130_fd_sc_hd__nor3_1 ; y = -1, from the delayed P1
xd2nb D2N VSS VSS VDD VDD D2NB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half

* mismatch shaping
* toggle high names cap B. In A,P1 first_on_a = y xnor toggle puts +1 on the cap the toggle does not name
* and -1 on the cap it names. In B,P2 the toggle takes first_on_a xnor y[2k+1], which changes it only after
* an unequal pair, so it holds from A,P1 to the end of B,P1 and first_bit gives y[2k] back in cycle B.
* Both latches are gated NAND pairs whose state nodes are gate outputs loaded with 34 fF MIM caps, like the
* comparator's outputs. A kit latch holds its state on nodes of a few fF, which ngspice let turn within one
* step as the comparator decided (C.VDD below its 10 fC charge tolerance); 55 fC of swing is seen by the step
* control and needs more current than a nand2_1 gives in a fraction of a ns.
xfirst_set first_next P1 next_a VSS VSS VDD VDD first_set_b sky130_fd_sc_hd__nand3_1 ; A,P1 only, low to set first_on_a
xfirst_clear first_set_b P1 next_a VSS VSS VDD VDD first_clear_b sky130_fd_sc_hd__nand3_1 ; A,P1 only, low to set first_on_b; lags set_b so a closing gate cannot glitch it
xfirst_a first_set_b first_on_b VSS VSS VDD VDD first_on_a sky130_fd_sc_hd__nand2_1 ; state node, closes at the end of A,P1, long before y changes
xfirst_b first_clear_b first_on_a VSS VSS VDD VDD first_on_b sky130_fd_sc_hd__nand2_1 ; state node, complement
xfirst_a_cap first_on_a VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, 0.8 ns from first_set_b at slow (clocks bench)
xfirst_b_cap first_on_b VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches first_a_cap
xfirst_next Y toggle VSS VSS VDD VDD first_next sky130_fd_sc_hd__xnor2_1 ; cap of y[2k] before it is held
xtoggle_gate CYCLE_A clock P2B VSS VSS VDD VDD toggle_gate sky130_fd_sc_hd__nor3_1 ; B,P2 up to the clock edge, before the next decision
xtoggle_next first_on_a Y VSS VSS VDD VDD toggle_next sky130_fd_sc_hd__xnor2_1 ; flips the toggle on an unequal pair
xtoggle_set toggle_next toggle_gate RSTB VSS VSS VDD VDD toggle_set_b sky130_fd_sc_hd__nand3_1 ; B,P2 only, low to set the toggle; held high in reset
xtoggle_clear toggle_set_b toggle_gate VSS VSS VDD VDD toggle_clear_b sky130_fd_sc_hd__nand2_1 ; B,P2 only, low to clear it; lags set_b
xtoggle toggle_set_b toggle_b VSS VSS VDD VDD toggle sky130_fd_sc_hd__nand2_1 ; state node, names cap A from reset
xtoggle_hold toggle_clear_b toggle RSTB VSS VSS VDD VDD toggle_b sky130_fd_sc_hd__nand3_1 ; state node, complement, high in reset
xtoggle_cap toggle VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, as first_a_cap
xtoggle_b_cap toggle_b VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches toggle_cap
xfirst_bit first_on_a toggle VSS VSS VDD VDD first_bit sky130_fd_sc_hd__xnor2_1 ; y[2k], also while y[2k+1] is on Y
xfirst_bit_b first_bit VSS VSS VDD VDD first_bit_b sky130_fd_sc_hd__inv_1 ; complement for the other select

* DAC cap selects
* The cap of y[2k] is selected from A,P1 to the end of B,P1 through p1_late or CYCLE_A, which changes
* only inside P1. The other cap is selected in B,P1 from y[2k+1]. Every select falls four gates after P1.
xheld_window p1_late CYCLE_A RSTB VSS VSS VDD VDD held_window_b sky130_fd_sc_hd__o21ai_1 ; low from the delayed A,P1 to the end of B,P1
xsecond_a p1_late next_b first_on_b RSTB VSS VSS VDD VDD second_a_b sky130_fd_sc_hd__nand4_1 ; B,P1 when cap A is second
xsecond_b p1_late next_b first_on_a RSTB VSS VSS VDD VDD second_b_b sky130_fd_sc_hd__nand4_1 ; B,P1 when cap B is second
xdap first_bit_b first_on_b held_window_b YB second_a_b VSS VSS VDD VDD DAP sky130_fd_sc_hd__o32ai_1 ; cap A to +1, window on the inputs next to the output
xdapb DAP VSS VSS VDD VDD DAPB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half
xdan first_bit first_on_b held_window_b Y second_a_b VSS VSS VDD VDD DAN sky130_fd_sc_hd__o32ai_1 ; cap A to -1
xdanb DAN VSS VSS VDD VDD DANB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half
xdbp first_bit_b first_on_a held_window_b YB second_b_b VSS VSS VDD VDD DBP sky130_fd_sc_hd__o32ai_1 ; cap B to +1
xdbpb DBP VSS VSS VDD VDD DBPB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half
xdbn first_bit first_on_a held_window_b Y second_b_b VSS VSS VDD VDD DBN sky130_fd_sc_hd__o32ai_1 ; cap B to -1
xdbnb DBN VSS VSS VDD VDD DBNB sky130_fd_sc_hd__inv_1 ; pmos half after the nmos half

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
xbit YB VSS VSS VDD VDD BIT sky130_fd_sc_hd__inv_1 ; keeps the pin load off the comparator latch
.ends
