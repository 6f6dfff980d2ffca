.subckt ks_ota2 VDD VSS INP INN OUTP OUTN CMC CMREF IB

* pmos reference, eight 0.125 uA units on the 1 uA that ks_bias sinks
XBP1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4, the density of the first ota tail
XBP2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP5 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP6 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP7 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XBP8 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4

* tail, four units for 0.5 uA
XT1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4, vdsat near 70 mV
XT2 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XT3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4
XT4 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4

* input pair, bulk on the tail
XIP1 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 x 20/1, noise is shaped here, same vsg as the first pair
XIP2 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/1
XIN1 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/1
XIN2 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/1

* feed of the nmos reference, two units for 0.25 uA
* The sinks are mirrored from the same pmos reference as the tail, so a corner or a bias error moves both
* together and the 0.125 uA left for each output branch is a fixed share of the tail.
XF1 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4, same as the tail units
XF2 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4

* nmos reference, degenerated like the sinks
XBN1 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8 at 0.125 uA
XBN2 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8
XRB srcb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=572 ; 533 kOhm carries 0.375 uA like a sink

* nmos cascode bias on the reference source node
XDN vbn2 vbn2 srcb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/16 sits above the cascode vgs by the sink vds
XPB vbn2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/4, 0.125 uA

* folding sinks, 0.375 uA, degenerated
XSP1 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three units 1/8
XSP2 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8
XSP3 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8
XRSP srcp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=572 ; 533 kOhm, 0.2 V drop
XSN1 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three units 1/8
XSN2 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8
XSN3 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8
XRSN srcn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=572 ; 533 kOhm, 0.2 V drop

* nmos cascodes
XCP OUTP vbn2 foldp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1 weak inversion, low vdsat for swing
XCN OUTN vbn2 foldn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1

* load replica (CMREF) and pmos cascode bias
XDL CMREF CMREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load replica 1/16
XNL CMREF nref srcl VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8, 0.125 uA
XDE vbp2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/16, the current density of OTA1's 4/16, so vbp2 stays high enough that XNE is saturated at slow
XNE vbp2 nref srcl VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 1/8, 0.125 uA
XRL srcl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=860 ; 800 kOhm for 0.25 uA

* pmos loads, gates on CMC
XLP ldp CMC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/16, low gm
XLN ldn CMC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/16

* pmos cascodes
XQP OUTP vbp2 ldp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1 weak inversion
XQN OUTN vbp2 ldn VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1

* internal wiring
Cwire_tail tail VSS 5f ; wire load estimate, remove once drawn
Cwire_foldp foldp VSS 5f ; wire load estimate, remove once drawn
Cwire_foldn foldn VSS 5f ; wire load estimate, remove once drawn

.ends
