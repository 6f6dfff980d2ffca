.subckt ks_integrator2 VDD VSS INP INN VREFP VREFN VCM VCMI IB OUTP OUTN P1 P1B P1E P2 P2B P2E D2P D2PB D2N D2NB RST RSTB

* amplifier, summing node sump integrates onto OUTP
XOTA VDD VSS sumn sump OUTP OUTN cmc cmref IB ks_ota2

* sampling and dac capacitors, p side
XCSP1 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, four for Cs2, a2 = 1/2
XCSP2 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCSP3 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCSP4 topp lsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCDP1 topp ldp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, two for Cdac2
XCDP2 topp ldp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit

* integrating capacitor, p side
XCIP1 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, eight for Cint2
XCIP2 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP3 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP4 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP5 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP6 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP7 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIP8 sump OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit

* left plate switches, p side
XSPN INP P1 lsp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, 0.4 pF settles at slow near 0.85 V
XSPP INP P1B lsp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XVPN lsp P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg at 0.9 V
XVPP lsp P2B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XDPP ldp D2P VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size for little charge injection
XDNP ldp D2NB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size
XDVPN ldp P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg at 0.9 V
XDVPP ldp P2B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15

* top plate switches, p side
XTP topp P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XIP topp P2E sump VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground

* wire load estimates, p side
CWLSP lsp VSS 24f ; wire load estimate, remove once drawn
CWLDP ldp VSS 16f ; wire load estimate, remove once drawn
CWOUTP OUTP VSS 80f ; wire load estimate, remove once drawn

* sampling and dac capacitors, n side
XCSN1 topn lsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, four for Cs2, a2 = 1/2
XCSN2 topn lsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCSN3 topn lsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCSN4 topn lsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCDN1 topn ldn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, two for Cdac2
XCDN2 topn ldn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit

* integrating capacitor, n side
XCIN1 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, eight for Cint2
XCIN2 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN3 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN4 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN5 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN6 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN7 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCIN8 sumn OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit

* left plate switches, n side
XSNN INN P1 lsn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, 0.4 pF settles at slow near 0.85 V
XSNP INN P1B lsn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XVNN lsn P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg at 0.9 V
XVNP lsn P2B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XDPN ldn D2PB VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos to VREFP, minimum size for little charge injection
XDNN ldn D2N VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos to VREFN, minimum size
XDVNN ldn P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg at 0.9 V
XDVNP ldn P2B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15

* top plate switches, n side
XTN topn P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XIN topn P2E sumn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground

* wire load estimates, n side
CWLSN lsn VSS 24f ; wire load estimate, remove once drawn
CWLDN ldn VSS 16f ; wire load estimate, remove once drawn
CWOUTN OUTN VSS 80f ; wire load estimate, remove once drawn

* common-mode feedback, p side
XCCP1 cmc OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, two for the 0.2 pF main cap
XCCP2 cmc OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCRP rcp rop sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF refresh cap, half the main one
XROPN rop P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, a minimum one costs integrator gain
XROPP rop P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRMPN rop P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg
XRMPP rop P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRCPN rcp P2 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, little charge into cmc
XRCPP rcp P2B cmc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRRPN rcp P1 cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XRRPP rcp P1B cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQMPN rop RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, preset in reset
XQMPP rop RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQRPN rcp RST cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XQRPP rcp RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
CWROP rop VSS 8f ; wire load estimate, remove once drawn

* common-mode feedback, n side
XCCN1 cmc OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF unit, two for the 0.2 pF main cap
XCCN2 cmc OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; unit
XCRN rcn ron sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 0.1 pF refresh cap, half the main one
XRONN ron P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, a minimum one costs integrator gain
XRONP ron P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRMNN ron P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg
XRMNP ron P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XRCNN rcn P2 cmc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, little charge into cmc
XRCNP rcn P2B cmc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRRNN rcn P1 cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XRRNP rcn P1B cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQMNN ron RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg, preset in reset
XQMNP ron RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XQRNN rcn RST cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XQRNP rcn RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
CWRON ron VSS 8f ; wire load estimate, remove once drawn

* reset
* The integrating capacitor is cleared by holding its plates at VCMI and VCM rather than by a short across it,
* which would fight those two levels. Every unit keeps its operating charge and the differential state is zero.
XZP sump RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos, near ground
XZN sumn RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 nmos
XZOPN OUTP RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg, about 1 pF over the 16 reset cycles
XZOPP OUTP RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XZONN OUTN RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15 tg
XZONP OUTN RSTB VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15
XZCN cmc RST cmref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum tg
XZCP cmc RSTB cmref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

.ends
