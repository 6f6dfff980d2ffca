.subckt ks_ota1 VDD VSS INP INN OUTP OUTN CMC CMREF IBP IBN

* pmos reference, four 0.25 uA units
XBP1 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, weak inversion for a low tail vdsat
XBP2 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XBP3 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XBP4 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4

* tail, eight units for 2 uA
XT1 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, vdsat near 70 mV
XT2 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT3 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT4 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT5 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT6 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT7 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT8 tail IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4

* input pair, bulk on the tail
XIP1 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 4 x 40/1 = 160 um2 for 1/f, weak inversion
XIP2 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIP3 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIP4 foldn INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIN1 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIN2 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIN3 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1
XIN4 foldp INN tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/1

* nmos reference, degenerated like the sinks
XBN1 IBN IBN srcb VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8 at 0.25 uA, long for 1/f
XBN2 IBN IBN srcb VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XBN3 IBN IBN srcb VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XBN4 IBN IBN srcb VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XRB srcb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170 ; 160 kOhm, carries 1.25 uA like a sink

* nmos cascode bias on the reference source node
XDN vbn2 vbn2 srcb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/8 sits above the cascode vgs by the sink vds
XPB vbn2 IBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, 0.25 uA

* folding sinks, 1.25 uA
* The kit's nfet shows thermal noise near 2 gm even at l=20, so the sinks are degenerated and their noise
* is mostly that of the resistors.
XSP1 foldp IBN srcp VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; five units 2/8
XSP2 foldp IBN srcp VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSP3 foldp IBN srcp VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSP4 foldp IBN srcp VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSP5 foldp IBN srcp VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XRSP srcp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170 ; 160 kOhm, 0.2 V drop
XSN1 foldn IBN srcn VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; five units 2/8
XSN2 foldn IBN srcn VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSN3 foldn IBN srcn VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSN4 foldn IBN srcn VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XSN5 foldn IBN srcn VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8
XRSN srcn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170 ; 160 kOhm

* nmos cascodes
XCP OUTP vbn2 foldp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1 weak inversion, low vdsat for swing
XCN OUTN vbn2 foldn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1

* load replica (CMREF) and pmos cascode bias
XDL CMREF CMREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load replica 2/16
XNL CMREF IBN srcl VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8, 0.25 uA
XDE vbp2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/16, cascode vsg plus the load vds
XNE vbp2 IBN srcl VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2/8, 0.25 uA
XRL srcl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=430 ; 400 kOhm for 0.5 uA

* pmos loads, gates on CMC
XLP ldp CMC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/16, low gm and enough area for 1/f
XLN ldn CMC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/16

* pmos cascodes
XQP OUTP vbp2 ldp VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1 weak inversion
XQN OUTN vbp2 ldn VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1

* internal wiring
Cwire_tail tail VSS 5f ; wire load estimate, remove once drawn
Cwire_foldp foldp VSS 5f ; wire load estimate, remove once drawn
Cwire_foldn foldn VSS 5f ; wire load estimate, remove once drawn

.ends
