.subckt ks_bias VDD VSS PD VREFP VREFN VCM VCMI IB1 IB2

* beta multiplier
Xndiode ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nmos unit, near weak inversion at 0.5 uA
Xnbeta1 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 8 units puts n Vt ln 8 (73 mV) across rcore
Xnbeta2 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta3 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta4 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta5 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta6 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta7 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xnbeta8 pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit
Xpmirror ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos unit, long for output resistance
Xpdiode pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos unit
Xrcore1 degen rcore1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; four 36 kOhm segments for 0.5 uA
Xrcore2 rcore1 rcore2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrcore3 rcore2 rcore3 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrcore4 rcore3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment

* start-up
* xdetect conducts only while the core is off (pgate - ngate near VDD) and clears sense. The nor latch then keeps the
* injection on until the core current has charged sense, so the start-up cannot stop at a current too weak to grow.
Xdetect off ngate pgate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, deep in subthreshold while the core runs
Xoff_sink off ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit, outruns the detector once ngate rises
Xsense sense pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a tenth of a unit, so sense charges slowly and the injection lasts
Xsense_clear sense off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
Xsense_hold VSS sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 35 fF gate capacitance keeps sense low while VDD ramps
Xkick_pd kick_stack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate, minimum width
Xkick_sense kick sense kick_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate, minimum width
Xkick_pd_n kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate, minimum width
Xkick_sense_n kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate, minimum width
Xinject pgate kick ngate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tens of uA at most, enough to discharge 1 pF on pgate in under 1 us

* power-down
Xpdb_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, long against leakage
Xpdb_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, long against leakage
Xpd_pgate pgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds pgate, long against leakage
Xpd_ngate ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds ngate, long against leakage

* bias outputs, 2 uA sunk from the first ota reference and 1 uA from the second
Xib1a IB1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four nmos units for 2 uA
Xib1b IB1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four nmos units for 2 uA
Xib1c IB1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four nmos units for 2 uA
Xib1d IB1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four nmos units for 2 uA
Xib2a IB2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two nmos units for 1 uA
Xib2b IB2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two nmos units for 1 uA

* vcmi
Xvcmi_source_a VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two pmos units for 1 uA
Xvcmi_source_b VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two pmos units for 1 uA
Xrvcmi1 VCMI rvcmi1 VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 ; five 39 kOhm segments, 2.7 times rcore, for 0.2 V
Xrvcmi2 rvcmi1 rvcmi2 VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 ; 39 kOhm segment
Xrvcmi3 rvcmi2 rvcmi3 VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 ; 39 kOhm segment
Xrvcmi4 rvcmi3 rvcmi4 VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 ; 39 kOhm segment
Xrvcmi5 rvcmi4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38.5 ; 39 kOhm segment
Xcvcmi1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; four 1 pF units against the top-plate charge of the integrators
Xcvcmi2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
Xcvcmi3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
Xcvcmi4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit

* vcm divider
* xvcm_top sits in an n-well of its own at VREFP, because the bench drives VREFP before VDD ramps.
Xvcm_top top PD VREFP VREFP sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 7 kOhm at slow, where VSG is barely above threshold
Xvcm_bottom bottom pdb VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 kOhm at slow, close to the top switch to keep VCM centred
Xrtop1 top rtop1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 14 segments of 36 kOhm a side, 1 MOhm in all
Xrtop2 rtop1 rtop2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop3 rtop2 rtop3 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop4 rtop3 rtop4 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop5 rtop4 rtop5 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop6 rtop5 rtop6 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop7 rtop6 rtop7 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop8 rtop7 rtop8 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop9 rtop8 rtop9 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop10 rtop9 rtop10 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop11 rtop10 rtop11 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop12 rtop11 rtop12 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop13 rtop12 rtop13 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrtop14 rtop13 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom1 VCM rbottom1 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom2 rbottom1 rbottom2 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom3 rbottom2 rbottom3 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom4 rbottom3 rbottom4 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom5 rbottom4 rbottom5 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom6 rbottom5 rbottom6 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom7 rbottom6 rbottom7 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom8 rbottom7 rbottom8 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom9 rbottom8 rbottom9 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom10 rbottom9 rbottom10 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom11 rbottom10 rbottom11 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom12 rbottom11 rbottom12 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom13 rbottom12 rbottom13 VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xrbottom14 rbottom13 bottom VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; 36 kOhm segment
Xcvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; four 1 pF units
Xcvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
Xcvcm3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
Xcvcm4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit

* wiring to the integrators
Cwire_vcm VCM VSS 50f ; wire load estimate, remove once drawn
Cwire_vcmi VCMI VSS 50f ; wire load estimate, remove once drawn
Cwire_ib1 IB1 VSS 20f ; wire load estimate, remove once drawn
Cwire_ib2 IB2 VSS 20f ; wire load estimate, remove once drawn
.ends
