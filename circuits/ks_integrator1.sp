.subckt ks_integrator1 VDD VSS INP INN VREFP VREFN VCM VCMI IB OUTP OUTN S1 S1B S1E I1 I1B I1E DAP DAPB DAN DANB DBP DBPB DBN DBNB P1 P1B P2 P2B RST RSTB

* amplifier, summing node sump integrates onto OUTP
XOTA VDD VSS sumn sump OUTP OUTN cmc cmref IB ks_ota1

* sampling and dac capacitors, p side
XCSP1 topp lsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit
XCSP2 topp lsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSP3 topp lsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSP4 topp lsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCAP1 topp lap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit of dac cap A
XCAP2 topp lap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCBP1 topp lbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit of dac cap B
XCBP2 topp lbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit

* integrating capacitor, p side
XCIP1 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit, ten for 2.5 pF and g = 0.8
XCIP2 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP3 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP4 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP5 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP6 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP7 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP8 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP9 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIP10 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit

* left plate switches, p side
XSPN INP S1 lsp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg, 1 pF settles at slow near 0.85 V
XSPP INP S1B lsp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XVPN lsp I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XVPP lsp I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
* The cap that takes y[2k] keeps its select from A,P1 to the end of B,P1, so both reference switches open
* after the shared top plate is released and neither cap keeps their charge. They are minimum size all the same.
XAPP lap DAP VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size
XANP lap DANB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size
XAVPN lap I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XAVPP lap I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XBPP lbp DBP VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size
XBNP lbp DBNB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size
XBVPN lbp I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XBVPP lbp I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15

* top plate switches, p side
XTP topp S1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XIP topp I1E sump VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground

* sampling and dac capacitors, n side
XCSN1 topn lsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit
XCSN2 topn lsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSN3 topn lsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCSN4 topn lsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCAN1 topn lan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit of dac cap A
XCAN2 topn lan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCBN1 topn lbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit of dac cap B
XCBN2 topn lbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit

* integrating capacitor, n side
XCIN1 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF unit, ten for 2.5 pF and g = 0.8
XCIN2 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN3 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN4 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN6 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN7 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN8 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN9 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCIN10 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit

* left plate switches, n side
XSNN INN S1 lsn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg, 1 pF settles at slow near 0.85 V
XSNP INN S1B lsn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XVNN lsn I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XVNP lsn I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XAPN lan DAPB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size
XANN lan DAN VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size
XAVNN lan I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XAVNP lan I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XBPN lbn DBPB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size
XBNN lbn DBN VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size
XBVNN lbn I1 VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg at 0.9 V
XBVNP lbn I1B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15

* top plate switches, n side
XTN topn S1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XIN topn I1E sumn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground

* differential load
* The OTA's wideband noise is frozen on Cint1 at the end of each integration, and its variance falls with the
* load. A cap across the outputs loads the differential mode twice as much as the same area to ground.
XCL1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; eight units, 2 pF across the outputs, top plates alternate
XCL2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit
XCL8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; unit

* common-mode feedback, p side
XCCP cmc OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF main cap, one array unit
XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; refresh cap equal to the main one, halves the error every fast cycle
XROPN rop P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, a minimum one costs 0.1% of integrator gain
XROPP rop P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRMPN rop P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg
XRMPP rop P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRCPN rcp P2 cmc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, 0.25 pF refresh cap settles at slow near 0.9 V
XRCPP rcp P2B cmc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XRRPN rcp P1 cmref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XRRPP rcp P1B cmref VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XQMPN rop RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, preset in reset
XQMPP rop RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQRPN rcp RST cmref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XQRPP rcp RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg

* common-mode feedback, n side
XCCN cmc OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.25 pF main cap, one array unit
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; refresh cap equal to the main one, halves the error every fast cycle
XRONN ron P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, a minimum one costs 0.1% of integrator gain
XRONP ron P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRMNN ron P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg
XRMNP ron P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRCNN rcn P2 cmc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, 0.25 pF refresh cap settles at slow near 0.9 V
XRCNP rcn P2B cmc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XRRNN rcn P1 cmref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XRRNP rcn P1B cmref VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XQMNN ron RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, preset in reset
XQMNP ron RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQRNN rcn RST cmref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg
XQRNP rcn RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15, as the refresh tg

* reset
* The integrating capacitor is cleared by holding its plates at VCMI and VCM rather than by a short across it,
* which would fight those two levels. Every unit keeps its operating charge and the differential state is zero.
XZP sump RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XZN sumn RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos
XZOPN OUTP RST VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg, 3 pF at 0.9 V
XZOPP OUTP RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XZONN OUTN RST VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15 tg
XZONP OUTN RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.15
XZCN cmc RST cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XZCP cmc RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

.ends
