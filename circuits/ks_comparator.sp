.subckt ks_comparator VDD VSS INP INN CMP RSTB Q QB

* every pmos is at least 0.3 long, because a 0.15 pfet leaks about 50 nA/um at ff and 85 C

* strongarm
Xtail tail CMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum length, 60 uA peak at slow
Xinput_p drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so about 1 mV of kickback on 1 pF
Xinput_n drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches input_p
Xlatch_np out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; short for regeneration speed
Xlatch_nn out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches latch_np
Xlatch_pp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum width for regeneration
Xlatch_pn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches latch_pp
* A trapezoidal step longer than twice the regeneration time constant flips the sign of the decision.
* The loads keep that time constant above half of the steps that trtol up to 150 takes near a decision.
Xload_p out_p VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, regeneration time constant 0.35 ns at fast against 0.08 ns bare
Xload_n out_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches load_p
Xreset_out_p out_p CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, precharges 40 fF within the 7.8 us reset phase
Xreset_out_n out_n CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xreset_drain_p drain_p CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xreset_drain_n drain_n CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output inverters
* strong nmos puts the threshold low, so the common-mode dip of both outputs before regeneration sets neither
Xset_invert_p set out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, weak pull-up
Xset_invert_n set out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum
Xclear_invert_p clear out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches set_invert_p
Xclear_invert_n clear out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches set_invert_n

* set and clear gated by RSTB, active low
Xset_gate_p1 set_b set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xset_gate_p2 set_b RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xset_gate_n1 set_b set set_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the two-high stack
Xset_gate_n2 set_stack RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the two-high stack
Xclear_gate_p1 clear_b clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xclear_gate_p2 clear_b RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xclear_gate_n1 clear_b clear clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the two-high stack
Xclear_gate_n2 clear_stack RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the two-high stack

* nand sr latch, QB forced high by RSTB
Xq_p1 Q set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the 30 fF of the clock block inputs
Xq_p2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as q_p1
Xq_n1 Q set_b q_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack, as the pull-up
Xq_n2 q_stack QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high stack, as the pull-up
Xqb_p1 QB clear_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as q_p1
Xqb_p2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as q_p1
Xqb_p3 QB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as q_p1
Xqb_n1 QB clear_b qb_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three-high stack, widened
Xqb_n2 qb_stack1 Q qb_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three-high stack, widened
Xqb_n3 qb_stack2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three-high stack, widened

Cwire_p out_p VSS 2f ; wire load estimate, remove once drawn
Cwire_n out_n VSS 2f ; wire load estimate, remove once drawn
.ends
