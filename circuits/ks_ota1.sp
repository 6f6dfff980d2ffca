.subckt ks_ota1 VDD VSS INP INN OUTP OUTN CMC CMREF IB

* pmos reference, four 0.5 uA units on the 2 uA that ks_bias sinks
XBP1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, weak inversion for a low tail vdsat
XBP2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XBP3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XBP4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4

* tail, eight units for 4 uA
XT1 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, vdsat near 70 mV
XT2 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT3 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT4 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT5 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT6 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT7 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4
XT8 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4

* feed of the nmos reference, five units for 2.5 uA
* The sinks are mirrored from the same pmos reference as the tail, so a corner or a bias error moves both
* together and the 1 uA left for each output branch is a fixed share of the tail.
XF1 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, same as the tail units
XF2 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, same as the tail units
XF3 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, same as the tail units
XF4 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, same as the tail units
XF5 nref IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, same as the tail units
XPB vbn2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 8/4, 0.5 uA for the cascode bias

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
XBN1 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16 at 0.5 uA, long for 1/f
XBN2 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XBN3 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XBN4 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XBN5 nref nref srcb VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XDN vbn2 vbn2 srcb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.84/8 sits above the cascode vgs by the sink vds
XRB srcb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; 80 kOhm carries 3 uA like a sink

* folding sinks, six units for 3 uA
* The kit's nfet shows thermal noise near 2 gm even at l=20, so the sinks are degenerated and their noise
* is mostly that of the resistors.
XSP1 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16, area for 1/f
XSP2 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSP3 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSP4 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSP5 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSP6 foldp nref srcp VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XRSP srcp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; 80 kOhm, 0.24 V drop
XSN1 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16, area for 1/f
XSN2 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSN3 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSN4 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSN5 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XSN6 foldn nref srcn VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16
XRSN srcn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; 80 kOhm

* nmos cascodes
XCP OUTP vbn2 foldp VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1 weak inversion at 1 uA, low vdsat for swing
XCN OUTN vbn2 foldn VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1

* load replica (CMREF) and pmos cascode bias
XDL CMREF CMREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one load unit at 0.5 uA, half a load
XNL CMREF nref srcl VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16, 0.5 uA
XDE vbp2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/16, cascode vsg plus the load vdsat, and vbp2 high enough that XNE stays saturated at slow
XNE vbp2 nref srcl VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4/16, 0.5 uA
XRL1 srcl rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; three 80 kOhm in series for 1 uA at the sink drop
XRL2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; 80 kOhm
XRL3 rl2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85 ; 80 kOhm

* pmos loads, gates on CMC, two units a side for 1 uA
XLP1 ldp CMC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/20, longest bin for 1/f, wide for a 0.2 V vdsat at slow
XLP2 ldp CMC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/20
XLN1 ldn CMC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/20, longest bin for 1/f, wide for a 0.2 V vdsat at slow
XLN2 ldn CMC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/20

* pmos cascodes
XQP OUTP vbp2 ldp VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1 weak inversion
XQN OUTN vbp2 ldn VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8/1

.ends
